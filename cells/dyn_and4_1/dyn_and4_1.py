"""Layout of dyn_and4_1."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.drawing import CUT  # noqa: E402
from layout.row import new_cell  # noqa: E402

NAME = "dyn_and4_1"
SITES = 10
PORTS = ["X", "A", "B", "C", "D", "CLK", "VDD", "VSS"]

# The stack is taller than the kit's NMOS, so the well and pSD start higher
WELL_BOTTOM = 2.15

# Device rows (y)
NMOS_BOTTOM = 0.48
STACK_TOP = 1.84             # stack and foot width 1.36
INVERTER_N_TOP = 1.29        # output NMOS drawn across the row, width 0.42
PAD = (1.91, 2.21)           # gate pads between the rows
RUN = (2.39, 2.52)           # poly joining the output gates
INVERTER_P = (2.59, 3.30)    # output PMOS fingers, width 0.71
PRECHARGE_P = (2.60, 3.30)   # precharge width 0.70
KEEPER_P = (3.15, 3.30)      # keeper width 0.15
ENDCAP = 0.18
ENCLOSURE = 0.07
GATE = 0.13
KEEPER_LENGTH = 0.50
POLY_TOP = INVERTER_P[1] + ENDCAP

# Stack from the left: f | CLK | VSS | CLK | f | D C B A | dyn (left edges)
STACK_LEFT, STACK_RIGHT = 0.55, 3.82
STACK_CUTS = {"foot_left": 0.62, "ground": 1.13, "foot_right": 1.64, "dyn": 3.59}
STACK_GATES = {"CLK2": 0.89, "CLK1": 1.40, "D": 1.91, "C": 2.39, "B": 2.87, "A": 3.35}
INPUT_PADS = {"D": 1.74, "C": 2.22, "B": 2.70, "A": 3.18}
CLOCK_PAD = 0.72

# Output NMOS, a vertical strip crossed by a horizontal gate
INVERTER_N_X = (4.09, 4.51)
INVERTER_N_CUT_X = 4.22
INVERTER_N_GATE_Y = 0.82
RISER_X = 3.89

# PMOS from the left: VDD | precharge | dyn | keeper | VDD | four output fingers
PRECHARGE_SUPPLY_CUT_X = 0.62
PRECHARGE_X = STACK_GATES["CLK2"]
DYNAMIC_CUT_X = 1.13
KEEPER_X = 1.43
KEEPER_PAD_X = 1.55
OUTPUT_GATES = [2.34, 2.85, 3.36, 3.87]
OUTPUT_CUTS = {2.07: "VDD", 2.58: "X", 3.09: "VDD", 3.60: "X", 4.11: "VDD"}
PMOS_RIGHT = 4.34
LEFT_DYN_PAD = 1.20
RIGHT_DYN_PAD = 3.66

# Metal1
X_COLUMN = 4.46
X_LINK_Y = (2.66, 2.84)
FOOT_LINK_Y = (1.30, 1.48)
PIN_TOP = 2.48
CLOCK_PIN_TOP = 2.40         # clear of the precharge supply strap
INPUT_PIN_BOTTOM = 0.90
PIN_WIDTH = 0.21             # a Via1 lands on Metal1 0.21 wide
RAIL_TOP_OF_VSS = -0.22
RAIL_BOTTOM_OF_VDD = 4.00


def draw():
    cell = new_cell(NAME, SITES, WELL_BOTTOM)
    draw_diffusion(cell)
    draw_gates(cell)
    draw_contacts(cell)
    draw_wiring(cell)
    cell.order_ports(PORTS)
    return cell


def draw_diffusion(cell):
    # Stack and foot, and the output NMOS beside them
    cell.paint("ndiff", STACK_LEFT, NMOS_BOTTOM, STACK_RIGHT, STACK_TOP)
    cell.paint("ndiff", INVERTER_N_X[0], NMOS_BOTTOM, INVERTER_N_X[1], INVERTER_N_TOP)

    # Precharge and its dynamic-node contact, the keeper neck, then the output PMOS
    neck_left = KEEPER_X - ENCLOSURE
    neck_right = KEEPER_X + KEEPER_LENGTH + ENCLOSURE
    cell.paint("pdiff", PRECHARGE_SUPPLY_CUT_X - ENCLOSURE, PRECHARGE_P[0], neck_left, PRECHARGE_P[1])
    cell.paint("pdiff", neck_left, KEEPER_P[0], neck_right, KEEPER_P[1])
    cell.paint("pdiff", neck_right, INVERTER_P[0], PMOS_RIGHT, INVERTER_P[1])


def draw_gates(cell):
    # Stack gates up to their pads
    for name, x in STACK_GATES.items():
        top = PAD[0] + GATE if name.startswith("CLK") else PAD[1]
        cell.paint("poly", x, NMOS_BOTTOM - ENDCAP, x + GATE, top)
    for name, x in INPUT_PADS.items():
        cell.paint("poly", x, PAD[0], x + 0.30, PAD[1])

    # Both foot gates joined, with the precharge gate rising from the left one
    cell.paint("poly", STACK_GATES["CLK2"], PAD[0], STACK_GATES["CLK1"] + GATE, PAD[0] + GATE)
    cell.paint("poly", CLOCK_PAD, PAD[0], CLOCK_PAD + 0.30, PAD[1])
    cell.paint("poly", PRECHARGE_X, PAD[0], PRECHARGE_X + GATE, POLY_TOP)

    # Keeper gate with its pad below the diffusion
    cell.paint("poly", KEEPER_X, 2.70, KEEPER_X + KEEPER_LENGTH, POLY_TOP)

    # Output PMOS gates joined below the row, and the pads of the dynamic node
    for x in OUTPUT_GATES:
        cell.paint("poly", x, RUN[0], x + GATE, POLY_TOP)
    cell.paint("poly", LEFT_DYN_PAD, RUN[0], OUTPUT_GATES[-1] + GATE, RUN[1])
    cell.paint("poly", LEFT_DYN_PAD, PAD[1] + 0.01, LEFT_DYN_PAD + 0.30, RUN[1])
    cell.paint("poly", RIGHT_DYN_PAD, PAD[1] + 0.01, RIGHT_DYN_PAD + 0.30, RUN[1])

    # Output NMOS gate, reached by a riser from the right pad
    cell.paint("poly", RISER_X, INVERTER_N_GATE_Y, INVERTER_N_X[1] + ENDCAP, INVERTER_N_GATE_Y + GATE)
    cell.paint("poly", RISER_X, INVERTER_N_GATE_Y, RISER_X + GATE, RUN[1])


def draw_contacts(cell):
    stack_cut_top = STACK_TOP - ENCLOSURE
    low_cut = NMOS_BOTTOM + ENCLOSURE

    # Stack
    cell.cut_column("ndc", STACK_CUTS["foot_left"], low_cut, FOOT_LINK_Y[1] - 0.05)
    cell.cut_column("ndc", STACK_CUTS["foot_right"], low_cut, FOOT_LINK_Y[1] - 0.05)
    cell.cut_column("ndc", STACK_CUTS["ground"], low_cut, 1.05)
    cell.cut_column("ndc", STACK_CUTS["dyn"], low_cut, stack_cut_top)

    # Output NMOS, ground below the gate and X above it
    cell.cut("ndc", INVERTER_N_CUT_X, low_cut)
    cell.cut("ndc", INVERTER_N_CUT_X, INVERTER_N_GATE_Y + GATE + 0.11)

    # PMOS, supply cuts kept above the X link
    upper = INVERTER_P[1] - ENCLOSURE - CUT
    for x in (PRECHARGE_SUPPLY_CUT_X, DYNAMIC_CUT_X):
        cell.cut_column("pdc", x, PRECHARGE_P[0] + ENCLOSURE, PRECHARGE_P[1] - ENCLOSURE)
    for x, net in OUTPUT_CUTS.items():
        cell.cut("pdc", x, upper)
        if net == "X":
            cell.cut("pdc", x, INVERTER_P[0] + ENCLOSURE)

    # Gate pads
    pad_cut = PAD[0] + ENCLOSURE
    for x in INPUT_PADS.values():
        cell.cut("pc", x + ENCLOSURE, pad_cut)
    cell.cut("pc", CLOCK_PAD + ENCLOSURE, pad_cut)
    cell.cut("pc", KEEPER_PAD_X + ENCLOSURE, 2.77)
    dyn_cut = RUN[1] - ENCLOSURE - CUT
    cell.cut("pc", LEFT_DYN_PAD + ENCLOSURE, dyn_cut)
    cell.cut("pc", RIGHT_DYN_PAD + ENCLOSURE, dyn_cut)


def draw_wiring(cell):
    dyn_cut = RUN[1] - ENCLOSURE - CUT
    upper = INVERTER_P[1] - ENCLOSURE - CUT

    # Ground straps
    ground_x = STACK_CUTS["ground"]
    cell.paint("metal1", ground_x, RAIL_TOP_OF_VSS, ground_x + CUT, 1.10)
    cell.paint("metal1", INVERTER_N_CUT_X, RAIL_TOP_OF_VSS, INVERTER_N_CUT_X + CUT,
               NMOS_BOTTOM + ENCLOSURE + CUT + 0.05)

    # Foot node, both sides of the ground strap
    for key in ("foot_left", "foot_right"):
        x = STACK_CUTS[key]
        cell.paint("metal1", x, NMOS_BOTTOM + 0.02, x + CUT, FOOT_LINK_Y[1])
    cell.paint("metal1", STACK_CUTS["foot_left"], FOOT_LINK_Y[0], STACK_CUTS["foot_right"] + CUT,
               FOOT_LINK_Y[1])

    # Dynamic node, from the stack to the right pad and from the precharge drain to the left pad
    dyn_x = STACK_CUTS["dyn"]
    cell.paint("metal1", dyn_x, NMOS_BOTTOM + 0.02, dyn_x + CUT, dyn_cut + CUT)
    cell.paint("metal1", dyn_x, dyn_cut, RIGHT_DYN_PAD + ENCLOSURE + CUT + 0.05, dyn_cut + CUT)
    cell.paint("metal1", DYNAMIC_CUT_X, dyn_cut, DYNAMIC_CUT_X + CUT, upper + CUT + 0.05)
    cell.paint("metal1", DYNAMIC_CUT_X, dyn_cut, LEFT_DYN_PAD + ENCLOSURE + CUT + 0.05, dyn_cut + CUT)

    # Supply straps up to the rail
    cell.paint("metal1", PRECHARGE_SUPPLY_CUT_X, PRECHARGE_P[0] + 0.02,
               PRECHARGE_SUPPLY_CUT_X + CUT, RAIL_BOTTOM_OF_VDD)
    for x in [x for x, net in OUTPUT_CUTS.items() if net == "VDD"]:
        cell.paint("metal1", x, upper - 0.05, x + CUT, RAIL_BOTTOM_OF_VDD)

    # Output: PMOS drains, keeper gate and output NMOS, joined on the right edge
    for x, net in OUTPUT_CUTS.items():
        if net == "X":
            cell.paint("metal1", x, X_LINK_Y[0], x + CUT, upper + CUT + 0.05)
    keeper_cut_x = KEEPER_PAD_X + ENCLOSURE
    cell.paint("metal1", keeper_cut_x - 0.05, X_LINK_Y[0], keeper_cut_x + CUT + 0.05, 2.98)
    cell.paint("metal1", keeper_cut_x - 0.05, X_LINK_Y[0], X_COLUMN + CUT, X_LINK_Y[1])
    x_cut_y = INVERTER_N_GATE_Y + GATE + 0.11
    cell.paint("metal1", X_COLUMN, x_cut_y - 0.05, X_COLUMN + CUT, X_LINK_Y[1])
    cell.paint("metal1", INVERTER_N_CUT_X, x_cut_y - 0.05, X_COLUMN + CUT, x_cut_y + CUT + 0.05)

    # Input pins over their pads, the inputs A to C reaching down over the stack
    # Widen every pin to the left to PIN_WIDTH, as the dynamic-node strap lies 0.18 right of A
    pad_cut = PAD[0] + ENCLOSURE
    for name, x in INPUT_PADS.items():
        left = x + ENCLOSURE
        if name == "D":
            box = (left + CUT + 0.02 - PIN_WIDTH, pad_cut - 0.05, left + CUT + 0.02, PIN_TOP)
        else:
            box = (left + CUT - PIN_WIDTH, INPUT_PIN_BOTTOM, left + CUT, pad_cut + CUT + 0.05)
        cell.paint("metal1", *box)
        cell.port(name, *box, "input")
    clock_box = (CLOCK_PAD - 0.07, pad_cut - 0.05, CLOCK_PAD + ENCLOSURE + CUT, CLOCK_PIN_TOP)
    cell.paint("metal1", *clock_box)
    cell.port("CLK", *clock_box, "input")
    cell.port("X", X_COLUMN, x_cut_y - 0.05, X_COLUMN + CUT, X_LINK_Y[1], "output")


if __name__ == "__main__":
    out = Path(__file__).resolve().parents[2] / "build" / "tcl" / f"{NAME}.tcl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(draw().tcl(f"cells/{NAME}/{NAME}.py"))
    print(f"[layout] wrote {out}")
