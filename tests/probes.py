"""Declarations and kit figures shared by the tests of char/."""

import re
from pathlib import Path

import numpy as np

from char.cell import Cell

ROOT = Path(__file__).resolve().parent.parent

# A dual-rail cell with the pins and functions of dyn_dcvs_nand2_1
DCVS = {"name": "dyn_dcvs_probe", "inputs": ["A", "A_N", "B", "B_N"], "clock_pins": ["CLK"],
        "outputs": ["X", "Y"], "ports": ["X", "Y", "A", "A_N", "B", "B_N", "CLK", "VDD", "VSS"],
        "sites": 11, "liberty_function": {"X": "CLK & A & B", "Y": "CLK & (A_N | B_N)"},
        "legal": "!(A & A_N) & !(B & B_N)",
        "leakage": [{"name": "precharge", "when": "!CLK & !A & !A_N & !B & !B_N"}]}

# Units, thresholds and axes in the form of char.kit.read_header
KIT = {"units": {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA",
                 "leakage_power_unit": "1pW", "pulling_resistance_unit": "1kohm",
                 "capacitive_load_unit": ["1", "pf"]},
       "thresholds": {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
                      "slew_lower_rise": 20, "slew_lower_fall": 20, "slew_upper_rise": 80,
                      "slew_upper_fall": 80, "slew_derate_from_library": 1},
       "delay_axes": [[0.0186, 0.174], [0.001, 0.039]],
       "window_axis": [0.0186, 2.5074]}
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}


def dcvs_result(delays):
    """Characterised figures of DCVS in library units, with each arc's delays as given.

    delays maps (output, pin) to the rise delay, or to the rise and the fall delay."""
    cell = Cell(DCVS)
    arcs = {}
    for (output, pin), values in delays.items():
        arcs.setdefault(output, {})[pin] = {
            edge: {"delay": np.full((2, 2), value), "slew": np.full((2, 2), 0.05),
                   "energy": np.full((2, 2), 0.01)}
            for edge, value in zip(("rise", "fall"), values)}
    return {"arcs": arcs,
            "capacitance": {pin: {"rise": 0.001, "fall": 0.002, "capacitance": 0.002}
                            for pin in cell.pins},
            "constraints": {pin: {"setup": np.full((2, 2), -0.01 * (index + 1)),
                                  "hold": np.full((2, 2), 0.02 * (index + 1))}
                            for index, pin in enumerate(cell.inputs)},
            "leakage": {"!CLK&!A&!A_N&!B&!B_N": 10.0}}


def schematic_netlists(folder, cell, root=ROOT):
    """A folder with the cell's schematic as a netlist that ngspice runs, the kit's devices
    being subcircuits."""
    schematic = Path(root) / "cells" / cell / f"{cell}.cdl"
    netlists = folder / "schematic"
    netlists.mkdir(parents=True, exist_ok=True)
    (netlists / f"{cell}.spice").write_text(
        re.sub(r"^M", "XM", schematic.read_text(), flags=re.MULTILINE))
    return netlists


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    found = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not found:
        raise ValueError(f"{text!r} is no plain SPICE number")
    return float(found.group(1)) * SUFFIXES[found.group(2)]


def drop_group(text, opening, which=0):
    """The text without one group, found by its opening lines."""
    starts = [index for index in range(len(text)) if text.startswith(opening, index)]
    assert starts, f"{opening!r} is not in the written Liberty"
    start = starts[which]
    indent = len(opening) - len(opening.lstrip(" "))
    end = text.index("\n" + " " * indent + "}\n", start) + indent + 3
    return text[:start] + text[end:]
