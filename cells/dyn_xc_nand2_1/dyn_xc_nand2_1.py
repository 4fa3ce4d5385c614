"""Layout of dyn_xc_nand2_1."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.drawing import CUT  # noqa: E402
from layout.dual_rail import (CLOCK_PAD, DX_RISER, ENCLOSURE, ENDCAP,  # noqa: E402
                              GATE, NECK_BOTTOM, OUTPUT_BAR, PMOS_BOTTOM, PMOS_TOP, PORTS,
                              POLY_TOP, RAIL_BOTTOM_OF_VDD, TOP_CUT, UPPER_RUN, DualRail)
from layout.row import new_cell  # noqa: E402

NAME = "dyn_xc_nand2_1"
SITES = 16
OUTPUT_NMOS_WIDTH = 0.30
OUTPUT_FINGERS = 3
Y_HALF_SHIFT = 1.92          # four Metal2 tracks

# PMOS between the output groups, as columns joined by branches (x)
# top:    VDD1 | KEEPX | dx | PREX | VDD2 | PREY | dy | KEEPY | VDD3
# bottom: VDD1 | CROSSX | dx          VDD2 | CROSSY | dy
DX_COLUMN = (3.055, 3.355)
VDD2_COLUMN = (3.625, 3.925)
DY_COLUMN = (4.675, 4.975)
PRECHARGE_BOTTOM = 2.80      # precharge width 0.50
CROSS_X_NECK = (2.26, 2.41)  # raised so that its gate ends clear of the clock pad
CROSS_Y_NECK = (2.06, 2.21)
PRECHARGE_GATES = (3.425, 4.475)
CROSS_GATES = {"X": 2.685, "Y": 3.995}

# Cross gate pads inside the holes, as (left, bottom); each cut sits 0.07 inside its pad
CROSS_PADS = {"X": (2.685, 2.66), "Y": (3.995, 2.28)}
PAD_SIZE = 0.30

# Metal1: dx along the upper run, dy along a run above it (y)
DY_RUN = (2.73, 2.89)


def draw():
    cell = new_cell(NAME, SITES)
    rail = DualRail(cell, OUTPUT_NMOS_WIDTH, Y_HALF_SHIFT, OUTPUT_FINGERS)
    draw_diffusion(cell, rail)
    draw_gates(cell, rail)
    draw_contacts(cell, rail)
    draw_wiring(cell, rail)
    cell.order_ports(PORTS)
    return cell


def draw_diffusion(cell, rail):
    rail.nmos_diffusion()
    rail.output_group("X")

    # Columns of the dynamic nodes and of VDD, joined by the precharge along the top
    cell.paint("pdiff", DX_COLUMN[0], CROSS_X_NECK[0], DX_COLUMN[1], PMOS_TOP)
    cell.paint("pdiff", VDD2_COLUMN[0], PMOS_BOTTOM, VDD2_COLUMN[1], PMOS_TOP)
    cell.paint("pdiff", DY_COLUMN[0], PMOS_BOTTOM, DY_COLUMN[1], PMOS_TOP)
    cell.paint("pdiff", DX_COLUMN[0], PRECHARGE_BOTTOM, DY_COLUMN[1], PMOS_TOP)

    # Feedback keepers as necks along the top
    cell.paint("pdiff", rail.x_group[1], NECK_BOTTOM, DX_COLUMN[0], PMOS_TOP)
    cell.paint("pdiff", DY_COLUMN[1], NECK_BOTTOM, rail.y_group[0], PMOS_TOP)

    # Cross-coupled keepers as necks along the bottom
    cell.paint("pdiff", rail.x_group[1], CROSS_X_NECK[0], DX_COLUMN[0], CROSS_X_NECK[1])
    cell.paint("pdiff", VDD2_COLUMN[1], CROSS_Y_NECK[0], DY_COLUMN[0], CROSS_Y_NECK[1])

    rail.output_group("Y")


def draw_gates(cell, rail):
    rail.output_fingers()
    rail.nmos_gates()

    # Precharge gates, joined over their row, the first running down to the clock pad
    prex, prey = PRECHARGE_GATES
    cell.paint("poly", prex, CLOCK_PAD[0], prex + GATE, POLY_TOP)
    cell.paint("poly", prey, PRECHARGE_BOTTOM - ENDCAP, prey + GATE, POLY_TOP)
    cell.paint("poly", prex, OUTPUT_BAR[0], prey + GATE, OUTPUT_BAR[1])
    cell.paint("poly", rail.clock_pad_x[1], CLOCK_PAD[0], prex, CLOCK_PAD[1])

    # Cross-coupled gates up into their pads
    cross_bottoms = {"X": CROSS_X_NECK[0] - ENDCAP, "Y": CROSS_Y_NECK[0] - ENDCAP}
    for side, x in CROSS_GATES.items():
        left, bottom = CROSS_PADS[side]
        cell.paint("poly", x, cross_bottoms[side], x + GATE, bottom)
        cell.paint("poly", left, bottom, left + PAD_SIZE, bottom + PAD_SIZE)

    rail.keeper_pads()


def draw_contacts(cell, rail):
    rail.nmos_contacts()
    rail.output_contacts()

    # Cut the precharge supply, and the node columns where their runs meet them.
    # The precharge drains reach their node through the column, so that the dy run can pass
    # over the dx column.
    cell.cut("pdc", VDD2_COLUMN[0] + ENCLOSURE, TOP_CUT)
    cell.cut("pdc", DX_COLUMN[0] + ENCLOSURE, UPPER_RUN[0])
    cell.cut("pdc", DY_COLUMN[0] + ENCLOSURE, UPPER_RUN[0])
    cell.cut("pdc", DY_COLUMN[0] + ENCLOSURE, DY_RUN[0])

    rail.nmos_gate_contacts()
    for left, bottom in CROSS_PADS.values():
        cell.cut("pc", left + ENCLOSURE, bottom + ENCLOSURE)
    rail.keeper_contacts()


def draw_wiring(cell, rail):
    rail.ground_straps()
    rail.output_supply_straps()
    x = VDD2_COLUMN[0] + ENCLOSURE
    cell.paint("metal1", x - 0.05, TOP_CUT, x + CUT + 0.05, RAIL_BOTTOM_OF_VDD)
    rail.foot_node()

    # dx: along the upper run over its column to the gate of CROSSY
    rail.dx_riser()
    cross_y_cut_x = CROSS_PADS["Y"][0] + ENCLOSURE
    cross_y_cut_y = CROSS_PADS["Y"][1] + ENCLOSURE
    cell.paint("metal1", DX_RISER, UPPER_RUN[0], cross_y_cut_x + CUT + 0.05, UPPER_RUN[1])
    cell.paint("metal1", cross_y_cut_x - 0.05, UPPER_RUN[0], cross_y_cut_x + CUT + 0.05,
               cross_y_cut_y + CUT)

    # dy: up its column, then along over the dx column to the gate of CROSSX
    rail.dy_riser()
    dy = DY_COLUMN[0] + ENCLOSURE
    cross_x_cut_x = CROSS_PADS["X"][0] + ENCLOSURE
    cell.paint("metal1", dy - 0.05, UPPER_RUN[0], rail.dy_riser_x + CUT, UPPER_RUN[1])
    cell.paint("metal1", dy, UPPER_RUN[0], dy + CUT, DY_RUN[1])
    cell.paint("metal1", cross_x_cut_x - 0.05, DY_RUN[0], dy + CUT + 0.05, DY_RUN[1])

    rail.outputs()
    rail.pins()


if __name__ == "__main__":
    out = Path(__file__).resolve().parents[2] / "build" / "tcl" / f"{NAME}.tcl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(draw().tcl(f"cells/{NAME}/{NAME}.py"))
    print(f"[layout] wrote {out}")
