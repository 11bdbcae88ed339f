# ==============================================================================
# test_resistor_pair.py  ResistorPair limits, views and row
# ==============================================================================

import math
import re

import pytest
from conftest import lef_pins

from otter_tank.primitives import ResistorPair
from otter_tank.primitives.resistor_pair import assign_tracks

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("field, value, message", [
    ("width", 0.495, "0.5 to 1000 um"),
    ("width", 1000.005, "0.5 to 1000 um"),
    ("width", -1.0, "0.5 to 1000 um"),
    ("width", 1.002, "grid"),
    ("width", math.nan, "finite number"),
    ("width", True, "finite number"),
    ("width", "1u", "finite number"),
    ("width", None, "finite number"),
    ("length", 0.495, "0.5 to 1000 um"),
    ("length", 1000.005, "0.5 to 1000 um"),
    ("length", 3.903, "grid"),
    ("length", math.inf, "finite number"),
    ("segments", 0, "1 to 8"),
    ("segments", 10, "1 to 8"),
    ("segments", 3, "odd"),
    ("segments", 2.0, "whole number"),
    ("segments", True, "whole number"),
    ("segments", "2", "whole number"),
    ("dummies", -1, "0 to 4"),
    ("dummies", 5, "0 to 4"),
    ("dummies", 1.5, "whole number"),
    ("dummies", True, "whole number"),
    ("connection", "serial", "parallel, series"),
    ("connection", "Parallel", "parallel, series"),
    ("connection", None, "parallel, series"),
    ("order", "AABB", "not common-centroid"),
    ("order", "ABBC", "not 2 A and 2 B"),
    ("order", "ABB", "not 2 A and 2 B"),
    ("order", "abba", "not 2 A and 2 B"),
    ("order", 1221, "a string of A and B"),
    ("order", None, "a string of A and B"),
    ("order", ["A", "B", "B", "A"], "a string of A and B"),
])
def test_just_past_each_limit_raises(field, value, message):
    with pytest.raises(ValueError, match=message) as error:
        ResistorPair(**{field: value})
    assert field in str(error.value)


def test_design_limits_say_so():
    for fields in ({"segments": 9}, {"dummies": 5}, {"segments": 5}):
        with pytest.raises(ValueError, match="design limit"):
            ResistorPair(**fields)


@pytest.mark.parametrize("fields", [{"segments": True}, {"segments": "2"},
                                    {"dummies": True}, {"dummies": 1.5}])
def test_wrong_types_are_not_called_design_limits(fields):
    with pytest.raises(ValueError, match="whole number expected") as error:
        ResistorPair(**fields)
    assert "design limit" not in str(error.value)


def test_one_segment_takes_one_letter_of_each():
    with pytest.raises(ValueError, match="order: 'AA' is not 1 A and 1 B"):
        ResistorPair(segments=1, order="AA")
    ResistorPair(segments=1, order="AB")


def test_order_off_centre_for_more_segments_is_refused():
    with pytest.raises(ValueError, match="not common-centroid"):
        ResistorPair(segments=4, order="ABABABAB")
    with pytest.raises(ValueError, match="not 4 A and 4 B"):
        ResistorPair(segments=4, order="ABBA")


def test_bad_cell_name_is_refused():
    with pytest.raises(ValueError, match="name"):
        ResistorPair(name="resistor-pair")


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        ResistorPair(kit="nokit")


def test_limits_themselves_are_accepted():
    ResistorPair(width=0.5, length=0.5, segments=1, dummies=0)
    ResistorPair(width=1000.0, length=1000.0, segments=8, dummies=4, connection="series")
    ResistorPair(segments=1, order="BA")
    ResistorPair(segments=4, order="ABBAABBA")
    ResistorPair(segments=4, order="BAABABBA")


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------


def test_spice_of_the_filter_load_pair():
    assert ResistorPair().spice().splitlines()[1:] == [
        ".subckt resistor_pair A1 A2 B1 B2 SUB",
        "XRA1 A1 A2 SUB rppd w=1u l=3.9u m=1 b=0",
        "XRA2 A1 A2 SUB rppd w=1u l=3.9u m=1 b=0",
        "XRB1 B1 B2 SUB rppd w=1u l=3.9u m=1 b=0",
        "XRB2 B1 B2 SUB rppd w=1u l=3.9u m=1 b=0",
        ".ends resistor_pair",
    ]


@pytest.mark.parametrize("segments", [2, 4, 8])
def test_series_chains_run_from_1_to_2_through_every_segment(segments):
    lines = ResistorPair(segments=segments, connection="series").spice().splitlines()
    for letter in "AB":
        instances = [line.split()[1:3] for line in lines if line.startswith(f"XR{letter}")]
        assert len(instances) == segments
        node, seen = f"{letter}1", set()
        for _ in range(segments):
            step = next(pair for index, pair in enumerate(instances)
                        if node in pair and index not in seen)
            seen.add(instances.index(step))
            node = step[1] if step[0] == node else step[0]
        assert node == f"{letter}2"


def test_lef_holds_every_port_on_metal():
    for pair in (ResistorPair(), ResistorPair(width=0.5, length=0.5, segments=1, dummies=0),
                 ResistorPair(segments=8, dummies=4, connection="series")):
        pins = lef_pins(pair.lef())
        assert set(pins) == set(ResistorPair.ports)
        assert pins["SUB"] == ["Metal1"]
        assert all(pins[port] == ["Metal2"] for port in ("A1", "A2", "B1", "B2"))


@pytest.mark.parametrize("fields", [{}, {"connection": "series"},
                                    {"segments": 8, "dummies": 4, "connection": "series"}])
def test_ports_reach_the_cell_edge(fields):
    plan = ResistorPair(**fields).placed_plan()
    for port in ("A1", "B1"):
        assert min(rect.x0 for _, rect in plan.pins[port]) == plan.boundary.x0
    for port in ("A2", "B2"):
        assert max(rect.x1 for _, rect in plan.pins[port]) == plan.boundary.x1


@pytest.mark.parametrize("width, length", [(0.505, 0.5), (1.0, 3.9), (2.215, 7.005)])
def test_every_drawn_coordinate_is_on_the_grid(width, length):
    plan = ResistorPair(width=width, length=length, segments=4,
                        connection="series").placed_plan()
    rects = [rect for _, rect in plan.shapes] + [device.extent for device in plan.devices]
    for rect in rects:
        assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1)), rect
    for _, _, x, y in plan.labels:
        assert x % 5 == 0 and y % 5 == 0


# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------


def centre_of(devices):
    return sum((device.extent.x0 + device.extent.x1) / 2 for device in devices) / len(devices)


def test_filter_load_pair_is_abba_between_dummies():
    pair = ResistorPair()
    plan = pair.placed_plan()
    assert pair.row == "DABBAD"
    assert [device.params for device in plan.devices] == [
        (("w", "1u"), ("l", "3.9u"), ("b", 0))] * 6
    lefts = [device.x for device in plan.devices]
    assert lefts == sorted(lefts)
    assert len({b - a for a, b in zip(lefts, lefts[1:])}) == 1

    # Both resistors share the centre of the row
    by_letter = {letter: [device for device, kind in zip(plan.devices, pair.row)
                          if kind == letter] for letter in "ABD"}
    row_centre = centre_of(plan.devices)
    assert centre_of(by_letter["A"]) == row_centre
    assert centre_of(by_letter["B"]) == row_centre
    assert all(plan.boundary.contains(device.extent) for device in plan.devices)


def test_dummies_are_wired_to_the_ring_only():
    pair = ResistorPair(segments=2, dummies=2)
    ends = pair.ends()
    assert sorted(ends) == [2, 3, 4, 5]
    assert all(pair.row[place] == "D" for place in (0, 1, 6, 7))


def test_default_order_repeats_abba():
    assert ResistorPair(segments=4).row_order == "ABBAABBA"
    assert ResistorPair(segments=1).row_order == "AB"
    assert ResistorPair.centroids("ABBAABBA") == (3.5, 3.5)


def test_tracks_take_the_outermost_places_in_either_order():
    lefts = [0, 1000, 2000, 3000]
    forward = assign_tracks({"A_1": [0, 3], "B_1": [1, 2]}, lefts, 500)
    backward = assign_tracks({"A_1": [3, 0], "B_1": [2, 1]}, lefts, 500)
    assert forward["A_1"][1:] == backward["A_1"][1:] == (0, 3)
    assert forward["B_1"][1:] == backward["B_1"][1:] == (1, 2)
    assert forward["A_1"][0] != forward["B_1"][0]


def test_ports_leaving_one_way_never_share_a_track():
    lefts = [0, 1000, 2000, 3000]
    tracks = assign_tracks({"A1": [0], "B1": [1], "B2": [2], "A2": [3]}, lefts, 500)
    assert tracks["A1"][0] != tracks["B1"][0]
    assert tracks["A2"][0] != tracks["B2"][0]
    assert len({number for number, _, _ in tracks.values()}) == 2


def test_label_of_every_port_sits_on_its_pin():
    plan = ResistorPair(connection="series", segments=4).placed_plan()
    for layer, text, x, y in plan.labels:
        assert any(rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1
                   for pin_layer, rect in plan.pins[text]
                   if layer.startswith(pin_layer)), text
    assert re.search(r"\brow DDABBAABBADD\b", ResistorPair(
        connection="series", segments=4, dummies=2).spice())


def test_ring_leaves_one_margin_beyond_the_outermost_track():
    # The ring once made room for one track per net, not per track used
    pair = ResistorPair(segments=8, dummies=4, connection="series")
    plan = pair.placed_plan()
    tracks = [rect for layer, rect in plan.shapes if layer == "Metal2.drawing"]
    devices = [device.extent for device in plan.devices]
    top = max(max(rect.y1 for rect in tracks), max(rect.y1 for rect in devices))
    bottom = min(min(rect.y0 for rect in tracks), min(rect.y0 for rect in devices))
    ring_width = 500 + 30
    assert plan.boundary.y1 - top == 500 + ring_width
    assert bottom - plan.boundary.y0 == 500 + ring_width
