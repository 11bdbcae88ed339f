# ==============================================================================
# test_hbt_pair_sim.py  HbtPair SPICE view in ngspice against the diode law
# ==============================================================================

import math
import os
import re
import shutil
import subprocess

import pytest

from otter_tank.kit import Kit
from otter_tank.primitives import HbtPair

BOLTZMANN_OVER_CHARGE = 8.617333e-5

DECK = """hbt_pair split of a 20 uA tail
.lib cornerHBT.lib hbt_typ
.temp 27
{subcircuit}
* VCE near 1.2 V, below BVCEO, where avalanche would reverse the base current
vcc   vcc   0    dc 1.5
vb1   b1    0    dc {base1}
vb2   b2    0    dc 1.0
vc1   vcc   c1   dc 0
vc2   vcc   c2   dc 0
itail e     0    dc 20u
xdut  c1 c2 b1 b2 e 0 hbt_pair
.control
set num_threads=1
op
print i(vc1) i(vc2)
.endc
.end
"""


def collector_currents(tmp_path, offset):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    kit = Kit()
    shutil.copy(kit.path / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    deck = tmp_path / "split.sp"
    deck.write_text(DECK.format(subcircuit=HbtPair().spice(), base1=1.0 + offset))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^i\((vc[12])\) = (\S+)", result.stdout, re.M))
    assert set(values) == {"vc1", "vc2"}, result.stdout
    return float(values["vc1"]), float(values["vc2"])


@pytest.mark.parametrize("ratio", [3.0, 1 / 3.0])
def test_current_split_follows_the_base_offset(tmp_path, ratio):
    # An offset of VT ln(3) splits the tail 3 to 1 into the side with the higher base.
    # The tail is small so that the emitter and base resistance drop under 0.1 mV.
    thermal_voltage = BOLTZMANN_OVER_CHARGE * 300.15
    first, second = collector_currents(tmp_path, thermal_voltage * math.log(ratio))
    assert first / second == pytest.approx(ratio, rel=0.05)
    assert first + second == pytest.approx(20e-6, rel=0.03)
