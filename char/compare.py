"""Comparison of two Liberty files."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from char import bench_log, point, tables

DELAY_SHARE = 0.005     # delays and output transitions, as a share of the value before
WINDOW_PS = 0.75        # setup and hold limits, in ps
GENERATOR = "char/compare.py"
TAG = "compare"

DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
WINDOW_TYPES = ("setup_rising", "hold_rising")
WINDOW_TABLES = ("rise_constraint", "fall_constraint")
KINDS = ("delay", "slew", "window")
LIMITS = {"delay": DELAY_SHARE, "slew": DELAY_SHARE, "window": WINDOW_PS}
TIME_VARIABLES = point.SLEW_VARIABLES | point.CONSTRAINT_VARIABLES
AXIS_TOLERANCE = 1e-9

# Let a difference at the limit itself pass. Scaling the written values to ps can put
# such a difference a few units of the last place above the limit.
ROUNDING = 1e-9


class CompareError(RuntimeError):
    pass


def table_kind(timing_type, name, where):
    """Which figure a table of a timing group holds: delay, slew or window."""
    if name in DELAY_TABLES:
        return "delay"
    if name in SLEW_TABLES:
        return "slew"
    if name in WINDOW_TABLES and timing_type in WINDOW_TYPES:
        return "window"
    raise tables.LibertyError(f"{where}: a {timing_type} group holds a {name} table, "
                              "which the comparison cannot judge")


def group_key(pin, timing, where):
    """Pin, related pin, timing type, timing sense and condition of a timing group."""
    return (pin, tables.text(timing, "related_pin", where),
            tables.text(timing, "timing_type", where, "combinational"),
            tables.text(timing, "timing_sense", where, ""),
            tables.text(timing, "when", where, ""))


def group_label(key):
    """A timing group in words, such as X, related CLK, combinational."""
    pin, related, timing_type, sense, when = key
    words = f"{pin}, related {related}, " + (f"{sense} " if sense else "") + timing_type
    return words + (f", when {when}" if when else "")


def read_table(library, group, scales, where):
    """Variables and axes of a table in ps and fF, and its values in ps."""
    axes, values, variables = point.table(library, group, where)
    scaled = []
    for variable, axis in zip(variables, axes):
        if variable in TIME_VARIABLES:
            factor = scales["time"]
        elif variable in point.LOAD_VARIABLES:
            factor = scales["capacitance"]
        else:
            raise tables.LibertyError(f"{where}: the axis variable {variable} is neither "
                                      "a transition nor a load")
        scaled.append((variable, [value * factor for value in axis]))
    return {"axes": scaled, "values": np.asarray(values, dtype=float) * scales["time"]}


def read_group(library, timing, key, scales, where):
    """The tables of one timing group, by name."""
    found = {}
    for group in timing.groups:
        name = group.group_name
        place = f"{where}, {name}"
        table_kind(key[2], name, place)
        if name in found:
            raise tables.LibertyError(f"{place}: the table is given twice")
        found[name] = read_table(library, group, scales, place)
    if not found:
        raise tables.LibertyError(f"{where}: the timing group holds no table")
    if key[2] in WINDOW_TYPES and not any(name in found for name in WINDOW_TABLES):
        raise tables.LibertyError(f"{where}: the {key[2]} group has no rise_constraint or "
                                  "fall_constraint")
    return found


def read_figures(path):
    """The timing tables of every cell of a Liberty file, in ps and fF.

    Gives the path, the library name and, by cell, its pin names and its timing
    groups by group_key(), each a dictionary of tables by name."""
    library = tables.read_library(path)
    where = str(path)
    scales = point.library_scales(library, where)
    cells = {}
    for cell in library.get_groups("cell"):
        name = tables.name_of(cell)
        at_cell = f"{where}, cell {name}"
        if name in cells:
            raise tables.LibertyError(f"{at_cell}: the cell is given twice")
        pins, groups = [], {}
        for pin in cell.get_groups("pin"):
            pin_name = tables.name_of(pin)
            at_pin = f"{at_cell}, pin {pin_name}"
            if pin_name in pins:
                raise tables.LibertyError(f"{at_pin}: the pin is given twice")
            pins.append(pin_name)
            for timing in pin.get_groups("timing"):
                key = group_key(pin_name, timing, at_pin)
                place = f"{at_cell}, timing {group_label(key)}"
                if key in groups:
                    raise tables.LibertyError(f"{place}: the timing group is given twice")
                groups[key] = read_group(library, timing, key, scales, place)
        if not groups:
            raise tables.LibertyError(f"{at_cell}: the cell has no timing group")
        cells[name] = {"pins": pins, "groups": groups}
    if not cells:
        raise tables.LibertyError(f"{where}: the library has no cell")
    return {"path": Path(path), "library": tables.name_of(library), "cells": cells}


def table_count(figures):
    return sum(len(group) for cell in figures["cells"].values()
               for group in cell["groups"].values())


def axis_text(axis):
    variable, values = axis
    return f"{variable} ({', '.join(f'{value:g}' for value in values)})"


def same_axes(before, after):
    return all(first[0] == second[0] and len(first[1]) == len(second[1])
               and all(math.isclose(x, y, rel_tol=AXIS_TOLERANCE, abs_tol=AXIS_TOLERANCE)
                       for x, y in zip(first[1], second[1]))
               for first, second in zip(before, after))


def only_in(first, second, path, what, label=str):
    """Names of first that second lacks, each with the file that holds it."""
    return [f"{what} {label(name)} is only in {path}" for name in first if name not in second]


def structure_differences(before, after):
    """Cells, pins, timing groups and tables that one file holds and the other lacks,
    and tables whose axes differ."""
    old_path, new_path = before["path"], after["path"]
    first, second = before["cells"], after["cells"]
    found = only_in(first, second, old_path, "cell") + only_in(second, first, new_path, "cell")
    for name in (name for name in first if name in second):
        old, new = first[name], second[name]
        old_groups, new_groups = old["groups"], new["groups"]
        found += [f"cell {name}: {line}" for line in
                  only_in(old["pins"], new["pins"], old_path, "pin")
                  + only_in(new["pins"], old["pins"], new_path, "pin")
                  + only_in(old_groups, new_groups, old_path, "timing", group_label)
                  + only_in(new_groups, old_groups, new_path, "timing", group_label)]
        for key in (key for key in old_groups if key in new_groups):
            place = f"cell {name}: timing {group_label(key)}"
            old_tables, new_tables = old_groups[key], new_groups[key]
            found += [f"{place}: {line}" for line in
                      only_in(old_tables, new_tables, old_path, "table")
                      + only_in(new_tables, old_tables, new_path, "table")]
            for table in (table for table in old_tables if table in new_tables):
                old_axes, new_axes = old_tables[table]["axes"], new_tables[table]["axes"]
                if not same_axes(old_axes, new_axes):
                    found.append(f"{place}: the axes of {table} differ, "
                                 f"{' by '.join(map(axis_text, old_axes))} in {old_path} "
                                 f"against {' by '.join(map(axis_text, new_axes))} "
                                 f"in {new_path}")
    return found


def shares(before, after):
    """Differences relative to the values before, zero where both are zero and
    infinite where only the value before is."""
    change = after - before
    with np.errstate(divide="ignore", invalid="ignore"):
        found = change / np.abs(before)
    found[(before == 0) & (change == 0)] = 0.0
    return found


def compare(before, after):
    """Largest delay, slew and window difference of every cell, and its verdict.

    Takes two results of read_figures(). Gives, by cell, an entry for each of delay, slew
    and window, None where the cell has no such table, else the signed difference (a share
    of the value before for delay and slew, ps for window), both values in ps and the place;
    and agrees, true where every difference is within its limit. Raises CompareError
    where the files differ in library, cells, pins, timing groups, tables or axes."""
    if before["library"] != after["library"]:
        raise CompareError(f"{before['path']} holds library {before['library']} and "
                           f"{after['path']} {after['library']}, not the same corner")
    differences = structure_differences(before, after)
    if differences:
        shown = "; ".join(differences[:5])
        more = f"; and {len(differences) - 5} more" if len(differences) > 5 else ""
        raise CompareError(f"{before['path']} and {after['path']} do not hold the same "
                           f"groups: {shown}{more}")
    results = {}
    for name, cell in before["cells"].items():
        worst = dict.fromkeys(KINDS)
        for key, group in cell["groups"].items():
            for table, found in group.items():
                kind = table_kind(key[2], table, name)
                old = found["values"]
                new = after["cells"][name]["groups"][key][table]["values"]
                difference = new - old if kind == "window" else shares(old, new)
                index = np.unravel_index(int(np.argmax(np.abs(difference))), difference.shape)

                # Keep the first of equal differences
                if worst[kind] is not None and abs(difference[index]) <= abs(
                        worst[kind]["difference"]):
                    continue
                worst[kind] = {"difference": float(difference[index]),
                               "before": float(old[index]), "after": float(new[index]),
                               "pin": key[0], "related_pin": key[1], "timing_type": key[2],
                               "timing_sense": key[3], "when": key[4], "table": table,
                               "index": tuple(int(i) for i in index)}
        worst["agrees"] = all(worst[kind] is None or within(kind, worst[kind]["difference"])
                              for kind in KINDS)
        results[name] = worst
    return results


def within(kind, difference):
    return abs(difference) <= LIMITS[kind] * (1 + ROUNDING)


def place_text(entry):
    """Where a difference lies, such as X, related CLK, combinational, cell_rise [2][3]."""
    key = tuple(entry[name] for name in ("pin", "related_pin", "timing_type", "timing_sense",
                                         "when"))
    row, column = entry["index"]
    return f"{group_label(key)}, {entry['table']} [{row}][{column}]"


def difference_text(kind, entry):
    if entry is None:
        return "no table"
    if kind == "window":
        size = f"{entry['difference']:+.3f} ps"
    else:
        size = f"{entry['difference'] * 100:+.3f}%"
    return f"{size} at {place_text(entry)}"


def cell_line(name, result):
    figures = ", ".join(f"{kind} {difference_text(kind, result[kind])}" for kind in KINDS)
    return f"{name}: {figures}: {'agrees' if result['agrees'] else 'DIFFERS'}"


def failures(name, result):
    """One line for each figure of a cell that is past its limit."""
    found = []
    for kind in KINDS:
        entry = result[kind]
        if entry is None or within(kind, entry["difference"]):
            continue
        limit = f"{WINDOW_PS} ps" if kind == "window" else f"{DELAY_SHARE * 100:g}%"
        found.append(f"{name} {kind} {difference_text(kind, entry)}, {entry['before']:.4g} ps "
                     f"before and {entry['after']:.4g} ps after, past {limit}")
    return found


def report(pairs, about=""):
    """Markdown report of compared pairs, each a tuple of before, after and compare(), with
    a paragraph that says where the files came from."""
    lines = [f"<!-- Generated by {GENERATOR} from "
             f"{', '.join(f'{before} and {after}' for before, after, _ in pairs)}; "
             "do not edit. -->",
             "",
             "# Liberty tables before and after a characteriser change",
             "",
             f"Delays and output transitions must agree within {DELAY_SHARE * 100:g}% of the "
             f"value before, setup and hold limits within {WINDOW_PS} ps. Each difference "
             "is the largest of its cell, at pin, related pin, timing type, table "
             "and zero-based [row][column]."]
    if about:
        lines += ["", about]
    for before, after, results in pairs:
        lines += ["", f"## {before} against {after}", "",
                  "| cell | largest delay difference | largest slew difference "
                  "| largest window difference | verdict |",
                  "|---|---|---|---|---|"]
        for name, result in results.items():
            cells = [difference_text(kind, result[kind]).replace("|", "\\|") for kind in KINDS]
            verdict = "agrees" if result["agrees"] else "**differs**"
            lines.append(f"| {name} | {' | '.join(cells)} | {verdict} |")
    verdicts = [result["agrees"] for _, _, results in pairs for result in results.values()]
    lines += ["", f"Verdict: {verdicts.count(False)} of {len(verdicts)} cells differ."
              if False in verdicts else "Verdict: every cell agrees."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", metavar="LIB",
                        help="Liberty file before and after, again for each further pair")
    parser.add_argument("--report", help="Markdown report to write")
    parser.add_argument("--about", default="",
                        help="a paragraph for the report on where the files came from")
    args = parser.parse_args(argv)

    # Pair the files
    if len(args.files) % 2:
        return bench_log.cannot_run(TAG, f"{len(args.files)} files given, not pairs of a "
                                    "file before and a file after")
    pairs = list(zip(args.files[::2], args.files[1::2]))

    # Compare each pair
    compared, found = [], []
    try:
        for before_path, after_path in pairs:
            before, after = read_figures(before_path), read_figures(after_path)
            print(f"[{TAG}] read {before_path} ({len(before['cells'])} cells, "
                  f"{table_count(before)} tables) and {after_path} "
                  f"({len(after['cells'])} cells, {table_count(after)} tables)", flush=True)
            results = compare(before, after)
            for name, result in results.items():
                print(f"[{TAG}] {cell_line(name, result)}", flush=True)
                found += [f"{before_path} against {after_path}: {line}"
                          for line in failures(name, result)]
            compared.append((before_path, after_path, results))
    except (CompareError, tables.LibertyError) as error:
        return bench_log.cannot_run(TAG, error)

    # Write the report
    if args.report:
        try:
            Path(args.report).write_text(report(compared, args.about))
        except OSError as error:
            return bench_log.cannot_run(TAG, f"{args.report}: the report cannot be written "
                                        f"({error})")
        print(f"[{TAG}] wrote {args.report}", flush=True)

    return bench_log.verdict(TAG, found, f"every figure of {len(pairs)} pairs agrees")


if __name__ == "__main__":
    sys.exit(main())
