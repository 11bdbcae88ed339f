# ==============================================================================
# test_measure.py   Readers, resonance, Q search and ring measurement
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from otter_tank.measure import (MeasureError, ResolutionError, Resonance, SearchError, Step,
                                find_q, q_range, read_ac, read_tran, refine_edge, resonance,
                                ring_ratio, sweep)
from otter_tank.measure.data import read_figures

CASES = Path(__file__).parent / "cases"
F0 = 2.45e9


def pole_pair(freq, q, f0=F0, mirrored=False):
    """Loop current of a series RLC for a unit voltage, or its right-half-plane twin."""
    s = 2j * math.pi * np.asarray(freq)
    w0 = 2 * math.pi * f0
    damping = -w0 / q if mirrored else w0 / q
    return s / (s**2 + damping * s + w0**2)


def log_sweep(q, points=1201):
    return F0 * np.exp(np.linspace(-3 / q, 3 / q, points))


def fake(q, stable=True):
    return Resonance(f0=F0, q=q, bw=F0 / q, stable=stable,
                     phase_slope=-1e-8 if stable else 1e-8, index=1)


class Bench:
    """Stand-in for a simulation, counting the settings it is asked for."""

    def __init__(self, q_of, unstable=lambda setting: False):
        self.q_of = q_of
        self.unstable = unstable
        self.calls = []

    def __call__(self, setting):
        self.calls.append(setting)
        return fake(self.q_of(setting), stable=not self.unstable(setting))


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------


def test_ac_file_from_ngspice_reads_both_vectors():
    freq, current = read_ac(CASES / "ac_rlc.dat", "i(v1)")
    assert freq.shape == current.shape == (19,)
    assert freq[0] == 2.0e9 and freq[-1] == 2.9e9
    assert current[0] == complex(-1.90954255e-03, -9.58283751e-03)
    _, voltage = read_ac(CASES / "ac_rlc.dat", "v(b)")
    assert voltage[-1] == complex(-2.35058748e+00, -5.61957232e-01)


def test_tran_file_from_ngspice_reads_a_real_vector():
    time, current = read_tran(CASES / "tran_rlc.dat", "i(v1)")
    assert time.shape == current.shape == (11,)
    assert current[-1] == -3.10376617e-04


@pytest.mark.parametrize("reader", [read_ac, read_tran])
def test_missing_file_fails(reader):
    with pytest.raises(MeasureError, match="absent.dat: data file not found"):
        reader(CASES / "absent.dat", "i(v1)")


@pytest.mark.parametrize("name, vector, message", [
    ("ac_garbled.dat", "i(v1)", r"ac_garbled.dat:5: unparsed number"),
    ("ac_columns.dat", "i(v1)", r"ac_columns.dat:7: 4 columns, the header names 5"),
    ("ac_no_vector.dat", "i(v1)", r"ac_no_vector.dat: no vector 'i\(v1\)'"),
    ("ac_twice.dat", "i(v1)", r"ac_twice.dat: vector 'i\(v1\)' fills 4 columns"),
    ("ac_empty.dat", "i(v1)", r"ac_empty.dat: empty data file"),
    ("ac_no_header.dat", "i(v1)", r"ac_no_header.dat: no header"),
    ("ac_nan.dat", "i(v1)", r"ac_nan.dat:7: value not finite"),
    ("ac_not_rising.dat", "i(v1)", r"ac_not_rising.dat:10: frequency does not rise"),
    ("ac_short.dat", "i(v1)", r"ac_short.dat: 2 data rows, at least 3"),
])
def test_bad_ac_file_fails(name, vector, message):
    with pytest.raises(MeasureError, match=message):
        read_ac(CASES / name, vector)


def test_ac_file_read_as_transient_fails():
    with pytest.raises(MeasureError, match="ac_rlc.dat: no header line starting with 'time'"):
        read_tran(CASES / "ac_rlc.dat", "v(b)")


def test_tran_vector_in_two_columns_fails(tmp_path):
    path = tmp_path / "twice.dat"
    path.write_text(" time v(b) v(b)\n 0 1 1\n 1 2 2\n 2 3 3\n")
    with pytest.raises(MeasureError, match="fills 2 columns, a real vector given once fills 1"):
        read_tran(path, "v(b)")


# ------------------------------------------------------------------------------
# Resonance
# ------------------------------------------------------------------------------


def test_mirrored_twin_has_the_same_q_and_the_other_stability():
    freq = log_sweep(20)
    stable = resonance(freq, pole_pair(freq, 20))
    twin = resonance(freq, pole_pair(freq, 20, mirrored=True))
    assert stable.stable and not twin.stable
    assert stable.phase_slope < 0 < twin.phase_slope
    assert twin.q == pytest.approx(stable.q, rel=1e-12)
    assert twin.f0 == pytest.approx(stable.f0, rel=1e-12)


@pytest.mark.parametrize("q", [2, 20, 200])
def test_q_of_a_pole_pair(q):
    freq = log_sweep(q)
    result = resonance(freq, pole_pair(freq, q))
    assert result.stable
    assert result.q == pytest.approx(q, rel=0.01)
    assert result.bw == pytest.approx(F0 / q, rel=0.01)
    assert result.f0 == pytest.approx(F0, rel=1e-4)


@pytest.mark.parametrize("heights, expected", [((1.0, 0.5), F0), ((0.5, 1.0), 1.3 * F0)])
def test_higher_of_two_peaks_is_taken(heights, expected):
    freq = np.linspace(0.8 * F0, 1.6 * F0, 4001)
    h = heights[0] * pole_pair(freq, 50) + heights[1] * pole_pair(freq, 50, f0=1.3 * F0)
    result = resonance(freq, h)
    assert result.f0 == pytest.approx(expected, rel=1e-3)
    assert result.stable


def test_three_points_in_the_band_are_enough():
    freq = F0 * (1 + 0.02 * np.arange(-30, 31))
    assert resonance(freq, pole_pair(freq, 20)).stable


def test_two_points_in_the_band_fail():
    freq = F0 * (1 + 0.015 + 0.03 * np.arange(-20, 20))
    with pytest.raises(ResolutionError, match="too few points in the band .2 "):
        resonance(freq, pole_pair(freq, 20))


@pytest.mark.parametrize("low, high, message", [
    (1.0, 1.2, "peak on the first sample"),
    (0.8, 1.0, "peak on the last sample"),
    (0.99, 1.2, "lower band edge below the sweep"),
    (0.8, 1.01, "upper band edge above the sweep"),
])
def test_sweep_not_holding_the_band_fails(low, high, message):
    freq = np.linspace(low * F0, high * F0, 2001)
    with pytest.raises(MeasureError, match=message):
        resonance(freq, pole_pair(freq, 20))


def test_flat_phase_fails():
    freq = log_sweep(20)
    with pytest.raises(MeasureError, match="stability undecided"):
        resonance(freq, np.abs(pole_pair(freq, 20)))


def test_nan_response_fails():
    freq = log_sweep(20)
    h = pole_pair(freq, 20)
    h[10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        resonance(freq, h)


def test_series_rlc_in_ngspice(tmp_path):
    # Hand calculation: f0 = 1 / (2 pi sqrt(LC)) = 2.449 GHz, Q = sqrt(L / C) / R = 12.31
    resistance, inductance, capacitance = 20.0, 16e-9, 264e-15
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "rlc.sp").write_text(f"""series RLC driven by an AC voltage
v1 in 0 dc 0 ac 1
r1 in a {resistance}
l1 a b {inductance}
c1 b 0 {capacitance}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 2001 1.5g 3.5g
wrdata rlc.dat i(v1)
.endc
.end
""")
    result = subprocess.run([ngspice, "-b", "rlc.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    freq, current = read_ac(tmp_path / "rlc.dat", "i(v1)")
    measured = resonance(freq, current)
    assert measured.stable
    assert measured.q == pytest.approx(math.sqrt(inductance / capacitance) / resistance,
                                       rel=0.01)
    assert measured.f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * capacitance)),
                                        rel=0.01)


# ------------------------------------------------------------------------------
# Sweep and search
# ------------------------------------------------------------------------------


def test_sweep_stops_at_the_first_unstable_step():
    bench = Bench(lambda setting: 10 + 40 * setting, unstable=lambda setting: setting >= 0.5)
    steps = sweep(bench, [0.0, 0.25, 0.5, 0.75, 1.0])
    assert bench.calls == [0.0, 0.25, 0.5]
    assert [step.resonance.stable for step in steps] == [True, True, False]


@pytest.mark.parametrize("qs", [[10, 20, 30], [30, 20, 10]])
def test_q_range_either_order(qs):
    steps = [Step(i, fake(q)) for i, q in enumerate(qs)] + [Step(3, fake(45, stable=False))]
    assert q_range(steps) == (10, 30)


def test_q_range_ignores_the_greatest_q_after_instability():
    steps = [Step(0, fake(10)), Step(1, fake(20)), Step(2, fake(25, stable=False)),
             Step(3, fake(40))]
    assert q_range(steps) == (10, 20)


def test_q_range_counts_refined_steps_below_the_edge():
    steps = [Step(0.0, fake(3)), Step(0.5, fake(30)), Step(1.0, fake(50, stable=False)),
             Step(0.75, fake(120)), Step(0.875, fake(90, stable=False))]
    assert q_range(steps) == (3, 120)


def edge_bench():
    # Q = 100 / (0.8 - setting), unstable past 0.8
    return Bench(lambda setting: 100 / abs(0.8 - setting) / 100 * 4,
                 unstable=lambda setting: setting > 0.8)


def test_refine_edge_stops_at_enough():
    bench = edge_bench()
    found = refine_edge(bench, Step(0.5, bench(0.5)), Step(1.0, bench(1.0)), 20, 100)
    stable = [step for step in found if step.resonance.stable]
    assert stable[-1].resonance.q >= 100
    assert found[-1] == stable[-1]
    assert len(bench.calls) - 2 < 20


def test_refine_edge_runs_nothing_where_the_stable_end_has_enough():
    bench = edge_bench()
    assert refine_edge(bench, Step(0.79, bench(0.79)), Step(1.0, bench(1.0)), 20, 100) == []
    assert len(bench.calls) == 2


def test_refine_edge_by_count():
    bench = edge_bench()
    found = refine_edge(bench, Step(0.5, bench(0.5)), Step(1.0, bench(1.0)), 3, 1e9)
    assert len(bench.calls) - 2 == 3
    assert [(step.setting, step.resonance.stable) for step in found] == [
        (0.75, True), (0.875, False), (0.8125, False)]


@pytest.mark.parametrize("both_stable", [True, False])
def test_refine_edge_needs_a_stability_bracket(both_stable):
    with pytest.raises(MeasureError, match="do not bracket"):
        refine_edge(edge_bench(), Step(0.5, fake(10, both_stable)),
                    Step(1.0, fake(10, both_stable)), 4, 100)


def test_q_range_without_stable_steps_fails():
    with pytest.raises(MeasureError, match="no stable step"):
        q_range(sweep(lambda setting: fake(30, stable=False), [0.0, 1.0]))


@pytest.mark.parametrize("q_of, swept", [(lambda s: 10 + 40 * s, 2), (lambda s: 50 - 40 * s, 3)])
def test_find_q_bisects_to_the_target(q_of, swept):
    bench = Bench(q_of)
    setting, result = find_q(bench, 23.3, [0.0, 0.5, 1.0], 8)
    assert result.q == pytest.approx(23.3, rel=0.02)
    assert result.q == q_of(setting)
    assert len(bench.calls) == swept + 8


def test_find_q_without_bracket_carries_the_best_q():
    bench = Bench(lambda setting: 10 + 5 * setting)
    with pytest.raises(SearchError, match="nearest stable Q 15") as error:
        find_q(bench, 20.0, np.linspace(0, 1, 5), 6)
    assert error.value.q == 15


@pytest.mark.parametrize("low, high, passes", [
    (0.5, 1.019, True),
    (0.5, 1.021, False),
    (0.981, 1.5, True),
    (0.979, 1.5, False),
])
def test_find_q_target_window(low, high, passes):
    target = 30.0
    bench = Bench({0.0: low * target, 1.0: high * target}.__getitem__)
    nearest = low * target if abs(1 - low) < abs(1 - high) else high * target
    if passes:
        assert find_q(bench, target, [0.0, 1.0], 0)[1].q == nearest
    else:
        with pytest.raises(SearchError) as error:
            find_q(bench, target, [0.0, 1.0], 0)
        assert error.value.q == nearest


def test_find_q_unstable_midpoint_fails():
    bench = Bench(lambda setting: 10 + 40 * setting, unstable=lambda setting: setting == 0.5)
    with pytest.raises(MeasureError, match="not monotonic"):
        find_q(bench, 23.3, [0.0, 1.0], 4)


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------


def ring(q, cycles=60.0, per_cycle=100.0):
    time = np.arange(int(cycles * per_cycle) + 1) / (per_cycle * F0)
    return time, np.exp(-math.pi * F0 * time / q) * np.sin(2 * math.pi * F0 * time)


def test_decaying_ring_at_q_40():
    assert ring_ratio(*ring(40), F0, 0.0) == pytest.approx(math.exp(-math.pi), rel=0.02)


def test_growing_ring_exceeds_one():
    assert ring_ratio(*ring(-40), F0, 0.0) > 1


def test_data_ending_just_after_cycle_55_passes():
    assert ring_ratio(*ring(40, cycles=55.01), F0, 0.0) < 1


def test_data_ending_just_before_cycle_55_fails():
    with pytest.raises(MeasureError, match="does not cover"):
        ring_ratio(*ring(40, cycles=54.99), F0, 0.0)


def test_eight_samples_per_cycle_pass():
    assert ring_ratio(*ring(40, per_cycle=8.5), F0, 0.0) < 1


def test_fewer_than_eight_samples_per_cycle_fail():
    with pytest.raises(MeasureError, match="7 samples in a cycle"):
        ring_ratio(*ring(40, per_cycle=7.5), F0, 0.0)


def test_silent_early_window_fails():
    time, signal = ring(40)
    with pytest.raises(MeasureError, match="early envelope is 0"):
        ring_ratio(time, np.zeros_like(signal), F0, 0.0)


# ------------------------------------------------------------------------------
# Review of the schematic landing
# ------------------------------------------------------------------------------

def test_unstable_midpoint_keeps_the_q_reached():
    def evaluate(setting):
        return fake(10 + 40 * setting, stable=setting != 0.5)

    with pytest.raises(SearchError, match="not monotonic") as error:
        find_q(evaluate, 23.3, [0.0, 1.0], 4)
    assert error.value.q == 10


def test_unmeasured_midpoint_keeps_the_q_reached():
    def evaluate(setting):
        if setting == 0.5:
            raise MeasureError("peak on the first sample")
        return fake(10 + 40 * setting)

    with pytest.raises(SearchError, match="not measured") as error:
        find_q(evaluate, 23.3, [0.0, 1.0], 4)
    assert error.value.q == 10


# Listed miss: stability is judged on the tallest peak alone (design review RM-8)
@pytest.mark.xfail(strict=True, reason="a smaller mirrored pair beside the main peak is not seen")
def test_second_peak_from_a_mirrored_pair_is_not_stable():
    freq = np.linspace(0.7 * F0, 1.5 * F0, 8001)
    h = pole_pair(freq, 20) + 0.3 * pole_pair(freq, 30, f0=1.25 * F0, mirrored=True)
    assert not resonance(freq, h).stable


# ------------------------------------------------------------------------------
# Figures files
# ------------------------------------------------------------------------------

def test_figures_are_read_by_name_past_comments(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("# run 1\nf0_ghz = 2.418\n\nq = 20\n")
    assert read_figures(path, ("q",)) == {"f0_ghz": 2.418, "q": 20.0}


@pytest.mark.parametrize("text, message", [
    ("f0_ghz = 2.4\nf0_ghz = 2.5\n", "given twice"),
    ("f0_ghz = two\n", "unparsed number"),
    ("f0_ghz = nan\n", "not finite"),
    ("f0_ghz 2.4\n", "not a figure"),
    ("q = 20\n", "no f0_ghz"),
])
def test_figures_file_that_is_garbled_or_short_fails(tmp_path, text, message):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_figures(path, ("f0_ghz",))


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_figures(tmp_path / "none.txt")
