"""Tests that the sign-off benches use the figures that the library states."""

import re
from pathlib import Path

import pytest

from char import kit, point
from char.cell import Cell

ROOT = Path(__file__).resolve().parent.parent
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    found = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not found:
        raise ValueError(f"{text!r} is no plain SPICE number")
    return float(found.group(1)) * SUFFIXES[found.group(2)]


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


def test_speed_bench_runs_at_the_datasheet_point():
    print("reading benches/and4_speed.sp")
    values = deck_parameters(ROOT / "benches" / "and4_speed.sp")
    thresholds = kit.read_header()["thresholds"]
    share = (thresholds["slew_upper_rise"]
             - thresholds["slew_lower_rise"]) / 100
    assert values["ramp"] * share == pytest.approx(point.SLEW, rel=1e-3)
    assert values["load"] == pytest.approx(point.LOAD, rel=1e-9)


def test_keeper_bench_holds_for_the_declared_evaluate_phase():
    print("reading benches/and4_keeper.sp and cells/dyn_and4_1/cell.toml")
    values = deck_parameters(ROOT / "benches" / "and4_keeper.sp")
    declared = Cell.load("dyn_and4_1").data["longest_evaluate_ns"] * 1e-9
    assert values["evaluate"] == pytest.approx(declared, rel=1e-9)
    assert values["ramp"] == pytest.approx(deck_parameters(ROOT / "benches" / "and4_speed.sp")
                                           ["ramp"], rel=1e-9)
