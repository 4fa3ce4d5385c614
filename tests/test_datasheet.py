"""Tests of the datasheet generator."""

import numpy as np
import pytest

from liberty.parser import parse_liberty

from char import datasheet, kit, point
from char.tables import LibertyError, bilinear
from char.cell import Cell, DeclarationError
from char.liberty import write as write_liberty

from probes import KIT, drop_group

SLEWS = [0.0186, 0.174, 2.5074]
LOADS = [0.001, 0.0234, 0.039]
POINT = (1, 2)          # slew 0.174 ns and load 0.039 pF
WINDOW_AXIS = [0.0186, 2.5074]
FILLER = 9.0            # every table value off the point, so a wrong index shows as 9000 ps
RUN = "make char: char/run.py with ngspice-45 on the netlists of signoff extract, at tt, ss"

CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25, "library": "dyn_tt_1p20V_25C"},
    {"name": "ss", "process": "ss", "vdd": 1.08, "temp": 125, "library": "dyn_ss_1p08V_125C"},
]
TT = "tt, 1.20 V, 25 C"
SS = "ss, 1.08 V, 125 C"

# Declare a made-up two-input domino cell, small enough to write its Liberty by hand
DECLARATION = {
    "name": "dyn_and2_1",
    "function": "X = A & B while CLK is high, X low while CLK is low",
    "liberty_function": "CLK & A & B",
    "style": "single-rail domino",
    "footing": "footed",
    "sites": 6,
    "longest_evaluate_ns": 250,
    "clock_pins": ["CLK"],
    "inputs": ["A", "B"],
    "outputs": ["X"],
    "ports": ["X", "A", "B", "CLK", "VDD", "VSS"],
    "input_rule": "monotonic rising while CLK is high",
    "precharge_input_rule": "none, because the foot is off while CLK is low",
    "precharged": [{"node": "dyn", "clock": "CLK", "output": "X", "footer": "CLK",
                    "keepers": [{"type": "feedback", "gate": "X"}]}],
    "leakage": [{"name": "precharge", "when": "!CLK & !A & !B", "inputs": "all low"},
                {"name": "evaluate_held", "when": "CLK & !A & B", "inputs": "A low"}],
}

# Give each corner and each arc its own figures, in library units
FIGURES = {
    "tt": {"delay": {("CLK", "rise"): 0.101, ("CLK", "fall"): 0.102, ("A", "rise"): 0.103,
                     ("B", "rise"): 0.104},
           "transition": {("CLK", "rise"): 0.051, ("CLK", "fall"): 0.052, ("A", "rise"): 0.053,
                          ("B", "rise"): 0.054},
           "setup": {"A": [[-0.11135, -0.63864], [-1.0988, -1.8901]], "B": [[-0.05] * 2] * 2},
           "hold": {"A": [[0.14319, 0.70675], [1.1014, 1.8947]], "B": [[0.06] * 2] * 2},
           "capacitance": {"CLK": 0.0021, "A": 0.0012, "B": 0.0013},
           "leakage": {"!CLK&!A&!B": 10.0, "CLK&!A&B": 20.0}},
    "ss": {"delay": {("CLK", "rise"): 0.201, ("CLK", "fall"): 0.202, ("A", "rise"): 0.203,
                     ("B", "rise"): 0.204},
           "transition": {("CLK", "rise"): 0.151, ("CLK", "fall"): 0.152, ("A", "rise"): 0.153,
                          ("B", "rise"): 0.154},
           "setup": {"A": [[-0.3] * 2] * 2, "B": [[-0.25] * 2] * 2},
           "hold": {"A": [[0.4] * 2] * 2, "B": [[0.35] * 2] * 2},
           "capacitance": {"CLK": 0.0031, "A": 0.0022, "B": 0.0023},
           "leakage": {"!CLK&!A&!B": 110.0, "CLK&!A&B": 130.0}},
}


def numbers(values):
    return ", ".join(f"{value:g}" for value in values)


def table(kind, template, axes, rows):
    lines = [f"{kind} ({template}) {{"]
    for index, axis in enumerate(axes, start=1):
        lines.append(f'index_{index} ("{numbers(axis)}");')
    lines.append("values (" + ", ".join(f'"{numbers(row)}"' for row in rows) + ");")
    return lines + ["}"]


def delay_rows(value):
    return [[value if (row, column) == POINT else FILLER for column in range(len(LOADS))]
            for row in range(len(SLEWS))]


def liberty_text(declaration, corner, figures, run=RUN):
    """A Liberty file for one corner with the figures given in library units."""
    name = corner["library"]
    lines = [f"library ({name}) {{", f'comment : "{run}";', "delay_model : table_lookup;",
             "capacitive_load_unit (1,pf);", 'leakage_power_unit : "1pW";',
             'time_unit : "1ns";', 'voltage_unit : "1V";',
             f"nom_voltage : {corner['vdd']:g};", f"nom_temperature : {corner['temp']:g};",
             "lu_table_template (delay_3x3) {", "variable_1 : input_net_transition;",
             "variable_2 : total_output_net_capacitance;",
             f'index_1 ("{numbers(SLEWS)}");', f'index_2 ("{numbers(LOADS)}");', "}",
             "lu_table_template (constraint_2x2) {", "variable_1 : constrained_pin_transition;",
             "variable_2 : related_pin_transition;",
             f'index_1 ("{numbers(WINDOW_AXIS)}");', f'index_2 ("{numbers(WINDOW_AXIS)}");', "}",
             f"cell ({declaration['name']}) {{", "area : 9.072;"]
    mean = sum(figures["leakage"].values()) / len(figures["leakage"])
    lines.append(f"cell_leakage_power : {mean:g};")
    for when, value in figures["leakage"].items():
        lines += ["leakage_power () {", f"value : {value:g};", f'when : "{when}";', "}"]
    lines += ["pg_pin (VDD) {", "pg_type : primary_power;", "}",
              "pg_pin (VSS) {", "pg_type : primary_ground;", "}"]
    for pin in declaration["clock_pins"] + declaration["inputs"]:
        lines += [f"pin ({pin}) {{", "direction : input;",
                  f"capacitance : {figures['capacitance'][pin]:g};"]
        if pin in declaration["inputs"]:
            for kind in ("setup", "hold"):
                lines += ["timing () {", 'related_pin : "CLK";', f"timing_type : {kind}_rising;"]
                lines += table("fall_constraint", "constraint_2x2", [WINDOW_AXIS, WINDOW_AXIS],
                               figures[kind][pin])
                lines.append("}")
        lines.append("}")
    cell = Cell(declaration)
    for output in declaration["outputs"]:
        lines += [f"pin ({output}) {{", "direction : output;"]
        # Write the arcs in reverse, so that the page must order them by the declaration
        names = cell.functions[output].names()
        for pin in reversed([pin for pin in cell.pins if pin in names]):
            lines += ["timing () {", f'related_pin : "{pin}";', "timing_sense : positive_unate;",
                      "timing_type : combinational;"]
            for edge in ("rise", "fall"):
                # Take a figure of this output where one is given, else the pin's
                key = (output, pin, edge) if (output, pin, edge) in figures["delay"] \
                    else (pin, edge)
                if key in figures["delay"]:
                    lines += table(f"cell_{edge}", "delay_3x3", [SLEWS, LOADS],
                                   delay_rows(figures["delay"][key]))
                    lines += table(f"{edge}_transition", "delay_3x3", [SLEWS, LOADS],
                                   delay_rows(figures["transition"][key]))
            lines.append("}")
        lines.append("}")
    lines += ["}", "}"]
    return "\n".join(lines) + "\n"


def write_libraries(folder, declaration=DECLARATION, corners=CORNERS, edit=None):
    """Both corners' Liberty files, with edit(corner name, text) applied to each text."""
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        text = liberty_text(declaration, corner, FIGURES[corner["name"]])
        if edit:
            text = edit(corner["name"], text)
        path = folder / f"{corner['library']}.lib"
        print(f"writing {path.name}")
        path.write_text(text)
    return folder


def tables(page):
    """Every Markdown table of a page as (heading, rows)."""
    found, current = [], None
    for line in page.splitlines():
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            if current is None:
                current = (cells, [])
                found.append(current)
            elif set(line) != set("|- "):
                current[1].append(cells)
        else:
            current = None
    return found


def figure(page, label, column):
    """The one table cell in the row named label and the column headed column."""
    hits = [row[heading.index(column)] for heading, rows in tables(page) if column in heading
            for row in rows if row[0] == label]
    assert len(hits) == 1, f"{len(hits)} cells for {label!r} under {column!r}"
    return hits[0]


def render(folder, declaration=DECLARATION):
    print(f"rendering {declaration['name']} from {folder.name}")
    return datasheet.datasheet(declaration, CORNERS, folder)


def test_figures_land_in_their_rows_and_columns(tmp_path):
    page = render(write_libraries(tmp_path))
    expected = {"Delay from CLK rising to X rising": ("101", "201"),
                "Delay from CLK falling to X falling": ("102", "202"),
                "Delay from A rising to X rising": ("103", "203"),
                "Delay from B rising to X rising": ("104", "204"),
                "Output transition from CLK rising to X rising": ("51", "151"),
                "Output transition from CLK falling to X falling": ("52", "152"),
                "Output transition from B rising to X rising": ("54", "154"),
                "Setup of B falling to CLK rising": ("-50", "-250"),
                "Hold of B falling to CLK rising": ("60", "350"),
                "Setup of A falling to CLK rising": ("-207", "-300"),
                "CLK": ("2.10", "3.10"),
                "A": ("1.20", "2.20"),
                "precharge": ("10.0", "110.0"),
                "evaluate_held": ("20.0", "130.0"),
                "mean": ("15.0", "120.0")}
    for label, (typical, slow) in expected.items():
        assert figure(page, label, TT) == typical, label
        assert figure(page, label, SS) == slow, label
    assert figure(page, "evaluate_held", "Condition") == "`CLK&!A&B`"


def test_page_follows_the_declaration(tmp_path):
    page = render(write_libraries(tmp_path))
    lines = page.splitlines()
    assert lines[0] == ("<!-- Generated by char/datasheet.py from cells/dyn_and2_1/cell.toml, "
                        "dyn_tt_1p20V_25C.lib and dyn_ss_1p08V_125C.lib; do not edit. -->")
    assert "# dyn_and2_1" in lines
    arcs = [row[0] for heading, rows in tables(page) if heading[0] == "Arc" for row in rows][:4]
    assert arcs == ["Delay from CLK rising to X rising", "Delay from CLK falling to X falling",
                    "Delay from A rising to X rising", "Delay from B rising to X rising"]
    assert figure(page, "CLK", "Use") == "clock"
    assert figure(page, "A", "Use") == "data input"
    assert figure(page, "VSS", "Use") == "ground supply"
    assert figure(page, "Keeper", "Declared") == "feedback, gated by X"
    assert figure(page, "Longest evaluate phase", "Declared") == "250 ns"
    assert "through the longest evaluate phase of 250 ns" in page
    assert ("The input rule in precharge is none, because the foot is off while CLK is low. "
            "CLK must stay low until every output has fallen below 10% of VDD, which takes the "
            "Liberty's CLK-falling delay plus its fall transition at the output's load. The "
            "Liberty holds no min_pulse_width, so STA does not check this.\n") in page
    assert "6 sites (2.88 um) wide, and its area is 9.07 um2" in page
    assert f"The figures at every corner come from the run `{RUN}`." in page
    assert tmp_path.name not in page


def test_window_is_interpolated_bilinearly():
    # Check a table of round numbers by hand
    axes = [[0.1, 0.5], [0.2, 0.6]]
    values = np.array([[1.0, 2.0], [3.0, 4.0]])
    # u = (0.2 - 0.1) / 0.4 = 0.25, v = (0.3 - 0.2) / 0.4 = 0.25
    # 0.5625 * 1 + 0.1875 * 2 + 0.1875 * 3 + 0.0625 * 4 = 1.75
    assert bilinear(axes, values, 0.2, 0.3, "case") == pytest.approx(1.75)
    with pytest.raises(LibertyError, match="outside the axis"):
        bilinear(axes, values, 0.05, 0.3, "case")


def test_window_of_the_page_at_the_stated_slew(tmp_path):
    page = render(write_libraries(tmp_path))
    # u = v = (0.174 - 0.0186) / (2.5074 - 0.0186) = 0.062440
    u = (0.174 - 0.0186) / (2.5074 - 0.0186)
    setup = ((1 - u) ** 2 * -0.11135 + u * (1 - u) * (-0.63864 - 1.0988) + u ** 2 * -1.8901)
    assert setup * 1000 == pytest.approx(-206.96, abs=0.01)
    assert figure(page, "Setup of A falling to CLK rising", TT) == "-207"
    assert figure(page, "Hold of A falling to CLK rising", TT) == "239"


def break_corner(name, old, new, count=1):
    def edit(corner, text):
        if corner != name:
            return text
        assert old in text, f"{old!r} is not in the written Liberty"
        return text.replace(old, new, count)
    return edit


@pytest.mark.parametrize("edit, message", [
    (lambda corner, text: text[:len(text) // 2] if corner == "ss" else text, "cannot be parsed"),
    (lambda corner, text: "no Liberty at all\n" if corner == "tt" else text, "cannot be parsed"),
    (break_corner("tt", '"0.0186, 0.174, 2.5074"', '"0.0186, 0.1, 2.5074"', -1),
     "0.174 is no point of the axis"),
    (break_corner("ss", '"0.001, 0.0234, 0.039"', '"0.001, 0.0234, 0.04"', -1),
     "0.039 is no point of the axis"),
    (break_corner("ss", 'leakage_power () {\nvalue : 130;\nwhen : "CLK&!A&B";\n}\n', ""),
     "no leakage_power for the state evaluate_held"),
    (break_corner("tt", "cell (dyn_and2_1)", "cell (dyn_or2_1)"), "no cell dyn_and2_1"),
    (break_corner("tt", "capacitance : 0.0013;", ""), "pin B: no capacitance"),
    (break_corner("ss", 'comment : "', 'library_note : "'), "no comment"),
    (break_corner("tt", '"9, 9, 9"', '"9, x, 9"'), "values cannot be read"),
    (break_corner("tt", "cell_leakage_power : 15;", "cell_leakage_power : 30;"),
     "not the mean"),
    (break_corner("ss", "nom_temperature : 125;", "nom_temperature : 25;"),
     "nom_temperature is not 125"),
    (break_corner("ss", 'time_unit : "1ns";', 'time_unit : "1nW";'), "no unit of s"),
    (break_corner("tt", "rise_transition (", "rise_slew ("),
     "needs one cell_rise and one rise_transition"),
    (lambda corner, text: text.replace("cell_fall (", "cell_fell (").replace(
        "fall_transition (", "fall_slew (") if corner == "ss" else text,
     "the arcs of dyn_and2_1 differ between tt and ss"),
    (break_corner("tt", "timing_type : hold_rising;", "timing_type : hold_falling;"),
     "pin A has 0 hold_rising groups"),
])
def test_broken_liberty_fails(tmp_path, edit, message):
    folder = write_libraries(tmp_path, edit=edit)
    with pytest.raises(datasheet.DatasheetError, match=message):
        render(folder)


def test_missing_liberty_file_fails(tmp_path):
    write_libraries(tmp_path)
    (tmp_path / "dyn_ss_1p08V_125C.lib").unlink()
    with pytest.raises(datasheet.DatasheetError,
                       match="dyn_ss_1p08V_125C.lib: the Liberty file is missing"):
        render(tmp_path)


def test_unreadable_liberty_fails(tmp_path):
    write_libraries(tmp_path)
    (tmp_path / "dyn_tt_1p20V_25C.lib").write_bytes(b"library (x) {\xff\xfe }\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot be read"):
        render(tmp_path)


@pytest.mark.parametrize("key", ["precharge_input_rule", "longest_evaluate_ns"])
def test_declaration_without_a_key_fails(tmp_path, key):
    declaration = dict(DECLARATION)
    del declaration[key]
    with pytest.raises(datasheet.DatasheetError, match=f"gives no {key}"):
        render(write_libraries(tmp_path), declaration)


@pytest.mark.parametrize("value", [99.9, 0, -1000, "1000", True])
def test_evaluate_phase_shorter_than_specified_or_not_a_number_fails(tmp_path, value):
    print(f"declaring a longest evaluate phase of {value!r}")
    declaration = dict(DECLARATION, longest_evaluate_ns=value)
    with pytest.raises(datasheet.DatasheetError, match="longest evaluate phase"):
        render(write_libraries(tmp_path), declaration)


def test_evaluate_phase_of_exactly_the_shortest_passes(tmp_path):
    page = render(write_libraries(tmp_path), dict(DECLARATION, longest_evaluate_ns=100))
    assert figure(page, "Longest evaluate phase", "Declared") == "100 ns"


@pytest.mark.parametrize("nanoseconds, text", [(100, "100 ns"), (999.5, "999.5 ns"),
                                               (1000, "1 us"), (100000, "100 us")])
def test_durations_are_written_in_ns_or_us(nanoseconds, text):
    assert datasheet.duration(nanoseconds) == text


def test_rounding_prints_no_negative_zero():
    assert datasheet.figure(-0.4, 0) == "0"
    assert datasheet.figure(181.95, 1) == "182.0"
    assert datasheet.figure(-206.96, 0) == "-207"


def command_libraries(folder):
    """Liberty files of the committed dyn_and4_1 declaration under the specification's corners."""
    declaration = Cell.load("dyn_and4_1").data
    figures = {
        "delay": {(pin, "rise"): 0.1 + index / 100
                  for index, pin in enumerate(declaration["clock_pins"] + declaration["inputs"])},
        "capacitance": {pin: 0.002 for pin in declaration["clock_pins"] + declaration["inputs"]},
        "setup": {pin: [[-0.1] * 2] * 2 for pin in declaration["inputs"]},
        "hold": {pin: [[0.1] * 2] * 2 for pin in declaration["inputs"]},
        "leakage": {state["when"].replace(" ", ""): 50.0 + index
                    for index, state in enumerate(declaration["leakage"])}}
    figures["delay"][("CLK", "fall")] = 0.09
    figures["transition"] = {arc: value / 2 for arc, value in figures["delay"].items()}
    folder.mkdir(parents=True, exist_ok=True)
    for corner in kit.corners():
        (folder / f"{corner['library']}.lib").write_text(liberty_text(declaration, corner, figures))
    return folder


def test_command_writes_the_same_bytes_twice(tmp_path, capsys):
    libraries = command_libraries(tmp_path / "lib")
    pages = []
    for run in ("first", "second"):
        out = tmp_path / run
        print(f"running char.datasheet into {run}")
        assert datasheet.main(["dyn_and4_1", "--lib", str(libraries), "--out", str(out)]) == 0
        assert f"[datasheet] wrote {out / 'dyn_and4_1.md'}" in capsys.readouterr().out
        pages.append((out / "dyn_and4_1.md").read_bytes())
    assert pages[0] == pages[1]
    assert b"| clock_stopped | `!CLK&A&B&C&D` |" in pages[0]


def test_command_fails_without_liberty(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    stale = out / "dyn_and4_1.md"
    stale.write_text("old page\n")
    print("running char.datasheet on an empty Liberty folder")
    assert datasheet.main(["dyn_and4_1", "--lib", str(tmp_path / "lib"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "[datasheet] FAILED: dyn_and4_1:" in error
    assert "the Liberty file is missing" in error
    assert not stale.exists()


def test_units_are_read_from_the_library():
    library = parse_liberty('library (units) {\ntime_unit : "1ps";\n'
                            'leakage_power_unit : "1nW";\n'
                            "capacitive_load_unit (1,ff);\n}\n")
    scales = point.library_scales(library, "units")
    assert scales == pytest.approx({"time": 1.0, "capacitance": 1.0, "power": 1000.0})


def test_a_dont_use_cell_says_so_and_the_corners_must_agree(tmp_path):
    marked = lambda corner, text: text.replace("area : 9.072;", "area : 9.072; dont_use : true;")
    page = render(write_libraries(tmp_path / "both", edit=marked))
    assert "marks it dont_use" in page
    assert "dont_use" not in render(write_libraries(tmp_path / "none"))
    only_tt = lambda corner, text: marked(corner, text) if corner == "tt" else text
    with pytest.raises(datasheet.DatasheetError, match="dont_use attributes"):
        render(write_libraries(tmp_path / "one", edit=only_tt))


# Render the dual-rail cell, with two outputs and two precharged nodes

def dcvs_figures(offset):
    """Figures of the committed dual-rail declaration, each arc and pin with its own value."""
    declaration = Cell.load("dyn_dcvs_nand2_1").data
    delay = {("X", "CLK", "rise"): 0.111, ("X", "CLK", "fall"): 0.112, ("X", "A", "rise"): 0.113,
             ("X", "B", "rise"): 0.114, ("Y", "CLK", "rise"): 0.121, ("Y", "CLK", "fall"): 0.122,
             ("Y", "A_N", "rise"): 0.123, ("Y", "B_N", "rise"): 0.124}
    inputs = declaration["inputs"]
    return {"delay": {key: value + offset for key, value in delay.items()},
            "transition": {key: value / 2 for key, value in delay.items()},
            "setup": {pin: [[-0.01 * (index + 1)] * 2] * 2 for index, pin in enumerate(inputs)},
            "hold": {pin: [[0.02 * (index + 1)] * 2] * 2 for index, pin in enumerate(inputs)},
            "capacitance": {pin: 0.001 * (index + 1) + offset / 100 for index, pin in
                            enumerate(declaration["clock_pins"] + inputs)},
            "leakage": {state["when"].replace(" ", ""): 10.0 * (index + 1) + 100 * offset
                        for index, state in enumerate(declaration["leakage"])}}


def write_dcvs_libraries(folder, declaration):
    folder.mkdir(parents=True, exist_ok=True)
    for corner, offset in zip(CORNERS, (0.0, 1.0)):
        path = folder / f"{corner['library']}.lib"
        print(f"writing {path.name} of {declaration['name']}")
        path.write_text(liberty_text(declaration, corner, dcvs_figures(offset)))
    return folder


def test_dual_rail_page_covers_both_outputs_and_nodes(tmp_path):
    declaration = Cell.load("dyn_dcvs_nand2_1").data
    page = render(write_dcvs_libraries(tmp_path, declaration), declaration)
    assert figure(page, "Y", "Use") == "output"
    assert figure(page, "A_N", "Use") == "data input"
    assert figure(page, "Delay from CLK rising to Y rising", TT) == "121"
    assert figure(page, "Delay from CLK falling to Y falling", SS) == "1122"
    assert figure(page, "Delay from B_N rising to Y rising", TT) == "124"
    assert figure(page, "Delay from A rising to X rising", SS) == "1113"
    assert figure(page, "Output transition from A_N rising to Y rising", TT) == "62"
    arcs = [row[0] for heading, rows in tables(page) if heading[0] == "Arc" for row in rows][:8]
    assert arcs == [f"Delay from {label}" for label in (
        "CLK rising to X rising", "CLK falling to X falling", "A rising to X rising",
        "B rising to X rising", "CLK rising to Y rising", "CLK falling to Y falling",
        "A_N rising to Y rising", "B_N rising to Y rising")]
    declared = [row for heading, rows in tables(page) if heading[0] == "Item" for row in rows]
    assert declared[2:8] == [["Precharged node", "dx, clocked by CLK, drives X"],
                             ["Keeper of dx", "feedback, gated by X"],
                             ["Footer of dx", "gated by CLK"],
                             ["Precharged node", "dy, clocked by CLK, drives Y"],
                             ["Keeper of dy", "feedback, gated by Y"],
                             ["Footer of dy", "gated by CLK"]]
    windows = [row[0] for heading, rows in tables(page) if heading[0] == "Constraint"
               for row in rows]
    assert windows == [f"{kind} of {pin} falling to CLK rising" for pin in
                       ("A", "A_N", "B", "B_N") for kind in ("Setup", "Hold")]
    assert figure(page, "Hold of B_N falling to CLK rising", TT) == "80"
    assert figure(page, "B_N", SS) == "15.00"
    assert "can leave the output that it drives (X for A and B, Y for A_N and B_N) wrong" in page
    assert figure(page, "evaluate_y", SS) == "140.0"
    assert "\\|" not in page


def test_two_keepers_of_a_node_are_both_declared(tmp_path):
    declaration = Cell.load("dyn_xc_nand2_1").data
    page = render(write_dcvs_libraries(tmp_path, declaration), declaration)
    assert figure(page, "Keepers of dx", "Declared") == (
        "feedback, gated by X and cross-coupled, gated by dy")
    assert figure(page, "Keepers of dy", "Declared") == (
        "feedback, gated by Y and cross-coupled, gated by dx")


@pytest.mark.parametrize("keepers", [[], [{"type": "feedback"}], [{"gate": "X"}], ["feedback"]])
def test_keeper_without_a_type_or_a_gate_fails(tmp_path, keepers):
    print(f"declaring the keepers {keepers!r}")
    entry = dict(DECLARATION["precharged"][0], keepers=keepers)
    declaration = dict(DECLARATION, precharged=[entry])
    with pytest.raises(datasheet.DatasheetError, match="keeper"):
        render(write_libraries(tmp_path), declaration)


def test_dual_rail_input_that_drives_no_output_fails(tmp_path):
    declaration = Cell.load("dyn_dcvs_nand2_1").data
    folder = write_dcvs_libraries(tmp_path, declaration)
    broken = dict(declaration, liberty_function={"X": "CLK & A & B", "Y": "CLK & A_N"})
    with pytest.raises(DeclarationError, match="B_N rising raises no output"):
        render(folder, broken)


@pytest.mark.parametrize("name", ["dyn_and4_1", "dyn_dcvs_nand2_1", "dyn_xc_nand2_1"])
def test_committed_page_is_rebuilt_from_the_committed_liberty(name):
    print(f"rebuilding the datasheet of {name} from lib/")
    page = datasheet.datasheet(Cell.load(name).data, kit.corners(), datasheet.ROOT / "lib")
    assert page == (datasheet.ROOT / "cells" / name / "datasheet.md").read_text()


# Render a two-bit flip-flop from Liberty files that char/liberty.py writes

FLOP = {
    "name": "dyn_dff2_test",
    "function": "Q0 takes D0 and Q1 takes D1 at the rising CLK edge",
    "style": "two static master-slave flip-flops",
    "footing": "none",
    "sites": 30,
    "clock_pins": ["CLK"],
    "inputs": ["D0", "D1"],
    "outputs": ["Q0", "Q1"],
    "ports": ["Q0", "Q1", "CLK", "D0", "D1", "VDD", "VSS"],
    "input_rule": "D0 and D1 may change at any time outside their setup and hold",
    "flop": [{"state": "IQ0", "output": "Q0", "next_state": "D0", "clocked_on": "CLK"},
             {"state": "IQ1", "output": "Q1", "next_state": "D1", "clocked_on": "CLK"}],
    "leakage": [{"name": "low", "when": "!CLK & !D0 & !D1 & !Q0 & !Q1", "inputs": "all low"},
                {"name": "high", "when": "CLK & D0 & D1 & Q0 & Q1", "inputs": "all high"}],
}
FLOP_KIT = dict(KIT, flop_axis=[0.0186, 0.51636, 1.263, 2.5074])

# Give every figure its own value in ns at tt; ss adds 1 ns to each time
FLOP_FIGURES = {"delay": {"Q0": (0.201, 0.302), "Q1": (0.211, 0.312)},
                "transition": {"Q0": (0.041, 0.052), "Q1": (0.043, 0.054)},
                "setup": {"D0": (0.051, 0.072), "D1": (0.055, 0.076)},
                "hold": {"D0": (-0.013, -0.024), "D1": (-0.017, -0.028)},
                "capacitance": {"CLK": 0.0031, "D0": 0.0012, "D1": 0.0014},
                "leakage": (100.0, 120.0)}


def flop_table(value, shape):
    return np.full(shape, value) if np.isscalar(value) else np.array(value)


def flop_result(cell, figures, offset):
    """Characterised figures of the flip-flop in library units, times raised by offset."""
    arcs = {}
    for flop in cell.flops:
        output = flop["output"]
        arcs[output] = {flop["clocked_on"]: {
            edge: {"delay": np.full((2, 2), figures["delay"][output][index] + offset),
                   "slew": np.full((2, 2), figures["transition"][output][index] + offset),
                   "energy": np.full((2, 2), 0.002)}
            for index, edge in enumerate(("rise", "fall"))}}
    return {"arcs": arcs,
            "capacitance": {pin: {"rise": value, "fall": value, "capacitance": value}
                            for pin, value in figures["capacitance"].items()},
            "constraints": {pin: {kind: {edge: flop_table(figures[kind][pin][index], (4, 4))
                                         + offset
                                         for index, edge in enumerate(("rise", "fall"))}
                                  for kind in ("setup", "hold")} for pin in cell.inputs},
            "clock_energy": {"rise": np.full(2, 0.001), "fall": np.full(2, 0.0008)},
            "input_energy": {pin: {"rise": np.full(2, 0.0003), "fall": np.full(2, 0.0002)}
                             for pin in cell.inputs},
            "leakage": {state["when"]: value + 1000 * offset
                        for state, value in zip(cell.leakage, figures["leakage"])}}


def write_flop_libraries(folder, declaration=FLOP, figures=FLOP_FIGURES, edit=None):
    """Both corners' Liberty files of the flip-flop, with edit(corner name, text) applied."""
    folder.mkdir(parents=True, exist_ok=True)
    cell = Cell(declaration)
    for corner, offset in zip(CORNERS, (0.0, 1.0)):
        text = write_liberty(corner["library"], corner, FLOP_KIT,
                             [(cell, flop_result(cell, figures, offset))], "a test", RUN)
        if edit:
            text = edit(corner["name"], text)
        path = folder / f"{corner['library']}.lib"
        print(f"writing {path.name} of {declaration['name']}")
        path.write_text(text)
    return folder


def test_flop_figures_land_in_their_rows_and_columns(tmp_path):
    page = render(write_flop_libraries(tmp_path), FLOP)
    expected = {"Delay from CLK rising to Q0 rising": ("201", "1201"),
                "Delay from CLK rising to Q0 falling": ("302", "1302"),
                "Delay from CLK rising to Q1 rising": ("211", "1211"),
                "Delay from CLK rising to Q1 falling": ("312", "1312"),
                "Output transition from CLK rising to Q1 falling": ("54", "1054"),
                "Setup of D0 rising to CLK rising": ("51", "1051"),
                "Setup of D0 falling to CLK rising": ("72", "1072"),
                "Hold of D0 rising to CLK rising": ("-13", "987"),
                "Hold of D0 falling to CLK rising": ("-24", "976"),
                "Setup of D1 rising to CLK rising": ("55", "1055"),
                "Hold of D1 falling to CLK rising": ("-28", "972"),
                "CLK": ("3.10", "3.10"),
                "D1": ("1.40", "1.40"),
                "low": ("100.0", "1100.0"),
                "high": ("120.0", "1120.0"),
                "mean": ("110.0", "1110.0")}
    for label, (typical, slow) in expected.items():
        assert figure(page, label, TT) == typical, label
        assert figure(page, label, SS) == slow, label
    assert figure(page, "high", "Condition") == "`CLK&D0&D1&Q0&Q1`"


def test_flop_page_follows_the_declaration_without_domino_items(tmp_path):
    page = render(write_flop_libraries(tmp_path), FLOP)
    assert page.splitlines()[0] == (
        "<!-- Generated by char/datasheet.py from cells/dyn_dff2_test/cell.toml, "
        "dyn_tt_1p20V_25C.lib and dyn_ss_1p08V_125C.lib; do not edit. -->")
    assert ("dyn_dff2_test is a flip-flop cell that stores two bits. Its style is two static "
            "master-slave flip-flops. Q0 takes D0 and Q1 takes D1 at the rising CLK edge.\n"
            in page)
    assert "D0 and D1 may change at any time outside their setup and hold.\n" in page
    assert figure(page, "Q1", "Use") == "output"
    assert figure(page, "D0", "Use") == "data input"
    assert figure(page, "Flip-flop IQ1", "Declared") == "takes D1 at the rising CLK edge, drives Q1"
    assert "30 sites (14.40 um) wide" in page
    assert "the output that it drives (Q0 for D0, Q1 for D1) can take a wrong value" in page
    constraints = [row[0] for heading, rows in tables(page) if heading[0] == "Constraint"
                   for row in rows]
    assert constraints == [f"{kind} of {pin} {edge} to CLK rising" for pin in ("D0", "D1")
                           for kind in ("Setup", "Hold") for edge in ("rising", "falling")]
    for word in ("precharge", "keeper", "evaluate", "Footing", "dont_use", "window",
                 "min_pulse_width"):
        assert word.lower() not in page.lower(), word


def test_one_bit_flop_names_its_own_pins(tmp_path):
    declaration = dict(FLOP, name="dyn_dff_test", inputs=["D"], outputs=["Q"],
                       ports=["Q", "CLK", "D", "VDD", "VSS"], function="Q takes D",
                       flop=[{"state": "IQ", "output": "Q", "next_state": "D",
                              "clocked_on": "CLK"}],
                       leakage=[{"name": "low", "when": "!CLK & !D & !Q"},
                                {"name": "high", "when": "CLK & D & Q"}])
    figures = dict(FLOP_FIGURES, delay={"Q": (0.2, 0.3)}, transition={"Q": (0.04, 0.05)},
                   setup={"D": (0.05, 0.07)}, hold={"D": (-0.01, -0.02)},
                   capacitance={"CLK": 0.003, "D": 0.001})
    page = render(write_flop_libraries(tmp_path, declaration, figures), declaration)
    assert "that stores one bit" in page
    assert "D must be stable from the setup time before the rising CLK edge" in page
    assert "or Q can take a wrong value" in page
    assert figure(page, "Delay from CLK rising to Q falling", TT) == "300"


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_flop_rise_and_fall_keep_their_places(tmp_path, first, second):
    print(f"giving rise {first} and fall {second} to every figure of D1 and Q1")
    figures = dict(FLOP_FIGURES, delay=dict(FLOP_FIGURES["delay"], Q1=(first, second)),
                   transition=dict(FLOP_FIGURES["transition"], Q1=(first / 2, second / 2)),
                   setup=dict(FLOP_FIGURES["setup"], D1=(first, second)),
                   hold=dict(FLOP_FIGURES["hold"], D1=(-first, -second)))
    page = render(write_flop_libraries(tmp_path, figures=figures), FLOP)
    rise, fall = f"{first * 1000:.0f}", f"{second * 1000:.0f}"
    assert figure(page, "Delay from CLK rising to Q1 rising", TT) == rise
    assert figure(page, "Delay from CLK rising to Q1 falling", TT) == fall
    assert figure(page, "Output transition from CLK rising to Q1 rising", TT) == \
        f"{first * 500:.0f}"
    assert figure(page, "Output transition from CLK rising to Q1 falling", TT) == \
        f"{second * 500:.0f}"
    assert figure(page, "Setup of D1 rising to CLK rising", TT) == rise
    assert figure(page, "Setup of D1 falling to CLK rising", TT) == fall
    assert figure(page, "Hold of D1 rising to CLK rising", TT) == f"-{rise}"
    assert figure(page, "Hold of D1 falling to CLK rising", TT) == f"-{fall}"


def test_flop_constraint_is_interpolated_at_the_stated_slew(tmp_path):
    # Make a table linear in both slews, so that bilinear interpolation gives it exactly
    axis = FLOP_KIT["flop_axis"]
    rows = [[0.05 + 0.4 * data + 0.2 * clock for clock in axis] for data in axis]
    figures = dict(FLOP_FIGURES, hold=dict(FLOP_FIGURES["hold"], D1=(-0.017, rows)))
    page = render(write_flop_libraries(tmp_path, figures=figures), FLOP)
    # 50 ps + 0.6 * 174 ps = 154.4 ps
    assert figure(page, "Hold of D1 falling to CLK rising", TT) == "154"
    assert figure(page, "Hold of D1 rising to CLK rising", TT) == "-17"


FLOP_ARC = '      timing () {\n        related_pin : "CLK";\n        timing_sense : non_unate;\n'


def on_corner(name, change):
    return lambda corner, text: change(text) if corner == name else text


@pytest.mark.parametrize("edit, message", [
    (on_corner("ss", lambda text: text.replace("timing_type : setup_rising;",
                                               "timing_type : setup_falling;", 1)),
     "pin D0 has 0 setup_rising groups"),
    (on_corner("tt", lambda text: text.replace("hold_rising;", "hold_falling;").replace(
        "hold_falling;", "hold_rising;", 1)),
     "pin D1 has 0 hold_rising groups"),
    (on_corner("tt", lambda text: text.replace("rise_constraint (", "rise_limit (", 1)),
     "pin D0 setup_rising: needs one rise_constraint table"),
    (on_corner("ss", lambda text: text.replace("fall_constraint (", "fall_limit (", 2).replace(
        "fall_limit (", "fall_constraint (", 1)),
     "pin D0 hold_rising: needs one fall_constraint table"),
    (on_corner("tt", lambda text: drop_group(text, FLOP_ARC, 1)),
     "Q1 has no rising_edge arc from CLK"),
    (on_corner("ss", lambda text: text.replace("timing_type : rising_edge;",
                                               "timing_type : falling_edge;", 1)),
     "Q0 has the falling_edge arc CLK falling to Q0 rising"),
    (on_corner("tt", lambda text: text.replace("cell_rise (", "cell_rose (", 2).replace(
        "rise_transition (", "rise_slew (", 2).replace("cell_rose (", "cell_rise (", 1).replace(
        "rise_slew (", "rise_transition (", 1)),
     "from CLK to Q1 has no cell_rise table"),
    (on_corner("tt", lambda text: text.replace('next_state : "D1";', 'next_state : "D0";')),
     "ff IQ1 is not clocked on CLK with next_state D1"),
    (on_corner("ss", lambda text: text.replace("ff (IQ0, IQ0N)", "ff (IQ2, IQ2N)")),
     "no ff group IQ0"),
    (on_corner("tt", lambda text: text.replace(
        "ff (IQ0, IQ0N) {", 'ff (IQ2, IQ2N) { clocked_on : "CLK"; next_state : "D0"; }\n'
        "    ff (IQ0, IQ0N) {")),
     "ff groups that the declaration does not name: IQ2"),
    (on_corner("ss", lambda text: text.replace(
        "ff (IQ1, IQ1N) {", 'ff (IQ0, IQ0N) { clocked_on : "CLK"; next_state : "D0"; }\n'
        "    ff (IQ1, IQ1N) {")),
     "ff IQ0 is given twice"),
    (on_corner("tt", lambda text: text.replace('function : "IQ1";', 'function : "IQ0";')),
     "the function of Q1 is IQ0, not IQ1"),
    (on_corner("tt", lambda text: text.replace('clocked_on : "CLK";',
                                               'clocked_on : "CLK"; clocked_on : "D0";', 1)),
     "clocked_on is given more than once"),
    (on_corner("tt", lambda text: text.replace('"0.051, 0.051, 0.051, 0.051"',
                                               '"0.051, 0.051, 0.051"', 1)),
     "pin D0 setup_rising rise_constraint: values cannot be read"),
])
def test_broken_flop_liberty_fails(tmp_path, edit, message):
    folder = write_flop_libraries(tmp_path, edit=edit)
    with pytest.raises(datasheet.DatasheetError, match=message):
        render(folder, FLOP)


def test_flop_declaration_needs_no_domino_keys_but_its_own(tmp_path):
    folder = write_flop_libraries(tmp_path)
    print("leaving out footing, which only a domino cell needs")
    render(folder, {key: value for key, value in FLOP.items() if key != "footing"})
    for key in ("input_rule", "function", "leakage"):
        print(f"leaving out {key}")
        with pytest.raises(datasheet.DatasheetError, match=f"gives no {key}"):
            render(folder, {name: value for name, value in FLOP.items() if name != key})
    broken = dict(FLOP, flop=[dict(FLOP["flop"][0], next_state="D7"), FLOP["flop"][1]])
    with pytest.raises(DeclarationError, match="next_state D7 is no data input"):
        render(folder, broken)


@pytest.mark.parametrize("text, expected", [("q takes D", "Q takes D."),
                                            ("Q takes D.", "Q takes D."),
                                            (" D may change ", "D may change.")])
def test_declared_phrase_becomes_a_sentence(text, expected):
    assert datasheet.sentence(text) == expected
