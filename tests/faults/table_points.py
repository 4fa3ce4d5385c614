# Deliberate test bugs: the faults window_outer_points.py and flop_without_174.py cut the
# tables of the committed Liberty down with this, in a copy of the project that signoff makes.
"""Liberty tables cut down to some of their axis points."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
TABLE = re.compile(r'(?P<head>(?:rise|fall)_constraint \((?P<template>\w+)\) \{\s*)'
                   r'index_1 \("(?P<first>[^"]*)"\);\s*index_2 \("(?P<second>[^"]*)"\);\s*'
                   r'values \((?P<values>[^)]*)\);')


def numbers(text):
    return [value.strip() for value in text.split(",")]


def cut(template, keep):
    """Rewrite every constraint table of template in lib/*.lib on the axis points that keep,
    a function of the axis, chooses."""
    paths = sorted((ROOT / "lib").glob("*.lib"))
    if not paths:
        raise SystemExit("no Liberty file under lib/ to damage")
    for path in paths:
        def rewrite(match):
            if match.group("template") != template:
                return match.group(0)
            first, second = numbers(match.group("first")), numbers(match.group("second"))
            rows = [numbers(row) for row in re.findall(r'"([^"]*)"', match.group("values"))]
            if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
                raise SystemExit(f"{path}: a {template} table does not match its axes")
            kept_rows, kept_columns = keep(first), keep(second)
            values = ", \\\n            ".join(
                '"' + ", ".join(rows[row][column] for column in kept_columns) + '"'
                for row in kept_rows)
            return (match.group("head")
                    + f'index_1 ("{", ".join(first[row] for row in kept_rows)}");\n          '
                    + f'index_2 ("{", ".join(second[column] for column in kept_columns)}");\n'
                    + f"          values ( \\\n            {values} \\\n          );")
        text, count = TABLE.subn(rewrite, path.read_text())
        if template not in text or count == 0:
            raise SystemExit(f"{path} holds no {template} table")
        path.write_text(text)
        print(f"cut the {template} tables of {path.relative_to(ROOT)}")
