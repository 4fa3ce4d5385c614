"""Tests of the Verilog model generator."""

import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from char import tables, verilog
from char.cell import Cell

AND2 = {"name": "dyn_and2_test", "inputs": ["A", "B"], "clock_pins": ["CLK"], "outputs": ["X"],
        "ports": ["X", "A", "B", "CLK", "VDD", "VSS"], "sites": 4,
        "liberty_function": "CLK & A & B"}


def table(kind, values, first="0.0186, 0.174, 2.5074", second="0.001, 0.039, 0.3"):
    rows = ", ".join(f'"{row}"' for row in values)
    return (f'{kind} (t) {{ index_1 ("{first}"); index_2 ("{second}"); '
            f'values ({rows}); }}')


def liberty_cell(clock_rise="0.2, 0.3, 0.5", data_rise="0.1, 0.15, 0.2", with_fall=True):
    grid = [clock_rise, clock_rise, clock_rise]
    data = [data_rise, data_rise, data_rise]
    fall = table("cell_fall", ["0.4, 0.5, 0.6"] * 3) if with_fall else ""
    window = "0.0186, 2.5074"
    setup = table("fall_constraint", ["-0.1, -0.3", "-0.5, -0.9"], window, window)
    hold = table("fall_constraint", ["0.2, 0.4", "0.6, 1.0"], window, window)
    pins = "".join(
        f'pin ({name}) {{ direction : input; '
        f'timing () {{ related_pin : "CLK"; timing_type : setup_rising; {setup} }} '
        f'timing () {{ related_pin : "CLK"; timing_type : hold_rising; {hold} }} }}'
        for name in ("A", "B"))
    text = (f'library (test) {{ cell (dyn_and2_test) {{ pin (CLK) {{ direction : input; }} {pins} '
            f'pin (X) {{ direction : output; '
            f'timing () {{ related_pin : "CLK"; {table("cell_rise", grid)} {fall} }} '
            f'timing () {{ related_pin : "A"; {table("cell_rise", data)} }} '
            f'timing () {{ related_pin : "B"; {table("cell_rise", data)} }} }} }} }}')
    return parse_liberty(text).get_groups("cell")[0]


def test_delay_at_an_axis_point_and_between_points():
    cell = liberty_cell()
    rise = cell.get_groups("pin")[3].get_groups("timing")[0].get_groups("cell_rise")[0]
    assert tables.interpolate(rise, 0.174, 0.039, "cell_rise") == pytest.approx(0.3)
    # Halfway between 0.039 and 0.3 pF lies halfway between 0.3 and 0.5 ns
    assert tables.interpolate(rise, 0.174, 0.1695, "cell_rise") == pytest.approx(0.4)


def test_point_outside_the_axes_is_refused():
    cell = liberty_cell()
    rise = cell.get_groups("pin")[3].get_groups("timing")[0].get_groups("cell_rise")[0]
    with pytest.raises(tables.LibertyError, match="outside the axis"):
        tables.interpolate(rise, 3.0, 0.039, "cell_rise")


def test_window_constraints_keep_their_sign_and_edge():
    delays, windows = verilog.timing_values(liberty_cell(), Cell(AND2))
    # Bilinear at 0.174 ns on the 0.0186 and 2.5074 ns axes
    share = (0.174 - 0.0186) / (2.5074 - 0.0186)
    setup = -0.1 + (-0.3 + 0.1) * share
    setup += ((-0.5 + (-0.9 + 0.5) * share) - setup) * share
    assert windows["A"]["setup"] == pytest.approx(setup)
    assert windows["A"]["setup"] < 0 < windows["A"]["hold"]
    assert delays[("X", "CLK")] == {"rise": pytest.approx(0.3), "fall": pytest.approx(0.5)}
    assert delays[("X", "A")] == {"rise": pytest.approx(0.15)}


def test_missing_arc_is_refused():
    declaration = dict(AND2, inputs=["A", "B", "C"], liberty_function="CLK & A & B & C",
                       ports=["X", "A", "B", "C", "CLK", "VDD", "VSS"])
    with pytest.raises(verilog.VerilogError, match="no arc from C to X"):
        verilog.timing_values(liberty_cell(), Cell(declaration))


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
    delays, windows = verilog.timing_values(liberty_cell(), Cell(AND2))
    model = verilog.model(Cell(AND2), delays, windows, "a test")
    stimulus = ("    #1000 A = 1;\n    #1000 CLK = 1;\n    #1000 A = 0;\n"
                "    #1000 CLK = 0;\n    #1000 CLK = 1;\n    #1000 A = 1;\n    #1000;\n")
    lines = simulate(tmp_path, model, stimulus)
    # X settles low, rises 300 ps after CLK, stays high when A falls at 3000 ps,
    # falls 500 ps after CLK falls, and rises 150 ps after A in the next evaluate phase
    assert lines[0] == "0 x" and lines[1].endswith(" 0")
    assert lines[2:] == ["2300 1", "4500 0", "6150 1"]
