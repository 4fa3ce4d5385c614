"""Check of the falling-input window constraints against fresh transients."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import jobs, kit, measure, spice, tables
from char.cell import Cell, DeclarationError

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
    """Failures of one point, from the outcomes at the four offsets of offsets()."""
    failures = []
    if not quiet["setup"]:
        failures.append("the output glitches with the data falling at the setup")
    if quiet["setup_short"]:
        failures.append("the output stays quiet with the setup cut short")
    if not evaluated["hold"]:
        failures.append("the output does not evaluate with the data falling at the hold")
    if evaluated["hold_short"]:
        failures.append("the output still evaluates with the hold cut short")
    return failures


def check_point(cell, corner, thresholds, preamble, point):
    """Failures of the four data edges of one table point, from one transient a side state.

    The point must work in every side state, and the value cut short must disturb the
    cell in at least one, the state that set it."""
    output = cell.output_of(point["pin"])
    edges = offsets(point["setup"], point["hold"])
    names = list(edges)
    quiet, evaluated = [], []
    for index, state in enumerate(cell.side_states(point["pin"], output)):
        deck = jobs.constraint_deck(cell, corner, point["pin"], state, None,
                                    [edges[name] for name in names],
                                    jobs.ramp_time(point["data_slew"], thresholds, "fall"),
                                    jobs.ramp_time(point["clock_slew"], thresholds, "rise"),
                                    preamble)
        folder = Path(point["folder"]) / f"state{index}"
        spice.run(deck, folder, "window")
        flags = jobs.outcomes(spice.read_wrdata(folder / "sweep.txt"), output, len(names),
                              corner["vdd"])
        quiet.append(dict(zip(names, flags[0])))
        evaluated.append(dict(zip(names, flags[1])))
    return judge({name: all(state[name] for state in quiet) for name in names},
                 {name: all(state[name] for state in evaluated) for name in names})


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        cell = Cell.load(args.cell)
        corners = {corner["name"]: corner for corner in kit.corners()}
        name = os.environ.get("SIGNOFF_CORNER")
        if name not in corners:
            raise WindowError(f"SIGNOFF_CORNER is {name!r}, which is no corner of the library")
        corner = corners[name]
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "window")) / "window"
        windows = read_windows(ROOT / "lib" / f"{corner['library']}.lib", cell.name,
                               cell.clocks[0])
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
                                   "hold": float(hold["values"][row][column]),
                                   "folder": folder / f"{pin}_{row}{column}"})
        transients = sum(point_transients(cell, point["pin"]) for point in points)
        print(f"[window] {cell.name} at {name}: {len(points)} points, {transients} transients",
              flush=True)
        with ThreadPoolExecutor(max_workers=spice.cores()) as pool:
            found = list(pool.map(lambda point: check_point(cell, corner, thresholds, preamble,
                                                            point), points))
    except (WindowError, DeclarationError, kit.KitError, spice.SimulationError,
            measure.MeasureError) as error:
        print(f"[window] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    failures = 0
    for point, problems in zip(points, found):
        verdict = "; ".join(problems) if problems else "works at the values, disturbed 30% short"
        print(f"[window] {point['pin']} slews {point['data_slew'] * 1e12:.1f} and "
              f"{point['clock_slew'] * 1e12:.1f} ps, setup {point['setup'] * 1e12:.1f} ps, "
              f"hold {point['hold'] * 1e12:.1f} ps: {verdict}", flush=True)
        failures += len(problems)
    print(f"failures = {failures}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
