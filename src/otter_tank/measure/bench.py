# ==============================================================================
# bench.py          Filter benches: op, ac, qrange, ring and twotone
# ==============================================================================
"""Run one bench of the filter at the corner that signoff has set up.

    python3 -m otter_tank.measure.bench {op,ac,qrange,ring,twotone}

signoff calls this once per corner and sample, with SIGNOFF_HEADER (models,
temperature, vdd), SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR (the run
folder) set. Each ngspice run gets a folder of its own under SIGNOFF_DIR.
Figures go to standard output as "name = value".
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .data import MeasureError, read_ac, read_columns, read_raw, read_spectrum, read_tran
from .resonance import ResolutionError, resonance
from .ring import ring_ratio
from .search import SearchError, find_q, q_range, refine_edge, sweep
from .twotone import (LevelError, Run, band_noise, check_gain, check_slope, device_noise,
                      dynamic_range, group_shares, intermodulation, level_search, power_dbm,
                      slope, tone_amplitudes)

ROOT = Path(__file__).resolve().parents[3]
DECKS = ROOT / "designs" / "qfilter" / "bench"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# ICTRL past full steering, I_E1 = I_Q, at every corner (datasheet, section 1)
ICTRL_FULL_UA = 80.0

SETTINGS = [step / 20 for step in range(21)]
BISECTIONS = 10

Q_LOW = 10.0
Q_SET = 20.0
Q_HIGH = 40.0
Q_ENOUGH = 100.0

BURST_CYCLES = 10
BURST_MV = 2.0
BURST_ABOVE_DB = 10.0

# Two tones on 20 MHz bins of a 50 ns record, after 20 time constants 2Q/w0.
# The level search starts under every corner's landing and climbs.
RECORD_BIN_HZ = 20e6
RECORD_POINTS = 2048
SETTLE_TIME_CONSTANTS = 20
TONE_START_MV = 12.0

# VCCB - VCC of the runs for the largest VCE under signal
VCCB_OFFSETS = {"low": -0.3, "mid": 0.0, "high": 0.3}

QUAD = ("xq1", "xq2", "xq3", "xq4")

# Device groups of the noise table, by schematic instance
NOISE_GROUPS = {
    "spiral":     ("xlp", "xln"),
    "diodes":     ("xdp", "xdn"),
    "quad":       ("xq1", "xq2", "xq3", "xq4"),
    "followers":  ("xqfa", "xqfb"),
    "loads":      ("xrla", "xrlb", "xrtop", "xrtopf", "xrtopf2"),
    "sinks":      ("xmdp", "xrdp", "xmdn", "xrdn", "xmfa", "xrfa", "xmfb", "xrfb",
                   "xme1", "xre1", "xme2", "xre2", "xmref", "xrref", "xmb", "xrb",
                   "xmps", "xrps", "xmpd", "xmpt", "xmpb", "xmp1", "xmp2", "xmr1",
                   "xrr1", "xmr2", "xrr2", "xrctl"),
    "buffer":     ("xqbi1", "xqbi2", "xqbc1", "xqbc2", "xmbt", "xrbt"),
    "capacitors": ("xc1p", "xc1n", "xc2p", "xc2n"),
    "source":     ("rsp", "rsn"),
}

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
    """Runs the bench decks in numbered folders under one run folder.

    A run at a setting starts its operating point from the node voltages of
    the nearest setting solved before, which loop_ac leaves in solution.ic.
    From nothing, Newton's method can drive the self-heating HBTs to NaN at
    scattered settings of a mismatch sample, and no stepping recovers, so
    the first setting starts from the end of a supply ramp (start.sp).
    """

    def __init__(self, folder, header, cells, decks=DECKS):
        self.folder = Path(folder)
        self.decks = Path(decks)
        self.header = Path(header).resolve()
        self.cells = Path(cells).resolve()
        self.count = 0
        self.solutions = {}
        for path in (self.header, self.cells):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.vccb_offset = vccb_offset(self.header)
        self.spiceinit = Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                              "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        if not self.spiceinit.is_file():
            raise BenchError(f"kit .spiceinit not found at {self.spiceinit}; set PDK_ROOT")

    def run(self, deck, **params):
        if "ictrl_ua" in params and not self.solutions:
            self.start(params)
        return self._run(deck, params)

    def start(self, params):
        """Solve the setting of `params` by the supply ramp, for the runs that follow."""
        folder = self._run("start", params)
        if params["ictrl_ua"] not in self.solutions:
            raise BenchError(f"the supply ramp in {folder} left no solution.ic")

    def _run(self, deck, params):
        self.count += 1
        folder = self.folder / f"{self.count:03d}_{deck}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        if not (self.decks / f"{deck}.sp").is_file():
            raise BenchError(f"no deck {deck}.sp in {self.decks}")
        shutil.copy(self.decks / f"{deck}.sp", folder / "deck.sp")
        shutil.copy(self.decks / "fixture.spice", folder / "fixture.spice")
        shutil.copy(self.spiceinit, folder / ".spiceinit")
        (folder / "header.spice").write_text(f'.include "{self.header}"\n')
        (folder / "cells.spice").write_text(f'.include "{self.cells}"\n')
        # A run that names its own VCCB offset keeps it, since ngspice takes the last .param
        if self.vccb_offset is not None:
            params = {"vccb_offset": self.vccb_offset, **params}
        (folder / "setting.spice").write_text(
            "".join(f".param {name} = {value:.9g}\n" for name, value in params.items()))
        (folder / "nodeset.spice").write_text(self.nodeset(params.get("ictrl_ua")))

        ngspice(folder, dict(os.environ, PDK="ihp-sg13g2"))

        solution = folder / "solution.ic"
        if "ictrl_ua" in params and solution.is_file() and ".ic " in solution.read_text():
            self.solutions[params["ictrl_ua"]] = solution.read_text()
        return folder

    def nodeset(self, ictrl_ua):
        """.nodeset lines of the solved setting nearest ictrl_ua; none before the first."""
        if ictrl_ua is None or not self.solutions:
            return "* no setting solved yet\n"
        nearest = min(self.solutions, key=lambda solved: abs(solved - ictrl_ua))
        lines = [f".nodeset {line[4:]}\n" for line in self.solutions[nearest].splitlines()
                 if line.startswith(".ic ")]
        return f"* solved at ictrl {nearest:.9g} uA\n" + "".join(lines)


def ngspice(folder, environment=None, deck="deck.sp"):
    """Run `deck` in batch mode in `folder`, failing on any error or ignored line."""
    folder = Path(folder)
    with open(folder / "ngspice.log", "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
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


# Kit devices and the spiral model, which hold no HBT
LEAVES = {"cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil", "sg13_hv_nmos", "sg13_hv_pmos",
          "sg13_lv_nmos", "sg13_lv_pmos", "inductor2", "ntap1", "ptap1"}
HBT_MODEL = re.compile(r"npn13g2[lv]?(_5t)?$")


def vccb_offset(header):
    """VCCB - VCC to write into the decks, or None where the header sets it.

    ngspice keeps the last of two .param lines, so a value from the header
    must not be written again, and one from signoff's environment must agree.
    """
    match = re.search(r"^\.param\b.*?\bvccb_offset\s*=\s*([^\s]+)", Path(header).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    given = os.environ.get("SIGNOFF_VCCB_OFFSET")
    try:
        value = float(given) if given else None
        written = float(match.group(1)) if match else None
    except ValueError:
        raise BenchError(f"vccb_offset is not a number: {given!r} in SIGNOFF_VCCB_OFFSET, "
                         f"{match.group(1) if match else None!r} in {header}") from None
    if written is not None:
        if value is not None and abs(value - written) > 1e-12:
            raise BenchError(f"SIGNOFF_VCCB_OFFSET {value} differs from {written} in {header}")
        return None
    return 0.0 if value is None else value


class Hbt(NamedTuple):
    name: str
    collector: str
    base: str
    emitter: str


def hbt_nets(cells):
    """Name and terminal nets of every npn13G2 in the filter, as top-level nets.

    Subcircuits defined in the file are opened, so an HBT inside a pair cell
    counts too. The fixture connects the filter by position, so its ports must
    come in the fixture's order.
    """
    text = re.sub(r"\n\+", " ", Path(cells).read_text())
    circuits = {match.group(1).lower(): (match.group(2).split(), match.group(3).splitlines())
                for match in re.finditer(r"^\.subckt\s+(\S+)[ \t]*(.*?)$(.*?)^\.ends",
                                         text, re.IGNORECASE | re.MULTILINE | re.DOTALL)}
    if "qfilter" not in circuits:
        raise BenchError(f"no .subckt qfilter in {cells}")
    ports = [port.upper() for port in circuits["qfilter"][0] if "=" not in port]
    if ports != list(PORTS):
        raise BenchError(f"qfilter ports {ports} differ from the fixture's {list(PORTS)}")

    devices = []

    def walk(circuit, nets, prefix, depth):
        if depth > 20:
            raise BenchError(f"subcircuits nested deeper than 20 in {cells}")
        for line in circuits[circuit][1]:
            fields = [field for field in line.split() if "=" not in field]
            if len(fields) < 2 or fields[0][0] not in "xX":
                continue
            name, pins, model = fields[0], fields[1:-1], fields[-1].lower()

            def net(pin):
                return nets.get(pin.lower(), f"{prefix}{pin.lower()}")

            if HBT_MODEL.match(model):
                devices.append(Hbt(prefix[5:] + name, net(pins[0]), net(pins[1]), net(pins[2])))
            elif model in circuits:
                inner = [port.lower() for port in circuits[model][0] if "=" not in port]
                if len(inner) != len(pins):
                    raise BenchError(f"{name}: {len(pins)} pins for the {len(inner)} of {model}")
                walk(model, {port: net(pin) for port, pin in zip(inner, pins)},
                     f"{prefix}{name.lower()}.", depth + 1)
            elif model not in LEAVES:
                raise BenchError(f"{name}: {model} is neither defined in {cells} nor a kit device")

    top = {port.lower(): node for port, node in PORTS.items()}
    walk("qfilter", top, "xdut.", 0)
    if not devices:
        raise BenchError(f"no npn13G2 in qfilter of {cells}")
    return devices


def tail_steering(path):
    """(I_E1 - I_E2)/(I_E1 + I_E2) from the drops on the tails' degeneration."""
    columns = read_columns(path)
    try:
        first, second = columns["v(xdut.se1)"][0], columns["v(xdut.se2)"][0]
    except KeyError as error:
        raise MeasureError(f"{path}: no {error}") from None
    if first + second <= 0:
        raise MeasureError(f"{path}: no tail current ({first:.4g} V and {second:.4g} V)")
    return (first - second) / (first + second)


def _difference(columns, device, high, low, path):
    try:
        values = [columns[net] if net != "0" else 0.0 for net in (high, low)]
    except KeyError as error:
        raise MeasureError(f"{path}: no node {error} of {device.name}") from None
    return np.asarray(values[0]) - np.asarray(values[1])


def vce_largest(columns, devices, path):
    """(VCE, name) of the largest collector-emitter voltage of any device at any time."""
    largest = None
    for device in devices:
        value = float(np.max(_difference(columns, device, device.collector, device.emitter, path)))
        if largest is None or value > largest[0]:
            largest = (value, device.name)
    return largest


def vcb_least(columns, devices, names, path):
    """(VCB, name) of the least collector-base voltage of the devices named, at any time.

    A negative value is a base-collector junction biased forward.
    """
    chosen = [device for device in devices if device.name.lower() in names]
    if len(chosen) != len(names):
        raise MeasureError(f"{path}: {len(chosen)} of the devices {', '.join(names)} found")
    least = None
    for device in chosen:
        value = float(np.min(_difference(columns, device, device.collector, device.base, path)))
        if least is None or value < least[0]:
            least = (value, device.name)
    return least


# ------------------------------------------------------------------------------
# Loop response at one setting
# ------------------------------------------------------------------------------

class Loop:
    """Resonance of the loop current at a control setting, each setting run once."""

    def __init__(self, runner):
        self.runner = runner
        self.seen = {}
        self.swept = None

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
        if self.swept is None:
            found = sweep(self, SETTINGS)
            if not found[-1].resonance.stable:
                if len(found) < 2:
                    raise MeasureError("unstable at the balanced setting")
                found += refine_edge(self, found[-2], found[-1], BISECTIONS, Q_ENOUGH)
            self.swept = found
        return list(self.swept)

    def search(self, target):
        """Setting and resonance of the target Q, bisected between stable settings.

        A fixed grid can step from a stable Q under the target straight into
        instability, so the bracket is sought among the refined steps too.
        """
        stable = sorted(step.setting for step in self.steps() if step.resonance.stable)
        return find_q(self, target, stable, BISECTIONS)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def setting_or_nearest(loop, target):
    """Setting and resonance of the target Q, or else of the stable setting nearest it.

    A figure taken at another setting is printed with the Q it was taken at,
    and the setting rows hold that Q within 2 % of the target, so such a
    figure never passes on its own.
    """
    try:
        return loop.search(target)
    except SearchError as error:
        print(f"# {error}; the figures below are taken at that setting", file=sys.stderr)
        return error.nearest.setting, error.nearest.resonance


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def bench_ac(runner):
    setting, found = setting_or_nearest(Loop(runner), Q_SET)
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

    # A range that ends below Q = 40 has failed on q_max already, and the
    # settings below cannot be searched for, so their figures stay missing.
    if q_max < Q_HIGH:
        print(f"# f0_drift_pct and steer_q40 not measured: the stable range ends at Q "
              f"{q_max:.4g}, below {Q_HIGH:g}", file=sys.stderr)
        return
    _, low = loop.search(Q_LOW)
    setting, high = loop.search(Q_HIGH)
    figure("f0_drift_pct", abs(high.f0 - low.f0) / low.f0 * 100)

    # Rm is R_L (I_E1 - I_E2)/(2 I_D), so the sizing rule alpha Rm_max >= 1.2
    # (Rtot - w0 L/40) holds when Q = 40 needs at most 1/1.2 of the tail current
    # steered.
    folder = runner.run("tails", ictrl_ua=setting * ICTRL_FULL_UA)
    figure("steer_q40", tail_steering(folder / "tails.txt"))


def worst_ratio(ratios):
    """Name of the burst whose ring decays least."""
    if not ratios:
        raise MeasureError("no burst to judge")
    for name, value in ratios.items():
        if not math.isfinite(value):
            raise MeasureError(f"ring ratio of the {name} burst is {value}")
    return max(ratios, key=ratios.get)


def bench_ring(runner):
    loop = Loop(runner)
    setting, found = loop.search(Q_HIGH)
    tone_setting, tone_found = loop.search(Q_SET)
    landed = landing_level(runner, tone_setting * ICTRL_FULL_UA, tone_found)
    tone_mv = 10 ** (landed.level_db / 20) * 1e3
    bursts = {"small": BURST_MV, "landing": tone_mv,
              "above": tone_mv * 10 ** (BURST_ABOVE_DB / 20)}

    ratios = {}
    for name, burst_mv in bursts.items():
        folder = runner.run("ring", ictrl_ua=setting * ICTRL_FULL_UA, f0=found.f0,
                            burst_cycles=BURST_CYCLES, burst_mv=burst_mv)
        time, current = read_tran(folder / "ring.txt", "loop")
        ratios[name] = ring_ratio(time, current, found.f0, BURST_CYCLES / found.f0)
        figure(f"ratio_{name}", ratios[name])
        figure(f"burst_{name}_mv", burst_mv)
    worst = worst_ratio(ratios)
    figure("ratio_q40", ratios[worst])
    figure("ring_q", found.q)
    figure("ring_f0_ghz", found.f0 / 1e9)
    print(f"# the {worst} burst of {bursts[worst]:.4g} mV rings longest", file=sys.stderr)


def bench_op(runner):
    setting, found = setting_or_nearest(Loop(runner), Q_SET)
    folder = runner.run("op", ictrl_ua=setting * ICTRL_FULL_UA)
    devices = hbt_nets(runner.cells)
    point = read_columns(folder / "op.txt")
    if "i(vcc)" in point:
        supply = point["i(vcc)"]
    elif "vcc#branch" in point:
        supply = point["vcc#branch"]
    else:
        raise MeasureError(f"{folder / 'op.txt'}: no VCC current")
    largest, largest_name = vce_largest(point, devices, folder / "op.txt")
    reverse, reverse_name = vcb_least(point, devices, QUAD, folder / "op.txt")
    figure("idd_ma", -float(supply[0]) * 1e3)
    figure("vce_max", largest)
    figure("quad_vcb_min", reverse)
    figure("ictrl_ua", setting * ICTRL_FULL_UA)
    figure("f0_ghz", found.f0 / 1e9)
    figure("q", found.q)
    print(f"# largest DC VCE in {largest_name}, least quad VCB in {reverse_name}",
          file=sys.stderr)


def tone_pair(f0, bw):
    """Two tones on adjacent record bins, their middle nearest f0, both in the 3 dB band."""
    lower = round(f0 / RECORD_BIN_HZ - 0.5) * RECORD_BIN_HZ
    upper = lower + RECORD_BIN_HZ
    if lower <= f0 - bw / 2 or upper >= f0 + bw / 2:
        raise MeasureError(f"tones {lower / 1e9:.4f} and {upper / 1e9:.4f} GHz fall outside "
                           f"the 3 dB band {(f0 - bw / 2) / 1e9:.4f} to "
                           f"{(f0 + bw / 2) / 1e9:.4f} GHz")
    return lower, upper


def tone_settings(ictrl, found, tone_mv):
    """Deck parameters of two tones of `tone_mv` each, for the resonance `found`.

    The tones are those of tone_pair(), applied after SETTLE_TIME_CONSTANTS
    of 2Q/w0.
    """
    f1, f2 = tone_pair(found.f0, found.bw)
    settle = SETTLE_TIME_CONSTANTS * 2 * found.q / (2 * math.pi * found.f0)
    return dict(ictrl_ua=ictrl, f1=f1, f2=f2, tone_mv=tone_mv, record=1 / RECORD_BIN_HZ,
                record_points=RECORD_POINTS, settle=settle)


def two_tones(runner, ictrl, found, tone_mv):
    """IM3 in dBc, its sideband and the output tones of one coherent two-tone record."""
    settings = tone_settings(ictrl, found, tone_mv)
    folder = runner.run("twotone", **settings)
    time, out = read_tran(folder / "tones.txt", "out")
    if time.size != RECORD_POINTS + 1:
        raise MeasureError(f"{folder / 'tones.txt'}: {time.size} samples, "
                           f"{RECORD_POINTS + 1} expected")
    f1, f2 = settings["f1"], settings["f2"]
    tones = tone_amplitudes(time[:-1], out[:-1], (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    im3, side = intermodulation(*tones)
    return im3, side, (abs(tones[0]), abs(tones[1]))


def landing_level(runner, ictrl, found):
    """Landing of the level search for IM3 = -40 dBc at the Q=20 setting `found`."""

    def measure(level_db):
        tone_mv = 10 ** (level_db / 20) * 1e3
        im3, side, tones = two_tones(runner, ictrl, found, tone_mv)
        print(f"# tones {tone_mv:.4f} mV  IM3 {im3:.3f} dBc ({side} sideband)", file=sys.stderr)
        return Run(level_db, im3, tones)

    return level_search(measure, 20 * math.log10(TONE_START_MV * 1e-3))


def bench_twotone(runner):
    setting, found = Loop(runner).search(Q_SET)
    ictrl = setting * ICTRL_FULL_UA
    f1, f2 = tone_pair(found.f0, found.bw)
    # ngspice prints a control variable to six digits, so the band edges are kept to six
    low, high = (float(f"{edge:.6g}") for edge in (found.f0 - found.bw / 2, found.f0 + found.bw / 2))

    # Small-signal gain at the tones, and the output noise over the band
    folder = runner.run("noise", ictrl_ua=ictrl, f1=f1, f2=f2, band_low=low, band_high=high)
    frequency, gain = read_ac(folder / "gain.txt", "out")
    for wanted, got in ((f1, frequency[0]), (f2, frequency[-1])):
        if abs(got - wanted) > 1e-6 * wanted:
            raise MeasureError(f"{folder / 'gain.txt'}: {got:.9g} Hz where {wanted:.9g} Hz was asked")
    small_signal = (20 * math.log10(abs(gain[0])), 20 * math.log10(abs(gain[-1])))
    noise = band_noise(*read_spectrum(folder / "noise.txt", "onoise_spectrum"), low, high)
    devices = device_noise(read_raw(folder / "noise.raw"), low, high)
    shares = group_shares(devices, NOISE_GROUPS, "other")

    # Input level for IM3 = -40 dBc, interpolated between the bracketing runs
    landed = landing_level(runner, ictrl, found)
    tone_in = 10 ** (landed.level_db / 20)
    rise = slope(landed)
    gains = [20 * math.log10(amplitude / tone_in) for amplitude in landed.tones]
    errors = [gain - ac for gain, ac in zip(gains, small_signal)]
    figure("im3_below_dbc", landed.below.im3_dbc)
    figure("im3_above_dbc", landed.above.im3_dbc)
    figure("bracket_db", landed.above.level_db - landed.below.level_db)
    figure("im3_slope", rise)
    figure("gain_error_db", max(errors, key=abs))
    figure("tone_mv", tone_in * 1e3)
    figure("tone_runs", len(landed.runs))
    check_slope(rise)
    for gain, ac, name in zip(gains, small_signal, ("lower tone", "upper tone")):
        check_gain(gain, ac, name)

    output = min(landed.tones)
    figure("dr_db", dynamic_range(output, noise))
    figure("pout_dbm", power_dbm(output))
    figure("vout_mv", output * 1e3)
    figure("noise_uv", noise * 1e6)
    figure("f0_ghz", found.f0 / 1e9)
    figure("q", found.q)
    figure("ictrl_ua", ictrl)
    for group, share in shares.items():
        figure(f"noise_{group}_pct", share)

    # Largest VCE and least quad VCB while the filter carries the landing tones
    hbts = hbt_nets(runner.cells)
    largest = {}
    for name, offset in VCCB_OFFSETS.items():
        folder = runner.run("signal", vccb_offset=offset,
                            **tone_settings(ictrl, found, tone_in * 1e3))
        nodes = read_columns(folder / "signal.txt")
        largest[name] = vce_largest(nodes, hbts, folder / "signal.txt")
        figure(f"vce_signal_{name}", largest[name][0])
        if name == "mid":
            reverse, reverse_name = vcb_least(nodes, hbts, QUAD, folder / "signal.txt")
            figure("quad_vcb_signal_min", reverse)
    value, device = max(largest.values())
    figure("vce_signal_max", value)
    print(f"# largest VCE under signal in {device}, least quad VCB in {reverse_name}",
          file=sys.stderr)


BENCHES = {"op": bench_op, "ac": bench_ac, "qrange": bench_qrange, "ring": bench_ring,
           "twotone": bench_twotone}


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
    except LevelError as error:
        print(f"tone_mv_reached = {10 ** (error.nearest.level_db / 20) * 1e3:.6g}")
        print(f"im3_reached_dbc = {error.nearest.im3_dbc:.6g}")
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    except (MeasureError, BenchError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
