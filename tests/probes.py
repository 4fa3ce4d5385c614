"""Declarations and kit figures shared by the tests of char/."""

import numpy as np

from char.cell import Cell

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
       "constraint_axis": [0.0186, 2.5074]}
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
