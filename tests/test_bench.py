# ==============================================================================
# test_bench.py     Filter bench driver: netlist reading, VCE, runs
# ==============================================================================

import importlib.util
import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from otter_tank.measure import MeasureError, Resonance, bench, read_columns, sweep
from otter_tank.measure.bench import (BenchError, Hbt, Runner, hbt_nets, tail_steering, vcb_least,
                                      vce_largest, worst_ratio)

CASES = Path(__file__).parent / "cases" / "bench"


# ------------------------------------------------------------------------------
# Netlist and data readers
# ------------------------------------------------------------------------------

def test_hbt_nets_maps_ports_and_inner_nets():
    assert hbt_nets(CASES / "qfilter_cells.spice") == [
        Hbt("XDP", "vcc", "vcc", "xdut.pp"),
        Hbt("XQ1", "xdut.ca", "xdut.pp", "xdut.e1"),
        Hbt("XQFA", "xdut.vtopf", "xdut.ca", "outp"),
    ]


@pytest.mark.parametrize("case, message", [
    ("qfilter_ports.spice", "ports"),
    ("qfilter_no_hbt.spice", "no npn13G2"),
    ("../spiral.spice", "no .subckt qfilter"),
])
def test_hbt_nets_refuses(case, message):
    with pytest.raises(BenchError, match=message):
        hbt_nets(CASES / case)


def test_read_columns_keeps_the_first_of_a_repeated_name():
    columns = read_columns(CASES / "op_good.txt")
    assert columns["xdut.ca"][0] == pytest.approx(2.7)
    assert columns["vcc#branch"][0] == pytest.approx(-7.5e-3)


@pytest.mark.parametrize("case", ["op_garbled.txt", "op_missing.txt"])
def test_read_columns_refuses(case):
    with pytest.raises(MeasureError):
        read_columns(CASES / case)


# ------------------------------------------------------------------------------
# Largest VCE
# ------------------------------------------------------------------------------

DEVICES = [Hbt("XQ1", "xdut.ca", "xdut.pp", "xdut.e1"),
           Hbt("XQFA", "xdut.vtopf", "xdut.ca", "outp")]


@pytest.mark.parametrize("quad, follower, expected", [
    (1.10, 1.05, ("XQ1", 1.10)),
    (1.05, 1.10, ("XQFA", 1.10)),
])
def test_vce_largest_in_both_orders(quad, follower, expected):
    columns = {"xdut.ca": [2.7], "xdut.e1": [2.7 - quad],
               "xdut.vtopf": [2.9], "outp": [2.9 - follower]}
    value, name = vce_largest(columns, DEVICES, "case")
    assert (name, value) == (expected[0], pytest.approx(expected[1]))


def test_vce_largest_over_time_takes_the_peak():
    columns = {"xdut.ca": [2.7, 2.9, 2.7], "xdut.e1": [1.6, 1.6, 1.6],
               "xdut.vtopf": [2.9, 2.9, 2.9], "outp": [1.9, 1.9, 1.9]}
    assert vce_largest(columns, DEVICES, "case")[0] == pytest.approx(1.3)


def test_vce_largest_refuses_a_missing_node():
    with pytest.raises(MeasureError, match="no node"):
        vce_largest({"xdut.ca": [2.7]}, DEVICES, "case")


# ------------------------------------------------------------------------------
# Least quad VCB
# ------------------------------------------------------------------------------

QUAD_DEVICES = [Hbt("XQ1", "xdut.ca", "xdut.pp", "xdut.e1"),
                Hbt("XQ2", "xdut.cb", "xdut.pn", "xdut.e1"),
                Hbt("XQFA", "xdut.vtopf", "xdut.ca", "outp")]


@pytest.mark.parametrize("first, second, expected", [
    (0.028, 0.031, ("XQ1", 0.028)),
    (0.031, 0.028, ("XQ2", 0.028)),
])
def test_vcb_least_in_both_orders(first, second, expected):
    columns = {"xdut.ca": [2.2], "xdut.pp": [2.2 - first], "xdut.cb": [2.2],
               "xdut.pn": [2.2 - second], "xdut.vtopf": [2.0], "xdut.e1": [1.3], "outp": [1.2]}
    value, name = vcb_least(columns, QUAD_DEVICES, ("xq1", "xq2"), "case")
    assert (name, value) == (expected[0], pytest.approx(expected[1]))


def test_vcb_least_over_time_goes_negative_for_a_forward_junction():
    columns = {"xdut.ca": [2.2, 2.1, 2.2], "xdut.pp": [2.17, 2.23, 2.17],
               "xdut.cb": [2.2, 2.2, 2.2], "xdut.pn": [2.17, 2.17, 2.17]}
    assert vcb_least(columns, QUAD_DEVICES, ("xq1", "xq2"), "case")[0] == pytest.approx(-0.13)


def test_vcb_least_refuses_a_missing_device():
    columns = {"xdut.ca": [2.2], "xdut.pp": [2.1]}
    with pytest.raises(MeasureError, match="1 of the devices xq1, xq3 found"):
        vcb_least(columns, QUAD_DEVICES, ("xq1", "xq3"), "case")


def test_vcb_least_refuses_a_missing_node():
    with pytest.raises(MeasureError, match="no node"):
        vcb_least({"xdut.ca": [2.2]}, QUAD_DEVICES, ("xq1",), "case")


# ------------------------------------------------------------------------------
# Worst ring of the bursts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_in_both_orders(order):
    ratios = dict(list({"small": 0.045, "landing": 0.9, "above": 0.3}.items())[::order])
    assert worst_ratio(ratios) == "landing"


@pytest.mark.parametrize("ratios", [{}, {"small": 0.045, "above": math.nan}])
def test_worst_ratio_refuses_no_burst_or_a_nan(ratios):
    with pytest.raises(MeasureError):
        worst_ratio(ratios)


# ------------------------------------------------------------------------------
# Searches between stable settings
# ------------------------------------------------------------------------------

class EdgeLoop(bench.Loop):
    """Q = 0.39/(0.76 - setting), unstable past 0.76: Q is 39 on the last stable
    step of the grid, 0.75, and the next, 0.80, is unstable."""

    def __call__(self, setting):
        self.calls = getattr(self, "calls", 0) + 1
        q = 0.39 / abs(0.76 - setting) if setting != 0.76 else 1e9
        return Resonance(f0=2.4e9, q=q, bw=2.4e9 / q, stable=setting < 0.76,
                         phase_slope=-1e-8 if setting < 0.76 else 1e-8, index=1)


def test_search_finds_a_target_past_the_last_stable_grid_step():
    setting, found = EdgeLoop(runner=None).search(40)
    assert found.stable
    assert found.q == pytest.approx(40, rel=0.02)
    assert 0.75 < setting < 0.76


def test_searches_share_one_sweep(monkeypatch):
    sweeps = []

    def counted(evaluate, settings):
        sweeps.append(settings)
        return sweep(evaluate, settings)

    monkeypatch.setattr(bench, "sweep", counted)
    loop = EdgeLoop(runner=None)
    loop.steps()
    loop.search(10)
    loop.search(40)
    assert len(sweeps) == 1


def test_q_max_comes_from_the_refined_steps():
    q_min, q_max = bench.q_range(EdgeLoop(runner=None).steps())
    assert q_min == pytest.approx(0.39 / 0.76)
    assert q_max >= bench.Q_ENOUGH


# ------------------------------------------------------------------------------
# Figures at the nearest setting
# ------------------------------------------------------------------------------

class HalvedLoop(bench.Loop):
    """Q = 8 + 6 setting at 3.1 GHz, stable everywhere: the tank that never reaches Q = 20."""

    def __call__(self, setting):
        q = 8 + 6 * setting
        f0 = 3.1e9 + 0.01e9 * setting
        return Resonance(f0=f0, q=q, bw=f0 / q, stable=True, phase_slope=-1e-8, index=1)


class SharpLoop(bench.Loop):
    """Q = 30 + 10 setting, stable everywhere: a loop that starts above Q = 20."""

    def __call__(self, setting):
        q = 30 + 10 * setting
        return Resonance(f0=2.4e9, q=q, bw=2.4e9 / q, stable=True, phase_slope=-1e-8, index=1)


def printed_figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("loop, q, f0_ghz, ictrl_ua", [
    (HalvedLoop, 14.0, 3.11, bench.ICTRL_FULL_UA),
    (SharpLoop, 30.0, 2.4, 0.0),
])
def test_ac_bench_without_a_bracket_prints_the_nearest_setting(tmp_path, monkeypatch, capsys,
                                                               loop, q, f0_ghz, ictrl_ua):
    monkeypatch.setattr(bench, "Loop", loop)
    status = bench.main(["ac", "--header", str(header(tmp_path)),
                         "--cells", str(CASES / "rlc_cells.spice"), "--dir", str(tmp_path)])
    captured = capsys.readouterr()
    figures = printed_figures(captured.out)
    assert status == 0
    assert figures["q"] == pytest.approx(q)
    assert figures["f0_ghz"] == pytest.approx(f0_ghz)
    assert figures["ictrl_ua"] == pytest.approx(ictrl_ua)
    assert "no stable bracket of Q 20" in captured.err


def test_ac_bench_with_a_bracket_prints_the_target_setting(monkeypatch, capsys):
    monkeypatch.setattr(bench, "Loop", EdgeLoop)
    bench.bench_ac(None)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["q"] == pytest.approx(20, rel=0.02)
    assert 0.39 / (0.76 - figures["ictrl_ua"] / bench.ICTRL_FULL_UA) == pytest.approx(figures["q"],
                                                                                    rel=1e-3)


class PointRunner:
    """Stands in for the ngspice runner of the op deck on rlc_op_cells.spice."""

    cells = CASES / "rlc_op_cells.spice"

    def __init__(self, folder):
        self.runs = []
        self.folder = folder
        (folder / "op.txt").write_text(" vcc xdut.emitter vcc#branch\n 3.3 1.1 -4.6e-3\n")

    def run(self, deck, **params):
        self.runs.append((deck, params))
        return self.folder


def test_op_bench_without_a_bracket_prints_the_nearest_setting(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "Loop", HalvedLoop)
    runner = PointRunner(tmp_path)
    bench.bench_op(runner)
    figures = printed_figures(capsys.readouterr().out)
    assert runner.runs == [("op", {"ictrl_ua": bench.ICTRL_FULL_UA})]
    assert (figures["q"], figures["f0_ghz"]) == (pytest.approx(14.0), pytest.approx(3.11))
    assert figures["idd_ma"] == pytest.approx(4.6)


def test_twotone_and_ring_benches_refuse_the_nearest_setting(monkeypatch):
    monkeypatch.setattr(bench, "Loop", HalvedLoop)
    for run in (bench.bench_twotone, bench.bench_ring):
        with pytest.raises(bench.SearchError, match="nearest stable Q 14"):
            run(TailsRunner())


def setting_rows():
    with open(Path(__file__).parents[1] / "signoff" / "qfilter.toml", "rb") as file:
        config = tomllib.load(file)
    return {row["name"]: row for row in config["spec"]
            if row["name"].startswith("f0_q20_setting")}


def test_setting_rows_hold_q_within_2_percent_at_every_corner_and_sample():
    rows = setting_rows()
    assert {row["figure"] for row in rows.values()} == {"ac.q", "op.q"}
    assert rows["f0_q20_setting"]["samples"] == 10
    assert "samples" not in rows["f0_q20_setting_corners"]


@pytest.mark.parametrize("q, holds", [(19.59, False), (19.61, True), (20.39, True),
                                      (20.41, False)])
def test_setting_rows_just_past_2_percent(q, holds):
    for row in setting_rows().values():
        assert (row["min"] <= q <= row["max"]) == holds


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def header(tmp_path, text=".param vdd = 3.3\n"):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


def test_runner_refuses_a_missing_header(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        Runner(tmp_path / "runs", tmp_path / "none.spice", CASES / "rlc_cells.spice")


@pytest.mark.parametrize("deck", ["deck_unknown", "deck_dropped"])
def test_runner_refuses_a_deck_that_ngspice_refuses(tmp_path, deck):
    runner = Runner(tmp_path / "runs", header(tmp_path), CASES / "rlc_cells.spice",
                    decks=CASES)
    with pytest.raises(BenchError, match="ngspice failed"):
        runner.run(deck)


def test_runner_refuses_a_missing_deck(tmp_path):
    runner = Runner(tmp_path / "runs", header(tmp_path), CASES / "rlc_cells.spice")
    with pytest.raises(BenchError, match="no deck nosuch.sp"):
        runner.run("nosuch")


def test_first_setting_starts_from_the_supply_ramp(tmp_path):
    runner = Runner(tmp_path / "runs", header(tmp_path), CASES / "rlc_cells.spice")
    runner.run("loop_ac", ictrl_ua=20.0)
    runner.run("loop_ac", ictrl_ua=0.0)
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == \
        ["001_start", "002_loop_ac", "003_loop_ac"]
    ramp = (tmp_path / "runs" / "001_start" / "solution.ic").read_text()
    assert ".ic v(vcc) = 3.3" in ramp
    assert (tmp_path / "runs" / "002_loop_ac" / "nodeset.spice").read_text() == \
        "* solved at ictrl 20 uA\n" + "".join(f".nodeset {line[4:]}\n"
                                              for line in ramp.splitlines()
                                              if line.startswith(".ic "))


def test_a_ramp_that_leaves_no_solution_fails(tmp_path):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "fixture.spice").write_text((bench.DECKS / "fixture.spice").read_text())
    (decks / "start.sp").write_text((CASES / "start_no_solution.sp").read_text())
    runner = Runner(tmp_path / "runs", header(tmp_path), CASES / "rlc_cells.spice", decks=decks)
    with pytest.raises(BenchError, match="left no solution.ic"):
        runner.run("start_no_solution", ictrl_ua=0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_nodeset_comes_from_the_nearest_solved_setting(tmp_path, order):
    runner = Runner(tmp_path / "runs", header(tmp_path), CASES / "rlc_cells.spice")
    runner.solutions = dict(list({0.0: ".ic v(a)=1\n", 40.0: ".ic v(a)=2\n.ic v(b)=3\n"}
                                 .items())[::order])
    assert runner.nodeset(10.0) == "* solved at ictrl 0 uA\n.nodeset v(a)=1\n"
    assert runner.nodeset(30.0) == "* solved at ictrl 40 uA\n.nodeset v(a)=2\n.nodeset v(b)=3\n"


def test_nodeset_before_any_solution_is_empty(tmp_path):
    runner = Runner(tmp_path / "runs", header(tmp_path), CASES / "rlc_cells.spice")
    assert runner.nodeset(10.0) == "* no setting solved yet\n"
    runner.solutions = {0.0: ".ic v(a)=1\n"}
    assert runner.nodeset(None) == "* no setting solved yet\n"


def test_loop_run_leaves_its_solution_for_the_next(tmp_path):
    runner = Runner(tmp_path / "runs", header(tmp_path), CASES / "rlc_cells.spice")
    runner.run("loop_ac", ictrl_ua=0.0)
    assert ".ic v(" in runner.solutions[0.0]
    folder = runner.run("tails", ictrl_ua=20.0)
    assert (folder / "nodeset.spice").read_text().startswith("* solved at ictrl 0 uA\n.nodeset v(")


def run_bench(tmp_path, name, capsys, cells="rlc_cells.spice"):
    status = bench.main([name, "--header", str(header(tmp_path)),
                         "--cells", str(CASES / cells),
                         "--dir", str(tmp_path / "runs")])
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}


def series_q(ictrl_ua):
    resistance = 100 - 1.1875e6 * ictrl_ua * 1e-6
    return math.sqrt(16e-9 / 264e-15) / resistance


def test_ac_bench_against_the_series_rlc(tmp_path, capsys):
    status, figures = run_bench(tmp_path, "ac", capsys)
    assert status == 0
    assert figures["q"] == pytest.approx(20, rel=0.02)
    assert figures["q"] == pytest.approx(series_q(figures["ictrl_ua"]), rel=0.01)
    assert figures["f0_ghz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(16e-9 * 264e-15)) / 1e9,
                                              rel=0.005)
    assert figures["bw_mhz"] == pytest.approx(figures["f0_ghz"] * 1e3 / figures["q"], rel=1e-3)


def test_ring_bench_against_the_series_rlc(tmp_path, capsys):
    # The loop is linear and only its outputs are cubic, so every burst rings alike
    status, figures = run_bench(tmp_path, "ring", capsys, cells="rlc_tone_cells.spice")
    assert status == 0
    assert figures["ring_q"] == pytest.approx(40, rel=0.02)
    decay = math.exp(-math.pi * 40 / figures["ring_q"])
    for burst in ("small", "landing", "above"):
        assert figures[f"ratio_{burst}"] == pytest.approx(decay, rel=0.05)
    assert figures["ratio_q40"] == max(figures[f"ratio_{burst}"]
                                       for burst in ("small", "landing", "above"))
    assert figures["burst_small_mv"] == pytest.approx(2.0)
    assert figures["burst_landing_mv"] == pytest.approx(landing_mv(q20_figures()), rel=0.02)
    assert figures["burst_above_mv"] == pytest.approx(figures["burst_landing_mv"] * 10 ** 0.5,
                                                      rel=1e-5)


def test_qrange_bench_against_the_series_rlc(tmp_path, capsys):
    status, figures = run_bench(tmp_path, "qrange", capsys)
    assert status == 0
    assert figures["q_min"] == pytest.approx(series_q(0), rel=0.01)
    assert figures["q_max"] == pytest.approx(series_q(bench.ICTRL_FULL_UA), rel=0.01)
    assert figures["f0_drift_pct"] < 0.1
    # Q = 40 where 100 ohm - 95 ohm * setting = sqrt(L/C)/40
    assert figures["steer_q40"] == pytest.approx((100 - math.sqrt(16e-9 / 264e-15) / 40) / 95,
                                                 rel=0.002)


def test_op_bench_against_hand_figures(tmp_path, capsys):
    status, figures = run_bench(tmp_path, "op", capsys, cells="rlc_op_cells.spice")
    assert status == 0
    assert series_q(figures["ictrl_ua"]) == pytest.approx(20, rel=0.02)
    assert figures["idd_ma"] == pytest.approx(3.3 + 1.1 + 0.1 + figures["ictrl_ua"] / 1e3,
                                              rel=1e-3)
    assert figures["vce_max"] == pytest.approx(2.2, rel=1e-3)
    assert figures["quad_vcb_min"] == pytest.approx(2.2, rel=1e-3)
    assert figures["q"] == pytest.approx(20, rel=0.02)
    assert figures["f0_ghz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(16e-9 * 264e-15)) / 1e9,
                                              rel=0.005)


# ------------------------------------------------------------------------------
# Review of the schematic landing
# ------------------------------------------------------------------------------

def test_hbt_nets_refuses_ports_out_of_the_fixture_order():
    with pytest.raises(BenchError, match="fixture's"):
        hbt_nets(CASES / "qfilter_ports_reordered.spice")


def test_hbt_nets_opens_subcircuits_and_hbt_variants():
    assert hbt_nets(CASES / "qfilter_other_hbts.spice") == [
        Hbt("XDP", "vcc", "vcc", "xdut.pp"),
        Hbt("XQB", "bufp", "xdut.vcasc", "xdut.bt"),
        Hbt("xpair.XQ1", "xdut.ca", "xdut.pp", "xdut.e1"),
        Hbt("xpair.XQ2", "xdut.cb", "xdut.pn", "xdut.e1"),
    ]


def test_hbt_nets_refuses_an_unknown_model(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "qfilter_cells.spice").read_text().replace("rppd", "rnowhere"))
    with pytest.raises(BenchError, match="rnowhere"):
        hbt_nets(cells)


def vccb_level(tmp_path, header_text):
    decks = tmp_path / "decks"
    decks.mkdir()
    for deck in ("fixture.spice", "start.sp"):
        shutil.copy(bench.DECKS / deck, decks / deck)
    shutil.copy(CASES / "vccb_probe.sp", decks / "vccb_probe.sp")
    runner = Runner(tmp_path / "runs", header(tmp_path, header_text),
                    CASES / "rlc_cells.spice", decks=decks)
    folder = runner.run("vccb_probe", ictrl_ua=0)
    return read_columns(folder / "probe.txt")["v(vccb)"][0]


def test_vccb_offset_of_the_header_is_kept(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCCB_OFFSET", raising=False)
    assert vccb_level(tmp_path, ".param vdd = 3.3\n.param vccb_offset = 0.3\n") == \
        pytest.approx(3.6)


@pytest.mark.parametrize("given, level", [(None, 3.3), ("-0.3", 3.0)])
def test_vccb_offset_from_the_environment(tmp_path, monkeypatch, given, level):
    if given is None:
        monkeypatch.delenv("SIGNOFF_VCCB_OFFSET", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VCCB_OFFSET", given)
    assert vccb_level(tmp_path, ".param vdd = 3.3\n") == pytest.approx(level)


@pytest.mark.parametrize("given", ["-0.3", "x"])
def test_vccb_offset_refuses_a_disagreement_or_a_garbled_value(tmp_path, monkeypatch, given):
    monkeypatch.setenv("SIGNOFF_VCCB_OFFSET", given)
    with pytest.raises(BenchError, match="vccb_offset|VCCB_OFFSET"):
        Runner(tmp_path / "runs", header(tmp_path, ".param vdd = 3.3\n.param vccb_offset = 0.3\n"),
               CASES / "rlc_cells.spice")


class TailsRunner:
    """Stands in for the ngspice runner of the tails deck."""

    def __init__(self):
        self.runs = []

    def run(self, deck, **params):
        self.runs.append((deck, params))
        return CASES


def test_unstable_ictrl_is_the_least_setting_found_unstable(monkeypatch, capsys):
    # Halving from 0.75 towards 0.80 finds 0.7625 unstable first
    monkeypatch.setattr(bench, "Loop", EdgeLoop)
    monkeypatch.setattr(bench, "tail_steering", lambda path: 0.5)
    bench.bench_qrange(TailsRunner())
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["unstable_ictrl_ua"]) == pytest.approx(0.7625 * bench.ICTRL_FULL_UA)


class NegativeLoop(bench.Loop):
    """Q = 2.8/(1 + setting), stable everywhere: the quad's feedback turned negative."""

    def __call__(self, setting):
        q = 2.8 / (1 + setting)
        return Resonance(f0=2.4e9, q=q, bw=2.4e9 / q, stable=True, phase_slope=-1e-8, index=1)


def test_qrange_below_q40_prints_its_range_and_leaves_the_rest_missing(monkeypatch, capsys):
    monkeypatch.setattr(bench, "Loop", NegativeLoop)
    runner = TailsRunner()
    bench.bench_qrange(runner)
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(printed["q_max"]) == pytest.approx(2.8)
    assert float(printed["q_min"]) == pytest.approx(1.4)
    assert "f0_drift_pct" not in printed and "steer_q40" not in printed
    assert "not measured" in captured.err
    assert runner.runs == []


def test_steering_is_read_at_the_q40_setting(monkeypatch, capsys):
    monkeypatch.setattr(bench, "Loop", EdgeLoop)
    monkeypatch.setattr(bench, "tail_steering", lambda path: 0.5)
    runner = TailsRunner()
    bench.bench_qrange(runner)
    (deck, params), = runner.runs
    setting = params["ictrl_ua"] / bench.ICTRL_FULL_UA
    assert deck == "tails"
    assert 0.39 / (0.76 - setting) == pytest.approx(40, rel=0.02)


def load_sizing_rule():
    path = Path(__file__).parents[1] / "designs" / "qfilter" / "studies" / "sizing_rule.py"
    spec = importlib.util.spec_from_file_location("sizing_rule", path)
    study = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(study)
    return study


@pytest.mark.parametrize("printed, status", [
    ("steer_q40 = 0.8325\n", 0),
    ("steer_q40 = 0.8341\n", 1),
    ("q_max = 120\n", 1),
])
def test_sizing_rule_study_judges_the_steering(tmp_path, monkeypatch, printed, status):
    study = load_sizing_rule()

    def qrange(argv):
        print(printed, end="")
        return 0

    monkeypatch.setattr(study.bench, "main", qrange)
    assert study.main(CASES / "rlc_cells.spice", tmp_path) == status


# ------------------------------------------------------------------------------
# Tail steering
# ------------------------------------------------------------------------------

def test_tail_steering_from_the_degeneration_drops():
    assert tail_steering(CASES / "tails_good.txt") == pytest.approx((0.13 - 0.07) / 0.2)


def test_tail_steering_keeps_its_sign(tmp_path):
    swapped = tmp_path / "tails.txt"
    swapped.write_text((CASES / "tails_good.txt").read_text()
                       .replace("se1", "sex").replace("se2", "se1").replace("sex", "se2"))
    assert tail_steering(swapped) == pytest.approx(-(0.13 - 0.07) / 0.2)


@pytest.mark.parametrize("case, message", [
    ("tails_no_se2.txt", "no 'v.xdut.se2.'"),
    ("tails_dead.txt", "no tail current"),
    ("tails_missing.txt", "not found"),
    ("op_garbled.txt", "unparsed|no "),
])
def test_tail_steering_refuses(case, message):
    with pytest.raises(MeasureError, match=message):
        tail_steering(CASES / case)


# ------------------------------------------------------------------------------
# Two tones on a series RLC read through a cubic
# ------------------------------------------------------------------------------

CUBIC = 8e4
BOLTZMANN = 1.380649e-23


def loop_impedance(frequency, resistance):
    omega = 2 * math.pi * frequency
    return resistance + 1j * (omega * 16e-9 - 1 / (omega * 264e-15))


def loop_currents(figures, tone_mv):
    """Loop current of each tone in the linear stand-in loop, from the source."""
    resistance = 100.001 - 1.1875e6 * figures["ictrl_ua"] * 1e-6
    f0 = figures["f0_ghz"] * 1e9
    lower, upper = bench.tone_pair(f0, f0 / figures["q"])
    return [tone_mv * 1e-3 / 2 / abs(loop_impedance(f, resistance)) for f in (lower, upper)]


def cubic_tones(first, second):
    """Output tones and sidebands of y = 100 (i - a i^3), per unit of 100 ohm."""
    tones = [first * (1 - CUBIC * (0.75 * first**2 + 1.5 * second**2)),
             second * (1 - CUBIC * (0.75 * second**2 + 1.5 * first**2))]
    sides = [0.75 * CUBIC * first**2 * second, 0.75 * CUBIC * second**2 * first]
    return tones, sides


def landing_mv(figures):
    """Tone level of IM3 = -40 dBc on the cubic stand-in, worked from its loop.

    Near Q = 20 the tones sit within 1 % of each other, so for equal tones
    3/4 a I^2 / (1 - 9/4 a I^2) = 0.01 gives the loop current, and the
    loop, being linear, turns it into a source level.
    """
    current = math.sqrt(0.01 / (CUBIC * (0.75 + 2.25 * 0.01)))
    first, second = loop_currents(figures, 1.0)
    return current / math.sqrt(first * second)


def q20_figures():
    """f0, Q and ICTRL of the stand-in's Q=20 setting, worked from L, C and its loss."""
    resistance = math.sqrt(16e-9 / 264e-15) / 20
    return {"f0_ghz": 1 / (2 * math.pi * math.sqrt(16e-9 * 264e-15)) / 1e9, "q": 20.0,
            "ictrl_ua": (100.001 - resistance) / 1.1875}


def test_twotone_bench_against_the_rlc_and_its_cubic_output(tmp_path, capsys):
    status, figures = run_bench(tmp_path, "twotone", capsys, cells="rlc_tone_cells.spice")
    assert status == 0
    assert figures["im3_below_dbc"] < -40 <= figures["im3_above_dbc"]
    assert figures["bracket_db"] <= 2.0

    # The loop is linear, so each tone's current is the source over the loop
    # impedance, and y = i - a i^3 gives the sidebands and the compression
    first, second = loop_currents(figures, figures["tone_mv"])
    tones, sides = cubic_tones(first, second)
    hand = max(20 * math.log10(side / tone) for side, tone in zip(sides, tones))
    # The transient's step shifts the resonance by about 0.1 %, 0.08 dB of IM3
    # here, and the landing is interpolated across the bracket
    assert hand == pytest.approx(-40.0, abs=0.2)
    assert figures["tone_mv"] == pytest.approx(landing_mv(figures), rel=0.02)
    assert figures["tone_mv"] == pytest.approx(landing_mv(q20_figures()), rel=0.02)
    assert figures["vout_mv"] == pytest.approx(200 * min(tones) * 1e3, rel=0.01)
    compression = 20 * math.log10(tones[0] / first)
    assert figures["gain_error_db"] == pytest.approx(compression, abs=0.1)
    assert 2.0 <= figures["im3_slope"] <= 2.2

    # 100 ohm of noisy loss in the loop, rsp and RLOSS, read through 200 ohm
    resistance = 100.001 - 1.1875e6 * figures["ictrl_ua"] * 1e-6
    f0 = figures["f0_ghz"] * 1e9
    band = np.linspace(f0 - f0 / figures["q"] / 2, f0 + f0 / figures["q"] / 2, 20001)
    density = 4 * BOLTZMANN * 300.15 * 100 * (200 / np.abs(loop_impedance(band, resistance))) ** 2
    noise = math.sqrt(np.trapezoid(density, band))
    assert figures["noise_uv"] == pytest.approx(noise * 1e6, rel=0.02)
    assert figures["dr_db"] == pytest.approx(
        10 * math.log10((figures["vout_mv"] * 1e-3) ** 2 / 2 / noise ** 2), abs=0.01)

    # Under the landing tones OUTP peaks at 100 (I - a I^3) with I the sum of
    # the tones' currents. XQS holds 2.25 V plus OUTP, XQC two thirds of VCCB
    peak = first + second
    outp = 100 * (peak - CUBIC * peak**3)
    assert figures["vce_signal_low"] == pytest.approx(2.25 + outp, abs=0.01 * outp)
    assert figures["vce_signal_mid"] == pytest.approx(2.25 + outp, abs=0.01 * outp)
    assert figures["vce_signal_high"] == pytest.approx(2 / 3 * 3.6, rel=1e-3)
    assert figures["vce_signal_max"] == figures["vce_signal_high"]
    assert figures["quad_vcb_signal_min"] == pytest.approx(3.3 - outp, abs=0.01 * outp)
