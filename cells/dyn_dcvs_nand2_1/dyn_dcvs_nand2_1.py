"""Layout of dyn_dcvs_nand2_1."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.drawing import CUT  # noqa: E402
from layout.row import new_cell  # noqa: E402

NAME = "dyn_dcvs_nand2_1"
SITES = 12
PORTS = ["X", "Y", "A", "A_N", "B", "B_N", "CLK", "VDD", "VSS"]

# Device rows (y), in the kit's well
NMOS_BOTTOM = 0.48
NMOS_TOP = 1.44              # stack and foot width 0.96
INVERTER_N_TOP = 0.90        # output NMOS at the foot of the row, width 0.42
PARALLEL_BOTTOM = 0.80       # A_N and B_N, width 0.64
PMOS_BOTTOM = 2.06           # output PMOS fingers, width 1.24
PMOS_TOP = 3.30
PRECHARGE_BOTTOM = 2.80      # precharge width 0.50
NECK_BOTTOM = 3.15           # keeper width 0.15
ENDCAP = 0.18
ENCLOSURE = 0.07
GATE = 0.13
KEEPER_LENGTH = 0.50
POLY_BOTTOM = NMOS_BOTTOM - ENDCAP
POLY_TOP = PMOS_TOP + ENDCAP

# NMOS from the left: X | OUTNX | VSS, then one strip
# dx | A | n1 | B | f | CLK | VSS | CLK | f | B_N | dy | A_N | f | CLK | VSS | OUTNY | Y
X_INVERTER_N = (0.105, 0.915)
X_INVERTER_N_CUTS = {"X": 0.175, "ground": 0.685}
STACK = (1.125, 5.65)
STACK_CUTS = {"dx": 1.195, "foot_a": 2.015, "ground_a": 2.525, "foot_b": 3.035,
              "dy": 3.545, "foot_c": 4.085, "ground_b": 4.91, "Y": 5.42}
STACK_GATES = {"A": 1.465, "B": 1.775, "CLK1": 2.285, "CLK2": 2.795,
               "B_N": 3.305, "A_N": 3.815, "CLK3": 4.67}

# Steps in the strip keep 0.23 of diffusion beyond the foot gates (Act.c)
PARALLEL_X = (3.155, 4.015)
Y_INVERTER_N_LEFT = 5.03

# PMOS from the left: VDD | OUTX | X | OUTX | VDD | KEEPX | dx | PREX | VDD | PREY | dy
# | KEEPY | VDD | OUTY | Y | OUTY | VDD
X_GROUP = (0.105, 1.425)
Y_GROUP = (4.33, 5.65)
PRECHARGE_X = (2.065, 3.69)
PMOS_CUTS = {"VDD0": 0.175, "X": 0.685, "VDD1": 1.195, "dx": 2.135, "VDD2": 2.645,
             "dy": 3.46, "VDD3": 4.40, "Y": 4.91, "VDD4": 5.42}

# Output gates as (inner, outer) fingers; the inner one runs on down to the output NMOS
OUTPUT_GATES = {"X": (0.445, 0.955), "Y": (5.18, 4.67)}
PRECHARGE_GATES = (2.405, 2.915)
KEEPER_GATES = {"X": 1.495, "Y": 3.76}
KEEPER_CUTS = {"X": 1.60, "Y": 3.87}

# Poly bars (y)
CLOCK_BAR = (0.22, 0.35)     # foot gates joined under the row
OUTPUT_BAR = (3.37, 3.50)    # output fingers joined over the row
PRECHARGE_BAR = (2.49, 2.62)
KEEPER_PAD_BOTTOM = 2.66

# Gate pads as (left, right, cut)
PAD = (1.51, 1.81)
INPUT_PADS = {"A": (1.295, 1.595, 1.365), "B": (1.775, 2.075, 1.845),
              "B_N": (3.21, 3.51, 3.28), "A_N": (3.815, 4.47, 4.24)}
CLOCK_PAD = (1.60, 1.90)
CLOCK_PAD_X = (2.26, 2.56, 2.33)
X_NODE_PAD = (0.97, 1.27)    # dx onto the output gates, over OUTNX
X_NODE_PAD_X = (0.445, 0.775, 0.545)
Y_NODE_PAD_X = (4.98, 5.31, 5.05)  # dy onto the output gates, in the band

# Metal1 (y)
RAIL_TOP_OF_VSS = -0.22
RAIL_BOTTOM_OF_VDD = 4.00
STRAP_TOP = 0.76             # ground straps, clear of the foot link
FOOT_LINK_LOW = (0.44, 0.60)  # under dy
FOOT_LINK_HIGH = (0.94, 1.10)  # over the middle ground
NODE_RUN = (1.04, 1.20)      # dy along the NMOS to its pad
UPPER_RUN = (2.34, 2.50)     # dx and dy under the keepers
KEEPER_RUN = (2.68, 2.89)    # X and Y to the keeper gates
TOP_CUT = 3.07               # supply cuts kept above the keeper runs
VDD4_CUT_BOTTOM = 2.47       # clear of the Y crossing
Y_CROSSING = (1.97, 2.18)    # Y from the NMOS drain over the dy pad

# Metal1 (x)
X_COLUMN = (0.155, 0.365)
Y_COLUMN = (5.42, 5.63)
DX_RISER = 0.865
DY_RISER = 3.705

# Pins, each centred on its own Metal2 track
PIN_TRACKS = {"A": 1.44, "B": 1.92, "CLK": 2.40, "B_N": 3.36, "A_N": 4.32}
PIN_WIDTH = 0.30
PIN = (1.53, 1.98)
CLOCK_PIN = (1.62, 2.10)
X_PIN = (0.155, 1.45, 0.63, 1.95)    # over track 0.48, in the band
Y_PIN = (4.65, 1.97, 5.095, 2.89)    # over track 4.80, in the PMOS row


def draw():
    cell = new_cell(NAME, SITES)
    draw_diffusion(cell)
    draw_gates(cell)
    draw_contacts(cell)
    draw_wiring(cell)
    cell.order_ports(PORTS)
    return cell


def draw_diffusion(cell):
    # Output NMOS of X, alone at the left
    cell.paint("ndiff", X_INVERTER_N[0], NMOS_BOTTOM, X_INVERTER_N[1], INVERTER_N_TOP)

    # Stack, foot, parallel pair and output NMOS of Y in one strip
    cell.paint("ndiff", STACK[0], NMOS_BOTTOM, PARALLEL_X[0], NMOS_TOP)
    cell.paint("ndiff", PARALLEL_X[0], PARALLEL_BOTTOM, PARALLEL_X[1], NMOS_TOP)
    cell.paint("ndiff", PARALLEL_X[1], NMOS_BOTTOM, Y_INVERTER_N_LEFT, NMOS_TOP)
    cell.paint("ndiff", Y_INVERTER_N_LEFT, NMOS_BOTTOM, STACK[1], INVERTER_N_TOP)

    # Output PMOS at both ends, precharge between them, keepers as necks
    cell.paint("pdiff", X_GROUP[0], PMOS_BOTTOM, X_GROUP[1], PMOS_TOP)
    cell.paint("pdiff", X_GROUP[1], NECK_BOTTOM, PRECHARGE_X[0], PMOS_TOP)
    cell.paint("pdiff", PRECHARGE_X[0], PRECHARGE_BOTTOM, PRECHARGE_X[1], PMOS_TOP)
    cell.paint("pdiff", PRECHARGE_X[1], NECK_BOTTOM, Y_GROUP[0], PMOS_TOP)
    cell.paint("pdiff", Y_GROUP[0], PMOS_BOTTOM, Y_GROUP[1], PMOS_TOP)


def draw_gates(cell):
    # Output fingers joined over the row
    for inner, outer in OUTPUT_GATES.values():
        cell.paint("poly", inner, POLY_BOTTOM, inner + GATE, OUTPUT_BAR[1])
        cell.paint("poly", outer, PMOS_BOTTOM - ENDCAP, outer + GATE, OUTPUT_BAR[1])
        cell.paint("poly", min(inner, outer), OUTPUT_BAR[0], max(inner, outer) + GATE, OUTPUT_BAR[1])

    # Pads of the dynamic nodes
    cell.paint("poly", X_NODE_PAD_X[0], X_NODE_PAD[0], X_NODE_PAD_X[1], X_NODE_PAD[1])
    cell.paint("poly", Y_NODE_PAD_X[0], PAD[0], Y_NODE_PAD_X[1], PAD[1])

    # Stack and parallel gates up to their pads
    for name, (left, right, _) in INPUT_PADS.items():
        x = STACK_GATES[name]
        bottom = PARALLEL_BOTTOM - ENDCAP if name.endswith("_N") else POLY_BOTTOM
        cell.paint("poly", x, bottom, x + GATE, PAD[1])
        cell.paint("poly", left, PAD[0], right, PAD[1])

    # Foot gates joined under the row, the first rising to the clock pad
    for name in ("CLK1", "CLK2", "CLK3"):
        x = STACK_GATES[name]
        top = CLOCK_PAD[1] if name == "CLK1" else NMOS_TOP + ENDCAP
        cell.paint("poly", x, CLOCK_BAR[0], x + GATE, top)
    cell.paint("poly", STACK_GATES["CLK1"], CLOCK_BAR[0], STACK_GATES["CLK3"] + GATE, CLOCK_BAR[1])
    cell.paint("poly", CLOCK_PAD_X[0], CLOCK_PAD[0], CLOCK_PAD_X[1], CLOCK_PAD[1])

    # Precharge gates, down to the clock pad and joined under their row
    prex, prey = PRECHARGE_GATES
    cell.paint("poly", prex, CLOCK_PAD[0], prex + GATE, POLY_TOP)
    cell.paint("poly", prey, PRECHARGE_BAR[0], prey + GATE, POLY_TOP)
    cell.paint("poly", prex, PRECHARGE_BAR[0], prey + GATE, PRECHARGE_BAR[1])

    # Keeper gates with their pads under the necks
    for x in KEEPER_GATES.values():
        cell.paint("poly", x, KEEPER_PAD_BOTTOM, x + KEEPER_LENGTH, POLY_TOP)


def draw_contacts(cell):
    low_cut = NMOS_BOTTOM + ENCLOSURE
    pad_cut = PAD[0] + ENCLOSURE

    # Output NMOS of X
    for x in X_INVERTER_N_CUTS.values():
        cell.cut("ndc", x, low_cut)

    # Strip: the parallel pair's cuts above its step, the rest from the bottom
    cell.cut_column("ndc", STACK_CUTS["dx"], low_cut, low_cut + 0.50)
    cell.cut_column("ndc", STACK_CUTS["foot_a"], low_cut, low_cut + 0.50)
    for key in ("dy", "foot_b"):
        cell.cut("ndc", STACK_CUTS[key], PARALLEL_BOTTOM + ENCLOSURE)
    for key in ("ground_a", "foot_c", "ground_b", "Y"):
        cell.cut("ndc", STACK_CUTS[key], low_cut)

    # Output PMOS, cut where the keeper runs leave room
    for key in ("VDD0", "VDD1", "VDD3", "X"):
        cell.cut("pdc", PMOS_CUTS[key], TOP_CUT)
    cell.cut("pdc", PMOS_CUTS["X"], KEEPER_RUN[1] - CUT)
    cell.cut_column("pdc", PMOS_CUTS["Y"], PMOS_BOTTOM + ENCLOSURE, KEEPER_RUN[1] + 0.08)
    cell.cut_column("pdc", PMOS_CUTS["VDD4"], VDD4_CUT_BOTTOM, PMOS_TOP - ENCLOSURE)

    # Precharge row
    precharge_cut = (PRECHARGE_BOTTOM + PMOS_TOP - CUT) / 2
    for key in ("dx", "VDD2", "dy"):
        cell.cut("pdc", PMOS_CUTS[key], precharge_cut)

    # Gate pads
    for _, _, x in INPUT_PADS.values():
        cell.cut("pc", x, pad_cut)
    cell.cut("pc", CLOCK_PAD_X[2], CLOCK_PAD[0] + ENCLOSURE)
    cell.cut("pc", X_NODE_PAD_X[2], X_NODE_PAD[0] + ENCLOSURE)
    cell.cut("pc", Y_NODE_PAD_X[2], pad_cut)
    for x in KEEPER_CUTS.values():
        cell.cut("pc", x, KEEPER_RUN[1] - CUT)


def draw_wiring(cell):
    low_cut = NMOS_BOTTOM + ENCLOSURE
    pad_cut = PAD[0] + ENCLOSURE
    precharge_cut = (PRECHARGE_BOTTOM + PMOS_TOP - CUT) / 2

    # Ground straps
    for x in (X_INVERTER_N_CUTS["ground"], STACK_CUTS["ground_a"], STACK_CUTS["ground_b"]):
        cell.paint("metal1", x, RAIL_TOP_OF_VSS, x + CUT, STRAP_TOP)

    # Supply straps, wider than the cut so that they need no endcap below it
    for key in ("VDD0", "VDD1", "VDD3"):
        x = PMOS_CUTS[key]
        cell.paint("metal1", x - 0.05, TOP_CUT, x + CUT + 0.05, RAIL_BOTTOM_OF_VDD)
    x = PMOS_CUTS["VDD2"]
    cell.paint("metal1", x, precharge_cut - 0.05, x + CUT, RAIL_BOTTOM_OF_VDD)
    x = PMOS_CUTS["VDD4"]
    cell.paint("metal1", x, VDD4_CUT_BOTTOM - 0.05, x + CUT, RAIL_BOTTOM_OF_VDD)

    # Foot node: over the middle ground and under dy
    foot_a, foot_b, foot_c = (STACK_CUTS[key] for key in ("foot_a", "foot_b", "foot_c"))
    cell.paint("metal1", foot_a, low_cut - 0.05, foot_a + CUT, FOOT_LINK_HIGH[1])
    cell.paint("metal1", foot_a, FOOT_LINK_HIGH[0], foot_b + CUT, FOOT_LINK_HIGH[1])
    cell.paint("metal1", foot_b, FOOT_LINK_LOW[0], foot_b + CUT, FOOT_LINK_HIGH[1])
    cell.paint("metal1", foot_b, FOOT_LINK_LOW[0], foot_c + CUT, FOOT_LINK_LOW[1])
    cell.paint("metal1", foot_c, FOOT_LINK_LOW[0], foot_c + CUT, STRAP_TOP)

    # dx: pad over OUTNX to the stack drain, then up and along under the keeper
    x_pad_cut = X_NODE_PAD[0] + ENCLOSURE
    dx = STACK_CUTS["dx"]
    cell.paint("metal1", X_NODE_PAD_X[2], x_pad_cut - 0.05, dx + CUT, x_pad_cut + CUT + 0.05)
    cell.paint("metal1", dx, low_cut - 0.05, dx + CUT, x_pad_cut + CUT)
    cell.paint("metal1", DX_RISER, x_pad_cut, DX_RISER + CUT, UPPER_RUN[1])
    cell.paint("metal1", DX_RISER, UPPER_RUN[0], PMOS_CUTS["dx"] + CUT, UPPER_RUN[1])
    cell.paint("metal1", PMOS_CUTS["dx"], UPPER_RUN[0], PMOS_CUTS["dx"] + CUT,
               precharge_cut + CUT + 0.05)

    # dy: stack drain along the NMOS to the pad beside OUTNY, and up to the precharge drain
    y_pad_cut = Y_NODE_PAD_X[2]
    dy = STACK_CUTS["dy"]
    cell.paint("metal1", dy, PARALLEL_BOTTOM + 0.02, dy + CUT, NODE_RUN[1])
    cell.paint("metal1", dy, NODE_RUN[0], y_pad_cut + CUT, NODE_RUN[1])
    cell.paint("metal1", y_pad_cut, NODE_RUN[0], y_pad_cut + CUT, pad_cut + CUT + 0.05)
    cell.paint("metal1", DY_RISER, NODE_RUN[0], DY_RISER + CUT, UPPER_RUN[1])
    cell.paint("metal1", PMOS_CUTS["dy"], UPPER_RUN[0], DY_RISER + CUT, UPPER_RUN[1])
    cell.paint("metal1", PMOS_CUTS["dy"], UPPER_RUN[0], PMOS_CUTS["dy"] + CUT,
               precharge_cut + CUT + 0.05)

    # X: output NMOS drain, pin in the band, PMOS drain and keeper gate on the keeper run
    cell.paint("metal1", X_COLUMN[0], low_cut - 0.05, X_COLUMN[1], KEEPER_RUN[1])
    cell.paint("metal1", X_COLUMN[0], KEEPER_RUN[0], KEEPER_CUTS["X"] + CUT + 0.05, KEEPER_RUN[1])
    x_drain = PMOS_CUTS["X"]
    cell.paint("metal1", x_drain - 0.025, KEEPER_RUN[0], x_drain + CUT + 0.025, TOP_CUT + CUT + 0.05)
    cell.paint("metal1", *X_PIN)

    # Y: output NMOS drain over the dy pad into the PMOS row, then the pin and the keeper run
    y_drain = PMOS_CUTS["Y"]
    cell.paint("metal1", Y_COLUMN[0], low_cut - 0.05, Y_COLUMN[1], Y_CROSSING[1])
    cell.paint("metal1", y_drain - 0.025, Y_CROSSING[0], Y_COLUMN[1], Y_CROSSING[1])
    cell.paint("metal1", *Y_PIN)
    cell.paint("metal1", y_drain - 0.025, Y_CROSSING[0], y_drain + CUT + 0.025, KEEPER_RUN[1] + 0.13)
    cell.paint("metal1", KEEPER_CUTS["Y"] - 0.05, KEEPER_RUN[0], Y_PIN[2], KEEPER_RUN[1])

    # Input and clock pins over their pads
    for name, track in PIN_TRACKS.items():
        bottom, top = CLOCK_PIN if name == "CLK" else PIN
        box = (track - PIN_WIDTH / 2, bottom, track + PIN_WIDTH / 2, top)
        cell.paint("metal1", *box)
        cell.port(name, *box, "input")
    cell.port("X", *X_PIN, "output")
    cell.port("Y", *Y_PIN, "output")


if __name__ == "__main__":
    out = Path(__file__).resolve().parents[2] / "build" / "tcl" / f"{NAME}.tcl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(draw().tcl(f"cells/{NAME}/{NAME}.py"))
    print(f"[layout] wrote {out}")
