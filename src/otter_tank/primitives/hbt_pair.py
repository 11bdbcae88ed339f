# ==============================================================================
# hbt_pair.py       npn13G2 differential pair with dummies
# ==============================================================================

from dataclasses import dataclass

from ..geometry import Device, Plan, Rect, cut_array
from ..kit import Kit, nm
from .base import Primitive, check_count, check_grid, check_number
from .guard_ring import GuardRing

# ------------------------------------------------------------------------------
# npn13G2 PCell outline
# ------------------------------------------------------------------------------

# Terminal metal of the kit's npn13G2 PCell, origin at the first emitter, in nm.
# Emitters repeat every 1.85 um. draw() compares the placed PCell with EXTENT.
EMITTER_PITCH = 1850
EXTENT = (-3350, -3330, 3350, 3780)
COLLECTOR_BAR = {1: (-925, 1010, 925, 1250), "many": (-925, 1020, 925, 1460)}
BASE_BAR = (-975, -1260, 975, -1020)
EMITTER_M2 = (-925, -785, 925, 770)

# Design limits of this primitive, not kit rules
MOST_DUMMIES = 4
LARGEST_SPACING = 20.0
RING_MARGIN = 0.5
VIA_ROWS_Y = (1700, 2400)
STRAP_WIDTH = 1.2


def stretched(box, stretch):
    x0, y0, x1, y1 = box
    return Rect(x0, y0, x1 + stretch, y1)


@dataclass(frozen=True)
class HbtPair(Primitive):
    """Two npn13G2 of `emitters` emitters each, sharing E, dummies at both ends.

    spacing is the gap in um between the outlines (pSD) of neighbouring devices.
    """

    emitters: int = 2
    dummies: int = 1
    spacing: float = 1.0
    name: str = "hbt_pair"
    kit: str = "ihp-sg13g2"

    ports = ("C1", "C2", "B1", "B2", "E", "SUB")

    # ------------------------------------------------------------------------
    # Limits
    # ------------------------------------------------------------------------

    def validate(self, kit):
        check_count("emitters", self.emitters,
                    int(kit.rule("npn13G2_minNX")), int(kit.rule("npn13G2_maxNX")))
        check_count("dummies", self.dummies, 0, MOST_DUMMIES, "a design limit")
        check_number("spacing", self.spacing)
        check_grid("spacing", self.spacing, kit.grid)
        least = kit.rule("pSD_b")
        if not least - 1e-9 <= self.spacing <= LARGEST_SPACING:
            raise ValueError(
                f"spacing: {self.spacing} um outside {least} to {LARGEST_SPACING} um "
                f"(pSD.b between the devices' own substrate rings, and a design limit)")

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    @property
    def device_count(self):
        return 2 + 2 * self.dummies

    def plan(self):
        kit = Kit(self.kit)
        plan = Plan()
        stretch = EMITTER_PITCH * (self.emitters - 1)
        width = EXTENT[2] - EXTENT[0] + stretch
        pitch = width + nm(self.spacing)
        params = (("Nx", self.emitters),)
        collector_bar = COLLECTOR_BAR[1 if self.emitters == 1 else "many"]

        # Device row, origin at the first emitter of each device
        origins = []
        for index in range(self.device_count):
            left = index * pitch
            origin = left - EXTENT[0]
            origins.append(origin)
            mirror = index == self.dummies + 1
            x = origin + stretch if mirror else origin
            extent = Rect(left, EXTENT[1], left + width, EXTENT[3])
            plan.devices.append(Device("npn13G2", params, x, 0, extent, mirror))

        row = plan.extent()
        ring = GuardRing(box=row.grown(nm(RING_MARGIN)).um(), name=f"{self.name}_ring",
                         kit=self.kit)
        ring_plan = ring.plan()
        plan.merge(ring_plan)
        inner = row.grown(nm(RING_MARGIN))
        outer = ring_plan.boundary
        via = nm(kit.rule("V1_a"))
        via_space = nm(kit.rule("V1_b1"))
        via_enclosure = nm(kit.rule("V1_c1"))

        first = self.dummies
        for index, origin in enumerate(origins):
            collector = stretched(collector_bar, stretch).moved(origin, 0)
            base = stretched(BASE_BAR, stretch).moved(origin, 0)
            emitter = stretched(EMITTER_M2, stretch).moved(origin, 0)

            if index in (first, first + 1):
                port = "1" if index == first else "2"
                centre = (collector.x0 + collector.x1) // 2
                strap = nm(STRAP_WIDTH) // 2

                # Collector up to the top edge
                landing = Rect(centre - strap, VIA_ROWS_Y[0], centre + strap, VIA_ROWS_Y[1])
                plan.add("Metal1.drawing", Rect(collector.x0, collector.y0, collector.x1,
                                                VIA_ROWS_Y[1]))
                for cut in cut_array(landing, via, via_space, via_enclosure):
                    plan.add("Via1.drawing", cut)
                up = Rect(centre - strap, VIA_ROWS_Y[0], centre + strap, outer.y1)
                plan.add("Metal2.drawing", up)
                plan.pin("C" + port, "Metal2", up)
                plan.label("Metal2.text", "C" + port, centre, outer.y1 - 200)

                # Base down to the bottom edge
                landing = Rect(centre - strap, -VIA_ROWS_Y[1], centre + strap, -VIA_ROWS_Y[0])
                plan.add("Metal1.drawing", Rect(base.x0, -VIA_ROWS_Y[1], base.x1, base.y1))
                for cut in cut_array(landing, via, via_space, via_enclosure):
                    plan.add("Via1.drawing", cut)
                down = Rect(centre - strap, outer.y0, centre + strap, -VIA_ROWS_Y[0])
                plan.add("Metal2.drawing", down)
                plan.pin("B" + port, "Metal2", down)
                plan.label("Metal2.text", "B" + port, centre, outer.y0 + 200)
            else:
                # Dummy with collector, base and emitter on the ring
                plan.add("Metal1.drawing", Rect(collector.x0, collector.y0, collector.x1,
                                                inner.y1 + nm(ring.width)))
                plan.add("Metal1.drawing", Rect(base.x0, inner.y0 - nm(ring.width),
                                                base.x1, base.y1))
                plan.add("Metal2.drawing", Rect(emitter.x0, emitter.y0, emitter.x1,
                                                VIA_ROWS_Y[1]))
                landing = Rect(emitter.x0, VIA_ROWS_Y[0], emitter.x1, VIA_ROWS_Y[1])
                for cut in cut_array(landing, via, via_space, via_enclosure):
                    plan.add("Via1.drawing", cut)

        # Shared emitter, then down to the bottom edge between the pair
        left = stretched(EMITTER_M2, stretch).moved(origins[first], 0)
        right = stretched(EMITTER_M2, stretch).moved(origins[first + 1], 0)
        bar = Rect(left.x0, left.y0, right.x1, left.y1)
        plan.add("Metal2.drawing", bar)
        grid = nm(kit.grid)
        middle = (left.x1 + right.x0) // 2 // grid * grid
        strap = nm(STRAP_WIDTH)
        down = Rect(middle - strap, outer.y0, middle + strap, bar.y1)
        plan.add("Metal2.drawing", down)
        plan.pin("E", "Metal2", down)
        plan.label("Metal2.text", "E", middle, outer.y0 + 200)

        plan.boundary = outer
        return plan

    def spice(self):
        model = f"npn13G2 Nx={self.emitters}"
        return (f"* {self.name}: npn13G2 pair, {self.emitters} emitters each, "
                f"{self.dummies} shorted dummies per side left out\n"
                f".subckt {self.name} {' '.join(self.ports)}\n"
                f"XQ1 C1 B1 E SUB {model}\n"
                f"XQ2 C2 B2 E SUB {model}\n"
                f".ends {self.name}\n")
