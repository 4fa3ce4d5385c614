"""Declarations of the library's cells and the states that their arcs need."""

import itertools
import tomllib
from pathlib import Path

import sympy
from liberty.boolean_functions import parse_boolean_function
from sympy.logic import boolalg

ROOT = Path(__file__).resolve().parent.parent


class DeclarationError(ValueError):
    pass


class Expression:
    """A Boolean function in Liberty's notation, read by the Liberty parser."""

    def __init__(self, text):
        self.text = text
        try:
            self.tree = parse_boolean_function(text)
        except Exception as error:
            reason = str(error).strip().splitlines()[0] if str(error).strip() else "empty"
            raise DeclarationError(f"{text!r} is no Boolean function in Liberty's notation "
                                   f"({reason})") from error

    def names(self):
        return {str(symbol.name) for symbol in self.tree.free_symbols}

    def value(self, levels):
        missing = self.names() - set(levels)
        if missing:
            raise DeclarationError(f"{', '.join(sorted(missing))} has no level in {self.text!r}")
        return bool(self.tree.subs({sympy.Symbol(name): bool(levels[name])
                                    for name in self.names()}))

    def verilog(self, node=None):
        """The function in Verilog's operators."""
        node = self.tree if node is None else node
        if isinstance(node, sympy.Symbol):
            return node.name
        if node in (sympy.true, sympy.false):
            return "1'b1" if node == sympy.true else "1'b0"
        if isinstance(node, boolalg.Not):
            inner = self.verilog(node.args[0])
            return f"~{inner}" if isinstance(node.args[0], sympy.Symbol) else f"~({inner})"
        operators = {boolalg.And: " & ", boolalg.Or: " | ", boolalg.Xor: " ^ "}
        if type(node) not in operators:
            raise DeclarationError(f"{self.text!r} holds {type(node).__name__}, "
                                   "which has no Verilog operator here")
        parts = [self.verilog(argument) if isinstance(argument, (sympy.Symbol, boolalg.Not))
                 else f"({self.verilog(argument)})" for argument in node.args]
        return operators[type(node)].join(parts)


def state_text(levels, order):
    return "&".join(name if levels[name] else f"!{name}" for name in order)


def parse_state(text, inputs):
    """A full input state written as a product of every input, such as !CLK&A&B."""
    levels = {}
    for term in text.replace(" ", "").split("&"):
        name = term.lstrip("!")
        if name not in inputs or name in levels or term.count("!") > 1:
            raise DeclarationError(f"{text!r} is no product of each input once: {term!r}")
        levels[name] = not term.startswith("!")
    missing = [name for name in inputs if name not in levels]
    if missing:
        raise DeclarationError(f"{text!r} leaves out {', '.join(missing)}")
    return levels


class Cell:
    """The declaration of one cell, read from cells/CELL/cell.toml."""

    def __init__(self, data, folder=None):
        self.folder = folder
        try:
            self.name = data["name"]
            self.inputs = list(data["inputs"])
            self.clocks = list(data["clock_pins"])
            self.outputs = list(data["outputs"])
            self.ports = list(data["ports"])
            self.sites = int(data["sites"])
        except KeyError as error:
            raise DeclarationError(f"the declaration lacks {error.args[0]!r}") from error
        self.pins = self.clocks + self.inputs
        self.flops = self.read_flops(data.get("flop", []))
        if self.flops:
            if "liberty_function" in data:
                raise DeclarationError(f"{self.name}: a flip-flop takes its outputs from its "
                                       "flop entries, not from liberty_function")
            self.functions = {}
        else:
            self.functions = self.read_functions(data.get("liberty_function"))
        self.legal = Expression(data["legal"]) if data.get("legal") else None
        self.leakage = []
        # A flip-flop's states name its outputs too, because its inputs do not set them
        named = self.pins + self.outputs if self.flops else self.pins
        for entry in data.get("leakage", []):
            levels = parse_state(entry["when"], named)
            self.leakage.append({"name": entry["name"], "when": entry["when"].replace(" ", ""),
                                 "levels": levels})
        conditions = [tuple(entry["levels"][pin] for pin in named) for entry in self.leakage]
        if len(set(conditions)) != len(conditions):
            raise DeclarationError(f"{self.name}: two leakage states share one condition")
        self.data = data

    def read_functions(self, functions):
        if functions is None:
            raise DeclarationError(f"{self.name}: the declaration lacks 'liberty_function'")
        if isinstance(functions, str):
            functions = {self.outputs[0]: functions}
        if sorted(functions) != sorted(self.outputs):
            raise DeclarationError(f"{self.name}: liberty_function gives "
                                   f"{', '.join(sorted(functions)) or 'no output'}, not the "
                                   f"outputs {', '.join(self.outputs)}")
        found = {output: Expression(text) for output, text in functions.items()}
        for output, function in found.items():
            unknown = function.names() - set(self.pins)
            if unknown:
                raise DeclarationError(f"{output} names pins that are no inputs: {sorted(unknown)}")
        return found

    def read_flops(self, entries):
        """Flip-flops of the cell, each storing one data input at a clock's rising edge."""
        flops = []
        for entry in entries:
            missing = [key for key in ("state", "output", "next_state", "clocked_on")
                       if key not in entry]
            if missing:
                raise DeclarationError(f"{self.name}: a flop entry lacks {', '.join(missing)}")
            if entry["output"] not in self.outputs:
                raise DeclarationError(f"{self.name}: flop output {entry['output']} is no output")
            if entry["next_state"] not in self.inputs:
                raise DeclarationError(f"{self.name}: flop next_state {entry['next_state']} "
                                       "is no data input")
            if entry["clocked_on"] not in self.clocks:
                raise DeclarationError(f"{self.name}: flop clocked_on {entry['clocked_on']} "
                                       "is no clock pin")
            flops.append({key: entry[key] for key in ("state", "output", "next_state",
                                                      "clocked_on", "slave") if key in entry})
        for key in ("state", "output", "next_state"):
            names = [flop[key] for flop in flops]
            if len(set(names)) != len(names):
                raise DeclarationError(f"{self.name}: two flop entries share one {key}")
        if flops and sorted(flop["output"] for flop in flops) != sorted(self.outputs):
            raise DeclarationError(f"{self.name}: every output must be a flop's")
        return flops

    def flop_of(self, pin):
        """The flop entry whose data input or output is pin."""
        for flop in self.flops:
            if pin in (flop["next_state"], flop["output"]):
                return flop
        raise DeclarationError(f"{self.name}: no flop has the pin {pin}")

    @classmethod
    def load(cls, name):
        path = ROOT / "cells" / name / "cell.toml"
        if not path.is_file():
            raise DeclarationError(f"no declaration at {path}")
        with path.open("rb") as handle:
            return cls(tomllib.load(handle), path.parent)

    def is_legal(self, levels):
        return self.legal is None or self.legal.value(levels)

    def side_states(self, pin, output):
        """States of the other pins in which pin rising raises output, in evaluate."""
        function = self.functions[output]
        others = [name for name in self.pins if name != pin]
        states = []
        for values in itertools.product([False, True], repeat=len(others)):
            levels = dict(zip(others, values))
            if any(not levels[clock] for clock in self.clocks if clock != pin):
                continue
            low, high = dict(levels, **{pin: False}), dict(levels, **{pin: True})
            if not (self.is_legal(low) and self.is_legal(high)):
                continue
            if not function.value(low) and function.value(high):
                states.append(levels)
        return states

    def output_of(self, pin):
        """The first output in declaration order that pin rising can raise."""
        for output in self.outputs:
            if self.side_states(pin, output):
                return output
        raise DeclarationError(f"{self.name}: {pin} rising raises no output")
