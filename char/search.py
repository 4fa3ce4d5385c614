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
NEAR = 0.15              # nearest share of the way to an end at which a narrowing offset lies
FAR = 0.6                # and farthest
SEPARATION = 1e-16       # offsets closer than this are one offset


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
        """Offset of the change, interpolated from the levels at the ends of the bracket.

        The answer is None where an end's level is flat, because the output there has
        saturated or, for a hold, fallen back. An end kept by several sweeps in a row
        counts half as far from the threshold for each, so that the estimate does not
        stay on one side of a curved level."""
        passing, failing = self.bracket()
        low, high = self.gap(passing), self.gap(failing)
        if low is None or high is None or high <= 0.0 or low > 0.0:
            return None
        # Fit the offset as a parabola of the gap through the ends and the nearest third point
        others = sorted((offset for offset in self.levels if offset not in (passing, failing)
                         and self.gap(offset) is not None),
                        key=lambda offset: abs(offset - passing))
        if others:
            third = others[0]
            points = [(low, passing), (high, failing), (self.gap(third), third)]
            if len({gap for gap, _ in points}) == 3:
                found = 0.0
                for index, (gap, offset) in enumerate(points):
                    term = offset
                    for other, (other_gap, _) in enumerate(points):
                        if other != index:
                            term *= other_gap / (other_gap - gap)
                    found += term
                inner_low, inner_high = sorted((passing, failing))
                if inner_low < found < inner_high:
                    return found
        kept = self.kept.get(passing, 0), self.kept.get(failing, 0)
        low, high = low * 0.5 ** max(kept[0] - 1, 0), high * 0.5 ** max(kept[1] - 1, 0)
        fraction = min(max(-low / (high - low), 0.02), 0.98)
        return passing + fraction * (failing - passing)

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


def geometric(first, last, count):
    if count <= 0:
        return []
    if count == 1 or last <= first:
        return [first]
    return [first * (last / first) ** (index / (count - 1)) for index in range(count)]


def narrowing(limit, count):
    """Offsets inside a bracket: around the estimate where there is one, else evenly."""
    passing, failing = limit.bracket()
    low, high = sorted((passing, failing))
    estimate = limit.estimate()
    if estimate is None or count < 2:
        return jobs.inner((low, high), count)
    width = max(target_width(estimate), 2 * SEPARATION)
    found = [estimate - width / 2, estimate + width / 2]
    # Put the rest on both sides, spaced geometrically out toward the ends
    below = (count - 2) // 2
    above = count - 2 - below
    if estimate - low > high - estimate:
        below, above = above, below
    found += [estimate - distance
              for distance in geometric(max(1.5 * width, NEAR * (estimate - low)),
                                        FAR * (estimate - low), below)]
    found += [estimate + distance
              for distance in geometric(max(1.5 * width, NEAR * (high - estimate)),
                                        FAR * (high - estimate), above)]
    return [offset for offset in found if low + SEPARATION < offset < high - SEPARATION]


def widening(limit, count, window, spread):
    """Offsets past the tested ones, toward the side on which the change must lie."""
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
    found = []
    for index in range(count):
        offset = extreme + direction * spread * GROWTH ** index
        if (offset - end) * direction >= 0:
            found.append(end)
            break
        found.append(offset)
    return found


def around(guess, spread, count):
    """Offsets of a first sweep around a predicted limit."""
    return [guess + spread * (index - (count - 1) / 2) for index in range(count)]


def plan_offsets(limits, guesses, window, sweep):
    """Offsets of the next sweep of one point and side state, or none once both are resolved."""
    low, high = window
    open_limits = [limit for limit in limits.values() if not limit.resolved()]
    if not open_limits:
        return []
    if sweep == 0 and guesses is None:
        return [low + (high - low) * index / (jobs.INSTANCES - 1)
                for index in range(jobs.INSTANCES)]
    brackets = [limit.bracket() for limit in open_limits]
    # Share the sweep where both brackets are one and neither has an estimate
    if (len(open_limits) == 2 and None not in brackets
            and sorted(brackets[0]) == sorted(brackets[1])
            and all(limit.estimate() is None for limit in open_limits)):
        return jobs.inner(brackets[0], jobs.INSTANCES)
    count = jobs.INSTANCES // len(open_limits)
    found = []
    for limit in open_limits:
        guess, spread = guesses[limit.name] if guesses else (None, None)
        if sweep == 0:
            found += around(guess, spread, count)
        elif limit.bracket() is not None:
            found += narrowing(limit, count)
        else:
            tested = sorted(limit.passes)
            spread = spread or (tested[-1] - tested[0]) / 2
            found += widening(limit, count, window, spread)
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


def search_point(cell, corner, pin, output, state, data_ramp, clock_ramp, netlist, folder,
                 guesses=None):
    """Setup and hold brackets of one point in one side state.

    guesses maps setup and hold to a predicted offset and the half-width around it, or is
    None for a search from the ramps of both edges."""
    vdd = corner["vdd"]
    window = jobs.constraint_window(data_ramp, clock_ramp)
    limits = {"setup": Limit("setup"), "hold": Limit("hold")}
    sweeps = 0
    for sweep in range(SWEEP_LIMIT):
        offsets = plan_offsets(limits, guesses, window, sweep)
        if not offsets:
            break
        run_folder = Path(folder) / f"sweep{sweep + 1}"
        spice.run(jobs.constraint_deck(cell, corner, pin, state, netlist, offsets, data_ramp,
                                       clock_ramp), run_folder, "sweep")
        data = spice.read_wrdata(run_folder / "sweep.txt")
        quiet, evaluated = jobs.outcomes(data, output, len(offsets), vdd)
        peaks, finals = levels(data, output, len(offsets), vdd)
        for index, offset in enumerate(offsets):
            limits["setup"].record(offset, quiet[index], peaks[index])
            limits["hold"].record(offset, evaluated[index], finals[index])
        for limit in limits.values():
            limit.settle()
        sweeps += 1
    found = {"transients": sweeps}
    for name, limit in limits.items():
        found[f"{name}_bracket"] = limit.bracket()
        found[f"{name}_resolved"] = limit.resolved()
    return found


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
    """Setup and hold tables of one data pin at one corner, its points searched in order.

    Every point but the first starts from a bracket around the limit predicted from the
    points before it, and every side state but the first from its own difference to the
    first state at the point before."""
    output = cell.output_of(pin)
    states = cell.side_states(pin, output)
    if not states:
        raise measure.MeasureError(f"{cell.name}: {pin} has no side state to search")
    thresholds = header["thresholds"]
    axis = header["constraint_axis"]
    points = [(row, column) for row in range(len(axis)) for column in range(len(axis))]
    solved = [{"setup": {}, "hold": {}} for _ in states]
    results = {}
    transients = 0
    for point in points:
        row, column = point
        data_slew, clock_slew = axis[row] * 1e-9, axis[column] * 1e-9
        data_ramp = jobs.ramp_time(data_slew, thresholds, "fall")
        clock_ramp = jobs.ramp_time(clock_slew, thresholds, "rise")
        found = []
        for index, state in enumerate(states):
            guesses = guess_of(solved, index, point)
            where = (f"{cell.name} {corner['name']} {pin} falling, slew {axis[row]:g} ns, "
                     f"{cell.clocks[0]} slew {axis[column]:g} ns, side state "
                     f"{state_text(state, state)}")
            try:
                result = search_point(cell, corner, pin, output, state, data_ramp, clock_ramp,
                                      netlist, Path(folder) / f"point{row}{column}" /
                                      f"state{index}", guesses)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{where}: {error}") from error
            transients += result["transients"]
            for name in ("setup", "hold"):
                bracket = result[f"{name}_bracket"]
                if bracket is None:
                    raise measure.MeasureError(f"{where}: the {name} has no bracket after "
                                               f"{result['transients']} sweeps")
                solved[index][name][point] = middle(bracket)
            found.append(result)
        results[point] = combine(found)
    return {"points": results, "transients": transients}


def guess_of(solved, index, point):
    """Predicted setup and hold offsets of a point in side state index, with their spreads."""
    guesses = {}
    for name in ("setup", "hold"):
        own = solved[index][name]
        if index and point in solved[0][name]:
            first = solved[0][name]
            shared = [other for other in own if other in first]
            shift = own[shared[-1]] - first[shared[-1]] if shared else 0.0
            guess = first[point] + shift
            spread = max(LEAST_SPREAD, SPREAD * abs(shift))
        else:
            guess = predict(own, point)
            if guess is None:
                return None
            spread = max(LEAST_SPREAD, SPREAD * abs(guess))
        guesses[name] = (guess, spread)
    return guesses


def combine(found):
    """The largest setup and hold of the side states of one point, and whether each resolved."""
    result = jobs.widest([dict(jobs.reported(entry["setup_bracket"], entry["hold_bracket"]),
                               setup_bracket=entry["setup_bracket"],
                               hold_bracket=entry["hold_bracket"], transients=entry["transients"])
                          for entry in found])
    result["unresolved"] = [(index, name) for index, entry in enumerate(found)
                            for name in ("setup", "hold") if not entry[f"{name}_resolved"]]
    result["brackets"] = [(entry["setup_bracket"], entry["hold_bracket"]) for entry in found]
    return result
