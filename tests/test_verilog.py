"""Tests of the Verilog model generator."""

import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from char import tables, verilog
from char.liberty import write as write_liberty
from char.cell import Cell

from probes import CORNER, DCVS, KIT, dcvs_result, drop_group

AND2 = {"name": "dyn_and2_test", "inputs": ["A", "B"], "clock_pins": ["CLK"], "outputs": ["X"],
        "ports": ["X", "A", "B", "CLK", "VDD", "VSS"], "sites": 4,
        "liberty_function": "CLK & A & B"}


def table(kind, template, values):
    rows = ", ".join(f'"{row}"' for row in values)
    return f"{kind} ({template}) {{ values ({rows}); }}"


def liberty(time_unit="1ns", scale=1.0, slews="0.0186, 0.174, 2.5074"):
    """A library and its cell, with times given in time_unit and so multiplied by scale."""
    def times(*values):
        return ", ".join(f"{value * scale:g}" for value in values)

    clock = [times(0.2, 0.3, 0.5)] * 3
    data = [times(0.1, 0.15, 0.2)] * 3
    fall = [times(0.4, 0.5, 0.6)] * 3
    setup = table("fall_constraint", "constraint_2x2", [times(-0.1, -0.3), times(-0.5, -0.9)])
    hold = table("fall_constraint", "constraint_2x2", [times(0.2, 0.4), times(0.6, 1.0)])
    pins = "".join(
        f'pin ({name}) {{ direction : input; '
        f'timing () {{ related_pin : "CLK"; timing_type : setup_rising; {setup} }} '
        f'timing () {{ related_pin : "CLK"; timing_type : hold_rising; {hold} }} }}'
        for name in ("A", "B"))
    window = times(0.0186, 2.5074)
    text = (f'library (test) {{ time_unit : "{time_unit}"; leakage_power_unit : "1pW"; '
            f'capacitive_load_unit (1,pf); '
            f'lu_table_template (delay_3x3) {{ variable_1 : input_net_transition; '
            f'variable_2 : total_output_net_capacitance; '
            f'index_1 ("{times(*map(float, slews.split(", ")))}"); '
            f'index_2 ("0.001, 0.039, 0.3"); }} '
            f'lu_table_template (constraint_2x2) {{ variable_1 : constrained_pin_transition; '
            f'variable_2 : related_pin_transition; index_1 ("{window}"); '
            f'index_2 ("{window}"); }} '
            f'cell (dyn_and2_test) {{ pin (CLK) {{ direction : input; }} {pins} '
            f'pin (X) {{ direction : output; '
            f'timing () {{ related_pin : "CLK"; timing_sense : positive_unate; '
            f'{table("cell_rise", "delay_3x3", clock)} '
            f'{table("rise_transition", "delay_3x3", clock)} '
            f'{table("cell_fall", "delay_3x3", fall)} '
            f'{table("fall_transition", "delay_3x3", fall)} }} '
            + "".join(f'timing () {{ related_pin : "{name}"; timing_sense : positive_unate; '
                      f'{table("cell_rise", "delay_3x3", data)} '
                      f'{table("rise_transition", "delay_3x3", data)} }} '
                      for name in ("A", "B"))
            + "} } }")
    library = parse_liberty(text)
    return library, library.get_groups("cell")[0]


def values(time_unit="1ns", scale=1.0, declaration=AND2, slews="0.0186, 0.174, 2.5074"):
    library, cell = liberty(time_unit, scale, slews)
    return verilog.timing_values(library, cell, Cell(declaration), "test")


@pytest.mark.parametrize("time_unit, scale", [("1ns", 1.0), ("1ps", 1000.0)])
def test_window_constraints_keep_their_sign_edge_and_unit(time_unit, scale):
    delays, windows = values(time_unit, scale)
    # Bilinear at 0.174 ns on the 0.0186 and 2.5074 ns axes
    share = (0.174 - 0.0186) / (2.5074 - 0.0186)
    setup = -0.1 + (-0.3 + 0.1) * share
    setup += ((-0.5 + (-0.9 + 0.5) * share) - setup) * share
    assert windows["A"]["setup"] == pytest.approx(setup)
    assert windows["A"]["setup"] < 0 < windows["A"]["hold"]
    assert delays[("X", "CLK")] == {"rise": pytest.approx(0.3), "fall": pytest.approx(0.5)}
    assert delays[("X", "A")] == {"rise": pytest.approx(0.15)}


def test_delay_point_off_the_axes_is_refused():
    with pytest.raises(tables.LibertyError, match="no point of the axis"):
        values(slews="0.0186, 0.2, 2.5074")


def test_missing_arc_is_refused():
    declaration = dict(AND2, inputs=["A", "B", "C"], liberty_function="CLK & A & B & C",
                       ports=["X", "A", "B", "C", "CLK", "VDD", "VSS"])
    with pytest.raises(verilog.VerilogError, match="no arc from C to X"):
        values(declaration=declaration)


def test_expression_in_verilog_notation():
    cell = Cell(dict(AND2, liberty_function="CLK * (A + !B)"))
    assert verilog.verilog_expression(cell, "X") == "CLK & (A | ~B)"


def simulate(tmp_path, model, stimulus):
    """Run the model under Icarus with specify delays and return its printed lines."""
    bench = tmp_path / "bench.v"
    bench.write_text("`timescale 1ps/1ps\nmodule bench;\n  reg A = 0, B = 1, CLK = 0;\n"
                     "  wire X;\n  dyn_and2_test dut (.X(X), .A(A), .B(B), .CLK(CLK));\n"
                     "  initial begin\n    $monitor(\"%0t %b\", $time, X);\n"
                     f"{stimulus}    $finish;\n  end\nendmodule\n")
    (tmp_path / "model.v").write_text(model)
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(program), str(bench),
                    str(tmp_path / "model.v")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True,
                            text=True)
    return [line for line in result.stdout.splitlines() if line and line[0].isdigit()]


def test_model_holds_an_evaluated_output_until_the_clock_falls(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on the PATH"
    delays, windows = values()
    model = verilog.model(Cell(AND2), delays, windows, "a test")
    stimulus = ("    #1000 A = 1;\n    #1000 CLK = 1;\n    #1000 A = 0;\n"
                "    #1000 CLK = 0;\n    #1000 CLK = 1;\n    #1000 A = 1;\n    #1000;\n")
    lines = simulate(tmp_path, model, stimulus)
    # X settles low, rises 300 ps after CLK, stays high when A falls at 3000 ps,
    # falls 500 ps after CLK falls, and rises 150 ps after A in the next evaluate phase
    assert lines[0] == "0 x" and lines[1].endswith(" 0")
    assert lines[2:] == ["2300 1", "4500 0", "6150 1"]


# Model a dual-rail cell, whose outputs each have their own pins

DCVS_DELAYS = {("X", "CLK"): (0.3, 0.5), ("X", "A"): (0.15,), ("X", "B"): (0.16,),
               ("Y", "CLK"): (0.35, 0.55), ("Y", "A_N"): (0.25,), ("Y", "B_N"): (0.26,)}


def dcvs_library(delays=DCVS_DELAYS):
    """The Liberty of the dual-rail cell, written by char/liberty.py and read back."""
    library = parse_liberty(write_liberty("dyn_tt_1p20V_25C", CORNER, KIT,
                                          [(Cell(DCVS), dcvs_result(delays))],
                                          "a test", "a test run"))
    return library, tables.find(library, "cell", DCVS["name"], "test")


def test_each_output_has_paths_from_its_own_pins_and_every_input_a_window():
    library, liberty_cell = dcvs_library()
    cell = Cell(DCVS)
    delays, windows = verilog.timing_values(library, liberty_cell, cell, "test")
    assert sorted(delays) == sorted(DCVS_DELAYS)
    model = verilog.model(cell, delays, windows, "a test")
    paths = [line.strip() for line in model.splitlines() if "=>" in line]
    assert paths == ["(CLK => X) = (0.300, 0.500);", "(A => X) = (0.150, 0.150);",
                     "(B => X) = (0.160, 0.160);", "(CLK => Y) = (0.350, 0.550);",
                     "(A_N => Y) = (0.250, 0.250);", "(B_N => Y) = (0.260, 0.260);"]
    checks = [line.strip() for line in model.splitlines() if "$setuphold" in line]
    assert checks == ["$setuphold(posedge CLK, negedge A, -0.010, 0.020);",
                      "$setuphold(posedge CLK, negedge A_N, -0.020, 0.040);",
                      "$setuphold(posedge CLK, negedge B, -0.030, 0.060);",
                      "$setuphold(posedge CLK, negedge B_N, -0.040, 0.080);"]
    assert "  always @(CLK or A or B)" in model
    assert "  always @(CLK or A_N or B_N)" in model
    assert "y_state = CLK & (A_N | B_N);" in model


@pytest.mark.parametrize("delays, message", [
    ({key: value for key, value in DCVS_DELAYS.items() if key != ("Y", "B_N")},
     "no arc from B_N to Y"),
    ({key: value for key, value in DCVS_DELAYS.items() if key != ("X", "CLK")},
     "no arc from CLK to X"),
    ({**DCVS_DELAYS, ("Y", "A"): (0.2,)}, "arc from A to Y, which is not in the function"),
    ({**DCVS_DELAYS, ("X", "B_N"): (0.2,)}, "arc from B_N to X, which is not in"),
])
def test_a_missing_or_foreign_arc_is_refused(delays, message):
    library, liberty_cell = dcvs_library(delays)
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.timing_values(library, liberty_cell, Cell(DCVS), "test")


def test_an_input_without_a_window_is_refused():
    library, liberty_cell = dcvs_library()
    cell = Cell(DCVS)
    delays, windows = verilog.timing_values(library, liberty_cell, cell, "test")
    del windows["B"]
    with pytest.raises(verilog.VerilogError, match="B has no window constraints"):
        verilog.model(cell, delays, windows, "a test")


def test_dual_rail_model_holds_each_evaluated_output_until_the_clock_falls(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on the PATH"
    library, liberty_cell = dcvs_library()
    cell = Cell(DCVS)
    model = verilog.model(cell, *verilog.timing_values(library, liberty_cell, cell, "test"),
                          "a test")
    bench = tmp_path / "bench.v"
    bench.write_text(
        "`timescale 1ps/1ps\nmodule bench;\n  reg A = 0, A_N = 0, B = 0, B_N = 0, CLK = 0;\n"
        "  wire X, Y;\n  dyn_dcvs_probe dut (.X(X), .Y(Y), .A(A), .A_N(A_N), .B(B), .B_N(B_N), "
        ".CLK(CLK));\n  initial begin\n    $monitor(\"%0t %b%b\", $time, X, Y);\n"
        "    #1000 A = 1; B = 1;\n    #1000 CLK = 1;\n    #1000 A = 0;\n    #1000 CLK = 0;\n"
        "    #1000 A_N = 1;\n    #1000 CLK = 1;\n    #1000 A_N = 0; B = 0;\n"
        "    #1000 B_N = 1;\n    #1000 CLK = 0;\n    #1000 B_N = 0; A = 1;\n"
        "    #1000 CLK = 1;\n    #1000 B = 1;\n    #1000 $finish;\n  end\nendmodule\n")
    (tmp_path / "model.v").write_text(model)
    program = tmp_path / "bench.vvp"
    print("running the dual-rail model under Icarus")
    subprocess.run(["iverilog", "-gspecify", "-o", str(program), str(bench),
                    str(tmp_path / "model.v")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True,
                            text=True)
    lines = [line for line in result.stdout.splitlines() if line and line[0].isdigit()]
    print("\n".join(lines))
    # X rises 300 ps after CLK and holds when A falls, falls 500 ps after CLK falls;
    # Y rises 350 ps after CLK with A_N high and holds while A_N falls and B_N rises,
    # falls 550 ps after CLK falls; X rises 160 ps after B in the last evaluate phase
    assert lines[0] == "0 xx" and lines[-6].endswith(" 00")
    assert lines[-5:] == ["2300 10", "4500 00", "6350 01", "9550 00", "12160 10"]


@pytest.mark.parametrize("name", ["dyn_and4_1", "dyn_dcvs_nand2_1", "dyn_xc_nand2_1"])
def test_committed_model_is_rebuilt_from_the_committed_liberty(name):
    print(f"rebuilding {name}.v from lib/dyn_tt_1p20V_25C.lib")
    text = verilog.module_text(name, verilog.ROOT / "lib" / "dyn_tt_1p20V_25C.lib")
    assert text == (verilog.ROOT / "cells" / name / f"{name}.v").read_text()


def test_model_without_its_liberty_fails(tmp_path):
    with pytest.raises(tables.LibertyError, match="the Liberty file is missing"):
        verilog.module_text("dyn_and4_1", tmp_path / "dyn_tt_1p20V_25C.lib")


# Model a two-bit flip-flop from a Liberty that char/liberty.py writes

FLOP = {"name": "dyn_dff2_test", "inputs": ["D0", "D1"], "clock_pins": ["CLK"],
        "outputs": ["Q0", "Q1"], "ports": ["Q0", "Q1", "CLK", "D0", "D1", "VDD", "VSS"],
        "sites": 30,
        "flop": [{"state": "IQ0", "output": "Q0", "next_state": "D0", "clocked_on": "CLK"},
                 {"state": "IQ1", "output": "Q1", "next_state": "D1", "clocked_on": "CLK"}],
        "leakage": [{"name": "low", "when": "!CLK & !D0 & !D1 & !Q0 & !Q1"}]}
FLOP_KIT = dict(KIT, flop_axis=[0.0186, 0.51636, 1.263, 2.5074])
# Give every figure of each bit its own value in ns: rise and fall delay, then setup and hold
# of a rising and of a falling data input
FLOP_FIGURES = {"Q0": (0.201, 0.302), "Q1": (0.211, 0.312),
                "D0": {"setup": (0.051, 0.072), "hold": (-0.013, -0.024)},
                "D1": {"setup": (0.055, 0.076), "hold": (-0.017, -0.028)}}


def flop_result(cell, figures):
    """Characterised figures of a flip-flop in library units, a table flat where a value is
    given as one number."""
    arcs = {flop["output"]: {flop["clocked_on"]: {
        edge: {"delay": np.full((2, 2), delay), "slew": np.full((2, 2), 0.05),
               "energy": np.full((2, 2), 0.002)}
        for edge, delay in zip(("rise", "fall"), figures[flop["output"]])}}
        for flop in cell.flops}
    return {"arcs": arcs,
            "capacitance": {pin: {"rise": 0.001, "fall": 0.0012, "capacitance": 0.0012}
                            for pin in cell.pins},
            "constraints": {pin: {kind: {edge: np.full((4, 4), value) if np.isscalar(value)
                                         else np.array(value)
                                         for edge, value in zip(("rise", "fall"),
                                                                figures[pin][kind])}
                                  for kind in ("setup", "hold")} for pin in cell.inputs},
            "clock_energy": {"rise": np.full(2, 0.001), "fall": np.full(2, 0.0008)},
            "input_energy": {pin: {"rise": np.full(2, 0.0003), "fall": np.full(2, 0.0002)}
                             for pin in cell.inputs},
            "leakage": {state["when"]: 100.0 for state in cell.leakage}}


def flop_text(figures=FLOP_FIGURES):
    return write_liberty("dyn_tt_1p20V_25C", CORNER, FLOP_KIT,
                         [(Cell(FLOP), flop_result(Cell(FLOP), figures))], "a test", "a test run")


def flop_values(text=None):
    library = parse_liberty(text or flop_text())
    liberty_cell = tables.find(library, "cell", FLOP["name"], "test")
    return verilog.flop_timing_values(library, liberty_cell, Cell(FLOP), "test")


def flop_lines(figures=FLOP_FIGURES):
    """The specify lines of the flip-flop's model."""
    model = verilog.flop_model(Cell(FLOP), *flop_values(flop_text(figures)), "a test")
    start, end = model.index("  specify\n"), model.index("  endspecify\n")
    return [line.strip() for line in model[start:end].splitlines()[1:]]


def test_flop_model_states_each_bit_with_its_own_figures():
    print("modelling dyn_dff2_test from its Liberty")
    assert flop_lines() == [
        "(posedge CLK => (Q0 +: D0)) = (0.201, 0.302);",
        "$setuphold(posedge CLK, posedge D0, 0.051, -0.013, q0_notifier);",
        "$setuphold(posedge CLK, negedge D0, 0.072, -0.024, q0_notifier);",
        "(posedge CLK => (Q1 +: D1)) = (0.211, 0.312);",
        "$setuphold(posedge CLK, posedge D1, 0.055, -0.017, q1_notifier);",
        "$setuphold(posedge CLK, negedge D1, 0.076, -0.028, q1_notifier);"]


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_flop_rise_and_fall_keep_their_places(first, second):
    print(f"giving rise {first} and fall {second} to every figure of D1 and Q1")
    figures = dict(FLOP_FIGURES, Q1=(first, second),
                   D1={"setup": (first, second), "hold": (-first, -second)})
    lines = flop_lines(figures)
    assert lines[3] == f"(posedge CLK => (Q1 +: D1)) = ({first:.3f}, {second:.3f});"
    assert lines[4] == (f"$setuphold(posedge CLK, posedge D1, {first:.3f}, {-first:.3f}, "
                        "q1_notifier);")
    assert lines[5] == (f"$setuphold(posedge CLK, negedge D1, {second:.3f}, {-second:.3f}, "
                        "q1_notifier);")


def test_flop_constraints_are_interpolated_at_the_stated_slew():
    # Make a table linear in both slews, so that bilinear interpolation gives it exactly
    axis = FLOP_KIT["flop_axis"]
    rows = [[0.05 + 0.1 * data + 0.2 * clock for clock in axis] for data in axis]
    figures = dict(FLOP_FIGURES, D0={"setup": (rows, 0.072), "hold": (-0.013, -0.024)})
    _, constraints = flop_values(flop_text(figures))
    assert constraints["D0"]["setup"]["rise"] == pytest.approx(0.05 + 0.3 * 0.174, abs=1e-5)
    assert constraints["D0"]["setup"]["fall"] == pytest.approx(0.072)


ARC = '      timing () {\n        related_pin : "CLK";\n        timing_sense : non_unate;\n'


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("timing_type : setup_rising;", "timing_type : setup_falling;", 1),
     "pin D0 has 0 setup_rising groups"),
    (lambda text: text.replace("timing_type : hold_rising;", "timing_type : hold_falling;")
     .replace("timing_type : hold_falling;", "timing_type : hold_rising;", 1),
     "pin D1 has 0 hold_rising groups"),
    (lambda text: text.replace("rise_constraint (", "rise_limit (", 1),
     "pin D0 setup_rising: needs one rise_constraint table"),
    (lambda text: text.replace("fall_constraint (", "fall_limit (", 4).replace(
        "fall_limit (", "fall_constraint (", 3),
     "pin D1 hold_rising: needs one fall_constraint table"),
    (lambda text: drop_group(text, ARC, 1), "Q1 has no rising_edge arc from CLK"),
    (lambda text: text.replace("timing_type : rising_edge;", "timing_type : falling_edge;", 1),
     "Q0 has the falling_edge arc CLK falling to Q0 rising"),
    (lambda text: text.replace("cell_fall (", "cell_fell (").replace(
        "fall_transition (", "fall_slew ("), "from CLK to Q0 has no cell_fall table"),
    (lambda text: text.replace('related_pin : "CLK";\n        timing_sense',
                               'related_pin : "D1";\n        timing_sense', 1),
     "Q0 has the rising_edge arc D1 rising to Q0 rising"),
    (lambda text: text.replace('timing_type : hold_rising;',
                               'timing_type : hold_rising; related_pin : "D0";', 1),
     "related_pin is given more than once"),
])
def test_incomplete_or_garbled_flop_liberty_is_refused(edit, message):
    print(f"expecting {message!r}")
    with pytest.raises(tables.LibertyError, match=message):
        flop_values(edit(flop_text()))


def test_flop_liberty_without_any_arc_is_refused():
    text = drop_group(drop_group(flop_text(), ARC, 1), ARC, 0)
    with pytest.raises(tables.LibertyError, match="the outputs have no timing arc"):
        flop_values(text)


@pytest.mark.parametrize("table, pin, message", [
    (0, "Q1", "Q1 has no delay from CLK"), (1, "D1", "D1 has no setup and hold constraints")])
def test_flop_model_without_the_figures_of_a_bit_is_refused(table, pin, message):
    values = flop_values()
    del values[table][pin]
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.flop_model(Cell(FLOP), *values, "a test")


def test_flop_arc_with_a_condition_is_refused():
    text = flop_text().replace("timing_type : rising_edge;",
                               'timing_type : rising_edge;\n        when : "D0";', 1)
    with pytest.raises(verilog.VerilogError, match="CLK rising to Q0 rising when D0 holds a when"):
        flop_values(text)


def test_flop_model_compiles_under_icarus(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on the PATH"
    model = tmp_path / "model.v"
    model.write_text(verilog.flop_model(Cell(FLOP), *flop_values(), "a test"))
    print("compiling the flip-flop model with iverilog -g2012")
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "model.vvp"),
                    str(model)], check=True, capture_output=True)
