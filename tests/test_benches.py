"""Tests that the sign-off benches use the figures that the library states."""

import re
from pathlib import Path

import pytest

from char import kit, point
from char.cell import Cell

from probes import spice_number

ROOT = Path(__file__).resolve().parent.parent


def deck_parameters(path):
    """The values of every .param line of a deck, by name."""
    values = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name] = spice_number(value)
    return values


def test_spice_numbers_are_read_with_their_suffix():
    assert spice_number("290p") == pytest.approx(290e-12)
    assert spice_number("1u") == pytest.approx(1e-6)
    assert spice_number("39f") == pytest.approx(39e-15)
    with pytest.raises(ValueError):
        spice_number("{ramp}")


SPEED_BENCHES = ["and4_speed.sp", "dcvs_nand2_speed.sp"]
KEEPER_BENCHES = [("and4_keeper.sp", "dyn_and4_1", "and4_speed.sp"),
                  ("dcvs_nand2_keeper.sp", "dyn_dcvs_nand2_1", "dcvs_nand2_speed.sp")]


@pytest.mark.parametrize("bench", SPEED_BENCHES)
def test_speed_bench_runs_at_the_datasheet_point(bench):
    print(f"reading benches/{bench}")
    values = deck_parameters(ROOT / "benches" / bench)
    thresholds = kit.read_header()["thresholds"]
    share = (thresholds["slew_upper_rise"]
             - thresholds["slew_lower_rise"]) / 100
    assert values["ramp"] * share == pytest.approx(point.SLEW, rel=1e-3)
    assert values["load"] == pytest.approx(point.LOAD, rel=1e-9)


@pytest.mark.parametrize("bench, cell, speed", KEEPER_BENCHES)
def test_keeper_bench_holds_for_the_declared_evaluate_phase(bench, cell, speed):
    print(f"reading benches/{bench} and cells/{cell}/cell.toml")
    values = deck_parameters(ROOT / "benches" / bench)
    declared = Cell.load(cell).data["longest_evaluate_ns"] * 1e-9
    assert values["evaluate"] == pytest.approx(declared, rel=1e-9)
    assert values["ramp"] == pytest.approx(deck_parameters(ROOT / "benches" / speed)["ramp"],
                                           rel=1e-9)


def instance_levels(path, cell):
    """Input levels of every instance of a cell in a deck whose inputs are tied high or low."""
    declaration = Cell.load(cell)
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == len(declaration.ports) + 2 and fields[-1] == cell:
            nets = dict(zip(declaration.ports, fields[1:-1]))
            found[fields[0]] = {pin: nets[pin] for pin in declaration.inputs}
    return found


def test_dual_rail_keeper_states_are_legal_and_hold_each_node():
    print("reading benches/dcvs_nand2_keeper.sp")
    declaration = Cell.load("dyn_dcvs_nand2_1")
    instances = instance_levels(ROOT / "benches" / "dcvs_nand2_keeper.sp", "dyn_dcvs_nand2_1")
    assert sorted(instances) == ["xdx", "xdy", "xheld"]
    held = {}
    for name, nets in instances.items():
        assert set(nets.values()) <= {"high", "low"}, name
        levels = {pin: net == "high" for pin, net in nets.items()}
        levels["CLK"] = True
        assert declaration.is_legal(levels), name
        held[name] = [output for output in declaration.outputs
                      if not declaration.functions[output].value(levels)]
    assert held == {"xheld": ["X", "Y"], "xdx": ["X"], "xdy": ["Y"]}
