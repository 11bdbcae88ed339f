# ==============================================================================
# test_cap_array_sim.py  CapArray in ngspice against hand and Pelgrom figures
# ==============================================================================

import math
from pathlib import Path

import pytest

from otter_tank.cells import cell
from otter_tank.characterise.capacitors import (WIRING_TOLERANCE, ac_deck, characterise,
                                                check_hand, check_pelgrom, extracted_check,
                                                extracted_report, hand_capacitance, hand_check,
                                                mismatch_deck, mismatch_model, ratio_sigma,
                                                relative_error, unit_sigma)
from otter_tank.characterise.common import CharacteriseError, run_deck, seeded
from otter_tank.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "tests" / "cases" / "cap_cmim_mismatch.lib"
NETLIST = ROOT / "tests" / "cases" / "capacitors" / "cap_array.spice"
EXTRACTED = ROOT / "build" / "extracted" / "cap_array.spice"

# ------------------------------------------------------------------------------
# Hand check
# ------------------------------------------------------------------------------


def test_hand_figure_of_the_planned_capacitors():
    # 4 x (1.5 fF/um2 x 2.92^2 um2 + 40 aF/um x 11.68 um) = 4 x 13.2568 fF
    kit = Kit()
    assert hand_capacitance(kit, 2.92, 4) == pytest.approx(53.0272e-15, rel=1e-9)
    assert hand_capacitance(kit, 2.92, 6) == pytest.approx(79.5408e-15, rel=1e-9)


def test_hand_check_passes_close_and_fails_a_factor_of_two_either_way():
    expected = 53.0272e-15
    assert check_hand("c1p", expected * 1.029, expected) == pytest.approx(0.029)
    for measured in (expected * 2, expected / 2, expected * 1.031, expected * 0.969):
        with pytest.raises(CharacteriseError, match="c1p: simulated"):
            check_hand("c1p", measured, expected)


@pytest.mark.parametrize("measured, expected", [(float("nan"), 1.0), (1.0, 0.0),
                                                (None, 1.0), (1.0, float("inf"))])
def test_relative_error_of_unusable_values_fails(measured, expected):
    with pytest.raises(CharacteriseError, match="relative error"):
        relative_error(measured, expected)


def test_spice_view_meets_the_hand_figures(tmp_path):
    primitive = cell("cap_array")
    figures = dict(hand_check(tmp_path, primitive, Kit()))
    for label, count in primitive.capacitors:
        assert figures[f"{label}_sim_ff"] == pytest.approx(13.2568 * count, rel=0.03)


def test_ac_deck_drives_one_plate_and_holds_the_rest():
    deck = ac_deck("t", "cap_typ", "* body", "cap_array", ["a", "b"], "b", "bot")
    assert "vb_bot b_bot 0 dc 0 ac 1" in deck.splitlines()
    assert "va_top a_top 0 dc 0" in deck.splitlines()
    assert deck.splitlines()[deck.splitlines().index(".control") + 1] == "set num_threads=1"
    assert "let c_through = abs(imag(i(vb_top))/(2*pi*1e+06))" in deck


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------


def test_wiring_check_just_inside_and_just_past_its_tolerance():
    expected = 53.0272e-15
    assert check_hand("c1p extracted", expected * 1.039, expected,
                      WIRING_TOLERANCE) == pytest.approx(0.039)
    for measured in (expected * 1.041, expected * 0.959):
        with pytest.raises(CharacteriseError, match="c1p extracted: .* beyond 4 %"):
            check_hand("c1p extracted", measured, expected, WIRING_TOLERANCE)


@pytest.mark.parametrize("count", [4, 6])
def test_wiring_check_refuses_a_factor_of_two_and_a_unit_lost_or_added(count):
    expected = hand_capacitance(Kit(), 2.92, count)
    for units in (2 * count, count / 2, count - 1, count + 1):
        with pytest.raises(CharacteriseError, match="beyond 4 %"):
            check_hand("c", expected * units / count, expected, WIRING_TOLERANCE)


def test_extracted_case_meets_the_hand_figures_with_its_wiring(tmp_path):
    # 1.6 fF across each C1 and 2.0 fF across each C2 in the case's Cw lines
    figures = dict(extracted_check(tmp_path, cell("cap_array"), Kit(), NETLIST))
    assert figures["c1p_extracted_ff"] == pytest.approx(53.0272 + 1.6, rel=1e-4)
    assert figures["c2n_extracted_ff"] == pytest.approx(79.5408 + 2.0, rel=1e-4)
    assert figures["c1p_wiring_pct"] == pytest.approx(100 * 1.6 / 53.0272, rel=1e-3)
    assert figures["c1p_top_to_others_ff"] == pytest.approx(15.0, rel=1e-4)
    assert figures["c1p_bot_to_others_ff"] == pytest.approx(31.2, rel=1e-4)


def changed(tmp_path, change):
    """The extracted case with one piece of text replaced."""
    text = NETLIST.read_text()
    assert change[0] in text
    netlist = tmp_path / "cap_array.spice"
    netlist.write_text(text.replace(*change))
    return netlist


@pytest.mark.parametrize("change, message", [
    (("X1 C1P_TOP C1P_BOT cap_cmim l=2.92u w=2.92u\n", ""), "c1p extracted: .* beyond 4 %"),
    (("X5 C2P_TOP C2P_BOT cap_cmim l=2.92u w=2.92u", "X5 C2P_TOP C2P_BOT cap_cmim l=2.92u w=2.92"),
     "c2p extracted: .* beyond 4 %"),
])
def test_extracted_case_with_a_unit_lost_or_a_scale_lost_fails(tmp_path, change, message):
    with pytest.raises(CharacteriseError, match=message):
        extracted_check(tmp_path / "runs", cell("cap_array"), Kit(), changed(tmp_path, change))


@pytest.mark.parametrize("change, message", [
    ((".subckt cap_array", ".subckt cap_other"), "no .subckt cap_array"),
    ((".ends cap_array\n", ""), "no .ends, so the netlist is cut short"),
    (("C2P_BOT 1.2e-15\n.ends cap_array\n", ""), "Cw6 has 2 fields"),
    (("Cw5 C1P_BOT SUB 3e-14", "Cw5 C1P_BOT SUB 3x-14"), "Cw5 = 3x-14 is no number"),
    (("X7 C2P_TOP C2P_BOT cap_cmim l=2.92u", "X7 C2P_TOP C2P_BOT cap_cmim l=2.9.2u"),
     "X7 l = 2.9.2u is no number"),
    (("X0 SUB SUB", "Q0 SUB SUB"), "unparsed line 'Q0"),
])
def test_garbled_extracted_netlist_fails(tmp_path, change, message):
    with pytest.raises(CharacteriseError, match=message):
        extracted_check(tmp_path / "runs", cell("cap_array"), Kit(), changed(tmp_path, change))


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read extracted netlist"):
        extracted_check(tmp_path, cell("cap_array"), Kit(), tmp_path / "cap_array.spice")


def test_extracted_rerun_equals_the_committed_figures(tmp_path):
    # make test runs signoff extract first; without its netlist the rerun fails
    committed = (ROOT / "designs" / "primitives" / "cap_array_extracted.txt").read_text()
    assert extracted_report(tmp_path, EXTRACTED) == committed


# ------------------------------------------------------------------------------
# Pelgrom estimate
# ------------------------------------------------------------------------------


def test_mismatch_model_is_read_from_the_kit():
    # agauss(1, 0.01, 1) per instance over sqrt(l w / um2): 0.01 / 2.92 for the planned unit
    assert unit_sigma(Kit(), 2.92) == pytest.approx(0.01 / 2.92, rel=1e-12)


def test_pelgrom_ratio_against_a_worked_number():
    # r = 0.4, (1 - r) x 1 % x sqrt(1/4 + 1/6) = 0.6 x 0.6455 % = 0.38730 %
    assert ratio_sigma(0.01, 4, 6) == pytest.approx(0.0038730, rel=1e-4)
    assert ratio_sigma(0.01, 6, 4) == pytest.approx(0.4 * 0.01 * math.sqrt(5 / 12), rel=1e-12)


@pytest.mark.parametrize("count", [0, 2.0, True, None])
def test_pelgrom_ratio_of_a_bad_count_fails(count):
    with pytest.raises(CharacteriseError, match="unit count"):
        ratio_sigma(0.01, count, 6)


def test_mismatch_case_file_reads_like_the_kit():
    assert mismatch_model(LIBRARY.read_text()) == pytest.approx(0.01)


@pytest.mark.parametrize("change, message", [
    ((".subckt cap_cmim", ".subckt cap_other"), "no .subckt cap_cmim"),
    (("agauss(1, 0.01,", "gauss(1, 0.01,"), "expected form"),
    (("agauss(1, 0.01,", "agauss(1, 0.0x1,"), "no number"),
    (("sqrt(l*w*1e12)", "sqrt(l*w)"), "expected form"),
    ((".param mm_ok=1", ""), "expected form"),
    (("agauss(1, 0.01,", "agauss(-1, 0.01,"), "relative sigma"),
])
def test_garbled_mismatch_library_fails(change, message):
    text = LIBRARY.read_text().replace(*change)
    with pytest.raises(CharacteriseError, match=message):
        mismatch_model(text)


def test_mismatch_switched_off_is_no_mismatch():
    text = LIBRARY.read_text().replace(".param mm_ok=1", ".param mm_ok=0")
    assert mismatch_model(text) == 0.0
    with pytest.raises(CharacteriseError, match="models no mismatch"):
        check_pelgrom("r", 0.001, 0.0)


def test_pelgrom_comparison_both_ways_and_a_zero_draw():
    assert check_pelgrom("r", 0.0014, 0.001) == pytest.approx(1.4)
    assert check_pelgrom("r", 0.001, 0.0014) == pytest.approx(1 / 1.4)
    for simulated, estimate in ((0.0016, 0.001), (0.001, 0.0016)):
        with pytest.raises(CharacteriseError, match="outside a factor of 1.5"):
            check_pelgrom("r", simulated, estimate)
    with pytest.raises(CharacteriseError, match="drew nothing"):
        check_pelgrom("r", 0.0, 0.001)


# ------------------------------------------------------------------------------
# Monte Carlo
# ------------------------------------------------------------------------------


def test_each_unit_draws_its_own_mismatch(tmp_path):
    primitive = cell("cap_array")
    labels = [label for label, _ in primitive.capacitors]
    probes = ("let first = @c.xdut.xc1p_1.c1[capacitance]\n"
              "let second = @c.xdut.xc1p_2.c1[capacitance]\n"
              "print first second\nprint c_c1p")
    deck = mismatch_deck(primitive.spice(), primitive.name, labels).replace("print c_c1p", probes)
    figures = run_deck(tmp_path, seeded(deck, 1), ["first", "second"])
    assert figures["first"] != figures["second"]
    for value in figures.values():
        assert value == pytest.approx(13.2568e-15, rel=0.03)


def test_rerun_with_the_same_seeds_equals_the_committed_figures(tmp_path):
    text, failures = characterise(tmp_path)
    assert failures == []
    assert text == (ROOT / "designs" / "primitives" / "cap_array.txt").read_text()
