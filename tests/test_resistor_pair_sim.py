# ==============================================================================
# test_resistor_pair_sim.py  ResistorPair in ngspice against hand and Pelgrom
# ==============================================================================

import math
from pathlib import Path

import pytest

from otter_tank.characterise import resistors
from otter_tank.characterise.common import CharacteriseError
from otter_tank.primitives import ResistorPair

CASES = Path(__file__).resolve().parent / "cases" / "resistors"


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
