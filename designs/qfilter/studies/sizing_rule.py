# ==============================================================================
# sizing_rule.py    Qrange bench at slow, 85 C and R_L low
# ==============================================================================
"""Run the qrange bench at the sizing rule's crossing (ss, res bcs, cap wcs,
hbt wcs, 3.0 V, 85 C), which no signoff corner holds.

    python3 designs/qfilter/studies/sizing_rule.py build/schematic/qfilter.spice OUT
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from otter_tank.measure import bench

MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech",
              "ngspice", "models")
CROSSING = {"mos": "ss", "res": "bcs", "cap": "wcs", "hbt": "wcs", "dio": "ss",
            "vdd": 3.0, "temp": 85}


def header(corner):
    return "\n".join([
        "* slow, 85 C, R_L low",
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['mos']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['mos']}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{corner['dio']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f'.include "{ROOT / "build" / "models" / "inductor2.spice"}"',
        ""])


def main(cells, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "header.spice").write_text(header(CROSSING))
    return bench.main(["qrange", "--header", str(out / "header.spice"),
                       "--cells", str(cells), "--dir", str(out / "runs")])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    sys.exit(main(*sys.argv[1:]))
