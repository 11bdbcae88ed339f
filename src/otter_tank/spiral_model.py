# ==============================================================================
# spiral_model.py   Closed-form model of the TopMetal2 square spiral
# ==============================================================================

import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .itf import EPSILON_0, ITF_TYPICAL, read_itf
from .kit import TECH_JSON, Kit

MU_0 = 4e-7 * math.pi

SPIRAL_LAYER = "TopMetal2"
UNDERPASS_LAYER = "TopMetal1"
VIA_LAYER = "TopVia2"
VIA_RULES = ("TV2_a", "TV2_b", "TV2_c", "TV2_d")

DESIGN_FREQUENCY = 2.7e9

# ------------------------------------------------------------------------------
# Model constants
# ------------------------------------------------------------------------------

# Square coefficients c1 to c4 of the current sheet expression
CURRENT_SHEET = (1.27, 2.07, 0.18, 0.13)

# Grover's constant of the rectangular bar
BAR_CONSTANT = 0.50049

# The ITF holds no substrate. Resistivity (ohm m) and permittivity are those of
# the bulk silicon in IHP's openEMS stack-up, and the depth (um) is this model's
# own assumption for the return through the surface contacts around the spiral.
SILICON_PERMITTIVITY = 11.9
SUBSTRATE_RESISTIVITY = 0.5
SUBSTRATE_DEPTH = 65.0

# The kit gives no temperature coefficient for its metals, so the spiral's
# series resistance takes that of bulk aluminium (per K, from 27 C), which is
# above a thin film's and so errs towards more loss when hot.
METAL_TEMPERATURE_COEFFICIENT = 4.0e-3

# Validity ranges
TURNS_RANGE = (2.0, 8.0)
FILL_RANGE = (0.1, 0.8)
MOST_SPACING_OVER_WIDTH = 3.0

# Fixed-point steps of the self resonance inside the SPICE model
RESONANCE_STEPS = 12

PLANNED = {"turns": 7.5, "width": 8.0, "spacing": 2.1, "outer": 330.0, "feed": 20.0}

DIRECTIONS = ((1, 0), (0, 1), (-1, 0), (0, -1))


# ------------------------------------------------------------------------------
# Geometry and its limits
# ------------------------------------------------------------------------------

def inner_size(turns, width, spacing, outer):
    return outer - 2 * turns * width - 2 * (turns - 1) * spacing


def fill_ratio(turns, width, spacing, outer):
    inner = inner_size(turns, width, spacing, outer)
    return (outer - inner) / (outer + inner)


def check_geometry(turns, width, spacing, outer, feed=None):
    """Raise ValueError naming the field and the limit of any value out of range."""
    values = {"turns": turns, "width": width, "spacing": spacing, "outer": outer}
    if feed is not None:
        values["feed"] = feed
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ValueError(f"{name}: a finite number expected, got {value!r}")
        if value <= 0:
            raise ValueError(f"{name}: {value} must be positive")

    if abs(4 * turns - round(4 * turns)) > 1e-9:
        raise ValueError(f"turns: {turns} is not a multiple of 0.25")
    least, most = TURNS_RANGE
    if not least <= turns <= most:
        raise ValueError(f"turns: {turns} outside {least} to {most} (current sheet range)")
    if spacing > MOST_SPACING_OVER_WIDTH * width:
        raise ValueError(f"spacing: {spacing} um exceeds {MOST_SPACING_OVER_WIDTH} x width "
                         f"= {MOST_SPACING_OVER_WIDTH * width} um (current sheet range)")
    inner = inner_size(turns, width, spacing, outer)
    if inner <= 0:
        raise ValueError(f"outer: {outer} um leaves no inner opening for {turns} turns "
                         f"(inner size {inner:.3f} um)")
    fill = fill_ratio(turns, width, spacing, outer)
    least, most = FILL_RANGE
    if not least <= fill <= most:
        raise ValueError(f"outer: fill ratio {fill:.6f} outside {least} to {most} "
                         "(current sheet range)")
    last = (outer - width) - math.floor((round(4 * turns) - 2) / 2) * (width + spacing)
    if last < width:
        raise ValueError(f"outer: {outer} um leaves the innermost segment {last:.3f} um, "
                         f"shorter than the width {width} um")
    if feed is not None and feed <= width + spacing:
        raise ValueError(f"feed: {feed} um must exceed width + spacing = "
                         f"{width + spacing} um, where the underpass rises")


def centreline(turns, width, spacing, outer, feed):
    """Conductor path from LA to LB as (layer, (x0, y0), (x1, y1)) in um."""
    check_geometry(turns, width, spacing, outer, feed)
    start = -(outer - width) / 2
    pitch = width + spacing
    count = round(4 * turns)
    edge = outer / 2

    # LA feed, drawn from the corner in -y, listed in the direction of the current
    path = [(SPIRAL_LAYER, (start, -edge - feed), (start, start))]

    # Spiral, outer turn first
    x, y = start, start
    for k in range(count):
        length = (outer - width) - (max(k - 1, 0) // 2) * pitch
        dx, dy = DIRECTIONS[k % 4]
        end = (x + dx * length, y + dy * length)
        path.append((SPIRAL_LAYER, (x, y), end))
        x, y = end

    # Underpass to its landing one spacing clear of the outer edge, then the LB feed
    dx, dy = DIRECTIONS[(count - 1) % 4]
    rise = edge + spacing + width / 2
    along = x * dx + y * dy
    under_end = (x + dx * (rise - along), y + dy * (rise - along))
    path.append((UNDERPASS_LAYER, (x, y), under_end))
    path.append((SPIRAL_LAYER, under_end, (x + dx * (edge + feed - along),
                                           y + dy * (edge + feed - along))))
    return path


def segment_length(segment):
    _, (x0, y0), (x1, y1) = segment
    return abs(x1 - x0) + abs(y1 - y0)


@dataclass(frozen=True)
class Lengths:
    """Closed-form conductor lengths in um, the same sums the SPICE model makes."""

    spiral: float
    feed_a: float
    feed_b: float
    underpass: float
    crossings: int

    @property
    def top(self):
        return self.spiral + self.feed_a + self.feed_b


def lengths(turns, width, spacing, outer, feed):
    check_geometry(turns, width, spacing, outer, feed)
    count = round(4 * turns)
    pitch = width + spacing
    crossings = math.floor(turns + 1e-9)
    spiral = count * (outer - width) - pitch * ((count - 2) ** 2 // 4)
    underpass = spacing + width + crossings * pitch
    return Lengths(spiral, feed + width / 2, feed - spacing - width / 2, underpass, crossings)


# ------------------------------------------------------------------------------
# Inductance
# ------------------------------------------------------------------------------

def current_sheet_inductance(turns, width, spacing, outer):
    """Spiral body inductance in H from the current sheet expression."""
    check_geometry(turns, width, spacing, outer)
    c1, c2, c3, c4 = CURRENT_SHEET
    inner = inner_size(turns, width, spacing, outer)
    average = (outer + inner) / 2 * 1e-6
    fill = fill_ratio(turns, width, spacing, outer)
    return (MU_0 * turns ** 2 * average * c1 / 2
            * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2))


def bar_inductance(length, width, thickness):
    """Self inductance in H of a straight rectangular bar, sizes in um."""
    section = width + thickness
    return (MU_0 / (2 * math.pi) * length * 1e-6
            * (math.log(2 * length / section) + BAR_CONSTANT + section / (3 * length)))


def _mean_distance(distance, width):
    # Greenhouse's series for the geometric mean distance of two equal bars
    if distance <= width:
        return distance
    ratio = (width / distance) ** 2
    series = sum(ratio ** k / divisor for k, divisor in
                 ((1, 12), (2, 60), (3, 168), (4, 360), (5, 660)))
    return distance * math.exp(-series)


def _filament_term(z, distance):
    return z * math.asinh(z / distance) - math.hypot(z, distance)


def _mutual(first, second, heights, width):
    """Mutual inductance in H of two segments, signed by their current directions."""
    layer_a, (ax0, ay0), (ax1, ay1) = first
    layer_b, (bx0, by0), (bx1, by1) = second
    horizontal_a = ay0 == ay1
    if horizontal_a != (by0 == by1):
        return 0.0
    if horizontal_a:
        a0, a1, b0, b1 = ax0, ax1, bx0, bx1
        offset = ay0 - by0
    else:
        a0, a1, b0, b1 = ay0, ay1, by0, by1
        offset = ax0 - bx0
    sign = 1.0 if (a1 - a0) * (b1 - b0) > 0 else -1.0
    a0, a1 = sorted((a0, a1))
    b0, b1 = sorted((b0, b1))
    spread = math.hypot(offset, heights[layer_a] - heights[layer_b])

    # Collinear pieces keep a tiny distance, whose logarithm cancels in the sum
    distance = max(_mean_distance(spread, width), 1e-9)
    total = (_filament_term(a1 - b0, distance) - _filament_term(a1 - b1, distance)
             - _filament_term(a0 - b0, distance) + _filament_term(a0 - b1, distance))
    return sign * MU_0 / (4 * math.pi) * total * 1e-6


def greenhouse_inductance(turns, width, spacing, outer, feed=None, table=None):
    """Partial inductance sum in H over the spiral segments, or the whole path with feed."""
    table = table or read_itf()
    if feed is None:
        # Windings only, which no feed length changes
        path = centreline(turns, width, spacing, outer, width + spacing + 1.0)
        path = path[1:1 + round(4 * turns)]
    else:
        path = centreline(turns, width, spacing, outer, feed)
    thickness = {name: table.conductor(name).thickness
                 for name in (SPIRAL_LAYER, UNDERPASS_LAYER)}
    heights = {name: (table.conductor(name).bottom + table.conductor(name).top) / 2
               for name in (SPIRAL_LAYER, UNDERPASS_LAYER)}

    total = sum(bar_inductance(segment_length(s), width, thickness[s[0]]) for s in path)
    for i, first in enumerate(path):
        for second in path[i + 1:]:
            total += 2 * _mutual(first, second, heights, width)
    return total


# ------------------------------------------------------------------------------
# Resistance
# ------------------------------------------------------------------------------

def skin_factor(resistivity, thickness, frequency):
    """AC over DC resistance with the current in delta (1 - exp(-t/delta)), t in um."""
    depth = math.sqrt(resistivity / (math.pi * frequency * MU_0))
    thickness = thickness * 1e-6
    return thickness / (depth * (1 - math.exp(-thickness / depth)))


def via_rules(kit):
    """TopVia2 size, space and the larger of its two enclosures, in um."""
    size, space, below, above = (kit.rule(name) for name in VIA_RULES)
    return size, space, max(below, above)


def via_count(width, kit=None):
    """TopVia2 cuts that a width x width landing holds, from the kit's TV2 rules."""
    size, space, enclosure = via_rules(kit or Kit())
    per_side = math.floor((width - 2 * enclosure + space) / (size + space) + 1e-6)
    if per_side < 1:
        raise ValueError(f"width: {width} um holds no {VIA_LAYER} cut "
                         f"(size {size}, enclosure {enclosure} um)")
    return per_side ** 2


# ------------------------------------------------------------------------------
# Pi elements
# ------------------------------------------------------------------------------

def _shunt_capacitance(omega, cox, csi, rsi):
    """Yue and Wong's Cp of one oxide and substrate branch."""
    w2 = omega ** 2
    return cox * (1 + w2 * (cox + csi) * csi * rsi ** 2) / (1 + w2 * (cox + csi) ** 2 * rsi ** 2)


def _resonance_factor(omega, inductance, resistance, cox, cs, csi, rsi):
    capacitance = cs + _shunt_capacitance(omega, cox / 2, csi / 2, 2 * rsi)
    return 1 - resistance ** 2 * capacitance / inductance - omega ** 2 * inductance * capacitance


def _bisect(function, low, high, steps=200):
    """Root of a function that is positive at low and negative at high (log steps)."""
    if function(low) <= 0 or function(high) >= 0:
        raise ValueError("no resonance between "
                         f"{low / (2 * math.pi):.3g} and {high / (2 * math.pi):.3g} Hz")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@dataclass(frozen=True)
class PiElements:
    """Totals of the spiral's pi model (H, ohm, F, Hz), one or two sections."""

    inductance: float
    resistance: float
    cox: float
    cs: float
    csi: float
    rsi: float
    self_resonance: float
    sections: int
    frequency: float

    def branches(self):
        """(series R, series L, shunt fractions at the nodes LA, middle, LB)."""
        if self.sections == 1:
            return self.resistance, self.inductance, (0.5, 0.5)
        return self.resistance / 2, self.inductance / 2, (0.25, 0.5, 0.25)

    def shunt(self, fraction, frequency):
        """Admittance of the oxide and substrate branch that holds `fraction` of the totals."""
        omega = 2 * math.pi * frequency
        oxide = 1 / (1j * omega * self.cox * fraction)
        substrate = 1 / (fraction / self.rsi + 1j * omega * self.csi * fraction)
        return 1 / (oxide + substrate)

    def impedance(self, frequency):
        """Impedance at LA with LB and SUB at AC ground, of the chosen network."""
        omega = 2 * math.pi * frequency
        resistance, inductance, fractions = self.branches()
        series = resistance + 1j * omega * inductance
        admittance = 1 / series
        for fraction in fractions[1:-1]:
            admittance = 1 / (series + 1 / (admittance + self.shunt(fraction, frequency)))
        return 1 / (admittance + self.shunt(fractions[0], frequency) + 1j * omega * self.cs)

    def resonance(self, load=0.0):
        """Frequency in Hz where Im(Z) at LA crosses zero, with `load` F across LA."""
        def reactance(omega):
            return (1 / (1 / self.impedance(omega / (2 * math.pi)) + 1j * omega * load)).imag

        return _bisect(reactance, 2 * math.pi * 1e6, 2 * math.pi * 1e13) / (2 * math.pi)

    def quality(self, frequency):
        z = self.impedance(frequency)
        return z.imag / z.real


def pi_elements(turns, width, spacing, outer, feed, frequency=DESIGN_FREQUENCY,
                resistivity=SUBSTRATE_RESISTIVITY, depth=SUBSTRATE_DEPTH, table=None,
                kit=None):
    """The pi model of one spiral, sizes in um, at `frequency` in Hz."""
    table = table or read_itf()
    kit = kit or Kit()
    size = lengths(turns, width, spacing, outer, feed)
    top = table.conductor(SPIRAL_LAYER)
    under = table.conductor(UNDERPASS_LAYER)
    via = table.via(VIA_LAYER)

    inductance = (current_sheet_inductance(turns, width, spacing, outer)
                  + bar_inductance(size.feed_a, width, top.thickness)
                  + bar_inductance(size.feed_b, width, top.thickness)
                  + bar_inductance(size.underpass, width, under.thickness))

    resistance = (top.sheet_resistance * size.top / width
                  * skin_factor(top.resistivity, top.thickness, frequency)
                  + under.sheet_resistance * size.underpass / width
                  * skin_factor(under.resistivity, under.thickness, frequency)
                  + 2 * via.resistance / via_count(width, kit))

    top_gap, top_permittivity = table.gap("substrate", SPIRAL_LAYER)
    under_gap, under_permittivity = table.gap("substrate", UNDERPASS_LAYER)
    cross_gap, cross_permittivity = table.gap(UNDERPASS_LAYER, SPIRAL_LAYER)
    cox = EPSILON_0 * width * 1e-6 * (top_permittivity * size.top / top_gap
                                      + under_permittivity * size.underpass / under_gap)
    cs = EPSILON_0 * cross_permittivity * size.crossings * width ** 2 * 1e-6 / cross_gap

    # Substrate under the drawn metal, each underpass crossing counted once
    area = (width * (size.top + size.underpass) - size.crossings * width ** 2) * 1e-12
    csi = EPSILON_0 * SILICON_PERMITTIVITY * area / (depth * 1e-6)
    rsi = resistivity * depth * 1e-6 / area

    resonance = _bisect(
        lambda w: _resonance_factor(w, inductance, resistance, cox, cs, csi, rsi),
        2 * math.pi * 1e6, 2 * math.pi * 1e13) / (2 * math.pi)
    if frequency < resonance / 2:
        sections = 1
    elif frequency < resonance:
        sections = 2
    else:
        raise ValueError(f"frequency: {frequency / 1e9:.3f} GHz is not below the self "
                         f"resonance of {resonance / 1e9:.3f} GHz (two-section limit)")
    return PiElements(inductance, resistance, cox, cs, csi, rsi, resonance, sections,
                      frequency)


# ------------------------------------------------------------------------------
# SPICE model
# ------------------------------------------------------------------------------

SUBCIRCUIT = """\
.subckt inductor2 LA LB SUB w={w} s={s} turns={turns} dout={dout} feed={feed}

* Kit constants
.param rsq_top    = {rsq_top}
.param t_top      = {t_top}
.param rsq_under  = {rsq_under}
.param t_under    = {t_under}
.param rpv        = {rpv}
.param via_size   = {via_size}
.param via_space  = {via_space}
.param via_encl   = {via_encl}
.param k_top      = {k_top}
.param k_under    = {k_under}
.param k_cross    = {k_cross}

* Model constants
.param kpi        = {kpi}
.param mu0        = {mu0}
.param eps_si     = {eps_si}
.param rho_sub    = {rho_sub}
.param depth      = {depth}
.param fdes       = {fdes}
.param c1         = {c1}
.param c2         = {c2}
.param c3         = {c3}
.param c4         = {c4}
.param bar_k      = {bar_k}
.param tc_metal   = {tc_metal}

* Geometry
.param nseg       = {{floor(4*turns + 0.5)}}
.param pitch      = {{w + s}}
.param din        = {{dout - 2*turns*w - 2*(turns - 1)*s}}
.param davg       = {{(dout + din)/2}}
.param fill       = {{(dout - din)/(dout + din)}}
.param ncross     = {{floor(turns + 1e-9)}}
.param lspiral    = {{nseg*(dout - w) - pitch*floor((nseg - 2)*(nseg - 2)/4 + 1e-6)}}
.param llast      = {{(dout - w) - floor((nseg - 2)/2 + 1e-6)*pitch}}
.param lfeeda     = {{feed + w/2}}
.param lfeedb     = {{feed - s - w/2}}
.param lunder     = {{s + w + ncross*pitch}}
.param ltop       = {{lspiral + lfeeda + lfeedb}}

* Inductance, current sheet body and straight bars
.param lbody      = {{mu0*turns*turns*davg*c1/2*(ln(c2/fill) + c3*fill + c4*fill*fill)}}
.param lfa        = {{mu0/(2*kpi)*lfeeda*(ln(2*lfeeda/(w + t_top)) + bar_k + (w + t_top)/(3*lfeeda))}}
.param lfb        = {{mu0/(2*kpi)*lfeedb*(ln(2*lfeedb/(w + t_top)) + bar_k + (w + t_top)/(3*lfeedb))}}
.param lup        = {{mu0/(2*kpi)*lunder*(ln(2*lunder/(w + t_under)) + bar_k + (w + t_under)/(3*lunder))}}
.param ltot       = {{lbody + lfa + lfb + lup}}

* Resistance, skin effect at fdes and the TopVia2 arrays at both underpass ends
.param dskin_top  = {{sqrt(rsq_top*t_top/(kpi*fdes*mu0))}}
.param dskin_und  = {{sqrt(rsq_under*t_under/(kpi*fdes*mu0))}}
.param skin_top   = {{t_top/(dskin_top*(1 - exp(-t_top/dskin_top)))}}
.param skin_und   = {{t_under/(dskin_und*(1 - exp(-t_under/dskin_und)))}}
.param vside      = {{floor((w - 2*via_encl + via_space)/(via_size + via_space) + 1e-6)}}
.param rtot       = {{rsq_top*ltop/w*skin_top + rsq_under*lunder/w*skin_und + 2*rpv/(vside*vside)}}

* Oxide, underpass overlap and substrate
.param cox        = {{w*(k_top*ltop + k_under*lunder)}}
.param cs         = {{k_cross*ncross*w*w}}
.param area       = {{w*(ltop + lunder) - ncross*w*w}}
.param csi        = {{eps_si*area/depth}}
.param rsi        = {{rho_sub*depth/area}}

* Self resonance, LB and SUB grounded, by fixed-point steps on the Yue and Wong factor
.param cox2       = {{cox/2}}
.param csi2       = {{csi/2}}
.param rsi2       = {{2*rsi}}
.param tau_a      = {{(cox2 + csi2)*rsi2}}
.param tau_b      = {{csi2*rsi2}}
.param om0        = {{1/sqrt(ltot*(cs + cox2))}}
{steps}
.param fsr        = {{om{last}/(2*kpi)}}

* One pi section below half the self resonance, else two with the same totals.
* A single section keeps a 1e-9 share in the middle branch, because a zero
* share would divide Rsi by zero.
.param ladder     = {{fdes >= fsr/2 ? 1 : 0}}
.param fend       = {{ladder ? 0.25 : 0.5}}
.param fmid       = {{ladder ? 0.5 : 1e-9}}

* Range, an instance outside it gets an infinite series resistance and stops
.param valid      = {{(turns >= {least_turns})*(turns <= {most_turns})*(abs(4*turns - nseg) < 1e-6)
+                   *(s <= {spacing_ratio}*w)*(din > 0)*(fill >= {least_fill})*(fill <= {most_fill})
+                   *(llast >= w)*(feed > w + s)*(vside >= 1)*(fdes < fsr)}}
.param guard      = {{1/valid}}

R1    LA   n1   {{rtot/2*guard}}  tc1={{tc_metal}}
L1    n1   nm   {{ltot/2}}
R2    nm   n2   {{rtot/2*guard}}  tc1={{tc_metal}}
L2    n2   LB   {{ltot/2}}
CS    LA   LB   {{cs}}

COXA  LA   sa   {{fend*cox}}
CSIA  sa   SUB  {{fend*csi}}
RSIA  sa   SUB  {{rsi/fend}}
COXM  nm   sm   {{fmid*cox}}
CSIM  sm   SUB  {{fmid*csi}}
RSIM  sm   SUB  {{rsi/fmid}}
COXB  LB   sb   {{fend*cox}}
CSIB  sb   SUB  {{fend*csi}}
RSIB  sb   SUB  {{rsi/fend}}
.ends inductor2
"""

STEP = """\
.param cp{k:<8} = {{cox2*(1 + om{k}*om{k}*tau_a*tau_b)/(1 + om{k}*om{k}*tau_a*tau_a)}}
.param om{next:<8} = {{sqrt((1 - rtot*rtot*(cs + cp{k})/ltot)/(ltot*(cs + cp{k})))}}"""


def _number(value):
    return f"{value:.10g}"


def model_text(name="spiral.lib", table=None, kit=None):
    """Text of the SPICE library holding .subckt inductor2 LA LB SUB."""
    table = table or read_itf()
    kit = kit or Kit()
    top = table.conductor(SPIRAL_LAYER)
    under = table.conductor(UNDERPASS_LAYER)
    via = table.via(VIA_LAYER)
    top_gap, top_permittivity = table.gap("substrate", SPIRAL_LAYER)
    under_gap, under_permittivity = table.gap("substrate", UNDERPASS_LAYER)
    cross_gap, cross_permittivity = table.gap(UNDERPASS_LAYER, SPIRAL_LAYER)
    size, space, enclosure = via_rules(kit)

    steps = "\n".join(STEP.format(k=k, next=k + 1) for k in range(RESONANCE_STEPS))
    values = {
        "w": PLANNED["width"] * 1e-6, "s": PLANNED["spacing"] * 1e-6,
        "dout": PLANNED["outer"] * 1e-6, "turns": PLANNED["turns"], "feed": PLANNED["feed"] * 1e-6,
        "rsq_top": top.sheet_resistance, "t_top": top.thickness * 1e-6,
        "rsq_under": under.sheet_resistance, "t_under": under.thickness * 1e-6,
        "rpv": via.resistance,
        "via_size": size * 1e-6, "via_space": space * 1e-6, "via_encl": enclosure * 1e-6,
        "k_top": EPSILON_0 * top_permittivity / (top_gap * 1e-6),
        "k_under": EPSILON_0 * under_permittivity / (under_gap * 1e-6),
        "k_cross": EPSILON_0 * cross_permittivity / (cross_gap * 1e-6),
        "kpi": math.pi, "mu0": MU_0, "eps_si": EPSILON_0 * SILICON_PERMITTIVITY,
        "rho_sub": SUBSTRATE_RESISTIVITY, "depth": SUBSTRATE_DEPTH * 1e-6,
        "fdes": DESIGN_FREQUENCY, "bar_k": BAR_CONSTANT,
        "tc_metal": METAL_TEMPERATURE_COEFFICIENT,
        "least_turns": TURNS_RANGE[0], "most_turns": TURNS_RANGE[1],
        "least_fill": FILL_RANGE[0], "most_fill": FILL_RANGE[1],
        "spacing_ratio": MOST_SPACING_OVER_WIDTH,
    }
    values.update(zip(("c1", "c2", "c3", "c4"), CURRENT_SHEET))
    values = {key: _number(value) for key, value in values.items()}

    banner = "* " + "=" * 78
    header = [
        banner,
        f"* {name:<17} Generated TopMetal2 spiral model, do not edit",
        banner,
        "* Generated by python3 -m otter_tank.spiral_model from these files of the kit",
        f"* {kit.name}:",
        f"*   {ITF_TYPICAL}  (heights, sheet resistances, TopVia2 RPV)",
        f"*   {TECH_JSON}  (TV2 rules)",
        "* Instance sizes in metres: w width, s spacing, dout outer size, turns,",
        "* feed feed length. Pins LA LB SUB as in the kit's inductor symbol.",
        "",
    ]
    body = SUBCIRCUIT.format(steps=steps, last=RESONANCE_STEPS, **values)
    return "\n".join(header) + body


def write_model(path):
    """Write the SPICE library of the spiral model to `path`."""
    path = Path(path)
    text = model_text(path.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def tank_load(model, frequency):
    """Capacitance in F across LA that tunes the spiral to `frequency`."""
    low, high = 0.0, 1e-12
    for _ in range(200):
        middle = (low + high) / 2
        if model.resonance(middle) > frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def substrate_sensitivity(centre=2.45e9):
    """Relative moves of the self resonance and of a tank tuned to `centre`.

    The planned spiral with a fixed capacitance that tunes it to `centre` stands
    for the filter's tank. Keys are (field, factor), values (self resonance, tank).
    """
    nominal = pi_elements(**PLANNED)
    load = tank_load(nominal, centre)
    moves = {}
    for field, value in (("resistivity", SUBSTRATE_RESISTIVITY), ("depth", SUBSTRATE_DEPTH)):
        for factor in (0.5, 2.0):
            model = pi_elements(**PLANNED, **{field: value * factor})
            moves[field, factor] = (model.self_resonance / nominal.self_resonance - 1,
                                    model.resonance(load) / centre - 1)
    return moves


def planned_figures():
    body = [PLANNED[key] for key in ("turns", "width", "spacing", "outer")]
    model = pi_elements(**PLANNED)
    # The model takes its sections at 2.7 GHz, so Q at 2.45 GHz is taken on that network
    centre = pi_elements(**PLANNED, frequency=2.45e9)
    omega = 2 * math.pi * 2.45e9
    rows = [
        ("L body, current sheet", current_sheet_inductance(*body) * 1e9, "nH"),
        ("L body, Greenhouse", greenhouse_inductance(*body) * 1e9, "nH"),
        ("L total", model.inductance * 1e9, "nH"),
        ("R at 2.7 GHz", model.resistance, "ohm"),
        ("R at 2.45 GHz", centre.resistance, "ohm"),
        ("Q of the metal, 2.45 GHz", omega * centre.inductance / centre.resistance, ""),
        ("Q at LA, 2.45 GHz", replace(centre, sections=model.sections).quality(2.45e9), ""),
        ("Cox", model.cox * 1e15, "fF"),
        ("Cs", model.cs * 1e15, "fF"),
        ("Csi", model.csi * 1e15, "fF"),
        ("Rsi", model.rsi, "ohm"),
        ("self resonance", model.self_resonance / 1e9, "GHz"),
        ("pi sections", model.sections, ""),
    ]
    for (field, factor), (resonance, tank) in substrate_sensitivity().items():
        rows.append((f"{field} x {factor:g}, self resonance", 100 * resonance, "%"))
        rows.append((f"{field} x {factor:g}, 2.45 GHz tank", 100 * tank, "%"))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m otter_tank.spiral_model OUT", file=sys.stderr)
        return 2
    try:
        path = write_model(argv[1])
        rows = planned_figures()
    except ValueError as error:
        print(f"spiral_model: {error}", file=sys.stderr)
        return 1

    print(f"wrote {path}")
    print("planned point: " + ", ".join(f"{key} {value:g}" for key, value in PLANNED.items()))
    for label, value, unit in rows:
        print(f"  {label:<36} {value:10.4g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
