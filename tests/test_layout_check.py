# ==============================================================================
# test_layout_check.py  Spiral geometry and device guard ring check
# ==============================================================================

from pathlib import Path

import pytest

from otter_tank.checks.layout import check_guarded, check_spirals, main, measure_spirals
from otter_tank.primitives import GuardRing, Spiral

CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "spiral.spice"
SPIRAL = Spiral()
STRIP = 500


def nm(value):
    return int(round(value * 1000))


def horizontal(path):
    """The horizontal centre line of the one spiral, and its innermost crossing each side."""
    line = measure_spirals(path, "spiral")[0].lines[0]
    left = max(crossing for crossing in line.crossings if crossing[1] < line.centre)
    right = min(crossing for crossing in line.crossings if crossing[0] > line.centre)
    return line, left, right


def strip(line, start, end):
    """A short piece of TopMetal2 across a centre line, from start to end along it in nm."""
    at, low, high = nm(line.at), min(start, end), max(start, end)
    if line.axis == "horizontal":
        return ("TopMetal2.drawing", (low, at - STRIP, high, at + STRIP))
    return ("TopMetal2.drawing", (at - STRIP, low, at + STRIP, high))


def changed(line, left, right, left_change, right_change):
    """Widen (positive) or narrow the innermost crossings at their inner edges."""
    erase, add = [], []
    for edge, change, inward in ((nm(left[1]), left_change, 1), (nm(right[0]), right_change, -1)):
        if change:
            target = add if change > 0 else erase
            target.append(strip(line, edge, edge + inward * change))
    return erase, add


def width_problem(line, crossing, change, inward):
    low, high = crossing
    middle = (low + high + inward * change / 1000) / 2
    return (f"XL1: width {high - low + change / 1000:.3f} um at ({middle:.3f}, {line.at:.3f}) um, "
            f"8.000 um in the schematic, 0.010 um off (limit 0.005 um)")


# ------------------------------------------------------------------------------
# Spiral against schematic
# ------------------------------------------------------------------------------


def test_clean_spiral_passes(draw_gds, capsys):
    path, _ = draw_gds(SPIRAL)
    assert check_spirals(path, "spiral", SCHEMATIC) == []
    assert main([str(path), "spiral", str(SCHEMATIC)]) == 0
    assert capsys.readouterr().out == "layout spiral: PASS\n"


@pytest.mark.parametrize("change, passes", [(5, True), (-5, True), (10, False), (-10, False)])
def test_width_off_by_one_grid_step_passes_and_by_two_fails(draw_gds, change, passes):
    line, left, right = horizontal(draw_gds(SPIRAL)[0])
    erase, add = changed(line, left, right, change, 0)
    path, _ = draw_gds(SPIRAL, erase=erase, add=add)
    expected = [] if passes else [width_problem(line, left, change, 1)]
    assert check_spirals(path, "spiral", SCHEMATIC) == expected


@pytest.mark.parametrize("shift, passes", [(5, True), (10, False)])
def test_spacing_off_by_one_grid_step_passes_and_by_two_fails(draw_gds, shift, passes):
    line, _, _ = horizontal(draw_gds(SPIRAL)[0])
    low, high = (nm(value) for value in line.crossings[1])
    path, _ = draw_gds(SPIRAL, erase=[strip(line, low, low + shift)],
                       add=[strip(line, high, high + shift)])
    problems = check_spirals(path, "spiral", SCHEMATIC)
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1
        assert "spacing 2.110 um" in problems[0] or "spacing 2.090 um" in problems[0]
        assert "0.010 um off" in problems[0]


def test_outer_size_ten_nm_off_fails(draw_gds):
    path, _ = draw_gds(Spiral(outer=330.01))
    problems = check_spirals(path, "spiral", SCHEMATIC)
    assert len(problems) == 1
    assert "XL1: outer size 330.010 um" in problems[0] and "0.010 um off" in problems[0]


@pytest.mark.parametrize("horizontal_change, vertical_change", [(5, 10), (10, 5)])
def test_worse_of_the_two_outer_spans_is_reported(draw_gds, horizontal_change, vertical_change):
    lines = measure_spirals(draw_gds(SPIRAL)[0], "spiral")[0].lines
    add = [strip(line, nm(line.crossings[0][0]) - change, nm(line.crossings[0][0]))
           for line, change in zip(lines, (horizontal_change, vertical_change))]
    path, _ = draw_gds(SPIRAL, add=add)
    problems = check_spirals(path, "spiral", SCHEMATIC)
    worse = lines[1] if vertical_change > horizontal_change else lines[0]
    low, high = worse.crossings[0]
    widened = f"width 8.010 um at {worse.point((low + high - 0.01) / 2)}"
    assert len(problems) == 1 and "0.010 um off" in problems[0]
    assert widened in problems[0] or f"along the {worse.axis} line" in problems[0]


@pytest.mark.parametrize("turns", [5.25, 4.5])
def test_turns_short_fails(draw_gds, turns):
    path, _ = draw_gds(Spiral(turns=turns))
    assert check_spirals(path, "spiral", SCHEMATIC) == \
        [f"XL1: {turns:g} turns drawn at (185.000, 185.000) um, 5.5 in the schematic"]


@pytest.mark.parametrize("left_change, right_change", [(-10, 5), (5, -10), (10, -5), (-5, 10)])
def test_worst_of_two_widths_is_reported(draw_gds, left_change, right_change):
    line, left, right = horizontal(draw_gds(SPIRAL)[0])
    erase, add = changed(line, left, right, left_change, right_change)
    path, _ = draw_gds(SPIRAL, erase=erase, add=add)
    if abs(left_change) > abs(right_change):
        expected = width_problem(line, left, left_change, 1)
    else:
        expected = width_problem(line, right, right_change, -1)
    assert check_spirals(path, "spiral", SCHEMATIC) == [expected]


@pytest.mark.parametrize("cut, messages", [
    (False, ["TopMetal2 covers the centre along the horizontal line",
             "TopMetal2 covers the centre along the vertical line"]),
    (True, ["no TopMetal2 on both sides of the centre along the horizontal line"]),
])
def test_centre_line_without_an_inner_opening_fails(draw_gds, cut, messages):
    line, left, _ = horizontal(draw_gds(SPIRAL)[0])
    centre = nm(line.centre)
    if cut:
        path, _ = draw_gds(SPIRAL, erase=[strip(line, 0, nm(left[1]))])
    else:
        path, _ = draw_gds(SPIRAL, add=[strip(line, centre - 1000, centre + 1000)])
    assert check_spirals(path, "spiral", SCHEMATIC) == \
        [f"XL1: spiral at (185.000, 185.000) um: {message} at (185.000, 185.000) um"
         for message in messages]


def draw_pair(path):
    import pya

    layout = pya.Layout()
    layout.dbu = 0.001
    large = SPIRAL.draw(layout)
    small = Spiral(name="small", turns=2.5, width=4.0, spacing=2.0, outer=100.0,
                   feed=10.0).draw(layout)
    top = layout.create_cell("pair")
    top.insert(pya.CellInstArray(small.cell_index(), pya.Trans(0, 0)))
    top.insert(pya.CellInstArray(large.cell_index(), pya.Trans(200000, 0)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("schematic", ["spiral_pair.spice", "spiral_pair_swapped.spice"])
def test_two_spirals_pair_with_their_instances_in_either_order(tmp_path, schematic):
    path = draw_pair(tmp_path / "pair.gds")
    assert check_spirals(path, "pair", CASES / schematic) == []


def test_spiral_without_instance_and_instance_without_spiral_fail(draw_gds):
    path, box = draw_gds(SPIRAL)
    problems = check_spirals(path, "spiral", CASES / "spiral_no_instance.spice")
    assert "spiral at (185.000, 185.000) um has no inductor2 instance" in problems

    bare, _ = draw_gds(SPIRAL, erase=[("IND.drawing", (box.left, box.bottom, box.right, box.top))])
    problems = check_spirals(bare, "spiral", SCHEMATIC)
    assert problems == ["0 spirals drawn (IND.drawing), 1 inductor2 instances in the schematic",
                        "XL1 has no spiral drawn"]


@pytest.mark.parametrize("schematic, message", [
    ("spiral_garbled_turns.spice", "turns=5.5.5 is not a number"),
    ("spiral_no_outer.spice", "XL1 has no dout="),
    ("missing.spice", "no such schematic"),
])
def test_garbled_or_missing_schematic_fails(draw_gds, capsys, schematic, message):
    path, _ = draw_gds(SPIRAL)
    with pytest.raises(ValueError, match=message):
        check_spirals(path, "spiral", CASES / schematic)
    assert main([str(path), "spiral", str(CASES / schematic)]) == 1
    assert capsys.readouterr().out.endswith("layout spiral: FAIL, 1 problem\n")


def test_missing_gds_and_missing_cell_fail(draw_gds, tmp_path, capsys):
    with pytest.raises(ValueError, match="no such GDS"):
        check_spirals(tmp_path / "none.gds", "spiral", SCHEMATIC)
    path, _ = draw_gds(SPIRAL)
    with pytest.raises(ValueError, match="no cell"):
        check_spirals(path, "hbt_pair", SCHEMATIC)
    assert main(["--built", str(tmp_path / "none"), str(CASES)]) == 1
    assert "FAIL" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Devices inside guard rings
# ------------------------------------------------------------------------------

DEVICES = {
    "HBT": [("TRANS.drawing", (4500, 4500, 6500, 6500))],
    "MOS gate": [("Activ.drawing", (4000, 5000, 7000, 6000)),
                 ("GatPoly.drawing", (5300, 4500, 5700, 6500))],
    "resistor": [("GatPoly.drawing", (5000, 4000, 6000, 7000)),
                 ("PolyRes.drawing", (5000, 4500, 6000, 6500))],
    "MIM": [("Metal5.drawing", (4000, 4000, 7000, 7000)),
            ("MIM.drawing", (4500, 4500, 6500, 6500))],
}
OUTSIDE = 15000


def moved(shapes, dx):
    return [(layer, (x0 + dx, y0, x1 + dx, y1)) for layer, (x0, y0, x1, y1) in shapes]


@pytest.mark.parametrize("kind", DEVICES)
def test_device_inside_a_closed_ring_passes(draw_gds, kind):
    path, _ = draw_gds(GuardRing(), add=DEVICES[kind])
    assert check_guarded(path, "guard_ring") == []


@pytest.mark.parametrize("kind", DEVICES)
def test_bare_device_fails(draw_gds, kind):
    path, _ = draw_gds(GuardRing(), add=moved(DEVICES[kind], OUTSIDE))
    assert check_guarded(path, "guard_ring") == \
        [f"{kind} at (20.500, 5.500) um has no closed ptap guard ring around it"]


@pytest.mark.parametrize("layer", ["Metal1.drawing", "Activ.drawing"])
def test_ring_with_a_gap_fails(draw_gds, layer):
    path, _ = draw_gds(GuardRing(), erase=[(layer, (-1000, 5000, 2000, 5300))],
                       add=DEVICES["HBT"])
    assert check_guarded(path, "guard_ring") == \
        ["HBT at (5.500, 5.500) um has no closed ptap guard ring around it"]


@pytest.mark.parametrize("layer", ["Cont.drawing", "pSD.drawing"])
def test_ring_without_contacts_or_pSD_fails(draw_gds, layer):
    path, _ = draw_gds(GuardRing(), erase=[(layer, (-5000, -5000, 50000, 50000))],
                       add=DEVICES["HBT"])
    assert check_guarded(path, "guard_ring") == \
        ["HBT at (5.500, 5.500) um has no closed ptap guard ring around it"]


def test_gap_beside_a_closed_metal_loop_fails(draw_gds):
    gap = ("Metal1.drawing", (-1000, 5000, 2000, 5300))
    loop = [("Metal1.drawing", box) for box in ((3000, 200, 4000, 700), (3000, 1300, 4000, 1600),
                                                (3000, 200, 3300, 1600), (3700, 200, 4000, 1600))]
    path, _ = draw_gds(GuardRing(), erase=[gap], add=loop + DEVICES["HBT"])
    assert check_guarded(path, "guard_ring") == \
        ["HBT at (5.500, 5.500) um has no closed ptap guard ring around it"]


def test_guarded_check_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(ValueError, match="no such GDS"):
        check_guarded(tmp_path / "none.gds", "guard_ring")
