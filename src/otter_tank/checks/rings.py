# ==============================================================================
# rings.py          Closed, labelled and separate guard rings in a GDS
# ==============================================================================

import argparse
import sys
from pathlib import Path

from ..kit import Kit

TAPS = {"SUB": "ptap", "NW": "ntap"}


def load(gds, cell_name):
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise ValueError(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{gds}: unreadable GDS: {error}") from None
    if not layout.has_cell(cell_name):
        raise ValueError(f"{gds}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


def check_rings(gds, cell_name, ports, kit_name="ihp-sg13g2"):
    """Problems found with the rings labelled `ports`; an empty list passes."""
    import klayout.db as db

    kit = Kit(kit_name)
    layout, cell = load(gds, cell_name)

    def region(name):
        index = layout.find_layer(*kit.layer(name))
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ = region("Activ.drawing")
    nwell = region("NWell.drawing")
    taps = {"ptap": (activ & region("pSD.drawing")) - nwell,
            "ntap": (activ & nwell) - region("pSD.drawing")}
    contacts = region("Cont.drawing")
    metal = region("Metal1.drawing")

    labels = {}
    index = layout.find_layer(*kit.layer("Metal1.text"))
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * db.Point(shape.text.x, shape.text.y)
                labels.setdefault(shape.text.string, []).append(point)
            shapes.next()

    problems = []
    rings = {}
    for port in ports:
        if port not in TAPS:
            raise ValueError(f"port {port}: no tap kind known (known: {', '.join(TAPS)})")
        if port not in labels:
            problems.append(f"{port}: no Metal1 label")
            continue
        point = labels[port][0]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        strap = metal.interacting(probe)
        if strap.is_empty():
            problems.append(f"{port}: label at {point} is not on Metal1")
            continue
        rings[port] = strap
        if not any(polygon.holes() > 0 for polygon in strap.each()):
            problems.append(f"{port}: Metal1 strap is not a closed ring")

        tap = taps[TAPS[port]].interacting(strap)
        if not any(polygon.holes() > 0 for polygon in tap.each()):
            problems.append(f"{port}: {TAPS[port]} diffusion under the strap is not a closed ring")
        tied = (contacts & tap & strap).count()
        if tied == 0:
            problems.append(f"{port}: no contact ties the strap to its {TAPS[port]}")

    named = list(rings)
    for first in range(len(named)):
        for second in range(first + 1, len(named)):
            if not rings[named[first]].interacting(rings[named[second]]).is_empty():
                problems.append(f"{named[first]} and {named[second]}: rings are shorted")
    return problems


def ring_ports(primitive):
    """Ports of a primitive that are guard rings."""
    return [port for port in primitive.ports if port in TAPS]


def report(gds, cell_name, ports):
    try:
        problems = check_rings(gds, cell_name, ports)
    except ValueError as error:
        print(f"rings {cell_name}: FAIL {error}")
        return False
    for problem in problems:
        print(f"rings {cell_name}: {problem}")
    print(f"rings {cell_name}: {'FAIL' if problems else 'PASS'} ({' '.join(ports)})")
    return not problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard ring check of built cells")
    parser.add_argument("gds", help="a GDS file, or with --built the folder of every cell")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("ports", nargs="*")
    parser.add_argument("--built", action="store_true",
                        help="check every signed-off cell in the folder gds")
    args = parser.parse_args(argv)

    if args.built:
        from ..cells import CELLS
        results = [report(Path(args.gds) / f"{primitive.name}.gds", primitive.name,
                          ring_ports(primitive)) for primitive in CELLS]
        return 0 if all(results) else 1
    if not args.cell or not args.ports:
        parser.error("a cell and its ring ports are needed without --built")
    return 0 if report(args.gds, args.cell, args.ports) else 1


if __name__ == "__main__":
    sys.exit(main())
