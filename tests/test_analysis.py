# ==============================================================================
# test_analysis.py  Loop analysis, relations and behavioural benches
# ==============================================================================

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from otter_tank.analysis import distortion
from otter_tank.analysis.behavioural import (COMPRESSING, DIODE, DR_TOLERANCE_DB, EXPANDING,
                                             FILTER, IDEAL, LISTED_MISSES,
                                             IM3_TOLERANCE_DB, NOISE_TOLERANCE_DB,
                                             OMEGA_TOLERANCE, POLE_TOLERANCE, Q_TOLERANCE,
                                             TRANSRESISTANCE, UNSTABLE, check_distortion,
                                             check_ideal, check_noise, check_parallel,
                                             check_pole, check_range, check_series,
                                             check_unstable, decibels, fit_modes,
                                             modes_from_roots, relative, simulate, two_tone_run)
from otter_tank.analysis import landing
from otter_tank.analysis.behavioural import Record, tone_pair
from otter_tank.analysis.behavioural import main as behavioural_main
from otter_tank.analysis.distortion import (CARRIED_SETTLED, CARRIED_STEPS, Carried, Cubic,
                                            carried_filter_im3, carried_im3_dbc,
                                            carried_landing_current, enhancement, filter_im3,
                                            harmonic_balance, im3_dbc, intermodulation,
                                            junction_cubic, landing_current, settle)
from otter_tank.analysis.loop import (AnalysisError, Loop, UnstableError, closed_mode,
                                      exact_mode, ideal_mode, parallel_q, polynomial, series_q)
from otter_tank.analysis.noise import (band_power, closed_band_power, densities, h2_norm,
                                       h2_power, three_db_band)
from otter_tank.measure.bench import BenchError
from otter_tank.measure.data import MeasureError
from otter_tank.measure.twotone import Run

CASES = Path(__file__).parent / "cases" / "analysis"

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# C = 4 pF and alpha = 0.25, so w0 = 1/sqrt(10 nH 4 pF) = 5e9 rad/s and
# Q = 5e9 10 nH/(10 - 0.25 8) = 6.25. Swapping C1 and C2 gives alpha = 0.5.
HAND = Loop(inductance=10e-9, resistance=10.0, c1=1e-12, c2=2e-12, cx=1e-12,
            transresistance=8.0)

MINIMAL = dict(inductance=10e-9, resistance=10.0, c1=1e-12, c2=1e-12)

POSITIVE = ("inductance", "resistance", "c1", "c2", "pole", "temperature")
NON_NEGATIVE = ("cx", "input_resistance", "quiet_resistance", "noise_resistance",
                "noise_conductance", "node_noise_conductance", "output_noise_resistance",
                "source_resistance")
FIELDS = [item.name for item in dataclasses.fields(Loop)]

NOISE_FIELDS = {
    "v_in":   "source_resistance",
    "e_amp":  "noise_resistance",
    "i_p":    "noise_conductance",
    "i_x":    "node_noise_conductance",
    "e_out":  "output_noise_resistance",
}


def changed(**values):
    return dataclasses.replace(FILTER, **values)


def centre_hz(loop):
    return exact_mode(loop).frequency


# ------------------------------------------------------------------------------
# Loop parameters
# ------------------------------------------------------------------------------

def test_analysis_error_is_a_value_error():
    assert issubclass(AnalysisError, ValueError)
    assert issubclass(UnstableError, AnalysisError)


@pytest.mark.parametrize("value", [0.0, -1e-30])
@pytest.mark.parametrize("field", POSITIVE)
def test_positive_field_refuses_zero_and_below(field, value):
    with pytest.raises(AnalysisError, match=rf"^{field} must be above"):
        changed(**{field: value})


@pytest.mark.parametrize("field", POSITIVE)
def test_positive_field_takes_a_tiny_value(field):
    loop = Loop(**{**MINIMAL, field: 1e-30})
    assert getattr(loop, field) == 1e-30


@pytest.mark.parametrize("field", NON_NEGATIVE)
def test_non_negative_field_takes_zero(field):
    assert getattr(Loop(**{**MINIMAL, field: 0.0}), field) == 0.0


@pytest.mark.parametrize("field", NON_NEGATIVE)
def test_non_negative_field_refuses_below_zero(field):
    with pytest.raises(AnalysisError, match=rf"^{field} must be at least"):
        changed(**{field: -1e-30})


def test_transresistance_has_no_floor():
    assert changed(transresistance=-1e6).transresistance == -1e6


def test_input_resistance_must_stay_below_the_loop_resistance():
    Loop(**MINIMAL, input_resistance=math.nextafter(10.0, 0.0))
    with pytest.raises(AnalysisError, match="^input_resistance"):
        Loop(**MINIMAL, input_resistance=10.0)


def test_input_and_quiet_resistance_together_stay_below_the_loop_resistance():
    Loop(**MINIMAL, input_resistance=4.0, quiet_resistance=5.9)
    with pytest.raises(AnalysisError, match="quiet_resistance"):
        Loop(**MINIMAL, input_resistance=4.0, quiet_resistance=6.0)


def test_pole_at_infinity_is_an_ideal_amplifier():
    assert changed(pole=math.inf).ideal
    assert not FILTER.ideal
    with pytest.raises(AnalysisError, match="^pole"):
        changed(pole=-math.inf)


GARBLED = [(field, value) for field in FIELDS for value in (math.nan, math.inf, "1", True, None)
           if not (field == "pole" and value == math.inf)]


@pytest.mark.parametrize("field, value", GARBLED)
def test_field_refuses_a_garbled_value(field, value):
    with pytest.raises(AnalysisError, match=rf"^{field} must be"):
        changed(**{field: value})


# ------------------------------------------------------------------------------
# Loop from a mapping
# ------------------------------------------------------------------------------

def test_mapping_of_numeric_strings_gives_the_same_loop():
    text = {name: repr(value) for name, value in dataclasses.asdict(FILTER).items()}
    assert Loop.from_mapping(text) == FILTER
    assert Loop.from_mapping({**text, "pole": " inf "}).ideal


def test_mapping_without_a_field_fails():
    values = dict(MINIMAL)
    del values["c2"]
    with pytest.raises(AnalysisError, match="missing parameter c2"):
        Loop.from_mapping(values)


def test_mapping_with_an_unknown_field_fails():
    with pytest.raises(AnalysisError, match="unknown parameter colour"):
        Loop.from_mapping({**MINIMAL, "colour": "1"})


@pytest.mark.parametrize("text", ["12 nH", "abc", ""])
def test_mapping_with_a_garbled_string_fails(text):
    with pytest.raises(AnalysisError, match="^inductance is not a number"):
        Loop.from_mapping({**MINIMAL, "inductance": text})


def test_mapping_with_a_nan_string_fails():
    with pytest.raises(AnalysisError, match="^resistance is not a number"):
        Loop.from_mapping({**MINIMAL, "resistance": "nan"})


# ------------------------------------------------------------------------------
# Relations (1a) and (1b)
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("relation", [series_q, parallel_q])
def test_enhanced_q_of_a_worked_set(relation):
    assert relation(4.0, 0.8) == pytest.approx(20.0, rel=1e-12)
    assert relation(4.0, -1.0) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("relation", [series_q, parallel_q])
def test_enhanced_q_just_below_unit_loop_gain(relation):
    assert relation(4.0, math.nextafter(1.0, 0.0)) > 1e15


@pytest.mark.parametrize("gain", [1.0, math.nextafter(1.0, 2.0), 1.5])
@pytest.mark.parametrize("relation", [series_q, parallel_q])
def test_enhanced_q_at_unit_loop_gain_and_past_is_unstable(relation, gain):
    with pytest.raises(UnstableError):
        relation(4.0, gain)


@pytest.mark.parametrize("q_inductor, gain", [(0.0, 0.5), (-1.0, 0.5), (math.nan, 0.5),
                                              (4.0, math.nan), (4.0, math.inf), ("4", 0.5)])
def test_enhanced_q_refuses_garbled_inputs(q_inductor, gain):
    with pytest.raises(AnalysisError):
        series_q(q_inductor, gain)


def test_enhanced_q_refuses_a_bool():
    with pytest.raises(AnalysisError):
        series_q(True, 0.5)


# ------------------------------------------------------------------------------
# Relations (8) to (13)
# ------------------------------------------------------------------------------

def test_worked_set_by_hand():
    assert HAND.capacitance == pytest.approx(4e-12, rel=1e-12)
    assert HAND.alpha == pytest.approx(0.25, rel=1e-12)
    for mode in (ideal_mode(HAND), exact_mode(HAND), closed_mode(HAND)):
        assert mode.omega == pytest.approx(5e9, rel=1e-9)
        assert mode.q == pytest.approx(6.25, rel=1e-9)
        assert mode.pole == math.inf


@pytest.mark.parametrize("loop", [HAND, IDEAL], ids=["hand", "ideal"])
def test_exact_and_closed_modes_agree_with_the_ideal_mode(loop):
    ideal = ideal_mode(loop)
    for mode in (exact_mode(loop), closed_mode(loop)):
        assert mode.omega == pytest.approx(ideal.omega, rel=1e-9)
        assert mode.q == pytest.approx(ideal.q, rel=1e-9)


@pytest.mark.parametrize("loop", [FILTER, IDEAL, HAND], ids=["filter", "ideal", "hand"])
def test_polynomial_is_that_of_the_state_matrix(loop):
    A, _, _, _ = loop.matrices()
    assert polynomial(loop) == pytest.approx(np.poly(A), rel=1e-9)


def test_ideal_loop_just_below_unit_loop_gain_is_stable():
    mode = exact_mode(dataclasses.replace(HAND, transresistance=39.9))
    assert mode.q == pytest.approx(5e9 * 10e-9 / 0.025, rel=1e-6)


@pytest.mark.parametrize("transresistance", [40.0, 40.1])
def test_ideal_loop_at_unit_loop_gain_and_past_is_unstable(transresistance):
    loop = dataclasses.replace(HAND, transresistance=transresistance)
    with pytest.raises(UnstableError) as caught:
        exact_mode(loop)
    assert caught.value.roots is not None
    with pytest.raises(UnstableError):
        ideal_mode(loop)


@pytest.mark.parametrize("relation", [exact_mode, closed_mode])
def test_unstable_set_is_refused(relation):
    with pytest.raises(UnstableError):
        relation(UNSTABLE)


def test_overdamped_loop_has_no_mode():
    with pytest.raises(AnalysisError, match="no complex pole pair") as caught:
        exact_mode(dataclasses.replace(HAND, resistance=1000.0))
    assert not isinstance(caught.value, UnstableError)


def test_closed_mode_refuses_no_steps():
    with pytest.raises(AnalysisError):
        closed_mode(FILTER, steps=0)


# ------------------------------------------------------------------------------
# Noise densities and bands
# ------------------------------------------------------------------------------

def test_densities_are_thermal():
    loop = Loop(inductance=10e-9, resistance=100.0, c1=1e-12, c2=1e-12, input_resistance=30.0,
                quiet_resistance=20.0, noise_resistance=7.0, noise_conductance=0.05,
                node_noise_conductance=3e-4, output_noise_resistance=900.0,
                source_resistance=50.0, temperature=350.0)
    thermal = 4 * 1.380649e-23 * 350.0
    assert densities(loop) == pytest.approx({
        "v_in":   thermal * 50.0,
        "e_loop": thermal * 50.0,
        "e_amp":  thermal * 7.0,
        "i_p":    thermal * 0.05,
        "i_x":    thermal * 3e-4,
        "e_out":  thermal * 900.0,
    }, rel=1e-12)


@pytest.mark.parametrize("points", [3, 4001])
def test_band_power_takes_an_odd_count(points):
    low, high = three_db_band(FILTER)
    assert sum(band_power(FILTER, low, high, points).values()) > 0


@pytest.mark.parametrize("points", [4000, 2, 1, 0])
def test_band_power_refuses_an_even_or_short_count(points):
    low, high = three_db_band(FILTER)
    with pytest.raises(AnalysisError, match="odd count"):
        band_power(FILTER, low, high, points)


@pytest.mark.parametrize("low, high", [(2.4e9, 2.4e9), (2.5e9, 2.4e9), (0.0, 2.4e9),
                                       (-1e6, 2.4e9), (math.nan, 2.4e9), (2.4e9, math.inf)])
def test_band_power_refuses_an_empty_band(low, high):
    with pytest.raises(AnalysisError, match="empty"):
        band_power(FILTER, low, high)


# ------------------------------------------------------------------------------
# H2 norm and relation (16)
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("loop, source", [(FILTER, "e_out"), (IDEAL, "e_out"), (IDEAL, "i_p"),
                                          (IDEAL, "e_gain")])
def test_h2_norm_refuses_a_direct_path(loop, source):
    with pytest.raises(AnalysisError, match="direct path"):
        h2_norm(loop, source)


def test_h2_norm_through_the_pole_is_finite():
    assert 0 < h2_norm(FILTER, "i_p") < math.inf


def test_h2_norm_of_an_unstable_loop_fails():
    with pytest.raises(AnalysisError, match="unstable"):
        h2_norm(UNSTABLE, "e_loop")


def test_h2_power_refuses_output_noise():
    with pytest.raises(AnalysisError, match="direct path"):
        h2_power(FILTER)


def test_h2_power_of_a_series_loop_by_hand():
    # alpha = 0.25, so the net loop resistance is 10 - 2 = 8 ohm and the loop
    # current holds k T R/(L (R - alpha Rm)), which is k T/L when Rm = 0
    loop = Loop(inductance=10e-9, resistance=10.0, c1=1e-12, c2=3e-12, transresistance=8.0)
    powers = h2_power(loop)
    assert powers.pop("e_loop") == pytest.approx(
        8.0 ** 2 * 1.380649e-23 * 300.15 * 10.0 / (10e-9 * 8.0), rel=1e-9)
    assert set(powers.values()) == {0.0}


def test_loop_current_noise_is_equipartition():
    loop = Loop(inductance=10e-9, resistance=10.0, c1=1e-12, c2=3e-12)
    frequency = np.logspace(3, 14, 200001)
    density = 4 * BOLTZMANN * KELVIN * 10.0 * np.abs(loop.loop_current(frequency, "e_loop")) ** 2
    power = np.trapezoid(density * frequency, np.log(frequency))
    assert power == pytest.approx(1.380649e-23 * 300.15 / 10e-9, rel=1e-4)


def test_closed_band_power_matches_the_band_integral():
    low, high = three_db_band(IDEAL)
    assert closed_band_power(IDEAL) == pytest.approx(band_power(IDEAL, low, high), rel=1e-3)


def test_each_noise_input_reaches_only_its_own_power():
    quiet = changed(**{field: 0.0 for field in NOISE_FIELDS.values()})
    band = three_db_band(quiet)
    floor = band_power(quiet, *band)
    assert floor["e_loop"] > 0
    assert {source: power for source, power in floor.items() if source != "e_loop"} == \
        dict.fromkeys(NOISE_FIELDS, 0.0)

    for source, field in NOISE_FIELDS.items():
        powers = band_power(dataclasses.replace(quiet, **{field: getattr(FILTER, field)}), *band)
        assert powers.pop(source) > 0
        assert powers.pop("e_loop") == floor["e_loop"]
        assert set(powers.values()) == {0.0}, source


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [math.nan, math.inf, "1e6", True, None])
@pytest.mark.parametrize("field", ["series", "transresistance", "follower"])
def test_cubic_refuses_a_garbled_value(field, value):
    with pytest.raises(AnalysisError, match=rf"^cubic {field}"):
        Cubic(**{field: value})


def test_junction_cubic_by_hand():
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert thermal == pytest.approx(0.025865, rel=1e-4)
    assert junction_cubic(1e-3, 300.15) == pytest.approx(thermal / (3 * 1e-9), rel=1e-12)


@pytest.mark.parametrize("current, temperature", [(0.0, KELVIN), (-1e-3, KELVIN),
                                                  (math.nan, KELVIN), (math.inf, KELVIN),
                                                  ("1e-3", KELVIN), (1e-3, 0.0),
                                                  (1e-3, math.nan)])
def test_junction_cubic_refuses_garbled_inputs(current, temperature):
    with pytest.raises(AnalysisError):
        junction_cubic(current, temperature)


def test_junction_cubic_refuses_an_infinite_temperature():
    with pytest.raises(AnalysisError):
        junction_cubic(1e-3, math.inf)


def test_junction_cubic_refuses_a_bool():
    with pytest.raises(AnalysisError):
        junction_cubic(True, KELVIN)


def test_enhancement_of_the_worked_set():
    assert enhancement(HAND) == pytest.approx(10.0 / 8.0, rel=1e-9)


@pytest.mark.parametrize("target", [-40.0, -60.0])
@pytest.mark.parametrize("loop, cubic", [(FILTER, DIODE), (IDEAL, TRANSRESISTANCE)],
                         ids=["diode", "cubic_rm"])
def test_landing_current_inverts_filter_im3(loop, cubic, target):
    current = landing_current(loop, cubic, target)
    assert 20 * math.log10(filter_im3(loop, cubic, current)) == pytest.approx(target, abs=1e-9)


def test_landing_current_without_a_cubic_term_fails():
    with pytest.raises(AnalysisError, match="no cubic term"):
        landing_current(FILTER, Cubic())


@pytest.mark.parametrize("offsets, larger", [((-60e6, -40e6), 1), ((40e6, 60e6), 0)],
                         ids=["below_centre", "above_centre"])
def test_im3_takes_the_larger_sideband(offsets, larger):
    lower, upper = (centre_hz(FILTER) + offset for offset in offsets)
    sidebands = intermodulation(FILTER, DIODE, 0.01, lower, upper)
    assert sidebands[larger] > 1.1 * sidebands[1 - larger]
    assert im3_dbc(FILTER, DIODE, 0.01, lower, upper) == \
        pytest.approx(20 * math.log10(sidebands[larger]), abs=1e-12)


@pytest.mark.parametrize("sidebands", [(0.1, 0.01), (0.01, 0.1)])
def test_im3_takes_the_larger_of_either_order(monkeypatch, sidebands):
    monkeypatch.setattr(distortion, "intermodulation", lambda *arguments: sidebands)
    assert im3_dbc(FILTER, DIODE, 0.01, 2.38e9, 2.39e9) == pytest.approx(-20.0, abs=1e-12)


@pytest.mark.parametrize("amplitude", [0.0, -1e-3, math.nan, math.inf])
def test_intermodulation_refuses_a_garbled_amplitude(amplitude):
    with pytest.raises(AnalysisError, match="amplitude"):
        intermodulation(FILTER, DIODE, amplitude, 2.38e9, 2.39e9)


@pytest.mark.parametrize("lower, upper", [(2.39e9, 2.38e9), (2.38e9, 2.38e9), (0.0, 2.38e9)])
def test_intermodulation_refuses_tones_out_of_order(lower, upper):
    with pytest.raises(AnalysisError, match="must rise"):
        intermodulation(FILTER, DIODE, 0.01, lower, upper)


def test_intermodulation_needs_a_positive_lower_product():
    assert all(np.isfinite(intermodulation(FILTER, DIODE, 0.01, 1e9, 2e9 - 1.0)))
    with pytest.raises(AnalysisError, match="not a positive frequency"):
        intermodulation(FILTER, DIODE, 0.01, 1e9, 2e9)


# ------------------------------------------------------------------------------
# Carried forms of relation (18)
# ------------------------------------------------------------------------------

TERM_KINDS = [DIODE, COMPRESSING, EXPANDING, TRANSRESISTANCE, Cubic(transresistance=2e7),
              Cubic(follower=1e9), Cubic(follower=-1e9),
              Cubic(series=1e6 + 2e6j, output=3e6 - 1e7j)]
TERM_IDS = ["diode", "compressing_output", "expanding_output", "compressing_rm",
            "expanding_rm", "follower", "expanding_follower", "complex"]


def landing_drive(loop, cubic):
    """(input amplitude at the landing of relation (18), lower tone, upper tone)."""
    mode, lower, upper = tone_pair(loop)
    return landing_current(loop, cubic) / abs(loop.loop_current(mode.frequency)[0]), lower, upper


@pytest.mark.parametrize("sign", [1, -1], ids=["expanding", "compressing"])
def test_carried_form_of_a_transresistance_term_by_hand(sign):
    # c I^2 = +-0.1 ohm, so the sideband meets Rm = 8 +- 4.5 0.1 and the tones 8 +- 2.25 0.1
    cubic = Cubic(transresistance=sign * 1e3)
    sideband_rm, tone_rm = 8.0 + sign * 0.45, 8.0 + sign * 0.225
    hand = 0.75 * 0.1 * 10.0 / ((10.0 - 0.25 * sideband_rm) * tone_rm)
    assert carried_filter_im3(HAND, cubic, 0.01) == pytest.approx(hand, rel=1e-9)
    assert filter_im3(HAND, cubic, 0.01) == pytest.approx(0.75 * 0.1 * 10.0 / 64.0, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_carried_form_of_a_series_term_by_hand(sign):
    # R_eff = 8 ohm, and the sideband meets 8 + 4.5 c_s I^2 = 8 +- 0.45 ohm
    hand = 0.75 * 0.1 / (8.0 + sign * 0.45)
    assert carried_filter_im3(HAND, Cubic(series=sign * 1e3), 0.01) == \
        pytest.approx(hand, rel=1e-9)


def test_carried_form_just_below_the_sideband_limit():
    # An expanding c_m = 1e3 meets d = -250, so a = 8 - 750 I^2 equals |b| = 375 I^2
    # at I^2 = 8/1125
    limit = math.sqrt(8.0 / 1125.0)
    assert carried_filter_im3(HAND, Cubic(transresistance=1e3), limit * (1 - 1e-6)) > 0
    with pytest.raises(UnstableError, match="no stable loop"):
        carried_filter_im3(HAND, Cubic(transresistance=1e3), limit * (1 + 1e-6))


@pytest.mark.parametrize("current", [0.0, -1e-3, math.nan, math.inf, "1e-3", True, None])
def test_carried_form_refuses_a_garbled_current(current):
    with pytest.raises(AnalysisError, match="loop current"):
        carried_filter_im3(FILTER, DIODE, current)


@pytest.mark.parametrize("cubic", TERM_KINDS, ids=TERM_IDS)
def test_harmonic_balance_meets_the_volterra_step_far_below_the_landing(cubic):
    amplitude, lower, upper = landing_drive(FILTER, cubic)
    assert carried_im3_dbc(FILTER, cubic, amplitude * 1e-3, lower, upper) == \
        pytest.approx(im3_dbc(FILTER, cubic, amplitude * 1e-3, lower, upper), abs=1e-4)


def carried_pair(loop, cubic):
    """(harmonic balance at the landing drive, carried form at its carried current), dBc."""
    amplitude, lower, upper = landing_drive(loop, cubic)
    found = harmonic_balance(loop, cubic, amplitude, lower, upper)
    carried = min(abs(current) for current in found.currents)
    return (carried_im3_dbc(loop, cubic, amplitude, lower, upper),
            20 * math.log10(carried_filter_im3(loop, cubic, carried)), carried)


@pytest.mark.parametrize("loop", [FILTER, IDEAL], ids=["pole", "ideal"])
@pytest.mark.parametrize("cubic", TERM_KINDS, ids=TERM_IDS)
def test_harmonic_balance_meets_the_carried_form_at_the_landing(loop, cubic):
    balance, closed, _ = carried_pair(loop, cubic)
    assert balance == pytest.approx(closed, abs=0.1)


@pytest.mark.parametrize("loop", [FILTER, IDEAL], ids=["pole", "ideal"])
@pytest.mark.parametrize("cubic", TERM_KINDS[:-1], ids=TERM_IDS[:-1])
def test_carried_form_moves_a_real_term_from_the_third_order_relation(loop, cubic):
    # A compressing term lowers the enhancement the sideband meets, an expanding one raises it
    _, closed, carried = carried_pair(loop, cubic)
    third = 20 * math.log10(filter_im3(loop, cubic, carried))
    compressing = cubic in (DIODE, COMPRESSING, TRANSRESISTANCE, Cubic(follower=1e9))
    assert 0.3 < (third - closed if compressing else closed - third) < 0.6


@pytest.mark.parametrize("sidebands", [(0.1, 0.01), (0.01, 0.1)])
def test_harmonic_balance_takes_the_larger_of_either_order(monkeypatch, sidebands):
    found = Carried((1e-4, 1e-4), (1.0, 1.0), sidebands)
    monkeypatch.setattr(distortion, "harmonic_balance", lambda *arguments: found)
    assert carried_im3_dbc(FILTER, DIODE, 0.01, 2.38e9, 2.39e9) == pytest.approx(-20.0, abs=1e-12)


@pytest.mark.parametrize("amplitude", [0.0, -1e-3, math.nan, math.inf, "0.01", None])
def test_harmonic_balance_refuses_a_garbled_amplitude(amplitude):
    with pytest.raises(AnalysisError, match="amplitude"):
        harmonic_balance(FILTER, DIODE, amplitude, 2.38e9, 2.39e9)


@pytest.mark.parametrize("lower, upper", [(2.39e9, 2.38e9), (2.38e9, 2.38e9), (0.0, 2.38e9),
                                          (2.38e9, math.inf), (math.nan, 2.38e9)])
def test_harmonic_balance_refuses_tones_out_of_order(lower, upper):
    with pytest.raises(AnalysisError, match="must rise"):
        harmonic_balance(FILTER, DIODE, 0.01, lower, upper)


def test_harmonic_balance_needs_a_positive_lower_product():
    assert math.isfinite(carried_im3_dbc(FILTER, DIODE, 0.01, 1e9, 2e9 - 1.0))
    with pytest.raises(AnalysisError, match="not a positive frequency"):
        harmonic_balance(FILTER, DIODE, 0.01, 1e9, 2e9)


def test_harmonic_balance_past_the_fold_of_an_expanding_term_fails():
    cubic = Cubic(transresistance=2e7)
    amplitude, lower, upper = landing_drive(FILTER, cubic)
    assert carried_im3_dbc(FILTER, cubic, 2 * amplitude, lower, upper) < -20
    with pytest.raises(AnalysisError, match="past the weak cubic"):
        harmonic_balance(FILTER, cubic, 3 * amplitude, lower, upper)


def settling_rate():
    """Rate r of x -> 1 + r (x - 1) from 0 whose last step moves x by exactly CARRIED_SETTLED."""
    def last_change(rate):
        return rate ** (CARRIED_STEPS - 1) * (1 - rate) / (1 - rate ** CARRIED_STEPS)
    low, high = 0.0, 0.999
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if last_change(middle) < CARRIED_SETTLED else (low, middle)
    return low


def test_settle_just_inside_and_past_its_limit():
    rate = settling_rate()
    assert 0.5 < rate < 0.9
    inside = settle(lambda x: 1 + rate * (1 - 1e-6) * (x - 1), np.zeros(1), "test")
    assert inside == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(AnalysisError, match="still move"):
        settle(lambda x: 1 + rate * (1 + 1e-6) * (x - 1), np.zeros(1), "test")


def test_settle_fails_on_a_value_that_grows_without_bound():
    with pytest.raises(AnalysisError, match="without bound"):
        settle(lambda x: x * 1e300, np.ones(1), "test")


@pytest.mark.parametrize("target", [-40.0, -60.0])
@pytest.mark.parametrize("loop, cubic", [(FILTER, DIODE), (FILTER, EXPANDING),
                                         (IDEAL, TRANSRESISTANCE)],
                         ids=["diode", "expanding_output", "cubic_rm"])
def test_carried_landing_current_inverts_the_carried_form(loop, cubic, target):
    current = carried_landing_current(loop, cubic, target)
    assert 20 * math.log10(carried_filter_im3(loop, cubic, current)) == \
        pytest.approx(target, abs=1e-6)


def test_carried_landing_moves_with_the_sense_of_the_term():
    assert carried_landing_current(FILTER, COMPRESSING) > landing_current(FILTER, COMPRESSING)
    assert carried_landing_current(FILTER, EXPANDING) < landing_current(FILTER, EXPANDING)


def test_carried_landing_without_a_cubic_term_fails():
    with pytest.raises(AnalysisError, match="no cubic term"):
        carried_landing_current(FILTER, Cubic())


def test_carried_landing_refuses_a_cubic_of_the_level():
    with pytest.raises(AnalysisError, match="one Cubic"):
        carried_landing_current(FILTER, lambda current: DIODE)


# ------------------------------------------------------------------------------
# Checks and tolerances
# ------------------------------------------------------------------------------

RELATIVE = [OMEGA_TOLERANCE, Q_TOLERANCE, POLE_TOLERANCE]
DECIBELS = [NOISE_TOLERANCE_DB, IM3_TOLERANCE_DB, DR_TOLERANCE_DB]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("tolerance", RELATIVE)
def test_relative_check_limit(tolerance, sign):
    inside = relative("(x)", "w0", 1 + sign * tolerance * (1 - 1e-6), 1.0, tolerance)
    past = relative("(x)", "w0", 1 + sign * tolerance * (1 + 1e-6), 1.0, tolerance)
    assert inside.passed and not past.passed


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("tolerance", DECIBELS)
def test_decibel_check_limit(tolerance, sign):
    inside = decibels("(x)", "IM3", -40 + sign * tolerance * (1 - 1e-6), -40.0, tolerance)
    past = decibels("(x)", "IM3", -40 + sign * tolerance * (1 + 1e-6), -40.0, tolerance)
    assert inside.passed and not past.passed


@pytest.mark.parametrize("value", [math.nan, 0.0, math.inf, -math.inf])
def test_relative_check_refuses_a_figure(value):
    with pytest.raises(AnalysisError, match="predicted"):
        relative("(x)", "Q", value, 20.0, Q_TOLERANCE)
    with pytest.raises(AnalysisError, match="measured"):
        relative("(x)", "Q", 20.0, value, Q_TOLERANCE)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_decibel_check_refuses_a_figure(value):
    with pytest.raises(AnalysisError, match="predicted"):
        decibels("(x)", "noise", value, -58.0, NOISE_TOLERANCE_DB)
    with pytest.raises(AnalysisError, match="measured"):
        decibels("(x)", "noise", -58.0, value, NOISE_TOLERANCE_DB)


def test_decibel_check_takes_zero_db():
    assert decibels("(x)", "gain", 0.0, 0.1, NOISE_TOLERANCE_DB).passed


# ------------------------------------------------------------------------------
# Poles from AC data
# ------------------------------------------------------------------------------

def sweep(loop, points):
    frequency = loop.omega0 / (2 * math.pi) * np.linspace(0.1, 1.9, points)
    return frequency, loop.response(frequency)


def test_fit_recovers_the_exact_roots():
    roots = fit_modes(*sweep(FILTER, 401), 1, 3, FILTER.omega0)
    assert np.sort_complex(roots) == pytest.approx(np.sort_complex(np.roots(polynomial(FILTER))),
                                                   rel=1e-6)
    exact = exact_mode(FILTER)
    assert modes_from_roots(roots) == pytest.approx((exact.omega, exact.q, exact.pole), rel=1e-6)


def test_fit_takes_the_least_sample_count():
    roots = fit_modes(*sweep(FILTER, 6), 1, 3, FILTER.omega0)
    assert modes_from_roots(roots)[1] == pytest.approx(exact_mode(FILTER).q, rel=1e-6)


def test_fit_refuses_too_few_samples():
    with pytest.raises(MeasureError, match="too few"):
        fit_modes(*sweep(FILTER, 5), 1, 3, FILTER.omega0)


def test_fit_refuses_unequal_lengths():
    frequency, response = sweep(FILTER, 401)
    with pytest.raises(MeasureError, match="differ in shape"):
        fit_modes(frequency, response[:-1], 1, 3, FILTER.omega0)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_fit_refuses_a_sample_that_is_not_finite(value):
    frequency, response = sweep(FILTER, 401)
    response[200] = value
    with pytest.raises(MeasureError, match="not finite"):
        fit_modes(frequency, response, 1, 3, FILTER.omega0)


def test_modes_from_a_stable_set():
    roots = np.array([-4e10, -1e8 + 1e10j, -1e8 - 1e10j])
    omega, q, pole = modes_from_roots(roots)
    assert omega == pytest.approx(math.hypot(1e8, 1e10), rel=1e-12)
    assert q == pytest.approx(math.hypot(1e8, 1e10) / 2e8, rel=1e-12)
    assert pole == pytest.approx(4e10, rel=1e-12)


@pytest.mark.parametrize("roots, message", [
    ([-1e8 + 1e10j, -1e8 - 1e10j, -2e8 + 3e10j, -2e8 - 3e10j], "complex pair"),
    ([-4e10, -3e10, -2e10], "complex pair"),
    ([-4e10, 1e8 + 1e10j, 1e8 - 1e10j], "right half plane"),
    ([4e10, -1e8 + 1e10j, -1e8 - 1e10j], "right half plane"),
], ids=["two_pairs", "no_pair", "growing_pair", "growing_pole"])
def test_modes_from_roots_refuses(roots, message):
    with pytest.raises(MeasureError, match=message):
        modes_from_roots(np.array(roots, dtype=complex))


# ------------------------------------------------------------------------------
# ngspice benches
# ------------------------------------------------------------------------------

def assert_passed(checks):
    assert checks
    for check in checks:
        assert check.passed, check.line()


@pytest.mark.parametrize("check", [check_series, check_parallel, check_ideal, check_pole,
                                   check_noise, check_range])
def test_bench_agrees_with_the_analysis(tmp_path, check):
    assert_passed(check(tmp_path))


@pytest.mark.parametrize("loop, cubic, name", [(IDEAL, TRANSRESISTANCE, "cubic Rm"),
                                               (FILTER, DIODE, "diode"),
                                               (FILTER, COMPRESSING, "compressing output"),
                                               (FILTER, EXPANDING, "expanding output")],
                         ids=["cubic_rm", "diode", "compressing_output", "expanding_output"])
def test_bench_distortion_agrees_with_relation_18(tmp_path, loop, cubic, name):
    checks = check_distortion(tmp_path, loop, cubic, name)
    assert len(checks) == 4
    assert_passed(checks)


def test_bench_record_meets_the_harmonic_balance_under_the_landing(tmp_path):
    # 6 dB under the landing a deck of 8 steps a sample put IM3 1 dB high
    amplitude, lower, upper = landing_drive(FILTER, EXPANDING)
    amplitude *= 10 ** (-6 / 20)
    record = two_tone_run(tmp_path, FILTER, EXPANDING, amplitude)
    found = harmonic_balance(FILTER, EXPANDING, amplitude, lower, upper)
    assert record.im3_dbc == pytest.approx(carried_im3_dbc(FILTER, EXPANDING, amplitude, lower,
                                                           upper), abs=0.05)
    assert record.currents == pytest.approx(np.abs(found.currents), rel=5e-3)
    assert record.outputs == pytest.approx(np.abs(found.outputs), rel=5e-3)


def test_every_check_passes_but_the_listed_misses(tmp_path, capsys):
    assert behavioural_main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert printed.count("(listed miss)") == len(LISTED_MISSES)


def quiet_loop(quiet_resistance):
    return changed(quiet_resistance=quiet_resistance,
                   **{field: 0.0 for field in NOISE_FIELDS.values()})


def test_bench_noise_of_the_loop_resistance_alone(tmp_path):
    assert_passed(check_noise(tmp_path, quiet_loop(0.0)))


def test_bench_noise_leaves_out_the_quiet_resistance(tmp_path):
    assert_passed(check_noise(tmp_path, quiet_loop(42.0)))


def test_bench_finds_the_unstable_set(tmp_path):
    assert check_unstable(tmp_path) == (True, False)


@pytest.mark.parametrize("deck", ["fig2_garbled.sp", "fig2_dropped.sp"])
def test_bench_refuses_a_deck_ngspice_cannot_read(tmp_path, deck):
    with pytest.raises(BenchError, match="ngspice failed"):
        simulate(tmp_path, (CASES / deck).read_text())


def test_mapping_with_digit_separators_fails():
    with pytest.raises(AnalysisError, match="^resistance is not a number"):
        Loop.from_mapping({**MINIMAL, "resistance": "1_0"})


@pytest.mark.parametrize("ratio, fails", [(1.0, True), (1.01, False)])
def test_closed_mode_needs_the_pole_above_w0(ratio, fails):
    loop = changed(pole=ratio * FILTER.omega0, transresistance=100.0)
    if fails:
        with pytest.raises(AnalysisError, match="pole above w0"):
            closed_mode(loop)
    else:
        closed_mode(loop)


# ------------------------------------------------------------------------------
# Relation (18) at the landing level
# ------------------------------------------------------------------------------

def balanced_record(folder, loop, cubic, amplitude):
    """A two-tone record made by the harmonic-balance step in place of ngspice."""
    Path(folder).mkdir(parents=True)
    _, lower, upper = tone_pair(loop)
    found = harmonic_balance(loop, cubic, amplitude, lower, upper)
    return Record(carried_im3_dbc(loop, cubic, amplitude, lower, upper),
                  tuple(abs(tone) for tone in found.outputs),
                  tuple(abs(current) for current in found.currents))


@pytest.fixture
def balanced(monkeypatch):
    monkeypatch.setattr(landing, "two_tone_run", balanced_record)


def test_start_level_lies_start_db_under_the_third_order_landing():
    loop, cubic = landing.CASES["compressing Rm, Q 20"]
    _, lower, upper = tone_pair(loop)
    amplitude = 10 ** ((landing.start_level(loop, cubic) - landing.START_DB) / 20)
    assert landing.START_DB < 0
    assert im3_dbc(loop, cubic, amplitude, lower, upper) == pytest.approx(-40.0, abs=0.05)


def test_recorder_gives_each_run_a_folder_and_four_tones(tmp_path, balanced):
    loop, cubic = landing.CASES["expanding Rm, Q 20"]
    measure = landing.recorder(tmp_path, loop, cubic)
    level = landing.start_level(loop, cubic)
    first, second = measure(level), measure(level - 1.0)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run0", "run1"]
    assert len(first.tones) == 4 and first.level_db == level
    assert first.im3_dbc == pytest.approx(second.im3_dbc + 2.0, abs=0.3)


@pytest.mark.parametrize("tones", [(1.0, 1.0, 2e-4, 3e-4), (1.0, 1.0, 3e-4, 2e-4)])
def test_carried_current_takes_the_smaller_loop_tone_of_either_order(tones):
    assert landing.carried_current(Run(-20.0, -40.0, tones)) == 2e-4


@pytest.mark.parametrize("tones", [(1.0, 1.0, 2e-4), (1.0, 1.0, 2e-4, 3e-4, 4e-4), ()])
def test_carried_current_refuses_a_run_without_four_tones(tones):
    with pytest.raises(MeasureError, match="4 expected"):
        landing.carried_current(Run(-20.0, -40.0, tones))


def test_forms_give_infinity_for_a_level_a_form_refuses():
    loop, cubic = landing.CASES["expanding Rm, Q 20"]
    level = landing.start_level(loop, cubic) - landing.START_DB + 20 * math.log10(3)
    figures = landing.forms(loop, cubic, level, landing_current(loop, cubic))
    assert figures["harmonic balance"] == math.inf
    assert all(math.isfinite(figures[form]) for form in ("Volterra step", "closed form",
                                                         "carried form"))


def test_landing_on_the_harmonic_balance_itself(tmp_path, balanced):
    # The balance then meets its own landing within the interpolation, and the
    # Volterra step misses it by the cubic's own change of Rm
    loop, cubic = landing.CASES["compressing Rm, Q 35"]
    checks, landed = landing.check_landing(tmp_path, loop, cubic, "case")
    errors = {check.figure: check.error for check in checks}
    assert len(landed.runs) <= 3
    assert abs(errors["case, harmonic balance"]) < 0.02
    assert abs(errors["case, carried form"]) < 0.05
    assert 0.7 < errors["case, Volterra step"] < 1.1
    assert 0.3 < errors["case, closed form"] < 0.5
    assert abs(errors["case, landing current, carried form"]) < 0.05
    assert -0.3 < errors["case, landing current, closed form"] < -0.1


def test_sweep_takes_each_offset_from_the_landing(tmp_path, balanced):
    loop, cubic = landing.CASES["expanding Rm, Q 35"]
    base = landing.start_level(loop, cubic)
    rows = landing.sweep(tmp_path, loop, cubic, base, offsets=(-10.0, 0.0))
    assert [row[0] for row in rows] == [-10.0, 0.0]
    assert rows[1][1] - rows[0][1] == pytest.approx(20.0, abs=1.0)
    for _, _, errors in rows:
        assert set(errors) == set(landing.FORMS)
        assert errors["harmonic balance"] == pytest.approx(0.0, abs=1e-12)


def test_study_lands_and_sweeps_each_case(tmp_path, balanced):
    cases = {name: landing.CASES[name] for name in ("expanding Rm, Q 20", "compressing Rm, Q 35")}
    checks, sweeps = landing.run_all(tmp_path, cases, offsets=(-10.0, 0.0))
    assert len(checks) == 2 * (len(landing.FORMS) + 2)
    assert [check.figure.split(", ")[0] for check in checks[::6]] == ["expanding Rm",
                                                                      "compressing Rm"]
    assert list(sweeps) == list(cases)
    assert all(len(rows) == 2 for rows in sweeps.values())


def test_holds_up_to_interpolates_the_crossing():
    assert landing.holds_up_to([-60.0, -50.0, -40.0], [0.1, -0.3, 0.7], 0.5) == \
        pytest.approx(-45.0, abs=1e-12)


def test_holds_up_to_takes_the_lowest_of_two_crossings_in_either_order():
    levels = [-60.0, -50.0, -40.0, -30.0]
    assert landing.holds_up_to(levels, [0.1, 0.9, 0.1, 0.7], 0.5) == pytest.approx(-55.0)
    assert landing.holds_up_to(levels, [0.1, 0.1, 0.9, 0.7], 0.5) == pytest.approx(-45.0)


def test_holds_up_to_at_the_limit_and_just_past_it():
    assert landing.holds_up_to([-60.0, -50.0], [0.1, 0.5], 0.5) == math.inf
    assert landing.holds_up_to([-60.0, -50.0], [0.1, 0.5 + 1e-9], 0.5) == \
        pytest.approx(-50.0, abs=1e-6)


def test_holds_up_to_stops_under_a_form_that_refuses():
    assert landing.holds_up_to([-60.0, -50.0, -40.0], [0.1, 0.2, math.inf], 0.5) == -50.0


def test_holds_up_to_fails_where_the_lowest_level_misses():
    with pytest.raises(MeasureError, match="lowest level"):
        landing.holds_up_to([-60.0, -50.0], [-0.6, 0.1], 0.5)


@pytest.mark.parametrize("levels, errors, tolerance", [
    ([-60.0], [0.1], 0.5),
    ([-60.0, -50.0], [0.1], 0.5),
    ([-60.0, -50.0], [0.1, math.nan], 0.5),
    ([-60.0, math.inf], [0.1, 0.2], 0.5),
    ([-50.0, -60.0], [0.1, 0.2], 0.5),
    ([-60.0, -60.0], [0.1, 0.2], 0.5),
    ([-60.0, -50.0], [0.1, 0.2], 0.0),
    ([-60.0, -50.0], [0.1, 0.2], math.nan),
], ids=["one_level", "unequal", "nan_error", "infinite_level", "falling", "repeated",
        "zero_tolerance", "nan_tolerance"])
def test_holds_up_to_refuses_garbled_input(levels, errors, tolerance):
    with pytest.raises(MeasureError):
        landing.holds_up_to(levels, errors, tolerance)


def landing_study(monkeypatch, checks, listed):
    monkeypatch.setattr(landing, "LISTED_MISSES", listed)
    rows = [(offset, -40.0 + 2 * offset, dict.fromkeys(landing.FORMS, 0.1))
            for offset in (-1.0, 0.0)]
    monkeypatch.setattr(landing, "run_all", lambda out: (checks, {"case": rows}))


def test_landing_study_passes_with_every_check_in_its_limit(monkeypatch, capsys):
    landing_study(monkeypatch, [decibels("(18)", "case, closed form", -40.1, -40.0, 0.5)], {})
    assert landing.main(["out"]) == 0
    assert "holds" in capsys.readouterr().out


def test_landing_study_fails_on_an_unlisted_miss(monkeypatch, capsys):
    landing_study(monkeypatch, [decibels("(18)", "case, closed form", -39.0, -40.0, 0.5)], {})
    assert landing.main(["out"]) == 1
    assert "misses its limit" in capsys.readouterr().err


def test_landing_study_fails_on_a_listed_miss_that_passes(monkeypatch, capsys):
    landing_study(monkeypatch, [decibels("(18)", "case, closed form", -40.1, -40.0, 0.5)],
                  {("(18)", "case, closed form"): "listed"})
    assert landing.main(["out"]) == 1
    assert "passes but is listed" in capsys.readouterr().err


def test_landing_study_fails_when_the_bench_cannot_run(monkeypatch, capsys):
    def refuse(out):
        raise BenchError("ngspice failed in out")
    monkeypatch.setattr(landing, "run_all", refuse)
    assert landing.main(["out"]) == 1
    assert "ngspice failed" in capsys.readouterr().err


LANDING_FIGURES = [(relation, f"{name}, {figure}") for name in landing.CASES
                   for relation, figure in
                   [(relation, form) for form, relation in landing.FORMS.items()]
                   + [("(17)", f"landing current, {form}")
                      for form in ("closed form", "carried form")]]


@pytest.fixture(scope="module")
def landed(tmp_path_factory):
    """Checks of each landing case by name, each case searched once."""
    found = {}

    def checks(name):
        if name not in found:
            loop, cubic = landing.CASES[name]
            folder = tmp_path_factory.mktemp("landing")
            found[name] = {(check.relation, check.figure): check
                           for check in landing.check_landing(folder, loop, cubic, name)[0]}
        return found[name]

    return checks


@pytest.mark.parametrize("relation, figure", [
    pytest.param(relation, figure, marks=pytest.mark.xfail(
        strict=True, reason=landing.LISTED_MISSES[(relation, figure)]))
    if (relation, figure) in landing.LISTED_MISSES else (relation, figure)
    for relation, figure in LANDING_FIGURES])
def test_bench_landing_agrees_with_relation_18(landed, relation, figure):
    name = figure.split(", ")[0] + ", " + figure.split(", ")[1]
    check = landed(name)[(relation, figure)]
    assert check.passed, check.line()
