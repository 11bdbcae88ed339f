# ==============================================================================
# test_qfilter_sim.py  Filter cases the spec benches leave out
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from otter_tank.measure import bench
from otter_tank.measure.bench import BenchError, Runner

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "schematic" / "qfilter.spice"
SPIRAL = ROOT / "build" / "models" / "inductor2.spice"
FIXTURE = ROOT / "designs" / "qfilter" / "bench" / "fixture.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice")

CORNERS = {
    "tt":       ("tt", "typ", 27, 3.3),
    "slowcold": ("ss", "wcs", -40, 3.0),
}

# ICTRL of the Q=40 setting at tt, 31.07 uA by the ring bench
ICTRL_Q40_UA = 31.0


def header(corner):
    mos, library, temperature, vdd = CORNERS[corner]
    models = KIT / "models"
    return "\n".join([
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{library}",
        f".lib {models}/cornerCAP.lib cap_{library}",
        f".lib {models}/cornerHBT.lib hbt_{library}",
        f".temp {temperature}",
        f".param vdd = {vdd}",
        f'.include "{SPIRAL}"'])


def run(tmp_path, deck):
    for path in (CELLS, SPIRAL, FIXTURE, KIT / ".spiceinit"):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; make build/.schematic build/.spice")
    (tmp_path / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600, env=dict(os.environ, PDK="ihp-sg13g2"))
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    assert result.returncode == 0 and values, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in values.items()}


# ------------------------------------------------------------------------------
# Steering past its range
# ------------------------------------------------------------------------------

def steering_sweep(tmp_path, corner):
    deck = f"""qfilter steering sweep
{header(corner)}
.include "{CELLS}"
.param vccb_offset = 0
.param ictrl_ua = 0
.include "{FIXTURE}"
vsp source_p 0 0
vsn source_n 0 0
.control
set num_threads=1
dc ictrl 0 100u 5u
let steering = (v(xdut.se1) - v(xdut.se2))/(v(xdut.se1) + v(xdut.se2))
let idd = -i(vcc)*1e3
let vcb = vecmin(v(xdut.ca) - v(xdut.pp))
let steering_zero = steering[0]
let steering_most = vecmax(steering)
let steering_full = steering[20]
let idd_least = vecmin(idd)
let idd_most = vecmax(idd)
print steering_zero steering_most steering_full idd_least idd_most vcb
.endc
.end
"""
    return run(tmp_path, deck)


@pytest.mark.parametrize("corner", ["tt", "slowcold"])
def test_steering_ends_at_full_and_holds_the_current(tmp_path, corner):
    sweep = steering_sweep(tmp_path, corner)
    assert abs(sweep["steering_zero"]) < 0.01
    assert sweep["steering_full"] > 0.99
    assert sweep["steering_most"] <= 1.0
    assert sweep["idd_most"] - sweep["idd_least"] < 0.25
    assert sweep["idd_most"] < 8.0
    assert sweep["vcb"] > 0.1


# ------------------------------------------------------------------------------
# Power-up at the Q=40 setting
# ------------------------------------------------------------------------------

def test_power_up_at_the_q40_setting_does_not_ring(tmp_path):
    windows = "\n".join(f"meas tran w{start} pp loop from={start}n to={start + 10}n"
                        for start in range(60, 250, 10))
    deck = f"""qfilter power-up
{header("tt")}
.include "{CELLS}"
vcc    vcc   0  pwl(0 0 50n 3.3)
vccb   vccb  0  pwl(0 0 50n 3.3)
biref  vcc iref  i = {{100u}}*min(time/50n, 1)
bictrl vcc ictrl i = {{{ICTRL_Q40_UA}u}}*min(time/50n, 1)
rbufp  vccb  bufp  50
rbufn  vccb  bufn  50
rsp    0  inp  50
rsn    0  inn  50
xdut   vcc vccb 0 inp inn outp outn bufp bufn iref ictrl qfilter
.tran 10p 250n 0 10p uic
.control
set num_threads=1
run
let loop = v(xdut.xlp.n1) - v(xdut.xlp.nm)
{windows}
.endc
.end
"""
    values = run(tmp_path, deck)
    swings = [values[f"w{start}"] for start in range(60, 250, 10)]
    assert len(swings) == 19
    assert max(swings) < 0.01, " ".join(f"{swing:.3g}" for swing in swings)


# ------------------------------------------------------------------------------
# Spiral loss against temperature
# ------------------------------------------------------------------------------

def spiral_resistance(tmp_path, temperature):
    deck = f"""spiral series resistance
.include "{SPIRAL}"
.temp {temperature}
xl la 0 0 inductor2
vt la 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 100meg 100meg
let r = real(1/(-i(vt)))
print r
.endc
.end
"""
    return run(tmp_path, deck)["r"]


def test_spiral_metal_resistance_rises_with_temperature(tmp_path):
    # 4.0e-3 per K over 58 K
    assert spiral_resistance(tmp_path, 85) / spiral_resistance(tmp_path, 27) == \
        pytest.approx(1 + 4.0e-3 * 58, rel=0.01)


# ------------------------------------------------------------------------------
# Mismatch sample that lost its operating point
# ------------------------------------------------------------------------------

# The netlist and spiral model of the review are kept with the sample, since
# a later drawing moves the settings where the start from nothing fails
REVIEWED = ROOT / "tests" / "cases" / "bench" / "rv7"


def sample_header(tmp_path, folder=REVIEWED, sample="sample_612200005.spice"):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    path = tmp_path / "header.spice"
    path.write_text(os.path.expandvars((folder / sample).read_text())
                    + f'.include "{folder / "inductor2.spice"}"\n')
    return path


def test_mismatch_sample_solves_4ua_from_the_0ua_setting(tmp_path):
    header = sample_header(tmp_path)
    cells = REVIEWED / "qfilter.spice"

    # The case is only worth keeping while the op from nothing still fails
    with pytest.raises(BenchError, match="operating point could not be simulated"):
        Runner(tmp_path / "cold", header, cells)._run("tails", {"ictrl_ua": 4})

    runner = Runner(tmp_path / "runs", header, cells)
    loop = bench.Loop(runner)
    loop(0)
    found = loop(4 / bench.ICTRL_FULL_UA)
    nodeset = (tmp_path / "runs" / "003_loop_ac" / "nodeset.spice").read_text()
    assert nodeset.startswith("* solved at ictrl 0 uA")
    assert found.stable
    assert found.f0 == pytest.approx(2.5184e9, rel=1e-3)
    assert found.q == pytest.approx(3.741, rel=0.01)


# ------------------------------------------------------------------------------
# First setting of a mismatch sample
# ------------------------------------------------------------------------------

RAMPED = ROOT / "tests" / "cases" / "bench" / "rw1"

# Loop resonance of the sample at ICTRL 0 uA on the netlist kept with it
F0_612210008 = 2.5435e9
Q_612210008 = 3.158


def solution(folder):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^\.ic (\S+) = (\S+)$",
                                     (folder / "solution.ic").read_text(), re.MULTILINE)}


def test_mismatch_sample_solves_its_first_setting_from_the_supply_ramp(tmp_path):
    header = sample_header(tmp_path, RAMPED, "sample_612210008.spice")
    cells = RAMPED / "qfilter.spice"

    with pytest.raises(BenchError, match="operating point could not be simulated"):
        Runner(tmp_path / "cold", header, cells)._run("loop_ac", {"ictrl_ua": 0})

    runner = Runner(tmp_path / "runs", header, cells)
    found = bench.Loop(runner)(0)
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == \
        ["001_start", "002_loop_ac"]
    nodeset = (tmp_path / "runs" / "002_loop_ac" / "nodeset.spice").read_text()
    assert nodeset.startswith("* solved at ictrl 0 uA\n.nodeset v(vcc) = 3.3\n")
    assert found.stable
    assert found.f0 == pytest.approx(F0_612210008, rel=1e-3)
    assert found.q == pytest.approx(Q_612210008, rel=0.01)


def test_supply_ramp_reaches_the_point_solved_from_nothing(tmp_path):
    header_path = tmp_path / "header.spice"
    header_path.write_text(header("tt") + "\n")
    cold = Runner(tmp_path / "cold", header_path, CELLS)._run("loop_ac", {"ictrl_ua": 0.0})
    ramped = Runner(tmp_path / "ramped", header_path, CELLS).run("loop_ac", ictrl_ua=0.0)

    first, second = solution(cold), solution(ramped)
    assert len(first) > 80 and first.keys() == second.keys()
    for node, value in first.items():
        # wrnodev prints six digits, and the thermal nodes hold kelvin of self-heating
        tolerance = 0.01 if node.endswith(".t)") else 2e-5
        assert second[node] == pytest.approx(value, abs=tolerance), node
    assert ramped.parent.joinpath("001_start", "solution.ic").is_file()
