"""Check of the falling-input window constraints against fresh transients."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import jobs, kit, measure, spice, tables
from char.cell import Cell, DeclarationError
from char.point import SLEW as STATED_SLEW

ROOT = Path(__file__).resolve().parent.parent
SHORT = 0.3    # a constraint cut by this share of its size must disturb the cell


class WindowError(RuntimeError):
    pass


def read_windows(path, cell_name, clock):
    """Setup and hold tables of every data pin of a cell, by pin, in seconds."""
    windows = {}
    try:
        library = tables.read_library(path)
        scale = tables.unit_sizes(tables.library_units(library, path), path)["time"]
        cell = tables.find(library, "cell", cell_name, path)
        for pin in cell.get_groups("pin"):
            name = tables.name_of(pin)
            where = f"{path}, pin {name}"
            for timing in pin.get_groups("timing"):
                kind = tables.text(timing, "timing_type", where, "combinational")
                if kind not in ("setup_rising", "hold_rising"):
                    continue
                if tables.text(timing, "related_pin", where) != clock:
                    raise WindowError(f"{path}: {name} has a {kind} to another pin")
                table = tables.subgroup(timing, "fall_constraint", f"{where}, {kind}")
                if table is None:
                    raise WindowError(f"{path}: the {kind} of {name} has no fall_constraint")
                (data_slews, clock_slews), values = tables.table(table, f"{where}, {kind}")
                windows.setdefault(name, {})[kind.split("_")[0]] = {
                    "data_slews": [slew * scale for slew in data_slews],
                    "clock_slews": [slew * scale for slew in clock_slews],
                    "values": values * scale}
    except tables.LibertyError as error:
        raise WindowError(str(error)) from error
    for name, entry in windows.items():
        if set(entry) != {"setup", "hold"}:
            raise WindowError(f"{path}: {name} has a setup or a hold but not both")
    return windows


def offsets(setup, hold):
    """Data edge offsets after the clock edge: at each value and cut short by SHORT.

    Cutting a constraint short moves the data edge toward the window, whatever
    the sign of the value."""
    return {"setup": -setup, "setup_short": -setup + SHORT * abs(setup),
            "hold": hold, "hold_short": hold - SHORT * abs(hold)}


def judge(quiet, evaluated):
    """Failures of one point, from the outcomes at the offsets of offsets() that were run."""
    failures = []
    if not quiet["setup"]:
        failures.append("the output glitches with the data falling at the setup")
    if quiet.get("setup_short"):
        failures.append("the output stays quiet with the setup cut short")
    if not evaluated["hold"]:
        failures.append("the output does not evaluate with the data falling at the hold")
    if evaluated.get("hold_short"):
        failures.append("the output still evaluates with the hold cut short")
    return failures


def check_pin(cell, corner, thresholds, preamble, points, names, folder):
    """Failures of the named data edges at every point of one pin, from one ngspice run with a
    transient for each point and side state.

    Each point must work in every side state, and a value cut short must disturb the cell
    in at least one, the state that set it."""
    pin = points[0]["pin"]
    if any(point["pin"] != pin for point in points):
        raise WindowError("the points of one run must be those of one pin")
    output = cell.output_of(pin)
    states = cell.side_states(pin, output)
    commands = []
    for index, point in enumerate(points):
        edges = offsets(point["setup"], point["hold"])
        for state_index, state in enumerate(states):
            commands += jobs.constraint_commands(
                cell, corner, pin, state, [edges[name] for name in names],
                jobs.ramp_time(point["data_slew"], thresholds, "fall"),
                jobs.ramp_time(point["clock_slew"], thresholds, "rise"), len(names),
                f"point{index}_state{state_index}.txt")
    circuit = jobs.constraint_circuit(cell, corner, pin, None, len(names), preamble)
    spice.run(circuit.removesuffix(".end\n") + jobs.control(commands), folder, "window")
    found = []
    for index, point in enumerate(points):
        quiet, evaluated = [], []
        for state_index in range(len(states)):
            data = spice.read_wrdata(Path(folder) / f"point{index}_state{state_index}.txt")
            flags = jobs.outcomes(data, output, len(names), corner["vdd"])
            quiet.append(dict(zip(names, flags[0])))
            evaluated.append(dict(zip(names, flags[1])))
        found.append(judge({name: all(state[name] for state in quiet) for name in names},
                           {name: all(state[name] for state in evaluated) for name in names}))
    return found


def between_points(window):
    """Data and clock slews, in s, at which interpolated values are checked: the stated
    point of the datasheets where it is no table point, and the centre of every table cell."""
    data_slews, clock_slews = window["setup"]["data_slews"], window["setup"]["clock_slews"]
    if data_slews != window["hold"]["data_slews"] or clock_slews != window["hold"]["clock_slews"]:
        raise WindowError("the setup and the hold tables have different axes")
    found = []
    on_axes = any(math.isclose(STATED_SLEW, slew, rel_tol=1e-6) for slew in data_slews) and \
        any(math.isclose(STATED_SLEW, slew, rel_tol=1e-6) for slew in clock_slews)
    if not on_axes:
        found.append((STATED_SLEW, STATED_SLEW))
    for row in range(len(data_slews) - 1):
        for column in range(len(clock_slews) - 1):
            found.append(((data_slews[row] + data_slews[row + 1]) / 2,
                          (clock_slews[column] + clock_slews[column + 1]) / 2))
    return found


def interpolated(window, data_slew, clock_slew, where):
    """Setup and hold of a pin's tables at a pair of slews, as STA interpolates them."""
    values = {}
    for kind in ("setup", "hold"):
        table = window[kind]
        try:
            values[kind] = tables.bilinear([table["data_slews"], table["clock_slews"]],
                                           table["values"], data_slew, clock_slew, where)
        except tables.LibertyError as error:
            raise WindowError(str(error)) from error
    return values


def point_transients(cell, pin):
    """Transients of one point of pin: one for each side state."""
    return len(cell.side_states(pin, cell.output_of(pin)))


def signoff_preamble(title):
    """Models and netlist that signoff hands to a bench command."""
    lines = [f"* {title}"]
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not Path(path).is_file():
            raise WindowError(f"{variable} names no file; run this check from signoff")
        lines.append(f".include {path}")
    lines.append(spice.OPTIONS)
    return "\n".join(lines) + "\n"


def signoff_corner():
    """The corner of the library that signoff names in SIGNOFF_CORNER."""
    corners = {corner["name"]: corner for corner in kit.corners()}
    name = os.environ.get("SIGNOFF_CORNER")
    if name not in corners:
        raise WindowError(f"SIGNOFF_CORNER is {name!r}, which is no corner of the library")
    return corners[name]


def report(points, found, place, sound):
    """Print a line for each point with its failures, and return their count."""
    count = 0
    for point in points:
        problems = found[id(point)]
        print(f"[window] {point['pin']}{place} slews {point['data_slew'] * 1e12:.1f} and "
              f"{point['clock_slew'] * 1e12:.1f} ps, setup {point['setup'] * 1e12:.1f} ps, "
              f"hold {point['hold'] * 1e12:.1f} ps: {'; '.join(problems) or sound}", flush=True)
        count += len(problems)
    return count


def bench_start(argv, description, run):
    """The cell named on the command line, the corner that signoff names and the run folder
    of a bench under signoff."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    cell = Cell.load(args.cell)
    corner = signoff_corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / run)) / run
    return cell, corner, folder


def main(argv=None):
    try:
        cell, corner, folder = bench_start(argv, __doc__, "window")
        name = corner["name"]
        windows = read_windows(kit.committed_liberty(corner), cell.name, cell.clocks[0])
        data_pins = [pin for pin in cell.pins if pin not in cell.clocks]
        missing = [pin for pin in data_pins if pin not in windows]
        if missing:
            raise WindowError(f"no window constraints for {', '.join(missing)}")
        preamble = signoff_preamble(f"{cell.name} falling-input window at {name}")
        thresholds = kit.read_header()["thresholds"]
        points = []
        for pin in data_pins:
            setup, hold = windows[pin]["setup"], windows[pin]["hold"]
            for row, data_slew in enumerate(setup["data_slews"]):
                for column, clock_slew in enumerate(setup["clock_slews"]):
                    points.append({"pin": pin, "data_slew": data_slew, "clock_slew": clock_slew,
                                   "setup": float(setup["values"][row][column]),
                                   "hold": float(hold["values"][row][column])})
        between = []
        for pin in data_pins:
            for data_slew, clock_slew in between_points(windows[pin]):
                where = (f"{pin} at {data_slew * 1e12:.1f} ps and {clock_slew * 1e12:.1f} ps "
                         f"of clock slew")
                values = interpolated(windows[pin], data_slew, clock_slew, where)
                between.append(dict(values, pin=pin, data_slew=data_slew, clock_slew=clock_slew))
        transients = sum(point_transients(cell, point["pin"]) for point in points + between)
        print(f"[window] {cell.name} at {name}: {len(points) + len(between)} points, "
              f"{transients} transients", flush=True)
        # One run for each pin's table points and one for its points between them
        runs = [(pin, kind, [point for point in group if point["pin"] == pin], names)
                for pin in data_pins
                for kind, group, names in (("table", points, list(offsets(0.0, 0.0))),
                                           ("between", between, ["setup", "hold"]))]
        runs = [run for run in runs if run[2]]
        with ThreadPoolExecutor(max_workers=spice.cores()) as pool:
            results = list(pool.map(
                lambda run: check_pin(cell, corner, thresholds, preamble, run[2], run[3],
                                      folder / f"{run[0]}_{run[1]}"), runs))
        found = {id(point): problems for (_, _, group, _), problems in zip(runs, results)
                 for point, problems in zip(group, problems)}
    except (WindowError, DeclarationError, kit.KitError, spice.SimulationError,
            measure.MeasureError) as error:
        print(f"[window] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    failures = report(points, found, "", "works at the values, disturbed 30% short")
    between_failures = report(between, found, " between the table points,",
                              "works at the interpolated values")
    print(f"failures = {failures}", flush=True)
    print(f"between_failures = {between_failures}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
