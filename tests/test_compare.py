"""Tests of the comparison of two Liberty files."""

from pathlib import Path

import pytest

from char import compare

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = [ROOT / "lib" / "dyn_tt_1p20V_25C.lib", ROOT / "lib" / "dyn_ss_1p08V_125C.lib"]

# Give every figure of the small library in ps and every load in fF
TABLES = {
    "cell_rise": [[100.0, 200.0], [300.0, 400.0]],
    "rise_transition": [[50.0, 60.0], [70.0, 80.0]],
    "cell_fall": [[110.0, 210.0], [310.0, 410.0]],
    "fall_transition": [[55.0, 65.0], [75.0, 85.0]],
    "setup": [[-20.0, -10.0], [30.0, 40.0]],
    "hold": [[25.0, 35.0], [45.0, 55.0]],
}
SLEWS = [20.0, 2500.0]
LOADS = [1.0, 300.0]

LIBRARY = """library (test) {
  time_unit : "TIME_UNIT";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("SLEWS");
    index_2 ("LOADS");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("SLEWS");
    index_2 ("SLEWS");
  }
  cell (dyn_test) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("SLEWS");
          index_2 ("SLEWS");
          values (SETUP);
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("SLEWS");
          index_2 ("SLEWS");
          values (HOLD);
        }
      }
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("SLEWS");
          index_2 ("RISE_LOADS");
          values (CELL_RISE);
        }
        rise_transition (delay_2x2) {
          index_1 ("SLEWS");
          index_2 ("LOADS");
          values (RISE_TRANSITION);
        }
        cell_fall (delay_2x2) {
          index_1 ("SLEWS");
          index_2 ("LOADS");
          values (CELL_FALL);
        }
        fall_transition (delay_2x2) {
          index_1 ("SLEWS");
          index_2 ("LOADS");
          values (FALL_TRANSITION);
        }
      }
    }
  }
}
"""


def numbers(values):
    return ", ".join(f"{value:.10g}" for value in values)


def library_text(changes=None, time_unit="1ps", rise_loads=LOADS):
    """The small library, with changes of single table points given as table, row, column
    and the new value in ps."""
    scale = {"1ps": 1.0, "1ns": 1000.0}[time_unit]
    figures = {name: [row[:] for row in rows] for name, rows in TABLES.items()}
    for name, row, column, value in changes or []:
        figures[name][row][column] = value
    text = LIBRARY.replace("TIME_UNIT", time_unit)
    text = text.replace("SLEWS", numbers(slew / scale for slew in SLEWS))
    text = text.replace("RISE_LOADS", numbers(rise_loads)).replace("LOADS", numbers(LOADS))
    for name, rows in figures.items():
        written = ", ".join(f'"{numbers(value / scale for value in row)}"' for row in rows)
        text = text.replace(name.upper(), written)
    return text


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def pair(tmp_path, changes=None, time_unit="1ps", before_changes=None):
    """Paths of the small library before and after the changes."""
    before = write(tmp_path, "before.lib", library_text(before_changes, time_unit))
    after = write(tmp_path, "after.lib", library_text(changes, time_unit))
    return before, after


def compared(tmp_path, changes=None, time_unit="1ps", before_changes=None):
    before, after = pair(tmp_path, changes, time_unit, before_changes)
    print(f"comparing the small library at {time_unit} with changes {changes}")
    return compare.compare(compare.read_figures(before), compare.read_figures(after))["dyn_test"]


def run_main(tmp_path, paths, capsys):
    code = compare.main([str(path) for path in paths])
    output = capsys.readouterr()
    print(f"main gave {code}; {output.err.strip() or output.out.strip().splitlines()[-1]}")
    return code, output


@pytest.mark.parametrize("share, agrees", [
    (0.0049, True), (-0.0049, True), (0.0051, False), (-0.0051, False)])
@pytest.mark.parametrize("name, kind", [
    ("cell_rise", "delay"), ("cell_fall", "delay"),
    ("rise_transition", "slew"), ("fall_transition", "slew")])
def test_delay_and_slew_inside_and_past_half_a_percent(tmp_path, capsys, name, kind, share,
                                                       agrees):
    before = TABLES[name][1][0]
    result = compared(tmp_path, [(name, 1, 0, before * (1 + share))])
    assert result[kind]["difference"] == pytest.approx(share)
    assert (result[kind]["table"], result[kind]["index"]) == (name, (1, 0))
    assert result["agrees"] is agrees
    code, output = run_main(tmp_path, pair(tmp_path, [(name, 1, 0, before * (1 + share))]),
                            capsys)
    assert code == (0 if agrees else 1)
    if not agrees:
        assert f"dyn_test {kind} {share * 100:+.3f}%" in output.err


@pytest.mark.parametrize("time_unit", ["1ps", "1ns"])
@pytest.mark.parametrize("change, agrees", [
    (0.74, True), (-0.74, True), (0.76, False), (-0.76, False)])
@pytest.mark.parametrize("name, timing_type", [("setup", "setup_rising"),
                                               ("hold", "hold_rising")])
def test_window_inside_and_past_three_quarters_of_a_ps(tmp_path, capsys, name, timing_type,
                                                       change, agrees, time_unit):
    value = TABLES[name][0][1] + change
    if time_unit == "1ns" and name == "hold" and change == 0.74:
        assert '"0.025, 0.03574"' in library_text([(name, 0, 1, value)], time_unit)
    result = compared(tmp_path, [(name, 0, 1, value)], time_unit)
    assert result["window"]["difference"] == pytest.approx(change)
    assert (result["window"]["timing_type"], result["window"]["index"]) == (timing_type, (0, 1))
    assert result["agrees"] is agrees
    code, _ = run_main(tmp_path, pair(tmp_path, [(name, 0, 1, value)], time_unit), capsys)
    assert code == (0 if agrees else 1)


@pytest.mark.parametrize("name, row, column, value", [
    ("hold", 1, 0, 45.75), ("cell_fall", 1, 1, 410 * 1.005),
    ("fall_transition", 0, 1, 65 * 0.995)])
def test_a_difference_at_the_limit_itself_agrees(tmp_path, name, row, column, value):
    # Check at 1ns, where scaling to ps puts each of these a little past the limit
    result = compared(tmp_path, [(name, row, column, value)], "1ns")
    assert result["agrees"]


@pytest.mark.parametrize("after, agrees", [(0.0, True), (0.1, False)])
def test_a_delay_of_zero_before(tmp_path, capsys, after, agrees):
    result = compared(tmp_path, [("cell_rise", 0, 0, after)],
                      before_changes=[("cell_rise", 0, 0, 0.0)])
    assert result["delay"]["difference"] == (0.0 if agrees else float("inf"))
    assert result["agrees"] is agrees


@pytest.mark.parametrize("larger_first", [True, False])
@pytest.mark.parametrize("places, kind", [
    ((("cell_rise", 0, 1), ("cell_rise", 1, 0)), "delay"),
    ((("cell_rise", 1, 1), ("cell_fall", 0, 0)), "delay"),
    ((("rise_transition", 0, 0), ("fall_transition", 1, 1)), "slew"),
    ((("setup", 1, 1), ("setup", 0, 0)), "window"),
    ((("setup", 1, 0), ("hold", 0, 1)), "window"),
])
def test_the_largest_difference_is_reported_with_its_place(tmp_path, places, kind,
                                                           larger_first):
    sizes = (-0.004, 0.003) if larger_first else (0.003, -0.004)
    if kind == "window":
        sizes = tuple(size * 100 for size in sizes)
    changes = []
    for (name, row, column), size in zip(places, sizes):
        value = TABLES[name][row][column]
        changes.append((name, row, column, value + size if kind == "window"
                        else value * (1 + size)))
    result = compared(tmp_path, changes)
    largest = places[0] if larger_first else places[1]
    table = "fall_constraint" if kind == "window" else largest[0]
    assert result[kind]["difference"] == pytest.approx(min(sizes))
    assert (result[kind]["table"], result[kind]["index"]) == (table, largest[1:])
    if kind == "window":
        assert result[kind]["timing_type"] == f"{largest[0]}_rising"
    else:
        assert (result[kind]["pin"], result[kind]["related_pin"]) == ("X", "CLK")


def test_the_largest_difference_is_the_first_of_equal_ones(tmp_path):
    # Make both shares 0.0025 exactly, 0.25 of 100 and 1 of 400
    changes = [("cell_rise", 0, 0, 100.25), ("cell_fall", 1, 1, 401.0)]
    result = compared(tmp_path, changes, before_changes=[("cell_fall", 1, 1, 400.0)])
    assert result["delay"]["difference"] == 0.0025
    assert (result["delay"]["table"], result["delay"]["index"]) == ("cell_rise", (0, 0))


def test_files_in_other_time_units_agree(tmp_path, capsys):
    before = write(tmp_path, "before.lib", library_text(time_unit="1ps"))
    after = write(tmp_path, "after.lib", library_text(time_unit="1ns"))
    assert "0.02, 2.5" in after.read_text()
    code, output = run_main(tmp_path, [before, after], capsys)
    assert code == 0
    assert "delay +0.000%" in output.out and "window +0.000 ps" in output.out


def test_the_larger_relative_difference_wins_over_the_larger_absolute_one(tmp_path):
    changes = [("cell_rise", 0, 0, 100.4), ("cell_fall", 1, 1, 410.5)]
    result = compared(tmp_path, changes)
    assert result["delay"]["difference"] == pytest.approx(0.004)
    assert result["delay"]["before"] == pytest.approx(100.0)


def test_missing_file_fails(tmp_path, capsys):
    before, _ = pair(tmp_path)
    code, output = run_main(tmp_path, [before, tmp_path / "absent.lib"], capsys)
    assert code == 2
    assert "absent.lib: the Liberty file is missing" in output.err


def test_garbled_file_fails(tmp_path, capsys):
    before, _ = pair(tmp_path)
    garbled = write(tmp_path, "garbled.lib", library_text()[:700])
    code, output = run_main(tmp_path, [before, garbled], capsys)
    assert code == 2
    assert "garbled.lib: the Liberty file cannot be parsed" in output.err


@pytest.mark.parametrize("order", ["before", "after"])
def test_timing_group_in_one_file_only_fails(tmp_path, capsys, order):
    text = library_text()
    start = text.index("      timing () {\n        related_pin : \"CLK\";\n"
                       "        timing_type : hold_rising;")
    end = text.index("    pin (X)")
    shorter = write(tmp_path, "shorter.lib", text[:start] + "    }\n" + text[end:])
    full = write(tmp_path, "full.lib", text)
    paths = [full, shorter] if order == "before" else [shorter, full]
    code, output = run_main(tmp_path, paths, capsys)
    assert code == 2
    assert "do not hold the same groups: cell dyn_test: timing A, related CLK, hold_rising " \
           f"is only in {paths[0] if order == 'before' else paths[1]}" in output.err


def test_table_in_one_file_only_fails(tmp_path, capsys):
    text = library_text()
    start = text.index("        fall_transition (")
    end = text.index("      }\n    }\n  }\n}")
    shorter = write(tmp_path, "shorter.lib", text[:start] + text[end:])
    code, output = run_main(tmp_path, [write(tmp_path, "full.lib", text), shorter], capsys)
    assert code == 2
    assert "table fall_transition is only in" in output.err


def test_table_with_other_axes_fails(tmp_path, capsys):
    before = write(tmp_path, "before.lib", library_text())
    after = write(tmp_path, "after.lib", library_text(rise_loads=[1.0, 200.0]))
    code, output = run_main(tmp_path, [before, after], capsys)
    assert code == 2
    assert "the axes of cell_rise differ" in output.err
    assert "total_output_net_capacitance (1, 300)" in output.err


def test_table_the_comparison_cannot_judge_fails(tmp_path, capsys):
    text = library_text().replace("fall_constraint", "rise_power", 1)
    code, output = run_main(tmp_path, [write(tmp_path, "odd.lib", text)] * 2, capsys)
    assert code == 2
    assert "a setup_rising group holds a rise_power table" in output.err


@pytest.mark.parametrize("change, agrees", [(0.74, True), (0.76, False)])
def test_a_rising_data_edge_constraint_is_judged_as_a_falling_one(tmp_path, capsys, change,
                                                                   agrees):
    # The flip-flops' setup and hold groups hold rise_constraint tables too
    value = TABLES["setup"][0][1] + change
    before = write(tmp_path, "before.lib",
                   library_text().replace("fall_constraint", "rise_constraint", 1))
    after = write(tmp_path, "after.lib", library_text([("setup", 0, 1, value)]).replace(
        "fall_constraint", "rise_constraint", 1))
    result = compare.compare(compare.read_figures(before), compare.read_figures(after))
    window = result["dyn_test"]["window"]
    assert window["difference"] == pytest.approx(change)
    assert window["timing_type"] == "setup_rising"
    assert result["dyn_test"]["agrees"] is agrees
    code, _ = run_main(tmp_path, [before, after], capsys)
    assert code == (0 if agrees else 1)


def test_a_setup_group_without_a_constraint_table_fails(tmp_path, capsys):
    text = library_text().replace("fall_constraint", "cell_rise", 1)
    code, output = run_main(tmp_path, [write(tmp_path, "odd.lib", text)] * 2, capsys)
    assert code == 2
    assert "has no rise_constraint or fall_constraint" in output.err


def test_unpaired_file_fails(tmp_path, capsys):
    before, after = pair(tmp_path)
    code, output = run_main(tmp_path, [before, after, before], capsys)
    assert code == 2
    assert "3 files given" in output.err


def test_report_names_its_generator_and_each_cell(tmp_path, capsys):
    before, after = pair(tmp_path, [("cell_fall", 0, 1, 210 * 1.006)])
    target = tmp_path / "report.md"
    print(f"writing {target.name}")
    assert compare.main([str(before), str(after), str(before), str(before),
                         "--report", str(target), "--about", "Both files were written here."]) == 1
    lines = target.read_text().splitlines()
    assert "Both files were written here." in lines
    assert lines[0].startswith("<!-- Generated by char/compare.py from ")
    assert lines[2].startswith("# ")
    assert lines.count("| cell | largest delay difference | largest slew difference "
                       "| largest window difference | verdict |") == 2
    rows = [line for line in lines if line.startswith("| dyn_test ")]
    assert len(rows) == 2
    assert "+0.600% at X, related CLK, positive_unate combinational, cell_fall [0][1]" in rows[0]
    assert rows[0].endswith("| **differs** |") and rows[1].endswith("| agrees |")
    assert lines[-1] == "Verdict: 1 of 2 cells differ."
    assert "[compare] dyn_test:" in capsys.readouterr().out


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.name)
def test_committed_library_agrees_with_itself(path, capsys):
    print(f"comparing {path.name} with itself")
    figures = compare.read_figures(path)
    results = compare.compare(figures, compare.read_figures(path))
    assert results.keys() == figures["cells"].keys() and results
    for name, result in results.items():
        for kind in compare.KINDS:
            assert result[kind] is not None, f"{name} has no {kind} table"
            assert result[kind]["difference"] == 0.0
        assert result["agrees"]
    assert compare.main([str(path), str(path)]) == 0
    output = capsys.readouterr().out
    assert output.count("[compare] read ") == 1
    assert output.count(": agrees") == len(results)
