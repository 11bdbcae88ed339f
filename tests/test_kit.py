# ==============================================================================
# test_kit.py       Kit layers, rules and refusals
# ==============================================================================

import pytest

from otter_tank.kit import Kit


def test_layers_and_rules_come_from_the_kit():
    kit = Kit()
    assert kit.layer("Metal1.drawing") == (8, 0)
    assert kit.layer("Substrate.text") == (40, 25)
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.rule("npn13G2_maxNX") == 10
    assert kit.rule("ptap_maxLW") == pytest.approx(10000.0)
    assert kit.grid == pytest.approx(0.005)


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        Kit("nokit")


def test_unknown_layer_and_rule_are_refused():
    with pytest.raises(ValueError, match="no layer"):
        Kit().layer("Metal9.drawing")
    with pytest.raises(ValueError, match="no rule"):
        Kit().rule("M9_a")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="PDK_ROOT"):
        Kit()


def fake_kit(root, tech, layers):
    kit = root / "ihp-sg13g2"
    (kit / "libs.tech/klayout/python/sg13g2_pycell_lib").mkdir(parents=True)
    (kit / "libs.tech/klayout/tech").mkdir(parents=True)
    (kit / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json").write_text(tech)
    (kit / "libs.tech/klayout/tech/sg13g2.lyp").write_text(layers)


def test_garbled_kit_files_fail(tmp_path, monkeypatch):
    fake_kit(tmp_path, '{"techParams": {"Cnt_a": "0.16x"', "<layer-properties><properties>")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="unreadable"):
        Kit().rule("Cnt_a")
    with pytest.raises(ValueError, match="unreadable"):
        Kit().layer("Metal1.drawing")


def test_rule_that_is_not_a_number_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, '{"techParams": {"Cnt_a": "0.16x"}}',
             "<layer-properties></layer-properties>")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="not a number"):
        Kit().rule("Cnt_a")
    with pytest.raises(ValueError, match="no layers"):
        Kit().layer("Metal1.drawing")
