"""Datasheets of the library's cells."""

import argparse
import math
import re
import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from char import kit, point, tables
from char.cell import Cell, DeclarationError
from layout import template

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GENERATOR = "char/datasheet.py"
SUPPLIES = {"primary_power": "power supply", "primary_ground": "ground supply"}
SHORTEST_EVALUATE_NS = 100
DOMINO_KEYS = {"precharge_input_rule", "footing", "longest_evaluate_ns", "precharged"}


class DatasheetError(RuntimeError):
    pass


def leakage(cell, declaration, scales, where):
    """Leakage in every declared state and its mean, in pW."""
    values = {}
    for group in cell.get_groups("leakage_power"):
        when = tables.text(group, "when", f"{where}, leakage_power").replace(" ", "")
        if when in values:
            raise DatasheetError(f"{where}: two leakage_power groups share the state {when}")
        value = tables.number(group, "value", f"{where}, leakage_power {when}")
        values[when] = value * scales["power"]
    states = {}
    for state in declaration.get("leakage", []):
        when = state["when"].replace(" ", "")
        if when not in values:
            raise DatasheetError(f"{where}: no leakage_power for the state {state['name']} "
                                 f"({when})")
        states[state["name"]] = {"when": when, "value": values.pop(when)}
    if not states:
        raise DatasheetError(f"{where}: the declaration names no leakage state")
    if values:
        raise DatasheetError(f"{where}: leakage_power states that the declaration does not name: "
                             f"{', '.join(values)}")
    mean = tables.number(cell, "cell_leakage_power", where) * scales["power"]
    expected = sum(state["value"] for state in states.values()) / len(states)
    if not math.isclose(mean, expected, rel_tol=1e-3, abs_tol=1e-3 * scales["power"]):
        raise DatasheetError(f"{where}: cell_leakage_power {mean:g} pW is not the mean of the "
                             f"states, {expected:g} pW")
    return states, mean


def corner_figures(library, declaration, corner, where):
    """Every figure of the page at one corner, in ps, fF, pW and um2."""
    scales = point.library_scales(library, where)
    for key, expected in (("nom_voltage", corner["vdd"]), ("nom_temperature", corner["temp"])):
        if not math.isclose(tables.number(library, key, where), expected, rel_tol=1e-6):
            raise DatasheetError(f"{where}: {key} is not {expected:g}, the {corner['name']} "
                                 "corner's")
    comment = tables.text(library, "comment", where).strip()
    if not comment:
        raise DatasheetError(f"{where}: the comment naming the run is empty")
    cell = tables.find(library, "cell", declaration["name"], where)
    where = f"{where}, cell {declaration['name']}"
    capacitance = {}
    for name in list(declaration["clock_pins"]) + list(declaration["inputs"]):
        pin = tables.find(cell, "pin", name, where)
        value = tables.number(pin, "capacitance", f"{where}, pin {name}")
        capacitance[name] = value * scales["capacitance"]
    states, mean = leakage(cell, declaration, scales, where)
    found = {"comment": comment,
             "area": tables.number(cell, "area", where),
             "dont_use": tables.text(cell, "dont_use", where, default="false") == "true"}
    if declaration.get("flop"):
        check_flops(cell, declaration, where)
        found["arcs"] = point.flop_arcs(library, cell, declaration, scales, where)
        found["constraints"] = point.constraints(library, cell, declaration, scales, where)
    else:
        found["arcs"] = point.arcs(library, cell, declaration, scales, where)
        found["windows"] = point.windows(library, cell, declaration, scales, where)
    return dict(found, capacitance=capacitance, leakage=states, mean=mean,
                ports=port_rows(declaration, cell, where))


def check_flops(cell, declaration, where):
    """Check that the ff groups and output functions are the declared flip-flops."""
    groups = {}
    for group in cell.get_groups("ff"):
        state = tables.name_of(group)
        place = f"{where}, ff {state}"
        if state in groups:
            raise DatasheetError(f"{where}: ff {state} is given twice")
        groups[state] = (tables.text(group, "clocked_on", place),
                         tables.text(group, "next_state", place))
    for flop in declaration["flop"]:
        state = flop["state"]
        expected = (flop["clocked_on"], flop["next_state"])
        if state not in groups:
            raise DatasheetError(f"{where}: no ff group {state}")
        if groups.pop(state) != expected:
            raise DatasheetError(f"{where}: ff {state} is not clocked on {expected[0]} with "
                                 f"next_state {expected[1]}")
        pin = tables.find(cell, "pin", flop["output"], where)
        function = tables.text(pin, "function", f"{where}, pin {flop['output']}")
        if function.strip() != state:
            raise DatasheetError(f"{where}: the function of {flop['output']} is {function}, "
                                 f"not {state}")
    if groups:
        raise DatasheetError(f"{where}: ff groups that the declaration does not name: "
                             f"{', '.join(groups)}")


def port_rows(declaration, cell, where):
    roles = {}
    for name in declaration["clock_pins"]:
        roles[name] = ("input", "clock")
    for name in declaration["inputs"]:
        roles[name] = ("input", "data input")
    for name in declaration["outputs"]:
        roles[name] = ("output", "output")
    supplies = {tables.name_of(group): tables.text(group, "pg_type", where, "")
                for group in cell.get_groups("pg_pin")}
    rows = []
    for name in declaration["ports"]:
        if name in roles:
            pin = tables.find(cell, "pin", name, where)
            direction = tables.text(pin, "direction", f"{where}, pin {name}")
            if direction != roles[name][0]:
                raise DatasheetError(f"{where}: pin {name} is {direction} in Liberty and "
                                     f"{roles[name][0]} in the declaration")
            rows.append((name, *roles[name]))
        elif supplies.get(name) in SUPPLIES:
            rows.append((name, "inout", SUPPLIES[supplies[name]]))
        else:
            raise DatasheetError(f"{where}: port {name} is neither a declared pin nor a "
                                 "power or ground pg_pin")
    return rows


def corner_heading(corner):
    return f"{corner['name']}, {corner['vdd']:.2f} V, {corner['temp']:g} C"


def figure(value, digits):
    # Round the shortest decimal form half away from zero, so 181.95 gives 182.0 and not 181.9
    rounded = Decimal(repr(float(value))).quantize(Decimal(1).scaleb(-digits), ROUND_HALF_UP)
    text = f"{rounded:f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def duration(nanoseconds):
    """A time given in ns, written in us from a microsecond up."""
    if nanoseconds >= 1000:
        return f"{nanoseconds / 1000:g} us"
    return f"{nanoseconds:g} ns"


def cell_text(text):
    return str(text).replace("|", "\\|")


def markdown_table(heading, rows):
    lines = ["| " + " | ".join(heading) + " |", "|" + " --- |" * len(heading)]
    lines += ["| " + " | ".join(cell_text(item) for item in row) + " |" for row in rows]
    return lines


def check_declaration(declaration):
    flop = bool(declaration.get("flop"))
    for key in ("name", "function", "input_rule", "precharge_input_rule", "style", "footing",
                "sites", "longest_evaluate_ns", "ports", "inputs", "clock_pins", "outputs",
                "precharged", "leakage"):
        if flop and key in DOMINO_KEYS:
            continue
        if key not in declaration or declaration[key] in ("", [], None):
            raise DatasheetError(f"the declaration of {declaration.get('name', 'the cell')} "
                                 f"gives no {key}")
    if flop:
        Cell(declaration)
        return
    evaluate = declaration["longest_evaluate_ns"]
    if isinstance(evaluate, bool) or not isinstance(evaluate, (int, float)) \
            or evaluate < SHORTEST_EVALUATE_NS:
        raise DatasheetError(f"the declaration of {declaration['name']} gives a longest evaluate "
                             f"phase of {evaluate!r}, where at least {SHORTEST_EVALUATE_NS} ns "
                             "is specified")
    for entry in declaration["precharged"]:
        for key in ("node", "clock", "keepers", "footer"):
            if not entry.get(key):
                raise DatasheetError(f"the declaration of {declaration['name']} gives no {key} "
                                     f"for the precharged node {entry.get('node', '')}".rstrip())
        for keeper in entry["keepers"]:
            if not isinstance(keeper, dict) or not keeper.get("type") or not keeper.get("gate"):
                raise DatasheetError(f"the declaration of {declaration['name']} gives a keeper "
                                     f"without a type and a gate for the precharged node "
                                     f"{entry['node']}")


def keeper_text(keepers):
    """The keepers of one node, such as feedback, gated by X."""
    return " and ".join(f"{keeper['type']}, gated by {keeper['gate']}" for keeper in keepers)


def driven_outputs(declaration):
    """Each output with the data inputs that drive it, such as X for A and B."""
    cell = Cell(declaration)
    found = {}
    for pin in cell.inputs:
        found.setdefault(cell.output_of(pin), []).append(pin)
    return ", ".join(f"{output} for {' and '.join(pins)}" for output, pins in found.items())


def render(declaration, corners, libraries, figures):
    """The datasheet page from the declaration and the figures of every corner."""
    name = declaration["name"]
    flop = bool(declaration.get("flop"))
    headings = [corner_heading(corner) for corner in corners]
    first = figures[0]

    # Check that the corners agree on what the rows name
    clocks = "constraints" if flop else "windows"
    for corner, found in zip(corners, figures):
        agree = {"area": math.isclose(found["area"], first["area"], rel_tol=1e-9),
                 "ports": found["ports"] == first["ports"],
                 "dont_use attributes": found["dont_use"] == first["dont_use"],
                 "arcs": list(found["arcs"]) == list(first["arcs"]),
                 f"{'setup and hold' if flop else 'window'} clocks":
                 [window["clock"] for window in found[clocks].values()]
                 == [window["clock"] for window in first[clocks].values()]}
        for item, same in agree.items():
            if not same:
                raise DatasheetError(f"the {item} of {name} differ between {corners[0]['name']} "
                                     f"and {corner['name']}")

    sources = [f"cells/{name}/cell.toml", *libraries]
    lines = [f"<!-- Generated by {GENERATOR} from {', '.join(sources[:-1])} and {sources[-1]}; "
             "do not edit. -->",
             "", f"# {name}", ""]
    lines += flop_opening(declaration, first) if flop else domino_opening(declaration, first)

    # Describe ports and declaration
    lines += ["## Ports", ""]
    lines += markdown_table(["Pin", "Direction", "Use"], first["ports"])
    sites = int(declaration["sites"])
    lines += ["", "## Declaration", "",
              f"The table repeats what cells/{name}/cell.toml declares. "
              f"The cell is {sites} sites ({sites * template.SITE_WIDTH:.2f} um) wide, "
              f"and its area is {first['area']:.2f} um2.", ""]
    lines += flop_declaration(declaration) if flop else domino_declaration(declaration)

    # Tabulate delays and transitions
    slew, load = figure(point.SLEW * 1e12, 0), figure(point.LOAD * 1e15, 0)
    lines += ["", "## Delay", "",
              f"Delays and output transitions are read from the Liberty tables at an input slew "
              f"of {slew} ps and a load of {load} fF, which is a point of both table axes. "
              "They are given in ps.", ""]
    for title, key in (("Delay", "delay"), ("Output transition", "transition")):
        rows = [(f"{title} from {label}",
                 *(figure(found["arcs"][label][key], 0) for found in figures))
                for label in first["arcs"]]
        lines += markdown_table(["Arc", *headings], rows) + [""]

    # Tabulate setup and hold, or the input windows
    if flop:
        lines += flop_constraints(declaration, headings, figures, slew)
    else:
        lines += domino_windows(declaration, headings, figures, slew)

    # Tabulate capacitance and leakage
    lines += ["", "## Capacitance and leakage", "",
              "Pin capacitances are given in fF, and leakage power in pW. The mean is the "
              "cell_leakage_power of the Liberty file.", ""]
    rows = [(pin, *(figure(found["capacitance"][pin], 2) for found in figures))
            for pin in list(declaration["clock_pins"]) + list(declaration["inputs"])]
    lines += markdown_table(["Pin", *headings], rows) + [""]
    rows = [(state, f"`{first['leakage'][state]['when']}`",
             *(figure(found["leakage"][state]["value"], 1) for found in figures))
            for state in first["leakage"]]
    rows.append(("mean", "over the states above", *(figure(found["mean"], 1) for found in figures)))
    lines += markdown_table(["State", "Condition", *headings], rows)

    # Name the run
    comments = [found["comment"] for found in figures]
    if len(set(comments)) == 1:
        source = f"The figures at every corner come from the run `{comments[0]}`."
    else:
        source = "The figures come from these runs: " + ", ".join(
            f"`{comment}` at {corner['name']}" for corner, comment in zip(corners, comments)) + "."
    lines += ["", source]
    return "\n".join(lines) + "\n"


def dont_use_text(first):
    return (" The Liberty marks it dont_use, so synthesis never maps logic onto it, and "
            "you place it by name." if first["dont_use"] else "")


def sentence(text):
    """A declared phrase as a sentence of its own."""
    text = str(text).strip()
    return text[:1].upper() + text[1:] + ("" if text.endswith(".") else ".")


def domino_opening(declaration, first):
    name = declaration["name"]
    return [f"{name} is a {declaration['footing']} {declaration['style']} cell. "
            f"Its function is {declaration['function']}." + dont_use_text(first), "",
            f"The data inputs must be {declaration['input_rule']}. "
            f"The input rule in precharge is {declaration['precharge_input_rule']}. "
            + low_phase(declaration["clock_pins"][0]), ""]


def low_phase(clock):
    """The shortest low phase of a domino cell's clock, which no Liberty table bounds."""
    return (f"{clock} must stay low until every output has fallen below 10% of VDD, which takes "
            f"the Liberty's {clock}-falling delay plus its fall transition at the output's load. "
            "The Liberty holds no min_pulse_width, so STA does not check this.")


def flop_opening(declaration, first):
    count = len(declaration["flop"])
    bits = {1: "one bit", 2: "two bits", 3: "three bits", 4: "four bits"}.get(count,
                                                                             f"{count} bits")
    return [f"{declaration['name']} is a flip-flop cell that stores {bits}. "
            f"Its style is {declaration['style']}. {sentence(declaration['function'])}"
            + dont_use_text(first), "",
            sentence(declaration["input_rule"]), ""]


def domino_declaration(declaration):
    rows = [("Style", declaration["style"]), ("Footing", declaration["footing"])]
    several = len(declaration["precharged"]) > 1
    for entry in declaration["precharged"]:
        suffix = f" of {entry['node']}" if several else ""
        drives = f", drives {entry['output']}" if several and entry.get("output") else ""
        rows += [("Precharged node", f"{entry['node']}, clocked by {entry['clock']}{drives}"),
                 (f"Keeper{'s' if len(entry['keepers']) > 1 else ''}{suffix}",
                  keeper_text(entry["keepers"])),
                 (f"Footer{suffix}", f"gated by {entry['footer']}")]
    evaluate = duration(float(declaration["longest_evaluate_ns"]))
    rows.append(("Longest evaluate phase", evaluate))
    return markdown_table(["Item", "Declared"], rows) + [
        "", f"The keeper must hold every precharged node through the longest evaluate "
        f"phase of {evaluate}, with CLK held high and the inputs that leave the node "
        "charged. The keeper rows of signoff/dyn.toml simulate that phase on the extracted "
        "netlist at every corner."]


def flop_declaration(declaration):
    rows = [("Style", declaration["style"])]
    for flop in declaration["flop"]:
        rows.append((f"Flip-flop {flop['state']}",
                     f"takes {flop['next_state']} at the rising {flop['clocked_on']} edge, "
                     f"drives {flop['output']}"))
    return markdown_table(["Item", "Declared"], rows)


def domino_windows(declaration, headings, figures, slew):
    """The section of the falling-input windows of a domino cell."""
    first = figures[0]
    clocks = sorted({first["windows"][pin]["clock"] for pin in first["windows"]})
    edge = f"the rising {clocks[0]} edge" if len(clocks) == 1 else "the rising edge of its clock"
    outputs = declaration["outputs"][0]
    if len(declaration["outputs"]) > 1:
        outputs = f"the output that it drives ({driven_outputs(declaration)})"
    lines = ["## Input window", "",
             f"A data input that falls later than the setup time before {edge}, and earlier "
             f"than the hold time after it, can leave {outputs} wrong or glitching. A negative "
             "setup time means that the input may fall that long after the edge. The times are "
             f"read from the fall_constraint tables at a slew of {slew} ps on both pins, a point "
             "of both table axes, and are given in ps. Each hold includes a rise that keeps "
             "the table's interpolation above the hold that the cell needs at the centre of "
             "every table cell.", ""]
    rows = []
    for pin in declaration["inputs"]:
        clock = first["windows"][pin]["clock"]
        for kind, title in (("setup", "Setup"), ("hold", "Hold")):
            rows.append((f"{title} of {pin} falling to {clock} rising",
                         *(figure(found["windows"][pin][kind], 0) for found in figures)))
    return lines + markdown_table(["Constraint", *headings], rows)


def flop_constraints(declaration, headings, figures, slew):
    """The section of the setup and hold of a flip-flop's data inputs, for both data edges."""
    first = figures[0]
    flops = declaration["flop"]
    clocks = sorted({flop["clocked_on"] for flop in flops})
    edge = f"the rising {clocks[0]} edge" if len(clocks) == 1 else "the rising edge of its clock"
    if len(flops) == 1:
        subject, outputs = flops[0]["next_state"], flops[0]["output"]
    else:
        subject = "A data input"
        outputs = "the output that it drives (" + ", ".join(
            f"{flop['output']} for {flop['next_state']}" for flop in flops) + ")"
    lines = ["## Setup and hold", "",
             f"{subject} must be stable from the setup time before {edge} to the hold time "
             f"after it, or {outputs} can take a wrong value. A negative hold time means that "
             "the input may change that long before the edge. The times are read from the "
             "rise_constraint tables for a rising input and from the fall_constraint tables for a "
             f"falling input, at a slew of {slew} ps on both pins, a point of both table axes, "
             "and are given in ps.", ""]
    rows = []
    for pin in declaration["inputs"]:
        clock = first["constraints"][pin]["clock"]
        for kind, title in (("setup", "Setup"), ("hold", "Hold")):
            for data_edge, word in (("rise", "rising"), ("fall", "falling")):
                rows.append((f"{title} of {pin} {word} to {clock} rising",
                             *(figure(found["constraints"][pin][kind][data_edge], 0)
                               for found in figures)))
    return lines + markdown_table(["Constraint", *headings], rows)


def datasheet(declaration, corners, folder):
    """The page of one cell from its declaration and the Liberty files in folder."""
    check_declaration(declaration)
    libraries, figures = [], []
    for corner in corners:
        path = Path(folder) / f"{corner['library']}.lib"
        libraries.append(path.name)
        try:
            figures.append(corner_figures(tables.read_library(path), declaration, corner,
                                          str(path)))
        except tables.LibertyError as error:
            raise DatasheetError(str(error)) from error
    return render(declaration, corners, libraries, figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to describe (default: every cell)")
    parser.add_argument("--lib", type=Path, default=BUILD / "lib",
                        help="folder of the Liberty files (default: build/lib)")
    parser.add_argument("--out", type=Path, default=BUILD / "datasheet",
                        help="folder of the pages (default: build/datasheet)")
    args = parser.parse_args(argv)
    names = args.cells or sorted(path.parent.name for path in ROOT.glob("cells/*/cell.toml"))
    if not names:
        print("[datasheet] FAILED: no cell has a cells/*/cell.toml", file=sys.stderr, flush=True)
        return 1
    for name in names:
        page = args.out / f"{name}.md"
        try:
            text = datasheet(Cell.load(name).data, kit.corners(), args.lib)
        except (DatasheetError, DeclarationError, kit.KitError) as error:
            # Remove a stale page so that no old figures pass for new ones
            page.unlink(missing_ok=True)
            print(f"[datasheet] FAILED: {name}: {error}", file=sys.stderr, flush=True)
            return 1
        page.parent.mkdir(parents=True, exist_ok=True)
        page.write_text(text)
        shown = page.relative_to(ROOT) if page.is_relative_to(ROOT) else page
        print(f"[datasheet] wrote {shown}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
