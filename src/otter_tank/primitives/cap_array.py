# ==============================================================================
# cap_array.py      Common-centroid cap_cmim array with a dummy ring
# ==============================================================================

import math
from dataclasses import dataclass

from ..geometry import Device, Plan, Rect, cut_array
from ..kit import Kit, nm
from .base import Primitive, check_count, check_grid, check_number
from .guard_ring import GuardRing

# ------------------------------------------------------------------------------
# cmim PCell outline
# ------------------------------------------------------------------------------

# The kit's cmim PCell places its Vmim cuts 0.84 um apart, a constant of the
# PCell code rather than a rule, and draws its TopMetal1 plate TV1.d around them
VMIM_SPACE = 840

# Design limits of this primitive, not kit rules
LEAST_CAPACITORS = 2
MOST_CAPACITORS = 4
MOST_UNITS = 16
MOST_COLUMNS = 4
LARGEST_UNIT = 10.0

# Layout constants in nm
TRACK_WIDTH = 2000
BUS_WIDTH = 2000
BUS_PITCH = 4000
BUS_GAP = 2000
RING_MARGIN = 1000
RING_WIDTH = 1.0
STRAP_WIDTH = 2000
TAB_CLEARANCE = 200



def unit_capacitance(kit, side_um):
    """Capacitance in F of one square cmim unit, area and perimeter terms."""
    side = side_um * 1e-6
    return (kit.quantity("cmim_caspec") * side * side
            + kit.quantity("cmim_cpspec") * 4 * side)


def vmim_columns(kit, side_um):
    """Vmim cuts along one side of the PCell's plate, as the PCell counts them."""
    size = kit.rule("TV1_a")
    pitch = size + VMIM_SPACE / 1000
    return math.floor((side_um - 2 * kit.rule("Mim_d") + VMIM_SPACE / 1000) / pitch + 1e-6)


def top_plate_width(kit, side_um):
    """Width in um of the TopMetal1 plate that the PCell draws over its Vmim cuts."""
    count = vmim_columns(kit, side_um)
    return count * kit.rule("TV1_a") + (count - 1) * VMIM_SPACE / 1000 + 2 * kit.rule("TV1_d")


def least_unit(kit):
    """Smallest unit whose TopMetal1 plate holds a TopVia2 and meets TM1.a."""
    needed = max(kit.rule("TM1_a"), kit.rule("TV2_a") + 2 * kit.rule("TV2_c"))
    pitch = kit.rule("TV1_a") + VMIM_SPACE / 1000
    count = math.ceil((needed - 2 * kit.rule("TV1_d") + VMIM_SPACE / 1000) / pitch - 1e-6)
    return round(count * pitch - VMIM_SPACE / 1000 + 2 * kit.rule("Mim_d"), 6)


@dataclass(frozen=True)
class CapArray(Primitive):
    """Square cap_cmim units of side `unit` um, shared out among named capacitors.

    Each row holds `columns` units of one capacitor. Rows are mirrored about the
    horizontal centre line, and a ring of dummy units surrounds the active rows.
    """

    capacitors: tuple = (("c1p", 4), ("c2p", 6), ("c1n", 4), ("c2n", 6))
    unit: float = 2.92
    columns: int = 1
    name: str = "cap_array"
    kit: str = "ihp-sg13g2"

    sequences = ("capacitors",)

    # ------------------------------------------------------------------------
    # Limits
    # ------------------------------------------------------------------------

    def validate(self, kit):
        self.validate_capacitors()
        self.validate_unit(kit)
        self.validate_columns()

    def validate_capacitors(self):
        if not isinstance(self.capacitors, tuple):
            raise ValueError(
                f"capacitors: (name, units) pairs expected, got {self.capacitors!r}")
        if not LEAST_CAPACITORS <= len(self.capacitors) <= MOST_CAPACITORS:
            raise ValueError(
                f"capacitors: {len(self.capacitors)} given, {LEAST_CAPACITORS} to "
                f"{MOST_CAPACITORS} allowed (a design limit)")
        seen = set()
        for entry in self.capacitors:
            if not isinstance(entry, tuple) or len(entry) != 2:
                raise ValueError(f"capacitors: a (name, units) pair expected, got {entry!r}")
            label, count = entry
            if (not isinstance(label, str) or not label.isascii() or not label.isidentifier()
                    or label.startswith("_")):
                raise ValueError(
                    f"capacitors: name {label!r} is not an identifier of letters, digits and _")
            if label.upper() in seen:
                raise ValueError(
                    f"capacitors: name {label!r} given twice (SPICE ignores case)")
            seen.add(label.upper())
            check_count(f"capacitors: {label} units", count, 1, MOST_UNITS, "a design limit")

    def validate_unit(self, kit):
        check_number("unit", self.unit)
        check_grid("unit", self.unit, kit.grid)
        side = self.unit
        capacitance = unit_capacitance(kit, side)
        least_c = kit.quantity("cmim_minC")
        most_c = kit.quantity("cmim_maxC")
        least_side = max(kit.rule("cmim_minLW"), kit.rule("Mim_a"))
        most_side = kit.rule("cmim_maxLW")

        # Each limit is tested where it is the first to bind
        if capacitance < least_c:
            raise ValueError(
                f"unit: {side} um gives {capacitance * 1e15:.3f} fF, under cmim_minC "
                f"{least_c * 1e15:g} fF")
        if side > most_side:
            raise ValueError(f"unit: {side} um over cmim_maxLW {most_side:g} um")
        if side < least_side - 1e-9:
            raise ValueError(
                f"unit: {side} um under {least_side:g} um (cmim_minLW and Mim_a)")
        if side * side < kit.rule("Mim_f") - 1e-9:
            raise ValueError(
                f"unit: {side} um square is {side * side:.4f} um2, under the "
                f"{kit.rule('Mim_f'):g} um2 of Mim_f")
        if side * side > kit.rule("Mim_g") + 1e-9:
            raise ValueError(
                f"unit: {side} um square is {side * side:.1f} um2, over the "
                f"{kit.rule('Mim_g'):g} um2 of Mim_g")
        if capacitance > most_c:
            raise ValueError(
                f"unit: {side} um gives {capacitance * 1e12:.4f} pF, over cmim_maxC "
                f"{most_c * 1e12:g} pF")

        smallest = least_unit(kit)
        if not smallest - 1e-9 <= side <= LARGEST_UNIT + 1e-9:
            raise ValueError(
                f"unit: {side} um outside {smallest:g} to {LARGEST_UNIT:g} um (design "
                f"limits: the PCell's top plate must hold a TopVia2 within TV2.c, and "
                f"the largest unit)")

    def validate_columns(self):
        check_count("columns", self.columns, 1, MOST_COLUMNS, "a design limit")
        for label, count in self.capacitors:
            if count % self.columns:
                raise ValueError(
                    f"capacitors: {label} has {count} units, which do not fill whole rows "
                    f"of {self.columns} columns")
        odd = [label for label, count in self.capacitors if (count // self.columns) % 2]
        if len(odd) > 1:
            raise ValueError(
                f"capacitors: {' and '.join(odd)} each fill an odd number of rows of "
                f"{self.columns} columns; rows are mirrored about the centre line, so only "
                f"one capacitor can take the centre row and stay common-centroid")

    # ------------------------------------------------------------------------
    # Assignment
    # ------------------------------------------------------------------------

    @property
    def ports(self):
        names = []
        for label, _ in self.capacitors:
            names += [f"{label.upper()}_TOP", f"{label.upper()}_BOT"]
        return tuple(names) + ("SUB",)

    def sides(self):
        """Each capacitor's side for its buses, in the order from outermost in."""
        labels = [label for label, _ in self.capacitors]
        half = (len(labels) + 1) // 2
        left, right = labels[:half], labels[half:]
        odd = self.odd_capacitor()
        for side in (left, right):
            if odd in side:
                side.remove(odd)
                side.append(odd)
        return left, right

    def odd_capacitor(self):
        for label, count in self.capacitors:
            if (count // self.columns) % 2:
                return label
        return None

    def rows(self):
        """Capacitor of each active row, top row first.

        The upper half takes the capacitors of both sides at one depth, their rows
        alternating, then those of the next depth, and the lower half mirrors it.
        On each side the rows of one capacitor then lie wholly inside those of the
        one before it, and every row of one side sits between rows of the other.
        """
        left, right = self.sides()
        rows = {label: count // self.columns for label, count in self.capacitors}
        upper = []
        for depth in range(max(len(left), len(right))):
            runs = [[side[depth]] * (rows[side[depth]] // 2)
                    for side in (left, right) if depth < len(side)]
            while any(runs):
                upper += [run.pop() for run in runs if run]
        odd = self.odd_capacitor()
        return tuple(upper + ([odd] if odd else []) + upper[::-1])

    @property
    def pitch(self):
        """Unit pitch in nm, the same across and down."""
        kit = Kit(self.kit)
        side = nm(self.unit)
        plate = side + 2 * nm(kit.rule("Mim_c"))
        wide = plate > nm(kit.rule("Mn_f_w"))
        metal5_space = nm(kit.rule("Mn_f") if wide else kit.rule("Mn_e"))
        needs = (plate + metal5_space,
                 TRACK_WIDTH + nm(kit.rule("TM2_b")),
                 nm(top_plate_width(kit, self.unit) + kit.rule("TM1_b")),
                 side + nm(kit.rule("Mim_b")))
        grid = nm(kit.grid)
        return -(-max(needs) // grid) * grid

    def positions(self):
        """MIM lower-left corner of every unit in nm, keyed by capacitor; dummies under None."""
        rows = self.rows()
        pitch = self.pitch
        positions = {}
        for row in range(len(rows) + 2):
            for column in range(self.columns + 2):
                active = 0 < row <= len(rows) and 0 < column <= self.columns
                label = rows[row - 1] if active else None
                y = (len(rows) + 1 - row) * pitch
                positions.setdefault(label, []).append((column * pitch, y))
        return positions

    def centroids(self):
        """Centre of each capacitor's units relative to the array's centre, in nm."""
        side = nm(self.unit)
        pitch = self.pitch
        centre_x = (self.columns + 1) * pitch / 2 + side / 2
        centre_y = (len(self.rows()) + 1) * pitch / 2 + side / 2
        centroids = {}
        for label, corners in self.positions().items():
            if label is None:
                continue
            x = sum(x for x, _ in corners) / len(corners) + side / 2
            y = sum(y for _, y in corners) / len(corners) + side / 2
            centroids[label] = (x - centre_x, y - centre_y)
        return centroids

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def plan(self):
        kit = Kit(self.kit)
        plan = Plan()
        side = nm(self.unit)
        margin = nm(kit.rule("Mim_c"))
        grid = nm(kit.grid)
        half = side // 2 // grid * grid
        pitch = self.pitch
        rows = self.rows()
        params = (("w", f"{self.unit:g}u"), ("l", f"{self.unit:g}u"))
        positions = self.positions()

        # Units
        for label, corners in positions.items():
            for x, y in corners:
                extent = Rect(x - margin, y - margin, x + side + margin, y + side + margin)
                plan.devices.append(Device("cmim", params, x, y, extent))

        # Dummy ties and the dummy ring on Metal5
        last_row = len(rows) + 1
        for x, y in positions[None]:
            row = last_row - y // pitch
            column = x // pitch
            if row == 0:
                direction = "north"
            elif row == last_row:
                direction = "south"
            else:
                direction = "west" if column == 0 else "east"
            self.tie_dummy(plan, kit, x, y, direction)
        dummies = set(positions[None])
        for x, y in positions[None]:
            if (x + pitch, y) in dummies:
                plan.add("Metal5.drawing", Rect(x + side + margin, y - margin,
                                                x + pitch - margin, y + side + margin))
            if (x, y + pitch) in dummies:
                plan.add("Metal5.drawing", Rect(x - margin, y + side + margin,
                                                x + side + margin, y + pitch - margin))

        # Row vias and tracks
        left, right = self.sides()
        first_x, last_x = pitch, self.columns * pitch
        via = nm(kit.rule("TV2_a")) // 2
        spans = {}
        for index, label in enumerate(rows):
            y = (last_row - 1 - index) * pitch
            centre_y = y + half
            track = (centre_y - TRACK_WIDTH // 2, centre_y + TRACK_WIDTH // 2)
            for column in range(1, self.columns + 1):
                x = column * pitch
                centre_x = x + half
                plan.add("TopVia2.drawing", Rect(centre_x - via, centre_y - via,
                                                 centre_x + via, centre_y + via))
                landing = Rect(x, track[0], x + side, track[1])
                for cut in cuts(kit, landing, "Vn_a", "Vn_b1", "Vn_c1"):
                    plan.add("Via4.drawing", cut)
            spans.setdefault(label, []).append(track)
            top_reach = (first_x + half - TRACK_WIDTH // 2, last_x + half + TRACK_WIDTH // 2)
            bottom_reach = (first_x, last_x + side)
            bus = self.bus_edges(label, left, right, margin)
            outer = bus["TopMetal2"]
            inner = bus["Metal4"]
            if label in left:
                plan.add("TopMetal2.drawing", Rect(outer[0], track[0], top_reach[1], track[1]))
                plan.add("Metal4.drawing", Rect(inner[0], track[0], bottom_reach[1], track[1]))
            else:
                plan.add("TopMetal2.drawing", Rect(top_reach[0], track[0], outer[1], track[1]))
                plan.add("Metal4.drawing", Rect(bottom_reach[0], track[0], inner[1], track[1]))

        # Side buses, which are the capacitors' pins
        for label, _ in self.capacitors:
            low = min(y0 for y0, _ in spans[label])
            high = max(y1 for _, y1 in spans[label])
            edges = self.bus_edges(label, left, right, margin)
            for layer, suffix in (("TopMetal2", "TOP"), ("Metal4", "BOT")):
                x0, x1 = edges[layer]
                bus = Rect(x0, low, x1, high)
                port = f"{label.upper()}_{suffix}"
                plan.add(f"{layer}.drawing", bus)
                plan.pin(port, layer, bus)
                plan.label(f"{layer}.text", port, (x0 + x1) // 2 // grid * grid,
                           (low + high) // 2 // grid * grid)

        # Guard ring, with the dummy ring strapped down to it
        inner_box = plan.extent().grown(RING_MARGIN)
        ring = GuardRing(box=inner_box.um(), width=RING_WIDTH, name=f"{self.name}_ring",
                         kit=self.kit)
        ring_plan = ring.plan()
        plan.merge(ring_plan)
        width = nm(RING_WIDTH)
        for x, y in positions[None]:
            row = last_row - y // pitch
            if row not in (0, last_row):
                continue
            centre_x = x + half
            if row == 0:
                strap = Rect(centre_x - STRAP_WIDTH // 2, y + side,
                             centre_x + STRAP_WIDTH // 2, inner_box.y1 + width)
                landing = Rect(strap.x0, inner_box.y1, strap.x1, inner_box.y1 + width)
            else:
                strap = Rect(centre_x - STRAP_WIDTH // 2, inner_box.y0 - width,
                             centre_x + STRAP_WIDTH // 2, y)
                landing = Rect(strap.x0, inner_box.y0 - width, strap.x1, inner_box.y0)
            plan.add("Metal5.drawing", strap)
            self.via_stack(plan, kit, landing)

        plan.boundary = ring_plan.boundary
        return plan

    def bus_edges(self, label, left, right, margin):
        """x range in nm of a capacitor's TopMetal2 and Metal4 buses.

        Metal4 buses sit nearest the array and TopMetal2 buses beyond them, the
        innermost capacitor's bus nearest in each group.
        """
        side = left if label in left else right
        depth = side.index(label)
        count = len(side)
        places = {"Metal4": count - 1 - depth, "TopMetal2": 2 * count - 1 - depth}
        edges = {}
        if side is left:
            start = -margin - BUS_GAP
            for layer, place in places.items():
                x1 = start - place * BUS_PITCH
                edges[layer] = (x1 - BUS_WIDTH, x1)
        else:
            start = (self.columns + 1) * self.pitch + nm(self.unit) + margin + BUS_GAP
            for layer, place in places.items():
                x0 = start + place * BUS_PITCH
                edges[layer] = (x0, x0 + BUS_WIDTH)
        return edges

    def tie_dummy(self, plan, kit, x, y, direction):
        """Top plate to bottom plate through a TopMetal1 tab and a TopVia1 beyond the MIM.

        The TopVia1 must stay off the MIM, where it would land on the dielectric.
        """
        side = nm(self.unit)
        grid = nm(kit.grid)
        half = side // 2 // grid * grid
        via = nm(kit.rule("TV1_a"))
        top_enclosure = nm(kit.rule("TV1_d"))
        bottom_enclosure = nm(kit.rule("TV1_c"))
        tab = max(nm(kit.rule("TM1_a")), via + 2 * top_enclosure) // 2
        reach = TAB_CLEARANCE + via + top_enclosure
        landing = TAB_CLEARANCE + via + bottom_enclosure
        across = via // 2 + bottom_enclosure

        # Drawn for a tab to the west, then turned about the unit's centre
        shapes = [("TopMetal1.drawing", (-reach, half - tab, half, half + tab)),
                  ("TopVia1.drawing", (-TAB_CLEARANCE - via, half - via // 2,
                                       -TAB_CLEARANCE, half + via // 2)),
                  ("Metal5.drawing", (-landing, half - across, 0, half + across))]
        for layer, (x0, y0, x1, y1) in shapes:
            plan.add(layer, turned(x0, y0, x1, y1, side, direction).moved(x, y))

    def via_stack(self, plan, kit, area):
        """Metal5 down to Metal1 over area, a cut array on every via layer."""
        for lower, via, size, space, enclosure in (
                ("Metal1", "Via1", "V1_a", "V1_b1", "V1_c1"),
                ("Metal2", "Via2", "Vn_a", "Vn_b1", "Vn_c1"),
                ("Metal3", "Via3", "Vn_a", "Vn_b1", "Vn_c1"),
                ("Metal4", "Via4", "Vn_a", "Vn_b1", "Vn_c1")):
            if lower != "Metal1":
                plan.add(f"{lower}.drawing", area)
            for cut in cuts(kit, area, size, space, enclosure):
                plan.add(f"{via}.drawing", cut)

    def spice(self):
        dummies = len(self.positions()[None])
        lines = [f"* {self.name}: cap_cmim units {self.unit:g} um square, one instance a unit, "
                 f"{dummies} shorted dummies left out",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for label, count in self.capacitors:
            for index in range(1, count + 1):
                lines.append(f"X{label.upper()}_{index} {label.upper()}_TOP {label.upper()}_BOT "
                             f"cap_cmim w={self.unit:g}u l={self.unit:g}u")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def cuts(kit, area, size, space, enclosure):
    """A cut array centred in area, which is first cut to whole pairs of grid steps.

    cut_array centres the cuts by halving the spare width, which would put them
    half a grid step off wherever that width is an odd number of steps.
    """
    step = 2 * nm(kit.grid)
    trimmed = Rect(area.x0, area.y0, area.x0 + area.width // step * step,
                   area.y0 + area.height // step * step)
    return cut_array(trimmed, nm(kit.rule(size)), nm(kit.rule(space)), nm(kit.rule(enclosure)))


def turned(x0, y0, x1, y1, side, direction):
    """A rectangle drawn west of a side x side unit, turned to face `direction`."""
    if direction == "west":
        return Rect(x0, y0, x1, y1)
    if direction == "east":
        return Rect(side - x1, y0, side - x0, y1)
    if direction == "south":
        return Rect(y0, x0, y1, x1)
    if direction == "north":
        return Rect(y0, side - x1, y1, side - x0)
    raise ValueError(f"no direction {direction!r}")
