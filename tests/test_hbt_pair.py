# ==============================================================================
# test_hbt_pair.py      HbtPair limits and views
# ==============================================================================

import pytest
from conftest import lef_pins

from otter_tank.primitives import HbtPair

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("field, value, message", [
    ("emitters", 0, "1 to 10"),
    ("emitters", 11, "1 to 10"),
    ("emitters", -2, "1 to 10"),
    ("emitters", 2.5, "whole number"),
    ("emitters", True, "whole number"),
    ("emitters", "2", "whole number"),
    ("dummies", -1, "0 to 4"),
    ("dummies", 5, "0 to 4"),
    ("dummies", 1.0, "whole number"),
    ("spacing", 0.305, "pSD.b"),
    ("spacing", 20.005, "pSD.b"),
    ("spacing", 1.002, "grid"),
    ("spacing", float("inf"), "finite number"),
    ("spacing", None, "finite number"),
])
def test_just_past_each_limit_raises(field, value, message):
    with pytest.raises(ValueError, match=message) as error:
        HbtPair(**{field: value})
    assert field in str(error.value)


def test_bad_cell_name_is_refused():
    with pytest.raises(ValueError, match="name"):
        HbtPair(name="hbt-pair")


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        HbtPair(kit="nokit")


def test_limits_themselves_are_accepted():
    HbtPair(emitters=1, dummies=0, spacing=0.31)
    HbtPair(emitters=10, dummies=4, spacing=20.0)


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------


def test_spice_holds_the_pair_and_its_ports():
    lines = HbtPair(emitters=3).spice().splitlines()
    assert ".subckt hbt_pair C1 C2 B1 B2 E SUB" in lines
    assert "XQ1 C1 B1 E SUB npn13G2 Nx=3" in lines
    assert "XQ2 C2 B2 E SUB npn13G2 Nx=3" in lines
    assert lines[-1] == ".ends hbt_pair"


def test_lef_holds_every_port_on_metal():
    for pair in (HbtPair(), HbtPair(emitters=1, dummies=0), HbtPair(emitters=4, dummies=2)):
        pins = lef_pins(pair.lef())
        assert set(pins) == set(HbtPair.ports)
        assert all(layers and all(layer.startswith("Metal") for layer in layers)
                   for layers in pins.values())


def test_pair_sits_between_its_dummies():
    pair = HbtPair(emitters=2, dummies=2, spacing=1.0)
    plan = pair.plan()
    assert len(plan.devices) == 6
    assert [device.mirror for device in plan.devices] == [False] * 3 + [True] + [False] * 2
    lefts = [device.extent.x0 for device in plan.devices]
    assert lefts == sorted(lefts)
    assert all(b - a == lefts[1] - lefts[0] for a, b in zip(lefts, lefts[1:]))
    assert all(plan.boundary.contains(device.extent) for device in plan.devices)


def test_pins_reach_the_cell_edge():
    plan = HbtPair().placed_plan()
    for port in ("C1", "C2"):
        assert max(rect.y1 for _, rect in plan.pins[port]) == plan.boundary.y1
    for port in ("B1", "B2", "E"):
        assert min(rect.y0 for _, rect in plan.pins[port]) == plan.boundary.y0
