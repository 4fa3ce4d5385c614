"""Window search of one data pin."""

import math
from pathlib import Path

import numpy as np

from char import jobs, measure, spice
from char.cell import state_text

RESOLUTION = 0.25e-12    # a bracket is resolved once narrower than this
SHARE = 0.1              # and narrower than this share of its limit
SWEEP_LIMIT = 12         # sweeps of one point in one side state
SATURATED = 0.995        # a level at this share of VDD or more tells nothing of the distance
SNAPPED = 0.2            # a final level below this share has fallen back to VSS
GROWTH = 4               # widening factor between the offsets of a widening sweep
SPREAD = 0.25            # spacing around a predicted limit, as a share of its size or shift
LEAST_SPREAD = 2e-12     # and at least this
SEPARATION = 1e-16       # offsets closer than this are one offset
LIMITS = ("setup", "hold")
COPIES = (2, 4, 6, 8)    # copy counts of the circuits of a search session
FIRST = 8                # offsets of a first sweep from the ramps of both edges
SHARED = 6               # offsets inside a bracket that both limits share
AROUND = 2               # offsets for each limit around its prediction
WIDEN = 2                # for each limit past the tested offsets
SPLIT = 2                # for each limit inside a bracket without an estimate
CENTRE_RISE = 0.05       # a centre's hold is first sought this share above the chord
# Lift the corners of a table cell by this multiple of the chord's shortfall at its centre,
# because the hold bends most off the centre: on 7 x 7 searched holds of A of dyn_and4_1 and
# A_N of dyn_dcvs_nand2_1 at tt, the chord fell 1.1 ps short of one point with the lift equal
# to the shortfall, and stayed 4.8 ps or more above every point with this multiple
LIFT_SHARE = 1.25


class Limit:
    """Outcomes of one constraint along the data edge offsets of one point and side state.

    A setup passes at low offsets and a hold at high ones. The level of a copy is the
    share of VDD that its output peaks at (setup) or ends at (hold)."""

    def __init__(self, name):
        self.name = name
        self.passing_side = "low" if name == "setup" else "high"
        self.threshold = jobs.GLITCH_SHARE if name == "setup" else jobs.EVALUATED_SHARE
        self.passes = {}
        self.levels = {}
        self.kept = {}

    def record(self, offset, passes, level):
        self.passes[offset] = passes
        self.levels[offset] = level

    def toward_failure(self):
        return 1.0 if self.passing_side == "low" else -1.0

    def ends(self):
        """Passing and failing offsets on either side of the change, None while untested."""
        ordered = sorted(self.passes, reverse=self.passing_side == "high")
        flags = [self.passes[offset] for offset in ordered]
        if False not in flags:
            return (ordered[-1] if ordered else None), None
        first = flags.index(False)
        if any(flags[first:]):
            raise measure.MeasureError(f"the {self.name} outcome changes more than once along "
                                       f"the offsets")
        return (ordered[first - 1] if first else None), ordered[first]

    def bracket(self):
        passing, failing = self.ends()
        if passing is None or failing is None:
            return None
        return passing, failing

    def resolved(self):
        return resolved(self.bracket())

    def gap(self, offset):
        """Distance of the level at offset from the threshold, negative where it passes, on a
        scale on which it changes about linearly, or None where the level is flat."""
        level = self.levels[offset]
        if level >= SATURATED:
            return None
        if self.name == "setup":
            # Take the glitch peak on a log scale, on which it grows about linearly
            return math.log(level / self.threshold) if level > 0.0 else None
        return self.threshold - level if level >= SNAPPED else None

    def estimate(self):
        """Offset of the change inside the bracket, from the levels tested so far.

        The line through the two levels nearest the threshold gives it where it falls
        inside the bracket, which takes the local slope of a curved level. Otherwise it is
        interpolated between the ends, and an end kept by several sweeps in a row counts
        half as far from the threshold for each, so that the estimate does not stay on one
        side of the curve. The answer is None where an end's level is flat, because the
        output there has saturated or, for a hold, fallen back."""
        passing, failing = self.bracket()
        low, high = self.gap(passing), self.gap(failing)
        if low is None or high is None or high <= 0.0 or low > 0.0:
            return None
        inner_low, inner_high = sorted((passing, failing))
        found = self.secant()
        if found is not None and inner_low < found < inner_high:
            return found
        kept = self.kept.get(passing, 0), self.kept.get(failing, 0)
        low, high = low * 0.5 ** max(kept[0] - 1, 0), high * 0.5 ** max(kept[1] - 1, 0)
        fraction = min(max(-low / (high - low), 0.02), 0.98)
        return passing + fraction * (failing - passing)

    def secant(self):
        """Offset at which the line through the two tested levels nearest the threshold
        crosses it, or None where there are not two distinct ones."""
        usable = sorted((offset for offset in self.levels if self.gap(offset) is not None),
                        key=lambda offset: (abs(self.gap(offset)), offset))
        if len(usable) < 2:
            return None
        first, second = usable[:2]
        rise = self.gap(second) - self.gap(first)
        if rise == 0.0:
            return None
        return first - self.gap(first) * (second - first) / rise

    def extrapolate(self, extreme, direction):
        """Offset past extreme, in direction, at which the line through the two tested
        levels nearest the threshold crosses it, or None where they give no such line."""
        crossing = self.secant()
        if crossing is None or (crossing - extreme) * direction <= 0:
            return None
        return crossing

    def settle(self):
        """Count for each end of the bracket how many sweeps in a row have kept it."""
        bracket = self.bracket()
        if bracket is None:
            return
        self.kept = {end: self.kept.get(end, 0) + 1 for end in bracket}


def resolved(bracket):
    """Whether a bracket of (passing, failing) offsets is narrower than RESOLUTION and
    than SHARE of its limit, the passing offset."""
    if bracket is None:
        return False
    passing, failing = bracket
    width = abs(failing - passing)
    return width < RESOLUTION and width < SHARE * abs(passing)


def target_width(offset):
    """Width that a bracket around offset is narrowed to in one step, inside the stop rule."""
    return 0.5 * min(RESOLUTION, SHARE * abs(offset))


def narrowing(limit):
    """Offsets inside a bracket: a pair straddling the estimate where there is one, so
    that an estimate within half the pair's width resolves the limit, else evenly."""
    passing, failing = limit.bracket()
    low, high = sorted((passing, failing))
    estimate = limit.estimate()
    if estimate is None:
        return jobs.inner((low, high), SPLIT)
    width = max(target_width(estimate), 2 * SEPARATION)
    found = [estimate - width / 2, estimate + width / 2]
    return [offset for offset in found if low + SEPARATION < offset < high - SEPARATION]


def widening(limit, count, window, spread):
    """Offsets past the tested ones, toward the side on which the change must lie.

    Where the two tested levels nearest the threshold give a slope whose crossing lies
    within the widest geometric step, the offsets straddle that crossing. Otherwise they
    widen geometrically."""
    passing, failing = limit.ends()
    low, high = window
    if failing is None:
        # Every offset passes, so look further toward failure
        direction = limit.toward_failure()
        extreme = passing
        end = high if direction > 0 else low
        if extreme == end:
            raise measure.MeasureError(f"every offset up to the window's end "
                                       f"{end * 1e12:.1f} ps passes the {limit.name}")
    else:
        direction = -limit.toward_failure()
        extreme = failing
        end = high if direction > 0 else low
        if extreme == end:
            raise measure.MeasureError(f"the offset {end * 1e12:.1f} ps, which must pass the "
                                       f"{limit.name}, fails")
    crossing = limit.extrapolate(extreme, direction)
    if crossing is not None and abs(crossing - extreme) > spread * GROWTH ** (count - 1):
        crossing = None
    if crossing is not None:
        step = max(LEAST_SPREAD, SPREAD * abs(crossing - extreme))
        factors = [-0.5, 0.5] + [GROWTH ** index for index in range(1, count - 1)]
        distances = [abs(crossing - extreme) + step * factor for factor in factors[:count]]
    else:
        distances = [spread * GROWTH ** index for index in range(count)]
    found = []
    for distance in distances:
        offset = extreme + direction * max(distance, SEPARATION * 10)
        if (offset - end) * direction >= 0:
            found.append(end)
            break
        found.append(offset)
    return found


def around(guess, spread, count):
    """Offsets of a first sweep around a predicted limit."""
    return [guess + spread * (index - (count - 1) / 2) for index in range(count)]


def plan_offsets(limits, guesses, window, sweep):
    """Offsets of the next sweep of one point and side state, or none once every limit is
    resolved."""
    low, high = window
    open_limits = [limit for limit in limits.values() if not limit.resolved()]
    if not open_limits:
        return []
    if sweep == 0 and guesses is None:
        return [low + (high - low) * index / (FIRST - 1) for index in range(FIRST)]
    brackets = [limit.bracket() for limit in open_limits]
    # Share the sweep where both brackets are one and neither has an estimate
    if (len(open_limits) == 2 and None not in brackets
            and sorted(brackets[0]) == sorted(brackets[1])
            and all(limit.estimate() is None for limit in open_limits)):
        return jobs.inner(brackets[0], SHARED)
    found = []
    for limit in open_limits:
        guess, spread = guesses[limit.name] if guesses else (None, None)
        if sweep == 0:
            found += around(guess, spread, AROUND)
        elif limit.bracket() is not None:
            found += narrowing(limit)
        else:
            # Widen by at least half the tested span, so that misses grow geometrically
            tested = sorted(limit.passes)
            spread = max(spread or 0.0, (tested[-1] - tested[0]) / 2, LEAST_SPREAD)
            found += widening(limit, WIDEN, window, spread)
    unique = []
    for offset in sorted(found):
        offset = min(max(offset, low), high)
        if not unique or offset - unique[-1] > SEPARATION:
            unique.append(offset)
    return unique


def levels(data, output, count, vdd):
    """Peak and final level of each copy's output, as shares of VDD."""
    peaks, finals = [], []
    for index in range(count):
        wave = data[f"v({jobs.node(output)}_{index})"]
        peaks.append(float(np.max(wave)) / vdd)
        finals.append(float(wave[-1]) / vdd)
    return peaks, finals


class Sweeper:
    """Constraint sweeps of one data pin in one ngspice session.

    The session holds circuits of several copy counts, loaded as first needed, and each
    sweep runs on the smallest that has a copy for every offset, because every copy costs
    its transistor evaluations whether its edge is needed or not."""

    def __init__(self, cell, corner, pin, netlist, folder):
        self.cell, self.corner, self.pin, self.netlist = cell, corner, pin, netlist
        self.folder = Path(folder)
        self.session = spice.Session(self.folder, "window")
        self.session.command(["set wr_singlescale", "set wr_vecnames"])
        self.transients = 0
        self.copies = 0

    def sweep(self, state, offsets, data_ramp, clock_ramp):
        """Waveforms of the outputs of one copy for each offset, in one transient."""
        count = min(size for size in COPIES if size >= len(offsets))
        name = f"copies{count}"
        if name not in self.session.circuits:
            self.session.load(jobs.constraint_circuit(self.cell, self.corner, self.pin,
                                                      self.netlist, count), name)
        self.session.select(name)
        self.transients += 1
        self.copies += count
        path = f"sweep{self.transients}.txt"
        self.session.command(jobs.constraint_commands(self.cell, self.corner, self.pin, state,
                                                      offsets, data_ramp, clock_ramp, count,
                                                      path))
        return spice.read_wrdata(self.folder / path)

    def close(self, failed=False):
        self.session.close(kill=failed)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close(exception[0] is not None)


def search_point(cell, corner, pin, output, state, data_ramp, clock_ramp, sweeper,
                 guesses=None, names=LIMITS):
    """Brackets of the named limits of one point in one side state.

    guesses maps each limit to a predicted offset and the half-width around it, or is
    None for a search from the ramps of both edges."""
    vdd = corner["vdd"]
    window = jobs.constraint_window(data_ramp, clock_ramp)
    limits = {name: Limit(name) for name in names}
    sweeps = 0
    for sweep in range(SWEEP_LIMIT):
        offsets = plan_offsets(limits, guesses, window, sweep)
        if not offsets:
            break
        data = sweeper.sweep(state, offsets, data_ramp, clock_ramp)
        quiet, evaluated = jobs.outcomes(data, output, len(offsets), vdd)
        peaks, finals = levels(data, output, len(offsets), vdd)
        for index, offset in enumerate(offsets):
            if "setup" in limits:
                limits["setup"].record(offset, quiet[index], peaks[index])
            if "hold" in limits:
                limits["hold"].record(offset, evaluated[index], finals[index])
        for limit in limits.values():
            limit.settle()
        sweeps += 1
    found = {"transients": sweeps}
    for name, limit in limits.items():
        found[f"{name}_bracket"] = limit.bracket()
        found[f"{name}_resolved"] = limit.resolved()
    return found


def confirm(corner, output, state, data_ramp, clock_ramp, sweeper, values):
    """Whether a side state works with the data falling a guard inside each given setup
    and hold, in one transient with an edge for each.

    The window bench requires every side state to work at the values. Testing a guard
    closer to the clock edge keeps the same margin against the deck's shift of the
    boundary as the state that set the value has."""
    names = list(values)
    offsets = [-values[name] + jobs.guard(values[name]) if name == "setup"
               else values[name] - jobs.guard(values[name]) for name in names]
    data = sweeper.sweep(state, offsets, data_ramp, clock_ramp)
    quiet, evaluated = jobs.outcomes(data, output, len(offsets), corner["vdd"])
    return {name: (quiet if name == "setup" else evaluated)[index]
            for index, name in enumerate(names)}


def predict(solved, point):
    """Offset of a limit at point from the points solved before it, by row and column."""
    if not solved:
        return None
    row, column = point
    same_row = [value for (other_row, other), value in solved.items() if other_row == row]
    same_column = [value for (other, other_column), value in solved.items()
                   if other_column == column]
    corner = [value for (other_row, other_column), value in solved.items()
              if other_row != row and other_column != column]
    if same_row and same_column and corner:
        return same_row[0] + same_column[0] - corner[0]
    if same_column:
        return same_column[0]
    if same_row:
        return same_row[0]
    return list(solved.values())[-1]


def middle(bracket):
    return (bracket[0] + bracket[1]) / 2


def run_window(cell, corner, pin, netlist, header, folder):
    """Setup and hold tables of one data pin at one corner, its points searched in order, and
    the hold at the centre of every cell of the tables.

    Every point but the first starts from a bracket around the limit predicted from the
    points before it. The side states are screened at the first point: later points
    search each limit only in the state that set it there, and confirm every other state
    at the value found, searching the limit in that state too where it fails. The hold
    rises with both slews along a curve whose chord lies below it, so the hold at each
    cell's centre gives the lift that the cell's corners need for interpolation to cover it."""
    output = cell.output_of(pin)
    states = cell.side_states(pin, output)
    if not states:
        raise measure.MeasureError(f"{cell.name}: {pin} has no side state to search")
    thresholds = header["thresholds"]
    axis = header["window_axis"]
    points = [(row, column) for row in range(len(axis)) for column in range(len(axis))]
    solved = [{name: {} for name in LIMITS} for _ in states]
    results = {}
    leading = None
    with Sweeper(cell, corner, pin, netlist, folder) as sweeper:
        def solve(where, data_slew, clock_slew, names, guesses, key=None):
            """Brackets of the named limits at one pair of slews in every side state."""
            data_ramp = jobs.ramp_time(data_slew * 1e-9, thresholds, "fall")
            clock_ramp = jobs.ramp_time(clock_slew * 1e-9, thresholds, "rise")

            def search(index, searched):
                place = f"{where}, side state {state_text(states[index], states[index])}"
                try:
                    result = search_point(cell, corner, pin, output, states[index], data_ramp,
                                          clock_ramp, sweeper, guesses(index), searched)
                except measure.MeasureError as error:
                    raise measure.MeasureError(f"{place}: {error}") from error
                for name in searched:
                    bracket = result[f"{name}_bracket"]
                    if bracket is None:
                        raise measure.MeasureError(f"{place}: the {name} has no bracket after "
                                                   f"{result['transients']} sweeps")
                    if key is not None:
                        solved[index][name][key] = middle(bracket)
                return dict(result, state=index)

            # Search each limit in its leading state, or in every state at the first point
            before = sweeper.transients
            plan = {}
            for name in names:
                for index in ([leading[name]] if leading else range(len(states))):
                    plan.setdefault(index, []).append(name)
            found = [search(index, tuple(searched)) for index, searched in sorted(plan.items())]
            combined = combine(found, names)

            # Confirm the other states at the values found, and search where one fails
            confirmed = {}
            while True:
                checks = {}
                for index in range(len(states)):
                    for name in names:
                        searched = any(entry["state"] == index and f"{name}_bracket" in entry
                                       for entry in found)
                        if not searched and confirmed.get((index, name)) != combined[name]:
                            checks.setdefault(index, {})[name] = combined[name]
                failed = {}
                for index, values in sorted(checks.items()):
                    works = confirm(corner, output, states[index], data_ramp, clock_ramp,
                                    sweeper, values)
                    for name, value in values.items():
                        if works[name]:
                            confirmed[(index, name)] = value
                        else:
                            failed.setdefault(index, []).append(name)
                if not failed:
                    break
                found += [search(index, tuple(searched))
                          for index, searched in sorted(failed.items())]
                combined = combine(found, names)
            combined["transients"] = sweeper.transients - before
            combined["confirmed"] = sorted(confirmed)
            return combined

        for point in points:
            row, column = point
            where = (f"{cell.name} {corner['name']} {pin} falling, slew {axis[row]:g} ns, "
                     f"{cell.clocks[0]} slew {axis[column]:g} ns")
            results[point] = solve(where, axis[row], axis[column], LIMITS,
                                   lambda index, point=point: guess_of(solved, index, point),
                                   point)
            if leading is None:
                leading = {name: results[point][f"{name}_state"] for name in LIMITS}
        holds = np.array([[results[(row, column)]["hold"] for column in range(len(axis))]
                          for row in range(len(axis))])
        found = {}
        for key, (data_slew, clock_slew) in centres(axis).items():
            where = (f"{cell.name} {corner['name']} {pin} falling, slew {data_slew:g} ns, "
                     f"{cell.clocks[0]} slew {clock_slew:g} ns, the centre of a table cell")
            row, column = key
            chord = float(holds[row:row + 2, column:column + 2].mean())
            guess = {"hold": (chord + CENTRE_RISE * abs(chord),
                              max(LEAST_SPREAD, 2 * CENTRE_RISE * abs(chord)))}
            found[key] = solve(where, data_slew, clock_slew, ("hold",), lambda index: guess)
        lift = lifts(holds, {key: entry["hold"] for key, entry in found.items()})
        return {"points": results, "centres": found, "lift": lift,
                "transients": sweeper.transients, "copies": sweeper.copies,
                "states": len(states), "leading": leading}


def centres(axis):
    """Data and clock slews at the centre of every cell of a table on axis, by the cell's
    first row and column."""
    return {(row, column): ((axis[row] + axis[row + 1]) / 2,
                            (axis[column] + axis[column + 1]) / 2)
            for row in range(len(axis) - 1) for column in range(len(axis) - 1)}


def lifts(table, found):
    """How far each point of a table rises so that bilinear interpolation at the centre of
    every cell lies above the limit found there by LIFT_SHARE of the shortfall; found maps a
    cell's first row and column to it. A corner shared by several cells takes the largest
    lift that any of them needs."""
    table = np.asarray(table, dtype=float)
    lift = np.zeros_like(table)
    for (row, column), limit in found.items():
        short = limit - float(table[row:row + 2, column:column + 2].mean())
        if short > 0:
            block = lift[row:row + 2, column:column + 2]
            lift[row:row + 2, column:column + 2] = np.maximum(block, LIFT_SHARE * short)
    return lift


def guess_of(solved, index, point):
    """Predicted setup and hold offsets of a point in side state index, with their spreads.

    A state follows another state already searched at the point, shifted by their
    difference at the last point that both have, or else its own earlier points."""
    guesses = {}
    for name in LIMITS:
        own = solved[index][name]
        others = [entry[name] for other, entry in enumerate(solved)
                  if other != index and point in entry[name]]
        if others:
            reference = others[0]
            shared = [other for other in own if other in reference and other != point]
            shift = own[shared[-1]] - reference[shared[-1]] if shared else 0.0
            guess = reference[point] + shift
            spread = max(LEAST_SPREAD, SPREAD * abs(shift))
        else:
            guess = predict(own, point)
            if guess is None:
                return None
            spread = max(LEAST_SPREAD, SPREAD * abs(guess))
        guesses[name] = (guess, spread)
    return guesses


def combine(found, names=LIMITS):
    """The largest of each named limit over the side states searched at one point, the states
    that set them, and whether each limit resolved, by side state.

    Each entry of found holds the brackets of the limits searched in its state."""
    result = {"transients": sum(entry["transients"] for entry in found), "unresolved": [],
              "brackets": {}}
    for name in names:
        searched = [(index, entry) for index, entry in enumerate(found)
                    if entry.get(f"{name}_bracket") is not None]
        if not searched:
            raise measure.MeasureError(f"no side state has a bracket of the {name}")
        values = [jobs.reported_limit(name, entry[f"{name}_bracket"]) for _, entry in searched]
        best = max(range(len(values)), key=lambda position: values[position])
        index, entry = searched[best]
        result[name] = values[best]
        result[f"{name}_bracket"] = entry[f"{name}_bracket"]
        result[f"{name}_state"] = entry.get("state", index)
        for index, entry in searched:
            state = entry.get("state", index)
            brackets = result["brackets"].setdefault(state, [None, None])
            brackets[LIMITS.index(name)] = entry[f"{name}_bracket"]
            if not entry[f"{name}_resolved"]:
                result["unresolved"].append((state, name))
    result["unresolved"].sort()
    return result
