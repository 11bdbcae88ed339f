# ==============================================================================
# test_resistor_pair_sim.py  ResistorPair in ngspice against hand and Pelgrom
# ==============================================================================

import math
from pathlib import Path

import pytest

from otter_tank.characterise import resistors
from otter_tank.characterise.common import CharacteriseError
from otter_tank.primitives import ResistorPair

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "resistors"
EXTRACTED = ROOT / "build" / "extracted" / "resistor_pair.spice"


@pytest.fixture(scope="module")
def card():
    return resistors.kit_card()


# ------------------------------------------------------------------------------
# Hand check
# ------------------------------------------------------------------------------


def test_segment_of_the_load_pair_by_hand(card):
    # 260 ohm/sq over 3.9 um by 1.012 um, and 35 ohm at each end
    assert resistors.segment_resistance(card, 1.0, 3.9) == pytest.approx(
        260 * 3.9 / 1.012 + 70, rel=1e-9)
    assert resistors.pair_resistance(card, ResistorPair()) == pytest.approx(535.988, rel=1e-5)
    series = ResistorPair(connection="series", segments=4)
    assert resistors.pair_resistance(card, series) == pytest.approx(4 * 1071.976, rel=1e-5)


@pytest.mark.parametrize("connection", ["parallel", "series"])
def test_spice_view_meets_the_hand_figure(tmp_path, card, connection):
    pair = ResistorPair(connection=connection)
    r_a, r_b, expected = resistors.hand_check(tmp_path, card, pair)
    assert r_a == pytest.approx(expected, rel=0.03)
    assert r_b == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("simulated", [1071.976, 267.994])
def test_a_factor_of_two_fails_the_hand_check(simulated):
    with pytest.raises(CharacteriseError, match="past 3%"):
        resistors.within(simulated, 535.988, resistors.HAND_TOLERANCE)


def test_hand_check_edges():
    assert resistors.within(535.988 * 1.029, 535.988, 0.03) == pytest.approx(0.029)
    with pytest.raises(CharacteriseError, match="past 3%"):
        resistors.within(535.988 * 1.031, 535.988, 0.03)
    with pytest.raises(CharacteriseError, match="past 3%"):
        resistors.within(535.988 * 0.969, 535.988, 0.03)


@pytest.mark.parametrize("value", [math.nan, -1.0, 0.0, True, "536", None])
def test_hand_check_refuses_a_figure_that_is_not_one(value):
    with pytest.raises(CharacteriseError, match="positive finite"):
        resistors.within(value, 535.988, 0.03)
    with pytest.raises(CharacteriseError, match="positive finite"):
        resistors.within(535.988, value, 0.03)


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------


def test_wiring_check_just_inside_and_just_past_its_tolerance():
    assert resistors.within(535.988 * 1.019, 535.988,
                            resistors.WIRING_TOLERANCE) == pytest.approx(0.019)
    for simulated in (535.988 * 1.021, 535.988 * 0.979):
        with pytest.raises(CharacteriseError, match="past 2%"):
            resistors.within(simulated, 535.988, resistors.WIRING_TOLERANCE)


@pytest.mark.parametrize("factor", [2, 1 / 2, 3 / 2, 2 / 3])
def test_wiring_check_refuses_a_factor_of_two_and_a_segment_lost_or_added(factor):
    with pytest.raises(CharacteriseError, match="past 2%"):
        resistors.within(535.988 * factor, 535.988, resistors.WIRING_TOLERANCE)


def test_extracted_case_meets_the_hand_figure(tmp_path):
    text = resistors.extracted_figures(tmp_path, CASES / "extracted_good.spice")
    rows = dict(line.split(" = ") for line in text.splitlines()[1:])
    assert float(rows["hand_ohm"]) == pytest.approx(535.988, rel=1e-5)
    assert float(rows["extracted_r_a_ohm"]) == pytest.approx(535.988, rel=1e-5)
    assert float(rows["extracted_r_b_ohm"]) == pytest.approx(535.988, rel=1e-5)


def test_extracted_case_with_a_segment_lost_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="resistor_pair extracted r_a: .* past 2%"):
        resistors.extracted_figures(tmp_path, CASES / "extracted_segment_lost.spice")


@pytest.mark.parametrize("name, message", [
    ("extracted_no_subckt.spice", "no .subckt resistor_pair"),
    ("extracted_no_ends.spice", "no .ends, so the netlist is cut short"),
    ("extracted_truncated.spice", "Cw1 has 2 fields"),
    ("extracted_garbled_value.spice", "X2 w = 1x0u is no number"),
    ("extracted_garbled_wiring.spice", "Cw2 = 7.66x42e-16 is no number"),
    ("extracted_unparsed_line.spice", "unparsed line 'M0"),
    ("extracted_missing.spice", "cannot read extracted netlist"),
])
def test_garbled_or_missing_extracted_netlist_is_refused(tmp_path, name, message):
    with pytest.raises(CharacteriseError, match=message):
        resistors.extracted_figures(tmp_path, CASES / name)


def test_extracted_rerun_equals_the_committed_figures(tmp_path):
    # make test runs signoff extract first; without its netlist the rerun fails
    committed = resistors.FIGURES.with_name("resistor_pair_extracted.txt")
    assert resistors.extracted_figures(tmp_path, EXTRACTED) == committed.read_text()


# ------------------------------------------------------------------------------
# Pelgrom
# ------------------------------------------------------------------------------


def test_pelgrom_estimate_of_the_load_pair(card):
    sheet = 0.015 / math.sqrt(3.9 * 1.006)
    across = 0.01 / math.sqrt(3.9) / 1.012
    along = 0.01 / math.sqrt(1.006) / 3.9
    share = (260 * 3.9 / 1.012) / (260 * 3.9 / 1.012 + 70)
    segment = share * math.sqrt(sheet ** 2 + across ** 2 + along ** 2)
    assert segment == pytest.approx(0.008814, rel=1e-3)
    assert resistors.segment_sigma(card, 1.0, 3.9) == pytest.approx(segment, rel=1e-9)
    assert resistors.ratio_sigma(card, ResistorPair()) == pytest.approx(segment, rel=1e-9)
    assert resistors.ratio_sigma(card, ResistorPair(segments=8)) == pytest.approx(segment / 2)
    assert resistors.segment_sigma(card, 1.0, 3.9, multiplier=4) == pytest.approx(segment / 2)


@pytest.mark.parametrize("simulated, expected", [(1.49, 1.0), (1.0, 1.49)])
def test_pelgrom_comparison_passes_inside_the_factor(simulated, expected):
    assert resistors.within_factor(simulated, expected, 1.5) == pytest.approx(
        simulated / expected)


@pytest.mark.parametrize("simulated, expected", [(1.51, 1.0), (1.0, 1.51)])
def test_pelgrom_comparison_fails_past_the_factor(simulated, expected):
    with pytest.raises(CharacteriseError, match="factor of 1.5"):
        resistors.within_factor(simulated, expected, 1.5)


def test_monte_carlo_rerun_equals_the_committed_figures(tmp_path):
    assert resistors.figures(tmp_path) == resistors.FIGURES.read_text()


# ------------------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------------------


def test_card_of_the_right_form_is_read():
    card = resistors.rppd_card(CASES / "rppd_good.lib",
                               resistors.sheet_resistance(CASES / "corner_good.lib"))
    assert card.sheet == 260.0
    assert card.width_offset == pytest.approx(0.006)
    assert card.card_width_offset == pytest.approx(0.006)
    assert card.head == pytest.approx(35.0)
    assert card.mismatch_sheet == pytest.approx(0.015)
    assert resistors.sheet_resistance(CASES / "corner_good.lib", "res_typ_mismatch") == 255.0


@pytest.mark.parametrize("name, message", [
    ("rppd_garbled_smm.lib", "smm_rsh = 1.5x is no number"),
    ("rppd_no_smm_l.lib", "no smm_l"),
    ("rppd_weff_scaled.lib", "weff is not w plus a number"),
    ("rppd_no_head.lib", "rc is not rz"),
    ("rppd_two_contacts.lib", "c1 is not 1"),
    ("rppd_scaled_draws.lib", "sw_mmgeo is set"),
    ("rppd_no_end.lib", "no end of the block"),
    ("rppd_no_subckt.lib", "no block"),
    ("rppd_missing.lib", "cannot read"),
])
def test_garbled_or_missing_card_is_refused(name, message):
    with pytest.raises(CharacteriseError, match=message):
        resistors.rppd_card(CASES / name, 260.0)


@pytest.mark.parametrize("name, message", [
    ("corner_garbled.lib", "rsh_rppd = 2x60 is no number"),
    ("corner_no_typ.lib", "no block"),
    ("corner_no_rppd.lib", "no rsh_rppd"),
    ("corner_empty.lib", "no block"),
    ("corner_missing.lib", "cannot read"),
])
def test_garbled_or_missing_corner_is_refused(name, message):
    with pytest.raises(CharacteriseError, match=message):
        resistors.sheet_resistance(CASES / name)
