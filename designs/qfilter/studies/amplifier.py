# ==============================================================================
# amplifier.py      Half-circuit figures of the filter's amplifier
# ==============================================================================
"""Figures of the filter's amplifier alone, at its Q=20 setting.

    PYTHONPATH=src python3 designs/qfilter/studies/amplifier.py CELLS HEADER TONE_MV OUT

The amplifier is what the loop current meets at node P: the input diode, the
Gilbert quad with its loads and the followers, with C1 loading each follower.
It is opened on a copy of the qfilter cell, written into OUT, with both
spirals removed and X held at AC ground by a 0 V source, so C2 is shorted out
and C1 runs from the crossed follower to ground as in the loop. A current +i
into PP with -i out of PN stands for the loop current, which enters P from the
spiral. Fixture, supplies, buffer loads, source resistors and ICTRL are those
of the benches, at the Q=20 setting that the ac bench's search finds.

Every figure is for the half circuit, so a differential voltage is divided by
2i and a differential noise power by 2. Rm is positive when the loop's
feedback is positive, which is the sense that enhances Q. The study fails if
Rm at 10 MHz is not near zero at ICTRL = 0 or does not grow with ICTRL, and
if Rm at f0 does not lag by 0 to 90 degrees. Note that the HBTs' self-heating
(rth cth near 5 ns) still follows the signal at 10 MHz, which puts rm_low_ohm
some 5 % above |Rm| between 100 MHz and 1 GHz.

The noise of the open amplifier is split by two runs. With P driven only by
the ideal current sources, every noise current at P flows into the diode and
reaches the output through Rm. With P held at AC ground by 1 uF it flows into
the capacitor and never reaches the quad, while the rest of the amplifier's
noise is left as it was, apart from the quad's base voltage noise, which sees
Zin in one run and a short in the other.

The figures are listed below, all read at the f0 of the Q=20 setting unless
the table says otherwise. <n> numbers the tone levels from 1.

    Name              Unit     Figure
    ----------------  -------  ---------------------------------------------------
    f0_q20_ghz        GHz      f0 of the closed filter at the Q=20 setting
    q_q20                      Q there
    ictrl_ua          uA       ICTRL of the Q=20 setting
    f0_q0_ghz         GHz      f0 of the closed filter at ICTRL = 0 (Rm = 0)
    q0                         Q there
    id_ma             mA       diode emitter current I_D, p side
    if_ma             mA       follower emitter current I_F, p side
    ie1_ma, ie2_ma    mA       tails, emitters of Q1 with Q2 and of Q3 with Q4
    steering                   (I_E1 - I_E2)/(I_E1 + I_E2)
    zin_re_ohm        ohm      Re (v(PP) - v(PN))/2i, the impedance at P
    zin_im_ohm        ohm      Im of the same
    rd_ohm            ohm      zin_re_ohm
    rm_re_ohm         ohm      Re (v(OUTN) - v(OUTP))/2i, the transresistance
    rm_im_ohm         ohm      Im of the same
    rm_low_ohm        ohm      |Rm| at 10 MHz
    rm_low_q0_ohm     ohm      Re Rm at 10 MHz and ICTRL = 0
    rm_low_half_ohm   ohm      Re Rm at 10 MHz and half the Q=20 ICTRL
    f3db_ghz          GHz      first frequency where |Rm| is 3 dB under rm_low_ohm
    fp_ghz            GHz      pole of the one-pole fit, f0/tan(lag of Rm)
    rm0_ohm           ohm      |Rm| (1 + (f0/fp)^2)^0.5, the fit's low-frequency Rm
    zout_re_ohm       ohm      Re (v(OUTP) - v(OUTN))/2i, i into OUTP, C1 in
    zout_im_ohm       ohm      Im of the same
    temp_k            K        temperature of the header
    s_open_v2hz       V^2/Hz   output noise, P driven by the ideal source only
    s_short_v2hz      V^2/Hz   output noise, P held at AC ground
    gn_siemens        S        (S_open - S_short)/(4 k T |Rm|^2), noise at P
    rno_ohm           ohm      S_short/(4 k T), noise of the amplifier at its output
    tone_f1_ghz       GHz      lower tone of the two-tone records
    tone_f2_ghz       GHz      upper tone, one 20 MHz bin above
    tone_ma_<n>       mA       current tone into PP, peak, each of two
    im3_out_dbc_<n>   dBc      IM3 of v(OUTN) - v(OUTP)
    im3_in_dbc_<n>    dBc      IM3 of v(PP) - v(PN), which holds the diode's cubic
    out_tone_mv_<n>   mV       smaller tone of (v(OUTN) - v(OUTP))/2, peak
    in_tone_mv_<n>    mV       smaller tone of (v(PP) - v(PN))/2, peak
    c_in_re_<n>       V/A^3    Re c of v(P) = Zin i + c i^3, half circuit, mean of both sidebands
    c_in_im_<n>       V/A^3    Im of the same
    c_out_re_<n>      V/A^3    Re c of v_o = Rm i + c i^3, at the output
    c_out_im_<n>      V/A^3    Im of the same
    tone_mv           mV       differential source tone of the closed-loop run, peak
    iloop_ma          mA       spiral current, first half inductor, smaller tone, peak
    ip_ma             mA       current from the spiral into PP, smaller tone, peak
    iloop_ac_ma       mA       iloop_ma of an AC run at the same source level
    vout_mv           mV       smaller tone of v(OUTP) - v(OUTN), peak, differential
    im3_loop_dbc      dBc      IM3 of the closed-loop run

vout_mv is differential, as the twotone bench prints it, and every other
voltage is the half circuit's. An IM3 is the worse sideband over the smaller
tone. The two-tone records are
those of the twotone bench, with 20 ns of settling open loop and the bench's
settling closed loop. The closed-loop run is the twotone bench's record with
a 0 V source added between the p spiral and PP.
"""

import math
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from otter_tank.measure import bench
from otter_tank.measure.data import MeasureError, read_ac, read_columns, read_spectrum, read_tran
from otter_tank.measure.data import read_figures as data_figures
from otter_tank.measure.search import SearchError
from otter_tank.measure.twotone import BOLTZMANN, check_gain, intermodulation, tone_amplitudes

STUDY = Path(__file__).resolve().parent
DECKS = ("amplifier_op", "amplifier_ac", "amplifier_noise", "amplifier_tones", "amplifier_loop",
         "amplifier_loop_ac")

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DRIVE_A           = 1.0
LOW_HZ            = 10e6
NOISE_SPAN        = 0.02
SHORT_F           = "1u"
TONES_MA          = (0.1, 0.2, 0.4)

# The sidebands still move by 0.7 dB between 5 and 20 ns of settling, from the
# HBTs' self-heating (rth cth near 5 ns), and by 0.1 dB from 20 to 50 ns.
SETTLE_S          = 20e-9

DROP_TOLERANCE    = 0.01
ZERO_SHARE        = 0.05
READING_TOLERANCE = 1e-3
ZERO_CELSIUS      = 273.15

FIGURES = ("f0_q20_ghz", "q_q20", "ictrl_ua", "f0_q0_ghz", "q0",
           "id_ma", "if_ma", "ie1_ma", "ie2_ma", "steering",
           "zin_re_ohm", "zin_im_ohm", "rd_ohm", "rm_re_ohm", "rm_im_ohm", "rm_low_ohm",
           "rm_low_q0_ohm", "rm_low_half_ohm", "f3db_ghz", "fp_ghz", "rm0_ohm",
           "zout_re_ohm", "zout_im_ohm",
           "temp_k", "s_open_v2hz", "s_short_v2hz", "gn_siemens", "rno_ohm",
           "tone_f1_ghz", "tone_f2_ghz",
           *(f"{name}_{number}" for number in range(1, len(TONES_MA) + 1)
             for name in ("tone_ma", "im3_out_dbc", "im3_in_dbc", "out_tone_mv", "in_tone_mv",
                          "c_in_re", "c_in_im", "c_out_re", "c_out_im")),
           "tone_mv", "iloop_ma", "ip_ma", "iloop_ac_ma", "vout_mv", "im3_loop_dbc")

# Drives inside the copied cell, where they reach PP, PN, OUTP and OUTN
DRIVE = ("IINP GND PP dc 0 ac {drive_in}",
         "IINN PN GND dc 0 ac {drive_in}",
         "IOUTP GND OUTP dc 0 ac {drive_out}",
         "IOUTN OUTN GND dc 0 ac {drive_out}")
SHORT = (f"CSHP PP GND {SHORT_F}",
         f"CSHN PN GND {SHORT_F}")
TONES = tuple(f"{name} {plus} {minus} i = {{tone_ma*1m}}*(sin(6.283185307*{{f1}}*time) "
              f"+ sin(6.283185307*{{f2}}*time))"
              for name, plus, minus in (("BINP", "GND", "PP"), ("BINN", "PN", "GND")))

SPIRAL_NODES = re.compile(r"^\.ic\s+v\(xdut\.(xp|xn|xlp\.\S+|xln\.\S+)\)", re.IGNORECASE)


class StudyError(RuntimeError):
    """A figure of the study that cannot be taken from what was run."""


# ------------------------------------------------------------------------------
# Netlist copies
# ------------------------------------------------------------------------------

def joined(text):
    return re.sub(r"\n\+", " ", text)


def drawn_once(text, name):
    pattern = re.compile(rf"^{name}\s.*\n?", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise StudyError(f"{name} is not drawn once in the cells")
    return pattern


def add_to_filter(text, lines):
    """The cells with `lines` placed last inside .subckt qfilter."""
    found = re.search(r"^\.subckt\s+qfilter\s.*?^(\.ends\b)", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise StudyError("no .subckt qfilter closed by .ends in the cells")
    at = found.start(1)
    return text[:at] + "".join(f"{line}\n" for line in lines) + text[at:]


def open_loop(text, lines):
    """The cells with both spirals removed, X and XN at ground, and `lines` added."""
    text = joined(text)
    for name in ("XLP", "XLN"):
        text = drawn_once(text, name).sub("", text)
    return add_to_filter(text, ("VXP XP GND 0", "VXN XN GND 0", *lines))


def probed_loop(text):
    """The cells with a 0 V source VLP between the p spiral and PP."""
    text = joined(text)
    drawn_once(text, "XLP")
    text, count = re.subn(r"^(XLP\s+XP\s+)PP(\s)", r"\1PPL\2", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise StudyError("XLP does not run from XP to PP in the cells")
    return add_to_filter(text, ("VLP PPL PP 0",))


def without_spirals(solution):
    return "".join(f"{line}\n" for line in solution.splitlines() if not SPIRAL_NODES.match(line))


def temperature(header):
    found = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise StudyError(f"no .temp in {header}")
    try:
        celsius = float(found.group(1))
    except ValueError:
        raise StudyError(f".temp {found.group(1)!r} of {header} is not a number") from None
    return celsius + ZERO_CELSIUS


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

CURRENTS = ("id_p", "id_n", "if_p", "if_n", "ie1", "ie2", "sink_d", "sink_f", "sink_e1", "sink_e2")


def read_currents(path):
    """Device currents of the op deck in A, each sink's checked by its drop."""
    columns = read_columns(path)
    missing = [name for name in CURRENTS if name not in columns]
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)}")
    currents = {name: float(columns[name][0]) for name in CURRENTS}
    for device, sink in (("id_p", "sink_d"), ("if_p", "sink_f"), ("ie1", "sink_e1"),
                         ("ie2", "sink_e2")):
        if not currents[device] > 0:
            raise StudyError(f"{path}: {device} is {currents[device]:.6g} A")
        if abs(currents[sink] / currents[device] - 1) > DROP_TOLERANCE:
            raise StudyError(f"{path}: {device} {currents[device]:.6g} A and its sink's drop "
                             f"{currents[sink]:.6g} A differ by more than "
                             f"{DROP_TOLERANCE:.0%}")
    return currents


def read_open_loop(path):
    """Frequency and the complex node voltages vpp, vpn, voutp and voutn."""
    voltages = {}
    for name in ("vpp", "vpn", "voutp", "voutn"):
        frequency, voltages[name] = read_ac(path, name)
    return frequency, voltages


def read_figures(path):
    """Figures of an amplifier.txt by name, every one of FIGURES present and finite."""
    try:
        return data_figures(path, FIGURES)
    except MeasureError as error:
        raise StudyError(str(error)) from None


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def half(plus, minus, drive=DRIVE_A):
    """Half-circuit response, (plus - minus)/2i."""
    return (np.asarray(plus) - np.asarray(minus)) / (2 * drive)


def value_at(frequency, values, wanted):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= wanted <= frequency[-1]:
        raise StudyError(f"{wanted:.6g} Hz lies outside the sweep from {frequency[0]:.6g} to "
                         f"{frequency[-1]:.6g} Hz")
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return complex(np.interp(wanted, frequency, values.real),
                       np.interp(wanted, frequency, values.imag))
    return float(np.interp(wanted, frequency, values))


def check_feedback(rm_low):
    if not rm_low.real > 0:
        raise StudyError(f"Rm at low frequency is {rm_low.real:.4g} ohm, so the loop's feedback "
                         "is not positive")


def check_rises(rm_by_ictrl):
    """Re Rm at low frequency near zero at ICTRL = 0 and rising with ICTRL."""
    ictrls = sorted(rm_by_ictrl)
    if len(ictrls) < 2 or ictrls[0] != 0:
        raise StudyError("the Rm check needs ICTRL = 0 and a larger setting")
    values = [rm_by_ictrl[ictrl].real for ictrl in ictrls]
    check_feedback(complex(values[-1]))
    if abs(values[0]) > ZERO_SHARE * values[-1]:
        raise StudyError(f"Rm is {values[0]:.4g} ohm at ICTRL = 0, more than {ZERO_SHARE:.0%} "
                         f"of the {values[-1]:.4g} ohm at {ictrls[-1]:.4g} uA")
    for low, high, ictrl in zip(values, values[1:], ictrls[1:]):
        if not high > low:
            raise StudyError(f"Rm does not rise with ICTRL: {high:.4g} ohm at {ictrl:.4g} uA "
                             f"after {low:.4g} ohm")


def pole_fit(frequency, rm, f0):
    """(fp, rm0) of the one pole that lags as Rm does at f0."""
    frequency = np.asarray(frequency, dtype=float)
    rm = np.asarray(rm, dtype=complex)
    check_feedback(rm[0])
    lag = -float(np.interp(f0, frequency, np.unwrap(np.angle(rm))))
    if not 0 < lag < math.pi / 2:
        raise StudyError(f"Rm lags {math.degrees(lag):.3f} degrees at {f0 / 1e9:.4f} GHz, "
                         "outside 0 to 90, so no one-pole fit")
    fp = f0 / math.tan(lag)
    return fp, abs(value_at(frequency, rm, f0)) * math.sqrt(1 + (f0 / fp) ** 2)


def corner_3db(frequency, rm):
    """First frequency where |Rm| falls 3 dB under its lowest-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(rm)))
    limit = level[0] - 20 * math.log10(math.sqrt(2))
    under = np.flatnonzero(level < limit)
    if not under.size:
        raise StudyError(f"|Rm| stays within 3 dB of its low-frequency value up to "
                         f"{frequency[-1]:.6g} Hz")
    index = under[0]
    share = (level[index - 1] - limit) / (level[index - 1] - level[index])
    return float(10 ** (math.log10(frequency[index - 1])
                        + share * math.log10(frequency[index] / frequency[index - 1])))


def noise_split(s_open, s_short, rm_abs, kelvin):
    """(gn, rno): noise at P as a conductance, and the rest as a resistance at the output."""
    for name, value in (("S_open", s_open), ("S_short", s_short), ("|Rm|", rm_abs),
                        ("T", kelvin)):
        if not (math.isfinite(value) and value > 0):
            raise StudyError(f"{name} is {value}, not a positive number")
    difference = s_open - s_short
    if not difference > 0:
        raise StudyError(f"S_open - S_short is {difference:.4g} V^2/Hz, so no noise at P "
                         "is left")
    four_kt = 4 * BOLTZMANN * kelvin
    return difference / (four_kt * rm_abs ** 2), s_short / four_kt


def im3_dbc(tones):
    """IM3 in dBc of the worse sideband over the smaller tone."""
    _, side = intermodulation(*tones)
    sideband = tones[2] if side == "lower" else tones[3]
    return 20 * math.log10(abs(sideband) / min(abs(tones[0]), abs(tones[1])))


def cubic(tones, amplitude, f1, f2, start):
    """Half-circuit cubic c of v = ... + c i^3, complex in V/A^3, the mean of both sidebands.

    The drive is amplitude (sin(w1 t) + sin(w2 t)) from t = 0, so its phasors
    on a record that starts at `start` are -j amplitude e^(j w start). A
    differential record holds twice the half circuit's voltage.
    """
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise StudyError(f"tone amplitude {amplitude} is not a positive number")
    first, second = (-1j * amplitude * np.exp(2j * np.pi * frequency * start)
                     for frequency in (f1, f2))
    lower = tones[2] / 2 / (0.75 * first ** 2 * np.conj(second))
    upper = tones[3] / 2 / (0.75 * second ** 2 * np.conj(first))
    return complex((lower + upper) / 2)


def record(path, names, f1, f2):
    """Tone and sideband amplitudes of each vector of a coherent two-tone record."""
    found = {}
    for name in names:
        time, signal = read_tran(path, name)
        if time.size != bench.RECORD_POINTS + 1:
            raise StudyError(f"{path}: {time.size} samples, {bench.RECORD_POINTS + 1} expected")
        found[name] = tone_amplitudes(time[:-1], signal[:-1], (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    return found


def first_time(path):
    time, _ = read_tran(path, "out")
    return float(time[0])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Figures:
    def __init__(self):
        self.lines = []

    def __call__(self, name, value):
        if not math.isfinite(value):
            raise StudyError(f"{name} is {value}")
        line = f"{name} = {value:.6g}"
        print(line, flush=True)
        self.lines.append(line)

    def write(self, path, comment):
        names = [line.split(" = ")[0] for line in self.lines]
        missing = [name for name in FIGURES if name not in names]
        if missing:
            raise StudyError(f"no {', '.join(missing)} among the figures")
        Path(path).write_text("".join(f"{line}\n" for line in (comment, *self.lines)))


def variant(out, name, header, text, solutions):
    """A runner on a copy of the cells, its operating points started from `solutions`."""
    path = out / "cells" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    runner = bench.Runner(out / "runs" / name, header, path, decks=out / "decks")
    runner.solutions.update(solutions)
    return runner


def decks_folder(out):
    folder = out / "decks"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("fixture.spice", "start.sp", "loop_ac.sp"):
        shutil.copy(bench.DECKS / name, folder / name)
    for deck in DECKS:
        shutil.copy(STUDY / f"{deck}.sp", folder / f"{deck}.sp")
    return folder


def study(cells, header, tone_mv, out, figure):
    kelvin = temperature(header)
    text = Path(cells).read_text()
    decks = decks_folder(out)

    # Q=20 setting and ICTRL = 0
    runner = bench.Runner(out / "runs" / "filter", header, cells, decks=decks)
    loop = bench.Loop(runner)
    setting, found = loop.search(bench.Q_SET)
    balanced = loop(0.0)
    ictrl = setting * bench.ICTRL_FULL_UA
    f0 = found.f0
    figure("f0_q20_ghz", f0 / 1e9)
    figure("q_q20", found.q)
    figure("ictrl_ua", ictrl)
    figure("f0_q0_ghz", balanced.f0 / 1e9)
    figure("q0", balanced.q)

    # Operating point
    folder = runner.run("amplifier_op", ictrl_ua=ictrl)
    currents = read_currents(folder / "currents.txt")
    figure("id_ma", currents["id_p"] * 1e3)
    figure("if_ma", currents["if_p"] * 1e3)
    figure("ie1_ma", currents["ie1"] * 1e3)
    figure("ie2_ma", currents["ie2"] * 1e3)
    figure("steering", (currents["ie1"] - currents["ie2"]) / (currents["ie1"] + currents["ie2"]))

    # Open loop, drive at P
    opened_solutions = {key: without_spirals(value) for key, value in runner.solutions.items()}
    opened = variant(out, "open", header, open_loop(text, DRIVE), opened_solutions)
    sweeps = {}
    for share in (0.0, 0.5, 1.0):
        folder = opened.run("amplifier_ac", ictrl_ua=share * ictrl, drive_in=DRIVE_A, drive_out=0.0)
        sweeps[share] = read_open_loop(folder / "open_loop.txt")
        if abs(sweeps[share][0][0] / LOW_HZ - 1) > 1e-6:
            raise StudyError(f"{folder}: sweep starts at {sweeps[share][0][0]:.6g} Hz, "
                             f"not {LOW_HZ:.6g}")
    low_rm = {share * ictrl: half(voltages["voutn"], voltages["voutp"])[0]
              for share, (_, voltages) in sweeps.items()}
    check_rises(low_rm)
    frequency, voltages = sweeps[1.0]
    zin = half(voltages["vpp"], voltages["vpn"])
    rm = half(voltages["voutn"], voltages["voutp"])
    zin_f0, rm_f0 = value_at(frequency, zin, f0), value_at(frequency, rm, f0)
    fp, rm0 = pole_fit(frequency, rm, f0)
    figure("zin_re_ohm", zin_f0.real)
    figure("zin_im_ohm", zin_f0.imag)
    figure("rd_ohm", zin_f0.real)
    figure("rm_re_ohm", rm_f0.real)
    figure("rm_im_ohm", rm_f0.imag)
    figure("rm_low_ohm", abs(rm[0]))
    figure("rm_low_q0_ohm", low_rm[0.0].real)
    figure("rm_low_half_ohm", low_rm[0.5 * ictrl].real)
    figure("f3db_ghz", corner_3db(frequency, rm) / 1e9)
    figure("fp_ghz", fp / 1e9)
    figure("rm0_ohm", rm0)

    # Open loop, drive at OUT
    folder = opened.run("amplifier_ac", ictrl_ua=ictrl, drive_in=0.0, drive_out=DRIVE_A)
    frequency, voltages = read_open_loop(folder / "open_loop.txt")
    zout_f0 = value_at(frequency, half(voltages["voutp"], voltages["voutn"]), f0)
    figure("zout_re_ohm", zout_f0.real)
    figure("zout_im_ohm", zout_f0.imag)

    # Noise with P open and with P shorted
    band = dict(band_low=f0 * (1 - NOISE_SPAN), band_high=f0 * (1 + NOISE_SPAN))
    shorted = variant(out, "shorted", header, open_loop(text, DRIVE + SHORT), opened_solutions)
    densities = {}
    for name, runner_of in (("open", opened), ("short", shorted)):
        folder = runner_of.run("amplifier_noise", ictrl_ua=ictrl, drive_in=DRIVE_A,
                               drive_out=0.0, **band)
        frequency, density = read_spectrum(folder / "noise.txt", "onoise_spectrum")
        densities[name] = value_at(frequency, density, f0) ** 2 / 2
    gn, rno = noise_split(densities["open"], densities["short"], abs(rm_f0), kelvin)
    figure("temp_k", kelvin)
    figure("s_open_v2hz", densities["open"])
    figure("s_short_v2hz", densities["short"])
    figure("gn_siemens", gn)
    figure("rno_ohm", rno)

    # Two current tones at P
    f1, f2 = bench.tone_pair(f0, found.bw)
    figure("tone_f1_ghz", f1 / 1e9)
    figure("tone_f2_ghz", f2 / 1e9)
    toned = variant(out, "tones", header, open_loop(text, TONES), opened_solutions)
    for number, tone_ma in enumerate(TONES_MA, 1):
        folder = toned.run("amplifier_tones", ictrl_ua=ictrl, f1=f1, f2=f2, tone_ma=tone_ma,
                           record=1 / bench.RECORD_BIN_HZ, record_points=bench.RECORD_POINTS,
                           settle=SETTLE_S)
        tones = record(folder / "tones.txt", ("out", "diode"), f1, f2)
        start = first_time(folder / "tones.txt")
        figure(f"tone_ma_{number}", tone_ma)
        figure(f"im3_out_dbc_{number}", im3_dbc(tones["out"]))
        figure(f"im3_in_dbc_{number}", im3_dbc(tones["diode"]))
        figure(f"out_tone_mv_{number}", min(abs(tone) for tone in tones["out"][:2]) / 2 * 1e3)
        figure(f"in_tone_mv_{number}", min(abs(tone) for tone in tones["diode"][:2]) / 2 * 1e3)
        for name, vector in (("in", "diode"), ("out", "out")):
            value = cubic(tones[vector], tone_ma * 1e-3, f1, f2, start)
            figure(f"c_{name}_re_{number}", value.real)
            figure(f"c_{name}_im_{number}", value.imag)

    # Loop current at the landing level
    probed = variant(out, "probed", header, probed_loop(text), dict(runner.solutions))
    settings = bench.tone_settings(ictrl, found, tone_mv)
    folder = probed.run("amplifier_loop", **settings)
    tones = record(folder / "loop.txt", ("out", "iloop", "ip"), f1, f2)
    folder = probed.run("amplifier_loop_ac", ictrl_ua=ictrl, f1=f1, f2=f2, tone_mv=tone_mv)
    small = {}
    for name in ("out", "iloop", "iloop_v", "ip"):
        frequency, small[name] = read_ac(folder / "loop_ac.txt", name)
    for wanted, got in ((f1, frequency[0]), (f2, frequency[-1])):
        if abs(got / wanted - 1) > 1e-6:
            raise StudyError(f"{folder}: {got:.9g} Hz where {wanted:.9g} Hz was asked")
    spread = np.max(np.abs(small["iloop"] - small["iloop_v"]) / np.abs(small["iloop"]))
    if not spread <= READING_TOLERANCE:
        raise StudyError(f"{folder}: the L1 branch current and the drop over j w L1 differ by "
                         f"{spread:.3g}")
    for name in ("out", "iloop"):
        for index, (tone, edge) in enumerate(((tones[name][0], 0), (tones[name][1], -1))):
            check_gain(20 * math.log10(abs(tone)), 20 * math.log10(abs(small[name][edge])),
                       f"{name} at tone {index + 1}")
    figure("tone_mv", tone_mv)
    figure("iloop_ma", min(abs(tone) for tone in tones["iloop"][:2]) * 1e3)
    figure("ip_ma", min(abs(tone) for tone in tones["ip"][:2]) * 1e3)
    figure("iloop_ac_ma", min(abs(small["iloop"][0]), abs(small["iloop"][-1])) * 1e3)
    figure("vout_mv", min(abs(tone) for tone in tones["out"][:2]) * 1e3)
    figure("im3_loop_dbc", intermodulation(*tones["out"])[0])


def main(cells, header, tone_mv, out):
    started = time.monotonic()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    result = out / "amplifier.txt"
    result.unlink(missing_ok=True)
    try:
        tone_mv = float(tone_mv)
    except ValueError:
        tone_mv = math.nan
    if not (math.isfinite(tone_mv) and tone_mv > 0):
        print("amplifier: TONE_MV must be a positive number of mV", file=sys.stderr)
        return 1

    figure = Figures()
    comment = "# " + " ".join(["PYTHONPATH=src", "python3", *sys.argv])
    print(comment)
    try:
        study(Path(cells).resolve(), Path(header).resolve(), tone_mv, out, figure)
        figure.write(result, comment)
    except (StudyError, MeasureError, SearchError, bench.BenchError) as error:
        print(f"amplifier: {error}", file=sys.stderr)
        return 1
    print(f"# {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__.strip().splitlines()[2].strip())
    sys.exit(main(*sys.argv[1:]))
