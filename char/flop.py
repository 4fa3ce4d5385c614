"""Characterisation of the flip-flops."""

import math
from pathlib import Path

import numpy as np

from char import jobs, measure, spice
from char.cell import DeclarationError
from char.jobs import Waveform, node, ramp_time

PUSH_OUT = 0.1           # a setup or hold holds while CLK to Q grows by at most this share
RESOLUTION = 0.25e-12    # a bracket is resolved once narrower than this
SHARE = 0.1              # and narrower than this share of its limit
SWEEP_LIMIT = 12         # sweeps of one point
SLOTS = 2                # offsets of each limit in a sweep
FIRST_SLOTS = 3          # and in the first sweep of a point
LEAST_SPREAD = 5e-12     # half-width of the first sweep around a predicted limit
SPREAD = 0.3             # and at least this share of the shift that the prediction assumes
TAIL = 1.5e-9            # settling time after the later of the clock and data edges
# Largest time step of a constraint transient, or a share of the slower ramp where that is
# longer. With 10 ps a point of dyn_dff_1 at tt took five sweeps where 50 ps took eight, but
# in 1.5 times the time, because every step near the edges costs every copy's evaluation.
STEP = 50e-12
STEPS_PER_RAMP = 40
LATE = 0.5e-9            # a data edge this far past both ramps passes surely
# Every copy stands in a register that the preceding clock edge loaded: a clock pulse before
# the tested edge clocks in the old output. A setup copy's data has its old level through the
# pulse, from the operating point, as in a register that holds its data, or from an edge
# PULSE_AFTER before the pulse, as in a register whose data changes every cycle, and the
# Liberty takes the larger of the two setups. A hold copy's data takes its old level as the
# pulse falls, PRIOR before the clock edge or any tested data edge starts: the stack nodes
# of the clocked inverters take microseconds to settle after a D edge, and a start from D
# held for ever gave holds of dyn_dff_1 3 to 4.5 ps shorter. A longer PRIOR costs every copy
# its time steps
PRIOR = 1e-9
PRIOR_RAMP = 30e-12      # ramp of every edge before the tested ones, the pulse's too
PULSE_AFTER = 0.8e-9     # the pulse rises this long after a changing setup's data edge ends
HIGH = 0.5e-9            # and stays high this long
EARLY = 0.2e-9           # a data edge this far on the wrong side of both ramps fails surely
RAMP_SHARE = 0.1         # a first sweep spreads by this share of the slews' change at least
DATA_SLOPE = 0.25        # shift of a limit over the change of the data slew, before one is known
CLOCK_SLOPE = 0.2        # and over the change of the clock slew
DOUBT_FACTOR = 1.5       # offsets straddle an estimate by this multiple of its doubt
UNSURE_SHARE = 0.05      # the doubt of an estimate with nothing to check it, over the bracket
TARGET_SHARE = 0.4       # and by this share of the resolved width at least
EDGE_SHARE = 0.01        # and keep off the bracket's ends by this share of it
CURVED = 0.02            # a passing push-out above this share lies near enough to interpolate
VISIBLE = 0.002          # and one above this share shows the way to a lost value
STALL_GROWTH = 4         # growth of the straddle after a sweep that fell on one side
WIDENING = 2             # growth between the offsets of a sweep past the tested ones
ARC_GAP = 1.0e-9         # quiet time after each edge of an arc transient
# Largest time step of an arc transient. Against 10 ps, at nine points of the grid of
# dyn_dff_1 at tt, 50 ps moved delays by at most 0.16%, slews by 0.8% and energies by 2.9%,
# and 200 ps moved a rise energy by 19%.
ARC_STEP = 50e-12
ENDED = 0.1              # an output ends within this share of VDD of its rail
# Hold each leakage state for longer than the domino cells do, because the middle nodes of
# the clocked inverters' stacks lie between two devices that are off and settle slowly:
# after 100 us the supply current of dyn_dff_1 still moved by 0.3% over the last tenth
LEAKAGE_HOLD = 2e-3
LEAKAGE_STEP = 20e-6
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")


def bit_nodes(copy, flop):
    """Data and output nodes of one bit of one copy."""
    return f"{node(flop['next_state'])}_{copy}", f"{node(flop['output'])}_{copy}"


# Constraint transients: a clock pulse, then the tested rising clock edge. Every copy tests
# one kind, data edge and history in each bit, and starts from the output's old level, which
# an initial condition on the slave's storage node sets, with the clock low, and which the
# pulse clocks in again. A setup copy's data moves to the new level before the tested clock
# edge, and a hold copy's data, which holds the level to be stored, moves away after it.

HISTORIES = {"setup": ("held", "changing"), "hold": ("changed",)}
ROLES = [(kind, edge, history) for kind in KINDS for edge in EDGES for history in HISTORIES[kind]]
CHANGING_START = jobs.START                              # a changing setup's data edge
PULSE_START = CHANGING_START + PRIOR_RAMP + PULSE_AFTER    # the pulse's rise
FALL_START = PULSE_START + PRIOR_RAMP + HIGH               # its fall, and a hold copy's data edge


def offset_bounds(data_ramp, clock_ramp):
    """Limits between which every data edge is placed: surely failing and surely passing."""
    return -(clock_ramp / 2 + data_ramp / 2 + EARLY), clock_ramp / 2 + data_ramp / 2 + LATE


def old_levels(kind, edge, vdd):
    """Levels of the data input and of the output before the clock edge."""
    data = 0.0 if edge == "rise" else vdd
    output = 0.0 if output_edge(kind, edge) == "rise" else vdd
    return data, output


def start_level(kind, edge, history, vdd):
    """The data's level at the operating point: its old level where it is held, and the
    opposite where an edge brings it to its old level."""
    data, _ = old_levels(kind, edge, vdd)
    return data if history == "held" else vdd - data


def clock_timing(roles, offsets, data_ramp, clock_ramp):
    """Middle of the clock edge and stop time of a sweep, so that every tested data edge and
    the clock edge start PRIOR after a hold copy's data edge, and the outputs settle before
    the stop."""
    before = [0.0]
    after = [0.0]
    for (kind, _, _), bits in zip(roles, offsets):
        for offset in bits:
            (before if kind == "setup" else after).append(offset)
    middle = (FALL_START + PRIOR_RAMP + PRIOR + data_ramp / 2 + max(max(before), -min(after))
              + clock_ramp / 2)
    stop = middle + max(clock_ramp / 2, max(after) + data_ramp / 2) + TAIL
    return middle, stop


def constraint_circuit(cell, corner, netlist, roles):
    """Deck of one copy for each role, for a session whose sources each sweep sets with
    alter; each copy starts with its outputs at their old levels."""
    vdd = corner["vdd"]
    clock = cell.clocks[0]
    lines = [spice.header(f"{cell.name} setup and hold at {corner['name']}, {len(roles)} copies",
                          corner, netlist), f"vvdd vdd 0 {vdd}",
             f"v{node(clock)} {node(clock)} 0 pwl(0 0 1000 0)"]
    for copy, (kind, edge, history) in enumerate(roles):
        _, output_level = old_levels(kind, edge, vdd)
        start = start_level(kind, edge, history, vdd)
        pins = {clock: node(clock)}
        for flop in cell.flops:
            data, output = bit_nodes(copy, flop)
            lines.append(f"v{data} {data} 0 pwl(0 {start:g} 1000 {start:g})")
            pins[flop["next_state"]] = data
            pins[flop["output"]] = output
            lines.append(f"cload_{output} {output} 0 {jobs.CONSTRAINT_LOAD}")
            lines.append(f".ic v(xdut_{copy}.{flop['slave']})={vdd - output_level:g}")
        lines.append(jobs.instance_lines(cell, f"_{copy}", pin_nodes=pins))
    return "\n".join(lines) + "\n.end\n"


def data_wave(kind, edge, history, centre, data_ramp, vdd):
    """Data of one copy and bit, whose tested edge has its middle at centre."""
    data_level, _ = old_levels(kind, edge, vdd)
    wave = Waveform(start_level(kind, edge, history, vdd))
    if history != "held":
        wave.edge(CHANGING_START if history == "changing" else FALL_START, PRIOR_RAMP,
                  data_level)
    wave.edge(centre - data_ramp / 2, data_ramp, vdd - data_level)
    return wave


def constraint_commands(cell, corner, roles, offsets, data_ramp, clock_ramp, path):
    """Commands of one sweep: offsets holds, for each copy, the offset of each bit."""
    vdd = corner["vdd"]
    middle, stop = clock_timing(roles, offsets, data_ramp, clock_ramp)
    clock = Waveform(0.0)
    clock.edge(PULSE_START, PRIOR_RAMP, vdd)
    clock.edge(FALL_START, PRIOR_RAMP, 0.0)
    clock.edge(middle - clock_ramp / 2, clock_ramp, vdd)
    lines = [f"alter @v{node(cell.clocks[0])}[pwl] = {clock.text()}"]
    vectors = []
    for copy, ((kind, edge, history), bits) in enumerate(zip(roles, offsets)):
        for flop, offset in zip(cell.flops, bits):
            data, output = bit_nodes(copy, flop)
            centre = middle - offset if kind == "setup" else middle + offset
            wave = data_wave(kind, edge, history, centre, data_ramp, vdd)
            lines.append(f"alter @v{data}[pwl] = {wave.text()}")
            vectors.append(f"v({output})")
    step = max(STEP, max(data_ramp, clock_ramp) / STEPS_PER_RAMP)
    return lines + jobs.transient(stop, path, vectors, step)


def test_delay(time, wave, start, middle, end, edge, vdd):
    """CLK to Q of one test, from the middle of the clock edge, or inf where the output does
    not end on its new rail; the output must stand on its old rail when the edge starts."""
    window = (time >= middle) & (time <= end)
    before = np.interp(start, time, wave)
    start_level = 0.0 if edge == "rise" else vdd
    if abs(before - start_level) > ENDED * vdd:
        raise measure.MeasureError(f"the output is at {before:.3g} V when the clock edge "
                                   "starts, so the initial state of its copy did not hold")
    final = np.interp(end, time, wave)
    if abs(final - (vdd - start_level)) > ENDED * vdd:
        return math.inf
    try:
        return measure.crossing(time[window], wave[window], vdd / 2, edge) - middle
    except measure.MeasureError:
        return math.inf


def sweep_delays(cell, data, roles, offsets, data_ramp, clock_ramp, vdd):
    """CLK to Q of every copy and bit of a sweep."""
    middle, stop = clock_timing(roles, offsets, data_ramp, clock_ramp)
    time = data["time"]
    found = []
    for copy, (kind, edge, _) in enumerate(roles):
        found.append([test_delay(time, data[f"v({bit_nodes(copy, flop)[1]})"],
                                 middle - clock_ramp / 2, middle, stop,
                                 output_edge(kind, edge), vdd)
                      for flop in cell.flops])
    return found


def output_edge(kind, edge):
    """The output's edge in the test of a data edge: a setup stores the new level, and a hold
    the old one, so that a hold's output moves against its data."""
    if kind == "setup":
        return edge
    return "fall" if edge == "rise" else "rise"


class Limit:
    """CLK to Q push-out of one bit, kind and edge along the offsets of one point.

    An offset is the distance of the data edge from the clock edge on the passing side, so
    every limit passes at high offsets and fails at low ones, and the limit is the offset."""

    def __init__(self, lowest, highest):
        self.lowest, self.highest = lowest, highest
        self.reference = None
        self.delays = {}
        self.stalls = 0
        self.step = LEAST_SPREAD

    def record(self, offset, delay):
        self.delays[offset] = delay

    def record_sweep(self, offsets, delays):
        """Record the offsets of one sweep, counting sweeps in a row whose offsets all
        passed or all failed."""
        for offset, delay in zip(offsets, delays):
            self.record(offset, delay)
        outcomes = {self.passes(offset) for offset in offsets}
        self.stalls = self.stalls + 1 if len(outcomes) == 1 else 0

    def passes(self, offset):
        return self.delays[offset] <= (1 + PUSH_OUT) * self.reference

    def ends(self):
        """The highest failing offset and the lowest passing offset above it."""
        failing = [offset for offset in self.delays if not self.passes(offset)]
        low = max(failing) if failing else None
        passing = [offset for offset in self.delays
                   if self.passes(offset) and (low is None or offset > low)]
        return low, (min(passing) if passing else None)

    def resolved(self):
        low, high = self.ends()
        return low is not None and high is not None and resolved(low, high)

    def excess(self, offset):
        """Push-out beyond its limit at offset, inf where the output lost its new level."""
        return self.delays[offset] / self.reference - 1 - PUSH_OUT

    def estimate(self):
        """The offset where the push-out crosses its limit inside the bracket, and how far it
        may lie off, or None.

        A parabola through the three finite push-outs nearest the limit gives it, and its
        distance from the line through the bracket's ends tells how far off it may be. Where
        the failing end lost its value, the push-out p of the two passing offsets nearest the
        change is taken to grow as a / (u - u0), as it does on the way to the offset u0 where
        the output no longer switches."""
        low, high = self.ends()
        width = high - low
        if math.isfinite(self.delays[low]):
            line = self.crossing([low, high])
            # Far from the change the push-out is flat and points nowhere, so take only
            # offsets where it has visibly grown
            near = [offset for offset in self.delays if math.isfinite(self.delays[offset])
                    and self.excess(offset) > CURVED - PUSH_OUT]
            near.sort(key=lambda offset: abs(self.excess(offset)))
            parabola = self.crossing(near[:3]) if len(near) >= 3 else None
            if parabola is not None and line is not None:
                return parabola, abs(parabola - line)
            found = parabola if parabola is not None else line
            return None if found is None else (found, UNSURE_SHARE * width)
        passing = sorted(offset for offset in self.delays if offset >= high
                         and math.isfinite(self.delays[offset])
                         and self.delays[offset] > self.reference * (1 + VISIBLE))
        if len(passing) < 2:
            return None
        (first, second), (near_push, far_push) = passing[:2], [
            self.delays[offset] / self.reference - 1 for offset in passing[:2]]
        if near_push <= far_push:
            return None
        # p1 (u1 - u0) = p2 (u2 - u0) gives u0, and then p = PUSH_OUT at u0 + a / PUSH_OUT
        start = (near_push * first - far_push * second) / (near_push - far_push)
        crossing = start + near_push * (first - start) / PUSH_OUT
        return (crossing, UNSURE_SHARE * width) if low < crossing < high else None

    def crossing(self, offsets):
        """Where a polynomial through the push-outs at offsets crosses the limit inside the
        bracket, nearest its middle, or None."""
        low, high = self.ends()
        centre = (low + high) / 2
        shifted = [offset - centre for offset in offsets]
        if len(set(shifted)) < len(shifted):
            return None
        coefficients = np.polyfit(shifted, [self.excess(offset) for offset in offsets],
                                  len(offsets) - 1)
        roots = [root.real + centre for root in np.roots(coefficients)
                 if abs(root.imag) < 1e-30 and low < root.real + centre < high]
        return min(roots, key=lambda root: abs(root - centre)) if roots else None


def target(limit):
    """Width below which a bracket around limit is resolved."""
    return min(RESOLUTION, SHARE * abs(limit))


def resolved(low, high):
    return high - low < target(high)


def first_offsets(limit, prediction):
    """Offsets of the first sweep of a point, across a predicted (offset, half-width) or
    across the whole range."""
    low, high = limit.lowest, limit.highest
    if prediction is None:
        limit.step = (high - low) / FIRST_SLOTS
        return [low + (high - low) * index / FIRST_SLOTS for index in range(FIRST_SLOTS)]
    middle, spread = prediction
    limit.step = spread
    offsets = [middle + spread * (2 * index / (FIRST_SLOTS - 1) - 1)
               for index in range(FIRST_SLOTS)]
    return [min(max(offset, low), high) for offset in offsets]


def next_offsets(limit):
    """Offsets of the next sweep of an unresolved limit.

    The push-out grows smoothly as the data edge nears the clock edge, so inside a bracket the
    offsets straddle the crossing that estimate() gives by its doubt, and split the bracket
    evenly where it gives none."""
    low, high = limit.ends()
    if low is None or high is None:
        # Widen past the tested offsets by steps that grow with each widening sweep
        limit.step *= WIDENING ** SLOTS
        steps = [limit.step / WIDENING ** (SLOTS - 1 - index) for index in range(SLOTS)]
        found = [high - step for step in steps] if low is None else [low + step for step in steps]
    else:
        width = high - low
        found = limit.estimate()
        if found is None:
            return [low + width * (index + 1) / (SLOTS + 1) for index in range(SLOTS)]
        # Straddle the estimate by its doubt, and wider after each sweep whose offsets all
        # fell on one side
        estimate, doubt = found
        margin = max(DOUBT_FACTOR * doubt, TARGET_SHARE * target(high)) * \
            STALL_GROWTH ** limit.stalls
        margin = min(margin, width / (SLOTS + 1))
        found = [estimate - margin, estimate + margin]
        inside = [min(max(offset, low + width * EDGE_SHARE), high - width * EDGE_SHARE)
                  for offset in found]
        return sorted(set(inside))
    found = sorted({min(max(offset, limit.lowest), limit.highest) for offset in found})
    if not found or all(offset in limit.delays for offset in found):
        tested = ", ".join(f"{offset * 1e12:.2f} ps {'passes' if limit.passes(offset) else 'fails'}"
                           for offset in sorted(limit.delays))
        raise measure.MeasureError(f"the search reached the end of the offsets without a "
                                   f"change of outcome ({tested})")
    return found


class ConstraintSweeper:
    """Constraint sweeps of a flip-flop at one corner in one ngspice session, which holds a
    circuit for each order of roles that a sweep has needed."""

    def __init__(self, cell, corner, netlist, folder):
        missing = [flop["output"] for flop in cell.flops if not flop.get("slave")]
        if missing:
            raise DeclarationError(f"{cell.name}: the flop of {', '.join(missing)} declares no "
                                   "slave node, whose level the search must set")
        self.cell, self.corner, self.netlist = cell, corner, netlist
        self.folder = Path(folder)
        self.session = spice.Session(self.folder, "constraints")
        self.session.command(["set wr_singlescale", "set wr_vecnames"])
        self.names = {}
        self.transients = 0
        self.copies = 0

    def sweep(self, roles, offsets, data_ramp, clock_ramp):
        """Delays of every copy and bit; roles gives each copy's (kind, edge), offsets each
        copy's offset for every bit."""
        key = tuple(roles)
        if key not in self.names:
            self.names[key] = f"roles{len(self.names)}"
            self.session.load(constraint_circuit(self.cell, self.corner, self.netlist, roles),
                              self.names[key])
        self.session.select(self.names[key])
        self.transients += 1
        self.copies += len(roles)
        path = f"sweep{self.transients}.txt"
        self.session.command(constraint_commands(self.cell, self.corner, roles, offsets,
                                                 data_ramp, clock_ramp, path))
        data = spice.read_wrdata(self.folder / path)
        return sweep_delays(self.cell, data, roles, offsets, data_ramp, clock_ramp,
                            self.corner["vdd"])

    def close(self, failed=False):
        self.session.close(kill=failed)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close(exception[0] is not None)


def limit_keys(cell, out_edge):
    """A key (bit, kind, edge, history) for every limit that the search brackets whose output
    moves on out_edge."""
    return [(bit, *role) for bit in range(len(cell.flops)) for role in ROLES
            if output_edge(*role[:2]) == out_edge]


def table_keys(cell, out_edge):
    """A key (bit, kind, edge) for every limit that the Liberty carries whose output moves on
    out_edge."""
    return [(bit, kind, edge) for bit in range(len(cell.flops)) for kind in KINDS
            for edge in EDGES if output_edge(kind, edge) == out_edge]


def joined_ends(limits, key):
    """Bracket of the larger of the limits of every history of key, (bit, kind, edge): the
    larger limit lies above the highest failing end and at most at the highest passing end.
    A missing end is None."""
    ends = [limits[(*key, history)].ends() for history in HISTORIES[key[1]]]
    lows = [low for low, _ in ends if low is not None]
    highs = [high for _, high in ends]
    return (max(lows) if lows else None), (None if None in highs else max(highs))


def open_keys(limits, keys):
    """Keys of the limits to sweep again: every unresolved limit of a history whose bracket
    of the larger limit is open, unless its passing end lies below that bracket."""
    found = []
    for key in keys:
        low, high = joined_ends(limits, key)
        if low is not None and high is not None and resolved(low, high):
            continue
        for history in HISTORIES[key[1]]:
            limit = limits[(*key, history)]
            own_high = limit.ends()[1]
            if not limit.resolved() and (own_high is None or low is None or own_high > low):
                found.append((*key, history))
    return found


def plan_copies(limits, offsets, bits):
    """Roles and offsets of the copies of one sweep: for each role with an open limit in any
    bit, one copy for each slot, in which a bit whose limit of that role is not swept repeats
    its passing end and is not recorded."""
    roles, chosen = [], []
    for role in ROLES:
        keys = [(bit, *role) for bit in range(bits)]
        if not any(key in limits for key in keys):
            continue
        slots = max((len(offsets[key]) for key in keys if key in offsets), default=0)
        for slot in range(slots):
            roles.append(role)
            chosen.append([offsets[key][slot] if key in offsets and slot < len(offsets[key])
                           else None for key in keys])
    filled = [[offset if offset is not None else limits[(bit, *role)].ends()[1]
               for bit, offset in enumerate(row)] for role, row in zip(roles, chosen)]
    return roles, filled, chosen


def search_point(cell, out_edge, data_ramp, clock_ramp, sweeper, predictions):
    """Brackets of every limit of one point whose output moves on out_edge, and the sweeps
    taken; predictions maps each key to (offset, half-width) or to None.

    The first sweep adds a setup copy at the surely passing offset, with its data held, whose
    delays are the references of the push-out of every limit. A point ends once the larger
    limit of the histories of each kind and data edge is resolved."""
    lowest, highest = offset_bounds(data_ramp, clock_ramp)
    bits = len(cell.flops)
    limits = {key: Limit(lowest, highest) for key in limit_keys(cell, out_edge)}
    offsets = {key: first_offsets(limit, predictions.get(key)) for key, limit in limits.items()}
    roles, filled, chosen = plan_copies(limits, offsets, bits)
    roles = [("setup", out_edge, "held")] + roles
    filled = [[highest] * bits] + filled
    chosen = [[None] * bits] + chosen
    sweeps = 0
    while True:
        delays = sweeper.sweep(roles, filled, data_ramp, clock_ramp)
        sweeps += 1
        if sweeps == 1:
            for (bit, kind, _, _), limit in limits.items():
                limit.reference = delays[0][bit]
                if not math.isfinite(limit.reference):
                    raise measure.MeasureError(f"bit {bit} {out_edge}: the output did not "
                                               "switch with the data edge far from the clock "
                                               "edge")
                if kind == "setup":
                    limit.record(highest, limit.reference)
        swept = {}
        for role, row, measured in zip(roles, chosen, delays):
            for bit, (offset, delay) in enumerate(zip(row, measured)):
                if offset is not None:
                    entry = swept.setdefault((bit, *role), ([], []))
                    entry[0].append(offset)
                    entry[1].append(delay)
        for key, (offsets_swept, delays_swept) in swept.items():
            limits[key].record_sweep(offsets_swept, delays_swept)
        sweeping = open_keys(limits, table_keys(cell, out_edge))
        if not sweeping or sweeps >= SWEEP_LIMIT:
            break
        offsets = {}
        for key in sweeping:
            try:
                offsets[key] = next_offsets(limits[key])
            except measure.MeasureError as error:
                raise measure.MeasureError(
                    f"bit {key[0]} {key[1]} of a {key[2]} data edge, {key[3]}, at ramps of "
                    f"{data_ramp * 1e12:.1f} ps (data) and {clock_ramp * 1e12:.1f} ps (clock): "
                    f"{error}") from error
        roles, filled, chosen = plan_copies(limits, offsets, bits)
    return limits, sweeps


def predict(values, row, column, axis, kind):
    """A limit at (row, column) from the points searched before it in the same job, and the
    half-width to search around it: at least the shift it assumes and a share of the change
    of the slews since the point it starts from.

    Where no slope is known yet, the shift is a share of the slew's change: a slower data
    edge lengthens a setup and shortens a hold, and a slower clock edge the other way."""
    sign = 1.0 if kind == "setup" else -1.0
    if column > 0 and (row, column - 1) in values:
        last, moved = values[(row, column - 1)], axis[column] - axis[column - 1]
        if row > 0:
            shift = values[(row - 1, column)] - values[(row - 1, column - 1)]
        elif column > 1:
            slope = (last - values[(row, column - 2)]) / (axis[column - 1] - axis[column - 2])
            shift = slope * moved
        else:
            shift = -sign * CLOCK_SLOPE * moved
    elif row > 0 and (row - 1, column) in values:
        last, moved = values[(row - 1, column)], axis[row] - axis[row - 1]
        if row > 1:
            slope = (last - values[(row - 2, column)]) / (axis[row - 1] - axis[row - 2])
            shift = slope * moved
        else:
            shift = sign * DATA_SLOPE * moved
    else:
        return None
    return last + shift, max(LEAST_SPREAD, SPREAD * abs(shift), RAMP_SHARE * moved)


def run_constraints(cell, corner, netlist, header, folder, out_edge):
    """Setup and hold of every data input on the constraint grid whose output moves on
    out_edge: the setup of that data edge and the hold of the other. A setup is the larger of
    those of its histories."""
    axis = [value * 1e-9 for value in header["flop_axis"]]
    thresholds = header["thresholds"]
    keys = limit_keys(cell, out_edge)
    found = {key: {} for key in keys}
    values = {key: {} for key in table_keys(cell, out_edge)}
    brackets = {key: {} for key in table_keys(cell, out_edge)}
    unresolved = []
    with ConstraintSweeper(cell, corner, netlist, folder) as sweeper:
        for row, data_slew in enumerate(axis):
            for column, clock_slew in enumerate(axis):
                data_ramp = ramp_time(data_slew, thresholds, "rise")
                clock_ramp = ramp_time(clock_slew, thresholds, "rise")
                predictions = {key: predict(found[key], row, column, axis, key[1])
                               for key in keys}
                limits, _ = search_point(cell, out_edge, data_ramp, clock_ramp, sweeper,
                                         predictions)
                for key, limit in limits.items():
                    high = limit.ends()[1]
                    if high is not None:
                        found[key][(row, column)] = high
                for key in values:
                    low, high = joined_ends(limits, key)
                    if high is None or low is None:
                        raise measure.MeasureError(f"{cell.name} {corner['name']}: bit {key[0]} "
                                                   f"{key[1]} {key[2]} has no bracket")
                    values[key][(row, column)] = high
                    brackets[key][(row, column)] = (low, high)
                    if not resolved(low, high):
                        pin = cell.flops[key[0]]["next_state"]
                        unresolved.append((pin, key[1], key[2], (row, column), (low, high)))
        transients, copies = sweeper.transients, sweeper.copies
    tables = {}
    for (bit, kind, edge), table_values in values.items():
        pin = cell.flops[bit]["next_state"]
        table = np.array([[table_values[(row, column)] for column in range(len(axis))]
                          for row in range(len(axis))])
        tables.setdefault(pin, {}).setdefault(kind, {})[edge] = table
    return {"tables": tables, "brackets": brackets, "unresolved": unresolved,
            "pins": [flop["next_state"] for flop in cell.flops],
            "transients": transients, "copies": copies}


# Arc transients: the clock rises 2 n + 2 times for n bits. The first edge stores 0 in every
# bit, bit b's output rises at edge 2 b + 1 and falls at edge 2 b + 2, and the last edge
# stores what every bit holds, which gives the clock's own energy. Each data edge lies in
# the low phase before its clock edge.

def arc_timing(slew, load, thresholds, bits):
    ramp = ramp_time(slew, thresholds, "rise")
    high = ramp + ARC_GAP + jobs.SETTLE_PER_FARAD * load
    low = 2 * ramp + 2 * ARC_GAP
    rises = [jobs.START + index * (high + low) for index in range(2 * bits + 2)]
    return ramp, high, low, rises, rises[-1] + high + ramp + 1.5 * ARC_GAP


def arc_waves(cell, slew, load, thresholds, vdd):
    bits = len(cell.flops)
    ramp, high, low, rises, stop = arc_timing(slew, load, thresholds, bits)
    clock = Waveform(0.0)
    for start in rises:
        clock.edge(start, ramp, vdd)
        clock.edge(start + high, ramp, 0.0)
    data = {}
    for bit, flop in enumerate(cell.flops):
        wave = Waveform(0.0)
        for index, level in ((2 * bit + 1, vdd), (2 * bit + 2, 0.0)):
            wave.edge(rises[index] - low + ramp + ARC_GAP, ramp, level)
        data[flop["next_state"]] = wave
    return clock, data, stop


def arc_deck(cell, corner, netlist, points, thresholds):
    vdd = corner["vdd"]
    clock = cell.clocks[0]
    lines = [spice.header(f"{cell.name} clock to output at {corner['name']}", corner, netlist),
             f"vvdd vdd 0 {vdd}", f"v{node(clock)} {node(clock)} 0 pwl(0 0 1000 0)"]
    for pin in cell.inputs:
        lines.append(f"v{node(pin)} {node(pin)} 0 pwl(0 0 1000 0)")
    lines.append(jobs.instance_lines(cell))
    for output in cell.outputs:
        lines.append(f"cload_{node(output)} {node(output)} 0 1e-15")
    vectors = ([f"v({node(pin)})" for pin in cell.pins] + [f"v({node(output)})" for output in
                                                             cell.outputs]
               + [f"i(v{node(pin)})" for pin in cell.pins] + ["i(vvdd)"])
    body = []
    for index, (slew, load) in enumerate(points):
        clock_wave, data, stop = arc_waves(cell, slew, load, thresholds, vdd)
        body.append(f"alter @v{node(clock)}[pwl] = {clock_wave.text()}")
        for pin, wave in data.items():
            body.append(f"alter @v{node(pin)}[pwl] = {wave.text()}")
        for output in cell.outputs:
            body.append(f"alter cload_{node(output)} = {load:.6e}")
        body += jobs.transient(stop, f"point{index}.txt", vectors, ARC_STEP)
    return "\n".join(lines) + "\n" + jobs.control(body)


def window(data, start, stop):
    mask = (data["time"] >= start) & (data["time"] <= stop)
    return {name: values[mask] for name, values in data.items()}


def event_energy(data, start, stop, vdd, leakage):
    """Supply energy over a window, less the leakage over it."""
    energy = measure.integral(data["time"], -vdd * data["i(vvdd)"], start, stop)
    return energy - leakage * (stop - start)


def measure_arc_point(cell, corner, data, slew, load, thresholds):
    """Delays, slews and energies of every output, and the clock's and inputs' own figures."""
    vdd = corner["vdd"]
    clock = cell.clocks[0]
    ramp, high, low, rises, stop = arc_timing(slew, load, thresholds, len(cell.flops))
    time = data["time"]
    leakage = float(-vdd * data["i(vvdd)"][-1])
    idle_rise = event_energy(data, rises[-1], rises[-1] + high, vdd, leakage)
    found = {"outputs": {}, "clock_energy": {"rise": idle_rise}}
    found["clock_energy"]["fall"] = event_energy(data, rises[-1] + high,
                                                 rises[-1] + high + ramp + ARC_GAP, vdd, leakage)
    idle = rises[-1] + high
    current = data[f"i(v{node(clock)})"]
    found["capacitance"] = {clock: {
        "rise": measure.charge_capacitance(time, current, vdd, rises[-1], idle),
        "fall": measure.charge_capacitance(time, current, vdd, idle, idle + ramp + ARC_GAP)}}
    found["input_energy"] = {}
    for bit, flop in enumerate(cell.flops):
        output, pin = flop["output"], flop["next_state"]
        figures = {}
        for edge, index in (("rise", 2 * bit + 1), ("fall", 2 * bit + 2)):
            start, end = rises[index], rises[index] + high
            part = window(data, start - 1e-15, end)
            where = f"{cell.name} {corner['name']} CLK to {output} {edge}"
            try:
                delay = measure.delay(part["time"], part[f"v({node(clock)})"],
                                      part[f"v({node(output)})"], vdd, "rise", edge, thresholds)
                transition = measure.slew(part["time"], part[f"v({node(output)})"], vdd, edge,
                                          thresholds)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{where} at slew {slew * 1e12:.1f} ps, load "
                                           f"{load * 1e15:.1f} fF: {error}") from error
            energy = event_energy(data, start, end, vdd, leakage) - idle_rise
            if edge == "rise":
                energy -= load * vdd * vdd
            figures[edge] = {"delay": delay, "slew": transition, "energy": energy}

            # The data edge before this clock edge, with the clock low
            data_start = start - low + ramp + ARC_GAP
            data_end = start - ARC_GAP / 2
            found["capacitance"].setdefault(pin, {})[edge] = measure.charge_capacitance(
                time, data[f"i(v{node(pin)})"], vdd, data_start, data_end)
            found["input_energy"].setdefault(pin, {})[edge] = event_energy(
                data, data_start, data_end, vdd, leakage)
        found["outputs"][output] = figures
    return found


def run_arcs(cell, corner, netlist, header, folder, capacitance_row):
    """CLK to output tables, and the clock's and inputs' capacitance and energy, which are
    taken at the least load and, for the capacitance, at the slew of capacitance_row."""
    slews, loads = header["delay_axes"]
    cells = [(row, column) for row in range(len(slews)) for column in range(len(loads))]
    points = [(slews[row] * 1e-9, loads[column] * 1e-12) for row, column in cells]
    thresholds = header["thresholds"]
    spice.run(arc_deck(cell, corner, netlist, points, thresholds), folder, "arcs")
    shape = (len(slews), len(loads))
    outputs = {flop["output"]: {edge: {name: np.full(shape, np.nan)
                                       for name in ("delay", "slew", "energy")}
                                for edge in EDGES} for flop in cell.flops}
    clock_energy = {edge: np.full(len(slews), np.nan) for edge in EDGES}
    input_energy = {pin: {edge: np.full(len(slews), np.nan) for edge in EDGES}
                    for pin in cell.inputs}
    capacitance = {}
    for index, (slew, load) in enumerate(points):
        row, column = cells[index]
        data = spice.read_wrdata(Path(folder) / f"point{index}.txt")
        found = measure_arc_point(cell, corner, data, slew, load, thresholds)
        for output, figures in found["outputs"].items():
            for edge, values in figures.items():
                for name, value in values.items():
                    outputs[output][edge][name][row, column] = value
        if column == 0:
            for edge in EDGES:
                clock_energy[edge][row] = found["clock_energy"][edge]
                for pin in cell.inputs:
                    input_energy[pin][edge][row] = found["input_energy"][pin][edge]
            if row == capacitance_row:
                capacitance = found["capacitance"]
    return {"outputs": outputs, "clock_energy": clock_energy, "input_energy": input_energy,
            "capacitance": capacitance, "transients": len(points)}


# Leakage of every declared state: the clock stores the state's output level, the data
# inputs then take their levels with the clock low, and the clock takes its own last

def leakage_waves(cell, state, ramp, vdd):
    clock = Waveform(0.0)
    clock.edge(jobs.START + ramp + ARC_GAP, ramp, vdd)
    clock.edge(jobs.START + 2 * ramp + 2 * ARC_GAP, ramp, 0.0)
    settled = jobs.START + 3 * ramp + 3 * ARC_GAP
    waves = {cell.clocks[0]: clock}
    # A clock that ends high rises before the data take their levels, which it must not store
    data_time = settled
    if state["levels"][cell.clocks[0]]:
        clock.edge(settled, ramp, vdd)
        data_time = settled + ramp + ARC_GAP
    for flop in cell.flops:
        stored = vdd if state["levels"][flop["output"]] else 0.0
        wave = Waveform(stored)
        level = vdd if state["levels"][flop["next_state"]] else 0.0
        if level != stored:
            wave.edge(data_time, ramp, level)
        waves[flop["next_state"]] = wave
    return waves


def run_leakage(cell, corner, netlist, header, folder):
    """Leakage power of every declared state, refusing a state whose outputs are not held."""
    return jobs.run_leakage(cell, corner, netlist, header, folder, leakage_waves,
                            LEAKAGE_HOLD, LEAKAGE_STEP, held=True)
