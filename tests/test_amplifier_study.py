# ==============================================================================
# test_amplifier_study.py  Arithmetic and readers of the amplifier study
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from otter_tank.measure import MeasureError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "amplifier"
STUDIES = ROOT / "designs" / "qfilter" / "studies"

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
F0 = 2.418e9


def load_study():
    spec = importlib.util.spec_from_file_location("amplifier", STUDIES / "amplifier.py")
    study = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(study)
    return study


amplifier = load_study()


def sweep(points_per_decade=100):
    return np.logspace(7, math.log10(30e9), int(3.48 * points_per_decade) + 1)


def lagging(frequency, magnitude, lag_at_f0):
    """Rm of constant magnitude whose lag grows in proportion to frequency."""
    return magnitude * np.exp(-1j * math.radians(lag_at_f0) * frequency / F0)


# ------------------------------------------------------------------------------
# Pole fit and 3 dB corner
# ------------------------------------------------------------------------------

def test_pole_fit_recovers_one_pole():
    frequency = sweep()
    fp, rm0 = amplifier.pole_fit(frequency, 350 / (1 + 1j * frequency / 6e9), F0)
    assert fp == pytest.approx(6e9, rel=1e-3)
    assert rm0 == pytest.approx(350, rel=1e-3)


def test_pole_fit_takes_a_lag_just_under_90_degrees():
    fp, _ = amplifier.pole_fit(sweep(), lagging(sweep(), 300, 89.5), F0)
    assert fp == pytest.approx(F0 / math.tan(math.radians(89.5)), rel=1e-3)


@pytest.mark.parametrize("lag", [90.5, -0.5])
def test_pole_fit_refuses_a_lag_outside_0_to_90_degrees(lag):
    with pytest.raises(amplifier.StudyError, match="outside 0 to 90"):
        amplifier.pole_fit(sweep(), lagging(sweep(), 300, lag), F0)


def test_pole_fit_unwraps_a_lag_past_a_whole_turn():
    with pytest.raises(amplifier.StudyError, match="lags 370"):
        amplifier.pole_fit(sweep(1000), lagging(sweep(1000), 300, 370), F0)


def test_pole_fit_refuses_negative_feedback():
    with pytest.raises(amplifier.StudyError, match="not positive"):
        amplifier.pole_fit(sweep(), -350 / (1 + 1j * sweep() / 6e9), F0)


def test_corner_of_one_pole_is_the_pole():
    frequency = sweep()
    assert amplifier.corner_3db(frequency, 350 / (1 + 1j * frequency / 6e9)) == \
        pytest.approx(6e9, rel=1e-3)


def test_corner_refuses_a_response_that_never_falls_3_db():
    frequency = sweep()
    with pytest.raises(amplifier.StudyError, match="within 3 dB"):
        amplifier.corner_3db(frequency, 350 / (1 + 1j * frequency / 100e9))


def test_value_outside_the_sweep_is_refused():
    with pytest.raises(amplifier.StudyError, match="outside the sweep"):
        amplifier.value_at(sweep(), np.ones(sweep().size), 40e9)


def test_half_circuit_divides_by_twice_the_drive():
    assert amplifier.half(np.array([3.0]), np.array([-1.0]), 0.5)[0] == pytest.approx(4.0)


# ------------------------------------------------------------------------------
# Sign and growth of Rm
# ------------------------------------------------------------------------------

def test_rm_rising_from_zero_passes():
    amplifier.check_rises({0.0: 0.01 + 0j, 20.0: 180 + 0j, 40.0: 350 + 0j})


@pytest.mark.parametrize("values, message", [
    ({0.0: 0.051 * 350, 20.0: 180, 40.0: 350}, "at ICTRL = 0"),
    ({0.0: 0.0, 20.0: 360, 40.0: 350}, "does not rise"),
    ({0.0: 0.0, 20.0: -180, 40.0: -350}, "not positive"),
    ({20.0: 180, 40.0: 350}, "needs ICTRL = 0"),
])
def test_rm_check_refuses(values, message):
    with pytest.raises(amplifier.StudyError, match=message):
        amplifier.check_rises({ictrl: complex(value) for ictrl, value in values.items()})


def test_rm_at_zero_just_inside_the_limit_passes():
    amplifier.check_rises({0.0: complex(0.049 * 350), 40.0: 350 + 0j})


# ------------------------------------------------------------------------------
# Noise split
# ------------------------------------------------------------------------------

def test_noise_split_recovers_conductance_and_resistance():
    four_kt = 4 * BOLTZMANN * KELVIN
    short = four_kt * 14e3
    gn, rno = amplifier.noise_split(short + four_kt * 0.07 * 330 ** 2, short, 330, KELVIN)
    assert gn == pytest.approx(0.07)
    assert rno == pytest.approx(14e3)


@pytest.mark.parametrize("s_open, s_short", [(2.39e-16, 2.40e-16), (2.4e-16, 2.4e-16)])
def test_noise_split_refuses_no_noise_at_p(s_open, s_short):
    with pytest.raises(amplifier.StudyError, match="no noise at P"):
        amplifier.noise_split(s_open, s_short, 330, KELVIN)


@pytest.mark.parametrize("s_open", [math.nan, -1e-16, 0.0])
def test_noise_split_refuses_a_density_that_is_not_positive(s_open):
    with pytest.raises(amplifier.StudyError, match="not a positive number"):
        amplifier.noise_split(s_open, 2.4e-16, 330, KELVIN)


# ------------------------------------------------------------------------------
# IM3
# ------------------------------------------------------------------------------

def test_im3_is_the_worse_sideband_over_the_smaller_tone():
    tones = (1.0, 0.5j, 0.004, 0.003)
    assert amplifier.im3_dbc(tones) == pytest.approx(20 * math.log10(0.003 / 0.5))


def test_im3_refuses_a_silent_tone():
    with pytest.raises(MeasureError, match="no amplitude"):
        amplifier.im3_dbc((1.0, 0.0, 0.01, 0.01))


# ------------------------------------------------------------------------------
# Netlist copies
# ------------------------------------------------------------------------------

def test_open_loop_removes_both_spirals_inside_the_cell():
    text = amplifier.open_loop((CASES / "cells.spice").read_text(), ("IINP GND PP ac 1",))
    lines = text.splitlines()
    assert not [line for line in lines if line.startswith(("XLP", "XLN", "+"))]
    assert lines[-4:] == ["VXP XP GND 0", "VXN XN GND 0", "IINP GND PP ac 1", ".ends qfilter"]


def test_open_loop_refuses_a_missing_spiral():
    with pytest.raises(amplifier.StudyError, match="XLN is not drawn once"):
        amplifier.open_loop((CASES / "cells_one_spiral.spice").read_text(), ())


def test_probed_loop_puts_a_source_between_spiral_and_pp():
    lines = amplifier.probed_loop((CASES / "cells.spice").read_text()).splitlines()
    assert "XLP XP PPL GND inductor2 w=8u s=2.1u turns=7.5 dout=330u feed=20u" in lines
    assert lines[-2:] == ["VLP PPL PP 0", ".ends qfilter"]


def test_probed_loop_refuses_cells_without_qfilter():
    with pytest.raises(amplifier.StudyError, match="no .subckt qfilter"):
        amplifier.probed_loop("XLP XP PP GND inductor2\n")


def test_spiral_nodes_leave_the_nodeset():
    solution = ".ic v(xdut.xp) = 2.44\n.ic v(xdut.xlp.n1) = 2.44\n.ic v(xdut.xpx) = 1\n" \
               ".ic v(xdut.pp) = 2.44\n"
    assert amplifier.without_spirals(solution) == ".ic v(xdut.xpx) = 1\n.ic v(xdut.pp) = 2.44\n"


def test_header_without_temperature_is_refused():
    with pytest.raises(amplifier.StudyError, match="no .temp"):
        amplifier.temperature(CASES / "header_no_temp.spice")


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def test_currents_are_read_and_checked_by_the_drops():
    currents = amplifier.read_currents(CASES / "currents_good.txt")
    assert currents["id_p"] == pytest.approx(1.42230677e-3)
    assert currents["ie2"] == pytest.approx(2.75990566e-4)


@pytest.mark.parametrize("case, error, message", [
    ("currents_drop.txt", amplifier.StudyError, "differ by more than 1%"),
    ("currents_missing.txt", amplifier.StudyError, "no sink_e2"),
    ("absent.txt", MeasureError, "not found"),
    ("open_loop_garbled.txt", MeasureError, "unparsed number"),
])
def test_currents_file_is_refused(case, error, message):
    with pytest.raises(error, match=message):
        amplifier.read_currents(CASES / case)


def test_open_loop_file_is_read():
    frequency, voltages = amplifier.read_open_loop(CASES / "open_loop_good.txt")
    assert frequency[0] == pytest.approx(10e6)
    rm = amplifier.half(voltages["voutn"], voltages["voutp"])
    assert rm[0] == pytest.approx(354.227396 - 7.42042629j)


@pytest.mark.parametrize("case, message", [
    ("open_loop_garbled.txt", "unparsed number"),
    ("currents_good.txt", "no header line starting with 'frequency'"),
    ("absent.txt", "not found"),
])
def test_open_loop_file_is_refused(case, message):
    with pytest.raises(MeasureError, match=message):
        amplifier.read_open_loop(CASES / case)


def test_committed_figures_hold_every_figure_and_their_command():
    path = STUDIES / "amplifier_tt.txt"
    figures = amplifier.read_figures(path)
    assert set(figures) == set(amplifier.FIGURES)
    first = path.read_text().splitlines()[0]
    assert first.startswith("# PYTHONPATH=src python3 designs/qfilter/studies/amplifier.py ")
    assert figures["rd_ohm"] == figures["zin_re_ohm"]
    assert figures["rm_re_ohm"] > 0 and figures["rm_im_ohm"] < 0


@pytest.mark.parametrize("case, message", [
    ("figures_garbled.txt", "not a figure"),
    ("figures_nan.txt", "not finite"),
    ("currents_good.txt", "not a figure"),
    ("absent.txt", "not found"),
])
def test_figures_file_is_refused(case, message):
    with pytest.raises(amplifier.StudyError, match=message):
        amplifier.read_figures(CASES / case)


def test_figures_file_missing_a_figure_is_refused(tmp_path):
    lines = (STUDIES / "amplifier_tt.txt").read_text().splitlines()
    path = tmp_path / "amplifier.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("gn_siemens")))
    with pytest.raises(amplifier.StudyError, match="no gn_siemens"):
        amplifier.read_figures(path)


def test_every_figure_is_in_the_docstring_table():
    table = amplifier.__doc__
    for name in amplifier.FIGURES:
        stem, _, number = name.rpartition("_")
        assert name in table or (number.isdigit() and f"{stem}_<n>" in table), name


def test_figures_are_written_only_when_complete(tmp_path, capsys):
    figure = amplifier.Figures()
    figure("f0_q20_ghz", 2.41846)
    with pytest.raises(amplifier.StudyError, match="no q_q20"):
        figure.write(tmp_path / "amplifier.txt", "# run")
    assert not (tmp_path / "amplifier.txt").exists()
    with pytest.raises(amplifier.StudyError, match="q_q20 is nan"):
        figure("q_q20", math.nan)
    assert capsys.readouterr().out == "f0_q20_ghz = 2.41846\n"


# ------------------------------------------------------------------------------
# Cubic with its phase
# ------------------------------------------------------------------------------

def test_cubic_recovers_a_complex_coefficient_from_its_sidebands():
    # Phasors of amplitude sin(w t) on a record that starts at 21 ns, then the
    # sidebands that a cubic 3e6 - 1e6 j makes, doubled for the differential record
    f1, f2, start, amplitude = 2.40e9, 2.42e9, 21e-9, 2e-4
    first, second = (-1j * amplitude * np.exp(2j * np.pi * f * start) for f in (f1, f2))
    wanted = 3e6 - 1e6j
    lower = 2 * wanted * 0.75 * first ** 2 * np.conj(second)
    upper = 2 * wanted * 0.75 * second ** 2 * np.conj(first)
    found = amplifier.cubic((first, second, lower, upper), amplitude, f1, f2, start)
    assert found == pytest.approx(wanted, rel=1e-9)


def test_cubic_with_a_record_that_starts_elsewhere_is_rotated():
    f1, f2, amplitude = 2.40e9, 2.42e9, 2e-4
    first, second = (-1j * amplitude * np.exp(2j * np.pi * f * 21e-9) for f in (f1, f2))
    lower = 2 * 3e6 * 0.75 * first ** 2 * np.conj(second)
    upper = 2 * 3e6 * 0.75 * second ** 2 * np.conj(first)
    found = amplifier.cubic((first, second, lower, upper), amplitude, f1, f2, 21.1e-9)
    assert abs(found.imag) > 0.1 * abs(found)


@pytest.mark.parametrize("amplitude", [0.0, -1e-4, math.nan])
def test_cubic_refuses_a_drive_that_is_no_amplitude(amplitude):
    with pytest.raises(amplifier.StudyError, match="not a positive number"):
        amplifier.cubic((1, 1, 1, 1), amplitude, 2.40e9, 2.42e9, 0.0)
