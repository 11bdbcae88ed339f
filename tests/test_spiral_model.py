# ==============================================================================
# test_spiral_model.py  Spiral model arithmetic, limits and ngspice run
# ==============================================================================

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from otter_tank import spiral_model as model
from otter_tank.itf import read_itf
from otter_tank.kit import Kit
from otter_tank.spiral_model import (PLANNED, centreline, current_sheet_inductance,
                                     fill_ratio, greenhouse_inductance, lengths,
                                     pi_elements, via_count, write_model)

CASES = Path(__file__).parent / "cases"
BODY_KEYS = ("turns", "width", "spacing", "outer")
BODY = {key: PLANNED[key] for key in BODY_KEYS}
LADDER = dict(PLANNED, turns=7.0, outer=400.0)

# The former 5.5-turn planned spiral. Arithmetic checks keep this fixed geometry
# so that their figures do not follow later changes of PLANNED.
REFERENCE = {"turns": 5.5, "width": 8.0, "spacing": 2.1, "outer": 330.0, "feed": 20.0}
REFERENCE_BODY = {key: REFERENCE[key] for key in BODY_KEYS}


def outer_for_fill(fill, turns=5.5, width=8.0, spacing=2.1):
    spread = 2 * turns * width + 2 * (turns - 1) * spacing
    return spread * (1 / fill + 1) / 2


# ------------------------------------------------------------------------------
# Layer table
# ------------------------------------------------------------------------------


def test_kit_stack_heights_follow_the_itf_convention():
    table = read_itf()
    below_top_metal1 = 0.4 + 0.4 + 0.04 + 0.64 + 0.92 + 3 * 1.03 + 1.34
    assert table.conductor("TopMetal1").bottom == pytest.approx(below_top_metal1)
    assert table.conductor("TopMetal2").bottom == pytest.approx(below_top_metal1 + 4.8)
    assert table.conductor("TopMetal2").top == pytest.approx(below_top_metal1 + 4.8 + 3.0)
    assert table.gap("TopMetal1", "TopMetal2") == pytest.approx((4.8 - 2.0, 4.1))
    assert table.via("TopVia2").resistance == pytest.approx(1.1)


def test_series_permittivity_of_a_small_stack():
    table = read_itf(CASES / "itf_no_topvia2.itf")
    assert table.conductor("TopMetal1").bottom == pytest.approx(6.0)
    assert table.conductor("TopMetal2").bottom == pytest.approx(11.0)
    thickness, permittivity = table.gap("substrate", "TopMetal2")
    assert thickness == pytest.approx(11.0)
    assert permittivity == pytest.approx(11.0 / (6.0 / 3.0 + 5.0 / 6.0))
    assert table.gap("TopMetal1", "TopMetal2") == pytest.approx((3.0, 6.0))
    with pytest.raises(ValueError, match="no dielectric between"):
        table.gap("TopMetal2", "TopMetal1")


@pytest.mark.parametrize("case, message", [
    ("itf_unparsed_line.itf", r"itf_unparsed_line.itf:9: unparsed line"),
    ("itf_bad_number.itf", r"itf_bad_number.itf:5: RPSQ=0.0l1 is not a number"),
    ("itf_missing_key.itf", r"itf_missing_key.itf:6: DIELECTRIC middle has no ER"),
    ("no_such.itf", r"no_such.itf: layer table not found"),
])
def test_garbled_or_missing_layer_table_fails(case, message):
    with pytest.raises(ValueError, match=message):
        read_itf(CASES / case)


def test_missing_layer_fails_with_the_path():
    table = read_itf(CASES / "itf_no_topvia2.itf")
    with pytest.raises(ValueError, match=r"itf_no_topvia2.itf: no VIA 'TopVia2'"):
        table.via("TopVia2")
    with pytest.raises(ValueError, match="no CONDUCTOR 'Metal9'"):
        read_itf().conductor("Metal9")
    with pytest.raises(ValueError, match="no VIA 'TopVia2'"):
        pi_elements(**PLANNED, table=table)


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------


def test_centreline_of_the_reference_spiral():
    path = centreline(**REFERENCE)
    a0, pitch, edge = 322.0, 10.1, 165.0
    assert len(path) == 22 + 3
    assert path[0] == ("TopMetal2", (-a0 / 2, -edge - 20.0), (-a0 / 2, -a0 / 2))
    assert path[1] == ("TopMetal2", (-a0 / 2, -a0 / 2), (a0 / 2, -a0 / 2))
    assert path[4][1] == pytest.approx((-a0 / 2, a0 / 2))
    assert path[4][2] == pytest.approx((-a0 / 2, -a0 / 2 + pitch))
    assert [layer for layer, _, _ in path].count("TopMetal1") == 1
    inner = (a0 / 2 - 5 * pitch, a0 / 2 - 5 * pitch)
    assert path[-2][1] == pytest.approx(inner)
    assert path[-2][0] == "TopMetal1"
    assert path[-2][2] == pytest.approx((inner[0], edge + 2.1 + 4.0))
    assert path[-1][2] == pytest.approx((inner[0], edge + 20.0))
    for (_, _, end), (_, start, _) in zip(path, path[1:]):
        assert end == pytest.approx(start)


def crossings(path):
    """TopMetal2 windings that the underpass crosses, counted from the drawing."""
    _, (x0, y0), (x1, y1) = next(s for s in path if s[0] == "TopMetal1")
    count = 0
    for layer, (a0, b0), (a1, b1) in path[1:-2]:
        if x0 == x1 and b0 == b1:
            count += min(a0, a1) < x0 < max(a0, a1) and min(y0, y1) < b0 < max(y0, y1)
        elif y0 == y1 and a0 == a1:
            count += min(b0, b1) < y0 < max(b0, b1) and min(x0, x1) < a0 < max(x0, x1)
    return count


@pytest.mark.parametrize("turns", [2.0, 2.25, 2.5, 2.75, 5.5, 6.0, 8.0])
def test_closed_form_lengths_match_the_centreline(turns):
    geometry = dict(PLANNED, turns=turns, outer=outer_for_fill(0.4, turns))
    path = centreline(**geometry)
    size = lengths(**geometry)
    assert size.feed_a == pytest.approx(model.segment_length(path[0]))
    assert size.spiral == pytest.approx(sum(model.segment_length(s) for s in path[1:-2]))
    assert size.underpass == pytest.approx(model.segment_length(path[-2]))
    assert size.feed_b == pytest.approx(model.segment_length(path[-1]))
    assert size.crossings == crossings(path)


# ------------------------------------------------------------------------------
# Inductance
# ------------------------------------------------------------------------------


def test_reference_body_inductance_matches_the_arithmetic():
    inner = 330 - 2 * 5.5 * 8 - 2 * 4.5 * 2.1
    assert inner == pytest.approx(223.1)
    average = (330 + 223.1) / 2 * 1e-6
    fill = (330 - 223.1) / (330 + 223.1)
    expected = (4e-7 * math.pi * 5.5 ** 2 * average * 1.27 / 2
                * (math.log(2.07 / fill) + 0.18 * fill + 0.13 * fill ** 2))
    assert current_sheet_inductance(**REFERENCE_BODY) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(16.1e-9, rel=0.005)


def test_greenhouse_agrees_with_the_current_sheet():
    sheet = current_sheet_inductance(**BODY)
    summed = greenhouse_inductance(**BODY)
    assert abs(summed / sheet - 1) < 0.05


def test_mutual_sign_follows_the_current():
    heights = {"TopMetal2": 0.0}
    first = ("TopMetal2", (0.0, 0.0), (100.0, 0.0))
    along = ("TopMetal2", (0.0, 10.0), (100.0, 10.0))
    against = ("TopMetal2", (100.0, 10.0), (0.0, 10.0))
    across = ("TopMetal2", (0.0, 10.0), (0.0, 110.0))
    same = model._mutual(first, along, heights, 8.0)
    assert same > 0
    assert model._mutual(first, against, heights, 8.0) == pytest.approx(-same)
    assert model._mutual(along, first, heights, 8.0) == pytest.approx(same)
    assert model._mutual(first, across, heights, 8.0) == 0.0


# ------------------------------------------------------------------------------
# Resistance
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("width, cuts", [(8.0, 16), (3.86, 4), (3.855, 1), (1.9, 1)])
def test_via_count_steps_at_the_kit_pitch(width, cuts):
    assert via_count(width) == cuts


class RuleTable:
    def __init__(self):
        self.rules = {"TV2_a": 0.9, "TV2_b": 1.06, "TV2_c": 0.5, "TV2_d": 0.5}

    def rule(self, name):
        return self.rules[name]


@pytest.mark.parametrize("below, above", [(0.5, 0.99), (0.99, 0.5)])
def test_via_count_takes_the_larger_enclosure(below, above):
    kit = RuleTable()
    kit.rules.update(TV2_c=below, TV2_d=above)
    assert via_count(8.0, kit) == 9
    assert via_count(8.0, RuleTable()) == 16


def test_landing_without_a_via_fails():
    with pytest.raises(ValueError, match="width: 1.895 um holds no TopVia2"):
        via_count(1.895)


def test_planned_resistance_from_the_kit_values():
    table = read_itf()
    size = lengths(**PLANNED)
    mu0 = 4e-7 * math.pi
    total = 0.0
    for rpsq, thickness, length in ((0.011, 3e-6, size.top), (0.018, 2e-6, size.underpass)):
        delta = math.sqrt(rpsq * thickness / (math.pi * 2.7e9 * mu0))
        total += rpsq * length / 8.0 * thickness / (delta * (1 - math.exp(-thickness / delta)))
    total += 2 * 1.1 / 16
    assert pi_elements(**PLANNED, table=table).resistance == pytest.approx(total, rel=1e-9)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("geometry, field, message", [
    (dict(turns=1.75, outer=150.0), "turns", "outside 2.0 to 8.0"),
    (dict(turns=8.25), "turns", "outside 2.0 to 8.0"),
    (dict(turns=5.3), "turns", "multiple of 0.25"),
    (dict(turns=2.0, width=4.0, spacing=12.005, outer=150.0), "spacing", "3.0 x width"),
    (dict(outer=outer_for_fill(0.8) - 0.01), "outer", r"fill ratio 0.800\d+ outside"),
    (dict(outer=outer_for_fill(0.1) + 0.01), "outer", r"fill ratio 0.0999\d+ outside"),
    (dict(outer=100.0), "outer", "no inner opening"),
    (dict(turns=2.5, outer=56.39), "outer", "innermost segment"),
    (dict(feed=10.1), "feed", "must exceed width"),
    (dict(width=-8.0), "width", "positive"),
    (dict(outer=math.nan), "outer", "finite number"),
])
def test_just_past_each_limit_raises(geometry, field, message):
    with pytest.raises(ValueError, match=message) as error:
        pi_elements(**dict(REFERENCE, **geometry))
    assert str(error.value).startswith(field)


@pytest.mark.parametrize("geometry", [
    dict(turns=2.0, outer=150.0),
    dict(turns=8.0),
    dict(turns=2.0, width=4.0, spacing=12.0, outer=150.0),
    dict(outer=outer_for_fill(0.8) + 0.01),
    dict(outer=outer_for_fill(0.1) - 0.01),
    dict(turns=2.5, outer=56.41),
    dict(feed=10.11),
])
def test_just_inside_each_limit_is_accepted(geometry):
    fill = fill_ratio(*(dict(REFERENCE, **geometry)[k] for k in BODY_KEYS))
    assert 0.1 <= fill <= 0.8
    pi_elements(**dict(REFERENCE, **geometry))


def test_sections_follow_the_self_resonance():
    resonance = pi_elements(**PLANNED).self_resonance
    assert pi_elements(**PLANNED, frequency=0.99 * resonance / 2).sections == 1
    assert pi_elements(**PLANNED, frequency=1.01 * resonance / 2).sections == 2
    assert pi_elements(**PLANNED, frequency=0.99 * resonance).sections == 2
    with pytest.raises(ValueError, match="^frequency: .* self resonance"):
        pi_elements(**PLANNED, frequency=1.01 * resonance)


def test_reference_point_takes_one_section():
    reference = pi_elements(**REFERENCE)
    assert reference.sections == 1
    assert 2.7e9 < reference.self_resonance / 2
    assert reference.self_resonance == pytest.approx(7.036e9, rel=1e-3)


def test_planned_point_takes_two_sections():
    # 7.5 turns: closed form 5.077 GHz, so 2.7 GHz lies between 2.539 GHz and
    # 5.077 GHz, and the two-section ladder resonates at 5.560 GHz seen from LA
    planned = pi_elements(**PLANNED)
    assert planned.sections == 2
    assert planned.self_resonance / 2 < 2.7e9 < planned.self_resonance
    assert planned.self_resonance == pytest.approx(5.077e9, rel=1e-3)
    assert planned.resonance() == pytest.approx(5.560e9, rel=1e-3)


def test_ladder_where_one_section_is_invalid_keeps_the_totals():
    ladder = pi_elements(**LADDER)
    single = pi_elements(**LADDER, frequency=1.9e9)
    assert ladder.frequency >= ladder.self_resonance / 2
    assert (ladder.sections, single.sections) == (2, 1)
    for name in ("inductance", "cox", "cs", "csi", "rsi"):
        assert getattr(ladder, name) == getattr(single, name)
    for elements in (ladder, single):
        resistance, inductance, fractions = elements.branches()
        assert resistance * elements.sections == pytest.approx(elements.resistance)
        assert inductance * elements.sections == pytest.approx(elements.inductance)
        assert sum(fractions) == pytest.approx(1.0)


def test_single_section_resonance_is_the_closed_form():
    reference = pi_elements(**REFERENCE)
    assert reference.sections == 1
    assert reference.resonance() == pytest.approx(reference.self_resonance, rel=1e-6)


# ------------------------------------------------------------------------------
# Substrate, a model assumption
# ------------------------------------------------------------------------------


def test_substrate_halved_or_doubled_moves_f0_by_the_stated_amounts():
    moves = model.substrate_sensitivity()
    expected = {
        ("resistivity", 0.5): (-0.084, -0.038),
        ("resistivity", 2.0): (0.024, 0.015),
        ("depth", 0.5): (-0.177, -0.045),
        ("depth", 2.0): (0.253, 0.024),
    }
    for key, (resonance, tank) in expected.items():
        assert moves[key][0] == pytest.approx(resonance, abs=0.001)
        assert moves[key][1] == pytest.approx(tank, abs=0.001)


# ------------------------------------------------------------------------------
# SPICE model
# ------------------------------------------------------------------------------


def test_model_file_says_what_made_it_and_reads_the_kit(tmp_path):
    path = write_model(tmp_path / "spiral.lib")
    lines = path.read_text().splitlines()
    assert "Generated by python3 -m otter_tank.spiral_model" in "\n".join(lines[:5])
    assert any("sg13g2_typ.itf" in line for line in lines[:8])
    assert any("sg13g2_tech.json" in line for line in lines[:8])
    assert any(line.startswith(".subckt inductor2 LA LB SUB w=") for line in lines)

    kit = Path(Kit().path) / model.ITF_TYPICAL
    altered = tmp_path / "altered.itf"
    altered.write_text(kit.read_text().replace("RPSQ=0.011", "RPSQ=0.0137"))
    text = model.model_text(table=read_itf(altered))
    assert re.search(r"^\.param rsq_top\s+= 0\.0137$", text, re.M)


def test_command_writes_the_model(tmp_path):
    out = tmp_path / "spiral.lib"
    result = subprocess.run([sys.executable, "-m", "otter_tank.spiral_model", str(out)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert out.is_file()
    assert "self resonance" in result.stdout
    result = subprocess.run([sys.executable, "-m", "otter_tank.spiral_model"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 2


DECK = """spiral model against its closed form
.include spiral.lib
xdc   dc  0   0   inductor2 {sizes}
idc   0   dc  dc 1m
xac   ac  0   0   inductor2 {sizes}
iac   0   ac  dc 0 ac 1
.control
set num_threads=1
op
print v(dc)
ac dec 400 1e7 3e10
let low = imag(v(ac)[0])/(2*pi*frequency[0])
print low
meas ac resonance when vp(ac)=0 cross=1
.endc
.end
"""


def run_model(folder, geometry):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    write_model(folder / "spiral.lib")
    shutil.copy(Kit().path / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    sizes = (f"w={geometry['width']}u s={geometry['spacing']}u turns={geometry['turns']} "
             f"dout={geometry['outer']}u feed={geometry['feed']}u")
    (folder / "deck.sp").write_text(DECK.format(sizes=sizes))
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, PDK="ihp-sg13g2"))
    values = {}
    for name in ("v(dc)", "low", "resonance"):
        match = re.search(rf"^{re.escape(name)}\s+=\s+(\S+)", result.stdout, re.M)
        values[name] = float(match.group(1).split(",")[0]) if match else None
    return result, values


def test_ngspice_matches_the_closed_form(tmp_path):
    result, values = run_model(tmp_path, REFERENCE)
    assert result.returncode == 0, result.stdout + result.stderr
    assert None not in values.values(), result.stdout
    reference = pi_elements(**REFERENCE)
    assert reference.sections == 1
    assert values["v(dc)"] / 1e-3 == pytest.approx(reference.resistance, rel=0.01)
    assert values["low"] == pytest.approx(reference.inductance, rel=0.01)
    assert values["resonance"] == pytest.approx(reference.self_resonance, rel=0.05)


@pytest.mark.parametrize("geometry", [LADDER, PLANNED], ids=["seven_turns", "planned"])
def test_ngspice_takes_the_ladder_where_one_section_is_invalid(tmp_path, geometry):
    result, values = run_model(tmp_path, geometry)
    assert result.returncode == 0, result.stdout + result.stderr
    assert None not in values.values(), result.stdout
    ladder = pi_elements(**geometry)
    assert ladder.sections == 2
    assert values["v(dc)"] / 1e-3 == pytest.approx(ladder.resistance, rel=0.01)
    assert values["low"] == pytest.approx(ladder.inductance, rel=0.01)
    assert values["resonance"] == pytest.approx(ladder.resonance(), rel=0.01)
    assert abs(values["resonance"] / ladder.self_resonance - 1) > 0.05


def test_ngspice_stops_on_an_instance_outside_the_range(tmp_path):
    result, values = run_model(tmp_path, dict(PLANNED, turns=8.25))
    assert result.returncode != 0 or values["resonance"] is None
    assert "inf" in result.stdout + result.stderr


# Q at LA was once taken on one section at 2.45 GHz (3.79), the model's network has two
def test_planned_quality_is_that_of_the_simulated_network():
    figures = {label: value for label, value, _ in model.planned_figures()}
    centre = pi_elements(**PLANNED, frequency=2.45e9)
    ladder = dataclasses.replace(centre, sections=pi_elements(**PLANNED).sections)
    assert ladder.sections == 2
    assert ladder.quality(2.45e9) == pytest.approx(4.806, rel=1e-3)
    assert figures["Q at LA, 2.45 GHz"] == pytest.approx(ladder.quality(2.45e9), rel=0.01)
