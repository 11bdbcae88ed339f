# ==============================================================================
# test_twotone.py   Tones, IM3, level search and band noise
# ==============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from otter_tank.measure import (LevelError, MeasureError, Run, band_noise, dynamic_range,
                                intermodulation, level_search, power_dbm, read_raw,
                                read_spectrum, tone_amplitudes)
from otter_tank.measure.bench import tone_pair
from otter_tank.measure.twotone import (check_gain, check_slope, device_noise, group_shares,
                                        landing, lowest_bracket, next_level, slope)

CASES = Path(__file__).parent / "cases" / "twotone"

COUNT = 2048
LENGTH = 50e-9
BIN_HZ = 1 / LENGTH
STEP = LENGTH / COUNT

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
LOW, HIGH = 2.36e9, 2.48e9


def record(count=COUNT):
    return np.arange(count) * STEP


def cosine(time, amplitude, bins, phase=0.0):
    return amplitude * np.cos(2 * math.pi * bins * BIN_HZ * time + phase)


def two_tones(amplitudes, a3, a5=0.0, bins=(120, 121)):
    """Tones and sidebands of y = x + a3 x^3 + a5 x^5 driven by two tones."""
    time = record()
    x = cosine(time, amplitudes[0], bins[0]) + cosine(time, amplitudes[1], bins[1])
    y = x + a3 * x**3 + a5 * x**5
    lower, upper = bins
    frequencies = [b * BIN_HZ for b in (lower, upper, 2 * lower - upper, 2 * upper - lower)]
    return tone_amplitudes(time, y, frequencies)


# ------------------------------------------------------------------------------
# Coherent record
# ------------------------------------------------------------------------------

def test_coherent_record_is_read():
    time = record()
    signal = cosine(time, 0.2, 120) + cosine(time, 0.05, 121, phase=0.5) + 0.3
    lower, upper = tone_amplitudes(time, signal, (120 * BIN_HZ, 121 * BIN_HZ))
    assert lower == pytest.approx(0.2, abs=1e-12)
    assert upper == pytest.approx(0.05 * np.exp(0.5j), abs=1e-12)


@pytest.mark.parametrize("offset", [0.01, -0.01, 1.1e-4, -1.1e-4])
def test_tone_off_its_bin_is_refused(offset):
    time = record()
    with pytest.raises(MeasureError, match="record is not coherent"):
        tone_amplitudes(time, cosine(time, 0.1, 120), [(120 + offset) * BIN_HZ])


@pytest.mark.parametrize("offset", [0.9e-4, -0.9e-4])
def test_tone_just_inside_the_bin_tolerance_is_read(offset):
    time = record()
    found = tone_amplitudes(time, cosine(time, 0.1, 120), [(120 + offset) * BIN_HZ])
    assert abs(found[0]) == pytest.approx(0.1, rel=1e-3)


def test_samples_off_a_fixed_step_are_refused():
    time = record()
    time[700] += 1.1e-3 * STEP
    with pytest.raises(MeasureError, match="not on a fixed step"):
        tone_amplitudes(time, cosine(time, 0.1, 120), [120 * BIN_HZ])


def test_samples_just_inside_the_step_tolerance_are_read():
    time = record()
    time[700] += 0.9e-3 * STEP
    assert len(tone_amplitudes(time, cosine(time, 0.1, 120), [120 * BIN_HZ])) == 1


def test_reversed_time_is_refused():
    time = record()[::-1].copy()
    with pytest.raises(MeasureError, match="not on a fixed step"):
        tone_amplitudes(time, cosine(time, 0.1, 120), [120 * BIN_HZ])


@pytest.mark.parametrize("bins", [COUNT // 2, COUNT // 2 + 1, 1500])
def test_tone_at_or_above_half_the_sample_rate_is_refused(bins):
    time = record()
    with pytest.raises(MeasureError, match="above half the sample rate"):
        tone_amplitudes(time, cosine(time, 0.1, 120), [bins * BIN_HZ])


def test_tone_one_bin_below_half_the_sample_rate_is_read():
    time = record()
    found = tone_amplitudes(time, cosine(time, 0.1, COUNT // 2 - 1), [(COUNT // 2 - 1) * BIN_HZ])
    assert abs(found[0]) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("frequency", [0.0, -120 * BIN_HZ, math.nan, math.inf])
def test_frequency_that_is_not_positive_is_refused(frequency):
    time = record()
    with pytest.raises(MeasureError):
        tone_amplitudes(time, cosine(time, 0.1, 120), [frequency])


def test_shape_mismatch_is_refused():
    time = record()
    with pytest.raises(MeasureError, match="differ in shape"):
        tone_amplitudes(time, cosine(time, 0.1, 120)[:-1], [120 * BIN_HZ])


def test_fewer_than_8_samples_are_refused():
    time = record(7)
    with pytest.raises(MeasureError, match="fewer than 8 samples"):
        tone_amplitudes(time, np.ones(7), [BIN_HZ])


@pytest.mark.parametrize("vector", ["time", "signal"])
def test_nan_sample_is_refused(vector):
    data = {"time": record(), "signal": cosine(record(), 0.1, 120)}
    data[vector][300] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        tone_amplitudes(data["time"], data["signal"], [120 * BIN_HZ])


def test_sine_amplitude_by_hand():
    # 0.1 V at bin 120 of 2048 samples over 50 ns, phase from a fixed seed
    phase = np.random.default_rng(20).uniform(0, 2 * math.pi)
    time = record()
    found = tone_amplitudes(time, cosine(time, 0.1, 120, phase), [2.4e9])[0]
    assert abs(found) == pytest.approx(0.1, rel=1e-6)
    assert abs(20 * math.log10(abs(found) / 0.1)) < 0.1
    assert np.angle(found) == pytest.approx(np.angle(np.exp(1j * phase)), abs=1e-9)

    # a one-sided scaling slip (1 / N for 2 / N) is caught
    assert abs(found) / 2 != pytest.approx(0.1, rel=1e-6)
    assert abs(20 * math.log10(abs(found) / 2 / 0.1)) > 0.1


# ------------------------------------------------------------------------------
# Intermodulation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tones, sides, dbc, side", [
    ((0.5, 1.0), (0.01, 0.005), 20 * math.log10(0.02), "lower"),
    ((1.0, 0.5), (0.005, 0.01), 20 * math.log10(0.02), "upper"),
    ((1.0, 0.25), (0.01, 0.005), 20 * math.log10(0.02), "upper"),
    ((0.25, 1.0), (0.005, 0.01), 20 * math.log10(0.02), "lower"),
])
def test_larger_sideband_against_its_own_tone(tones, sides, dbc, side):
    assert intermodulation(*tones, *sides) == (pytest.approx(dbc, abs=1e-12), side)


def test_complex_amplitudes_are_taken_by_magnitude():
    im3, side = intermodulation(1j, -0.5, 0.01 * np.exp(2j), -0.001j)
    assert (im3, side) == (pytest.approx(-40.0, abs=1e-12), "lower")


@pytest.mark.parametrize("tones", [(0.0, 1.0), (1.0, 0.0), (math.nan, 1.0)])
def test_tone_without_amplitude_is_refused(tones):
    with pytest.raises(MeasureError, match="has no amplitude|not finite"):
        intermodulation(*tones, 0.01, 0.01)


def test_no_sideband_at_all_is_refused():
    with pytest.raises(MeasureError, match="neither sideband"):
        intermodulation(1.0, 1.0, 0.0, 0.0)


# A NaN sideband once lost the comparison and was passed over or returned
@pytest.mark.parametrize("sides", [(math.nan, 0.01), (0.01, math.nan)])
def test_nan_sideband_is_refused(sides):
    with pytest.raises(MeasureError, match="not finite"):
        intermodulation(1.0, 1.0, *sides)


def cubic_dbc(amplitude, a3):
    return 20 * math.log10(0.75 * abs(a3) * amplitude**2)


@pytest.mark.parametrize("sign", [1, -1])
def test_im3_of_a_cubic_by_hand(sign):
    # IM3 about -44 dBc, where 3/4 a3 A^2 holds within 0.2 dB
    amplitude = 0.1
    a3 = sign * 10 ** (-44 / 20) / 0.75 / amplitude**2
    im3, _ = intermodulation(*two_tones((amplitude, amplitude), a3))
    assert abs(im3 - cubic_dbc(amplitude, a3)) < 0.2

    # twice the cubic term is caught
    doubled, _ = intermodulation(*two_tones((amplitude, amplitude), 2 * a3))
    assert abs(doubled - cubic_dbc(amplitude, a3)) > 0.2


@pytest.mark.parametrize("sign", [1, -1])
def test_im3_of_a_cubic_at_minus_40_dbc_is_exact(sign):
    # At -40 dBc the tones grow or shrink by 9/4 a3 A^3, some 0.26 dB from 3/4 a3 A^2
    amplitude = 0.1
    a3 = sign * 0.01 / 0.75 / amplitude**2
    im3, _ = intermodulation(*two_tones((amplitude, amplitude), a3))
    side = 0.75 * a3 * amplitude**3
    tone = amplitude + 2.25 * a3 * amplitude**3
    assert im3 == pytest.approx(20 * math.log10(abs(side / tone)), abs=1e-6)
    assert abs(im3 - cubic_dbc(amplitude, a3)) == pytest.approx(0.26, abs=0.01)


def test_im3_of_unequal_tones_against_the_neighbouring_tone():
    # Against its neighbour each sideband is 3/4 a3 A1 A2; against the far tone it is 6 dB off
    lower_amplitude, upper_amplitude, a3 = 0.1, 0.05, 10 ** (-46 / 20) / 0.75 / 0.005
    tones = two_tones((lower_amplitude, upper_amplitude), a3)
    expected = 20 * math.log10(0.75 * a3 * lower_amplitude * upper_amplitude)
    assert abs(intermodulation(*tones)[0] - expected) < 0.2

    swapped, _ = intermodulation(tones[0], tones[1], tones[3], tones[2])
    assert abs(swapped - expected) > 0.2


# ------------------------------------------------------------------------------
# Level search
# ------------------------------------------------------------------------------

class Device:
    """Stand-in for the two-tone run, counting the levels it is asked for.

    Its output tones are the input level less `loss_db`, so an interpolated
    tone shows the level it was interpolated at.
    """

    def __init__(self, im3_of, loss_db=0.0):
        self.im3_of = im3_of
        self.loss_db = loss_db
        self.levels = []

    def __call__(self, level_db):
        self.levels.append(level_db)
        tone = 10 ** ((level_db - self.loss_db) / 20)
        return Run(level_db, self.im3_of(level_db), (tone, tone))


def db(millivolts):
    return 20 * math.log10(millivolts * 1e-3)


def straight(rise, landing_db):
    return lambda level_db: rise * (level_db - landing_db) - 40.0


def assert_bracketed(landed, device):
    assert len(landed.runs) <= 6
    assert [run.level_db for run in landed.runs] == device.levels
    assert landed.below.im3_dbc < -40.0 <= landed.above.im3_dbc
    assert 0 < landed.above.level_db - landed.below.level_db <= 2.0
    assert landed.below.level_db < landed.level_db <= landed.above.level_db


# The corners' landings on the schematic, 18.24 to 31.62 mV, and one each side
@pytest.mark.parametrize("rise", [1.7, 2.0, 2.5, 3.1, 3.5])
@pytest.mark.parametrize("landing_mv", [12.5, 18.24, 24.05, 31.62, 45.0])
def test_straight_im3_lands_exactly(rise, landing_mv):
    device = Device(straight(rise, db(landing_mv)), loss_db=-12.0)
    landed = level_search(device, db(12.0))
    assert_bracketed(landed, device)
    assert landed.level_db == pytest.approx(db(landing_mv), abs=1e-9)
    assert 20 * math.log10(landed.tones[0]) == pytest.approx(db(landing_mv) + 12.0, abs=1e-9)
    assert slope(landed) == pytest.approx(rise, rel=1e-9)


def polynomial(a3, a5=0.0):
    def im3(level_db):
        amplitude = 10 ** (level_db / 20)
        return intermodulation(*two_tones((amplitude, amplitude), a3, a5))[0]
    return im3


@pytest.mark.parametrize("a3", [-2.0, 2.0, -30.0])
def test_cubic_lands_at_the_hand_level(a3):
    # Exact sideband over tone: 3/4 a3 A^2 / (1 + 9/4 a3 A^2) = +-0.01
    sign = math.copysign(1.0, a3)
    amplitude = math.sqrt(0.01 / (abs(a3) * (0.75 - 2.25 * 0.01 * sign)))
    start = 20 * math.log10(amplitude) - 8.0
    device = Device(polynomial(a3))
    landed = level_search(device, start)
    assert_bracketed(landed, device)
    assert landed.level_db == pytest.approx(20 * math.log10(amplitude), abs=0.05)

    # twice the cubic lands 3 dB lower, which the tolerance tells apart
    doubled = level_search(Device(polynomial(2 * a3)), start)
    assert doubled.level_db - landed.level_db == pytest.approx(-3.01, abs=0.1)


def test_fifth_order_im3_lands():
    device = Device(polynomial(-2 / 3, -16.0))
    landed = level_search(device, -40.0)
    assert_bracketed(landed, device)
    check_slope(slope(landed))


# IM3 crosses -40 dBc at 20 mV, peaks at 24 mV, dips to -41.5 dBc near 30 mV
# and crosses again at 35 mV. A search that closes on the runs nearest the
# target can land on the second crossing.
BUMP = [(10.0, -52.0), (20.0, -40.0), (24.0, -38.0), (30.0, -41.5), (35.0, -40.0),
        (45.0, -34.0)]


def bump(level_db):
    return float(np.interp(level_db, [db(level) for level, _ in BUMP],
                           [im3 for _, im3 in BUMP]))


def test_im3_with_a_dip_takes_the_lowest_crossing():
    device = Device(bump)
    landed = level_search(device, db(12.0))
    assert_bracketed(landed, device)
    assert landed.level_db == pytest.approx(db(20.0), abs=0.2)


# IM3 of the degeneration_shorted fault at fast, flat from 20 to 30 mV and
# convex above, as run by signoff (design review DN-13)
FAST_FAULT = [(20.0, -42.897), (23.6299, -41.957), (29.6030, -41.843), (33.0409, -40.864),
              (36.6010, -38.283)]


@pytest.mark.parametrize("start_mv", [12.0, 20.0])
def test_flat_then_convex_im3_lands(start_mv):
    levels = [db(level) for level, _ in FAST_FAULT]
    device = Device(lambda level_db: float(np.interp(level_db, levels,
                                                     [im3 for _, im3 in FAST_FAULT])))
    landed = level_search(device, db(start_mv))
    assert_bracketed(landed, device)
    assert db(33.0409) < landed.level_db < db(36.6010)


def test_flat_im3_fails_after_exactly_6_runs():
    device = Device(lambda level_db: -120.0)
    with pytest.raises(LevelError, match=r"no bracket of -40 dBc within 2 dB in 6 runs; "
                                         r"nearest run -40.000 dBV per tone at -120.000 dBc"):
        level_search(device, -40.0)
    assert len(device.levels) == 6
    assert len(set(device.levels)) == 6


def test_im3_over_the_target_everywhere_fails():
    device = Device(lambda level_db: -30.0)
    with pytest.raises(LevelError) as error:
        level_search(device, -30.0)
    assert len(error.value.runs) == 6
    assert max(device.levels) == -30.0
    assert device.levels == sorted(device.levels, reverse=True)


def test_rising_im3_that_never_lands_names_the_nearest_level():
    device = Device(lambda level_db: -100.0 + 0.5 * level_db)
    with pytest.raises(LevelError) as error:
        level_search(device, -40.0)
    nearest = error.value.nearest
    assert nearest.level_db == max(device.levels)
    assert f"nearest run {nearest.level_db:.3f} dBV per tone at {nearest.im3_dbc:.3f} dBc" \
        in str(error.value)


@pytest.mark.parametrize("order", [1, -1])
def test_level_error_nearest_either_order(order):
    runs = [Run(-30.0, -43.0, ()), Run(-25.0, -37.5, ()), Run(-35.0, -51.0, ())][::order]
    assert LevelError("no landing", runs).nearest.level_db == -25.0


def test_level_search_without_room_for_a_bracket_is_refused():
    with pytest.raises(MeasureError, match="leaves no room for a bracket"):
        level_search(Device(straight(2.0, -20.0)), -20.0, limit=1)


# A first run at -43 dBc climbs by 3/2 + 0.5 dB, so its second run brackets
# the target 2.00 dB apart, and one at -43.02 dBc 2.01 dB apart
@pytest.mark.parametrize("first_dbc, count", [(-43.0, 2), (-43.02, 3)])
def test_bracket_just_past_2_db_takes_another_run(first_dbc, count):
    device = Device(straight(2.0, -30.0 + (-40.0 - first_dbc) / 2.0))
    landed = level_search(device, -30.0)
    assert len(landed.runs) == count


# ------------------------------------------------------------------------------
# Brackets and landing
# ------------------------------------------------------------------------------

LOW_RUN = Run(-36.0, -46.0, (0.1, 0.1))
BELOW = Run(-30.0, -41.0, (0.2, 0.3))
ABOVE = Run(-29.0, -39.0, (0.4, 0.3))
HIGH_RUN = Run(-20.0, -30.0, (0.9, 0.9))


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_bracket_in_either_order(order):
    runs = [LOW_RUN, HIGH_RUN, BELOW, ABOVE][::order]
    assert lowest_bracket(runs) == (BELOW, ABOVE)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_bracket_takes_the_first_crossing_in_level(order):
    # -41 dBc at -25 dBV lies under the second crossing
    runs = [BELOW, ABOVE, Run(-25.0, -41.0, (0.5, 0.5)), HIGH_RUN][::order]
    assert lowest_bracket(runs) == (BELOW, ABOVE)


def test_lowest_bracket_with_one_side_empty():
    assert lowest_bracket([LOW_RUN, BELOW]) == (BELOW, None)
    assert lowest_bracket([HIGH_RUN, ABOVE]) == (None, ABOVE)


def test_landing_by_hand():
    landed = landing(BELOW, ABOVE)
    assert landed.level_db == pytest.approx(-29.5, abs=1e-12)
    assert landed.tones == pytest.approx((math.sqrt(0.08), 0.3), rel=1e-12)
    assert slope(landed) == pytest.approx(2.0, rel=1e-12)


def test_landing_on_the_upper_run():
    upper = Run(-29.0, -40.0, (0.4, 0.3))
    assert landing(BELOW, upper).level_db == pytest.approx(-29.0, abs=1e-12)


@pytest.mark.parametrize("below, above, message", [
    (ABOVE, BELOW, "do not bracket"),
    (BELOW, Run(-29.0, -40.01, (0.4, 0.3)), "do not bracket"),
    (Run(-29.0, -41.0, (0.2, 0.3)), Run(-30.0, -39.0, (0.4, 0.3)), "does not rise"),
    (BELOW, Run(-29.0, -39.0, (0.4,)), "different tones"),
    (BELOW, Run(-29.0, -39.0, (0.0, 0.3)), "not positive"),
])
def test_landing_refuses(below, above, message):
    with pytest.raises(MeasureError, match=message):
        landing(below, above)


@pytest.mark.parametrize("below, above", [
    (Run(-30.0, -44.0, ()), Run(-26.5, -37.0, ())),
    (Run(-30.0, -40.5, ()), Run(-26.0, -32.0, ())),
    (Run(-30.0, -48.0, ()), Run(-26.0, -39.9, ())),
])
def test_a_bracket_within_4_db_closes_in_one_run_either_way(below, above):
    level = next_level([below, above])
    assert below.level_db < level < above.level_db
    assert above.level_db - level <= 2.0 and level - below.level_db <= 2.0


def test_a_wide_bracket_is_split_at_the_estimate():
    below, above = Run(-40.0, -52.0, ()), Run(-34.0, -36.0, ())
    assert next_level([below, above]) == pytest.approx(-40.0 + 12.0 / 16.0 * 6.0)


def test_a_wide_bracket_keeps_1_db_from_its_ends():
    below, above = Run(-40.0, -40.01, ()), Run(-34.0, -20.0, ())
    assert next_level([below, above]) == pytest.approx(-39.0)


def test_climb_holds_its_step_between_1_and_6_db():
    assert next_level([Run(-40.0, -41.0, ())]) == pytest.approx(-39.0)
    assert next_level([Run(-40.0, -90.0, ())]) == pytest.approx(-34.0)


def test_climb_takes_the_slope_of_its_two_highest_runs():
    # 9 dBc over 6 dB is 1.5 dB per dB, so 6 dBc to go is a step of 4 dB plus 0.5
    runs = [Run(-46.0, -55.0, ()), Run(-40.0, -46.0, ()), Run(-50.0, -70.0, ())]
    assert next_level(runs) == pytest.approx(-40.0 + 4.0 + 0.5)


def test_no_run_to_step_from_is_refused():
    with pytest.raises(MeasureError, match="no run to step from"):
        next_level([])


# ------------------------------------------------------------------------------
# Slope and gain checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [1.99, 3.51, math.nan])
def test_slope_outside_the_limits_fails(value):
    with pytest.raises(MeasureError, match="dB per dB"):
        check_slope(value)


@pytest.mark.parametrize("value", [2.0, 3.5])
def test_slope_on_the_limits_passes(value):
    check_slope(value)


@pytest.mark.parametrize("error", [1.01, -1.01])
def test_gain_error_past_1_db_fails(error):
    with pytest.raises(MeasureError, match="more than 1 dB"):
        check_gain(12.0 + error, 12.0)


@pytest.mark.parametrize("error", [0.99, -0.99])
def test_gain_error_inside_1_db_passes(error):
    assert check_gain(12.0 + error, 12.0) == pytest.approx(error, abs=1e-12)


def test_nan_gain_fails():
    with pytest.raises(MeasureError):
        check_gain(math.nan, 12.0)


# ------------------------------------------------------------------------------
# Band noise
# ------------------------------------------------------------------------------

def flat(density=4e-9, low=LOW, high=HIGH, points=241):
    frequency = np.linspace(low, high, points)
    return frequency, np.full(points, density)


def test_flat_density_over_the_band():
    assert band_noise(*flat(), LOW, HIGH) == pytest.approx(4e-9 * math.sqrt(HIGH - LOW),
                                                           rel=1e-12)


def test_flat_density_over_a_wider_sweep_with_points_on_the_edges():
    frequency, density = flat(low=2.0e9, high=3.0e9, points=1001)
    assert band_noise(frequency, density, LOW, HIGH) == pytest.approx(
        4e-9 * math.sqrt(HIGH - LOW), rel=1e-9)


# Only whole steps inside the band were once summed, 120 of 130 MHz here
def test_flat_density_with_band_edges_between_points():
    frequency, density = flat(low=2.0e9, high=3.0e9, points=101)
    assert band_noise(frequency, density, 2.355e9, 2.485e9) == pytest.approx(
        4e-9 * math.sqrt(130e6), rel=1e-3)


@pytest.mark.parametrize("low, high", [(2.359e9, HIGH), (LOW, 2.481e9)])
def test_data_not_covering_the_band_is_refused(low, high):
    with pytest.raises(MeasureError, match="does not cover the band"):
        band_noise(*flat(), low, high)


@pytest.mark.parametrize("low, high", [(HIGH, LOW), (0.0, HIGH), (LOW, LOW), (math.nan, HIGH)])
def test_empty_band_is_refused(low, high):
    with pytest.raises(MeasureError, match="is empty"):
        band_noise(*flat(), low, high)


def test_negative_density_is_refused():
    frequency, density = flat()
    density[100] = -1e-12
    with pytest.raises(MeasureError, match="negative noise density"):
        band_noise(frequency, density, LOW, HIGH)


@pytest.mark.parametrize("vector", [0, 1])
def test_nan_is_refused(vector):
    data = list(flat())
    data[vector][50] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        band_noise(*data, LOW, HIGH)


def test_frequency_not_rising_is_refused():
    frequency, density = flat()
    frequency[[80, 81]] = frequency[[81, 80]]
    with pytest.raises(MeasureError, match="does not rise strictly"):
        band_noise(frequency, density, LOW, HIGH)


def test_shape_mismatch_in_noise_is_refused():
    frequency, density = flat()
    with pytest.raises(MeasureError, match="differ in shape"):
        band_noise(frequency, density[:-1], LOW, HIGH)


def test_fewer_than_3_points_in_the_band_are_refused():
    frequency = np.array([2.30e9, 2.40e9, 2.45e9, 2.50e9])
    with pytest.raises(MeasureError, match="fewer than 3 points inside the band"):
        band_noise(frequency, np.full(4, 4e-9), LOW, HIGH)


def test_three_points_in_the_band_are_enough():
    frequency = np.array([2.30e9, LOW, 2.42e9, HIGH, 2.50e9])
    assert band_noise(frequency, np.full(5, 4e-9), LOW, HIGH) == pytest.approx(
        4e-9 * math.sqrt(HIGH - LOW), rel=1e-12)


# ------------------------------------------------------------------------------
# Band noise from ngspice
# ------------------------------------------------------------------------------

def run_deck(name, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / name, folder / name)
    result = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"^onoise_total\s*=\s*(\S+)", result.stdout, re.M)
    assert found, result.stdout
    return float(found.group(1))


def test_parallel_rc_noise_by_hand(tmp_path):
    run_deck("rc_noise.sp", tmp_path)
    measured = band_noise(*read_spectrum(tmp_path / "noise.txt", "onoise_spectrum"), LOW, HIGH)
    resistance, capacitance = 1e3, 10e-15
    four_ktr = 4 * BOLTZMANN * KELVIN * resistance
    assert measured == pytest.approx(math.sqrt(four_ktr * (HIGH - LOW)), rel=0.02)

    # 4kTR through the RC pole, integrated in closed form
    tau = 2 * math.pi * resistance * capacitance
    exact = math.sqrt(four_ktr / tau * (math.atan(tau * HIGH) - math.atan(tau * LOW)))
    assert measured == pytest.approx(exact, rel=1e-3)


def test_parallel_rc_noise_by_device(tmp_path):
    run_deck("rc_noise.sp", tmp_path)
    columns = read_raw(tmp_path / "noise.raw")
    measured = band_noise(columns["frequency"], columns["onoise_spectrum"], LOW, HIGH)
    assert device_noise(columns, LOW, HIGH) == {"r1": pytest.approx(measured, rel=1e-9)}


def test_parallel_rlc_noise_by_numerical_integral(tmp_path):
    total = run_deck("rlc_noise.sp", tmp_path)
    measured = band_noise(*read_spectrum(tmp_path / "noise.txt", "onoise_spectrum"), LOW, HIGH)

    # 4kT Re(Z) on a grid 5000 times finer than the sweep
    frequency = np.linspace(LOW, HIGH, 1_200_001)
    omega = 2 * math.pi * frequency
    impedance = 1 / (1 / 1e3 + 1 / (1j * omega * 4e-9) + 1j * omega * 1.0797e-12)
    power = 4 * BOLTZMANN * KELVIN * impedance.real
    expected = math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))
    assert measured == pytest.approx(expected, rel=5e-3)

    # ngspice's own integrated total reads about 0.2 dB low across the resonance
    assert 20 * math.log10(total / expected) == pytest.approx(-0.2, abs=0.05)


# ------------------------------------------------------------------------------
# Raw file reader
# ------------------------------------------------------------------------------

def test_ascii_raw_file_reads_every_vector():
    columns = read_raw(CASES / "noise_good.txt")
    assert list(columns) == ["frequency", "onoise_r1", "onoise_spectrum"]
    assert columns["frequency"].tolist() == [2.36e9, 2.42e9, 2.48e9]
    assert columns["onoise_r1"].tolist() == [4.0e-9, 3.0e-9, 2.0e-9]
    assert columns["onoise_spectrum"].tolist() == [4.5e-9, 3.5e-9, 2.5e-9]


@pytest.mark.parametrize("name, message", [
    ("noise_truncated.txt", "11 values, 3 points of 3 variables need 12"),
    ("noise_garbled.txt", "unparsed number among the values"),
    ("noise_complex.txt", "complex plot"),
    ("noise_numbering.txt", "points are not numbered 0 to 2"),
    ("noise_nan.txt", "value not finite"),
    ("absent.txt", "raw file not found"),
])
def test_bad_raw_file_fails(name, message):
    with pytest.raises(MeasureError, match=f"{name}: {message}"):
        read_raw(CASES / name)


# ------------------------------------------------------------------------------
# Noise by device
# ------------------------------------------------------------------------------

Q1 = "onoise_q.xdut.xq1.qnpn13g2"


def noise_columns(error=0.0):
    """Device densities of a noise analysis, the output off their power sum by `error`."""
    frequency, ones = flat(density=1.0)
    collector, base, source = 3e-9 * ones, 4e-9 * ones, 12e-9 * ones
    return {
        "frequency": frequency,
        "inoise_spectrum": 7e-9 * ones,
        Q1: np.hypot(collector, base),
        Q1 + "_ic": collector,
        Q1 + "_rb": base,
        "onoise_rsp": source,
        "onoise_rsp_thermal": source,
        "onoise_spectrum": 13e-9 * ones / math.sqrt(1 + error),
    }


def test_device_noise_by_instance():
    root_band = math.sqrt(HIGH - LOW)
    found = device_noise(noise_columns(), LOW, HIGH)
    assert found == {"xq1": pytest.approx(5e-9 * root_band, rel=1e-12),
                     "rsp": pytest.approx(12e-9 * root_band, rel=1e-12)}


def test_devices_of_one_instance_add_in_power():
    columns = noise_columns()
    columns["onoise_r.xdut.xq1.rbx"] = columns["onoise_rsp"].copy()
    columns["onoise_r.xdut.xq1.rbx_thermal"] = columns["onoise_rsp"].copy()
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * math.sqrt(313 / 169)
    found = device_noise(columns, LOW, HIGH)
    assert found["xq1"] == pytest.approx(13e-9 * math.sqrt(HIGH - LOW), rel=1e-12)


@pytest.mark.parametrize("error", [0.021, -0.021])
def test_devices_off_the_output_by_more_than_2_percent_fail(error):
    with pytest.raises(MeasureError, match="device noise adds up to"):
        device_noise(noise_columns(error), LOW, HIGH)


@pytest.mark.parametrize("error", [0.019, -0.019])
def test_devices_off_the_output_by_less_than_2_percent_pass(error):
    assert set(device_noise(noise_columns(error), LOW, HIGH)) == {"xq1", "rsp"}


@pytest.mark.parametrize("dropped, message", [
    ("onoise_spectrum", "no frequency or onoise_spectrum"),
    ("frequency", "no frequency or onoise_spectrum"),
])
def test_noise_without_output_or_scale_fails(dropped, message):
    columns = noise_columns()
    del columns[dropped]
    with pytest.raises(MeasureError, match=message):
        device_noise(columns, LOW, HIGH)


def test_noise_without_device_totals_fails():
    columns = {name: value for name, value in noise_columns().items()
               if name in ("frequency", "onoise_spectrum", Q1)}
    with pytest.raises(MeasureError, match="no device totals"):
        device_noise(columns, LOW, HIGH)


def test_group_shares_add_to_100():
    noise = {"xq1": 1.0, "xq2": 2.0, "rsp": 2.0, "xnew": 4.0}
    groups = {"quad": ("xq1", "xq2", "xq3"), "source": ("rsp", "rsn"), "spiral": ("xlp",)}
    shares = group_shares(noise, groups, "other")
    assert shares == {"quad": pytest.approx(20.0), "source": pytest.approx(16.0),
                      "spiral": 0.0, "other": pytest.approx(64.0)}
    assert sum(shares.values()) == pytest.approx(100.0, rel=1e-12)


def test_group_shares_without_noise_fail():
    with pytest.raises(MeasureError, match="no noise to share"):
        group_shares({"xq1": 0.0}, {"quad": ("xq1",)}, "other")


# ------------------------------------------------------------------------------
# Tone pair
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("f0, bw, pair", [
    (2.4218e9, 147e6, (2.42e9, 2.44e9)),
    (2.4382e9, 147e6, (2.42e9, 2.44e9)),
    (2.4418e9, 147e6, (2.44e9, 2.46e9)),
    (2.4182e9, 147e6, (2.40e9, 2.42e9)),
])
def test_tone_pair_middle_nearest_f0(f0, bw, pair):
    assert tone_pair(f0, bw) == pytest.approx(pair, rel=1e-12)


@pytest.mark.parametrize("f0, bw", [(2.43e9, 20.2e6), (2.4218e9, 36.5e6)])
def test_tone_pair_just_inside_the_band(f0, bw):
    lower, upper = tone_pair(f0, bw)
    assert f0 - bw / 2 < lower < upper < f0 + bw / 2


@pytest.mark.parametrize("f0, bw", [(2.43e9, 19e6), (2.43e9, 20e6), (2.4218e9, 36.3e6)])
def test_band_too_narrow_for_the_pair_is_refused(f0, bw):
    with pytest.raises(MeasureError, match="fall outside the 3 dB band"):
        tone_pair(f0, bw)


# ------------------------------------------------------------------------------
# Dynamic range and output power
# ------------------------------------------------------------------------------

def test_dynamic_range_by_hand():
    # 1 V peak is 0.5 V^2, over (1 mV rms)^2
    assert dynamic_range(1.0, 1e-3) == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=1e-12)
    assert dynamic_range(1.0, 1e-3) == pytest.approx(56.9897, abs=1e-4)


def test_power_by_hand():
    # 1 V peak across 100 ohm is 5 mW
    assert power_dbm(1.0) == pytest.approx(10 * math.log10(5), abs=1e-12)
    assert power_dbm(1.0) == pytest.approx(6.9897, abs=1e-4)
    assert power_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-12)


@pytest.mark.parametrize("tone, noise", [(0.0, 1e-3), (-1.0, 1e-3), (math.nan, 1e-3),
                                         (1.0, 0.0), (1.0, -1e-3), (1.0, math.nan)])
def test_dynamic_range_of_non_positive_input_is_refused(tone, noise):
    with pytest.raises(MeasureError, match="is not positive"):
        dynamic_range(tone, noise)


@pytest.mark.parametrize("amplitude", [0.0, -1.0, math.nan])
def test_power_of_non_positive_amplitude_is_refused(amplitude):
    with pytest.raises(MeasureError, match="is not positive"):
        power_dbm(amplitude)
