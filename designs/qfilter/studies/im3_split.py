# ==============================================================================
# im3_split.py      IM3 of the filter with followers or diodes made linear
# ==============================================================================
"""Split the filter's IM3 at the Q=20 setting into its diode and follower parts.

    python3 designs/qfilter/studies/im3_split.py CELLS HEADER TONE_MV OUT

Each follower is replaced by a unity-gain source with its operating-point
drop and its 1/gm in series. Both variants are searched for their own Q=20
setting and driven with the same two tones of TONE_MV each. What is left with
linear followers is the diodes' part with the rest, and the followers' part is
the difference of the two sidebands, which add nearly in phase. The
replacements are ideal elements, so this is a study and never a signed-off
netlist.

A diode made linear the same way (its drop in series with VT/I_D) loses the
emitter and base resistance that the loop gain counts on, and the loop no
longer reaches Q = 20, so the diodes' part is not taken alone.
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from otter_tank.measure import bench, read_columns

THERMAL_VOLTAGE_PER_KELVIN = 8.617333e-5
UNIT_CURRENT = 50e-6

FOLLOWERS = {"XQFA": ("CA", "OUTP", "XMFA"), "XQFB": ("CB", "OUTN", "XMFB")}


def units(text, name):
    found = re.search(rf"^{name}\s.*\bm=(\d+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise SystemExit(f"im3_split: no m= on {name}")
    return int(found.group(1))


def replace(text, name, lines):
    pattern = re.compile(rf"^{name}\s.*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise SystemExit(f"im3_split: {name} is not drawn once")
    return pattern.sub("\n".join(lines), text)


def linear_followers(text, point, thermal):
    for name, (base, emitter, sink) in FOLLOWERS.items():
        drop = point[f"xdut.{base.lower()}"][0] - point[emitter.lower()][0]
        resistance = thermal / (units(text, sink) * UNIT_CURRENT)
        text = replace(text, name, [
            f"E{name} {name}_M GND {base} GND 1",
            f"V{name} {name}_M {name}_S dc {drop:.6g}",
            f"R{name} {name}_S {emitter} {resistance:.6g}"])
    return text


def temperature(header):
    found = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE)
    if not found:
        raise SystemExit(f"im3_split: no .temp in {header}")
    return float(found.group(1))


def im3_at(cells, header, tone_mv, folder):
    runner = bench.Runner(folder, header, cells)
    setting, found = bench.Loop(runner).search(bench.Q_SET)
    im3, _, _ = bench.two_tones(runner, setting * bench.ICTRL_FULL_UA, found, tone_mv)
    return im3, found.f0


def main(cells, header, tone_mv, out):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    text = Path(cells).read_text()
    thermal = THERMAL_VOLTAGE_PER_KELVIN * (temperature(header) + 273.15)

    # Operating point of the drawn filter at its Q=20 setting
    runner = bench.Runner(out / "point", header, cells)
    setting, found = bench.Loop(runner).search(bench.Q_SET)
    folder = runner.run("op", ictrl_ua=setting * bench.ICTRL_FULL_UA)
    point = read_columns(folder / "op.txt")

    variants = {"as drawn": text, "linear followers": linear_followers(text, point, thermal)}
    print(f"# tones of {float(tone_mv):.4g} mV each at the Q=20 setting of each variant")
    found = {}
    for name, netlist in variants.items():
        path = out / (name.replace(" ", "_") + ".spice")
        path.write_text(netlist)
        found[name], f0 = im3_at(path, header, float(tone_mv), out / name.replace(" ", "_"))
        print(f"{name:18s} IM3 {found[name]:8.2f} dBc   f0 {f0 / 1e9:.4f} GHz")

    total, rest = (10 ** (found[name] / 20) for name in variants)
    if total <= rest:
        print("followers' part not separable: IM3 with linear followers is not lower")
        return 1
    print(f"{'followers part':18s} IM3 {20 * math.log10(total - rest):8.2f} dBc")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__.strip().splitlines()[2].strip())
    sys.exit(main(*sys.argv[1:]))
