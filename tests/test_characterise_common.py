# ==============================================================================
# test_characterise_common.py  Seeded runs, printed figures and spreads
# ==============================================================================

import pytest

from otter_tank.characterise.common import (CharacteriseError, extracted_subcircuit, printed,
                                            report, samples, seeded, spread)

DECK = """seeded resistor
.subckt unit a b
.param value='agauss(1k, 100, 1)'
R1 a b r={value}
.ends
x1 out 0 unit
i1 0 out dc 1m
.control
set num_threads=1
op
let volts = v(out)
print volts
.endc
.end
"""


def test_printed_figures_are_read():
    assert printed("volts = 1.5e+00\nother = 2\n", ["volts"]) == {"volts": 1.5}


@pytest.mark.parametrize("text, message", [
    ("", "no figure for volts"),
    ("volts = abc\n", "no number"),
    ("volts = nan\n", "not finite"),
    ("volts = 1\nvolts = 2\n", "printed twice"),
])
def test_missing_garbled_or_repeated_figure_fails(text, message):
    with pytest.raises(CharacteriseError, match=message):
        printed(text, ["volts"])


def test_seed_goes_after_the_title_and_a_deck_with_its_own_seed_is_refused():
    assert seeded("title\n.end\n", 3) == "title\n.option seed=3\n.end\n"
    with pytest.raises(CharacteriseError, match="own seed"):
        seeded("title\n.options seed=4\n.end\n", 3)


def test_spread_against_a_worked_example():
    # mean 5, squares 9 + 1 + 1 + 9 = 20 over n - 1 = 3
    mean, sigma = spread([2.0, 4.0, 6.0, 8.0])
    assert mean == 5.0
    assert sigma == pytest.approx((20 / 3) ** 0.5, rel=1e-12)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [1.0, "2"]])
def test_spread_of_too_few_or_unusable_values_fails(values):
    with pytest.raises(CharacteriseError):
        spread(values)


def test_report_lines_and_a_bad_name():
    assert report("t", [("ratio", 1.23456789)]) == "# t\nratio = 1.23457\n"
    with pytest.raises(CharacteriseError, match="not a word"):
        report("t", [("bad name", 1.0)])


def test_samples_repeat_with_the_same_seeds_and_differ_between_seeds(tmp_path):
    first = samples(tmp_path / "a", DECK, ["volts"], count=3)
    again = samples(tmp_path / "b", DECK, ["volts"], count=3)
    assert first == again
    values = [run["volts"] for run in first]
    assert len(set(values)) == 3
    assert all(0.5 < value < 1.5 for value in values)


def test_fewer_than_two_samples_and_a_failing_deck_are_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="at least 2"):
        samples(tmp_path, DECK, ["volts"], count=1)
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        samples(tmp_path, DECK.replace("i1 0 out", "i1 0 out nonsense"), ["volts"], count=2)


def test_extracted_netlist_missing_or_without_its_cell_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read extracted netlist"):
        extracted_subcircuit(tmp_path / "none.spice", "cell")
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(CharacteriseError, match="no .subckt cell"):
        extracted_subcircuit(other, "cell")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.subckt cell a b\nX0 a b rppd w=1u l=3.9u\n.ends\n")
    assert extracted_subcircuit(netlist, "cell") == (
        ".subckt cell a b\nX0 a b rppd w=1u l=3.9u\n.ends\n")


def test_extracted_lines_joined_and_other_cells_left_out(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other a\nX0 a a rppd\n.ends other\n"
                       ".subckt cell a b\n* wiring\nX0 a b rppd\n+ w=1u l=3.9u\n"
                       "Cw0 a b 1.5e-15\nRw0 a b 2meg\n.ends cell\n")
    assert extracted_subcircuit(netlist, "cell") == (
        ".subckt cell a b\nX0 a b rppd w=1u l=3.9u\nCw0 a b 1.5e-15\nRw0 a b 2meg\n.ends cell\n")


@pytest.mark.parametrize("body, message", [
    ("", "holds no device"),
    ("Cw0 a b 1f\n", "holds no device"),
    ("X0 a b rppd w=1u\nCw0 a b\n", "cell.spice:4: Cw0 has 3 fields"),
    ("X0 a b rppd w=1u\nRw0 a b 1.2.3\n", "Rw0 = 1.2.3 is no number"),
    ("X0 a b rppd w=1u l=\n", "X0 l =  is no number"),
    ("X0 a b rppd w=1u 3\n", "'3' is not NAME=VALUE"),
    ("X0 rppd w=1u\n", "no node or no subcircuit name"),
    ("X0 a b rppd w=1u\n.subckt inner a\n", "unparsed line '.subckt inner a'"),
    ("X0 a b rppd w=1u\nL0 a b 1n\n", "unparsed line 'L0 a b 1n'"),
])
def test_garbled_extracted_lines_fail(tmp_path, body, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f"* cell\n.subckt cell a b\n{body}.ends cell\n")
    with pytest.raises(CharacteriseError, match=message):
        extracted_subcircuit(netlist, "cell")
