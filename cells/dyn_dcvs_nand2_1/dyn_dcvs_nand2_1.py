"""Layout of dyn_dcvs_nand2_1."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.drawing import CUT  # noqa: E402
from layout.dual_rail import (CLOCK_PAD, DX_RISER, DY_RISER, GATE, NECK_BOTTOM,  # noqa: E402
                              PMOS_TOP, PORTS, POLY_TOP, RAIL_BOTTOM_OF_VDD, UPPER_RUN,
                              X_GROUP, Y_GROUP, DualRail)
from layout.row import new_cell  # noqa: E402

NAME = "dyn_dcvs_nand2_1"
SITES = 12
OUTPUT_NMOS_WIDTH = 0.42

# PMOS from the left: VDD | OUTX | X | OUTX | VDD | KEEPX | dx | PREX | VDD | PREY | dy
# | KEEPY | VDD | OUTY | Y | OUTY | VDD
PRECHARGE_BOTTOM = 2.80      # precharge width 0.50
PRECHARGE_X = (2.065, 3.69)
PRECHARGE_CUTS = {"dx": 2.135, "VDD2": 2.645, "dy": 3.46}
PRECHARGE_GATES = (2.405, 2.915)
PRECHARGE_BAR = (2.49, 2.62)
PRECHARGE_CUT = (PRECHARGE_BOTTOM + PMOS_TOP - CUT) / 2


def draw():
    cell = new_cell(NAME, SITES)
    rail = DualRail(cell, OUTPUT_NMOS_WIDTH)
    draw_diffusion(cell, rail)
    draw_gates(cell, rail)
    draw_contacts(cell, rail)
    draw_wiring(cell, rail)
    cell.order_ports(PORTS)
    return cell


def draw_diffusion(cell, rail):
    rail.nmos_diffusion()

    # Output PMOS at both ends, precharge between them, keepers as necks
    rail.output_group("X")
    cell.paint("pdiff", X_GROUP[1], NECK_BOTTOM, PRECHARGE_X[0], PMOS_TOP)
    cell.paint("pdiff", PRECHARGE_X[0], PRECHARGE_BOTTOM, PRECHARGE_X[1], PMOS_TOP)
    cell.paint("pdiff", PRECHARGE_X[1], NECK_BOTTOM, Y_GROUP[0], PMOS_TOP)
    rail.output_group("Y")


def draw_gates(cell, rail):
    rail.output_fingers()
    rail.nmos_gates()

    # Precharge gates, down to the clock pad and joined under their row
    prex, prey = PRECHARGE_GATES
    cell.paint("poly", prex, CLOCK_PAD[0], prex + GATE, POLY_TOP)
    cell.paint("poly", prey, PRECHARGE_BAR[0], prey + GATE, POLY_TOP)
    cell.paint("poly", prex, PRECHARGE_BAR[0], prey + GATE, PRECHARGE_BAR[1])

    rail.keeper_pads()


def draw_contacts(cell, rail):
    rail.nmos_contacts()
    rail.output_contacts()

    # Precharge row
    for x in PRECHARGE_CUTS.values():
        cell.cut("pdc", x, PRECHARGE_CUT)

    rail.nmos_gate_contacts()
    rail.keeper_contacts()


def draw_wiring(cell, rail):
    rail.ground_straps()
    rail.output_supply_straps()
    x = PRECHARGE_CUTS["VDD2"]
    cell.paint("metal1", x, PRECHARGE_CUT - 0.05, x + CUT, RAIL_BOTTOM_OF_VDD)
    rail.edge_supply_strap()
    rail.foot_node()

    # dx: along under the keeper to the precharge drain
    rail.dx_riser()
    dx = PRECHARGE_CUTS["dx"]
    cell.paint("metal1", DX_RISER, UPPER_RUN[0], dx + CUT, UPPER_RUN[1])
    cell.paint("metal1", dx, UPPER_RUN[0], dx + CUT, PRECHARGE_CUT + CUT + 0.05)

    # dy: along under the keeper to the precharge drain
    rail.dy_riser()
    dy = PRECHARGE_CUTS["dy"]
    cell.paint("metal1", dy, UPPER_RUN[0], DY_RISER + CUT, UPPER_RUN[1])
    cell.paint("metal1", dy, UPPER_RUN[0], dy + CUT, PRECHARGE_CUT + CUT + 0.05)

    rail.outputs()
    rail.pins()


if __name__ == "__main__":
    out = Path(__file__).resolve().parents[2] / "build" / "tcl" / f"{NAME}.tcl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(draw().tcl(f"cells/{NAME}/{NAME}.py"))
    print(f"[layout] wrote {out}")
