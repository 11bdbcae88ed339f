# ==============================================================================
# base.py           Views shared by every primitive
# ==============================================================================

import math
import numbers

from ..geometry import Plan, Rect
from ..kit import Kit

PDK_LIBRARY = "SG13_dev"
LEF_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def check_number(field, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{field}: a finite number expected, got {value!r}")


def check_count(field, value, least, most, reason=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{field}: a whole number expected, got {value!r}")
    if not least <= value <= most:
        source = f" ({reason})" if reason else ""
        raise ValueError(f"{field}: {value} outside {least} to {most}{source}")


def check_grid(field, value, grid):
    if abs(value / grid - round(value / grid)) > 1e-6:
        raise ValueError(f"{field}: {value} um is off the {grid} um grid")


def frozen(value):
    """Lists and tuples, nested ones too, as tuples; anything else unchanged."""
    if isinstance(value, (list, tuple)):
        return tuple(frozen(item) for item in value)
    return value


class Primitive:
    """Validation on construction, and the GDS and LEF views of a plan."""

    sequences = ()

    def __post_init__(self):
        # A list given for a sequence field is stored as a tuple, so that the
        # instance stays hashable and equal to one built from tuples
        for field in self.sequences:
            object.__setattr__(self, field, frozen(getattr(self, field)))

        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"name: a cell name of letters, digits and _ expected, got {self.name!r}")
        self.validate(Kit(self.kit))

    def validate(self, kit):
        raise NotImplementedError

    def plan(self):
        raise NotImplementedError

    def placed_plan(self):
        """The plan moved so that its boundary starts at the origin."""
        plan = self.plan()
        moved = Plan()
        moved.merge(plan, -plan.boundary.x0, -plan.boundary.y0)
        moved.boundary = plan.boundary.moved(-plan.boundary.x0, -plan.boundary.y0)
        return moved

    # ------------------------------------------------------------------------
    # GDS
    # ------------------------------------------------------------------------

    def draw(self, layout):
        """Draw the cell into a KLayout layout whose technology is sg13g2."""
        import pya

        kit = Kit(self.kit)
        plan = self.placed_plan()
        cell = layout.create_cell(self.name)

        by_layer = {}
        for layer, rect in plan.shapes:
            by_layer.setdefault(layer, pya.Region()).insert(
                pya.Box(rect.x0, rect.y0, rect.x1, rect.y1))
        by_layer.setdefault("prBoundary.drawing", pya.Region()).insert(
            pya.Box(plan.boundary.x0, plan.boundary.y0, plan.boundary.x1, plan.boundary.y1))
        for layer, region in by_layer.items():
            cell.shapes(layout.layer(*kit.layer(layer))).insert(region.merged())

        for layer, text, x, y in plan.labels:
            cell.shapes(layout.layer(*kit.layer(layer))).insert(pya.Text(text, x, y))

        for device in plan.devices:
            variant = layout.create_cell(device.pcell, PDK_LIBRARY, dict(device.params))
            if variant is None:
                raise ValueError(f"{PDK_LIBRARY} has no PCell {device.pcell}; is KLAYOUT_PATH set?")
            transform = pya.Trans(pya.Trans.M90 if device.mirror else pya.Trans.R0,
                                  device.x, device.y)
            placed = variant.bbox().transformed(transform)
            drawn = Rect(placed.left, placed.bottom, placed.right, placed.top)
            if drawn != device.extent:
                raise ValueError(
                    f"{device.pcell} {dict(device.params)} spans {drawn}, the plan expects "
                    f"{device.extent}; the kit's PCell has changed")
            cell.insert(pya.CellInstArray(variant.cell_index(), transform))
        return cell

    # ------------------------------------------------------------------------
    # LEF
    # ------------------------------------------------------------------------

    def lef(self):
        plan = self.placed_plan()
        box = plan.boundary
        lines = [
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            "",
            f"MACRO {self.name}",
            "  CLASS BLOCK ;",
            f"  FOREIGN {self.name} 0 0 ;",
            "  ORIGIN 0 0 ;",
            f"  SIZE {box.width / 1000:.3f} BY {box.height / 1000:.3f} ;",
            "  SYMMETRY X Y ;",
        ]

        pin_rects = set()
        for port in self.ports:
            if port not in plan.pins:
                raise ValueError(f"{self.name}: port {port} has no pin shape")
            lines += [f"  PIN {port}",
                      "    DIRECTION INOUT ;",
                      f"    USE {self.port_use(port)} ;",
                      "    PORT"]
            for layer in LEF_LAYERS:
                rects = [rect for pin_layer, rect in plan.pins[port] if pin_layer == layer]
                if rects:
                    lines.append(f"      LAYER {layer} ;")
                    lines += [f"        RECT {lef_rect(rect)} ;" for rect in rects]
                    pin_rects.update((f"{layer}.drawing", rect) for rect in rects)
            lines += ["    END", f"  END {port}"]

        # Obstruction over each piece of metal that no pin covers, device metal included.
        # A piece inside a larger one is left out, so pins stay reachable.
        obstructions = {}
        for layer, rect in plan.shapes:
            name, purpose = layer.split(".")
            if name in LEF_LAYERS and purpose == "drawing" and (layer, rect) not in pin_rects:
                obstructions.setdefault(name, []).append(rect)
        for name, rect in plan.blockages:
            obstructions.setdefault(name, []).append(rect)
        for device in plan.devices:
            for name in device_metals(device):
                obstructions.setdefault(name, []).append(device.extent)
        if obstructions:
            lines.append("  OBS")
            for layer in LEF_LAYERS:
                if layer in obstructions:
                    lines.append(f"    LAYER {layer} ;")
                    lines += [f"      RECT {lef_rect(rect)} ;" for rect in outermost(obstructions[layer])]
            lines.append("  END")

        lines += [f"END {self.name}", "", "END LIBRARY", ""]
        return "\n".join(lines)

    def port_use(self, port):
        if port in ("SUB", "GND"):
            return "GROUND"
        if port in ("NW", "VCC", "VCCB"):
            return "POWER"
        return "SIGNAL"


def device_metals(device):
    """Metal layers the kit's PCell draws inside a device."""
    return {"npn13G2": ("Metal1", "Metal2"),
            "cmim": ("Metal5", "TopMetal1")}.get(device.pcell, ("Metal1",))


def outermost(rects):
    """Distinct rectangles that no other one contains, in drawing order."""
    unique = list(dict.fromkeys(rects))
    return [rect for index, rect in enumerate(unique)
            if not any(other.contains(rect) for other_index, other in enumerate(unique)
                       if other_index != index)]


def lef_rect(rect):
    return " ".join(f"{value / 1000:.3f}" for value in (rect.x0, rect.y0, rect.x1, rect.y1))
