"""Declarations of the library's cells and the states that their arcs need."""

import itertools
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class DeclarationError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def tokenize(text):
    tokens = []
    for name, constant, symbol in TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif symbol.strip():
            if symbol not in "!&|^()*+":
                raise DeclarationError(f"unknown symbol {symbol!r} in {text!r}")
            tokens.append(("op", symbol))
    return tokens


class Expression:
    """A Boolean expression in Liberty's notation (! & * | + ^ and parentheses)."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        if not self.tokens:
            raise DeclarationError("an empty expression")
        self.position = 0
        self.tree = self.parse_or()
        if self.position != len(self.tokens):
            raise DeclarationError(f"unexpected {self.tokens[self.position][1]!r} in {text!r}")
        del self.position

    def next_is(self, *symbols):
        if self.position < len(self.tokens):
            kind, value = self.tokens[self.position]
            return kind == "op" and value in symbols
        return False

    def parse_or(self):
        node = self.parse_xor()
        while self.next_is("|", "+"):
            self.position += 1
            node = ("or", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_and()
        while self.next_is("^"):
            self.position += 1
            node = ("xor", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_not()
        while self.next_is("&", "*"):
            self.position += 1
            node = ("and", node, self.parse_not())
        return node

    def parse_not(self):
        if self.next_is("!"):
            self.position += 1
            return ("not", self.parse_not())
        if self.next_is("("):
            self.position += 1
            node = self.parse_or()
            if not self.next_is(")"):
                raise DeclarationError(f"a parenthesis is not closed in {self.text!r}")
            self.position += 1
            return node
        if self.position >= len(self.tokens):
            raise DeclarationError(f"the expression {self.text!r} ends early")
        kind, value = self.tokens[self.position]
        self.position += 1
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        raise DeclarationError(f"unexpected {value!r} in {self.text!r}")

    def names(self, node=None):
        node = self.tree if node is None else node
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.names(child) for child in node[1:]))

    def value(self, levels, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "name":
            if node[1] not in levels:
                raise DeclarationError(f"{node[1]} has no level in {self.text!r}")
            return bool(levels[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return not self.value(levels, node[1])
        left, right = self.value(levels, node[1]), self.value(levels, node[2])
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]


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
            functions = data["liberty_function"]
        except KeyError as error:
            raise DeclarationError(f"the declaration lacks {error.args[0]!r}") from error
        if isinstance(functions, str):
            functions = {self.outputs[0]: functions}
        self.functions = {output: Expression(text) for output, text in functions.items()}
        self.legal = Expression(data["legal"]) if data.get("legal") else None
        self.pins = self.clocks + self.inputs
        for output, function in self.functions.items():
            unknown = function.names() - set(self.pins)
            if unknown:
                raise DeclarationError(f"{output} names pins that are no inputs: {sorted(unknown)}")
        self.leakage = []
        for entry in data.get("leakage", []):
            levels = parse_state(entry["when"], self.pins)
            self.leakage.append({"name": entry["name"], "when": entry["when"].replace(" ", ""),
                                 "levels": levels})
        conditions = [tuple(entry["levels"][pin] for pin in self.pins) for entry in self.leakage]
        if len(set(conditions)) != len(conditions):
            raise DeclarationError(f"{self.name}: two leakage states share one condition")
        self.data = data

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
