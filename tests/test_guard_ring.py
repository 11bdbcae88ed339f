# ==============================================================================
# test_guard_ring.py    GuardRing limits, views and the ring check
# ==============================================================================

import math

import pytest
from conftest import lef_pins

from otter_tank.checks.rings import check_rings, main
from otter_tank.primitives import GuardRing

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("field, value, message", [
    ("box", (0.0, 0.0, 0.365, 10.0), "0.370"),
    ("box", (0.0, 0.0, 10.0, 0.365), "0.370"),
    ("box", (0.0, 0.0, 0.0, 10.0), "cannot close"),
    ("box", (5.0, 0.0, 1.0, 10.0), "cannot close"),
    ("box", (0.0, 0.0, 10.0), "four numbers"),
    ("box", (0.0, 0.0, "10", 10.0), "finite number"),
    ("box", (0.0, 0.0, math.nan, 10.0), "finite number"),
    ("box", (0.0, 0.0, 10.002, 10.0), "grid"),
    ("width", 0.295, "0.30"),
    ("width", 10.005, "design limit"),
    ("width", 0.502, "grid"),
    ("width", -0.5, "0.30"),
    ("nwell_width", 0.295, "0.30"),
    ("nwell_width", 10.005, "design limit"),
    ("box", (0.0, 0.0, 0.555, 0.555), "pSD.l"),
    ("nwell_width", 0.502, "grid"),
    ("nwell", 1, "True or False"),
    ("name", "guard ring", "cell name"),
    ("kit", "nokit", "nokit"),
])
def test_just_past_each_limit_raises(field, value, message):
    with pytest.raises(ValueError, match=message) as error:
        GuardRing(**{field: value})
    assert field in str(error.value) or field == "kit"


def test_box_given_as_a_list_is_kept_as_a_tuple():
    given = [0.0, 0.0, 10.0, 10.0]
    ring = GuardRing(box=given)
    given[2] = 20.0
    assert ring.box == (0.0, 0.0, 10.0, 10.0)
    assert ring == GuardRing() and hash(ring) == hash(GuardRing())


@pytest.mark.parametrize("box", [{0.0, 10.0}, "0 0 10 10", None])
def test_box_of_another_kind_raises(box):
    with pytest.raises(ValueError, match="box: four numbers"):
        GuardRing(box=box)


def test_smallest_box_and_width_are_accepted():
    GuardRing(box=(0.0, 0.0, 0.37, 20.0), width=0.3, nwell=True, nwell_width=0.3)
    GuardRing(box=(0.0, 0.0, 0.56, 0.56), width=10.0, nwell=True, nwell_width=10.0)


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------


def test_spice_has_the_ports_and_no_device():
    lines = GuardRing(nwell=True).spice().splitlines()
    start = lines.index(".subckt guard_ring SUB NW")
    assert lines[start + 1] == ".ends guard_ring"


def test_lef_holds_every_port_on_metal():
    for ring in (GuardRing(), GuardRing(nwell=True)):
        pins = lef_pins(ring.lef())
        assert set(pins) == set(ring.ports)
        assert all(layers and all(layer.startswith("Metal") for layer in layers)
                   for layers in pins.values())


def test_boundary_holds_the_nwell_ring():
    plain = GuardRing(box=(0.0, 0.0, 10.0, 10.0)).plan().boundary
    welled = GuardRing(box=(0.0, 0.0, 10.0, 10.0), nwell=True).plan().boundary
    assert plain.um() == pytest.approx((-0.53, -0.53, 10.53, 10.53))
    assert welled.width > plain.width + 2 * 0.62


# ------------------------------------------------------------------------------
# Ring check
# ------------------------------------------------------------------------------


def test_drawn_ring_passes(draw_gds):
    path, _ = draw_gds(GuardRing(nwell=True))
    assert check_rings(path, "guard_ring", ["SUB", "NW"]) == []


def test_ring_with_a_gap_fails(draw_gds):
    gap = (-1000, 5000, 2000, 5300)
    path, _ = draw_gds(GuardRing(), erase=[("Metal1.drawing", gap), ("Activ.drawing", gap)])
    problems = check_rings(path, "guard_ring", ["SUB"])
    assert any("Metal1 strap is not a closed ring" in p for p in problems)
    assert any("ptap diffusion" in p for p in problems)


def test_ring_without_contacts_fails(draw_gds):
    path, box = draw_gds(GuardRing(), erase=[("Cont.drawing", (-5000, -5000, 50000, 50000))])
    assert any("no contact" in p for p in check_rings(path, "guard_ring", ["SUB"]))


def test_shorted_rings_fail(draw_gds):
    bridge = ("Metal1.drawing", (4000, 300, 4500, 1400))
    path, _ = draw_gds(GuardRing(nwell=True), add=[bridge])
    assert check_rings(path, "guard_ring", ["SUB", "NW"]) == ["SUB and NW: labels share one net"]


def test_missing_label_fails(draw_gds):
    path, _ = draw_gds(GuardRing())
    assert check_rings(path, "guard_ring", ["SUB", "NW"]) == ["NW: no Metal1 label"]


def test_missing_and_garbled_gds_fail(tmp_path, capsys):
    with pytest.raises(ValueError, match="no such GDS"):
        check_rings(tmp_path / "none.gds", "guard_ring", ["SUB"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(ValueError, match="unreadable"):
        check_rings(garbled, "guard_ring", ["SUB"])
    assert main([str(garbled), "guard_ring", "SUB"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_wrong_cell_and_unknown_port_fail(draw_gds):
    path, _ = draw_gds(GuardRing())
    with pytest.raises(ValueError, match="no cell"):
        check_rings(path, "hbt_pair", ["SUB"])
    with pytest.raises(ValueError, match="no tap kind"):
        check_rings(path, "guard_ring", ["VCC"])


def test_command_line_exit_codes(draw_gds, capsys):
    good, _ = draw_gds(GuardRing())
    assert main([str(good), "guard_ring", "SUB"]) == 0
    assert "PASS" in capsys.readouterr().out

    gap = (-1000, 5000, 2000, 5300)
    broken, _ = draw_gds(GuardRing(), erase=[("Metal1.drawing", gap), ("Activ.drawing", gap)])
    assert main([str(broken), "guard_ring", "SUB"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_no_ring_port_is_no_pass(draw_gds):
    path, _ = draw_gds(GuardRing())
    with pytest.raises(ValueError, match="nothing would be judged"):
        check_rings(path, "guard_ring", [])


# ------------------------------------------------------------------------------
# Tap kind and contacts
# ------------------------------------------------------------------------------

EVERYWHERE = (-50000, -50000, 50000, 50000)

# Metal1 band outside the plain ring, whose Activ ends at 30 nm and 11030 nm
OUTER_BAND = [("Metal1.drawing", box) for box in (
    (-1000, -1000, 12060, 30), (-1000, 11030, 12060, 12060),
    (-1000, 30, 30, 11030), (11030, 30, 12060, 11030))]


def test_sub_ring_without_psd_fails(draw_gds):
    path, _ = draw_gds(GuardRing(), erase=[("pSD.drawing", EVERYWHERE)])
    assert check_rings(path, "guard_ring", ["SUB"]) == [
        "SUB label at (5.530, 0.280) um: no ptap diffusion under the label"]


def test_nw_tie_without_nwell_fails(draw_gds):
    path, _ = draw_gds(GuardRing(nwell=True), erase=[("NWell.drawing", EVERYWHERE)])
    assert check_rings(path, "guard_ring", ["SUB", "NW"]) == [
        "NW label at (6.750, 0.490) um: no ntap diffusion under the label"]


def test_contacts_moved_off_the_activ_fail(draw_gds):
    moved = [("Cont.drawing", (x, -600, x + 160, -440)) for x in range(1000, 10000, 1000)]
    path, _ = draw_gds(GuardRing(), erase=[("Cont.drawing", EVERYWHERE)],
                       add=OUTER_BAND + moved)
    assert check_rings(path, "guard_ring", ["SUB"]) == [
        "SUB label at (5.530, 0.280) um: no contact ties the strap to its ptap",
        "SUB label at (5.530, 0.280) um: 9 strap contacts on neither Activ nor GatPoly"]


@pytest.mark.parametrize("bottom, problems", [
    (30, []),
    (25, ["SUB label at (5.530, 0.280) um: 1 strap contact on neither Activ nor GatPoly"]),
])
def test_one_contact_just_past_the_activ_edge_fails(draw_gds, bottom, problems):
    contact = ("Cont.drawing", (5000, bottom, 5160, bottom + 160))
    path, _ = draw_gds(GuardRing(), add=OUTER_BAND + [contact])
    assert check_rings(path, "guard_ring", ["SUB"]) == problems


# ------------------------------------------------------------------------------
# Devices inside the ring
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("marker, problems", [
    ((530, 530, 10530, 10530), []),
    ((525, 530, 10530, 10530),
     ["SUB label at (5.530, 0.280) um: ptap ring does not hold 1 of 1 devices"]),
    ((30, 530, 10530, 10530),
     ["SUB label at (5.530, 0.280) um: ptap ring does not hold 1 of 1 devices"]),
    ((25, 530, 10530, 10530),
     ["SUB label at (5.530, 0.280) um: Metal1 strap does not enclose 1 of 1 devices",
      "SUB label at (5.530, 0.280) um: ptap ring does not hold 1 of 1 devices"]),
])
def test_device_marker_must_lie_in_the_hole(draw_gds, marker, problems):
    path, _ = draw_gds(GuardRing(), add=[("IND.drawing", marker)])
    assert check_rings(path, "guard_ring", ["SUB"]) == problems


def test_overlapping_devices_are_judged_one_by_one(draw_gds):
    markers = [("IND.drawing", (1000, 1000, 6000, 6000)), ("IND.drawing", (5000, 5000, 10535, 9000))]
    for order in (markers, markers[::-1]):
        path, _ = draw_gds(GuardRing(), add=order)
        assert check_rings(path, "guard_ring", ["SUB"]) == [
            "SUB label at (5.530, 0.280) um: ptap ring does not hold 1 of 2 devices"]


# ------------------------------------------------------------------------------
# Shorts through the metal stack
# ------------------------------------------------------------------------------

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# Bottom straps of the placed GuardRing(nwell=True), NW from y 240 to 740 nm and SUB from 1250 nm
NW_STRAP_Y = 490
SUB_STRAP_Y = 1500


def stack(top, x, y, skip=()):
    """Cuts and pads from Metal1 up to the metal `top`, centred at one point."""
    shapes = []
    for level, via in enumerate(VIAS[:METALS.index(top)]):
        if via not in skip:
            shapes.append((f"{via}.drawing", (x - 95, y - 95, x + 95, y + 95)))
        if METALS[level + 1] != top:
            shapes.append((f"{METALS[level + 1]}.drawing", (x - 200, y - 200, x + 200, y + 200)))
    return shapes


def bar(top, x, lower, upper):
    return [(f"{top}.drawing", (x - 300, lower - 200, x + 300, upper + 200))]


@pytest.mark.parametrize("top", METALS[1:])
def test_bar_across_both_rings_is_a_short(draw_gds, top):
    shapes = (stack(top, 3300, NW_STRAP_Y) + stack(top, 3300, SUB_STRAP_Y)
              + bar(top, 3300, NW_STRAP_Y, SUB_STRAP_Y))
    path, _ = draw_gds(GuardRing(nwell=True), add=shapes)
    assert check_rings(path, "guard_ring", ["SUB", "NW"]) == ["SUB and NW: labels share one net"]


def test_bar_on_one_ring_or_missing_a_cut_is_no_short(draw_gds):
    single = stack("TopMetal2", 3300, SUB_STRAP_Y) + bar("TopMetal2", 3300, NW_STRAP_Y, SUB_STRAP_Y)
    path, _ = draw_gds(GuardRing(nwell=True), add=single)
    assert check_rings(path, "guard_ring", ["SUB", "NW"]) == []

    broken = (stack("Metal3", 3300, NW_STRAP_Y, skip=("Via2",)) + stack("Metal3", 3300, SUB_STRAP_Y)
              + bar("Metal3", 3300, NW_STRAP_Y, SUB_STRAP_Y))
    path, _ = draw_gds(GuardRing(nwell=True), add=broken)
    assert check_rings(path, "guard_ring", ["SUB", "NW"]) == []


# Conductor between the bottom straps, contacted from a Metal1 stub of each ring
STUBS = [("Metal1.drawing", (3000, 740, 3200, 1000)), ("Cont.drawing", (3020, 820, 3180, 980)),
         ("Metal1.drawing", (4000, 1000, 4200, 1250)), ("Cont.drawing", (4020, 1020, 4180, 1180))]
ISLAND = (2900, 800, 4300, 1200)


@pytest.mark.parametrize("island, problems", [
    ([("Activ.drawing", ISLAND), ("pSD.drawing", ISLAND)], ["SUB and NW: labels share one net"]),
    ([("GatPoly.drawing", ISLAND)], ["SUB and NW: labels share one net"]),
    ([("Activ.drawing", ISLAND), ("pSD.drawing", (3600, 800, 4300, 1200))], []),
])
def test_diffusion_and_poly_conduct_but_a_junction_does_not(draw_gds, island, problems):
    path, _ = draw_gds(GuardRing(nwell=True), add=STUBS + island)
    assert check_rings(path, "guard_ring", ["SUB", "NW"]) == problems


# ------------------------------------------------------------------------------
# Labels given twice
# ------------------------------------------------------------------------------


def relabel(path, texts):
    """Rewrite the Metal1 texts of guard_ring in the given order and read the order back."""
    import klayout.db as db

    from otter_tank.kit import Kit

    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("guard_ring")
    shapes = cell.shapes(layout.layer(*Kit().layer("Metal1.text")))
    shapes.clear()
    for text, x, y in texts:
        shapes.insert(db.Text(text, x, y))
    layout.write(str(path))

    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("guard_ring")
    index = layout.find_layer(*Kit().layer("Metal1.text"))
    return [(shape.text.string, shape.text.x, shape.text.y)
            for shape in cell.shapes(index).each() if shape.is_text()]


ISLAND_METAL = ("Metal1.drawing", (5000, 5000, 6000, 6000))


@pytest.mark.parametrize("stray, problems", [
    (("SUB", 9000, 490),
     ["SUB label at (9.000, 0.490) um: no ptap diffusion under the label",
      "SUB: labels lie on 2 separate nets",
      "SUB and NW: labels share one net"]),
    (("SUB", 5500, 5500),
     ["SUB label at (5.500, 5.500) um: Metal1 strap is not a closed ring",
      "SUB label at (5.500, 5.500) um: no ptap diffusion under the label",
      "SUB: labels lie on 2 separate nets"]),
    (("SUB", 9000, 1500), []),
])
def test_port_labelled_twice_is_judged_in_either_order(draw_gds, stray, problems):
    path, _ = draw_gds(GuardRing(nwell=True), add=[ISLAND_METAL])
    labels = [("SUB", 6750, 1500), ("NW", 6750, 490)]
    for order in (labels + [stray], [stray] + labels):
        assert relabel(path, order) == order
        assert check_rings(path, "guard_ring", ["SUB", "NW"]) == problems
