# ==============================================================================
# test_mirror_array_sim.py  MirrorArray ratios, mismatch estimate and parsers
# ==============================================================================

from pathlib import Path

import pytest

from otter_tank.cells import cell
from otter_tank.characterise.common import CharacteriseError, report
from otter_tank.characterise.mirror import (FIGURES, MODELS, check_estimate, check_hand,
                                            currents, figures, hand_currents, nmos_draws,
                                            nmos_mismatch, nominal, parameters, ratio_sigmas,
                                            unit_sigmas, worst_deviation,
                                            worst_quotient)
from otter_tank.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mirror"

MOS = {"delvto": 0.007, "factuo": 0.005, "w": 3e-9, "l": 3e-9}

# ------------------------------------------------------------------------------
# Hand check
# ------------------------------------------------------------------------------


def test_hand_currents_of_the_planned_ratios():
    assert hand_currents((2, 28, 28, 24, 24)) == pytest.approx([1.4e-3, 1.4e-3, 1.2e-3, 1.2e-3])


def test_spice_view_meets_the_hand_currents(tmp_path):
    mirror = cell("mirror_array")
    simulated = currents(nominal(tmp_path, mirror), mirror.outputs)
    expected = hand_currents(mirror.ratios)
    assert abs(check_hand(simulated, expected)) < 0.03
    with pytest.raises(CharacteriseError, match="beyond 3 %"):
        check_hand(simulated, [2 * value for value in expected])
    with pytest.raises(CharacteriseError, match="beyond 3 %"):
        check_hand([value / 2 for value in simulated], expected)


def test_hand_check_just_inside_and_just_past_the_tolerance():
    assert check_hand([1.0295], [1.0]) == pytest.approx(0.0295)
    with pytest.raises(CharacteriseError, match="output 1"):
        check_hand([1.0305], [1.0])
    with pytest.raises(CharacteriseError, match="output 1"):
        check_hand([0.9695], [1.0])


def test_worst_deviation_in_both_orders():
    assert worst_deviation([1.01, 0.97], [1.0, 1.0]) == pytest.approx((1, -0.03))
    assert worst_deviation([0.97, 1.01], [1.0, 1.0]) == pytest.approx((0, -0.03))


@pytest.mark.parametrize("simulated, expected, message", [
    ([], [], "0 simulated"),
    ([1.0], [1.0, 1.0], "1 simulated against 2"),
    ([float("nan")], [1.0], "no finite number"),
    ([True], [1.0], "no finite number"),
    (["1"], [1.0], "no finite number"),
    ([1.0], [0.0], "not positive"),
])
def test_missing_or_garbled_currents_fail(simulated, expected, message):
    with pytest.raises(CharacteriseError, match=message):
        worst_deviation(simulated, expected)


# ------------------------------------------------------------------------------
# Pelgrom estimate
# ------------------------------------------------------------------------------


def test_unit_sigmas_against_worked_numbers():
    # 7 mV / sqrt(10 x 2); sqrt((0.5 % / sqrt(20))^2 + (3 nm / 2 um)^2 + (3 nm / 10 um)^2)
    threshold, beta = unit_sigmas(MOS, 10.0, 2.0)
    assert threshold == pytest.approx(1.56525e-3, rel=1e-5)
    assert beta == pytest.approx(1.89473e-3, rel=1e-5)


def test_ratio_sigmas_against_a_worked_number():
    # G = (4.5 + 1.3) x 50 uA x 2640 = 0.7656; unit sqrt((4.5 x 1.56525 m)^2 + 1.89473 m^2
    # + (G x 5.76549 m)^2) / 1.7656 = 4.8287 m; times sqrt(1/28 + 1/2) and sqrt(1/24 + 1/2)
    sigmas = (1.56525e-3, 1.89473e-3, 5.76549e-3)
    estimate = ratio_sigmas((2, 28, 24), 4.5, 1.3, 50e-6, 2640.0, sigmas)
    assert estimate == pytest.approx([3.53428e-3, 3.55386e-3], rel=1e-4)
    plain = ratio_sigmas((2, 28), 4.5, 1.3, 50e-6, 0.0, sigmas)
    assert plain == pytest.approx([5.33866e-3], rel=1e-4)


def test_estimate_within_the_factor_and_just_past_it_on_both_sides():
    assert check_estimate([1.49], [1.0]) == pytest.approx(1.49)
    assert check_estimate([1.0], [1.49]) == pytest.approx(1 / 1.49)
    with pytest.raises(CharacteriseError, match="outside a factor 1.5"):
        check_estimate([1.51], [1.0])
    with pytest.raises(CharacteriseError, match="outside a factor 1.5"):
        check_estimate([1.0], [1.51])


def test_worst_quotient_in_both_orders():
    assert worst_quotient([1.2, 0.7], [1.0, 1.0]) == pytest.approx((1, 0.7))
    assert worst_quotient([0.7, 1.2], [1.0, 1.0]) == pytest.approx((0, 0.7))
    assert worst_quotient([1.3, 0.8], [1.0, 1.0]) == pytest.approx((0, 1.3))


@pytest.mark.parametrize("simulated, estimated", [
    ([], []), ([1.0], []), ([0.0], [1.0]), ([1.0], [-1.0]), ([float("nan")], [1.0]),
])
def test_missing_or_unusable_sigmas_fail(simulated, estimated):
    with pytest.raises(CharacteriseError):
        worst_quotient(simulated, estimated)


# ------------------------------------------------------------------------------
# Kit model parsers
# ------------------------------------------------------------------------------


def test_kit_mismatch_cards_are_read():
    models = Kit().path / MODELS
    assert nmos_mismatch(models) == MOS


def test_parameters_are_read_once_each():
    names = ["sg13g2_hv_nmos_delvto_mm", "sg13g2_hv_nmos_dl_mm"]
    assert parameters(CASES / "params_good.lib", names) == {
        "sg13g2_hv_nmos_delvto_mm": 0.007, "sg13g2_hv_nmos_dl_mm": 3e-9}


@pytest.mark.parametrize("case, message", [
    ("params_missing.lib", "no sg13g2_hv_nmos_factuo_mm"),
    ("params_garbled.lib", "no number"),
    ("params_twice.lib", "set twice"),
    ("params_absent.lib", "cannot read"),
])
def test_missing_or_garbled_parameters_fail(case, message):
    names = ["sg13g2_hv_nmos_factuo_mm", "sg13g2_hv_nmos_dl_mm"]
    with pytest.raises(CharacteriseError, match=message):
        parameters(CASES / case, names)


def test_nmos_draws_name_their_parameters():
    assert nmos_draws(CASES / "nmos_good.lib") == {
        "delvto": "sg13g2_hv_nmos_delvto_mm", "factuo": "sg13g2_hv_nmos_factuo_mm",
        "w": "sg13g2_hv_nmos_dw_mm", "l": "sg13g2_hv_nmos_dl_mm"}


@pytest.mark.parametrize("case, message", [
    ("nmos_unscaled.lib", "draws delvto in a form"),
    ("nmos_no_factuo.lib", "draws factuo in a form"),
    ("nmos_other_name.lib", "no .subckt sg13_hv_nmos"),
    ("params_good.lib", "no .subckt sg13_hv_nmos"),
])
def test_nmos_card_of_another_form_fails(case, message):
    with pytest.raises(CharacteriseError, match=message):
        nmos_draws(CASES / case)




# ------------------------------------------------------------------------------
# Figures file
# ------------------------------------------------------------------------------


def test_rerun_with_the_same_seeds_equals_the_committed_figures(tmp_path):
    # make test runs signoff extract first; without its netlist the rerun fails
    committed = (ROOT / FIGURES).read_text().splitlines()
    rows = figures(tmp_path, cell("mirror_array"), Kit().path / MODELS,
                   ROOT / "build" / "extracted" / "mirror_array.spice")
    rerun = report("rerun", rows).splitlines()[1:]
    assert rerun == committed[1:]
    assert any(line.startswith("extracted_worst_pct") for line in rerun)
    assert len(rerun) == 36
