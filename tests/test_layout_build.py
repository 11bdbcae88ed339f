# ==============================================================================
# test_layout_build.py  Every cell drawn with the kit's PCells in KLayout
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from otter_tank.cells import CELLS
from otter_tank.checks.rings import check_rings, main, ring_ports
from otter_tank.kit import Kit

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH, so no cell can be drawn"
    environment = dict(os.environ,
                       KLAYOUT_PATH=str(Kit().path / "libs.tech" / "klayout"))
    result = subprocess.run(
        [klayout, "-zz", "-rd", f"root={ROOT}", "-rd", f"out={out}",
         "-r", str(ROOT / "scripts" / "build_gds.py")],
        capture_output=True, text=True, env=environment, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


@pytest.mark.parametrize("primitive", CELLS, ids=lambda primitive: primitive.name)
def test_every_port_is_labelled_on_its_pin_metal(built, primitive):
    import klayout.db as db

    kit = Kit(primitive.kit)
    layout = db.Layout()
    layout.read(str(built / f"{primitive.name}.gds"))
    cell = layout.cell(primitive.name)
    plan = primitive.placed_plan()

    for port in primitive.ports:
        layer = plan.pins[port][0][0]
        index = layout.find_layer(*kit.layer(f"{layer}.text"))
        texts = [shape.text for shape in cell.shapes(index).each() if shape.is_text()]
        points = [db.Point(text.x, text.y) for text in texts if text.string == port]
        assert len(points) == 1, f"{port}: {len(points)} labels on {layer}"
        metal = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer(f"{layer}.drawing"))))
        assert not metal.interacting(db.Region(db.Box(points[0], points[0]).enlarged(1))).is_empty()


@pytest.mark.parametrize("primitive", CELLS, ids=lambda primitive: primitive.name)
def test_rings_are_closed_and_apart(built, primitive):
    assert check_rings(built / f"{primitive.name}.gds", primitive.name,
                       ring_ports(primitive)) == []


def test_every_built_cell_passes_and_a_missing_one_fails(built, tmp_path):
    assert main(["--built", str(built)]) == 0
    assert main(["--built", str(tmp_path)]) == 1


def test_cell_outline_matches_the_lef_size(built):
    import klayout.db as db

    for primitive in CELLS:
        layout = db.Layout()
        layout.read(str(built / f"{primitive.name}.gds"))
        box = layout.cell(primitive.name).bbox()
        boundary = primitive.placed_plan().boundary
        assert (box.left, box.bottom, box.right, box.top) == \
            (boundary.x0, boundary.y0, boundary.x1, boundary.y1)
