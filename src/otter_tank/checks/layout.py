# ==============================================================================
# layout.py         Spiral geometry against schematic, device guard rings
# ==============================================================================

import argparse
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from .rings import load

MOST_PAIRED = 8
SPIRAL_MODEL = "inductor2"
SPIRAL_FIELDS = ("w", "s", "turns", "dout")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                          re.IGNORECASE)

# Device layers as the kit's LVS deck derives them
#   HBT       TRANS, the npn marker (BJT derivations, npn_mk)
#   MOS       GatPoly over Activ, less res_mk (general derivations, tgate)
#   resistor  PolyRes or RES, the rppd, rhigh and rsil markers (general derivations, res_mk)
#   MIM       MIM, the cmim dielectric (general derivations, mim_drw)
HBT_LAYERS = ("TRANS.drawing",)
GATE_LAYERS = ("GatPoly.drawing", "GatPoly.filler")
ACTIVE_LAYERS = ("Activ.drawing", "Activ.filler")
RESISTOR_LAYERS = ("PolyRes.drawing", "RES.drawing")
MIM_LAYERS = ("MIM.drawing",)


def um(value):
    return f"{value:.3f}"


def place(x, y):
    return f"({x:.3f}, {y:.3f}) um"


def regions(layout, cell, kit, names):
    import klayout.db as db

    region = db.Region()
    for name in names:
        index = layout.find_layer(*kit.layer(name))
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Instance:
    name: str
    width: float
    spacing: float
    turns: float
    outer: float


def spice_number(text):
    """A SPICE number such as 8u, 8e-6 or 1meg, as a float."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice_lines(path):
    """Logical lines of a deck with their first line number, continuations joined."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such schematic") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: unreadable schematic: {error}") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def read_schematic(path, cell_name):
    """Every inductor2 instance under .subckt cell_name, nested subcircuits expanded."""
    bodies = {}
    current = None
    for number, line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"{path}:{number}: .subckt without a name")
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            bodies[current].append((number, words))
    if cell_name.lower() not in bodies:
        raise ValueError(f"{path}: no .subckt {cell_name}")

    instances = []

    def expand(name, prefix, stack):
        if name in stack:
            raise ValueError(f"{path}: .subckt {name} instantiates itself")
        for number, words in bodies[name]:
            positional = [word for word in words if "=" not in word]
            model = positional[-1]
            if model.lower() == SPIRAL_MODEL:
                instances.append(spiral_instance(path, number, prefix + words[0], words))
            elif model.lower() in bodies:
                expand(model.lower(), f"{prefix}{words[0]}.", stack + (name,))

    expand(cell_name.lower(), "", ())
    return instances


def spiral_instance(path, number, name, words):
    values = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = value
    numbers = {}
    for key in SPIRAL_FIELDS:
        if key not in values:
            raise ValueError(f"{path}:{number}: {name} has no {key}=")
        try:
            numbers[key] = spice_number(values[key])
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} {key}={values[key]} is not a number") from None
    return Instance(name, width=numbers["w"] * 1e6, spacing=numbers["s"] * 1e6,
                    turns=numbers["turns"], outer=numbers["dout"] * 1e6)


# ------------------------------------------------------------------------------
# Spiral measurement
# ------------------------------------------------------------------------------


@dataclass
class Line:
    """TopMetal2 crossings of one centre line, in um along it."""

    axis: str
    at: float
    centre: float
    crossings: list
    problems: list = field(default_factory=list)

    def point(self, along):
        return place(along, self.at) if self.axis == "horizontal" else place(self.at, along)

    def gaps(self):
        """Spacings as (gap, middle), the inner opening left out."""
        spacings = []
        for (_, left), (right, _) in zip(self.crossings, self.crossings[1:]):
            if not left < self.centre < right:
                spacings.append((right - left, (left + right) / 2))
        return spacings

    @property
    def span(self):
        return self.crossings[-1][1] - self.crossings[0][0]


@dataclass
class Measured:
    x: float
    y: float
    lines: list

    @property
    def where(self):
        return place(self.x, self.y)

    @property
    def problems(self):
        return [problem for line in self.lines for problem in line.problems]

    @property
    def crossing_count(self):
        return sum(len(line.crossings) for line in self.lines)


def measure_line(metal, box, axis, dbu):
    import klayout.db as db

    centre_x, centre_y = (box.left + box.right) // 2, (box.bottom + box.top) // 2
    if axis == "horizontal":
        probe = db.Edge(box.left, centre_y, box.right, centre_y)
        at, centre = centre_y * dbu, centre_x * dbu
    else:
        probe = db.Edge(centre_x, box.bottom, centre_x, box.top)
        at, centre = centre_x * dbu, centre_y * dbu

    crossings = []
    for edge in (db.Edges(probe) & metal).merged().each():
        ends = (edge.p1.x, edge.p2.x) if axis == "horizontal" else (edge.p1.y, edge.p2.y)
        crossings.append((min(ends) * dbu, max(ends) * dbu))
    crossings.sort()
    line = Line(axis, at, centre, crossings)

    # The inner opening must hold the centre, with windings on both sides of it
    if any(low <= centre <= high for low, high in crossings):
        line.problems.append(
            f"TopMetal2 covers the centre along the {axis} line at {line.point(centre)}")
    elif not crossings or not crossings[0][1] < centre < crossings[-1][0]:
        line.problems.append(f"no TopMetal2 on both sides of the centre along the {axis} "
                             f"line at {line.point(centre)}")
    return line


def measure_spirals(gds, cell_name, kit_name="ihp-sg13g2"):
    """TopMetal2 crossings of the centre lines of every IND.drawing polygon."""
    import klayout.db as db

    kit = Kit(kit_name)
    layout, cell = load(gds, cell_name)
    markers = regions(layout, cell, kit, ("IND.drawing",))
    metal = regions(layout, cell, kit, ("TopMetal2.drawing",))
    spirals = []
    for polygon in markers.each():
        box = polygon.bbox()
        clipped = metal & db.Region(box)
        lines = [measure_line(clipped, box, axis, layout.dbu)
                 for axis in ("horizontal", "vertical")]
        centre = box.center()
        spirals.append(Measured(centre.x * layout.dbu, centre.y * layout.dbu, lines))
    spirals.sort(key=lambda spiral: (spiral.x, spiral.y))
    return spirals


def differences(spiral, instance):
    """Quarter turns apart, and (difference, text, schematic value) of each length."""
    quarters = abs(spiral.crossing_count - 4 * instance.turns)
    if spiral.problems:
        return quarters, []
    found = []
    for line in spiral.lines:
        for low, high in line.crossings:
            found.append((abs(high - low - instance.width),
                          f"width {um(high - low)} um at {line.point((low + high) / 2)}",
                          instance.width))
        for gap, middle in line.gaps():
            found.append((abs(gap - instance.spacing),
                          f"spacing {um(gap)} um at {line.point(middle)}", instance.spacing))
        found.append((abs(line.span - instance.outer),
                      f"outer size {um(line.span)} um along the {line.axis} line at "
                      f"{line.point(line.centre)}", instance.outer))
    return quarters, found


def cost(spiral, instance):
    if spiral.problems:
        return (float("inf"), 0.0)
    quarters, found = differences(spiral, instance)
    return (quarters, max((difference for difference, _, _ in found), default=0.0))


def best_pairing(spirals, instances):
    costs = [[cost(spiral, instance) for instance in instances] for spiral in spirals]
    best = None
    for order in itertools.permutations(range(len(instances))):
        worst = max((costs[i][j] for i, j in enumerate(order)), default=(0, 0.0))
        if best is None or worst < best[0]:
            best = (worst, order)
    return best[1]


def check_spirals(gds, cell_name, schematic, kit_name="ihp-sg13g2"):
    """Problems between the drawn spirals and the inductor2 instances; empty passes."""
    grid = Kit(kit_name).grid
    spirals = measure_spirals(gds, cell_name, kit_name)
    instances = read_schematic(schematic, cell_name)

    if len(spirals) != len(instances):
        problems = [f"{len(spirals)} spirals drawn (IND.drawing), {len(instances)} "
                    f"{SPIRAL_MODEL} instances in the schematic"]
        if not instances:
            problems += [f"spiral at {spiral.where} has no {SPIRAL_MODEL} instance"
                         for spiral in spirals]
        if not spirals:
            problems += [f"{instance.name} has no spiral drawn" for instance in instances]
        return problems
    if len(spirals) > MOST_PAIRED:
        return [f"{len(spirals)} spirals, more than the {MOST_PAIRED} that the check pairs"]

    problems = []
    for spiral, index in zip(spirals, best_pairing(spirals, instances)):
        instance = instances[index]
        if spiral.problems:
            problems += [f"{instance.name}: spiral at {spiral.where}: {problem}"
                         for problem in spiral.problems]
            continue
        quarters, found = differences(spiral, instance)
        if quarters > 1e-9:
            problems.append(f"{instance.name}: {spiral.crossing_count / 4:g} turns drawn at "
                            f"{spiral.where}, {instance.turns:g} in the schematic")
        difference, text, expected = max(found, key=lambda item: item[0])
        if difference > grid + 1e-9:
            problems.append(f"{instance.name}: {text}, {um(expected)} um in the schematic, "
                            f"{um(difference)} um off (limit {um(grid)} um)")
    return problems


# ------------------------------------------------------------------------------
# Guard rings around devices
# ------------------------------------------------------------------------------


def devices(layout, cell, kit):
    """(kind, polygon) of every HBT, MOS gate, resistor body and MIM plate."""
    resistors = regions(layout, cell, kit, RESISTOR_LAYERS)
    gates = (regions(layout, cell, kit, GATE_LAYERS)
             & regions(layout, cell, kit, ACTIVE_LAYERS)) - resistors
    found = []
    for kind, region in (("HBT", regions(layout, cell, kit, HBT_LAYERS)),
                         ("MOS gate", gates), ("resistor", resistors),
                         ("MIM", regions(layout, cell, kit, MIM_LAYERS))):
        found += [(kind, polygon) for polygon in region.each()]
    return found


def enclosed(inner, outer):
    import klayout.db as db

    return (db.Region(inner) - db.Region(outer)).is_empty()


def closed_rings(layout, cell, kit):
    """(hole, hull of its strap) of every ptap ring tied to a closed Metal1 strap."""
    import klayout.db as db

    def layer(name):
        return regions(layout, cell, kit, (name,))

    ptap = (layer("Activ.drawing") & layer("pSD.drawing")) - layer("NWell.drawing")
    contacts = layer("Cont.drawing")
    straps = [strap for strap in layer("Metal1.drawing").each() if strap.holes() > 0]

    rings = []
    for tap in ptap.each():
        for strap in straps:
            if (contacts & db.Region(tap) & db.Region(strap)).is_empty():
                continue
            hull = db.Polygon(list(strap.each_point_hull()))
            for index in range(tap.holes()):
                rings.append((db.Polygon(list(tap.each_point_hole(index))), hull))
    return rings


def check_guarded(gds, cell_name, kit_name="ihp-sg13g2"):
    """Devices outside every closed ptap guard ring; an empty list passes."""
    kit = Kit(kit_name)
    layout, cell = load(gds, cell_name)
    rings = closed_rings(layout, cell, kit)
    problems = []
    for kind, polygon in devices(layout, cell, kit):
        if any(enclosed(polygon, hole) and enclosed(polygon, hull) for hole, hull in rings):
            continue
        box = polygon.bbox()
        centre = box.center()
        problems.append(f"{kind} at {place(centre.x * layout.dbu, centre.y * layout.dbu)} "
                        f"has no closed ptap guard ring around it")
    return problems


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def report(gds, cell_name, schematic):
    problems = []
    for check, args in ((check_spirals, (gds, cell_name, schematic)),
                        (check_guarded, (gds, cell_name))):
        try:
            problems += check(*args)
        except ValueError as error:
            problems.append(str(error))

    # Both checks read the same GDS, so an unreadable one is reported once
    problems = list(dict.fromkeys(problems))
    for problem in problems:
        print(f"layout {cell_name}: {problem}")
    count = f"{len(problems)} problem{'s' if len(problems) > 1 else ''}"
    print(f"layout {cell_name}: {'FAIL, ' + count if problems else 'PASS'}")
    return not problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spiral geometry and guard ring check")
    parser.add_argument("inputs", nargs="+",
                        help="GDS CELL SCHEMATIC, or with --built GDS_DIR SPICE_DIR")
    parser.add_argument("--built", action="store_true",
                        help="check every signed-off cell, {name}.gds against {name}.spice")
    args = parser.parse_args(argv)

    if args.built:
        if len(args.inputs) != 2:
            parser.error("--built takes a GDS folder and a SPICE folder")
        from ..cells import CELLS
        gds_dir, spice_dir = (Path(path) for path in args.inputs)
        results = [report(gds_dir / f"{primitive.name}.gds", primitive.name,
                          spice_dir / f"{primitive.name}.spice") for primitive in CELLS]
        return 0 if all(results) else 1
    if len(args.inputs) != 3:
        parser.error("a GDS, a cell and a schematic are needed without --built")
    return 0 if report(*args.inputs) else 1


if __name__ == "__main__":
    sys.exit(main())
