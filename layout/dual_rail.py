"""Rows shared by the dual-rail NAND2 cells."""

from layout import template
from layout.drawing import CUT

PORTS = ["X", "Y", "A", "A_N", "B", "B_N", "CLK", "VDD", "VSS"]

# Device rows (y), in the kit's well
NMOS_BOTTOM = 0.48
NMOS_TOP = 1.44              # stack and foot width 0.96
PARALLEL_BOTTOM = 0.80       # A_N and B_N, width 0.64
PMOS_BOTTOM = 2.06           # output PMOS fingers, width 1.24
PMOS_TOP = 3.30
NECK_BOTTOM = 3.15           # keeper width 0.15
ENDCAP = 0.18
ENCLOSURE = 0.07
GATE = 0.13
KEEPER_LENGTH = 0.50
POLY_BOTTOM = NMOS_BOTTOM - ENDCAP
POLY_TOP = PMOS_TOP + ENDCAP

# NMOS from the left: X | OUTNX | VSS, then one strip
# dx | A | n1 | B | f | CLK | VSS | CLK | f | B_N | dy | A_N | f | CLK | VSS | OUTNY | Y
# Every x from foot_b on belongs to the Y half, which a wider cell moves right by its shift.
# The x before it belong to the stack, which only three-finger outputs move.
X_INVERTER_N = (0.105, 0.915)
X_INVERTER_N_CUTS = {"X": 0.175, "ground": 0.685}
STACK = (1.125, 5.65)
STACK_CUTS = {"dx": 1.195, "foot_a": 2.015, "ground_a": 2.525, "foot_b": 3.035,
              "dy": 3.545, "foot_c": 4.085, "ground_b": 4.91, "Y": 5.42}
STACK_GATES = {"A": 1.465, "B": 1.775, "CLK1": 2.285, "CLK2": 2.795,
               "B_N": 3.305, "A_N": 3.815, "CLK3": 4.67}
Y_HALF_CUTS = ("foot_b", "dy", "foot_c", "ground_b", "Y")
Y_HALF_GATES = ("B_N", "A_N", "CLK3")

# Steps in the strip keep 0.23 of diffusion beyond the foot gates (Act.c)
PARALLEL_X = (3.155, 4.015)
Y_INVERTER_N_LEFT = 5.03

# Output PMOS at both ends, supply and output alternating from the keeper side.
# Two fingers give VDD | OUTX | X | OUTX | VDD and VDD | OUTY | Y | OUTY | VDD, and each
# finger more takes one pitch from the keepers.
FINGER_PITCH = 0.51
X_GROUP = (0.105, 1.425)     # two fingers
Y_GROUP = (4.33, 5.65)
X_OUTER_CUT = 0.175
Y_OUTER_CUT = 5.42

# Output gates from the cell edge; the first one runs on down to the output NMOS
X_INNER_GATE = 0.445
Y_INNER_GATE = 5.18
KEEPER_GATES = {"X": 1.495, "Y": 3.76}
KEEPER_CUTS = {"X": 1.60, "Y": 3.87}

# A third finger would end over the pads of A and A_N. The stack from dx to the second
# foot gate then moves one Metal2 track right, and B_N and A_N take pads drawn closer to
# their gates, with A_N on the track left of its own and dy rising on its right.
THREE_FINGER_STACK_SHIFT = 0.48
THREE_FINGER_PADS = {"B_N": (3.20, 3.50, 3.27), "A_N": (3.68, 3.98, 3.75)}
THREE_FINGER_A_N_TRACK = 3.84
THREE_FINGER_DY_RISER = 4.17

# Split the strip after the second foot gate wherever the foot up to B_N leaves room for
# the Activ space, and join both parts on Metal1, so that moving the Y half adds no foot diffusion
GATE_TO_CUT = 0.11
ACTIVE_SPACE = 0.21

# Poly bars (y)
CLOCK_BAR = (0.22, 0.35)     # foot gates joined under the row
OUTPUT_BAR = (3.37, 3.50)    # output fingers joined over the row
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
UPPER_RUN = (2.34, 2.50)     # dx and dy where they leave their risers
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


class DualRail:
    """The NMOS row, the output groups, the pins and their wiring, painted into one cell.

    shift moves the Y half right, in whole Metal2 tracks so that its pins stay on them,
    and leaves room in the PMOS row between the halves for the cell's own precharge
    and keepers. fingers sets the fingers of each output PMOS, which grow from the
    cell edges towards the keepers."""

    def __init__(self, cell, output_nmos_width, shift=0.0, fingers=2):
        tracks = shift / template.METAL2_PITCH
        if abs(tracks - round(tracks)) > 1e-9:
            raise ValueError(f"{cell.name}: a shift of {shift} um takes the pins "
                             "off the Metal2 tracks")
        if fingers not in (2, 3):
            raise ValueError(f"{cell.name}: an output PMOS has two or three fingers, "
                             f"not {fingers}")
        left = THREE_FINGER_STACK_SHIFT if fingers == 3 else 0.0
        self.cell = cell
        self.shift = shift
        self.inverter_n_top = NMOS_BOTTOM + output_nmos_width
        self.stack = (STACK[0] + left, STACK[1] + shift)
        self.stack_cuts = {key: x + shift if key in Y_HALF_CUTS else x + left
                           for key, x in STACK_CUTS.items()}
        self.stack_gates = {key: x + shift if key in Y_HALF_GATES else x + left
                            for key, x in STACK_GATES.items()}
        self.parallel_x = tuple(x + shift for x in PARALLEL_X)
        self.y_inverter_n_left = Y_INVERTER_N_LEFT + shift
        self.fingers = fingers

        # Output groups: terminals counted from the cell edge, a supply where the count
        # to the keeper side is even
        grown = (fingers - 2) * FINGER_PITCH
        self.x_group = (X_GROUP[0], X_GROUP[1] + grown)
        self.y_group = (Y_GROUP[0] + shift - grown, Y_GROUP[1] + shift)
        self.output_cuts = {"X": [X_OUTER_CUT + k * FINGER_PITCH for k in range(fingers + 1)],
                            "Y": [Y_OUTER_CUT + shift - k * FINGER_PITCH
                                  for k in range(fingers + 1)]}
        self.output_gates = {"X": [X_INNER_GATE + k * FINGER_PITCH for k in range(fingers)],
                             "Y": [Y_INNER_GATE + shift - k * FINGER_PITCH
                                   for k in range(fingers)]}
        self.edge_supply = fingers % 2 == 0
        self.keeper_gates = {"X": KEEPER_GATES["X"] + grown,
                             "Y": KEEPER_GATES["Y"] + shift - grown}
        self.keeper_cuts = {"X": KEEPER_CUTS["X"] + grown, "Y": KEEPER_CUTS["Y"] + shift - grown}
        pads = dict(INPUT_PADS, **THREE_FINGER_PADS) if fingers == 3 else INPUT_PADS
        self.input_pads = {name: tuple(x + (shift if name.endswith("_N") else left) for x in pad)
                           for name, pad in pads.items()}
        self.clock_pad_x = tuple(x + left for x in CLOCK_PAD_X)
        self.y_node_pad_x = tuple(x + shift for x in Y_NODE_PAD_X)
        self.y_column = tuple(x + shift for x in Y_COLUMN)
        self.dy_riser_x = (THREE_FINGER_DY_RISER if fingers == 3 else DY_RISER) + shift
        tracks = dict(PIN_TRACKS, A_N=THREE_FINGER_A_N_TRACK) if fingers == 3 else PIN_TRACKS
        self.pin_tracks = {name: track + (shift if name.endswith("_N") else left)
                           for name, track in tracks.items()}
        self.y_pin = (Y_PIN[0] + shift, Y_PIN[1], Y_PIN[2] + shift, Y_PIN[3])
        self.low_cut = NMOS_BOTTOM + ENCLOSURE
        self.pad_cut = PAD[0] + ENCLOSURE

        # Foot contact after the second foot gate, where the strip is split
        self.split_cut = self.stack_gates["CLK2"] + GATE + GATE_TO_CUT
        self.split_foot = (self.stack_cuts["foot_b"] - ENCLOSURE
                           - (self.split_cut + CUT + ENCLOSURE) >= ACTIVE_SPACE - 1e-9)

    def paint(self, layer, x1, y1, x2, y2):
        self.cell.paint(layer, x1, y1, x2, y2)

    def terminals(self, side, supply):
        """Cut x of one group's supply or output terminals, from the cell edge inwards."""
        return [x for k, x in enumerate(self.output_cuts[side])
                if ((self.fingers - k) % 2 == 0) == supply]

    def strapped_supplies(self):
        """Supply terminals cut and strapped above the keeper runs, all but a VDD at the Y edge."""
        y_side = self.terminals("Y", True)
        return self.terminals("X", True) + (y_side[1:] if self.edge_supply else y_side)

    def inner_outputs(self, side):
        """Output terminals joined on the keeper run, all but the one at or next to the edge
        that carries the output down into the band."""
        outputs = self.terminals(side, False)
        if side == "X" and self.edge_supply:
            return outputs
        return outputs[1:]

    # Diffusion

    def nmos_diffusion(self):
        # Output NMOS of X, alone at the left
        self.paint("ndiff", X_INVERTER_N[0], NMOS_BOTTOM, X_INVERTER_N[1], self.inverter_n_top)

        # Stack, foot, parallel pair and output NMOS of Y in one strip, or in two where the
        # foot between them would be long
        if self.split_foot:
            self.paint("ndiff", self.stack[0], NMOS_BOTTOM, self.split_cut + CUT + ENCLOSURE,
                       NMOS_TOP)
            self.paint("ndiff", self.stack_cuts["foot_b"] - ENCLOSURE, NMOS_BOTTOM,
                       self.parallel_x[0], NMOS_TOP)
        else:
            self.paint("ndiff", self.stack[0], NMOS_BOTTOM, self.parallel_x[0], NMOS_TOP)
        self.paint("ndiff", self.parallel_x[0], PARALLEL_BOTTOM, self.parallel_x[1], NMOS_TOP)
        self.paint("ndiff", self.parallel_x[1], NMOS_BOTTOM, self.y_inverter_n_left, NMOS_TOP)
        self.paint("ndiff", self.y_inverter_n_left, NMOS_BOTTOM, self.stack[1], self.inverter_n_top)

    def output_group(self, side):
        left, right = self.x_group if side == "X" else self.y_group
        self.paint("pdiff", left, PMOS_BOTTOM, right, PMOS_TOP)

    # Gates

    def output_fingers(self):
        for gates in self.output_gates.values():
            for k, x in enumerate(gates):
                bottom = POLY_BOTTOM if k == 0 else PMOS_BOTTOM - ENDCAP
                self.paint("poly", x, bottom, x + GATE, OUTPUT_BAR[1])
            self.paint("poly", min(gates), OUTPUT_BAR[0], max(gates) + GATE, OUTPUT_BAR[1])

    def nmos_gates(self):
        # Pads of the dynamic nodes
        self.paint("poly", X_NODE_PAD_X[0], X_NODE_PAD[0], X_NODE_PAD_X[1], X_NODE_PAD[1])
        self.paint("poly", self.y_node_pad_x[0], PAD[0], self.y_node_pad_x[1], PAD[1])

        # Stack and parallel gates up to their pads
        for name, (left, right, _) in self.input_pads.items():
            x = self.stack_gates[name]
            bottom = PARALLEL_BOTTOM - ENDCAP if name.endswith("_N") else POLY_BOTTOM
            self.paint("poly", x, bottom, x + GATE, PAD[1])
            self.paint("poly", left, PAD[0], right, PAD[1])

        # Foot gates joined under the row, the first rising to the clock pad
        for name in ("CLK1", "CLK2", "CLK3"):
            x = self.stack_gates[name]
            top = CLOCK_PAD[1] if name == "CLK1" else NMOS_TOP + ENDCAP
            self.paint("poly", x, CLOCK_BAR[0], x + GATE, top)
        self.paint("poly", self.stack_gates["CLK1"], CLOCK_BAR[0],
                   self.stack_gates["CLK3"] + GATE, CLOCK_BAR[1])
        self.paint("poly", self.clock_pad_x[0], CLOCK_PAD[0], self.clock_pad_x[1], CLOCK_PAD[1])

    def keeper_pads(self):
        for x in self.keeper_gates.values():
            self.paint("poly", x, KEEPER_PAD_BOTTOM, x + KEEPER_LENGTH, POLY_TOP)

    # Contacts

    def nmos_contacts(self):
        cell = self.cell
        low_cut = self.low_cut

        # Output NMOS of X
        for x in X_INVERTER_N_CUTS.values():
            cell.cut("ndc", x, low_cut)

        # Strip: the parallel pair's cuts above its step, the rest from the bottom
        cell.cut_column("ndc", self.stack_cuts["dx"], low_cut, low_cut + 0.50)
        cell.cut_column("ndc", self.stack_cuts["foot_a"], low_cut, low_cut + 0.50)
        for key in ("dy", "foot_b"):
            cell.cut("ndc", self.stack_cuts[key], PARALLEL_BOTTOM + ENCLOSURE)
        for key in ("ground_a", "foot_c", "ground_b", "Y"):
            cell.cut("ndc", self.stack_cuts[key], low_cut)
        if self.split_foot:
            cell.cut_column("ndc", self.split_cut, low_cut, low_cut + 0.50)

    def output_contacts(self):
        cell = self.cell

        # Cut supplies and inner outputs where the keeper runs leave room
        for x in self.strapped_supplies():
            cell.cut("pdc", x, TOP_CUT)
        for side in ("X", "Y"):
            for x in self.inner_outputs(side):
                cell.cut("pdc", x, TOP_CUT)
                cell.cut("pdc", x, KEEPER_RUN[1] - CUT)

        # Cut the edge terminals, which reach into the band
        bottom = PMOS_BOTTOM + ENCLOSURE
        if self.edge_supply:
            cell.cut_column("pdc", self.terminals("Y", False)[0], bottom, KEEPER_RUN[1] + 0.08)
            cell.cut_column("pdc", self.output_cuts["Y"][0], VDD4_CUT_BOTTOM, PMOS_TOP - ENCLOSURE)
        else:
            for side in ("X", "Y"):
                cell.cut_column("pdc", self.output_cuts[side][0], bottom, KEEPER_RUN[1])

    def nmos_gate_contacts(self):
        cell = self.cell
        for _, _, x in self.input_pads.values():
            cell.cut("pc", x, self.pad_cut)
        cell.cut("pc", self.clock_pad_x[2], CLOCK_PAD[0] + ENCLOSURE)
        cell.cut("pc", X_NODE_PAD_X[2], X_NODE_PAD[0] + ENCLOSURE)
        cell.cut("pc", self.y_node_pad_x[2], self.pad_cut)

    def keeper_contacts(self):
        for x in self.keeper_cuts.values():
            self.cell.cut("pc", x, KEEPER_RUN[1] - CUT)

    # Wiring

    def ground_straps(self):
        for x in (X_INVERTER_N_CUTS["ground"], self.stack_cuts["ground_a"],
                  self.stack_cuts["ground_b"]):
            self.paint("metal1", x, RAIL_TOP_OF_VSS, x + CUT, STRAP_TOP)

    def output_supply_straps(self):
        # Make them wider than the cut so that they need no endcap below it
        for x in self.strapped_supplies():
            self.paint("metal1", x - 0.05, TOP_CUT, x + CUT + 0.05, RAIL_BOTTOM_OF_VDD)

    def edge_supply_strap(self):
        if self.edge_supply:
            x = self.output_cuts["Y"][0]
            self.paint("metal1", x, VDD4_CUT_BOTTOM - 0.05, x + CUT, RAIL_BOTTOM_OF_VDD)

    def foot_node(self):
        # Join the foot over the middle ground and under dy
        low_cut = self.low_cut
        foot_a, foot_b, foot_c = (self.stack_cuts[key] for key in ("foot_a", "foot_b", "foot_c"))
        self.paint("metal1", foot_a, low_cut - 0.05, foot_a + CUT, FOOT_LINK_HIGH[1])
        self.paint("metal1", foot_a, FOOT_LINK_HIGH[0], foot_b + CUT, FOOT_LINK_HIGH[1])
        self.paint("metal1", foot_b, FOOT_LINK_LOW[0], foot_b + CUT, FOOT_LINK_HIGH[1])
        self.paint("metal1", foot_b, FOOT_LINK_LOW[0], foot_c + CUT, FOOT_LINK_LOW[1])
        self.paint("metal1", foot_c, FOOT_LINK_LOW[0], foot_c + CUT, STRAP_TOP)
        if self.split_foot:
            self.paint("metal1", self.split_cut, low_cut - 0.05, self.split_cut + CUT,
                       FOOT_LINK_HIGH[1])

    def dx_riser(self):
        # Join the pad over OUTNX to the stack drain and rise to the upper run
        x_pad_cut = X_NODE_PAD[0] + ENCLOSURE
        dx = self.stack_cuts["dx"]
        self.paint("metal1", X_NODE_PAD_X[2], x_pad_cut - 0.05, dx + CUT, x_pad_cut + CUT + 0.05)
        self.paint("metal1", dx, self.low_cut - 0.05, dx + CUT, x_pad_cut + CUT)
        self.paint("metal1", DX_RISER, x_pad_cut, DX_RISER + CUT, UPPER_RUN[1])

    def dy_riser(self):
        # Run from the stack drain along the NMOS to the pad beside OUTNY, and rise to the upper run
        y_pad_cut = self.y_node_pad_x[2]
        dy = self.stack_cuts["dy"]
        self.paint("metal1", dy, PARALLEL_BOTTOM + 0.02, dy + CUT, NODE_RUN[1])
        self.paint("metal1", dy, NODE_RUN[0], y_pad_cut + CUT, NODE_RUN[1])
        self.paint("metal1", y_pad_cut, NODE_RUN[0], y_pad_cut + CUT, self.pad_cut + CUT + 0.05)
        self.paint("metal1", self.dy_riser_x, NODE_RUN[0], self.dy_riser_x + CUT, UPPER_RUN[1])

    def outputs(self):
        low_cut = self.low_cut

        # X: output NMOS drain, pin in the band, PMOS drain and keeper gate on the keeper run
        self.paint("metal1", X_COLUMN[0], low_cut - 0.05, X_COLUMN[1], KEEPER_RUN[1])
        self.paint("metal1", X_COLUMN[0], KEEPER_RUN[0], self.keeper_cuts["X"] + CUT + 0.05,
                   KEEPER_RUN[1])
        for x in self.inner_outputs("X"):
            self.inner_drain(x)
        self.paint("metal1", *X_PIN)

        if not self.edge_supply:
            # Y: the same as X, mirrored
            self.paint("metal1", self.y_column[0], low_cut - 0.05, self.y_column[1],
                       KEEPER_RUN[1])
            self.paint("metal1", self.keeper_cuts["Y"] - 0.05, KEEPER_RUN[0], self.y_column[1],
                       KEEPER_RUN[1])
            for x in self.inner_outputs("Y"):
                self.inner_drain(x)
            self.paint("metal1", *self.y_pin)
            return

        # Y: output NMOS drain over the dy pad into the PMOS row, then the pin and the keeper run
        y_drain = self.terminals("Y", False)[0]
        self.paint("metal1", self.y_column[0], low_cut - 0.05, self.y_column[1], Y_CROSSING[1])
        self.paint("metal1", y_drain - 0.025, Y_CROSSING[0], self.y_column[1], Y_CROSSING[1])
        self.paint("metal1", *self.y_pin)
        self.paint("metal1", y_drain - 0.025, Y_CROSSING[0], y_drain + CUT + 0.025,
                   KEEPER_RUN[1] + 0.13)
        self.paint("metal1", self.keeper_cuts["Y"] - 0.05, KEEPER_RUN[0], self.y_pin[2],
                   KEEPER_RUN[1])
        for x in self.inner_outputs("Y"):
            self.inner_drain(x)

    def inner_drain(self, x):
        self.paint("metal1", x - 0.025, KEEPER_RUN[0], x + CUT + 0.025, TOP_CUT + CUT + 0.05)

    def pins(self):
        # Place input and clock pins over their pads
        for name, track in self.pin_tracks.items():
            bottom, top = CLOCK_PIN if name == "CLK" else PIN
            box = (track - PIN_WIDTH / 2, bottom, track + PIN_WIDTH / 2, top)
            self.paint("metal1", *box)
            self.cell.port(name, *box, "input")
        self.cell.port("X", *X_PIN, "output")
        self.cell.port("Y", *self.y_pin, "output")
