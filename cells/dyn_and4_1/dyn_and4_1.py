"""Layout of dyn_and4_1."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.drawing import CUT  # noqa: E402
from layout.row import new_cell  # noqa: E402

NAME = "dyn_and4_1"
SITES = 9
PORTS = ["X", "A", "B", "C", "D", "CLK", "VDD", "VSS"]

# Device rows
NMOS_BOTTOM = 0.50
STACK_TOP = 1.22             # stack width 0.72
INVERTER_N_TOP = 0.92        # output NMOS width 0.42
PMOS_BOTTOM = 2.06
INVERTER_P_TOP = 3.18        # output PMOS width 1.12
KEEPER_TOP = 2.36            # keeper width 0.30
PRECHARGE_TOP = 2.56         # precharge width 0.50

# Gate columns (left edges) and lengths
GATE = 0.13
KEEPER_LENGTH = 0.25
INVERTER_X = 0.51
KEEPER_X = 1.05
PRECHARGE_X = 1.68
STACK_X = {"A": 1.68, "B": 2.16, "C": 2.64, "D": 3.12, "CLK": 3.60}

# Contact columns (left edges of the cuts)
OUTPUT_CUT_X = 0.24
INVERTER_SUPPLY_CUT_X = 0.75
DYNAMIC_CUT_X = 1.41
PRECHARGE_SUPPLY_CUT_X = 1.92
STACK_GROUND_CUT_X = 3.84

# Pad rows in the channel between the device rows
LOW_PAD = (1.29, 1.59)
HIGH_PAD = (1.69, 1.99)
PAD = 0.30
CLOCK_RUN = (2.74, 2.87)
ENDCAP = 0.18
ENCLOSURE = 0.07
PIN_Y = (1.30, 1.90)
PIN_WIDTH = 0.25


def draw():
    cell = new_cell(NAME, SITES)
    draw_diffusion(cell)
    draw_gates(cell)
    draw_contacts(cell)
    draw_wiring(cell)
    cell.order_ports(PORTS)
    return cell


def draw_diffusion(cell):
    # Output NMOS and the series stack
    cell.paint("ndiff", OUTPUT_CUT_X - ENCLOSURE, NMOS_BOTTOM,
               INVERTER_SUPPLY_CUT_X + CUT + ENCLOSURE, INVERTER_N_TOP)
    cell.paint("ndiff", DYNAMIC_CUT_X - ENCLOSURE, NMOS_BOTTOM,
               STACK_GROUND_CUT_X + CUT + ENCLOSURE, STACK_TOP)

    # Output PMOS, keeper, precharge
    cell.paint("pdiff", OUTPUT_CUT_X - ENCLOSURE, PMOS_BOTTOM,
               INVERTER_SUPPLY_CUT_X + CUT + ENCLOSURE, INVERTER_P_TOP)
    cell.paint("pdiff", INVERTER_SUPPLY_CUT_X + CUT + ENCLOSURE, PMOS_BOTTOM,
               DYNAMIC_CUT_X + CUT + ENCLOSURE, KEEPER_TOP)

    # Keep the wider precharge diffusion clear of the keeper gate's end
    cell.paint("pdiff", KEEPER_X + KEEPER_LENGTH + ENCLOSURE, PMOS_BOTTOM,
               PRECHARGE_SUPPLY_CUT_X + CUT + ENCLOSURE, PRECHARGE_TOP)


def draw_gates(cell):
    # Output inverter gate through both rows, pad in the high row
    cell.paint("poly", INVERTER_X, NMOS_BOTTOM - ENDCAP, INVERTER_X + GATE, INVERTER_P_TOP + ENDCAP)
    cell.paint("poly", INVERTER_X, HIGH_PAD[0], INVERTER_X + PAD + 0.01, HIGH_PAD[1])

    # Keeper gate down to its pad in the low row
    cell.paint("poly", KEEPER_X, LOW_PAD[0], KEEPER_X + KEEPER_LENGTH, KEEPER_TOP + ENDCAP)
    cell.paint("poly", KEEPER_X + KEEPER_LENGTH - PAD, LOW_PAD[0], KEEPER_X + KEEPER_LENGTH, LOW_PAD[1])

    # Stack gates, each up to its pad in the low row
    for name, x in STACK_X.items():
        top = LOW_PAD[1] if name != "CLK" else CLOCK_RUN[1]
        cell.paint("poly", x, NMOS_BOTTOM - ENDCAP, x + GATE, top)
        cell.paint("poly", x, LOW_PAD[0], x + PAD, LOW_PAD[1])

    # Precharge gate joined to the foot over the stack
    cell.paint("poly", PRECHARGE_X, PMOS_BOTTOM - ENDCAP, PRECHARGE_X + GATE, CLOCK_RUN[1])
    cell.paint("poly", PRECHARGE_X, CLOCK_RUN[0], STACK_X["CLK"] + GATE, CLOCK_RUN[1])


def draw_contacts(cell):
    low_cut = LOW_PAD[0] + ENCLOSURE
    high_cut = HIGH_PAD[0] + ENCLOSURE

    # NMOS row
    cell.cut("ndc", OUTPUT_CUT_X, NMOS_BOTTOM + 0.13)
    cell.cut("ndc", INVERTER_SUPPLY_CUT_X, NMOS_BOTTOM + 0.13)
    cell.cut_column("ndc", DYNAMIC_CUT_X, NMOS_BOTTOM + ENCLOSURE, STACK_TOP - ENCLOSURE)
    cell.cut_column("ndc", STACK_GROUND_CUT_X, NMOS_BOTTOM + ENCLOSURE, STACK_TOP - ENCLOSURE)

    # PMOS row, the supply cuts kept above the channel wiring
    cell.cut_column("pdc", OUTPUT_CUT_X, PMOS_BOTTOM + ENCLOSURE, INVERTER_P_TOP - ENCLOSURE)
    cell.cut_column("pdc", INVERTER_SUPPLY_CUT_X, 2.17, INVERTER_P_TOP - ENCLOSURE)
    cell.cut("pdc", DYNAMIC_CUT_X, PMOS_BOTTOM + ENCLOSURE)
    cell.cut("pdc", PRECHARGE_SUPPLY_CUT_X, PMOS_BOTTOM + ENCLOSURE)

    # Gate pads
    cell.cut("pc", INVERTER_X + ENCLOSURE, high_cut)
    cell.cut("pc", KEEPER_X + KEEPER_LENGTH - PAD + ENCLOSURE, low_cut)
    for x in STACK_X.values():
        cell.cut("pc", x + ENCLOSURE, low_cut)


def draw_wiring(cell):
    low_cut = LOW_PAD[0] + ENCLOSURE
    high_cut = HIGH_PAD[0] + ENCLOSURE
    keeper_cut_x = KEEPER_X + KEEPER_LENGTH - PAD + ENCLOSURE

    # Output column, and its wire to the keeper gate in the low row
    cell.paint("metal1", 0.12, NMOS_BOTTOM + 0.08, OUTPUT_CUT_X + CUT, 3.02)
    cell.paint("metal1", 0.12, low_cut, keeper_cut_x + CUT, low_cut + CUT)
    cell.paint("metal1", keeper_cut_x, low_cut - 0.05, keeper_cut_x + CUT, low_cut + CUT + 0.05)

    # Dynamic node, from the stack to the precharge drain and the inverter pad
    cell.paint("metal1", DYNAMIC_CUT_X, NMOS_BOTTOM + 0.02, DYNAMIC_CUT_X + CUT, 2.34)
    cell.paint("metal1", INVERTER_X + ENCLOSURE, high_cut, DYNAMIC_CUT_X + CUT, high_cut + CUT)
    cell.paint("metal1", INVERTER_X + ENCLOSURE, high_cut - 0.05,
               INVERTER_X + ENCLOSURE + CUT, high_cut + CUT + 0.05)

    # Ground and supply straps
    cell.paint("metal1", INVERTER_SUPPLY_CUT_X, -0.22, INVERTER_SUPPLY_CUT_X + CUT, NMOS_BOTTOM + 0.34)
    cell.paint("metal1", STACK_GROUND_CUT_X, -0.22, STACK_GROUND_CUT_X + CUT, 1.12)
    cell.paint("metal1", INVERTER_SUPPLY_CUT_X - 0.05, 2.17, INVERTER_SUPPLY_CUT_X + CUT + 0.05, 4.00)
    cell.paint("metal1", PRECHARGE_SUPPLY_CUT_X, PMOS_BOTTOM + 0.02, PRECHARGE_SUPPLY_CUT_X + CUT, 4.00)

    # Input pins over their pads
    for name, x in STACK_X.items():
        cell.paint("metal1", x + ENCLOSURE, PIN_Y[0], x + ENCLOSURE + PIN_WIDTH, PIN_Y[1])
        cell.port(name, x + ENCLOSURE, PIN_Y[0], x + ENCLOSURE + PIN_WIDTH, PIN_Y[1], "input")
    cell.port("X", 0.12, NMOS_BOTTOM + 0.08, OUTPUT_CUT_X + CUT, 3.02, "output")


if __name__ == "__main__":
    out = Path(__file__).resolve().parents[2] / "build" / "tcl" / f"{NAME}.tcl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(draw().tcl(f"cells/{NAME}/{NAME}.py"))
    print(f"wrote {out}")
