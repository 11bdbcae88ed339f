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


class CharacteriseError(RuntimeError):
    """A characterisation run that failed or printed no usable figure."""


def read_text(path, what="file"):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {what} {path}: {error.strerror}") from None


def extracted_subcircuit(path, name):
    """Text of a netlist that signoff extract wrote, holding .subckt `name`."""
    text = read_text(path, "extracted netlist (run signoff extract)")
    if not re.search(rf"^\.subckt\s+{name}\s", text, re.M | re.I):
        raise CharacteriseError(f"{path}: no .subckt {name}")
    return text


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
