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
    ("width", 10000.005, "maxLW"),
    ("width", 0.502, "grid"),
    ("width", -0.5, "0.30"),
    ("nwell_width", 0.295, "0.30"),
    ("nwell_width", 10000.005, "maxLW"),
    ("nwell", 1, "True or False"),
    ("name", "guard ring", "cell name"),
    ("kit", "nokit", "nokit"),
])
def test_just_past_each_limit_raises(field, value, message):
    with pytest.raises(ValueError, match=message) as error:
        GuardRing(**{field: value})
    assert field in str(error.value) or field == "kit"


def test_smallest_box_and_width_are_accepted():
    GuardRing(box=(0.0, 0.0, 0.37, 0.37), width=0.3, nwell=True, nwell_width=0.3)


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
    assert check_rings(path, "guard_ring", ["SUB", "NW"]) == ["SUB and NW: rings are shorted"]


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
