# ==============================================================================
# mirror.py         MirrorArray ratios and their mismatch against Pelgrom
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

from ..cells import cell
from ..kit import Kit
from ..primitives.mirror_array import RES_WIDTH
from .common import (SAMPLES, CharacteriseError, extracted_subcircuit, read_text, report,
                     run_deck, samples, spread)
from .resistors import MISMATCH_CARD, kit_card, segment_sigma

CELL = "mirror_array"
REFERENCE_CURRENT = 100e-6
TOLERANCE = 0.03
MATCH_FACTOR = 1.5
FIGURES = Path("designs/primitives/mirror_array.txt")
COMMAND = ("signoff extract signoff/qfilter.toml mirror_array; python3 -m "
           "otter_tank.characterise.mirror build/characterise/mirror "
           "--extracted build/extracted/mirror_array.spice")

MODELS = Path("libs.tech") / "ngspice" / "models"
MOS_PARAMETERS = "sg13g2_moshv_mismatch.lib"
MOS_CARD = "sg13g2_moshv_mod_mismatch.lib"

NOMINAL = (("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"))
MISMATCH = (("cornerMOShv.lib", "mos_tt_mismatch"), ("cornerRES.lib", "res_typ_mismatch"))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


def deck(mirror, subcircuit, libraries, probes=True):
    """REF fed with the reference current, G on REF, each drain held at V(REF)."""
    outputs = range(1, mirror.outputs + 1)
    drains = " ".join(f"d{index}" for index in outputs)
    lines = [f"{mirror.name} ratios at {REFERENCE_CURRENT * 1e6:g} uA into REF"]
    lines += [f".lib {library} {section}" for library, section in libraries]
    lines += [".temp 27", subcircuit.strip(),
              f"iref 0 ref dc {REFERENCE_CURRENT:g}",
              "vg g ref dc 0"]
    for index in outputs:
        lines += [f"e{index} d{index}x 0 ref 0 1", f"vm{index} d{index}x d{index} dc 0"]
    lines += [f"xdut ref g {drains} 0 0 {mirror.name}",
              ".control",
              "set num_threads=1",
              "op"]
    for index in outputs:
        lines += [f"let iout{index} = i(vm{index})", f"print iout{index}"]
    if probes:
        device = "@n.xdut.xmref_1.nsg13_hv_nmos"
        source = "v(xdut.sref)" if mirror.degeneration is not None else "0"
        lines += ["let vref = v(ref)", "print vref",
                  f"let vsource = {source}", "print vsource",
                  f"let gm = {device}[gm]", "print gm",
                  f"let gmb = {device}[gmb]", "print gmb",
                  f"let ids = {device}[ids]", "print ids"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def currents(figures, outputs):
    return [figures[f"iout{index}"] for index in range(1, outputs + 1)]


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------


def hand_currents(ratios, reference_current=REFERENCE_CURRENT):
    """Each output's current, its unit count over the reference's times I_REF."""
    return [reference_current * count / ratios[0] for count in ratios[1:]]


def worst_deviation(simulated, expected):
    """Index and relative deviation of the output furthest from its expected value."""
    simulated, expected = list(simulated), list(expected)
    if not simulated or len(simulated) != len(expected):
        raise CharacteriseError(f"{len(simulated)} simulated against {len(expected)} "
                                f"expected values")
    worst = None
    for index, (value, target) in enumerate(zip(simulated, expected)):
        for number in (value, target):
            if isinstance(number, bool) or not isinstance(number, (int, float)) \
                    or not math.isfinite(number):
                raise CharacteriseError(f"output {index + 1}: {number!r} is no finite number")
        if target <= 0:
            raise CharacteriseError(f"output {index + 1}: expected {target!r} is not positive")
        deviation = value / target - 1
        if worst is None or abs(deviation) > abs(worst[1]):
            worst = (index, deviation)
    return worst


def check_hand(simulated, expected, tolerance=TOLERANCE):
    """The worst relative deviation, refused beyond the tolerance."""
    index, deviation = worst_deviation(simulated, expected)
    if abs(deviation) > tolerance:
        raise CharacteriseError(
            f"output {index + 1}: {simulated[index]:.4g} A against the hand figure "
            f"{expected[index]:.4g} A, {100 * deviation:+.2f} %, beyond {100 * tolerance:g} %")
    return deviation


# ------------------------------------------------------------------------------
# Kit mismatch parameters
# ------------------------------------------------------------------------------


def parameters(path, names):
    """Values of `.param NAME = VALUE` lines, each name present once and a number."""
    found = {}
    for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", read_text(path),
                                  re.M | re.I):
        if name not in names:
            continue
        if name in found:
            raise CharacteriseError(f"{path}: {name} set twice")
        if not re.fullmatch(NUMBER, value):
            raise CharacteriseError(f"{path}: {name} = {value} is no number")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{path}: no {', '.join(missing)}")
    return found


def block(text, kind, name, where):
    match = re.search(rf"^\.{kind}\s+{name}\b(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise CharacteriseError(f"{where}: no .{kind} {name}")
    return match.group(1)


def nmos_draws(path, model="sg13_hv_nmos"):
    """Mismatch parameter names of the MOS card, each draw checked for its scaling.

    The card must draw delvto and factuo with a sigma over sqrt(m l w) in um2
    and w and l with a fixed sigma, in every branch of the subcircuit.
    """
    body = block(read_text(path), "subckt", model, path)
    forms = {
        "delvto": r"delvto='agauss\(0,\s*(\w+)/sqrt\(m\*l\*w\*1e12\),",
        "factuo": r"factuo='agauss\(1,\s*(\w+)/sqrt\(m\*l\*w\*1e12\),",
        "w": r"\bw='agauss\(w,\s*(\w+),",
        "l": r"\bl='agauss\(l,\s*(\w+),",
    }
    instances = len(re.findall(rf"^\s*N{model}\b", body, re.M | re.I))
    if not instances:
        raise CharacteriseError(f"{path}: {model} holds no device line")
    names = {}
    for key, form in forms.items():
        found = re.findall(form, body)
        drawn = len(re.findall(rf"\b{key}='", body))
        if len(set(found)) != 1 or len(found) != instances or drawn != instances:
            raise CharacteriseError(
                f"{path}: {model} draws {key} in a form the estimate does not know "
                f"({len(found)} of {drawn} draws known, {instances} device lines)")
        names[key] = found[0]
    return names


def nmos_mismatch(models):
    draws = nmos_draws(Path(models) / MOS_CARD)
    values = parameters(Path(models) / MOS_PARAMETERS, list(draws.values()))
    return {key: values[name] for key, name in draws.items()}


# ------------------------------------------------------------------------------
# Pelgrom estimate
# ------------------------------------------------------------------------------


def unit_sigmas(mos, w, l):
    """One unit's threshold draw in V and its beta draw, relative; lengths in um."""
    area = w * l
    threshold = mos["delvto"] / math.sqrt(area)
    beta = math.sqrt((mos["factuo"] / math.sqrt(area)) ** 2
                     + (mos["l"] * 1e6 / l) ** 2 + (mos["w"] * 1e6 / w) ** 2)
    return threshold, beta


def ratio_sigmas(ratios, gm_over_i, gmb_over_i, unit_current, resistance, sigmas):
    """Relative sigma of each output's I_out / (n I_REF).

    A unit's current moves by (gm/I dVt + dbeta + G dR) / (1 + G), where
    G = (gm + gmb) R, and a branch averages its units. REF is forced, so each
    output carries its own and the reference's error.
    """
    threshold, beta, spread_r = sigmas
    loop = (gm_over_i + gmb_over_i) * unit_current * resistance
    unit = math.sqrt((gm_over_i * threshold) ** 2 + beta ** 2
                     + (loop * spread_r) ** 2) / (1 + loop)
    return [unit * math.sqrt(1 / count + 1 / ratios[0]) for count in ratios[1:]]


def worst_quotient(simulated, estimated):
    """Index and quotient simulated / estimate furthest from 1 on a log scale."""
    simulated, estimated = list(simulated), list(estimated)
    if not simulated or len(simulated) != len(estimated):
        raise CharacteriseError(f"{len(simulated)} simulated against {len(estimated)} "
                                f"estimated sigmas")
    worst = None
    for index, (value, estimate) in enumerate(zip(simulated, estimated)):
        if not (value > 0 and estimate > 0 and math.isfinite(value) and math.isfinite(estimate)):
            raise CharacteriseError(f"output {index + 1}: sigmas {value!r} and {estimate!r} "
                                    f"must be positive")
        quotient = value / estimate
        if worst is None or abs(math.log(quotient)) > abs(math.log(worst[1])):
            worst = (index, quotient)
    return worst


def check_estimate(simulated, estimated, factor=MATCH_FACTOR):
    index, quotient = worst_quotient(simulated, estimated)
    if not 1 / factor <= quotient <= factor:
        raise CharacteriseError(
            f"output {index + 1}: simulated sigma {simulated[index]:.4g} is {quotient:.3g} "
            f"times the Pelgrom estimate {estimated[index]:.4g}, outside a factor {factor:g}")
    return quotient


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def nominal(folder, mirror):
    """Spice view at tt: the output currents and the reference unit's operating point."""
    figures = run_deck(Path(folder) / "nominal", deck(mirror, mirror.spice(), NOMINAL),
                       [f"iout{index}" for index in range(1, mirror.outputs + 1)]
                       + ["vref", "vsource", "gm", "gmb", "ids"])
    return figures


def extracted(folder, mirror, netlist):
    """The extracted netlist at tt, output currents only."""
    text = extracted_subcircuit(netlist, mirror.name)
    figures = run_deck(Path(folder) / "extracted",
                       deck(mirror, text, NOMINAL, probes=False),
                       [f"iout{index}" for index in range(1, mirror.outputs + 1)])
    return currents(figures, mirror.outputs)


def monte_carlo(folder, mirror, count=SAMPLES):
    """Relative ratio error of each output in every sample."""
    runs = samples(Path(folder) / "mismatch", deck(mirror, mirror.spice(), MISMATCH, probes=False),
                   [f"iout{index}" for index in range(1, mirror.outputs + 1)], count=count)
    expected = hand_currents(mirror.ratios)
    return [[run[f"iout{index + 1}"] / expected[index] - 1 for run in runs]
            for index in range(mirror.outputs)]


def figures(folder, mirror, models, netlist=None):
    """Every figure of the figures file, in order."""
    rows = [("iref_ua", REFERENCE_CURRENT * 1e6)]
    expected = hand_currents(mirror.ratios)
    op = nominal(folder, mirror)
    simulated = currents(op, mirror.outputs)
    deviation = check_hand(simulated, expected)
    for index, (value, target) in enumerate(zip(simulated, expected), 1):
        rows += [(f"hand_d{index}_ma", target * 1e3), (f"spice_d{index}_ma", value * 1e3)]
    rows.append(("spice_worst_pct", 100 * deviation))

    if netlist is not None:
        wired = extracted(folder, mirror, netlist)
        rows += [(f"extracted_d{index}_ma", value * 1e3) for index, value in enumerate(wired, 1)]
        rows.append(("extracted_worst_pct", 100 * check_hand(wired, expected)))

    unit_current = REFERENCE_CURRENT / mirror.ratios[0]
    gm_over_i, gmb_over_i = op["gm"] / op["ids"], op["gmb"] / op["ids"]
    resistance = op["vsource"] / unit_current if mirror.degeneration is not None else 0.0
    spread_r = 0.0
    if mirror.degeneration is not None:
        spread_r = segment_sigma(kit_card(section="res_typ_mismatch", card=MISMATCH_CARD),
                                 RES_WIDTH, mirror.degeneration)
    sigmas = (*unit_sigmas(nmos_mismatch(models), mirror.w, mirror.l), spread_r)
    estimate = ratio_sigmas(mirror.ratios, gm_over_i, gmb_over_i, unit_current, resistance,
                            sigmas)
    rows += [("vgs_v", op["vref"] - op["vsource"]), ("gm_over_i", gm_over_i),
             ("gmb_over_i", gmb_over_i), ("r_unit_ohm", resistance),
             ("gm_gmb_r", (gm_over_i + gmb_over_i) * unit_current * resistance),
             ("sigma_vt_mv", 1e3 * sigmas[0]), ("sigma_beta_pct", 100 * sigmas[1]),
             ("sigma_r_pct", 100 * sigmas[2])]

    errors = monte_carlo(folder, mirror)
    simulated_sigmas = []
    for index, values in enumerate(errors, 1):
        mean, sigma = spread(values)
        simulated_sigmas.append(sigma)
        rows += [(f"mc_d{index}_mean_pct", 100 * mean), (f"mc_d{index}_sigma_pct", 100 * sigma),
                 (f"pelgrom_d{index}_sigma_pct", 100 * estimate[index - 1])]
    rows.append(("mc_over_pelgrom_worst", check_estimate(simulated_sigmas, estimate)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="MirrorArray ratios and mismatch")
    parser.add_argument("out", type=Path, help="folder for the ngspice runs")
    parser.add_argument("--extracted", type=Path, help="netlist from signoff extract")
    parser.add_argument("--figures", type=Path, default=FIGURES)
    args = parser.parse_args(argv)

    mirror = cell(CELL)
    try:
        rows = figures(args.out, mirror, Kit().path / MODELS, args.extracted)
    except CharacteriseError as error:
        sys.exit(f"mirror: {error}")
    title = (f"{COMMAND}; {mirror.name} at tt, 27 C, {SAMPLES} mismatch samples, "
             f"seeds 1 to {SAMPLES}")
    args.figures.parent.mkdir(parents=True, exist_ok=True)
    args.figures.write_text(report(title, rows))
    print(args.figures.read_text(), end="")


if __name__ == "__main__":
    main()
