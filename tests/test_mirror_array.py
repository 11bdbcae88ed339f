# ==============================================================================
# test_mirror_array.py  MirrorArray limits, placement and views
# ==============================================================================

from fractions import Fraction

import pytest
from conftest import lef_pins

from otter_tank.cells import cell
from otter_tank.primitives import MirrorArray
from otter_tank.primitives.mirror_array import LONGEST_ROW, centroids, placement

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("field, value, message", [
    ("ng", 0, "1 to 100"),
    ("ng", 101, "1 to 100"),
    ("ng", 2.0, "whole number"),
    ("ng", True, "whole number"),
    ("w", 0.595, "nmosHV_minW"),
    ("w", 10.005, "nmosHV_maxW"),
    ("w", 10.002, "grid"),
    ("w", 1.005, "does not split"),
    ("w", float("nan"), "finite number"),
    ("w", True, "finite number"),
    ("w", "10", "finite number"),
    ("l", 0.445, "nmosHV_minL"),
    ("l", 10.005, "nmosHV_maxL"),
    ("l", 2.001, "grid"),
    ("l", None, "finite number"),
    ("ratios", (2,), "1 to 6 outputs"),
    ("ratios", (2, 2, 2, 2, 2, 2, 2, 2), "1 to 6 outputs"),
    ("ratios", (2, 0), "1 to 128"),
    ("ratios", (2, -2), "1 to 128"),
    ("ratios", (2, 2.0), "whole number"),
    ("ratios", (2, True), "whole number"),
    ("ratios", (2, 127), "129 units in all"),
    ("ratios", (2, 128), "130 units in all"),
    ("ratios", "2, 28", "unit counts"),
    ("ratios", None, "unit counts"),
    ("ratios", (2, "28"), "whole number"),
    ("ratios", (2, None), "whole number"),
    ("ratios", [2, "28"], "whole number"),
    ("ratios", {2, 28}, "unit counts"),
    ("dummies", -1, "0 to 4"),
    ("dummies", 5, "0 to 4"),
    ("dummies", 1.0, "whole number"),
    ("dummies", True, "whole number"),
    ("degeneration", 0, "rppd_minL"),
    ("degeneration", 0.495, "rppd_minL"),
    ("degeneration", 50.005, "rppd_minL"),
    ("degeneration", 10.002, "grid"),
    ("degeneration", float("nan"), "finite number"),
    ("degeneration", False, "finite number"),
    ("degeneration", "10u", "finite number"),
])
def test_just_past_each_limit_raises(field, value, message):
    with pytest.raises(ValueError, match=message) as error:
        MirrorArray(**{field: value})
    assert field in str(error.value)


def test_design_limits_are_named_as_such():
    for fields in ({"dummies": 5}, {"degeneration": 50.005}, {"ratios": (2, 128)},
                   {"ratios": (2,) * 8}, {"ratios": (2, 129)}):
        with pytest.raises(ValueError, match="design limit"):
            MirrorArray(**fields)


@pytest.mark.parametrize("fields", [{"dummies": True}, {"dummies": 1.0}, {"dummies": "2"},
                                    {"ratios": (2, True)}])
def test_wrong_types_are_not_called_design_limits(fields):
    with pytest.raises(ValueError, match="whole number expected") as error:
        MirrorArray(**fields)
    assert "design limit" not in str(error.value)


def test_one_finger_just_under_the_least_width_raises():
    with pytest.raises(ValueError, match="nmosHV_minW") as error:
        MirrorArray(w=0.295, ng=1, l=0.45, ratios=(1, 2), dummies=0, degeneration=None)
    assert str(error.value).startswith("w:")
    MirrorArray(w=0.3, ng=1, l=0.45, ratios=(1, 2), dummies=0, degeneration=None)


def test_ratios_given_as_a_list_are_kept_as_a_tuple():
    given = [2, 28, 28, 24, 24]
    mirror = MirrorArray(ratios=given)
    given.append(4)
    assert mirror.ratios == (2, 28, 28, 24, 24)
    assert mirror == MirrorArray() and hash(mirror) == hash(MirrorArray())
    assert len({mirror, MirrorArray()}) == 1


@pytest.mark.parametrize("ratios", [(1, 1), (2, 3, 5), (1, 2, 2, 1)])
def test_two_odd_counts_are_refused_with_the_doubled_ratios(ratios):
    doubled = tuple(2 * count for count in ratios)
    with pytest.raises(ValueError, match="odd counts") as error:
        MirrorArray(ratios=ratios)
    assert str(doubled) in str(error.value)
    MirrorArray(ratios=doubled)


def test_bad_cell_name_and_wrong_kit_are_refused():
    with pytest.raises(ValueError, match="name"):
        MirrorArray(name="mirror-array")
    with pytest.raises(ValueError, match="nokit"):
        MirrorArray(kit="nokit")


def test_limits_themselves_are_accepted():
    MirrorArray(w=0.3, l=0.45, ng=1, ratios=(1, 2), dummies=0, degeneration=None)
    MirrorArray(w=9.9, l=0.45, ng=33, ratios=(1, 2), dummies=0, degeneration=50.0)
    MirrorArray(w=10.0, l=10.0, ng=1, ratios=(1, 2), dummies=4, degeneration=50.0)
    MirrorArray(w=10.0, l=2.0, ng=2, ratios=(8,) + (20,) * 6, dummies=4, degeneration=50.0)
    MirrorArray(w=0.6, ng=2, degeneration=0.5)


# ------------------------------------------------------------------------------
# Row length
# ------------------------------------------------------------------------------

LONG_ROW = {"w": 10.0, "ng": 2, "ratios": (2, 98), "dummies": 0, "degeneration": None}
PLANNED_ROW = {"w": 10.0, "ng": 2, "ratios": (2, 28, 28, 24, 24), "dummies": 2,
               "degeneration": 10.0}


@pytest.mark.parametrize("fields, length", [
    ({**LONG_ROW, "l": 4.155}, 1000.0),
    ({**PLANNED_ROW, "l": 3.7}, 999.88),
])
def test_row_just_inside_the_limit_is_accepted(fields, length):
    plan = MirrorArray(**fields).placed_plan()
    assert plan.boundary.width / 1000 == pytest.approx(length, abs=1e-9)


@pytest.mark.parametrize("fields, length", [
    ({**LONG_ROW, "l": 4.16}, "1001 um"),
    ({**PLANNED_ROW, "l": 3.705}, "1000.98 um"),
    ({"w": 9.9, "l": 6.33, "ng": 33, "ratios": (56, 10, 41), "dummies": 0,
      "degeneration": 44.515}, "23792.6 um"),
    ({"w": 9.9, "l": 10.0, "ng": 33, "ratios": (8,) + (20,) * 6, "dummies": 4,
      "degeneration": 50.0}, "46711.1 um"),
])
def test_row_past_the_limit_is_refused(fields, length):
    with pytest.raises(ValueError, match="the row is") as error:
        MirrorArray(**fields)
    message = str(error.value)
    assert length in message and "over 1000 um" in message and "design limit" in message
    assert message.startswith("ratios, dummies, ng, l:")


@pytest.mark.parametrize("name", ["mirror_array", "mirror_array_least", "mirror_array_most"])
def test_signed_off_cells_are_within_the_row_limit(name):
    assert cell(name).placed_plan().boundary.width / 1000 <= LONGEST_ROW


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("ratios", [(2, 28, 28, 24, 24), (1, 2), (2, 2), (1, 4, 6),
                                    (3, 8, 2), (8, 20, 20, 20, 20, 20, 20), (4, 1, 10)])
def test_every_branch_is_centred_on_the_row(ratios):
    order = placement(ratios)
    assert [order.count(branch) for branch in range(len(ratios))] == list(ratios)
    assert order == order[::-1]
    middle = Fraction(len(order) - 1, 2)
    assert set(centroids(order).values()) == {middle}


def test_planned_order_spreads_each_branch():
    order = cell("mirror_array").order()
    assert order[:2] == order[-2:] == [None, None]
    active = order[2:-2]
    assert len(active) == 106
    assert active[:10] == [1, 2, 3, 4, 1, 2, 3, 4, 1, 2]
    assert [slot for slot, branch in enumerate(active) if branch == 0] == [26, 79]
    # the two middle units mirror each other, no longer run of one branch
    runs = [1]
    for a, b in zip(active, active[1:]):
        runs.append(runs[-1] + 1 if a == b else 1)
    assert max(runs) == 2


def test_planned_cell_centroids_meet_in_the_drawing():
    mirror = cell("mirror_array")
    plan = mirror.placed_plan()
    units = [device for device in plan.devices if device.pcell == "nmosHV"]
    assert len(units) == 110
    order = mirror.order()
    row_middle = Fraction(units[0].extent.x0 + units[-1].extent.x1, 2)
    for branch in range(5):
        xs = [Fraction(device.extent.x0 + device.extent.x1, 2)
              for device, owner in zip(units, order) if owner == branch]
        assert len(xs) == mirror.ratios[branch]
        assert sum(xs) / len(xs) == row_middle
    lefts = [device.extent.x0 for device in units]
    assert len({b - a for a, b in zip(lefts, lefts[1:])}) == 1


def test_resistor_row_centroids_meet_too():
    mirror = cell("mirror_array")
    plan = mirror.placed_plan()
    resistors = [device for device in plan.devices if device.pcell == "rppd"]
    assert len(resistors) == 110
    order = mirror.order()
    means = set()
    for branch in range(5):
        xs = [device.extent.x0 for device, owner in zip(resistors, order) if owner == branch]
        means.add(Fraction(sum(xs), len(xs)))
    assert len(means) == 1


def test_odd_branch_takes_the_middle_unit():
    order = MirrorArray(ratios=(1, 4, 6), dummies=1).order()
    assert order[len(order) // 2] == 0
    assert order.count(0) == 1


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------


def test_spice_of_the_planned_cell():
    lines = cell("mirror_array").spice().splitlines()
    mos = "sg13_hv_nmos w=10u l=2u ng=2 m=1"
    res = "rppd w=1u l=10u m=1 b=0"
    assert lines[1] == ".subckt mirror_array REF G D1 D2 D3 D4 S SUB"
    assert lines[-1] == ".ends mirror_array"
    expected = [f"XMREF_{unit} REF G SREF SUB {mos}" for unit in (1, 2)]
    for branch, count in zip(range(1, 5), (28, 28, 24, 24)):
        expected += [f"XM{branch}_{unit} D{branch} G SD{branch} SUB {mos}"
                     for unit in range(1, count + 1)]
    expected += [f"XRREF_{unit} SREF S SUB {res}" for unit in (1, 2)]
    for branch, count in zip(range(1, 5), (28, 28, 24, 24)):
        expected += [f"XR{branch}_{unit} SD{branch} S SUB {res}"
                     for unit in range(1, count + 1)]
    assert lines[2:-1] == expected


def test_spice_without_degeneration_ties_sources_to_s():
    lines = cell("mirror_array_least").spice().splitlines()
    assert lines[1:] == [
        ".subckt mirror_array_least REF G D1 S SUB",
        "XMREF_1 REF G S SUB sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1",
        "XM1_1 D1 G S SUB sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1",
        "XM1_2 D1 G S SUB sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1",
        ".ends mirror_array_least",
    ]


@pytest.mark.parametrize("name", ["mirror_array", "mirror_array_least", "mirror_array_most"])
def test_lef_holds_every_port_on_metal(name):
    mirror = cell(name)
    pins = lef_pins(mirror.lef())
    assert list(pins) == list(mirror.ports)
    assert all(layers and all(layer.startswith("Metal") for layer in layers)
               for layers in pins.values())


def test_planned_lef_ports_and_their_layers():
    pins = lef_pins(cell("mirror_array").lef())
    assert pins == {"REF": ["Metal3"], "G": ["Metal2"], "D1": ["Metal3"], "D2": ["Metal3"],
                    "D3": ["Metal3"], "D4": ["Metal3"], "S": ["Metal2"], "SUB": ["Metal1"]}


def test_signal_pins_reach_the_cell_edge():
    mirror = cell("mirror_array")
    plan = mirror.placed_plan()
    for port in ("REF", "D1", "D2", "D3", "D4", "S"):
        (_, rect), = plan.pins[port]
        assert (rect.x0, rect.x1) == (plan.boundary.x0, plan.boundary.x1)
    (_, gate), = plan.pins["G"]
    assert gate.y1 == plan.boundary.y1


@pytest.mark.parametrize("name", ["mirror_array", "mirror_array_least", "mirror_array_most"])
def test_every_drawn_coordinate_is_on_the_grid(name):
    plan = cell(name).placed_plan()
    rects = [rect for _, rect in plan.shapes] + [device.extent for device in plan.devices]
    for rect in rects:
        assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1)), rect
    for device in plan.devices:
        assert device.x % 5 == 0 and device.y % 5 == 0
