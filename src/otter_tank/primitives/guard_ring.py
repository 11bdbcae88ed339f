# ==============================================================================
# guard_ring.py     Closed ptap guard ring with optional NWell ring
# ==============================================================================

from dataclasses import dataclass

from ..geometry import Plan, Rect, ring
from ..kit import Kit, nm
from .base import Primitive, check_grid, check_number

# Design limit: the contact count grows with the square of the width
LARGEST_WIDTH = 10.0


@dataclass(frozen=True)
class GuardRing(Primitive):
    """ptap ring around box (x0, y0, x1, y1 in um), NWell ring outside it if asked."""

    box: tuple = (0.0, 0.0, 10.0, 10.0)
    width: float = 0.5
    nwell: bool = False
    nwell_width: float = 0.5
    name: str = "guard_ring"
    kit: str = "ihp-sg13g2"

    sequences = ("box",)

    # ------------------------------------------------------------------------
    # Limits
    # ------------------------------------------------------------------------

    def validate(self, kit):
        if not isinstance(self.box, tuple) or len(self.box) != 4:
            raise ValueError(f"box: four numbers (x0, y0, x1, y1) expected, got {self.box!r}")
        for value in self.box:
            check_number("box", value)
            check_grid("box", value, kit.grid)
        x0, y0, x1, y1 = self.box
        if x1 <= x0 or y1 <= y0:
            raise ValueError(
                f"box: the ring cannot close around an empty box {tuple(self.box)}")

        # The hole is a notch of Activ, pSD and Metal1, so it must be wider than each space
        smallest = max(kit.rule("Act_b"), kit.rule("pSD_b") + 2 * kit.rule("pSD_c1"),
                       kit.rule("M1_e"))
        if min(x1 - x0, y1 - y0) < smallest - 1e-9:
            raise ValueError(
                f"box: {min(x1 - x0, y1 - y0):.3f} um across, the ring cannot close "
                f"around less than {smallest:.3f} um (Act.b, pSD.b, M1.e)")

        # and it encloses an area of Activ and of pSD
        activ_hole = (x1 - x0) * (y1 - y0)
        inset = 2 * kit.rule("pSD_c1")
        implant_hole = (x1 - x0 - inset) * (y1 - y0 - inset)
        if activ_hole < kit.rule("Act_e") - 1e-9 or implant_hole < kit.rule("pSD_l") - 1e-9:
            raise ValueError(
                f"box: {x1 - x0:.3f} x {y1 - y0:.3f} um encloses {activ_hole:.4f} um2 of "
                f"Activ and {implant_hole:.4f} um2 of pSD, under {kit.rule('Act_e')} and "
                f"{kit.rule('pSD_l')} um2 (Act.e, pSD.l)")

        least_width = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
        largest_width = min(kit.rule("ptap_maxLW"), LARGEST_WIDTH)
        check_number("width", self.width)
        check_grid("width", self.width, kit.grid)
        if not least_width - 1e-9 <= self.width <= largest_width:
            raise ValueError(
                f"width: {self.width} um outside {least_width:.2f} to {largest_width:g} um "
                f"(Cnt.a plus twice Cnt.c, and a design limit)")

        if not isinstance(self.nwell, bool):
            raise ValueError(f"nwell: True or False expected, got {self.nwell!r}")
        check_number("nwell_width", self.nwell_width)
        check_grid("nwell_width", self.nwell_width, kit.grid)
        largest_width = min(kit.rule("ntap_maxLW"), LARGEST_WIDTH)
        if not least_width - 1e-9 <= self.nwell_width <= largest_width:
            raise ValueError(
                f"nwell_width: {self.nwell_width} um outside {least_width:.2f} to "
                f"{largest_width:g} um (Cnt.a plus twice Cnt.c, and a design limit)")

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    @property
    def ports(self):
        return ("SUB", "NW") if self.nwell else ("SUB",)

    def plan(self):
        kit = Kit(self.kit)
        plan = Plan()
        inner = Rect(*(nm(value) for value in self.box))
        width = nm(self.width)

        # ptap ring
        for rect in ring(inner, width):
            plan.add("Activ.drawing", rect)
            plan.add("Metal1.drawing", rect)
            plan.pin("SUB", "Metal1", rect)
        pSD = nm(kit.rule("pSD_c1"))
        for rect in ring(inner.grown(-pSD), width + 2 * pSD):
            plan.add("pSD.drawing", rect)
        for rect in ring_contacts(kit, inner, width):
            plan.add("Cont.drawing", rect)
        grid = nm(kit.grid)
        middle = (inner.x0 + inner.x1) // 2 // grid * grid
        plan.label("Metal1.text", "SUB", middle, (inner.y0 - width // 2) // grid * grid)
        outer = inner.grown(width + pSD)

        # NWell ring
        if self.nwell:
            tie_width = nm(self.nwell_width)
            well_inner = outer.grown(nm(kit.rule("NW_f")))
            enclosure = nm(kit.rule("NW_e"))
            well_width = max(2 * enclosure + tie_width, nm(kit.rule("NW_a")))
            for rect in ring(well_inner, well_width):
                plan.add("NWell.drawing", rect)
            tie_inner = well_inner.grown((well_width - tie_width) // 2)
            for rect in ring(tie_inner, tie_width):
                plan.add("Activ.drawing", rect)
                plan.add("Metal1.drawing", rect)
                plan.pin("NW", "Metal1", rect)
            for rect in ring_contacts(kit, tie_inner, tie_width):
                plan.add("Cont.drawing", rect)
            plan.label("Metal1.text", "NW", middle,
                       (tie_inner.y0 - tie_width // 2) // grid * grid)
            outer = well_inner.grown(well_width)

        plan.boundary = outer
        return plan

    def spice(self):
        ports = " ".join(self.ports)
        return (f"* {self.name}: guard ring, no devices\n"
                f".subckt {self.name} {ports}\n"
                f".ends {self.name}\n")


def ring_contacts(kit, inner, width):
    """Contacts in concentric rows along a ring of Activ, corners included."""
    size = nm(kit.rule("Cnt_a"))
    enclosure = nm(kit.rule("Cnt_c"))
    pitch = size + nm(kit.rule("Cnt_b1"))
    grid = nm(kit.grid)

    rows = max(1, (width - 2 * enclosure - size) // pitch + 1)
    span = rows * size + (rows - 1) * (pitch - size)
    start = (width - span) // 2 // grid * grid

    contacts = []
    for row in range(rows):
        path = inner.grown(start + size // 2 + row * pitch)
        sides = (((path.x0, path.y0), (path.x1, path.y0), True),
                 ((path.x0, path.y1), (path.x1, path.y1), True),
                 ((path.x0, path.y0), (path.x0, path.y1), False),
                 ((path.x1, path.y0), (path.x1, path.y1), False))

        # Corners belong to the horizontal sides only
        for (xa, ya), (xb, yb), corners in sides:
            gaps = max(1, max(xb - xa, yb - ya) // pitch)
            steps = range(gaps + 1) if corners else range(1, gaps)
            for step in steps:
                x = xa + (xb - xa) * step // gaps // grid * grid
                y = ya + (yb - ya) * step // gaps // grid * grid
                contacts.append(Rect(x - size // 2, y - size // 2,
                                     x + size // 2, y + size // 2))
    return contacts
