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


def test_dummies_limit_is_named_and_a_wrong_type_is_not():
    with pytest.raises(ValueError, match=r"dummies: 5 outside 0 to 4 \(a design limit\)"):
        HbtPair(dummies=5)
    with pytest.raises(ValueError, match="dummies: a whole number expected") as error:
        HbtPair(dummies=True)
    assert "design limit" not in str(error.value)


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


@pytest.mark.parametrize("spacing", [0.31, 0.315, 1.005, 19.995])
def test_every_drawn_coordinate_is_on_the_grid(spacing):
    # An odd number of grid steps of spacing once put the emitter strap half a step off
    plan = HbtPair(spacing=spacing).placed_plan()
    rects = [rect for _, rect in plan.shapes] + [rect for shapes in plan.pins.values()
                                                 for _, rect in shapes]
    for rect in rects:
        assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1)), rect
    for _, _, x, y in plan.labels:
        assert x % 5 == 0 and y % 5 == 0


def test_lef_obstructions_leave_the_signal_pins_free():
    import re

    text = HbtPair().lef()
    obstruction = text[text.index("  OBS"):]
    blocked = {}
    for layer, body in re.findall(r"LAYER (\S+) ;\n((?:      RECT .*\n)+)", obstruction):
        blocked[layer] = [tuple(map(float, line.split()[1:5])) for line in body.splitlines()]
    for port in ("C1", "C2", "B1", "B2", "E"):
        pin = re.search(rf"PIN {port}\n.*?RECT (.*?) ;", text, re.S).group(1)
        x0, y0, x1, y1 = map(float, pin.split())
        for bx0, by0, bx1, by1 in blocked["Metal2"]:
            assert not (bx0 <= x0 and by0 <= y0 and bx1 >= x1 and by1 >= y1), port
