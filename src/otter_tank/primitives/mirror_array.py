# ==============================================================================
# mirror_array.py   sg13_hv_nmos ratioed current mirror in one row
# ==============================================================================

from dataclasses import dataclass
from fractions import Fraction

from ..geometry import Device, Plan, Rect, cut_array
from ..kit import Kit, nm
from .base import Primitive, check_count, check_grid, check_number
from .guard_ring import GuardRing

# ------------------------------------------------------------------------------
# Kit PCell outlines
# ------------------------------------------------------------------------------

# nmosHV, origin at the Activ's lower left corner, in nm. Terminal bars of
# Metal1 sit every l + 380 from x = 70, fingers of GatPoly from x = 340.
BAR_OFFSET = 70
BAR_WIDTH = 160
FINGER_OFFSET = 340
FINGER_PITCH_EXTRA = 380
DIFFUSION_END = 300
MOS_MARGIN_X = 270
MOS_MARGIN_Y = 520

# rppd with b=0, origin at the body's lower left corner
RES_MARGIN_X = 200
RES_MARGIN_Y = 610
RES_HEAD = (130, 430)

# ------------------------------------------------------------------------------
# Design limits and drawing constants
# ------------------------------------------------------------------------------

MOST_OUTPUTS = 6
MOST_UNITS = 128
MOST_DUMMIES = 4
LONGEST_DEGENERATION = 50.0
RES_WIDTH = 1.0

# The cell, ring included, may be as long as the filter block is wide. The
# floorplan's core column (150 to 250 um) is narrower than the planned row.
LONGEST_ROW = 1000.0

UNIT_GAP = 600
LEAST_UNIT_PITCH = 2000
GATE_GAP = 300
STRAP_POLY = 300
GATE_LINE = 500
PAD = 290
PAD_Y = -850
TRACK_TOP = -1500
TRACK_WIDTH = 1500
TRACK_SPACE = 500
RES_GAP = 1000
S_BAR = 8000
RING_MARGIN = 1.0


def placement(ratios):
    """Branch index of every active unit, left to right, mirror-symmetric.

    Half of each branch is spread evenly over the left half, the right half is
    its mirror, and the one odd branch, if any, takes the middle unit.
    """
    halves = [count // 2 for count in ratios]
    keys = sorted((Fraction(2 * step + 1, 2 * half), branch)
                  for branch, half in enumerate(halves) for step in range(half))
    left = [branch for _, branch in keys]
    middle = [branch for branch, count in enumerate(ratios) if count % 2]
    return left + middle + left[::-1]


def centroids(order):
    """Mean slot of each branch in an order from placement()."""
    slots = {}
    for slot, branch in enumerate(order):
        slots.setdefault(branch, []).append(slot)
    return {branch: Fraction(sum(found), len(found)) for branch, found in sorted(slots.items())}


def um_text(value_nm):
    return f"{value_nm / 1000:g}u"


@dataclass(frozen=True)
class MirrorArray(Primitive):
    """sg13_hv_nmos reference and outputs of whole-unit ratios in one row.

    ratios counts units, reference first. degeneration is the length in um of
    one rppd per unit between the unit's source and S, or None.
    """

    w: float = 10.0
    l: float = 2.0
    ng: int = 2
    ratios: tuple = (2, 28, 28, 24, 24)
    dummies: int = 2
    degeneration: float = 10.0
    name: str = "mirror_array"
    kit: str = "ihp-sg13g2"

    sequences = ("ratios",)

    # ------------------------------------------------------------------------
    # Limits
    # ------------------------------------------------------------------------

    def validate(self, kit):
        grid = kit.grid

        # Unit
        check_count("ng", self.ng, 1, int(kit.rule("nmosHV_maxNG")))
        check_number("w", self.w)
        check_grid("w", self.w, grid)
        least, most = kit.rule("nmosHV_minW"), kit.rule("nmosHV_maxW")
        if not (least - 1e-9 <= self.w / self.ng and self.w <= most + 1e-9):
            raise ValueError(
                f"w: {self.w} um in {self.ng} fingers outside {least} um a finger and "
                f"{most} um in all (nmosHV_minW, nmosHV_maxW)")
        # The PCell rounds a finger to the grid, which would leave the view wider
        # than the drawing, and draws no contacts on an odd 5 nm finger under 0.3 um
        if nm(self.w) % (self.ng * nm(grid)):
            raise ValueError(
                f"w: {self.w} um does not split into {self.ng} fingers on the "
                f"{grid} um grid (the nmosHV PCell's rounding)")
        check_number("l", self.l)
        check_grid("l", self.l, grid)
        least, most = kit.rule("nmosHV_minL"), kit.rule("nmosHV_maxL")
        if not least - 1e-9 <= self.l <= most + 1e-9:
            raise ValueError(f"l: {self.l} um outside {least} to {most} um "
                             f"(nmosHV_minL, nmosHV_maxL)")

        # Ratios
        if not isinstance(self.ratios, tuple):
            raise ValueError(f"ratios: unit counts, reference first, expected, "
                             f"got {self.ratios!r}")
        if not 2 <= len(self.ratios) <= MOST_OUTPUTS + 1:
            raise ValueError(
                f"ratios: a reference and 1 to {MOST_OUTPUTS} outputs expected, got "
                f"{len(self.ratios)} counts (a design limit)")
        for count in self.ratios:
            check_count("ratios", count, 1, MOST_UNITS, "a design limit")
        total = sum(self.ratios)
        if total > MOST_UNITS:
            raise ValueError(f"ratios: {total} units in all, more than {MOST_UNITS} "
                             f"(a design limit)")
        odd = [count for count in self.ratios if count % 2]
        if len(odd) > 1:
            doubled = tuple(2 * count for count in self.ratios)
            raise ValueError(
                f"ratios: {self.ratios} has {len(odd)} odd counts, and a row "
                f"placed in mirror image centres at most one odd branch on the middle "
                f"unit; double every count, {doubled}, to keep the ratios")

        check_count("dummies", self.dummies, 0, MOST_DUMMIES, "a design limit")

        # Degeneration
        if self.degeneration is not None:
            check_number("degeneration", self.degeneration)
            check_grid("degeneration", self.degeneration, grid)
            least = kit.rule("rppd_minL")
            most = min(kit.rule("rppd_maxL"), LONGEST_DEGENERATION)
            if not least - 1e-9 <= self.degeneration <= most + 1e-9:
                raise ValueError(
                    f"degeneration: {self.degeneration} um outside {least} to {most:g} um "
                    f"(rppd_minL, and a design limit)")
            if RES_WIDTH < kit.rule("rppd_minW") - 1e-9:
                raise ValueError(f"degeneration: rppd width {RES_WIDTH} um under rppd_minW")

        # Row length, measured on the plan that is drawn
        length = self.plan().boundary.width / 1000
        if length > LONGEST_ROW + 1e-9:
            raise ValueError(
                f"ratios, dummies, ng, l: the row is {length:g} um long with its ring, "
                f"over {LONGEST_ROW:g} um, the filter block's width (a design limit)")

    # ------------------------------------------------------------------------
    # Arrangement
    # ------------------------------------------------------------------------

    @property
    def outputs(self):
        return len(self.ratios) - 1

    @property
    def ports(self):
        drains = tuple(f"D{index}" for index in range(1, self.outputs + 1))
        return ("REF", "G") + drains + ("S", "SUB")

    def drain(self, branch):
        return "REF" if branch == 0 else f"D{branch}"

    def source(self, branch):
        if self.degeneration is None:
            return "S"
        return "SREF" if branch == 0 else f"SD{branch}"

    def order(self):
        """Branch of every unit left to right, None for a dummy."""
        dummies = [None] * self.dummies
        return dummies + placement(self.ratios) + dummies

    @property
    def finger(self):
        return nm(self.w) // self.ng

    @property
    def unit_width(self):
        return self.ng * (nm(self.l) + FINGER_PITCH_EXTRA) + DIFFUSION_END

    @property
    def unit_pitch(self):
        return max(self.unit_width + UNIT_GAP, LEAST_UNIT_PITCH)

    def bars(self, left):
        """x of each terminal bar's centre, source first, of the unit at left."""
        step = nm(self.l) + FINGER_PITCH_EXTRA
        return [left + BAR_OFFSET + BAR_WIDTH // 2 + index * step
                for index in range(self.ng + 1)]

    def tracks(self):
        """Net of each Metal3 track, top down."""
        nets = [self.drain(branch) for branch in range(len(self.ratios))]
        if self.degeneration is None:
            return nets + ["S"]
        return nets + [self.source(branch) for branch in range(len(self.ratios))]

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def plan(self):
        kit = Kit(self.kit)
        plan = Plan()
        grid = nm(kit.grid)
        finger = self.finger
        length = nm(self.l)
        order = self.order()
        pitch = self.unit_pitch
        lefts = [index * pitch for index in range(len(order))]
        mos_params = (("w", um_text(nm(self.w))), ("l", um_text(length)), ("ng", self.ng))

        via1 = nm(kit.rule("V1_a"))
        via2 = nm(kit.rule("Vn_a"))
        contact = nm(kit.rule("Cnt_a"))
        contact_space = nm(kit.rule("Cnt_b"))
        contact_enclosure = nm(kit.rule("Cnt_d"))

        def via(layer, x, y, size):
            plan.add(layer, Rect(x - size // 2, y - size // 2, x + size // 2, y + size // 2))

        # Unit row
        for left in lefts:
            extent = Rect(left - MOS_MARGIN_X, -MOS_MARGIN_Y,
                          left + self.unit_width + MOS_MARGIN_X, finger + MOS_MARGIN_Y)
            plan.devices.append(Device("nmosHV", mos_params, left, 0, extent))

        # Gate straps of poly over every unit, contacted under Metal1
        strap_y = (finger + GATE_GAP, finger + GATE_GAP + STRAP_POLY)
        for left in lefts:
            fingers = [left + FINGER_OFFSET + index * (length + FINGER_PITCH_EXTRA)
                       for index in range(self.ng)]
            for x in fingers:
                plan.add("GatPoly.drawing", Rect(x, finger, x + length, strap_y[1]))
            strap = Rect(fingers[0], strap_y[0], fingers[-1] + length, strap_y[1])
            plan.add("GatPoly.drawing", strap)
            for cut in cut_array(strap, contact, contact_space, contact_enclosure):
                plan.add("Cont.drawing", cut)

        gate_line_y = (strap_y[0], strap_y[0] + GATE_LINE)
        active = [index for index, branch in enumerate(order) if branch is not None]
        first, last = lefts[active[0]], lefts[active[-1]]
        gate_line = Rect(first + FINGER_OFFSET, gate_line_y[0],
                         last + self.unit_width - FINGER_OFFSET, gate_line_y[1])
        plan.add("Metal1.drawing", gate_line)

        # Thick gate oxide over the straps as well as the devices
        oxide = nm(kit.rule("TGO_c"))
        plan.add("ThickGateOx.drawing",
                 Rect(lefts[0] - MOS_MARGIN_X, -MOS_MARGIN_Y,
                      lefts[-1] + self.unit_width + MOS_MARGIN_X, strap_y[1] + oxide))

        # Source and drain bars down to their tracks on Metal3
        tracks = self.tracks()
        track_y = {}
        for index, net in enumerate(tracks):
            top = TRACK_TOP - index * (TRACK_WIDTH + TRACK_SPACE)
            track_y[net] = (top - TRACK_WIDTH, top)
        tracks_bottom = min(y0 for y0, _ in track_y.values())

        res_length = None if self.degeneration is None else nm(self.degeneration)
        if res_length is not None:
            res_y = tracks_bottom - RES_GAP - RES_MARGIN_Y - res_length
            res_top = (res_y + res_length + RES_HEAD[0], res_y + res_length + RES_HEAD[1])
            res_bottom = (res_y - RES_HEAD[1], res_y - RES_HEAD[0])
            res_params = (("w", um_text(nm(RES_WIDTH))), ("l", um_text(res_length)), ("b", 0))

        for left, branch in zip(lefts, order):
            if branch is None:
                continue
            for index, x in enumerate(self.bars(left)):
                net = self.source(branch) if index % 2 == 0 else self.drain(branch)
                plan.add("Metal1.drawing", Rect(x - BAR_WIDTH // 2, PAD_Y - PAD // 2,
                                                x + BAR_WIDTH // 2, 0))
                plan.add("Metal1.drawing", Rect(x - PAD // 2, PAD_Y - PAD // 2,
                                                x + PAD // 2, PAD_Y + PAD // 2))
                via("Via1.drawing", x, PAD_Y, via1)
                bottom = track_y[net][0]
                if index == 0 and res_length is not None:
                    bottom = res_top[0]
                plan.add("Metal2.drawing", Rect(x - PAD // 2, bottom, x + PAD // 2,
                                                PAD_Y + PAD // 2))
                via("Via2.drawing", x, sum(track_y[net]) // 2, via2)

        # One rppd under every unit, its head on the unit's first source bar
        if res_length is not None:
            for left, branch in zip(lefts, order):
                x = self.bars(left)[0]
                body = x - nm(RES_WIDTH) // 2
                extent = Rect(body - RES_MARGIN_X, res_y - RES_MARGIN_Y,
                              body + nm(RES_WIDTH) + RES_MARGIN_X,
                              res_y + res_length + RES_MARGIN_Y)
                plan.devices.append(Device("rppd", res_params, body, res_y, extent))
                if branch is not None:
                    via("Via1.drawing", x, sum(res_top) // 2, via1)
                    via("Via1.drawing", x, sum(res_bottom) // 2, via1)

        # Guard ring
        row = plan.extent()
        if res_length is not None:
            s_bar_y = (res_bottom[1] - S_BAR, res_bottom[1])
            row = row.union(Rect(row.x0, s_bar_y[0], row.x1, s_bar_y[1]))
        ring = GuardRing(box=row.grown(nm(RING_MARGIN)).um(), name=f"{self.name}_ring",
                         kit=self.kit)
        ring_plan = ring.plan()
        plan.merge(ring_plan)
        inner = row.grown(nm(RING_MARGIN))
        outer = ring_plan.boundary
        head_inset = nm(RES_WIDTH) // 2 - 20

        # Dummies tied to the ring: every terminal on a comb at the gate level,
        # and the dummy resistors' heads on a strip at each end
        groups = []
        if self.dummies:
            groups = [(lefts[:self.dummies], inner.x0), (lefts[-self.dummies:], inner.x1)]
        for group, edge in groups:
            for left in group:
                for x in self.bars(left):
                    plan.add("Metal1.drawing", Rect(x - BAR_WIDTH // 2, finger,
                                                    x + BAR_WIDTH // 2, gate_line_y[0]))
            near = self.bars(group[0])[0] - BAR_WIDTH // 2
            far = self.bars(group[-1])[-1] + BAR_WIDTH // 2
            span = (min(edge, near), max(edge, far))
            plan.add("Metal1.drawing", Rect(span[0], gate_line_y[0], span[1], gate_line_y[1]))
            if res_length is not None:
                near = self.bars(group[0])[0] - head_inset
                far = self.bars(group[-1])[0] + head_inset
                span = (min(edge, near), max(edge, far))
                for head in (res_top, res_bottom):
                    plan.add("Metal1.drawing", Rect(span[0], head[0], span[1], head[1]))

        # Ports: drains on Metal3 across the cell, branch sources inside the ring
        for net, (y0, y1) in track_y.items():
            port = net in self.ports
            x0, x1 = (outer.x0, outer.x1) if port else (inner.x0, inner.x1)
            track = Rect(x0, y0, x1, y1)
            plan.add("Metal3.drawing", track)
            if port:
                plan.pin(net, "Metal3", track)
                plan.label("Metal3.text", net, outer.x0 + 500, (y0 + y1) // 2 // grid * grid)

        if res_length is not None:
            bar = Rect(outer.x0, s_bar_y[0], outer.x1, s_bar_y[1])
            plan.add("Metal2.drawing", bar)
            plan.pin("S", "Metal2", bar)
            plan.label("Metal2.text", "S", outer.x0 + 500, (bar.y0 + bar.y1) // 2 // grid * grid)

        middle = (gate_line.x0 + gate_line.x1) // 2 // grid * grid
        strap = Rect(middle - PAD // 2, gate_line.y0, middle + PAD // 2, outer.y1)
        plan.add("Metal2.drawing", strap)
        via("Via1.drawing", middle, sum(gate_line_y) // 2, via1)
        plan.pin("G", "Metal2", strap)
        plan.label("Metal2.text", "G", middle, outer.y1 - 200)

        plan.boundary = outer
        return plan

    # ------------------------------------------------------------------------
    # SPICE
    # ------------------------------------------------------------------------

    def spice(self):
        mos = f"sg13_hv_nmos w={um_text(nm(self.w))} l={um_text(nm(self.l))} ng={self.ng} m=1"
        lines = [f"* {self.name}: sg13_hv_nmos mirror, units {' '.join(map(str, self.ratios))}, "
                 f"reference first, one instance per unit, {self.dummies} shorted dummies "
                 f"per end left out",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for branch, count in enumerate(self.ratios):
            label = "REF" if branch == 0 else str(branch)
            for unit in range(1, count + 1):
                lines.append(f"XM{label}_{unit} {self.drain(branch)} G {self.source(branch)} "
                             f"SUB {mos}")
        if self.degeneration is not None:
            res = f"rppd w={um_text(nm(RES_WIDTH))} l={um_text(nm(self.degeneration))} m=1 b=0"
            for branch, count in enumerate(self.ratios):
                label = "REF" if branch == 0 else str(branch)
                for unit in range(1, count + 1):
                    lines.append(f"XR{label}_{unit} {self.source(branch)} S SUB {res}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
