"""Declarations and kit figures shared by the tests of char/."""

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
