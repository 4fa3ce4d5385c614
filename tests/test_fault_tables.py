"""Liberty tables cut down by the faults window_outer_points and flop_without_174."""

import sys
from pathlib import Path

import pytest

from char import liberty, tables

sys.path.insert(0, str(Path(__file__).resolve().parent / "faults"))
import table_points  # noqa: E402

AXIS = [0.0186, 0.174, 0.6408, 2.5074]
ROWS = [[row * 10 + column for column in range(4)] for row in range(4)]


def library(tmp_path, template):
    lines = ["library (test) {", '  time_unit : "1ns";', "  cell (dyn_test) {",
             "    pin (A) {", "      timing () {", '        related_pin : "CLK";',
             "        timing_type : hold_rising;"]
    lines += liberty.table("fall_constraint", template, [AXIS, AXIS], ROWS, 8)
    lines += ["      }", "    }", "  }", "}"]
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "test.lib").write_text("\n".join(lines) + "\n")
    return folder / "test.lib"


def read(path):
    found = tables.read_library(path)
    cell = tables.find(found, "cell", "dyn_test", path)
    timing = tables.find(cell, "pin", "A", path).get_groups("timing")[0]
    return tables.table(tables.subgroup(timing, "fall_constraint", path), path)


def test_a_table_keeps_the_points_chosen(tmp_path, monkeypatch):
    path = library(tmp_path, "window_4x4")
    monkeypatch.setattr(table_points, "ROOT", tmp_path)
    table_points.cut("window_4x4", lambda axis: [0, len(axis) - 1])
    (first, second), values = read(path)
    print(path.read_text())
    assert first == second == [0.0186, 2.5074]
    assert values.tolist() == [[0, 3], [30, 33]]


def test_a_point_is_dropped_from_both_axes(tmp_path, monkeypatch):
    path = library(tmp_path, "window_4x4")
    monkeypatch.setattr(table_points, "ROOT", tmp_path)
    table_points.cut("window_4x4", lambda axis: [index for index, value in enumerate(axis)
                                                 if float(value) != 0.174])
    (first, _), values = read(path)
    assert first == [0.0186, 0.6408, 2.5074]
    assert values.tolist() == [[0, 2, 3], [20, 22, 23], [30, 32, 33]]


def test_a_library_without_the_template_is_refused(tmp_path, monkeypatch):
    library(tmp_path, "other_4x4")
    monkeypatch.setattr(table_points, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="holds no window_4x4 table"):
        table_points.cut("window_4x4", lambda axis: [0])
