# ==============================================================================
# resistors.py      ResistorPair against hand figures and Pelgrom
# ==============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..cells import cell
from ..kit import Kit
from ..primitives import ResistorPair
from .common import (ROOT, CharacteriseError, extracted_subcircuit, read_text, report,
                     run_deck, samples, shown, spread)

MODELS = "libs.tech/ngspice/models"
CORNERS = "cornerRES.lib"
MODEL_CARD = "resistors_mod.lib"
MISMATCH_CARD = "resistors_mod_mismatch.lib"
CELL = "resistor_pair"
FIGURES = ROOT / "designs" / "primitives" / "resistor_pair.txt"
COMMAND = "python3 -m otter_tank.characterise.resistors OUT_DIR"

HAND_TOLERANCE = 0.03
PELGROM_FACTOR = 1.5
BIAS = 0.1

# An rc extraction adds 7.4 to 7.9 ohm (1.4 to 1.5 %) of contacts, Metal1 and Metal2 to the
# load pair, and a segment lost or added moves a resistor by a third or more
WIRING_TOLERANCE = 0.02

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"

DECK = """{title}
.lib cornerRES.lib {section}
.temp 27
{subcircuit}
va a1 0 dc {bias}
vb b1 0 dc {bias}
xdut a1 0 b1 0 0 {name}
.control
set num_threads=1
op
let r_a = {bias} / (-i(va))
let r_b = {bias} / (-i(vb))
let ratio = r_a / r_b
echo r_a = $&r_a
echo r_b = $&r_b
echo ratio = $&ratio
.endc
.end
"""

# ------------------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class RppdCard:
    """What the rppd subcircuit and its r3_cmc card make of w and l, in um and ohm."""

    sheet: float
    width_offset: float
    card_width_offset: float
    head: float
    mismatch_sheet: float
    mismatch_width: float
    mismatch_length: float


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def block(text, start, end, where):
    """Lines between a line matching `start` and the next matching `end`."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        if re.fullmatch(start, line, re.I):
            for stop in range(index + 1, len(lines)):
                if re.fullmatch(end, lines[stop], re.I):
                    return lines[index + 1:stop]
            raise CharacteriseError(f"{where}: no end of the block opened by {line!r}")
    raise CharacteriseError(f"{where}: no block {start!r}")


def assignments(lines):
    values = {}
    for line in lines:
        for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s=]+)", line):
            values.setdefault(name, value)
    return values


def number(values, name, where):
    if name not in values:
        raise CharacteriseError(f"{where}: no {name}")
    text = values[name]
    if not re.fullmatch(NUMBER, text):
        raise CharacteriseError(f"{where}: {name} = {text} is no number")
    value = float(text)
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: {name} = {text} is not finite")
    return value


def sheet_resistance(path, section="res_typ"):
    """rsh_rppd of one section of the corner library, in ohm per square."""
    path = Path(path)
    text = read_text(path)
    lines = block(text, rf"\.lib\s+{section}", rf"\.endl\s+{section}", path.name)
    return number(assignments(lines), "rsh_rppd", f"{path.name} {section}")


def rppd_card(path, sheet):
    """The rppd subcircuit's width offset, head resistance and r3_cmc mismatch card."""
    path = Path(path)
    lines = block(read_text(path), r"\.subckt\s+rppd\s+.*", r"\.ends(\s+rppd)?", path.name)
    values = assignments(lines)
    where = f"{path.name} rppd"

    # The subcircuit passes W = w plus an offset, and r3_cmc adds its own xw to that
    match = re.fullmatch(rf"w\s*\+\s*({NUMBER})", values.get("weff", ""))
    if not match:
        raise CharacteriseError(f"{where}: weff is not w plus a number: {values.get('weff')!r}")
    if values.get("W") != "weff":
        raise CharacteriseError(f"{where}: the r3_cmc instance is not given W=weff")

    # Each end carries rc = rzspec / w in ohm, w the drawn width
    if values.get("rc") != "rz" or values.get("rz", "").replace(" ", "") \
            .split("-(postsim")[0] != "rzspec/w":
        raise CharacteriseError(f"{where}: rc is not rz = rzspec/w: rc={values.get('rc')!r} "
                                f"rz={values.get('rz')!r}")
    if number(values, "postsim", where) != 0:
        raise CharacteriseError(f"{where}: postsim is not 0, so rz is not rzspec/w")
    for name in ("c1", "c2"):
        if number(values, name, where) != 1:
            raise CharacteriseError(f"{where}: {name} is not 1, so the head is not rc per end")

    # segment_sigma scales the draws by the drawn sizes, as r3_cmc does without sw_mmgeo
    if "sw_mmgeo" in values:
        raise CharacteriseError(f"{where}: sw_mmgeo is set, so the draws scale otherwise")

    return RppdCard(
        sheet=sheet,
        width_offset=float(match.group(1)) * 1e6,
        card_width_offset=number(values, "xw", where),
        head=number(values, "rzspec", where) * 1e6,
        mismatch_sheet=number(values, "smm_rsh", where) / 100,
        mismatch_width=number(values, "smm_w", where),
        mismatch_length=number(values, "smm_l", where))


def kit_card(kit=None, section="res_typ", card=MODEL_CARD):
    models = (kit or Kit()).path / MODELS
    return rppd_card(models / card, sheet_resistance(models / CORNERS, section))


# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------


def segment_resistance(card, width, length):
    """One segment in ohm: rsh l / (w + offset + xw) in the body plus rc at each end.

    r3_cmc's depletion factor (1 - dfinf sqrt(dp)) is undone at zero bias, so
    it does not appear, and the head rc = rzspec / w takes the drawn width.
    """
    body = card.sheet * length / effective_width(card, width)
    return body + 2 * card.head / width


def effective_width(card, width):
    return width + card.width_offset + card.card_width_offset


def pair_resistance(card, pair):
    segment = segment_resistance(card, pair.width, pair.length)
    if pair.connection == "series":
        return segment * pair.segments
    return segment / pair.segments


def segment_sigma(card, width, length, multiplier=1):
    """Relative standard deviation of one segment as r3_cmc draws it with sw_mman=1.

    The card's W (w plus the subcircuit's offset) and l scale the draws, as
    sw_mmgeo=0 takes them: rsh by smm_rsh / sqrt(m W l), the width by
    smm_w / sqrt(m l), the length by smm_l / sqrt(m W). The heads are not drawn.
    """
    card_width = width + card.width_offset
    sheet = card.mismatch_sheet / math.sqrt(multiplier * length * card_width)
    across = card.mismatch_width / math.sqrt(multiplier * length) / effective_width(card, width)
    along = card.mismatch_length / math.sqrt(multiplier * card_width) / length
    body = card.sheet * length / effective_width(card, width)
    share = body / segment_resistance(card, width, length)
    return share * math.sqrt(sheet ** 2 + across ** 2 + along ** 2)


def drawn_shift(card, width, length):
    """Relative shift of one segment's mean under the kit's draws.

    The kit draws each nsmm as gauss(1, 1, 1), which is 1 plus a unit normal, so
    every segment sits one standard deviation of each term off the typical card.
    """
    card_width = width + card.width_offset
    sheet = card.mismatch_sheet / math.sqrt(length * card_width)
    across = card.mismatch_width / math.sqrt(length) / effective_width(card, width)
    along = card.mismatch_length / math.sqrt(card_width) / length
    body = card.sheet * length / effective_width(card, width)
    share = body / segment_resistance(card, width, length)
    return share * (sheet - across + along)


def ratio_sigma(card, pair):
    """Pelgrom estimate of the relative spread of R_A / R_B for equal segments."""
    return math.sqrt(2 / pair.segments) * segment_sigma(card, pair.width, pair.length)


def within(simulated, expected, tolerance):
    """Relative error of simulated against expected, refused past tolerance."""
    for name, value in (("simulated", simulated), ("expected", expected)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise CharacteriseError(f"{name}: a positive finite figure expected, got {value!r}")
    error = simulated / expected - 1
    if abs(error) > tolerance:
        raise CharacteriseError(f"{simulated:.6g} is {error:+.2%} from {expected:.6g}, "
                                f"past {tolerance:.0%}")
    return error


def within_factor(simulated, expected, factor):
    """Ratio of simulated to expected, refused where either is `factor` times the other."""
    within(simulated, expected, math.inf)
    ratio = simulated / expected
    if not 1 / factor <= ratio <= factor:
        raise CharacteriseError(f"{simulated:.4g} is {ratio:.3g} times {expected:.4g}, "
                                f"past a factor of {factor}")
    return ratio


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def deck(pair, section, subcircuit=None):
    return DECK.format(title=f"{pair.name} at {BIAS} V, {section}", section=section,
                       subcircuit=subcircuit or pair.spice(), bias=BIAS, name=pair.name)


def hand_check(folder, card, pair, subcircuit=None, run="typ", tolerance=HAND_TOLERANCE):
    figures = run_deck(Path(folder) / f"{pair.name}_{run}",
                       deck(pair, "res_typ", subcircuit), ["r_a", "r_b"])
    expected = pair_resistance(card, pair)
    for name in ("r_a", "r_b"):
        try:
            within(figures[name], expected, tolerance)
        except CharacteriseError as error:
            raise CharacteriseError(f"{pair.name} {run} {name}: {error}") from None
    return figures["r_a"], figures["r_b"], expected


def monte_carlo(folder, card, pair):
    runs = samples(Path(folder) / f"{pair.name}_mismatch", deck(pair, "res_typ_mismatch"),
                   ["r_a", "r_b", "ratio"])
    mean, sigma = spread(run["ratio"] for run in runs)
    mean_a, _ = spread(run["r_a"] for run in runs)
    relative = sigma / mean
    expected = ratio_sigma(card, pair)
    within_factor(relative, expected, PELGROM_FACTOR)
    return relative, expected, mean_a


def figures(folder, kit=None):
    card = kit_card(kit)
    mismatch = kit_card(kit, "res_typ_mismatch", MISMATCH_CARD)
    parallel = ResistorPair()
    series = ResistorPair(connection="series", name="resistor_pair_series")
    rows = [("rsh_ohm_sq", card.sheet),
            ("head_ohm_per_end", card.head / parallel.width),
            ("effective_width_um", effective_width(card, parallel.width))]
    for label, pair in (("parallel", parallel), ("series", series)):
        r_a, r_b, expected = hand_check(folder, card, pair)
        rows += [(f"{label}_hand_ohm", expected), (f"{label}_r_a_ohm", r_a),
                 (f"{label}_r_b_ohm", r_b)]

    relative, expected, mean_a = monte_carlo(folder, mismatch, parallel)
    rows += [("ratio_sigma_pct", 100 * relative), ("pelgrom_sigma_pct", 100 * expected),
             ("sim_over_pelgrom", relative / expected),
             ("mismatch_mean_shift_pct", 100 * (mean_a / pair_resistance(card, parallel) - 1)),
             ("drawn_shift_pct", 100 * drawn_shift(mismatch, parallel.width, parallel.length))]
    return report(f"{COMMAND}; resistor_pair w=1u l=3.9u, 2 segments each, "
                  f"{BIAS} V across, 20 mismatch seeds from 1", rows)


def extracted_figures(folder, netlist, kit=None):
    """The figures file text of the extracted netlist against the hand figure."""
    pair = cell(CELL)
    subcircuit = extracted_subcircuit(netlist, pair.name)
    r_a, r_b, expected = hand_check(folder, kit_card(kit), pair, subcircuit, "extracted",
                                    WIRING_TOLERANCE)
    rows = [("hand_ohm", expected), ("extracted_r_a_ohm", r_a), ("extracted_r_b_ohm", r_b),
            ("r_a_wiring_pct", 100 * (r_a / expected - 1)),
            ("r_b_wiring_pct", 100 * (r_b / expected - 1))]
    return report(f"signoff extract signoff/qfilter.toml {pair.name}; {COMMAND} --extracted "
                  f"{shown(netlist)}; {pair.name} w={pair.width:g}u l={pair.length:g}u, "
                  f"{pair.segments} segments each in {pair.connection}, {BIAS} V across, "
                  f"res_typ", rows)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m otter_tank.characterise.resistors",
        description="ResistorPair against hand figures and a Pelgrom estimate")
    parser.add_argument("out_dir", type=Path, help="folder for the ngspice runs")
    parser.add_argument("--figures", type=Path, default=FIGURES,
                        help="figures file to write (default: the committed one)")
    parser.add_argument("--extracted", type=Path,
                        help="netlist from signoff extract, for a second figures file "
                             "beside the first, named *_extracted.txt")
    args = parser.parse_args(argv)
    try:
        text = figures(args.out_dir)
        extracted = extracted_figures(args.out_dir, args.extracted) if args.extracted else ""
    except (CharacteriseError, ValueError) as error:
        sys.exit(f"resistors: {error}")
    args.figures.parent.mkdir(parents=True, exist_ok=True)
    args.figures.write_text(text)
    print(text, end="")
    if extracted:
        args.figures.with_name(f"{args.figures.stem}_extracted.txt").write_text(extracted)
        print(extracted, end="")


if __name__ == "__main__":
    main()
