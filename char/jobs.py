"""Decks and measurements of the characteriser's jobs."""

from pathlib import Path

import numpy as np

from char import measure, spice

STEP = 10e-12                # largest time step of every transient
START = 0.2e-9               # first edge of a run
SETTLE = 1.0e-9              # settling time after an edge
SETTLE_PER_FARAD = 2.5e4     # and 25 ns more for each pF of load
HOLD = 100e-6                # how long a leakage state is held, for floating nodes to settle
HOLD_STEP = 1e-6             # largest time step while it is held
CONSTRAINT_LOAD = 1e-15      # the least load of the axis, which shows the largest glitch
# Evaluate time after the later edge of a constraint run. No window limit of pin A of
# dyn_and4_1 or A_N of dyn_xc_nand2_1 at tt moved by more than 0.05 ps from 2.5 ns to 1 ns.
CONSTRAINT_TAIL = 1.0e-9
# Report a constraint this far past the passing end of its bracket, because a deck with
# other offsets in it can find the boundary elsewhere. With a slow clock the glitch peak of
# dyn_dcvs_nand2_1 grows by only about 5 mV a ps, and the same offset read about 1.3 mV
# apart in different decks, which moved the boundary by 0.3 to 0.4 ps. Keep the guard
# within a tenth of the limit, so that the limit cut 30% short still lies past the
# boundary: a setup of dyn_and4_1 near -2.5 ps, reported 0.75 ps out, was not disturbed.
CONSTRAINT_GUARD = 0.75e-12
GUARD_SHARE = 0.1
GLITCH_SHARE = 0.1           # a setup holds while the output stays below this share of VDD
EVALUATED_SHARE = 0.9        # a hold holds once the output ends above this share of VDD


def node(port):
    return port.lower()


def ramp_time(slew, thresholds, edge):
    """Full swing of a straight ramp whose transition between the slew thresholds is slew."""
    share = (thresholds[f"slew_upper_{edge}"] - thresholds[f"slew_lower_{edge}"]) / 100
    return slew / share


def pwl(points):
    values = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
    return f"[ {values} 1000 {points[-1][1]:.6g} ]"


class Waveform:
    """Piecewise-linear levels of one source, built edge by edge."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def edge(self, start, duration, level):
        if start < self.points[-1][0]:
            raise ValueError("edges of one source must come in order")
        self.points.append((start, self.points[-1][1]))
        self.points.append((start + duration, level))

    def text(self):
        return pwl(self.points)

    def initial(self):
        return self.points[0][1]


def instance_lines(cell, suffix="", supply="vdd", pin_nodes=None):
    pin_nodes = pin_nodes or {}
    nodes = []
    for port in cell.ports:
        if port == "VDD":
            nodes.append(supply)
        elif port == "VSS":
            nodes.append("0")
        else:
            nodes.append(pin_nodes.get(port, node(port) + suffix))
    return f"xdut{suffix} {' '.join(nodes)} {cell.name}"


def transient(stop, files, vectors, step=None):
    step = step or STEP
    return [f"tran {step / 5:.4e} {stop:.6e} 0 {step:.4e}",
            f"wrdata {files} {' '.join(vectors)}", "destroy all"]


def control(lines):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", *lines,
                      "quit", ".endc", ".end"]) + "\n"


# Delay, slew, energy and pin capacitance of one arc over the grid

def delay_plan(cell, arc, slew, load, vdd, thresholds, fastest):
    """Source waveforms of one grid point, with the measured edge and the stop time."""
    pin, clock = arc["pin"], cell.clocks[0]
    settle = SETTLE + SETTLE_PER_FARAD * load
    fast = ramp_time(fastest, thresholds, "rise")
    waves = {name: Waveform(vdd if arc["state"].get(name) else 0.0) for name in cell.pins}
    waves[pin] = Waveform(0.0 if arc["in_edge"] == "rise" else vdd)
    edge_time = START
    if pin == clock and arc["in_edge"] == "fall":
        waves[clock] = Waveform(0.0)
        waves[clock].edge(START, fast, vdd)
        edge_time = START + fast + settle
    elif pin != clock:
        waves[clock] = Waveform(0.0)
        waves[clock].edge(START, fast, vdd)
        edge_time = START + fast + SETTLE
    duration = ramp_time(slew, thresholds, arc["in_edge"])
    waves[pin].edge(edge_time, duration, vdd if arc["in_edge"] == "rise" else 0.0)
    return waves, edge_time, edge_time + duration + settle


def delay_deck(cell, corner, arc, netlist, points):
    vdd = corner["vdd"]
    pin, output = arc["pin"], arc["output"]
    first = points[0]
    lines = [spice.header(f"{cell.name} {pin} to {output} {arc['out_edge']} at {corner['name']}",
                          corner, netlist)]
    lines.append(f"vvdd vdd 0 {vdd}")
    for name, wave in first["waves"].items():
        level = wave.initial()
        lines.append(f"v{node(name)} {node(name)} 0 pwl(0 {level:.6g} 1000 {level:.6g})")
    lines.append(instance_lines(cell))
    lines.append(f"cload {node(output)} 0 {first['load']:.6e}")
    vectors = [f"v({node(pin)})", f"v({node(output)})", f"i(v{node(pin)})", "i(vvdd)"]
    body = []
    for index, point in enumerate(points):
        for name, wave in point["waves"].items():
            body.append(f"alter @v{node(name)}[pwl] = {wave.text()}")
        body.append(f"alter cload = {point['load']:.6e}")
        body += transient(point["stop"], f"point{index}.txt", vectors)
    return "\n".join(lines) + "\n" + control(body)


def grid_points(cell, corner, arc, header, cells):
    """Source waveforms, measured edge and stop time of each (row, column) of cells."""
    slews, loads = header["delay_axes"]
    points = []
    for row, column in cells:
        waves, edge, stop = delay_plan(cell, arc, slews[row] * 1e-9, loads[column] * 1e-12,
                                       corner["vdd"], header["thresholds"], slews[0] * 1e-9)
        points.append({"slew": slews[row], "load": loads[column] * 1e-12, "waves": waves,
                       "edge": edge, "stop": stop, "cell": (row, column), "arc": arc})
    return points


def measure_point(cell, corner, point, header, path):
    """Delay, slew, energy and input capacitance of one grid point from its waveform file."""
    vdd = corner["vdd"]
    thresholds = header["thresholds"]
    arc = point["arc"]
    pin, output = node(arc["pin"]), node(arc["output"])
    where = (f"{arc['pin']} to {arc['output']} at slew {point['slew']} ns, "
             f"load {point['load'] * 1e12:g} pF")
    data = spice.read_wrdata(path)
    time = data["time"]
    try:
        before = np.interp(point["edge"], time, data[f"v({output})"])
        expected = 0.0 if arc["out_edge"] == "rise" else vdd
        if abs(before - expected) > 0.1 * vdd:
            raise measure.MeasureError(f"the output is at {before:.3g} V before the edge")
        return {
            "delay": measure.delay(time, data[f"v({pin})"], data[f"v({output})"], vdd,
                                   arc["in_edge"], arc["out_edge"], thresholds,
                                   after=point["edge"]),
            "slew": measure.slew(time, data[f"v({output})"], vdd, arc["out_edge"], thresholds,
                                 after=point["edge"]),
            "energy": measure.internal_energy(time, data["i(vvdd)"], vdd, point["edge"],
                                              point["load"], arc["out_edge"]),
            "capacitance": measure.charge_capacitance(time, data[f"i(v{pin})"], vdd,
                                                      point["edge"])}
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{cell.name} {corner['name']} {where}: {error}") from error


def run_arc(cell, corner, arc, netlist, header, folder):
    """Delay, slew, energy and input capacitance tables of one arc in one ngspice process."""
    slews, loads = header["delay_axes"]
    shape = (len(slews), len(loads))
    points = grid_points(cell, corner, arc, header, list(np.ndindex(*shape)))
    spice.run(delay_deck(cell, corner, arc, netlist, points), folder, "arc")
    tables = {name: np.full(shape, np.nan) for name in ("delay", "slew", "energy", "capacitance")}
    for index, point in enumerate(points):
        found = measure_point(cell, corner, point, header, Path(folder) / f"point{index}.txt")
        for name, value in found.items():
            tables[name][point["cell"]] = value
    for name, table in tables.items():
        if not np.all(np.isfinite(table)):
            raise measure.MeasureError(f"{cell.name} {corner['name']} {arc['pin']} to "
                                       f"{arc['output']}: the {name} table is not complete")
    return {"tables": tables, "transients": len(points)}


def screen_cells(header):
    """Grid points at which the side states of an arc are compared: the grid's corners."""
    slews, loads = header["delay_axes"]
    return sorted({(row, column) for row in (0, len(slews) - 1)
                   for column in (0, len(loads) - 1)})


def screen_states(cell, corner, arc, states, netlist, header, folder):
    """Delays of every side state of an arc at the screening points, in one ngspice process."""
    cells = screen_cells(header)
    points = []
    for state in states:
        points += grid_points(cell, corner, dict(arc, state=state), header, cells)
    spice.run(delay_deck(cell, corner, points[0]["arc"], netlist, points), folder, "screen")
    delays = np.full((len(states), len(cells)), np.nan)
    for index, point in enumerate(points):
        found = measure_point(cell, corner, point, header, Path(folder) / f"point{index}.txt")
        delays[divmod(index, len(cells))] = found["delay"]
    return delays


def slowest_state(delays):
    """Index of the side state whose delays over the screening points add up to the most."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0 or not np.all(np.isfinite(delays)):
        raise measure.MeasureError("the screening delays are missing or not finite")
    return int(np.argmax(delays.sum(axis=1)))


def run_arc_states(cell, corner, arc, states, netlist, header, folder):
    """Tables of an arc in its slowest side state, picked at the screening points."""
    if not states:
        raise measure.MeasureError(f"{cell.name}: {arc['pin']} to {arc['output']} has no "
                                   f"side state")
    if len(states) == 1:
        return dict(run_arc(cell, corner, dict(arc, state=states[0]), netlist, header, folder),
                    state=0)
    delays = screen_states(cell, corner, arc, states, netlist, header, Path(folder) / "screen")
    choice = slowest_state(delays)
    found = run_arc(cell, corner, dict(arc, state=states[choice]), netlist, header,
                    Path(folder) / "grid")
    return dict(found, state=choice, screen=delays,
                transients=found["transients"] + delays.size)


# Leakage of every declared state, each driven by a transient and then held

def precharge_waves(cell, state, fastest_ramp, vdd):
    """Sources that drive a domino cell into a leakage state: data inputs rise in precharge,
    and the clock after them."""
    waves = {}
    for name in cell.pins:
        wave = Waveform(0.0)
        if state["levels"][name]:
            start = 1e-9 if name in cell.clocks else START
            wave.edge(start, fastest_ramp, vdd)
        waves[name] = wave
    return waves


def leakage_deck(cell, corner, netlist, fastest_ramp, waves=precharge_waves, hold=HOLD,
                 step=HOLD_STEP):
    """One copy of the cell for each leakage state, driven by waves and held until hold."""
    vdd = corner["vdd"]
    lines = [spice.header(f"{cell.name} leakage states at {corner['name']}", corner, netlist)]
    vectors = []
    for index, state in enumerate(cell.leakage):
        suffix = f"_{index}"
        lines.append(f"vvdd{suffix} vdd{suffix} 0 {vdd}")
        for name, wave in waves(cell, state, fastest_ramp, vdd).items():
            lines.append(f"v{node(name)}{suffix} {node(name)}{suffix} 0 pwl"
                         f"({' '.join(f'{t:.6e} {v:.6g}' for t, v in wave.points)})")
            vectors.append(f"i(v{node(name)}{suffix})")
        lines.append(instance_lines(cell, suffix, f"vdd{suffix}"))
        vectors.append(f"i(vvdd{suffix})")
        for output in cell.outputs:
            lines.append(f"cload{suffix}_{node(output)} {node(output)}{suffix} 0 1e-15")
            vectors.append(f"v({node(output)}{suffix})")
    body = transient(hold, "leakage.txt", vectors, step)
    return "\n".join(lines) + "\n" + control(body)


def run_leakage(cell, corner, netlist, header, folder, waves=precharge_waves, hold=HOLD,
                step=HOLD_STEP, held=False):
    """Leakage power of every declared state; with held, a state whose outputs do not end
    at the levels that it names is refused."""
    vdd = corner["vdd"]
    fastest = ramp_time(header["delay_axes"][0][0] * 1e-9, header["thresholds"], "rise")
    spice.run(leakage_deck(cell, corner, netlist, fastest, waves, hold, step), folder, "leakage")
    data = spice.read_wrdata(Path(folder) / "leakage.txt")
    time = data["time"]
    powers = {}
    for index, state in enumerate(cell.leakage):
        suffix = f"_{index}"
        where = f"{cell.name} {corner['name']} leakage in {state['when']}"
        for output in cell.outputs if held else []:
            level = vdd if state["levels"][output] else 0.0
            final = data[f"v({node(output)}{suffix})"][-1]
            if abs(final - level) > 0.1 * vdd:
                raise measure.MeasureError(f"{where}: {output} ends at {final:.3g} V")
        total = -vdd * data[f"i(vvdd{suffix})"]
        for name in cell.pins:
            level = vdd if state["levels"][name] else 0.0
            total = total - level * data[f"i(v{node(name)}{suffix})"]
        try:
            powers[state["when"]] = measure.static_power(time, total)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{where}: {error}") from error
    return {"powers": powers, "transients": 1}


# Falling-edge setup and hold of a data input to the rising clock edge

def constraint_timing(offsets, data_ramp, clock_ramp):
    """Middle of the clock edge and stop time of a transient with the given data offsets."""
    clock_middle = START + max(clock_ramp / 2, data_ramp / 2 - min(offsets))
    stop = clock_middle + max(clock_ramp / 2, max(offsets) + data_ramp / 2) + CONSTRAINT_TAIL
    return clock_middle, stop


def constraint_waves(cell, pin, state, offsets, data_ramp, clock_ramp, vdd):
    """Waveforms of the clock and of the data input of each copy, the side levels and the stop."""
    clock_middle, stop = constraint_timing(offsets, data_ramp, clock_ramp)
    clock = Waveform(0.0)
    clock.edge(clock_middle - clock_ramp / 2, clock_ramp, vdd)
    sides = {name: vdd if state[name] else 0.0 for name in cell.pins
             if name not in (cell.clocks[0], pin)}
    data = []
    for offset in offsets:
        wave = Waveform(vdd)
        wave.edge(clock_middle + offset - data_ramp / 2, data_ramp, 0.0)
        data.append(wave)
    return clock, sides, data, stop


def pwl_source(name, wave):
    return f"v{name} {name} 0 pwl({' '.join(f'{t:.6e} {v:.6g}' for t, v in wave.points)})"


def constraint_copies(cell, pin, count):
    """Instance and load lines of count copies, each with its own data input."""
    lines = []
    pins = {name: node(name) for name in cell.pins if name != pin}
    for index in range(count):
        suffix = f"_{index}"
        lines.append(instance_lines(cell, suffix, pin_nodes=pins))
        for output in cell.outputs:
            lines.append(f"cload{suffix}_{node(output)} {node(output)}{suffix} 0 {CONSTRAINT_LOAD}")
    return lines


def output_vectors(cell, count):
    return [f"v({node(output)}_{index})" for index in range(count) for output in cell.outputs]


def constraint_circuit(cell, corner, pin, netlist, count, preamble=None):
    """Deck of count copies whose sources each sweep sets with alter.

    preamble replaces the title, models and netlist lines of the deck."""
    vdd = corner["vdd"]
    clock = cell.clocks[0]
    title = (f"{cell.name} {pin} falling around {clock} rising at {corner['name']}, "
             f"{count} copies")
    lines = [preamble or spice.header(title, corner, netlist), f"vvdd vdd 0 {vdd}"]
    for name in cell.pins:
        if name != pin:
            lines.append(f"v{node(name)} {node(name)} 0 pwl(0 0 1000 0)")
    for index in range(count):
        lines.append(f"v{node(pin)}_{index} {node(pin)}_{index} 0 pwl(0 {vdd} 1000 {vdd})")
    lines += constraint_copies(cell, pin, count)
    return "\n".join(lines) + "\n.end\n"


def constraint_commands(cell, corner, pin, state, offsets, data_ramp, clock_ramp, count, path):
    """Commands of one sweep on a loaded circuit of count copies, writing the outputs to path.

    Copies past the offsets repeat the last offset, which adds no edge of its own."""
    if not 0 < len(offsets) <= count:
        raise ValueError(f"{len(offsets)} offsets for a circuit of {count} copies")
    vdd = corner["vdd"]
    filled = list(offsets) + [offsets[-1]] * (count - len(offsets))
    clock_wave, sides, data, stop = constraint_waves(cell, pin, state, filled, data_ramp,
                                                     clock_ramp, vdd)
    lines = [f"alter @v{node(cell.clocks[0])}[pwl] = {clock_wave.text()}"]
    for name, level in sides.items():
        lines.append(f"alter @v{node(name)}[pwl] = {Waveform(level).text()}")
    for index, wave in enumerate(data):
        lines.append(f"alter @v{node(pin)}_{index}[pwl] = {wave.text()}")
    return lines + transient(stop, path, output_vectors(cell, len(offsets)))


def outcomes(data, output, count, vdd):
    """Whether each copy kept output low (setup) and whether it evaluated (hold)."""
    quiet, evaluated = [], []
    for index in range(count):
        wave = data[f"v({node(output)}_{index})"]
        quiet.append(bool(np.max(wave) <= GLITCH_SHARE * vdd))
        evaluated.append(bool(wave[-1] >= EVALUATED_SHARE * vdd))
    return quiet, evaluated


def inner(bracket, count):
    low, high = sorted(bracket)
    return [low + (high - low) * (index + 1) / (count + 1) for index in range(count)]


def constraint_window(data_ramp, clock_ramp):
    """Offsets of the data edge that surely pass setup and surely pass hold.

    A data edge that ends before the clock starts to rise cannot discharge the
    node, and one that starts a nanosecond after the clock has risen leaves it
    discharged."""
    reach = (data_ramp + clock_ramp) / 2
    return -reach, reach + 1e-9


def reported_limit(name, bracket):
    """A setup or hold from its bracket of (passing offset, failing offset).

    The setup is how long before the clock the data must fall, the hold how long after,
    each taken beyond the passing end, away from the failing one, by CONSTRAINT_GUARD or
    by GUARD_SHARE of the passing offset where that is less."""
    passing, failing = bracket
    if passing == failing:
        raise measure.MeasureError(f"the {name} bracket {passing * 1e12:.3f} ps is empty")
    if (passing > failing) if name == "setup" else (passing < failing):
        raise measure.MeasureError("a setup must pass at the earlier offset and a hold at the "
                                   "later one")
    if name == "setup":
        return -(passing - guard(passing))
    return passing + guard(passing)


def guard(passing):
    """Distance past the passing end at which a constraint is reported."""
    return min(CONSTRAINT_GUARD, GUARD_SHARE * abs(passing))


# Input capacitance of data pins falling in precharge

def fall_capacitance_deck(cell, corner, netlist, pins, ramp):
    vdd = corner["vdd"]
    lines = [spice.header(f"{cell.name} data inputs falling in precharge at {corner['name']}",
                          corner, netlist)]
    lines.append(f"vvdd vdd 0 {vdd}")
    vectors = []
    for index, pin in enumerate(pins):
        suffix = f"_{index}"
        state = cell.side_states(pin, cell.output_of(pin))[0]
        for name in cell.pins:
            if name == pin:
                wave = Waveform(vdd)
                wave.edge(START, ramp, 0.0)
                lines.append(f"v{node(name)}{suffix} {node(name)}{suffix} 0 pwl"
                             f"({' '.join(f'{t:.6e} {v:.6g}' for t, v in wave.points)})")
                vectors.append(f"i(v{node(name)}{suffix})")
            else:
                level = vdd if state[name] and name not in cell.clocks else 0.0
                lines.append(f"v{node(name)}{suffix} {node(name)}{suffix} 0 {level}")
        lines.append(instance_lines(cell, suffix))
    body = transient(START + ramp + SETTLE, "fall.txt", vectors)
    return "\n".join(lines) + "\n" + control(body)


def run_fall_capacitance(cell, corner, netlist, header, folder, slew):
    """Capacitance of each data input falling while the clock is low."""
    pins = [pin for pin in cell.pins if pin not in cell.clocks]
    ramp = ramp_time(slew, header["thresholds"], "fall")
    spice.run(fall_capacitance_deck(cell, corner, netlist, pins, ramp), folder, "fall")
    data = spice.read_wrdata(Path(folder) / "fall.txt")
    found = {}
    for index, pin in enumerate(pins):
        try:
            found[pin] = measure.charge_capacitance(data["time"], data[f"i(v{node(pin)}_{index})"],
                                                    corner["vdd"], START)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{cell.name} {corner['name']} {pin} falling: "
                                       f"{error}") from error
    return {"capacitance": found, "transients": 1}
