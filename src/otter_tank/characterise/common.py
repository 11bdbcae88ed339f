# ==============================================================================
# common.py         ngspice runs and spreads shared by the characterisations
# ==============================================================================

import math
import os
import re
import shutil
from pathlib import Path

from ..kit import Kit
from ..measure.bench import BenchError, ngspice

SAMPLES = 20
FIRST_SEED = 1
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
VALUE = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(?:meg|[tgkmunpfa])?", re.I)
ROOT = Path(__file__).resolve().parents[3]


class CharacteriseError(RuntimeError):
    """A characterisation run that failed or printed no usable figure."""


def read_text(path, what="file"):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {what} {path}: {error.strerror}") from None


def extracted_subcircuit(path, name):
    """.subckt `name` of a netlist that signoff extract wrote, through its .ends.

    Every line is read before ngspice sees it, because ngspice takes a value
    such as 1.7x059e-15 for a model name, warns and runs on. Magic writes R, C
    and X lines only.
    """
    text = read_text(path, "extracted netlist (run signoff extract)")
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line and not line.startswith("*"):
            lines.append((number, line))

    start = next((index for index, (_, line) in enumerate(lines)
                  if re.match(rf"\.subckt\s+{name}(\s|$)", line, re.I)), None)
    if start is None:
        raise CharacteriseError(f"{path}: no .subckt {name}")

    devices = 0
    for end in range(start + 1, len(lines)):
        number, line = lines[end]
        if re.fullmatch(rf"\.ends(\s+{name})?", line, re.I):
            if not devices:
                raise CharacteriseError(f"{path}: .subckt {name} holds no device")
            return "\n".join(line for _, line in lines[start:end + 1]) + "\n"
        element(line, f"{path}:{number}")
        devices += line[0] in "xX"
    raise CharacteriseError(f"{path}: .subckt {name} has no .ends, so the netlist is cut short")


def element(line, where):
    """One R, C or X line of an extracted netlist, every value a SPICE number."""
    fields = line.split()
    kind = fields[0][0].lower()
    if kind in "rc":
        if len(fields) != 4:
            raise CharacteriseError(f"{where}: {fields[0]} has {len(fields)} fields, "
                                    f"not name, two nodes and a value")
        spice_value(fields[3], fields[0], where)
    elif kind == "x":
        named = [index for index, field in enumerate(fields) if "=" in field]
        first = named[0] if named else len(fields)
        if first < 3:
            raise CharacteriseError(f"{where}: {fields[0]} has no node or no subcircuit name")
        for field in fields[first:]:
            key, equals, value = field.partition("=")
            if not equals or not re.fullmatch(r"\w+", key):
                raise CharacteriseError(f"{where}: {fields[0]}: {field!r} is not NAME=VALUE")
            spice_value(value, f"{fields[0]} {key}", where)
    else:
        raise CharacteriseError(f"{where}: unparsed line {line!r}")


def spice_value(text, label, where):
    if not VALUE.fullmatch(text):
        raise CharacteriseError(f"{where}: {label} = {text} is no number")


def shown(path):
    """A path as a figures file names it, from the project's root where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def run_deck(folder, deck, names):
    """Run one deck in its own folder and return the printed `names` as floats.

    The deck prints each figure with `print NAME` or `echo NAME = $&NAME`.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Kit()
    shutil.copy(kit.path / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        ngspice(folder, environment)
    except BenchError as error:
        raise CharacteriseError(str(error)) from None
    return printed((folder / "ngspice.log").read_text(errors="replace"), names, folder)


def printed(text, names, where="ngspice output"):
    """Figures `names` from ngspice's printed lines, each present once and finite."""
    found = {}
    for name, value in PRINTED.findall(text):
        name = name.lower()
        if name not in names:
            continue
        if name in found:
            raise CharacteriseError(f"{where}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise CharacteriseError(f"{where}: {name} = {value} is no number") from None
        if not math.isfinite(number):
            raise CharacteriseError(f"{where}: {name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{where}: no figure for {', '.join(missing)}")
    return found


def seeded(deck, seed):
    """The deck with ngspice's random generator fixed to `seed`, after its title."""
    title, _, rest = deck.partition("\n")
    if re.search(r"^\s*\.options?\s.*\bseed\s*=", rest, re.M | re.I):
        raise CharacteriseError("the deck sets its own seed")
    return f"{title}\n.option seed={seed}\n{rest}"


def samples(folder, deck, names, count=SAMPLES, first_seed=FIRST_SEED):
    """Printed figures of `count` runs of a mismatch deck, seeds first_seed onwards."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise CharacteriseError(f"samples: a count of at least 2 expected, got {count!r}")
    folder = Path(folder)
    return [run_deck(folder / f"seed_{seed}", seeded(deck, seed), names)
            for seed in range(first_seed, first_seed + count)]


def spread(values):
    """Mean and sample standard deviation (n - 1) of at least two finite values."""
    values = list(values)
    if len(values) < 2:
        raise CharacteriseError(f"a spread needs two values or more, got {len(values)}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise CharacteriseError(f"a spread of values that are not all finite: {values}")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def report(title, figures):
    """A figures file: a title comment, then `name = value` lines in the given order."""
    lines = [f"# {title}"]
    for name, value in figures:
        if not re.fullmatch(r"\w+", name):
            raise CharacteriseError(f"figure name {name!r} is not a word")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines) + "\n"
