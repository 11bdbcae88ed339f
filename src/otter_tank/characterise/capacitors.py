# ==============================================================================
# capacitors.py     CapArray values and ratio mismatch in ngspice
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

from ..cells import cell
from ..kit import Kit
from .common import (ROOT, CharacteriseError, extracted_subcircuit, read_text, report,
                     run_deck, samples, shown, spread)

CELL = "cap_array"
PAIRS = (("c1p", "c2p"), ("c1n", "c2n"))
FREQUENCY = 1e6
TOLERANCE = 0.03
PELGROM_FACTOR = 1.5
MISMATCH_LIBRARY = "capacitors_mod_mismatch.lib"
FIGURES = ROOT / "designs" / "primitives"
COMMAND = "python3 -m otter_tank.characterise.capacitors build/characterise/capacitors"

# The plate wiring and side buses add 1.6 fF to C1 and 2.0 fF to C2 (2.5 to 3.0 %), and a
# unit lost or added moves a capacitor by 16.7 % or more
WIRING_TOLERANCE = 0.04


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def hand_capacitance(kit, unit_um, count):
    """count units of C = caspec * side^2 + cpspec * 4 side, in F.

    cmim_caspec is 1.5 fF/um2 and cmim_cpspec 40 aF/um in the kit's tech
    parameters, so a 2.92 um unit holds 12.790 + 0.467 = 13.257 fF.
    """
    side = unit_um * 1e-6
    area = side * side
    perimeter = 4 * side
    return count * (kit.quantity("cmim_caspec") * area
                    + kit.quantity("cmim_cpspec") * perimeter)


def relative_error(measured, expected):
    if not all(isinstance(value, (int, float)) and math.isfinite(value)
               for value in (measured, expected)) or expected == 0:
        raise CharacteriseError(
            f"a relative error needs finite values and a nonzero expectation, "
            f"got {measured!r} against {expected!r}")
    return measured / expected - 1


def check_hand(label, measured, expected, tolerance=TOLERANCE):
    error = relative_error(measured, expected)
    if abs(error) > tolerance:
        raise CharacteriseError(
            f"{label}: simulated {measured * 1e15:.3f} fF is {error * 100:+.2f} % from the "
            f"hand figure {expected * 1e15:.3f} fF, beyond {tolerance * 100:g} %")
    return error


# ------------------------------------------------------------------------------
# Pelgrom estimate
# ------------------------------------------------------------------------------

def mismatch_model(text):
    """Relative sigma per sqrt(um2) of one cap_cmim, from the kit's mismatch library.

    The library scales each instance by 1 + (agauss(1, a, n) - 1) / sqrt(l w / um2),
    a draw per instance whose sigma is a / n per unit of root area.
    """
    body = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends\s+cap_cmim\b", text,
                     re.S | re.M | re.I)
    if not body:
        raise CharacteriseError("mismatch library: no .subckt cap_cmim")
    body = body.group(1)

    switch = re.search(r"^\.param\s+mm_ok\s*=\s*(\S+)", body, re.M | re.I)
    draw = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*([^,\s]+)\s*,\s*([^,\s]+)\s*,"
                     r"\s*\(\s*mm_ok\s*!=\s*1\s*\?\s*(\S+)\s*:\s*(\S+)\s*\)\s*\)'", body, re.I)
    scale = re.search(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'",
                      body.replace(" ", ""), re.I)
    if not switch or not draw or not scale:
        raise CharacteriseError(
            "mismatch library: cap_cmim holds no mm_ok switch, agauss draw and root-area "
            "scale of the expected form")
    try:
        enabled = float(switch.group(1)) == 1
        nominal, variation = float(draw.group(1)), float(draw.group(2))
        count = float(draw.group(4) if enabled else draw.group(3))
    except ValueError:
        raise CharacteriseError("mismatch library: a cap_cmim draw figure is no number") from None
    if count == 0:
        return 0.0
    if nominal <= 0 or variation < 0 or count < 0:
        raise CharacteriseError(
            f"mismatch library: agauss({nominal}, {variation}, {count}) cannot be read as a "
            f"relative sigma")
    return variation / count / nominal


def unit_sigma(kit, unit_um):
    """Relative sigma of one unit from the kit's mismatch library."""
    path = kit.path / "libs.tech" / "ngspice" / "models" / MISMATCH_LIBRARY
    return mismatch_model(read_text(path, "mismatch library")) / math.sqrt(unit_um * unit_um)


def ratio_sigma(sigma, first, second):
    """Relative sigma of C1 / (C1 + C2) for first and second units of one sigma.

    With r the ratio, dr / r = (1 - r) (dC1 / C1 - dC2 / C2), and each sum of
    independent units has a relative sigma of sigma / sqrt(units).
    """
    for value in (first, second):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise CharacteriseError(f"a unit count of 1 or more expected, got {value!r}")
    ratio = first / (first + second)
    return (1 - ratio) * sigma * math.sqrt(1 / first + 1 / second)


def check_pelgrom(label, simulated, estimate, factor=PELGROM_FACTOR):
    if estimate <= 0:
        raise CharacteriseError(f"{label}: the kit models no mismatch, so nothing to compare")
    if simulated <= 0:
        raise CharacteriseError(
            f"{label}: the Monte Carlo drew nothing (sigma zero); is the mismatch library in use?")
    quotient = simulated / estimate
    if not 1 / factor <= quotient <= factor:
        raise CharacteriseError(
            f"{label}: simulated sigma {simulated * 100:.4f} % is {quotient:.2f} times the "
            f"Pelgrom estimate {estimate * 100:.4f} %, outside a factor of {factor:g}")
    return quotient


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def ac_deck(title, library, subcircuit, name, labels, driven, plate="top"):
    """One plate of one capacitor driven at FREQUENCY, every other port held at 0 V.

    Each port has its own source, so c_through is the charge that reaches the
    driven capacitor's other plate and c_total all that leaves the driven plate.
    """
    other = "bot" if plate == "top" else "top"
    sources = []
    nodes = []
    for label in labels:
        for end in ("top", "bot"):
            node = f"{label}_{end}"
            stimulus = " ac 1" if (label, end) == (driven, plate) else ""
            sources.append(f"v{node} {node} 0 dc 0{stimulus}")
            nodes.append(node)
    omega = f"(2*pi*{FREQUENCY:g})"
    return "\n".join([
        title,
        f".lib cornerCAP.lib {library}",
        subcircuit.rstrip(),
        *sources,
        f"xdut {' '.join(nodes)} 0 {name}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c_through = abs(imag(i(v{driven}_{other}))/{omega})",
        f"let c_total = abs(imag(i(v{driven}_{plate}))/{omega})",
        "print c_through c_total",
        ".endc",
        ".end",
        ""])


def mismatch_deck(subcircuit, name, labels):
    """Every top plate driven at once, which the SPICE view allows as it holds no coupling."""
    sources = []
    nodes = []
    for label in labels:
        sources.append(f"v{label}_top {label}_top 0 dc 0 ac 1")
        sources.append(f"v{label}_bot {label}_bot 0 dc 0")
        nodes += [f"{label}_top", f"{label}_bot"]
    omega = f"(2*pi*{FREQUENCY:g})"
    lets = [f"let c_{label} = abs(imag(i(v{label}_bot))/{omega})" for label in labels]
    return "\n".join([
        f"{name} capacitors with mismatch",
        ".lib cornerCAP.lib cap_typ_mismatch",
        subcircuit.rstrip(),
        *sources,
        f"xdut {' '.join(nodes)} 0 {name}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        *lets,
        "print " + " ".join(f"c_{label}" for label in labels),
        ".endc",
        ".end",
        ""])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def hand_check(folder, primitive, kit):
    """Figures of the SPICE view against the hand calculation, checked on the way."""
    labels = [label for label, _ in primitive.capacitors]
    figures = [("unit_um", primitive.unit), ("frequency_hz", FREQUENCY)]
    for label, count in primitive.capacitors:
        deck = ac_deck(f"{primitive.name} {label} hand check", "cap_typ", primitive.spice(),
                       primitive.name, labels, label)
        measured = run_deck(Path(folder) / label, deck, ["c_through"])["c_through"]
        expected = hand_capacitance(kit, primitive.unit, count)
        error = check_hand(label, measured, expected)
        figures += [(f"{label}_units", count), (f"{label}_hand_ff", expected * 1e15),
                    (f"{label}_sim_ff", measured * 1e15), (f"{label}_error_pct", error * 100)]
    return figures


def monte_carlo(folder, primitive, kit, pairs=PAIRS):
    labels = [label for label, _ in primitive.capacitors]
    units = dict(primitive.capacitors)
    runs = samples(folder, mismatch_deck(primitive.spice(), primitive.name, labels),
                   [f"c_{label}" for label in labels])
    sigma = unit_sigma(kit, primitive.unit)
    figures = [("samples", len(runs)), ("unit_sigma_pct", sigma * 100)]
    failures = []
    for first, second in pairs:
        ratios = [run[f"c_{first}"] / (run[f"c_{first}"] + run[f"c_{second}"]) for run in runs]
        mean, deviation = spread(ratios)
        simulated = deviation / mean
        estimate = ratio_sigma(sigma, units[first], units[second])
        try:
            quotient = check_pelgrom(f"{first}/({first}+{second})", simulated, estimate)
        except CharacteriseError as error:
            failures.append(str(error))
            quotient = simulated / estimate if estimate > 0 else float("nan")
        figures += [(f"ratio_{first}_mean", mean), (f"ratio_{first}_sigma_pct", simulated * 100),
                    (f"ratio_{first}_pelgrom_pct", estimate * 100),
                    (f"ratio_{first}_over_pelgrom", quotient)]
    return figures, failures


def extracted_check(folder, primitive, kit, netlist):
    """Through and total capacitance of each capacitor in the extracted netlist.

    The through figure is held to the hand figure with the wiring's share. The
    plates' capacitance to other nets has no hand figure and is only reported.
    """
    subcircuit = extracted_subcircuit(netlist, primitive.name)
    labels = [label for label, _ in primitive.capacitors]
    figures = []
    for label, count in primitive.capacitors:
        values = {}
        for plate in ("top", "bot"):
            deck = ac_deck(f"{primitive.name} {label} extracted", "cap_typ", subcircuit,
                           primitive.name, labels, label, plate)
            values[plate] = run_deck(Path(folder) / f"{label}_{plate}", deck,
                                     ["c_through", "c_total"])
        through = values["top"]["c_through"]
        expected = hand_capacitance(kit, primitive.unit, count)
        wiring = check_hand(f"{label} extracted", through, expected, WIRING_TOLERANCE)
        figures += [(f"{label}_extracted_ff", through * 1e15),
                    (f"{label}_wiring_pct", wiring * 100),
                    (f"{label}_top_to_others_ff", (values["top"]["c_total"] - through) * 1e15),
                    (f"{label}_bot_to_others_ff",
                     (values["bot"]["c_total"] - values["bot"]["c_through"]) * 1e15)]
    return figures


def extracted_report(folder, netlist, name=CELL):
    """The figures file text of the extracted netlist's runs."""
    primitive = cell(name)
    figures = extracted_check(folder, primitive, Kit(primitive.kit), netlist)
    return report(f"signoff extract signoff/qfilter.toml {name}; {COMMAND} --extracted "
                  f"{shown(netlist)}  (cap_typ)", figures)


def characterise(folder, name=CELL):
    """The figures file text of the hand check and the Monte Carlo, and any failures."""
    primitive = cell(name)
    kit = Kit(primitive.kit)
    folder = Path(folder)
    figures = hand_check(folder / "hand", primitive, kit)
    mismatch, failures = monte_carlo(folder / "mismatch", primitive, kit)
    return report(f"{COMMAND}  (SPICE view, cap_typ and cap_typ_mismatch)",
                  figures + mismatch), failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m otter_tank.characterise.capacitors")
    parser.add_argument("out", type=Path, help="folder for the ngspice runs")
    parser.add_argument("--figures", type=Path, default=FIGURES,
                        help="folder of the figures files (default designs/primitives)")
    parser.add_argument("--extracted", type=Path,
                        help="netlist from signoff extract, for a second figures file")
    options = parser.parse_args(argv)

    try:
        text, failures = characterise(options.out)
        options.figures.mkdir(parents=True, exist_ok=True)
        (options.figures / f"{CELL}.txt").write_text(text)
        print(text, end="")
        if options.extracted:
            extracted = extracted_report(options.out / "extracted", options.extracted)
            (options.figures / f"{CELL}_extracted.txt").write_text(extracted)
            print(extracted, end="")
    except CharacteriseError as error:
        sys.exit(f"capacitors: {error}")
    if failures:
        sys.exit("capacitors: " + "; ".join(failures))


if __name__ == "__main__":
    main()
