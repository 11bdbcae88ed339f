# ==============================================================================
# resistor_pair.py  Interdigitated rppd pair with dummies
# ==============================================================================

from dataclasses import dataclass

from ..geometry import Device, Plan, Rect
from ..kit import Kit, nm
from .base import Primitive, check_count, check_grid, check_number
from .guard_ring import GuardRing

# ------------------------------------------------------------------------------
# rppd PCell outline
# ------------------------------------------------------------------------------

# The kit's rppd PCell with b=0, origin at the lower left corner of its body,
# in nm. Its implant and blocks reach OUTLINE_X beyond the body's sides and
# OUTLINE_Y beyond its ends; each end has a Metal1 terminal TERMINAL_INSET in
# from the sides, from TERMINAL_Y[0] to TERMINAL_Y[1] beyond the body.
OUTLINE_X = 200
OUTLINE_Y = 610
TERMINAL_INSET = 20
TERMINAL_Y = (130, 430)

# Design limits of this primitive, not kit rules
MOST_SEGMENTS = 8
MOST_DUMMIES = 4
CONNECTIONS = ("parallel", "series")
RING_MARGIN = 0.5
PORT_ENDS = ("A1", "A2", "B1", "B2")


def spice_length(value_um):
    return f"{value_um:g}u"


def default_order(segments):
    if segments == 1:
        return "AB"
    return "ABBA" * (segments // 2)


@dataclass(frozen=True)
class ResistorPair(Primitive):
    """Two rppd resistors of `segments` segments each, interdigitated in one row.

    width and length are those of one segment in um. The segments of a
    resistor are joined in parallel or in series; order gives the row from
    left to right in the letters A and B, and "" takes ABBA repeated.
    """

    width: float = 1.0
    length: float = 3.9
    segments: int = 2
    dummies: int = 1
    connection: str = "parallel"
    order: str = ""
    name: str = "resistor_pair"
    kit: str = "ihp-sg13g2"

    ports = ("A1", "A2", "B1", "B2", "SUB")

    # ------------------------------------------------------------------------
    # Limits
    # ------------------------------------------------------------------------

    def validate(self, kit):
        least = max(kit.rule("rppd_minW"), kit.rule("Rppd_a"))
        most = kit.rule("rppd_maxW")
        check_number("width", self.width)
        check_grid("width", self.width, kit.grid)
        if not least - 1e-9 <= self.width <= most + 1e-9:
            raise ValueError(f"width: {self.width} um outside {least:g} to {most:g} um "
                             f"(rppd_minW, Rppd.a, rppd_maxW)")

        least = max(kit.rule("rppd_minL"), kit.rule("Rppd_e"))
        most = kit.rule("rppd_maxL")
        check_number("length", self.length)
        check_grid("length", self.length, kit.grid)
        if not least - 1e-9 <= self.length <= most + 1e-9:
            raise ValueError(f"length: {self.length} um outside {least:g} to {most:g} um "
                             f"(rppd_minL, Rppd.e, rppd_maxL)")

        check_count("segments", self.segments, 1, MOST_SEGMENTS, "a design limit")
        check_count("dummies", self.dummies, 0, MOST_DUMMIES, "a design limit")
        if self.segments > 1 and self.segments % 2:
            raise ValueError(
                f"segments: {self.segments} is odd, and an odd count per resistor has no "
                f"common-centroid order in one row (a design limit: 1 or an even count)")

        if not isinstance(self.connection, str) or self.connection not in CONNECTIONS:
            raise ValueError(f"connection: one of {', '.join(CONNECTIONS)} expected, "
                             f"got {self.connection!r}")

        if not isinstance(self.order, str):
            raise ValueError(f"order: a string of A and B expected, got {self.order!r}")
        order = self.row_order
        if set(order) - {"A", "B"} or order.count("A") != self.segments \
                or order.count("B") != self.segments:
            raise ValueError(f"order: {order!r} is not {self.segments} A and "
                             f"{self.segments} B")
        if self.segments > 1 and self.centroids(order)[0] != self.centroids(order)[1]:
            raise ValueError(f"order: {order!r} is not common-centroid, A sits at "
                             f"{self.centroids(order)[0]:g} and B at "
                             f"{self.centroids(order)[1]:g} segment pitches")

    @property
    def row_order(self):
        return self.order or default_order(self.segments)

    @staticmethod
    def centroids(order):
        """Mean position of the A and of the B segments, in segment pitches."""
        return tuple(sum(index for index, letter in enumerate(order) if letter == wanted)
                     / order.count(wanted) for wanted in "AB")

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    @property
    def row(self):
        """Letters of every segment from left to right, D for a dummy."""
        return "D" * self.dummies + self.row_order + "D" * self.dummies

    def ends(self):
        """Nets of each segment's (top, bottom) end, by position in the row."""
        ends = {}
        for letter in "AB":
            places = [index for index, kind in enumerate(self.row) if kind == letter]
            if self.connection == "parallel" or self.segments == 1:
                for place in places:
                    ends[place] = (f"{letter}1", f"{letter}2")
                continue

            # Series, left to right: each segment leaves at the end the next one enters
            count = len(places)
            for step, place in enumerate(places):
                entry = f"{letter}1" if step == 0 else f"{letter}_{step}"
                leave = f"{letter}2" if step == count - 1 else f"{letter}_{step + 1}"
                ends[place] = (entry, leave) if step % 2 == 0 else (leave, entry)
        return ends

    def plan(self):
        kit = Kit(self.kit)
        plan = Plan()
        width = nm(self.width)
        length = nm(self.length)
        gap = 2 * nm(kit.rule("Rppd_b"))
        pitch = width + gap
        grid = nm(kit.grid)

        # Segment row, neighbours' implants and blocks abut
        params = (("w", spice_length(self.width)), ("l", spice_length(self.length)),
                  ("b", 0))
        lefts = []
        for index in range(len(self.row)):
            left = index * pitch
            lefts.append(left)
            extent = Rect(left - OUTLINE_X, -OUTLINE_Y, left + width + OUTLINE_X,
                          length + OUTLINE_Y)
            plan.devices.append(Device("rppd", params, left, 0, extent))

        # Horizontal nets on Metal2 tracks above (top ends) and below (bottom ends)
        via = nm(kit.rule("V1_a"))
        via_space = nm(kit.rule("V1_b"))
        endcap = max(nm(kit.rule("V1_c1")), nm(kit.rule("Mn_c1")))
        track = max(via + 2 * endcap, nm(kit.rule("Mn_a")))
        track_pitch = track + nm(kit.rule("Mn_b"))
        clear = nm(kit.rule("Mn_b"))
        ends = self.ends()
        sides = {}
        for side, which in (("top", 0), ("bottom", 1)):
            nets = {}
            for place, pair in ends.items():
                nets.setdefault(pair[which], []).append(place)
            sides[side] = assign_tracks(nets, lefts, width)

        def track_box(side, number):
            if side == "top":
                y0 = length + TERMINAL_Y[1] + clear + number * track_pitch
                return y0, y0 + track
            y1 = -TERMINAL_Y[1] - clear - number * track_pitch
            return y1 - track, y1

        core = plan.extent()
        for side, tracks in sides.items():
            for number in {number for number, _, _ in tracks.values()}:
                y0, y1 = track_box(side, number)
                core = core.union(Rect(core.x0, y0, core.x1, y1))

        ring = GuardRing(box=core.grown(nm(RING_MARGIN)).um(), name=f"{self.name}_ring",
                         kit=self.kit)
        ring_plan = ring.plan()
        plan.merge(ring_plan)
        inner = core.grown(nm(RING_MARGIN))
        outer = ring_plan.boundary

        # Stubs on Metal1 from each end to its track, dummies' stubs into the ring
        for place, left in enumerate(lefts):
            x0, x1 = left + TERMINAL_INSET, left + width - TERMINAL_INSET
            top_end = (length + TERMINAL_Y[0], length + TERMINAL_Y[1])
            bottom_end = (-TERMINAL_Y[1], -TERMINAL_Y[0])
            if place not in ends:
                plan.add("Metal1.drawing", Rect(x0, top_end[0], x1, inner.y1 + nm(ring.width)))
                plan.add("Metal1.drawing", Rect(x0, inner.y0 - nm(ring.width), x1, bottom_end[1]))
                continue
            for side, which in (("top", 0), ("bottom", 1)):
                number = sides[side][ends[place][which]][0]
                y0, y1 = track_box(side, number)
                stub = (Rect(x0, top_end[0], x1, y1) if side == "top"
                        else Rect(x0, y0, x1, bottom_end[1]))
                plan.add("Metal1.drawing", stub)
                for cut in via_row(x0, x1, y0, y1, via, via_space, endcap, grid):
                    plan.add("Via1.drawing", cut)

        # Tracks, ports out to the cell edge
        for side, tracks in sides.items():
            for net, (number, first, last) in tracks.items():
                y0, y1 = track_box(side, number)
                x0 = lefts[first] + TERMINAL_INSET
                x1 = lefts[last] + width - TERMINAL_INSET
                if net in self.ports:
                    if net.endswith("1"):
                        x0 = outer.x0
                        label_x = outer.x0 + 200
                    else:
                        x1 = outer.x1
                        label_x = outer.x1 - 200
                    wire = Rect(x0, y0, x1, y1)
                    plan.add("Metal2.drawing", wire)
                    plan.pin(net, "Metal2", wire)
                    plan.label("Metal2.text", net, label_x, (y0 + y1) // 2 // grid * grid)
                else:
                    plan.add("Metal2.drawing", Rect(x0, y0, x1, y1))

        plan.boundary = outer
        return plan

    # ------------------------------------------------------------------------
    # SPICE
    # ------------------------------------------------------------------------

    def spice(self):
        size = f"w={spice_length(self.width)} l={spice_length(self.length)} m=1 b=0"
        ends = self.ends()
        lines = [f"* {self.name}: rppd pair, {self.segments} segments each in "
                 f"{self.connection}, row {self.row}, dummies (D) on SUB left out",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for letter in "AB":
            places = [index for index, kind in enumerate(self.row) if kind == letter]
            for step, place in enumerate(places, start=1):
                top, bottom = ends[place]
                lines.append(f"XR{letter}{step} {top} {bottom} SUB rppd {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def assign_tracks(nets, lefts, width):
    """Net to (track, first place, last place), packed from the row outward.

    A port runs on along its track to the cell edge, A1 and B1 to the left and
    A2 and B2 to the right, so no other net may share its track on that side.
    """
    spans = []
    for net, places in nets.items():
        first, last = min(places), max(places)
        spans.append((net, first, last))

    def reach(net, first, last):
        low, high = lefts[first], lefts[last] + width
        if net in PORT_ENDS:
            return (-float("inf"), high) if net.endswith("1") else (low, float("inf"))
        return low, high

    tracks = {}
    track_ends = []
    for net, first, last in sorted(spans, key=lambda span: (reach(*span)[0], span[0])):
        low, high = reach(net, first, last)
        for number, end in enumerate(track_ends):
            if end < low:
                track_ends[number] = high
                break
        else:
            number = len(track_ends)
            track_ends.append(high)
        tracks[net] = (number, first, last)
    return tracks


def via_row(x0, x1, y0, y1, size, space, enclosure, grid):
    """One row of Via1 across a stub's width, centred on a track, cuts on the grid."""
    count = (x1 - x0 - 2 * (enclosure + grid) + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for a Via1 between x {x0} and {x1} nm")
    span = count * size + (count - 1) * space
    start = (x0 + (x1 - x0 - span) // 2) // grid * grid
    bottom = (y0 + y1 - size) // 2 // grid * grid
    return [Rect(start + index * (size + space), bottom,
                 start + index * (size + space) + size, bottom + size)
            for index in range(count)]
