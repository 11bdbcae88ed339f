# ==============================================================================
# bench.py          Filter benches: op, ac, qrange and ring
# ==============================================================================
"""Run one bench of the filter at the corner that signoff has set up.

    python3 -m otter_tank.measure.bench {op,ac,qrange,ring}

signoff calls this once per corner and sample, with SIGNOFF_HEADER (models,
temperature, vdd), SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR (the run
folder) set. Each ngspice run gets a folder of its own under SIGNOFF_DIR.
Figures go to standard output as "name = value".
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .data import MeasureError, read_ac, read_tran
from .resonance import ResolutionError, resonance
from .ring import ring_ratio
from .search import SearchError, find_q, q_range, refine_edge, sweep

ROOT = Path(__file__).resolve().parents[3]
DECKS = ROOT / "designs" / "qfilter" / "bench"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# ICTRL of full steering, I_E1 = I_Q, is half of IREF (datasheet, section 3)
ICTRL_FULL_UA = 50.0

SETTINGS = [step / 20 for step in range(21)]
BISECTIONS = 10

Q_LOW = 10.0
Q_SET = 20.0
Q_HIGH = 40.0
Q_ENOUGH = 100.0

BURST_CYCLES = 10
BURST_MV = 2.0
TONE_CYCLES = 40
TONE_MV = 20.0

PORTS = {"VCC": "vcc", "VCCB": "vccb", "GND": "0", "INP": "inp", "INN": "inn",
         "OUTP": "outp", "OUTN": "outn", "BUFP": "bufp", "BUFN": "bufn",
         "IREF": "iref", "ICTRL": "ictrl"}

NGSPICE_LIMIT_S = 600


class BenchError(RuntimeError):
    """A simulation that could not run or wrote no usable data."""


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

class Runner:
    """Runs the bench decks in numbered folders under one run folder."""

    def __init__(self, folder, header, cells, decks=DECKS):
        self.folder = Path(folder)
        self.decks = Path(decks)
        self.header = Path(header).resolve()
        self.cells = Path(cells).resolve()
        self.count = 0
        try:
            self.vccb_offset = float(os.environ.get("SIGNOFF_VCCB_OFFSET") or 0)
        except ValueError:
            raise BenchError("SIGNOFF_VCCB_OFFSET is not a number: "
                             f"{os.environ['SIGNOFF_VCCB_OFFSET']!r}") from None
        for path in (self.header, self.cells):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.spiceinit = Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                              "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        if not self.spiceinit.is_file():
            raise BenchError(f"kit .spiceinit not found at {self.spiceinit}; set PDK_ROOT")

    def run(self, deck, **params):
        self.count += 1
        folder = self.folder / f"{self.count:03d}_{deck}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        shutil.copy(self.decks / f"{deck}.sp", folder / "deck.sp")
        shutil.copy(self.decks / "fixture.spice", folder / "fixture.spice")
        shutil.copy(self.spiceinit, folder / ".spiceinit")
        (folder / "header.spice").write_text(f'.include "{self.header}"\n')
        (folder / "cells.spice").write_text(f'.include "{self.cells}"\n')
        params = dict(vccb_offset=self.vccb_offset, **params)
        (folder / "setting.spice").write_text(
            "".join(f".param {name} = {value:.9g}\n" for name, value in params.items()))

        environment = dict(os.environ, PDK="ihp-sg13g2")
        with open(folder / "ngspice.log", "w") as log:
            try:
                status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                        stdout=log, stderr=subprocess.STDOUT,
                                        timeout=NGSPICE_LIMIT_S).returncode
            except FileNotFoundError:
                raise BenchError("ngspice is not on PATH") from None
            except subprocess.TimeoutExpired:
                raise BenchError(f"ngspice hung in {folder}") from None
        text = (folder / "ngspice.log").read_text(errors="replace")
        # ngspice drops a line it cannot read with no more than a warning
        errors = [line for line in text.splitlines()
                  if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                  or re.search(r"warning: .* ignored", line, re.IGNORECASE)]
        if status or errors:
            shown = "; ".join(errors[:3]) or f"exit status {status}"
            raise BenchError(f"ngspice failed in {folder}: {shown}")
        return folder


def hbt_nets(cells):
    """(name, collector, emitter) of every npn13G2 in the filter, as top-level nets."""
    text = Path(cells).read_text()
    text = re.sub(r"\n\+", " ", text)
    body = re.search(r"^\.subckt\s+qfilter\s+(.*?)$(.*?)^\.ends", text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise BenchError(f"no .subckt qfilter in {cells}")
    ports = [port.upper() for port in body.group(1).split() if "=" not in port]
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"qfilter ports {ports} differ from {list(PORTS)}")

    def top(net):
        return PORTS.get(net.upper(), f"xdut.{net.lower()}")

    devices = []
    for line in body.group(2).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5].lower() == "npn13g2":
            devices.append((fields[0], top(fields[1]), top(fields[3])))
    if not devices:
        raise BenchError(f"no npn13G2 in qfilter of {cells}")
    return devices


def read_columns(path):
    """Columns of a wrdata file by name, the scale kept once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        rows = np.array([[float(value) for value in line.split()]
                         for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width or not finite")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), rows[:, index])
    return columns


def vce_largest(columns, devices, path):
    largest = None
    for name, collector, emitter in devices:
        try:
            high = columns[collector] if collector != "0" else 0.0
            low = columns[emitter] if emitter != "0" else 0.0
        except KeyError as error:
            raise MeasureError(f"{path}: no node {error} of {name}") from None
        value = float(np.max(np.asarray(high) - np.asarray(low)))
        if largest is None or value > largest[0]:
            largest = (value, name)
    return largest


# ------------------------------------------------------------------------------
# Loop response at one setting
# ------------------------------------------------------------------------------

class Loop:
    """Resonance of the loop current at a control setting, each setting run once."""

    def __init__(self, runner):
        self.runner = runner
        self.seen = {}

    def __call__(self, setting):
        if setting not in self.seen:
            folder = self.runner.run("loop_ac", ictrl_ua=setting * ICTRL_FULL_UA)
            for sweep_name in ("coarse", "fine", "finest"):
                try:
                    found = resonance(*read_ac(folder / f"{sweep_name}.txt", "loop"))
                    break
                except ResolutionError:
                    if sweep_name == "finest":
                        raise
            self.seen[setting] = found
            print(f"# setting {setting:.6f}  ictrl {setting * ICTRL_FULL_UA:.4f} uA  "
                  f"f0 {found.f0 / 1e9:.4f} GHz  Q {found.q:.3f}  "
                  f"{'stable' if found.stable else 'unstable'}", file=sys.stderr)
        return self.seen[setting]

    def steps(self):
        """The sweep up to its first unstable setting, then refined towards that edge."""
        found = sweep(self, SETTINGS)
        if not found[-1].resonance.stable:
            if len(found) < 2:
                raise MeasureError("unstable at the balanced setting")
            found += refine_edge(self, found[-2], found[-1], BISECTIONS, Q_ENOUGH)
        return found

    def search(self, target):
        """Setting and resonance of the target Q, bisected between stable settings.

        A fixed grid can step from a stable Q under the target straight into
        instability, so the bracket is sought among the refined steps too.
        """
        stable = sorted(step.setting for step in self.steps() if step.resonance.stable)
        return find_q(self, target, stable, BISECTIONS)


def figure(name, value):
    print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def bench_ac(runner):
    setting, found = Loop(runner).search(Q_SET)
    figure("f0_ghz", found.f0 / 1e9)
    figure("q", found.q)
    figure("bw_mhz", found.bw / 1e6)
    figure("ictrl_ua", setting * ICTRL_FULL_UA)


def bench_qrange(runner):
    loop = Loop(runner)
    steps = loop.steps()
    q_min, q_max = q_range(steps)
    figure("q_min", q_min)
    figure("q_max", q_max)
    unstable = [step.setting for step in steps if not step.resonance.stable]
    if unstable:
        figure("unstable_ictrl_ua", min(unstable) * ICTRL_FULL_UA)
    _, low = loop.search(Q_LOW)
    setting, high = loop.search(Q_HIGH)
    figure("f0_drift_pct", abs(high.f0 - low.f0) / low.f0 * 100)

    # With Rm linear in the setting, the sizing rule alpha Rm_max >= 1.2 (Rtot -
    # w0 L/40) holds when Q = 40 is reached by 1/1.2 of full steering.
    figure("steer_q40", setting)


def bench_ring(runner):
    setting, found = Loop(runner).search(Q_HIGH)
    folder = runner.run("ring", ictrl_ua=setting * ICTRL_FULL_UA, f0=found.f0,
                        burst_cycles=BURST_CYCLES, burst_mv=BURST_MV)
    time, loop = read_tran(folder / "ring.txt", "loop")
    figure("ratio_q40", ring_ratio(time, loop, found.f0, BURST_CYCLES / found.f0))
    figure("ring_q", found.q)
    figure("ring_f0_ghz", found.f0 / 1e9)


def bench_op(runner):
    setting, found = Loop(runner).search(Q_SET)
    folder = runner.run("op", ictrl_ua=setting * ICTRL_FULL_UA, f0=found.f0,
                        tone_cycles=TONE_CYCLES, tone_mv=TONE_MV)
    devices = hbt_nets(runner.cells)
    point = read_columns(folder / "op.txt")
    tone = read_columns(folder / "tone.txt")
    if "i(vcc)" in point:
        supply = point["i(vcc)"]
    elif "vcc#branch" in point:
        supply = point["vcc#branch"]
    else:
        raise MeasureError(f"{folder / 'op.txt'}: no VCC current")
    dc, dc_name = vce_largest(point, devices, folder / "op.txt")
    peak, peak_name = vce_largest(tone, devices, folder / "tone.txt")
    figure("idd_ma", -float(supply[0]) * 1e3)
    figure("vce_max", dc)
    figure("vce_tran_max", peak)
    figure("ictrl_ua", setting * ICTRL_FULL_UA)
    figure("f0_ghz", found.f0 / 1e9)
    print(f"# largest DC VCE in {dc_name}, largest VCE of the tone in {peak_name}",
          file=sys.stderr)


BENCHES = {"op": bench_op, "ac": bench_ac, "qrange": bench_qrange, "ring": bench_ring}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    for name in ("header", "cells", "dir"):
        if not getattr(arguments, name):
            parser.error(f"--{name} or its SIGNOFF_ variable is needed")

    try:
        runner = Runner(arguments.dir, arguments.header, arguments.cells)
        BENCHES[arguments.bench](runner)
    except SearchError as error:
        print(f"q_reached = {error.q:.6g}")
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    except (MeasureError, BenchError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
