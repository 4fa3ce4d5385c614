"""Characterisation of the library at every corner."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from char import flop, jobs, kit, liberty, measure, search, spice
from char.cell import Cell, DeclarationError
from char.tables import LibertyError, unit_sizes

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GENERATOR = "char/run.py from the cells' declarations and extracted netlists"
PENDING = ROOT / "signoff" / "pending"
CAPACITANCE_POINT = (2, 0)    # slew and load indices of the reported pin capacitance


class CharacterisationError(RuntimeError):
    pass


def ngspice_version(ngspice="ngspice"):
    """The version that ngspice prints, such as ngspice-45."""
    try:
        result = subprocess.run([ngspice, "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CharacterisationError(f"ngspice cannot be started: {error}") from error
    found = re.search(r"ngspice-[0-9][0-9.]*", result.stdout)
    if result.returncode != 0 or not found:
        raise CharacterisationError("ngspice -v names no version")
    return found.group(0)


def library_scales(header):
    try:
        return unit_sizes(header["units"], "the kit's header")
    except LibertyError as error:
        raise CharacterisationError(str(error)) from error


def flop_plan(cell, corner, header, netlist, folder):
    """The jobs of a flip-flop at one corner, the constraint searches of each output edge first
    as the longest."""
    return [*[(f"constraints_{edge}", ("constraints", edge),
               lambda edge=edge: flop.run_constraints(cell, corner, netlist, header,
                                                      folder / f"constraints_{edge}", edge))
              for edge in flop.EDGES],
            ("clock_arcs", ("clock_arcs",),
             lambda: flop.run_arcs(cell, corner, netlist, header, folder / "clock_arcs",
                                   CAPACITANCE_POINT[0])),
            ("leakage", ("leakage",),
             lambda: flop.run_leakage(cell, corner, netlist, header, folder / "leakage"))]


def plan(cell, corner, header, netlist, folder):
    """Every job of one cell at one corner, as (name, key, function) triples."""
    if cell.flops:
        return flop_plan(cell, corner, header, netlist, folder)
    found = []
    for output in cell.outputs:
        for pin in cell.pins:
            edges = ["rise", "fall"] if pin in cell.clocks else ["rise"]
            states = cell.side_states(pin, output)
            if not states:
                continue
            for edge in edges:
                arc = {"pin": pin, "in_edge": edge, "out_edge": edge, "output": output}
                name = f"arc_{pin}_{output}_{edge}"
                found.append((name, ("arc", output, pin, edge),
                              lambda arc=arc, states=states, name=name:
                              jobs.run_arc_states(cell, corner, arc, states, netlist, header,
                                                  folder / name)))
    for pin in cell.pins:
        if pin in cell.clocks:
            continue
        name = f"window_{pin}"
        found.append((name, ("window", pin),
                      lambda pin=pin, name=name:
                      search.run_window(cell, corner, pin, netlist, header, folder / name)))
    found.append(("leakage", ("leakage",),
                  lambda: jobs.run_leakage(cell, corner, netlist, header, folder / "leakage")))
    slew = header["delay_axes"][0][CAPACITANCE_POINT[0]] * 1e-9
    found.append(("fall_capacitance", ("fall_capacitance",),
                  lambda: jobs.run_fall_capacitance(cell, corner, netlist, header,
                                                    folder / "fall_capacitance", slew)))
    return found


def assemble_flop(cell, header, outcomes):
    """Library values of a flip-flop at one corner from the outcomes of its jobs."""
    scales = library_scales(header)
    time_scale, capacitance_scale = scales["time"], scales["capacitance"]
    energy_scale = capacitance_scale  # C V^2 with the voltage unit of 1 V
    arcs = outcomes[("clock_arcs",)]
    clock = cell.clocks[0]
    result = {"arcs": {}, "capacitance": {}, "constraints": {}, "leakage": {},
              "clock_energy": {edge: values / energy_scale
                               for edge, values in arcs["clock_energy"].items()},
              "input_energy": {pin: {edge: values / energy_scale
                                     for edge, values in edges.items()}
                               for pin, edges in arcs["input_energy"].items()}}
    for output, edges in arcs["outputs"].items():
        result["arcs"][output] = {clock: {edge: {
            "delay": tables["delay"] / time_scale, "slew": tables["slew"] / time_scale,
            "energy": tables["energy"] / energy_scale} for edge, tables in edges.items()}}
    for pin, found in arcs["capacitance"].items():
        rise, fall = found["rise"] / capacitance_scale, found["fall"] / capacitance_scale
        result["capacitance"][pin] = {"rise": rise, "fall": fall, "capacitance": max(rise, fall)}
    # Each output edge's job gives the setup of one data edge and the hold of the other
    for edge in flop.EDGES:
        for pin, kinds in outcomes[("constraints", edge)]["tables"].items():
            for kind, tables in kinds.items():
                result["constraints"].setdefault(pin, {}).setdefault(kind, {}).update(
                    {data_edge: table / time_scale for data_edge, table in tables.items()})
    for when, power in outcomes[("leakage",)]["powers"].items():
        result["leakage"][when] = power / scales["power"]
    return result


def assemble(cell, header, outcomes):
    """Library values of one cell at one corner from the outcomes of its jobs."""
    if cell.flops:
        return assemble_flop(cell, header, outcomes)
    scales = library_scales(header)
    time_scale, capacitance_scale = scales["time"], scales["capacitance"]
    energy_scale = capacitance_scale  # C V^2 with the voltage unit of 1 V
    result = {"arcs": {}, "capacitance": {}, "constraints": {}, "leakage": {}}
    for key, outcome in outcomes.items():
        if key[0] != "arc":
            continue
        _, output, pin, edge = key
        tables = outcome["tables"]
        result["arcs"].setdefault(output, {}).setdefault(pin, {})[edge] = {
            "delay": tables["delay"] / time_scale,
            "slew": tables["slew"] / time_scale,
            "energy": tables["energy"] / energy_scale,
            "capacitance": tables["capacitance"] / capacitance_scale}
    # Take a data pin's rise from the output that it drives, and the clock's from the first
    falling = outcomes[("fall_capacitance",)]["capacitance"]
    for pin in cell.pins:
        output = cell.outputs[0] if pin in cell.clocks else cell.output_of(pin)
        arcs = result["arcs"].get(output, {}).get(pin)
        if not arcs:
            raise CharacterisationError(f"{cell.name}: no arc from {pin} to {output}")
        rise = arcs["rise"]["capacitance"][CAPACITANCE_POINT]
        if pin in cell.clocks:
            fall = arcs["fall"]["capacitance"][CAPACITANCE_POINT]
        else:
            fall = falling[pin] / capacitance_scale
        result["capacitance"][pin] = {"rise": rise, "fall": fall,
                                      "capacitance": max(rise, fall)}
    for pin in cell.pins:
        if pin in cell.clocks:
            continue
        size = len(header["window_axis"])
        setup, hold = np.full((size, size), np.nan), np.full((size, size), np.nan)
        window = outcomes[("window", pin)]
        for row in range(size):
            for column in range(size):
                found = window["points"][(row, column)]
                setup[row, column] = found["setup"] / time_scale
                hold[row, column] = (found["hold"] + window["lift"][row][column]) / time_scale
        result["constraints"][pin] = {"setup": setup, "hold": hold}
    for when, power in outcomes[("leakage",)]["powers"].items():
        result["leakage"][when] = power / scales["power"]
    return result


def timed(job):
    started = time.monotonic()
    outcome = job()
    outcome["seconds"] = time.monotonic() - started
    return outcome


def characterise(cells, corners, header, workers):
    """Run every job in one pool and return the results by corner and cell.

    The outcomes are gathered in the order of the plan, whatever order the jobs finish in."""
    tasks = {}
    planned = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for corner in corners:
            for cell in cells:
                netlist = BUILD / "extracted" / f"{cell.name}.spice"
                if not netlist.is_file():
                    raise CharacterisationError(f"{cell.name}: no extracted netlist at "
                                                f"{netlist.relative_to(ROOT)}; run make extract")
                folder = BUILD / "char" / cell.name / corner["name"]
                shutil.rmtree(folder, ignore_errors=True)
                for name, key, job in plan(cell, corner, header, netlist, folder):
                    planned.append((job, (corner["name"], cell.name, name, key)))
        # Start the flip-flops' constraint searches first, as the longest jobs, and gather
        # the outcomes in the order of the plan
        order = {label: index for index, (_, label) in enumerate(planned)}
        planned.sort(key=lambda entry: entry[1][3][0] != "constraints")
        for job, label in planned:
            tasks[pool.submit(timed, job)] = label
        total = len(tasks)
        for done, future in enumerate(as_completed(tasks), start=1):
            corner_name, cell_name, name, _ = tasks[future]
            try:
                outcome = future.result()
            except (spice.SimulationError, measure.MeasureError, DeclarationError) as error:
                for other in tasks:
                    other.cancel()
                raise CharacterisationError(str(error)) from error
            copies = (f" of {outcome['copies']} copies" if "copies" in outcome else "")
            print(f"[char] {done}/{total} {cell_name} {corner_name} {name}: "
                  f"{outcome['transients']} transients{copies} in {outcome['seconds']:.1f} s",
                  flush=True)
    outcomes = {}
    records = []
    for future, (corner_name, cell_name, name, key) in sorted(tasks.items(),
                                                               key=lambda item: order[item[1]]):
        outcome = future.result()
        outcomes.setdefault((corner_name, cell_name), {})[key] = outcome
        records.append({"corner": corner_name, "cell": cell_name, "name": name, "key": key,
                        "transients": outcome["transients"], "seconds": outcome["seconds"],
                        "copies": outcome.get("copies", outcome["transients"])})
    return outcomes, records


def pending_rows(path=None):
    """Names of the rows of signoff/pending."""
    path = Path(path or PENDING)
    if not path.is_file():
        raise CharacterisationError(f"{path} is missing, so no unmet figure can be checked")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def bracket_text(bracket):
    passing, failing = bracket
    return f"passing at {passing * 1e12:.3f} ps, failing at {failing * 1e12:.3f} ps"


def check_unmet(outcomes, header, listed):
    """Refuse an unresolved window limit that signoff/pending does not list, and a listed
    one that now resolves; print each listed limit that is unmet."""
    axis = header["window_axis"]
    centres = search.centres(axis)
    for (corner_name, cell_name), found in outcomes.items():
        unmet_by_pin = {}
        for key, outcome in found.items():
            if key[0] == "window":
                pin = key[1]
                unmet = unmet_by_pin.setdefault(pin, [])
                places = [(f"at data slew {axis[row]:g} ns and clock slew {axis[column]:g} ns",
                           point) for (row, column), point in sorted(outcome["points"].items())]
                places += [(f"at the centre of a table cell, data slew {centres[key][0]:g} ns "
                            f"and clock slew {centres[key][1]:g} ns", point)
                           for key, point in sorted(outcome["centres"].items())]
                for place, point in places:
                    for state, kind in point["unresolved"]:
                        bracket = point["brackets"][state][search.LIMITS.index(kind)]
                        unmet.append(f"{cell_name} {corner_name} {pin}: the {kind} {place}, "
                                     f"side state {state}, is not resolved "
                                     f"({bracket_text(bracket)})")
            elif key[0] == "constraints":
                full = header["flop_axis"]
                for pin in outcome["pins"]:
                    unmet_by_pin.setdefault(pin, [])
                for pin, kind, edge, (data_index, clock_index), (low, high) in \
                        outcome["unresolved"]:
                    unmet_by_pin[pin].append(
                        f"{cell_name} {corner_name} {pin}: the {kind} of a {edge} data edge at "
                        f"data slew {full[data_index]:g} ns and clock slew "
                        f"{full[clock_index]:g} ns is not resolved (failing at "
                        f"{low * 1e12:.3f} ps, passing at {high * 1e12:.3f} ps)")
        for pin, unmet in unmet_by_pin.items():
            row = f"project:char:{cell_name}/{pin}/{corner_name}"
            if unmet and row not in listed:
                raise CharacterisationError("; ".join(unmet))
            if not unmet and row in listed:
                raise CharacterisationError(f"{cell_name} {corner_name} {pin}: every constraint "
                                            f"limit resolves, but signoff/pending still lists "
                                            f"{row}")
            for text in unmet:
                print(f"[char] unmet and listed as {row}: {text}", flush=True)


def summary(records, workers):
    """Lines of the time and transient count of every window job and every cell's arcs."""
    groups = {}
    for record in records:
        kind = record["key"][0]
        if kind == "window":
            label = f"{record['cell']} {record['key'][1]} window"
        elif kind == "arc":
            label = f"{record['cell']} delay arcs"
        elif kind in ("constraints", "clock_arcs", "leakage") and \
                Cell.load(record["cell"]).flops:
            label = f"{record['cell']} flip-flop"
        else:
            continue
        entry = groups.setdefault(label, {})
        count, copies, seconds = entry.get(record["corner"], (0, 0, 0.0))
        entry[record["corner"]] = (count + record["transients"], copies + record["copies"],
                                   seconds + record["seconds"])
    lines = []
    for label, entry in groups.items():
        parts = [f"{corner} {count} transients of {copies} copies in {seconds:.1f} s"
                 for corner, (count, copies, seconds) in entry.items()]
        count = sum(value[0] for value in entry.values())
        copies = sum(value[1] for value in entry.values())
        seconds = sum(value[2] for value in entry.values())
        lines.append(f"{label}: {', '.join(parts)}; together {count} transients of {copies} "
                     f"copies in {seconds:.1f} s, {seconds / workers:.1f} s over {workers} "
                     f"workers")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every cell)")
    parser.add_argument("--jobs", type=int, default=spice.cores(),
                        help="ngspice runs at once (default: the number of cores)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        names = args.cells or sorted(path.parent.name for path in ROOT.glob("cells/*/cell.toml"))
        cells = [Cell.load(name) for name in names]
        header = kit.read_header()
        corners = kit.corners()
        run = (f"make char: char/run.py with {ngspice_version()} on the netlists of "
               f"signoff extract, at {', '.join(corner['name'] for corner in corners)}")
        # Remove the old libraries, so that a failed run leaves none to be mistaken for new
        for corner in corners:
            (BUILD / "lib" / f"{corner['library']}.lib").unlink(missing_ok=True)
        workers = max(1, args.jobs)
        outcomes, records = characterise(cells, corners, header, workers)
        for line in summary(records, workers):
            print(f"[char] {line}", flush=True)
        check_unmet(outcomes, header, pending_rows())
        for corner in corners:
            results = [(cell, assemble(cell, header, outcomes[(corner["name"], cell.name)]))
                       for cell in cells]
            path = BUILD / "lib" / f"{corner['library']}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty.write(corner["library"], corner, header, results,
                                         GENERATOR, run))
            print(f"[char] wrote {path.relative_to(ROOT)}", flush=True)
    except (CharacterisationError, DeclarationError, kit.KitError, spice.SimulationError,
            measure.MeasureError, LibertyError) as error:
        print(f"[char] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    counts = {}
    for record in records:
        key = (record["cell"], record["corner"])
        counts[key] = counts.get(key, 0) + record["transients"]
    for (cell_name, corner_name), count in sorted(counts.items()):
        print(f"[char] {cell_name} at {corner_name}: {count} transients", flush=True)
    print(f"[char] {sum(counts.values())} transients in {time.monotonic() - started:.0f} s "
          f"with {args.jobs} workers", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
