"""Figures of a cell at the stated point, read from its Liberty."""

import math

from char import tables

SLEW = 0.174e-9              # input slew of the delay point and of both window slews, in s
LOAD = 0.039e-12             # output load of the delay point, in F
SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}
CONSTRAINT_VARIABLES = {"constrained_pin_transition", "related_pin_transition"}
ARC_TYPES = {"combinational", "rising_edge", "falling_edge"}
EDGES = {"rise": "rising", "fall": "falling"}


def library_scales(library, where):
    """Factors from the library's units to ps, fF and pW."""
    sizes = tables.unit_sizes(tables.library_units(library, where), where)
    return {"time": sizes["time"] / 1e-12, "capacitance": sizes["capacitance"] / 1e-15,
            "power": sizes["power"] / 1e-12}


def table(library, group, where):
    """Axes, values and axis variables of a lookup table."""
    found = tables.table_template(library, group, where)
    place = f"{where}, template {tables.name_of(group)}"
    variables = [tables.text(found, f"variable_{index}", place) for index in (1, 2)]
    axes, values = tables.table(group, where, found)
    return axes, values, variables


def axis_position(axis, value, where):
    found = [index for index, point in enumerate(axis) if math.isclose(point, value, rel_tol=1e-6)]
    if not found:
        raise tables.LibertyError(f"{where}: {value:g} is no point of the axis "
                             f"({', '.join(f'{point:g}' for point in axis)})")
    return found[0]


def lookup(library, group, slew, load, where):
    """The value of a delay or transition table at a point of both axes."""
    axes, values, variables = table(library, group, where)
    if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        return values[axis_position(axes[0], slew, where), axis_position(axes[1], load, where)]
    if variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        return values[axis_position(axes[0], load, where), axis_position(axes[1], slew, where)]
    raise tables.LibertyError(f"{where}: the axes are {variables[0]} and {variables[1]}, "
                         "not slew and load")


def window(library, group, slew, where):
    axes, values, variables = table(library, group, where)
    if set(variables) != CONSTRAINT_VARIABLES:
        raise tables.LibertyError(f"{where}: the axes are {variables[0]} and {variables[1]}, "
                             "not the two pin transitions")
    return tables.bilinear(axes, values, slew, slew, where)


def input_edge(timing, out_edge, where):
    kind = tables.text(timing, "timing_type", where, "combinational")
    if kind not in ARC_TYPES:
        raise tables.LibertyError(f"{where}: no figure can be read from timing_type {kind}")
    if kind == "rising_edge":
        return "rise"
    if kind == "falling_edge":
        return "fall"
    sense = tables.text(timing, "timing_sense", where)
    if sense == "positive_unate":
        return out_edge
    if sense == "negative_unate":
        return "fall" if out_edge == "rise" else "rise"
    raise tables.LibertyError(f"{where}: no input edge can be named for a {sense} arc")


def arcs(library, cell, declaration, scales, where):
    """Delay and output transition of every output arc at the stated point in ps, by label."""
    pins = list(declaration["clock_pins"]) + list(declaration["inputs"])
    slew = SLEW / (scales["time"] * 1e-12)
    load = LOAD / (scales["capacitance"] * 1e-15)
    found = {}
    for output in declaration["outputs"]:
        pin = tables.find(cell, "pin", output, where)
        at_pin = f"{where}, pin {output}"
        for timing in pin.get_groups("timing"):
            related = tables.text(timing, "related_pin", at_pin)
            if related not in pins:
                raise tables.LibertyError(f"{where}: {output} has an arc from {related}, "
                                     "which the declaration does not name")
            when = tables.text(timing, "when", at_pin, "")
            kind = tables.text(timing, "timing_type", at_pin, "combinational")
            for out_edge in ("rise", "fall"):
                delay = tables.subgroup(timing, f"cell_{out_edge}", at_pin)
                transition = tables.subgroup(timing, f"{out_edge}_transition", at_pin)
                if delay is None and transition is None:
                    continue
                label = f"{related} {EDGES[input_edge(timing, out_edge, where)]} to " \
                        f"{output} {EDGES[out_edge]}" + (f" when {when}" if when else "")
                place = f"{where}, arc {label}"
                if delay is None or transition is None:
                    raise tables.LibertyError(f"{place}: needs one cell_{out_edge} and one "
                                         f"{out_edge}_transition table")
                if label in found:
                    raise tables.LibertyError(f"{place}: the arc is given twice")
                key = (declaration["outputs"].index(output), pins.index(related), when,
                       0 if out_edge == "rise" else 1)
                found[label] = (key, {
                    "output": output, "related": related, "out_edge": out_edge, "when": when,
                    "timing_type": kind,
                    "delay": lookup(library, delay, slew, load, f"{place}, cell_{out_edge}")
                    * scales["time"],
                    "transition": lookup(library, transition, slew, load,
                                         f"{place}, {out_edge}_transition") * scales["time"]})
    if not found:
        raise tables.LibertyError(f"{where}: the outputs have no timing arc")
    ordered = sorted(found.items(), key=lambda item: item[1][0])
    return {label: figures for label, (_, figures) in ordered}


def constraint_timing(pin, name, kind, where):
    """The one timing group of a data pin to its clock's rising edge, with its clock."""
    timings = [timing for timing in pin.get_groups("timing")
               if tables.text(timing, "timing_type", where, "") == f"{kind}_rising"]
    if len(timings) != 1:
        raise tables.LibertyError(f"{where}: pin {name} has {len(timings)} {kind}_rising "
                                  "groups, not one")
    place = f"{where}, pin {name} {kind}_rising"
    return timings[0], tables.text(timings[0], "related_pin", place), place


def data_constraints(library, cell, declaration, scales, edges, where):
    """Setup and hold of every data input for the given input edges, in ps, with the clock."""
    slew = SLEW / (scales["time"] * 1e-12)
    found = {}
    for name in declaration["inputs"]:
        pin = tables.find(cell, "pin", name, where)
        figures = {}
        for kind in ("setup", "hold"):
            timing, related, place = constraint_timing(pin, name, kind, where)
            figures[kind] = {}
            for edge in edges:
                constraint = tables.subgroup(timing, f"{edge}_constraint", place)
                if constraint is None:
                    raise tables.LibertyError(f"{place}: needs one {edge}_constraint table")
                value = window(library, constraint, slew, f"{place} {edge}_constraint")
                figures[kind][edge] = value * scales["time"]
            figures.setdefault("clock", related)
            if figures["clock"] != related:
                raise tables.LibertyError(f"{where}: pin {name} has setup and hold to "
                                          "different pins")
        found[name] = figures
    return found


def windows(library, cell, declaration, scales, where):
    """Falling-input setup and hold of every data input to its clock's rising edge, in ps."""
    found = data_constraints(library, cell, declaration, scales, ("fall",), where)
    return {name: {"setup": figures["setup"]["fall"], "hold": figures["hold"]["fall"],
                   "clock": figures["clock"]} for name, figures in found.items()}


def flop_arcs(library, cell, declaration, scales, where):
    """Clock-to-output arcs of a flip-flop at the stated point in ps, by label.

    Every output must have a rising and a falling arc from the rising edge of its flop's
    clock, and no other arc."""
    found = arcs(library, cell, declaration, scales, where)
    clocks = {flop["output"]: flop["clocked_on"] for flop in declaration.get("flop", [])}
    for label, arc in found.items():
        clock = clocks.get(arc["output"])
        if arc["timing_type"] != "rising_edge" or arc["related"] != clock:
            raise tables.LibertyError(f"{where}: {arc['output']} has the {arc['timing_type']} "
                                      f"arc {label}, and a flip-flop output has only a "
                                      f"rising_edge arc from {clock}")
    for output, clock in clocks.items():
        edges = [arc["out_edge"] for arc in found.values() if arc["output"] == output]
        if not edges:
            raise tables.LibertyError(f"{where}: {output} has no rising_edge arc from {clock}")
        for edge in ("rise", "fall"):
            if edge not in edges:
                raise tables.LibertyError(f"{where}: the rising_edge arc from {clock} to "
                                          f"{output} has no cell_{edge} table")
    return found


def constraints(library, cell, declaration, scales, where):
    """Setup and hold of every data input of a flip-flop to its clock's rising edge, in ps.

    Each pin gives {"clock": pin, "setup": {"rise": ps, "fall": ps}, "hold": {...}}, the
    edge being that of the data input."""
    clocks = {flop["next_state"]: flop["clocked_on"] for flop in declaration.get("flop", [])}
    found = data_constraints(library, cell, declaration, scales, ("rise", "fall"), where)
    for name, figures in found.items():
        if name not in clocks:
            raise tables.LibertyError(f"{where}: pin {name} is the data input of no flip-flop")
        if figures["clock"] != clocks[name]:
            raise tables.LibertyError(f"{where}: pin {name} has setup and hold to "
                                      f"{figures['clock']}, and its flip-flop is clocked on "
                                      f"{clocks[name]}")
    return found
