# ==============================================================================
# sizing_rule.py    Qrange bench at slow, 85 C and R_L low
# ==============================================================================
"""Run the qrange bench at the sizing rule's crossing (ss, res bcs, cap wcs,
hbt wcs, 3.0 V, 85 C), which no signoff corner holds.

    python3 designs/qfilter/studies/sizing_rule.py build/schematic/qfilter.spice OUT
"""

import contextlib
import io
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from otter_tank.measure import bench

MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech",
              "ngspice", "models")
# alpha Rm_max >= 1.2 (Rtot - w0 L/40) holds when Q = 40 comes by 1/1.2 of full steering
STEER_LIMIT = 1 / 1.2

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
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = bench.main(["qrange", "--header", str(out / "header.spice"),
                             "--cells", str(cells), "--dir", str(out / "runs")])
    print(printed.getvalue(), end="")
    if status:
        return status

    steer = re.search(r"^steer_q40 = (\S+)$", printed.getvalue(), re.MULTILINE)
    if not steer:
        print("sizing rule: the qrange bench printed no steer_q40", file=sys.stderr)
        return 1
    if float(steer.group(1)) > STEER_LIMIT:
        print(f"sizing rule broken: Q = 40 needs a steering of {steer.group(1)}, "
              f"more than {STEER_LIMIT:.4f}", file=sys.stderr)
        return 1
    print(f"sizing rule met: steering {steer.group(1)} for Q = 40, at most {STEER_LIMIT:.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    sys.exit(main(*sys.argv[1:]))
