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
showcase_tb.v:78: $finish called at 1604000 (1ps)
"""


def test_figures_are_read_from_a_sample_output():
    figures = simulate.parse_output(SAMPLE)
    assert figures["cycles"] == 400
    assert figures["mismatches"] == 3
    assert figures["q0_ones"] == 131
    assert figures["q5_zeros"] == 166
    assert figures["q7_ones"] == 175


@pytest.mark.parametrize("line", ["result cycles 400 mismatches",
                                  "result q0 ones 131 zeros x",
                                  "result cycles 400 mismatches 0 extra"])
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
