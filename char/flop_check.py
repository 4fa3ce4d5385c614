"""Second search of the flip-flops' setup and hold at 174 ps."""

import math
import sys
from pathlib import Path

import numpy as np

from char import flop, jobs, kit, measure, point, spice, tables
from char.cell import DeclarationError
from char.jobs import Waveform, node, ramp_time
from char.window import WindowError, bench_start, signoff_preamble

PUSH_OUT = 0.1          # a limit holds while CLK to Q grows by at most this share
# Every copy stands in a register that the preceding clock edge loaded. Times are from the
# middle of the tested clock edge back to the middle of an earlier edge
CHANGE = 4.1e-9         # D of a copy whose data changes every cycle takes its old level here
PULSE = 3.3e-9          # the preceding clock edge rises here, which clocks the old output in
HIGH = 0.8e-9           # and falls this long after it
PRIOR = 2e-9            # D of a hold copy takes the level to be stored here, after the pulse
TAIL = 1.5e-9           # settling time after the later of the clock and data edges
STEP = 20e-12           # largest time step
START = 0.2e-9          # the earliest D edge starts here
FAR = 0.5e-9            # a data edge this far past both ramps passes surely
REACH = 20e-12          # the first offsets span the Liberty's value by this on either side
COUNT = 6               # offsets of one limit in one transient
RESOLUTION = 0.2e-12    # a bracket narrower than this is resolved
ROUNDS = 10             # transients of one search at most
SHARE = 0.05            # the Liberty must lie within this share of the simulated limit
ABSOLUTE = 2e-12        # or within this
ENDED = 0.1             # an output stands within this share of VDD of its rail
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")
# What D did before the tested edge, in the characteriser's roles: a setup is searched with D
# held at its old level, as in a register that holds its data, and with D changing every
# cycle, and a hold with D taking the level to be stored after the preceding clock edge
HISTORY_TEXT = {"held": "D held", "changing": "D changing every cycle",
                "changed": "D changed after the preceding clock edge"}


class CheckError(RuntimeError):
    pass


def levels(kind, edge, vdd):
    """Levels of D and of the output before the clock edge, and the output's edge."""
    old_data, old_output = flop.old_levels(kind, edge, vdd)
    return old_data, old_output, flop.output_edge(kind, edge)


def timing(data_ramp, clock_ramp, offsets):
    """Middle of the clock edge and stop time of a transient whose copies have the given
    offsets, each (kind, offset)."""
    middle = START + data_ramp / 2 + CHANGE
    after = [offset for kind, offset in offsets if kind == "hold"]
    stop = middle + max(clock_ramp / 2, max(after, default=0.0) + data_ramp / 2) + TAIL
    return middle, stop


def pulse_times(middle, clock_ramp):
    """Start of the preceding pulse's rise and end of its fall."""
    return middle - PULSE - clock_ramp / 2, middle - PULSE + HIGH + clock_ramp / 2


def clock_wave(middle, clock_ramp, vdd):
    """CLK: the preceding pulse, then the tested rising edge."""
    start, end = pulse_times(middle, clock_ramp)
    wave = Waveform(0.0)
    wave.edge(start, clock_ramp, vdd)
    wave.edge(end - clock_ramp, clock_ramp, 0.0)
    wave.edge(middle - clock_ramp / 2, clock_ramp, vdd)
    return wave


def data_wave(kind, edge, history, offset, middle, data_ramp, vdd):
    """D of one copy: at its old level through the preceding clock pulse, from the operating
    point where it is held and from an edge before the pulse where it changes every cycle; a
    hold copy's D comes to its old level after the pulse. It then moves at the tested offset,
    before the clock edge for a setup and after it for a hold."""
    old, _, _ = levels(kind, edge, vdd)
    if history == "held":
        wave = Waveform(old)
    else:
        wave = Waveform(vdd - old)
        back = CHANGE if history == "changing" else PRIOR
        wave.edge(middle - back - data_ramp / 2, data_ramp, old)
    centre = middle - offset if kind == "setup" else middle + offset
    wave.edge(centre - data_ramp / 2, data_ramp, vdd - old)
    return wave


def check_timeline(copies, middle, data_ramp, clock_ramp):
    """Refuse a transient in which a D edge overlaps the preceding clock pulse or a tested
    edge the preceding D edge."""
    pulse_start, pulse_end = pulse_times(middle, clock_ramp)
    if middle - CHANGE + data_ramp / 2 > pulse_start or middle - PRIOR - data_ramp / 2 < pulse_end:
        raise CheckError("a preceding D edge overlaps the preceding clock pulse")
    for kind, _, _, offsets in copies:
        for offset in offsets:
            if kind == "setup" and middle - offset - data_ramp / 2 < pulse_end:
                raise CheckError("a setup offset reaches back to the preceding clock pulse")
            if kind == "hold" and offset - data_ramp / 2 < -PRIOR + data_ramp / 2:
                raise CheckError("a hold offset reaches back to the preceding D edge")


def deck(cell, corner, copies, data_ramp, clock_ramp, preamble):
    """One transient of a copy for each entry of copies, (kind, edge, history, offset of each
    bit)."""
    vdd = corner["vdd"]
    clock = cell.clocks[0]
    middle, stop = timing(data_ramp, clock_ramp, [(kind, offset) for kind, _, _, offsets in copies
                                                  for offset in offsets])
    check_timeline(copies, middle, data_ramp, clock_ramp)
    lines = [preamble, f"vvdd vdd 0 {vdd}",
             jobs.pwl_source(node(clock), clock_wave(middle, clock_ramp, vdd))]
    vectors = []
    for index, (kind, edge, history, offsets) in enumerate(copies):
        _, old_output, _ = levels(kind, edge, vdd)
        pins = {clock: node(clock)}
        for bit, offset in zip(cell.flops, offsets):
            data = f"{node(bit['next_state'])}_{index}"
            output = f"{node(bit['output'])}_{index}"
            pins[bit["next_state"]], pins[bit["output"]] = data, output
            lines.append(jobs.pwl_source(data, data_wave(kind, edge, history, offset, middle,
                                                         data_ramp, vdd)))
            lines.append(f"cload_{output} {output} 0 {jobs.CONSTRAINT_LOAD}")
            # The pulse clocks the same level in again
            lines.append(f".ic v(xdut_{index}.{bit['slave']})={vdd - old_output:g}")
            vectors.append(f"v({output})")
        lines.append(jobs.instance_lines(cell, f"_{index}", pin_nodes=pins))
    body = jobs.transient(stop, "sweep.txt", vectors, STEP)
    return "\n".join(lines) + "\n" + jobs.control(body), middle, stop


def clock_to_output(time, wave, middle, clock_ramp, stop, out_edge, vdd):
    """CLK to Q from the middle of the clock edge, or inf where Q does not end on its new rail.
    Q must stand on its old rail when the clock edge starts."""
    old = 0.0 if out_edge == "rise" else vdd
    if abs(np.interp(middle - clock_ramp / 2, time, wave) - old) > ENDED * vdd:
        raise CheckError("an output left its old level before the clock edge, so the initial "
                         "state did not hold")
    if abs(np.interp(stop, time, wave) - (vdd - old)) > ENDED * vdd:
        return math.inf
    window = time >= middle
    try:
        return measure.crossing(time[window], wave[window], vdd / 2, out_edge) - middle
    except measure.MeasureError:
        return math.inf


class Search:
    """Pass and fail of one limit of one bit along its offsets; a limit passes at high offsets."""

    def __init__(self, guess):
        self.guess = guess
        self.outcomes = {}

    def bracket(self):
        """The highest failing offset and the lowest passing one above it, None where missing."""
        failing = [offset for offset, passes in self.outcomes.items() if not passes]
        low = max(failing) if failing else None
        passing = [offset for offset, passes in self.outcomes.items()
                   if passes and (low is None or offset > low)]
        return low, (min(passing) if passing else None)

    def resolved(self):
        low, high = self.bracket()
        return low is not None and high is not None and high - low < RESOLUTION

    def offsets(self):
        """Offsets of the next transient: around the guess first, then evenly inside the
        bracket, or past the tested offsets by growing steps while one end is missing."""
        if not self.outcomes:
            return [self.guess - REACH + 2 * REACH * index / (COUNT - 1) for index in range(COUNT)]
        low, high = self.bracket()
        if low is not None and high is not None:
            return [low + (high - low) * (index + 1) / (COUNT + 1) for index in range(COUNT)]
        tested = sorted(self.outcomes)
        span = max(tested[-1] - tested[0], REACH)
        if low is None:
            return [tested[0] - span * 2 ** index for index in range(COUNT)]
        return [tested[-1] + span * 2 ** index for index in range(COUNT)]


def search(cell, corner, guesses, data_ramp, clock_ramp, preamble, folder):
    """Limits of every bit and role, the lowest passing offsets, in s, keyed (bit, kind, edge,
    history), and the transients run. guesses maps (bit, kind, edge) to the Liberty's value."""
    vdd = corner["vdd"]
    far = clock_ramp / 2 + data_ramp / 2 + FAR
    bits = range(len(cell.flops))
    searches = {(bit, kind, edge, history): Search(guesses[(bit, kind, edge)])
                for bit in bits for kind, edge, history in flop.ROLES}
    for transient in range(ROUNDS):
        open_roles = [role for role in flop.ROLES
                      if any(not searches[(bit, *role)].resolved() for bit in bits)]
        if not open_roles:
            return {key: found.bracket()[1] for key, found in searches.items()}, transient
        # A reference copy of each output edge, with D held
        copies = [("setup", "rise", "held", [far] * len(bits)),
                  ("setup", "fall", "held", [far] * len(bits))]
        planned = {}
        for role in open_roles:
            rows = [searches[(bit, *role)].offsets() if not searches[(bit, *role)].resolved()
                    else None for bit in bits]
            planned[role] = (len(copies), rows)
            for slot in range(COUNT):
                copies.append((*role, [row[slot] if row else searches[(bit, *role)].bracket()[1]
                                       for bit, row in zip(bits, rows)]))
        text, middle, stop = deck(cell, corner, copies, data_ramp, clock_ramp, preamble)
        run = Path(folder) / f"transient{transient}"
        spice.run(text, run, "check")
        data = spice.read_wrdata(run / "sweep.txt")
        delays = []
        for index, (kind, edge, _, _) in enumerate(copies):
            _, _, out_edge = levels(kind, edge, vdd)
            delays.append([clock_to_output(data["time"], data[f"v({node(flop['output'])}_{index})"],
                                           middle, clock_ramp, stop, out_edge, vdd)
                           for flop in cell.flops])
        references = {"rise": delays[0], "fall": delays[1]}
        for bit in bits:
            for edge in EDGES:
                if not math.isfinite(references[edge][bit]):
                    raise CheckError(f"bit {bit}: the output did not {edge} with D far from the "
                                     "clock edge")
        for role, (first, rows) in planned.items():
            _, _, out_edge = levels(*role[:2], vdd)
            for bit, row in zip(bits, rows):
                if row is None:
                    continue
                limit = (1 + PUSH_OUT) * references[out_edge][bit]
                for slot, offset in enumerate(row):
                    searches[(bit, *role)].outcomes[offset] = delays[first + slot][bit] <= limit
    raise CheckError(f"a limit is not resolved after {ROUNDS} transients")


def allowed(simulated):
    """How far the Liberty may lie from a simulated limit."""
    return max(ABSOLUTE, SHARE * abs(simulated))


def liberty_values(path, cell):
    """Setup and hold of every bit at the stated point, in s, as the datasheets read them."""
    try:
        library = tables.read_library(path)
        where = str(path)
        scales = point.library_scales(library, where)
        liberty_cell = tables.find(library, "cell", cell.name, where)
        found = point.constraints(library, liberty_cell, cell.data, scales, where)
    except tables.LibertyError as error:
        raise CheckError(str(error)) from error
    values = {}
    for bit, flop in enumerate(cell.flops):
        if flop["next_state"] not in found:
            raise CheckError(f"{path}: no setup and hold of {flop['next_state']}")
        for kind in KINDS:
            for edge in EDGES:
                values[(bit, kind, edge)] = found[flop["next_state"]][kind][edge] * 1e-12
    return values


def check(cell, corner, path, thresholds, preamble, folder):
    """Lines of every limit and the count of limits outside the allowed distance."""
    guesses = liberty_values(path, cell)
    data_ramp = ramp_time(point.SLEW, thresholds, "rise")
    clock_ramp = ramp_time(point.SLEW, thresholds, "rise")
    simulated, transients = search(cell, corner, guesses, data_ramp, clock_ramp, preamble,
                                   folder)
    lines, outside = compare(cell, guesses, simulated)
    return lines, outside, transients


def compare(cell, liberty, simulated):
    """A line for every simulated limit, and the count of those from which the Liberty's value
    lies further than allowed; liberty maps (bit, kind, edge) and simulated (bit, kind, edge,
    history) to a limit in s."""
    if {key[:3] for key in simulated} != set(liberty):
        raise CheckError("the simulated limits are not those that the Liberty gives")
    lines, outside = [], 0
    for (bit, kind, edge, history), value in sorted(simulated.items()):
        stated = liberty[(bit, kind, edge)]
        off = stated - value
        far = abs(off) > allowed(value)
        outside += far
        lines.append(f"[flop_check] {cell.flops[bit]['next_state']} {kind} of a {edge} D, "
                     f"{HISTORY_TEXT[history]}: simulated {value * 1e12:.2f} ps, Liberty "
                     f"{stated * 1e12:.2f} ps, off by {off * 1e12:+.2f} ps"
                     + (f", more than the {allowed(value) * 1e12:.2f} ps allowed" if far else ""))
    return lines, outside


def main(argv=None):
    try:
        cell, corner, folder = bench_start(argv, __doc__, "flop_check")
        if not cell.flops:
            raise CheckError(f"{cell.name} is no flip-flop")
        name = corner["name"]
        preamble = signoff_preamble(f"{cell.name} setup and hold at {name}")
        thresholds = kit.read_header()["thresholds"]
        lines, outside, transients = check(cell, corner, kit.committed_liberty(corner),
                                           thresholds, preamble, folder)
    except (CheckError, WindowError, DeclarationError, kit.KitError, spice.SimulationError,
            measure.MeasureError) as error:
        print(f"[flop_check] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    for line in lines:
        print(line, flush=True)
    print(f"[flop_check] {cell.name} at {name}: {len(lines)} limits, {transients} transients",
          flush=True)
    print(f"deviations = {outside}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
