# ==============================================================================
# test_cap_array.py     CapArray limits, assignment and views
# ==============================================================================

import pytest
from conftest import lef_pins

from otter_tank.kit import Kit, si_number
from otter_tank.primitives import CapArray
from otter_tank.primitives.cap_array import least_unit, top_plate_width, unit_capacitance

PLANNED = (("c1p", 4), ("c2p", 6), ("c1n", 4), ("c2n", 6))

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("value, message", [
    (0.76, "cmim_minC"),
    (1.135, "cmim_minLW and Mim_a"),
    (1.14, "Mim_f"),
    (2.395, "design limit"),
    (10.005, "design limit"),
    (72.98, "cmim_maxC"),
    (75.005, "Mim_g"),
    (1000.005, "cmim_maxLW"),
    (2.922, "grid"),
    (float("nan"), "finite number"),
    (True, "finite number"),
    (None, "finite number"),
    ("2.92", "finite number"),
])
def test_unit_just_past_each_limit_raises(value, message):
    with pytest.raises(ValueError, match=message) as error:
        CapArray(unit=value)
    assert str(error.value).startswith("unit:")


@pytest.mark.parametrize("capacitors, message", [
    ((("a", 4),), "1 given, 2 to 4"),
    (tuple((f"c{index}", 2) for index in range(5)), "5 given, 2 to 4"),
    ((("a", 0), ("b", 2)), "0 outside 1 to 16"),
    ((("a", 17), ("b", 2)), "17 outside 1 to 16"),
    ((("a", 2.0), ("b", 2)), "whole number"),
    ((("a", True), ("b", 2)), "whole number"),
    ((("a", "2"), ("b", 2)), "whole number"),
    ((("a-1", 2), ("b", 2)), "not an identifier"),
    ((("_a", 2), ("b", 2)), "not an identifier"),
    ((("a\u00e9", 2), ("b", 2)), "not an identifier"),
    (((4, 2), ("b", 2)), "not an identifier"),
    ((("c1p", 2), ("C1P", 2)), "given twice"),
    ((("a", 2), ("b",)), "pair expected"),
    ((("a", 2), "b"), "pair expected"),
    ("c1p", "pairs expected"),
    (None, "pairs expected"),
    ({"c1p": 4, "c2p": 6}, "pairs expected"),
    ([["a", 2], ["b", "2"]], "whole number"),
    ([["a", 2], ["b", 2, 2]], "pair expected"),
])
def test_bad_capacitors_raise(capacitors, message):
    with pytest.raises(ValueError, match=message) as error:
        CapArray(capacitors=capacitors)
    assert str(error.value).startswith("capacitors:")


@pytest.mark.parametrize("columns, message", [
    (0, "1 to 4"),
    (5, "1 to 4"),
    (2.0, "whole number"),
    (False, "whole number"),
    ("2", "whole number"),
])
def test_columns_just_past_each_limit_raise(columns, message):
    with pytest.raises(ValueError, match=message) as error:
        CapArray(capacitors=(("a", 4), ("b", 8)), columns=columns)
    assert "columns" in str(error.value)


def test_design_limits_are_named_as_such():
    for fields in ({"capacitors": (("a", 17), ("b", 2))}, {"columns": 5},
                   {"capacitors": tuple((f"c{index}", 2) for index in range(5))}):
        with pytest.raises(ValueError, match="design limit"):
            CapArray(**fields)


@pytest.mark.parametrize("fields", [{"capacitors": (("a", True), ("b", 2))},
                                    {"capacitors": (("a", "2"), ("b", 2))},
                                    {"columns": True}, {"columns": "2"}])
def test_wrong_types_are_not_called_design_limits(fields):
    with pytest.raises(ValueError, match="whole number expected") as error:
        CapArray(**fields)
    assert "design limit" not in str(error.value)


@pytest.mark.parametrize("given", [
    [list(pair) for pair in PLANNED],
    list(PLANNED),
    tuple(list(pair) for pair in PLANNED),
])
def test_capacitors_given_as_lists_are_kept_as_tuples(given):
    array = CapArray(capacitors=given)
    assert array.capacitors == PLANNED
    assert array == CapArray() and hash(array) == hash(CapArray())


def test_counts_that_leave_part_of_a_row_are_refused():
    with pytest.raises(ValueError, match="capacitors: b has 6 units, which do not fill whole rows"):
        CapArray(capacitors=(("a", 4), ("b", 6)), columns=4)


@pytest.mark.parametrize("capacitors, columns", [
    ((("a", 1), ("b", 1)), 1),
    ((("a", 3), ("b", 3)), 1),
    (PLANNED, 2),
])
def test_two_odd_row_counts_cannot_be_common_centroid(capacitors, columns):
    with pytest.raises(ValueError, match="capacitors: .* odd number of rows.*centre row"):
        CapArray(capacitors=capacitors, columns=columns)


def test_bad_cell_name_and_wrong_kit_are_refused():
    with pytest.raises(ValueError, match="name"):
        CapArray(name="cap-array")
    with pytest.raises(ValueError, match="nokit"):
        CapArray(kit="nokit")


def test_limits_themselves_are_accepted():
    CapArray(capacitors=(("a", 1), ("b", 2)), unit=2.4)
    CapArray(capacitors=tuple((f"c{index}", 16) for index in range(4)), unit=10.0, columns=4)


# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------


def test_kit_quantities_and_the_unit_capacitance():
    kit = Kit()
    assert kit.quantity("cmim_caspec") == pytest.approx(1.5e-3)
    assert kit.quantity("cmim_maxC") == pytest.approx(8e-12)
    # 1.5 fF/um2 x 2.92^2 + 40 aF/um x 4 x 2.92 = 12.7896 + 0.4672 fF
    assert unit_capacitance(kit, 2.92) == pytest.approx(13.2568e-15, rel=1e-9)
    with pytest.raises(ValueError, match="no parameter"):
        kit.quantity("cmim_none")


@pytest.mark.parametrize("text, value", [("1.5m", 1.5e-3), ("40p", 40e-12), ("1f", 1e-15),
                                         ("7u", 7e-6), ("2", 2.0), (0.5, 0.5)])
def test_si_numbers(text, value):
    assert si_number("x", text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.5x", "", "m", "nan", "1e999", None, True])
def test_garbled_si_numbers_fail(text):
    with pytest.raises(ValueError, match="x"):
        si_number("x", text)


def test_top_plate_sizes_follow_the_pcell():
    # The PCell drew a 2.52 um plate at 2.92 um and at 2.4 um, and one Vmim under 2.4 um
    kit = Kit()
    assert top_plate_width(kit, 2.92) == pytest.approx(2.52)
    assert top_plate_width(kit, 2.4) == pytest.approx(2.52)
    assert top_plate_width(kit, 2.395) == pytest.approx(1.26)
    assert least_unit(kit) == pytest.approx(2.4)


# ------------------------------------------------------------------------------
# Assignment
# ------------------------------------------------------------------------------


def test_planned_rows_alternate_sides_and_mirror():
    array = CapArray()
    upper = ("c1p", "c1n", "c1p", "c1n", "c2p", "c2n", "c2p", "c2n", "c2p", "c2n")
    assert array.rows() == upper + upper[::-1]
    assert array.sides() == (["c1p", "c2p"], ["c1n", "c2n"])


def test_odd_capacitor_takes_the_centre_row():
    assert CapArray(capacitors=(("a", 3), ("b", 2))).rows() == ("a", "b", "a", "b", "a")
    assert CapArray(capacitors=(("c1", 1), ("c2", 2))).rows() == ("c2", "c1", "c2")
    array = CapArray(capacitors=(("a", 2), ("b", 3), ("c", 4)))
    assert array.sides() == (["a", "b"], ["c"])
    assert array.rows()[len(array.rows()) // 2] == "b"


@pytest.mark.parametrize("array", [
    CapArray(),
    CapArray(capacitors=(("c1", 1), ("c2", 2)), unit=2.4),
    CapArray(capacitors=(("a", 2), ("b", 3), ("c", 4)), unit=3.005),
    CapArray(capacitors=(("a", 8), ("b", 12), ("c", 8)), columns=4),
])
def test_every_centroid_is_the_array_centre(array):
    counts = dict(array.capacitors)
    positions = array.positions()
    for label, count in counts.items():
        assert len(positions[label]) == count
        assert array.centroids()[label] == (0.0, 0.0)
    assert len(positions[None]) == 2 * (len(array.rows()) + array.columns + 2)


def test_planned_units_and_their_vias_match_the_assignment():
    array = CapArray()
    plan = array.plan()
    side = 2920
    assert len(plan.devices) == 20 + 46
    assert all(device.pcell == "cmim" and dict(device.params) == {"w": "2.92u", "l": "2.92u"}
               for device in plan.devices)
    assert all(device.extent.width == side + 1200 for device in plan.devices)

    # One TopVia2 at the centre of each active unit and none over a dummy
    vias = [rect.centre for layer, rect in plan.shapes if layer == "TopVia2.drawing"]
    active = {(x + 1460, y + 1460) for label, corners in array.positions().items()
              if label is not None for x, y in corners}
    assert sorted(vias) == sorted(active)


def test_each_row_track_reaches_its_own_bus_and_no_other_net():
    array = CapArray()
    plan = array.plan()
    pitch = array.pitch
    rows = array.rows()
    for layer, suffix in (("TopMetal2", "TOP"), ("Metal4", "BOT")):
        owned = []
        for port, shapes in plan.pins.items():
            owned += [(port, rect) for pin_layer, rect in shapes if pin_layer == layer]
        buses = list(owned)
        for index, label in enumerate(rows):
            centre_y = (len(rows) - index) * pitch + 1460
            tracks = [rect for shape_layer, rect in plan.shapes
                      if shape_layer == f"{layer}.drawing" and rect.height == 2000
                      and rect.y0 == centre_y - 1000 and rect not in dict(buses).values()]
            assert len(tracks) == 1, (layer, index)
            port = f"{label.upper()}_{suffix}"
            bus = next(rect for name, rect in buses if name == port)
            assert touches(tracks[0], bus), (layer, index)
            owned.append((port, tracks[0]))
        for first, (port_a, rect_a) in enumerate(owned):
            for port_b, rect_b in owned[first + 1:]:
                if port_a != port_b:
                    assert not touches(rect_a, rect_b), (layer, port_a, port_b)


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


@pytest.mark.parametrize("unit", [2.4, 2.915, 3.005, 10.0])
def test_every_drawn_coordinate_is_on_the_grid(unit):
    plan = CapArray(capacitors=(("a", 2), ("b", 3)), unit=unit).placed_plan()
    rects = [rect for _, rect in plan.shapes] + [device.extent for device in plan.devices]
    for rect in rects:
        assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1)), rect
    for _, _, x, y in plan.labels:
        assert x % 5 == 0 and y % 5 == 0


def test_devices_sit_inside_the_boundary():
    for array in (CapArray(), CapArray(capacitors=(("c1", 1), ("c2", 2)), unit=2.4)):
        plan = array.placed_plan()
        assert all(plan.boundary.contains(device.extent) for device in plan.devices)


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------


def test_spice_of_the_planned_cell():
    lines = CapArray().spice().splitlines()
    units = [f"X{label.upper()}_{index} {label.upper()}_TOP {label.upper()}_BOT "
             f"cap_cmim w=2.92u l=2.92u"
             for label, count in PLANNED for index in range(1, count + 1)]
    assert lines == [
        "* cap_array: cap_cmim units 2.92 um square, one instance a unit, "
        "46 shorted dummies left out",
        ".subckt cap_array C1P_TOP C1P_BOT C2P_TOP C2P_BOT C1N_TOP C1N_BOT C2N_TOP C2N_BOT SUB",
        *units,
        ".ends cap_array"]
    assert lines[2] == "XC1P_1 C1P_TOP C1P_BOT cap_cmim w=2.92u l=2.92u"
    assert len(units) == 20


def test_lef_ports_sit_on_their_metals():
    for array in (CapArray(), CapArray(capacitors=(("c1", 1), ("c2", 2)), unit=2.4)):
        pins = lef_pins(array.lef())
        assert set(pins) == set(array.ports)
        for port, layers in pins.items():
            expected = {"SUB": "Metal1"}.get(port, "TopMetal2" if port.endswith("_TOP")
                                             else "Metal4")
            assert set(layers) == {expected}, port
