"""Rows shared by the flip-flops."""

from layout import template
from layout.drawing import CUT, snap

# Kit rules used below
GATE = 0.13
ENDCAP = 0.18                # poly past Activ
ENCLOSURE = 0.07             # Activ and poly around a cut
GATE_TO_CUT = 0.11
POLY_SPACE = 0.18
DRAIN_EXTENSION = 0.23       # Activ past a gate before its width steps
PAD = 0.30
CUT_TO_ACTIV = 0.14          # from a cut on poly
METAL_ENDCAP = 0.05
MIN_METAL_AREA = 0.09
PIN_WIDTH = 0.30
PIN_MIN = 0.21               # Metal1 under a Via1

# Device rows (y)
NMOS_BOTTOM = 0.48           # channel 0.30 from the substrate tap's pSD
PMOS_TOP = 3.30              # channel 0.33 from the well tap
RAIL_VSS = 0.0               # straps end in the middle of the rails
RAIL_VDD = 3.78

# Clock bars: ckn joins NMOS gates under the row, ckp joins PMOS gates over it.
# Every other gate over a bar ends 0.18 short of it, so its device moves into the band.
CKN_BAR = (0.22, 0.35)
CKP_BAR = (3.37, 3.50)
RAISED_BOTTOM = 0.71
LOWERED_TOP = 3.01

# Master, over both bars
INPUT_N = (RAISED_BOTTOM, 1.13)        # D and ckn, w 0.42
FEEDBACK_N = (RAISED_BOTTOM, 1.01)     # ckp and m2, w 0.30
INPUT_P = (2.59, LOWERED_TOP)          # D and ckp, w 0.42
FEEDBACK_P = (2.59, 2.89)              # ckn and m2, w 0.30, level with the input PMOS
INVERTER_N = (RAISED_BOTTOM, 1.13)     # m1 to m2, w 0.42
INVERTER_P = (2.69, LOWERED_TOP)       # two fingers of w 0.32

# Slave, its clock gates on full poly and its data gates split between the rows
SLAVE_INPUT_N = (NMOS_BOTTOM, 1.32)    # m2 and ckp, w 0.84
SLAVE_FEEDBACK_N = (NMOS_BOTTOM, 0.78)  # ckn and s2, w 0.30
SLAVE_FEEDBACK_P = (2.71, LOWERED_TOP)  # s2 and ckp, w 0.30, under the ckp bar
SLAVE_INPUT_P = (2.18, PMOS_TOP)       # ckn and m2, w 1.12
SLAVE_INVERTER_P = (3.00, PMOS_TOP)    # s1 to s2, w 0.30 in both rows
SLAVE_TAB_BOTTOM = 0.36

# Output inverter, two fingers
OUTPUT_N = (NMOS_BOTTOM, 0.98)         # w 0.50
OUTPUT_P = (2.50, PMOS_TOP)            # w 0.80

# Diffusion cuts (y of their bottom)
MASTER_N_CUT = 0.78
MASTER_P_CUT = 2.78
M2_P_CUT = 2.76
TAB_CUT = 0.49               # under m1
SLAVE_N_CUT = 0.55
SLAVE_P_CUT = 2.78
SLAVE_TAB_CUT = 0.43         # under s1
SLAVE_INVERTER_P_CUT = 3.07
OUTPUT_N_CUT = 0.55
OUTPUT_P_CUTS = (2.57, 2.91)

# Metal1 tracks and gate cuts (y of the cut's bottom; a track is as high as a cut)
M1_LOW = 0.83                # m1 from the master's NMOS, over the tab
CKP_LOW = 1.27               # ckp on the feedback NMOS gate
JOG = (1.68, 1.81)           # ckn poly from the input NMOS gate to the feedback PMOS gate
CKP_HIGH = 2.06              # ckp on the input PMOS gate, joined down to CKP_LOW
M1_HIGH = 2.66               # m1 from the master's PMOS
M1_PAD_LOW = 1.27            # m1 onto the inverter gate
M1_PAD_HIGH = 2.29
M2_TRACK = 1.85              # m2 from the inverter to the master and the slave
LINK = (2.10, 2.23)          # poly joining the inverter's two fingers
S1_LOW = 0.77                # s1 from the slave's NMOS, over the tab
S1_PAD_LOW = 0.92
S2_LOW = 1.26                # s2 onto the slave's m2 NMOS gate
CKN_TRACK = 1.46             # ckn from its riser to the slave
S2_HIGH = 2.19               # s2 back along the slave
S2_PAD = 2.33                # s2 onto the slave's s2 PMOS gate
S1_HIGH = 2.53               # s1 from the slave's PMOS
CKP_DROP_PAD = 1.41          # ckp from the clock pair onto a drop from the ckp bar
CKN_RISE_PAD = 0.73          # ckn from the clock pair onto a riser from the ckn bar
D_PAD = 1.85
D_PIN = (1.80, 2.40)
Q_PIN = (1.20, 2.20)

# Columns of a bit from its clock side: left edges of cuts and gates (x)
MASTER_SUPPLY = 0.07
D_GATE = 0.34
INPUT_CLOCK = 0.65           # ckn under ckp
M1_DRAIN = 0.89
FEEDBACK_CLOCK = 1.16        # ckp under ckn
M2_GATE = 1.47
INVERTER_SUPPLY = 1.78
INVERTER_GATE = 2.12
M2_DRAIN = 2.43
INVERTER_FINGER = 2.70       # PMOS only
CKN_RISER = 2.73             # below the finger, into the band
SLAVE_SUPPLY = 3.11
SLAVE_FIRST = 3.38           # m2 NMOS under s2 PMOS
SLAVE_CKP = 3.69
S1_DRAIN = 3.93
SLAVE_CKN = 4.20
SLAVE_LAST = 4.51            # s2 NMOS under m2 PMOS
SLAVE_INVERTER_SUPPLY = 4.82
SLAVE_INVERTER_GATE = 5.16
S2_DRAIN = 5.47
OUTPUT_NEAR_SUPPLY = 5.98
OUTPUT_NEAR_GATE = 6.25
Q_DRAIN = 6.49
OUTPUT_FAR_GATE = 6.76
OUTPUT_FAR_SUPPLY = 7.00
BIT_WIDTH = 7.23             # to the output's far Activ edge
BAR_START = -0.20            # both bars start in the gap on the clock side

# The D pin sits between the ckp drop and the master's ckp jumper, the Q pin over the
# output's drain. Their windows are 13 Metal2 tracks apart, so one shift places both.
D_WINDOW = (0.19, 0.39)
Q_WINDOW = (D_WINDOW[0] + 6.24, D_WINDOW[1] + 6.24)
D_CUT = (0.18, 0.24)         # pad cut clear of the drop and of the input clock gate

# Gap on the clock side: drop and riser in one column, their pads towards the clock pair
FEED_PAD = BAR_START + GATE - PAD
FEED_CUT = FEED_PAD + ENCLOSURE


class Frame:
    """Local x from a bit's clock side, drawn to the right or mirrored to the left."""

    def __init__(self, cell, origin, mirror=False):
        self.cell = cell
        self.origin = origin
        self.mirror = mirror

    def x(self, local):
        return snap(self.origin - local if self.mirror else self.origin + local)

    def local(self, world):
        return snap(self.origin - world if self.mirror else world - self.origin)

    def span(self, x1, x2):
        """World left and right of the local span from x1 to x2."""
        left, right = self.x(x1), self.x(x2)
        return (right, left) if self.mirror else (left, right)

    def paint(self, layer, x1, y1, x2, y2):
        left, right = self.span(x1, x2)
        self.cell.paint(layer, left, y1, right, y2)

    def cut(self, layer, x, y):
        self.paint(layer, x, y, x + CUT, y + CUT)

    def port(self, name, x1, y1, x2, y2, direction):
        left, right = self.span(x1, x2)
        self.cell.paint("metal1", left, y1, right, y2)
        self.cell.port(name, left, y1, right, y2, direction)


def track_in(low, high):
    """The first Metal2 track centre from low to high, or None."""
    pitch = round(template.METAL2_PITCH * 1000)
    track = snap(-(-round(low * 1000) // pitch) * pitch / 1000)
    return track if track <= high + 1e-9 else None


def gate(frame, x, y1, y2):
    frame.paint("poly", x, y1, x + GATE, y2)


def pad(frame, left, y):
    """A gate pad from left with its cut at height y."""
    frame.paint("poly", left, y - ENCLOSURE, left + PAD, y + CUT + ENCLOSURE)
    frame.cut("pc", left + ENCLOSURE, y)


def strap_down(frame, x, y, sideways=True):
    """Metal over a VSS cut down to the rail, its endcaps to the sides or on top."""
    if sideways:
        frame.paint("metal1", x - METAL_ENDCAP, y, x + CUT + METAL_ENDCAP, y + CUT)
        frame.paint("metal1", x, RAIL_VSS, x + CUT, y + CUT)
    else:
        frame.paint("metal1", x, RAIL_VSS, x + CUT, y + CUT + METAL_ENDCAP)


def strap_up(frame, x, y):
    frame.paint("metal1", x, y - METAL_ENDCAP, x + CUT, RAIL_VDD)


class Bit:
    """One flip-flop, from the gap beside the clock pair to its output inverter.

    The master's input clock gate sits on both bars. A poly jog takes ckn from it over
    the m1 drain to the feedback PMOS, and a Metal1 jumper takes ckp to the feedback
    NMOS. The ckp bar runs on to the slave's ckp gate; ckn leaves its bar on a riser and
    reaches the slave's ckn gate on Metal1. The cell feeds both bars at BAR_START."""

    def __init__(self, cell, origin, mirror, data, output):
        self.frame = Frame(cell, origin, mirror)
        self.data = data
        self.output = output
        self.d_pin = track_in(*sorted(self.frame.span(*D_WINDOW)))
        self.q_pin = track_in(*sorted(self.frame.span(*Q_WINDOW)))
        if self.d_pin is None or self.q_pin is None:
            raise ValueError(f"{cell.name}: a bit at {origin} puts its {data} or {output} pin "
                             "off the Metal2 tracks")

    def draw(self):
        self.diffusion()
        self.gates()
        self.contacts()
        self.wiring()
        self.pins()

    def diffusion(self):
        frame = self.frame
        step = INPUT_CLOCK + GATE + DRAIN_EXTENSION

        # Step the master where the input, feedback and inverter devices meet
        frame.paint("ndiff", MASTER_SUPPLY - ENCLOSURE, INPUT_N[0], step, INPUT_N[1])
        frame.paint("ndiff", INPUT_CLOCK + GATE, FEEDBACK_N[0], INVERTER_GATE, FEEDBACK_N[1])
        frame.paint("ndiff", M2_GATE + GATE + ENCLOSURE, INVERTER_N[0],
                    M2_DRAIN + CUT + ENCLOSURE, INVERTER_N[1])
        frame.paint("pdiff", MASTER_SUPPLY - ENCLOSURE, INPUT_P[0], step, INPUT_P[1])
        frame.paint("pdiff", INPUT_CLOCK + GATE, FEEDBACK_P[0], INVERTER_GATE - ENCLOSURE,
                    FEEDBACK_P[1])
        frame.paint("pdiff", M2_GATE + GATE + ENCLOSURE, INVERTER_P[0], SLAVE_SUPPLY,
                    INVERTER_P[1])

        # Lower a tab under the VSS cut that m1 passes over
        frame.paint("ndiff", INVERTER_SUPPLY - ENCLOSURE, CKN_BAR[1] + ENCLOSURE,
                    INVERTER_SUPPLY + CUT + ENCLOSURE, INVERTER_N[0])

        # Step the slave between its input and feedback devices
        step = SLAVE_CKP + GATE + DRAIN_EXTENSION
        end = S2_DRAIN + CUT + ENCLOSURE
        frame.paint("ndiff", SLAVE_SUPPLY - ENCLOSURE, SLAVE_INPUT_N[0], step, SLAVE_INPUT_N[1])
        frame.paint("ndiff", SLAVE_CKP + GATE, SLAVE_FEEDBACK_N[0], end, SLAVE_FEEDBACK_N[1])
        frame.paint("pdiff", SLAVE_SUPPLY - ENCLOSURE, SLAVE_FEEDBACK_P[0], SLAVE_CKN,
                    SLAVE_FEEDBACK_P[1])
        frame.paint("pdiff", SLAVE_CKP + GATE + ENCLOSURE, SLAVE_INPUT_P[0],
                    SLAVE_INVERTER_GATE + GATE - PAD - ENCLOSURE, SLAVE_INPUT_P[1])
        frame.paint("pdiff", SLAVE_INVERTER_SUPPLY - ENCLOSURE, SLAVE_INVERTER_P[0], end,
                    SLAVE_INVERTER_P[1])
        frame.paint("ndiff", SLAVE_INVERTER_SUPPLY - ENCLOSURE, SLAVE_TAB_BOTTOM,
                    SLAVE_INVERTER_SUPPLY + CUT + ENCLOSURE, SLAVE_FEEDBACK_N[0])

        # Output inverter
        frame.paint("ndiff", OUTPUT_NEAR_SUPPLY - ENCLOSURE, OUTPUT_N[0], BIT_WIDTH, OUTPUT_N[1])
        frame.paint("pdiff", OUTPUT_NEAR_SUPPLY - ENCLOSURE, OUTPUT_P[0], BIT_WIDTH, OUTPUT_P[1])

    def gates(self):
        frame = self.frame
        low = RAISED_BOTTOM - ENDCAP
        high = LOWERED_TOP + ENDCAP

        # Clock bars from the clock side
        frame.paint("poly", BAR_START, CKN_BAR[0], CKN_RISER + GATE, CKN_BAR[1])
        frame.paint("poly", BAR_START, CKP_BAR[0], SLAVE_CKP + GATE, CKP_BAR[1])

        # D, its pad towards the clock side under the pin
        gate(frame, D_GATE, low, high)
        cut = min(max(frame.local(self.d_pin) - CUT / 2, D_CUT[0]), D_CUT[1])
        frame.paint("poly", cut - ENCLOSURE, D_PAD - ENCLOSURE, D_GATE + GATE,
                    D_PAD + CUT + ENCLOSURE)
        frame.cut("pc", cut, D_PAD)

        # Cross the clocks to the feedback gate: ckn by a jog, ckp over a pad
        gate(frame, INPUT_CLOCK, CKN_BAR[0], JOG[1])
        gate(frame, INPUT_CLOCK, CKP_HIGH - ENCLOSURE, CKP_BAR[1])
        pad(frame, INPUT_CLOCK, CKP_HIGH)
        frame.paint("poly", INPUT_CLOCK, JOG[0], FEEDBACK_CLOCK + GATE, JOG[1])
        gate(frame, FEEDBACK_CLOCK, low, CKP_LOW + CUT + ENCLOSURE)
        pad(frame, FEEDBACK_CLOCK + GATE - PAD, CKP_LOW)
        gate(frame, FEEDBACK_CLOCK, JOG[0], FEEDBACK_P[1] + ENDCAP)

        # m2 feedback gate, its pad towards the inverter
        gate(frame, M2_GATE, low, FEEDBACK_P[1] + ENDCAP)
        pad(frame, M2_GATE, M2_TRACK)

        # Join the inverter's fingers across the m2 drain
        gate(frame, INVERTER_GATE, low, high)
        pad(frame, INVERTER_GATE + GATE - PAD, M1_PAD_LOW)
        pad(frame, INVERTER_GATE + GATE - PAD, M1_PAD_HIGH)
        gate(frame, INVERTER_FINGER, LINK[0], high)
        frame.paint("poly", INVERTER_GATE, LINK[0], INVERTER_FINGER + GATE, LINK[1])

        # Raise ckn from its bar towards the slave
        gate(frame, CKN_RISER, CKN_BAR[0], CKN_TRACK + CUT + ENCLOSURE)
        pad(frame, CKN_RISER - 0.02, CKN_TRACK)

        # Slave: m2 and s2 pads on the first gate, ckp on its bar, ckn from the riser
        low = NMOS_BOTTOM - ENDCAP
        top = PMOS_TOP + ENDCAP
        gate(frame, SLAVE_FIRST, low, M2_TRACK + CUT + ENCLOSURE)
        pad(frame, SLAVE_FIRST + GATE - PAD, M2_TRACK)
        gate(frame, SLAVE_FIRST, S2_PAD - ENCLOSURE, SLAVE_FEEDBACK_P[1] + ENDCAP)
        pad(frame, SLAVE_FIRST + GATE - PAD, S2_PAD)
        gate(frame, SLAVE_CKP, low, CKP_BAR[1])
        gate(frame, SLAVE_CKN, low, top)
        pad(frame, SLAVE_CKN + GATE - PAD, CKN_TRACK)
        gate(frame, SLAVE_LAST, low, S2_LOW + CUT + ENCLOSURE)
        pad(frame, SLAVE_LAST, S2_LOW)
        gate(frame, SLAVE_LAST, M2_TRACK - ENCLOSURE, top)
        pad(frame, SLAVE_LAST, M2_TRACK)

        # Take s1 onto the slave inverter and, by a bar under the row, the output fingers
        gate(frame, SLAVE_INVERTER_GATE, CKN_BAR[0], top)
        pad(frame, SLAVE_INVERTER_GATE + GATE - PAD, S1_PAD_LOW)
        pad(frame, SLAVE_INVERTER_GATE + GATE - PAD, S1_HIGH)
        gate(frame, OUTPUT_NEAR_GATE, CKN_BAR[0], top)
        gate(frame, OUTPUT_FAR_GATE, CKN_BAR[0], top)
        frame.paint("poly", SLAVE_INVERTER_GATE, CKN_BAR[0], OUTPUT_FAR_GATE + GATE, CKN_BAR[1])

    def contacts(self):
        frame = self.frame
        for x, y in ((MASTER_SUPPLY, MASTER_N_CUT), (M1_DRAIN, MASTER_N_CUT),
                     (INVERTER_SUPPLY, TAB_CUT), (M2_DRAIN, MASTER_N_CUT),
                     (SLAVE_SUPPLY, SLAVE_N_CUT), (S1_DRAIN, SLAVE_N_CUT),
                     (SLAVE_INVERTER_SUPPLY, SLAVE_TAB_CUT), (S2_DRAIN, SLAVE_N_CUT),
                     (OUTPUT_NEAR_SUPPLY, OUTPUT_N_CUT), (Q_DRAIN, OUTPUT_N_CUT),
                     (OUTPUT_FAR_SUPPLY, OUTPUT_N_CUT)):
            frame.cut("ndc", x, y)
        for x, y in ((MASTER_SUPPLY, MASTER_P_CUT), (M1_DRAIN, M1_HIGH),
                     (INVERTER_SUPPLY, MASTER_P_CUT), (M2_DRAIN, M2_P_CUT),
                     (SLAVE_SUPPLY, SLAVE_P_CUT), (S1_DRAIN, SLAVE_P_CUT),
                     (SLAVE_INVERTER_SUPPLY, SLAVE_INVERTER_P_CUT),
                     (S2_DRAIN, SLAVE_INVERTER_P_CUT)):
            frame.cut("pdc", x, y)
        for x in (OUTPUT_NEAR_SUPPLY, Q_DRAIN, OUTPUT_FAR_SUPPLY):
            for y in OUTPUT_P_CUTS:
                frame.cut("pdc", x, y)

    def wiring(self):
        frame = self.frame
        endcap = METAL_ENDCAP

        # Strap the supplies, with side endcaps on the tabs that m1 and s1 pass over
        for x, y in ((MASTER_SUPPLY, MASTER_N_CUT), (SLAVE_SUPPLY, SLAVE_N_CUT),
                     (OUTPUT_NEAR_SUPPLY, OUTPUT_N_CUT), (OUTPUT_FAR_SUPPLY, OUTPUT_N_CUT)):
            strap_down(frame, x, y, sideways=False)
        for x, y in ((INVERTER_SUPPLY, TAB_CUT), (SLAVE_INVERTER_SUPPLY, SLAVE_TAB_CUT)):
            strap_down(frame, x, y)
        for x, y in ((MASTER_SUPPLY, MASTER_P_CUT), (INVERTER_SUPPLY, MASTER_P_CUT),
                     (SLAVE_SUPPLY, SLAVE_P_CUT), (SLAVE_INVERTER_SUPPLY, SLAVE_INVERTER_P_CUT),
                     (OUTPUT_NEAR_SUPPLY, OUTPUT_P_CUTS[0]), (OUTPUT_FAR_SUPPLY, OUTPUT_P_CUTS[0])):
            strap_up(frame, x, y)

        # Take m1 from both drains onto both pads of the inverter gate
        pad_cut = INVERTER_GATE + GATE - PAD + ENCLOSURE
        frame.paint("metal1", M1_DRAIN - endcap, MASTER_N_CUT, M1_DRAIN + CUT + endcap,
                    M1_LOW + CUT)
        frame.paint("metal1", M1_DRAIN, M1_LOW, pad_cut + CUT, M1_LOW + CUT)
        frame.paint("metal1", pad_cut, M1_LOW, pad_cut + CUT, M1_PAD_LOW + CUT)
        frame.paint("metal1", pad_cut - endcap, M1_PAD_LOW, pad_cut + CUT + endcap,
                    M1_PAD_LOW + CUT)
        descent = FEEDBACK_CLOCK + GATE / 2 - CUT / 2
        frame.paint("metal1", M1_DRAIN - endcap, M1_HIGH, descent + CUT, M1_HIGH + CUT)
        frame.paint("metal1", descent, M1_PAD_HIGH, descent + CUT, M1_HIGH + CUT)
        frame.paint("metal1", descent, M1_PAD_HIGH, pad_cut + CUT + endcap, M1_PAD_HIGH + CUT)

        # Jump ckp from the input PMOS pad down to the feedback NMOS pad
        high = INPUT_CLOCK + ENCLOSURE
        low = FEEDBACK_CLOCK + GATE - PAD + ENCLOSURE
        frame.paint("metal1", high, CKP_LOW, high + CUT, CKP_HIGH + CUT + endcap)
        frame.paint("metal1", high, CKP_LOW, low + CUT + endcap, CKP_LOW + CUT)

        # Join m2's drains, then its gates in both latches on one track
        frame.paint("metal1", M2_DRAIN, MASTER_N_CUT - endcap, M2_DRAIN + CUT,
                    M2_P_CUT + CUT + endcap)
        frame.paint("metal1", M2_GATE + ENCLOSURE - endcap, M2_TRACK,
                    SLAVE_LAST + ENCLOSURE + CUT + endcap, M2_TRACK + CUT)

        # Run ckn from its riser to the slave's ckn gate
        riser_cut = CKN_RISER - 0.02 + ENCLOSURE
        frame.paint("metal1", riser_cut, CKN_TRACK - endcap, riser_cut + CUT,
                    CKN_TRACK + CUT + endcap)
        frame.paint("metal1", riser_cut, CKN_TRACK, SLAVE_CKN + GATE - ENCLOSURE + endcap,
                    CKN_TRACK + CUT)

        # Take s1 from both drains onto both pads of the slave inverter gate
        pad_cut = SLAVE_INVERTER_GATE + GATE - PAD + ENCLOSURE
        frame.paint("metal1", S1_DRAIN, SLAVE_N_CUT - endcap, S1_DRAIN + CUT, S1_LOW + CUT)
        frame.paint("metal1", S1_DRAIN, S1_LOW, pad_cut + CUT + endcap, S1_LOW + CUT)
        frame.paint("metal1", pad_cut - endcap, S1_LOW, pad_cut + CUT + endcap,
                    S1_PAD_LOW + CUT)
        frame.paint("metal1", S1_DRAIN, S1_HIGH, S1_DRAIN + CUT, SLAVE_P_CUT + CUT + endcap)
        frame.paint("metal1", S1_DRAIN, S1_HIGH, pad_cut + CUT + endcap, S1_HIGH + CUT)

        # Join s2's drains, then run low to the m2 NMOS gate and high to the s2 PMOS gate
        frame.paint("metal1", S2_DRAIN, SLAVE_N_CUT - endcap, S2_DRAIN + CUT,
                    SLAVE_INVERTER_P_CUT + CUT + endcap)
        frame.paint("metal1", SLAVE_LAST + ENCLOSURE - endcap, S2_LOW, S2_DRAIN + CUT,
                    S2_LOW + CUT)
        first_cut = SLAVE_FIRST + GATE - PAD + ENCLOSURE
        climb = first_cut + CUT
        frame.paint("metal1", climb, S2_HIGH, S2_DRAIN + CUT, S2_HIGH + CUT)
        frame.paint("metal1", climb, S2_HIGH, climb + CUT, S2_PAD + CUT)
        frame.paint("metal1", first_cut - endcap, S2_PAD, climb + CUT, S2_PAD + CUT)

        # Join Q's drains
        frame.paint("metal1", Q_DRAIN, OUTPUT_N_CUT - endcap, Q_DRAIN + CUT,
                    OUTPUT_P_CUTS[1] + CUT + endcap)

    def pins(self):
        frame = self.frame
        data = frame.local(self.d_pin)
        output = frame.local(self.q_pin)
        frame.port(self.data, data - PIN_WIDTH / 2, D_PIN[0], data + PIN_WIDTH / 2, D_PIN[1],
                   "input")
        frame.port(self.output, output - PIN_WIDTH / 2, Q_PIN[0], output + PIN_WIDTH / 2,
                   Q_PIN[1], "output")


def feed_ckp(frame):
    """Drop from a bit's ckp bar into the gap on its clock side, with its pad."""
    frame.paint("poly", BAR_START, CKP_DROP_PAD - ENCLOSURE, BAR_START + GATE, CKP_BAR[1])
    pad(frame, FEED_PAD, CKP_DROP_PAD)


def feed_ckn(frame):
    """Riser from a bit's ckn bar into the gap on its clock side, with its pad."""
    frame.paint("poly", BAR_START, CKN_BAR[0], BAR_START + GATE, CKN_RISE_PAD + CUT + ENCLOSURE)
    pad(frame, FEED_PAD, CKN_RISE_PAD)


def join_ckp(cell, frame, drain):
    """ckp from the clock pair's drain column onto a bit's drop, at the drop pad's height."""
    cut, _ = frame.span(FEED_CUT, FEED_CUT + CUT)
    if cut < drain:
        cell.paint("metal1", cut - METAL_ENDCAP, CKP_DROP_PAD, drain + CUT, CKP_DROP_PAD + CUT)
    else:
        cell.paint("metal1", drain, CKP_DROP_PAD, cut + CUT + METAL_ENDCAP, CKP_DROP_PAD + CUT)


def join_ckn(cell, frame, clocks):
    """ckn from the clock pair's low ckn track down onto a bit's riser."""
    cut, _ = frame.span(FEED_CUT, FEED_CUT + CUT)
    cell.paint("metal1", cut, CKN_RISE_PAD - METAL_ENDCAP, cut + CUT, clocks.ckn_low + CUT)
    left, right = sorted((cut, clocks.drain_n))
    cell.paint("metal1", left, clocks.ckn_low, right + CUT, clocks.ckn_low + CUT)


class ClockPair:
    """ckn = !CLK and ckp = !ckn, from the Activ edge at left.

    Columns: ckn drain, CLK, supply, ckn gate, ckp drain, and for a ckp inverter of two
    fingers a second ckn gate and supply. The ckn drains meet over the two pads of the
    first ckn gate, which leaves the band between them to the CLK pin and to ckp on its
    way to a bit on the left."""

    def __init__(self, cell, left, ckn_widths, ckp_widths, folded=False):
        self.cell = cell
        self.folded = folded
        self.ckn_n = (NMOS_BOTTOM, snap(NMOS_BOTTOM + ckn_widths[0]))
        self.ckn_p = (snap(PMOS_TOP - ckn_widths[1]), PMOS_TOP)
        self.ckp_n = (NMOS_BOTTOM, snap(NMOS_BOTTOM + ckp_widths[0]))
        self.ckp_p = (snap(PMOS_TOP - ckp_widths[1]), PMOS_TOP)

        # Place the columns, keeping the ckn gate's pads clear of a taller CLK inverter
        taller = self.ckn_n[1] > self.ckp_n[1] or self.ckn_p[0] < self.ckp_p[0]
        pad_gap = 0.20 if taller else GATE_TO_CUT
        self.left = left
        self.drain_n = snap(left + ENCLOSURE)
        self.clk = snap(self.drain_n + CUT + GATE_TO_CUT)
        self.supply = snap(self.clk + GATE + GATE_TO_CUT)
        self.ckn_gate = snap(self.supply + CUT + pad_gap)
        self.drain_p = snap(self.ckn_gate + GATE + POLY_SPACE)
        self.supplies = [self.supply]
        self.ckn_gates = [self.ckn_gate]
        if folded:
            self.ckn_gates.append(snap(self.drain_p + CUT + GATE_TO_CUT))
            self.supplies.append(snap(self.ckn_gates[1] + GATE + GATE_TO_CUT))
            self.right = snap(self.supplies[1] + CUT + ENCLOSURE)
        else:
            self.right = snap(self.drain_p + CUT + ENCLOSURE)

        # Place the ckn pads just inside the band, and the CLK pin between the columns
        # that join them to the drains
        self.ckn_low = snap(self.ckp_n[1] + CUT_TO_ACTIV)
        self.ckn_high = snap(self.ckp_p[0] - CUT_TO_ACTIV - CUT)
        self.n_cut = snap(self.ckn_n[1] - ENCLOSURE - CUT)
        self.p_cut = snap(self.ckn_p[0] + ENCLOSURE)
        if self.n_cut < self.ckn_low:
            self.low_column = (snap(self.n_cut - METAL_ENDCAP), snap(self.ckn_low + CUT))
        else:
            self.low_column = (self.ckn_low, snap(self.n_cut + CUT + METAL_ENDCAP))
        if self.p_cut > self.ckn_high:
            self.high_column = (self.ckn_high, snap(self.p_cut + CUT + METAL_ENDCAP))
        else:
            self.high_column = (snap(self.p_cut - METAL_ENDCAP), snap(self.ckn_high + CUT))
        low = CKP_DROP_PAD + CUT if folded else self.low_column[1]
        self.pin_y = (snap(low + POLY_SPACE), snap(self.high_column[0] - POLY_SPACE))
        if self.pin_y[1] - self.pin_y[0] < PIN_MIN - 1e-9:
            raise ValueError(f"{cell.name}: no room for the CLK pin between the ckn pads")

    def clk_window(self):
        """Range of Metal2 tracks for the CLK pin, its pad clear of the ckn pads."""
        return (snap(max(self.left + 0.09, 0.24)),
                snap(self.ckn_gate + GATE - PAD - POLY_SPACE - PAD / 2))

    def draw(self, clk_track):
        self.diffusion()
        self.gates(clk_track)
        self.contacts()
        self.wiring(clk_track)

    def diffusion(self):
        # Step the row where one inverter's devices are taller than the other's
        for layer, ckn, ckp in (("ndiff", self.ckn_n, self.ckp_n),
                                ("pdiff", self.ckn_p, self.ckp_p)):
            ckn_inside = ckp[0] <= ckn[0] and ckn[1] <= ckp[1]
            ckp_inside = ckn[0] <= ckp[0] and ckp[1] <= ckn[1]
            end = self.ckn_gate if ckn_inside else self.clk + GATE + DRAIN_EXTENSION
            self.cell.paint(layer, self.left, ckn[0], end, ckn[1])
            start = self.clk + GATE + (0.0 if ckp_inside and not ckn_inside else ENCLOSURE)
            self.cell.paint(layer, start, ckp[0], self.right, ckp[1])

    def gates(self, clk_track):
        cell = self.cell
        top = PMOS_TOP + ENDCAP

        # CLK with its pad under the pin
        cell.paint("poly", self.clk, NMOS_BOTTOM - ENDCAP, self.clk + GATE, top)
        middle = snap((self.pin_y[0] + self.pin_y[1]) / 2 - CUT / 2)
        cell.paint("poly", min(clk_track - PAD / 2, self.clk), middle - ENCLOSURE,
                   max(clk_track + PAD / 2, self.clk + GATE), middle + CUT + ENCLOSURE)
        cell.cut("pc", clk_track - CUT / 2, middle)

        # ckn gates on the ckn bar, both pads of the first towards the supply
        for x in self.ckn_gates:
            cell.paint("poly", x, CKN_BAR[0], x + GATE, top)
        left = self.ckn_gate + GATE - PAD
        for y in (self.ckn_low, self.ckn_high):
            cell.paint("poly", left, y - ENCLOSURE, left + PAD, y + CUT + ENCLOSURE)
            cell.cut("pc", left + ENCLOSURE, y)

    def contacts(self):
        cell = self.cell
        cell.cut("ndc", self.drain_n, self.n_cut)
        cell.cut("pdc", self.drain_n, self.p_cut)
        for x in self.supplies:
            cell.cut("ndc", x, NMOS_BOTTOM + ENCLOSURE)
            cell.cut("pdc", x, PMOS_TOP - ENCLOSURE - CUT)
        cell.cut("ndc", self.drain_p, NMOS_BOTTOM + ENCLOSURE)
        cell.cut("pdc", self.drain_p, self.ckp_p[0] + ENCLOSURE)

    def wiring(self, clk_track):
        cell = self.cell
        endcap = METAL_ENDCAP

        # Join the ckn drains over both pads of the ckn gate
        pad_cut = self.ckn_gate + GATE - PAD + ENCLOSURE
        x = self.drain_n
        cell.paint("metal1", x, self.low_column[0], x + CUT, self.low_column[1])
        cell.paint("metal1", x, self.ckn_low, pad_cut + CUT + endcap, self.ckn_low + CUT)
        cell.paint("metal1", x, self.high_column[0], x + CUT, self.high_column[1])
        cell.paint("metal1", x, self.ckn_high, pad_cut + CUT + endcap, self.ckn_high + CUT)

        # Strap the supplies
        for x in self.supplies:
            cell.paint("metal1", x, RAIL_VSS, x + CUT, NMOS_BOTTOM + ENCLOSURE + CUT + endcap)
            cell.paint("metal1", x, PMOS_TOP - ENCLOSURE - CUT - endcap, x + CUT, RAIL_VDD)

        # Join the ckp drains, down past the drop pad's height
        top = max(self.ckp_p[0] + ENCLOSURE + CUT, CKP_DROP_PAD + CUT) + endcap
        cell.paint("metal1", self.drain_p, NMOS_BOTTOM + ENCLOSURE - endcap,
                   self.drain_p + CUT, top)

        # Lay the CLK pin over its pad, wide enough for the Metal1 area rule
        height = self.pin_y[1] - self.pin_y[0]
        half = snap(max(PIN_WIDTH, MIN_METAL_AREA / height + 0.01) / 2)
        box = (clk_track - half, self.pin_y[0], clk_track + half, self.pin_y[1])
        cell.paint("metal1", *box)
        cell.port("CLK", *box, "input")
