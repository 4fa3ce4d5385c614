"""Tests of the Verilog model generator."""

import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from char import tables, verilog
from char.liberty import write as write_liberty
from char.cell import Cell

from probes import CORNER, DCVS, KIT, dcvs_result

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
