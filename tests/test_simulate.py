"""Tests of the showcase block's logic simulation."""

import subprocess

import pytest

from blocks import simulate

SAMPLE = """\
[showcase_tb] 100 cycles checked, 0 mismatches
result cycles 400 mismatches 3
result q0 ones 131 zeros 269
result q1 ones 221 zeros 179
result q2 ones 179 zeros 221
result q3 ones 30 zeros 370
result q4 ones 166 zeros 234
result q5 ones 234 zeros 166
result q6 ones 225 zeros 175
result q7 ones 175 zeros 225
result input_register ones 301 zeros 99
showcase_tb.v:78: $finish called at 1604000 (1ps)
"""


def test_figures_are_read_from_a_sample_output():
    figures = simulate.parse_output(SAMPLE)
    assert figures["cycles"] == 400
    assert figures["mismatches"] == 3
    assert figures["q0_ones"] == 131
    assert figures["q5_zeros"] == 166
    assert figures["q7_ones"] == 175
    assert figures["input_register_zeros"] == 99


@pytest.mark.parametrize("line", ["result cycles 400 mismatches",
                                  "result q0 ones 131 zeros x",
                                  "result cycles 400 mismatches 0 extra",
                                  "result output_register ones 131 zeros 269"])
def test_a_garbled_result_line_fails(line):
    with pytest.raises(simulate.SimulationError, match="cannot be read"):
        simulate.parse_output(SAMPLE.replace("result q0 ones 131 zeros 269", line))


def test_a_missing_result_line_fails():
    with pytest.raises(simulate.SimulationError, match="no result line"):
        simulate.parse_output("[showcase_tb] 100 cycles checked, 0 mismatches\n")
    with pytest.raises(simulate.SimulationError, match="q5_ones"):
        simulate.parse_output(SAMPLE.replace("result q5 ones 234 zeros 166\n", ""))
    with pytest.raises(simulate.SimulationError, match="q7_ones"):
        simulate.parse_output(SAMPLE.replace("result q7 ones 175 zeros 225\n", ""))
    with pytest.raises(simulate.SimulationError, match="input_register_ones"):
        simulate.parse_output(SAMPLE.replace("result input_register ones 301 zeros 99\n", ""))


def run_main(monkeypatch, capsys, tmp_path, netlists):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(simulate, "NETLISTS", netlists)
    code = simulate.main([])
    return code, capsys.readouterr()


def test_a_missing_netlist_fails_without_figures(monkeypatch, capsys, tmp_path):
    print("running with a routed netlist that does not exist")
    netlists = {"structural": simulate.NETLISTS["structural"],
                "routed": tmp_path / "6_final.v"}
    code, printed = run_main(monkeypatch, capsys, tmp_path, netlists)
    assert code == 1
    assert "routed netlist is missing" in printed.err
    assert " = " not in printed.out


def test_a_missing_simulator_fails_without_figures(monkeypatch, capsys, tmp_path):
    print("running with an empty PATH")
    monkeypatch.setenv("PATH", "")
    netlists = {"structural": simulate.NETLISTS["structural"]}
    code, printed = run_main(monkeypatch, capsys, tmp_path, netlists)
    assert code == 1
    assert "iverilog cannot be started" in printed.err
    assert " = " not in printed.out


def test_the_structural_netlist_matches_the_reference_at_tt(tmp_path):
    print("simulating the structural netlist at tt")
    models = simulate.write_models(simulate.corner_liberty("tt"), tmp_path)
    figures = simulate.simulate("structural", simulate.NETLISTS["structural"], models, tmp_path)
    assert figures["mismatches"] == 0
    assert figures["q0_ones"] >= 100

    # Check every flop output in every cycle, and the output register once it holds a capture
    for name, checks in (("q3", figures["cycles"] - 1), ("q4", figures["cycles"] - 1),
                         ("input_register", figures["cycles"])):
        print(f"{name}: {figures[name + '_ones']} ones, {figures[name + '_zeros']} zeros")
        assert figures[f"{name}_ones"] + figures[f"{name}_zeros"] == checks
        assert figures[f"{name}_ones"] > 0 and figures[f"{name}_zeros"] > 0


@pytest.mark.parametrize("structural, routed, q0_ones, code", [
    (0, 0, 100, 0), (0, 0, 99, 1), (1, 0, 150, 1), (0, 1, 150, 1)])
def test_strict_fails_on_a_mismatch_or_too_few_high_cycles(monkeypatch, capsys, tmp_path,
                                                             structural, routed, q0_ones, code):
    found = {"structural": structural, "routed": routed}

    def fake_simulate(run, netlist, models, folder):
        return {"mismatches": found[run], "q0_ones": q0_ones if run == "routed" else 200}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(simulate, "simulate", fake_simulate)
    structural_netlist = simulate.NETLISTS["structural"]
    monkeypatch.setattr(simulate, "NETLISTS", {"structural": structural_netlist,
                                               "routed": structural_netlist})
    print(f"mismatches {structural} and {routed}, q[0] high in {q0_ones} cycles")
    assert simulate.main(["--corner", "tt", "--strict"]) == code
    printed = capsys.readouterr()
    assert f"mismatches = {structural + routed}" in printed.out
    assert f"q0_ones = {q0_ones}" in printed.out


def test_a_flop_capturing_q0_misses_every_cycle_in_which_q0_is_high(tmp_path):
    # The flop samples the precharged 0, so every expected 1 of q[0] is one mismatch
    netlist = tmp_path / "blocks" / "showcase" / "showcase.v"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(simulate.NETLISTS["structural"].read_text())
    patch = simulate.ROOT / "tests" / "faults" / "capture_flop.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    models = simulate.write_models(simulate.corner_liberty("tt"), tmp_path)
    figures = simulate.simulate("structural", netlist, models, tmp_path)
    print(f"{figures['mismatches']} mismatches, q[0] expected high in {figures['q0_ones']} cycles")
    assert figures["mismatches"] == figures["q0_ones"] > 0


def changed_copy(source, target, old, new):
    """A copy of source with one text replaced, failing if the text is not there exactly once."""
    text = source.read_text()
    assert text.count(old) == 1, f"{source.name} does not hold {old!r} exactly once"
    target.write_text(text.replace(old, new))
    return target


@pytest.mark.parametrize("old, new, shown", [
    ("reference[4:3] = output_registered;", "reference[4:3] = expected[4:3];", "q[4]"),
    ("output_registered = expected[4:3];", "output_registered = {expected[3], expected[4]};",
     "q[4]"),
    ("{d[7:1], input_registered}", "d", "q[0]"),
    ("input_registered = d[0];", "input_registered = d[1];", "input_register Q")],
    ids=["output register without latency", "output register bits swapped",
         "input register without latency", "input register on the wrong bit"])
def test_a_reference_with_a_wrong_flop_output_is_caught(monkeypatch, capsys, tmp_path, old, new,
                                                         shown):
    print(f"simulating at tt with the reference line {old!r} changed to {new!r}")
    testbench = changed_copy(simulate.TESTBENCH, tmp_path / "showcase_tb.v", old, new)
    monkeypatch.setattr(simulate, "TESTBENCH", testbench)
    models = simulate.write_models(simulate.corner_liberty("tt"), tmp_path)
    figures = simulate.simulate("structural", simulate.NETLISTS["structural"], models, tmp_path)
    printed = capsys.readouterr().out
    print(f"{figures['mismatches']} mismatches")
    assert figures["mismatches"] > 0
    assert f"{shown} is " in printed


@pytest.mark.parametrize("old, new, shown", [
    (".Q0(q[3]), .Q1(q[4])", ".Q0(q[4]), .Q1(q[3])", "q[3]"),
    (".D(d0_registered), .GATE_N(clk)", ".D(d[0]), .GATE_N(clk)", "q[0]")],
    ids=["output register bits swapped", "input register bypassed"])
def test_a_netlist_with_a_misconnected_flop_is_caught(capsys, tmp_path, old, new, shown):
    print(f"simulating at tt with the netlist text {old!r} changed to {new!r}")
    netlist = changed_copy(simulate.NETLISTS["structural"], tmp_path / "showcase.v", old, new)
    models = simulate.write_models(simulate.corner_liberty("tt"), tmp_path)
    figures = simulate.simulate("structural", netlist, models, tmp_path)
    printed = capsys.readouterr().out
    print(f"{figures['mismatches']} mismatches")
    assert figures["mismatches"] > 0
    assert f"{shown} is " in printed
