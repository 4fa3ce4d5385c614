"""Tests of the Liberty reader."""

import pytest

from char import run, tables

LIBRARY = """library (test) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.2, 0.6");
  }
  cell (dyn_test) {
    area : 9.072;
    pin (X) {
      direction : output;
      timing () {
        related_pin : "CLK";
        cell_rise (delay_2x2) { values ("1, 2", "3, 4"); }
      }
    }
  }
}
"""


def read(tmp_path, text=LIBRARY):
    path = tmp_path / "test.lib"
    print(f"reading {path.name}")
    path.write_text(text)
    return tables.read_library(path)


def timing(library):
    cell = tables.find(library, "cell", "dyn_test", "test.lib")
    return tables.find(cell, "pin", "X", "cell dyn_test").get_groups("timing")[0]


def rise_value(library, first, second):
    rise = tables.subgroup(timing(library), "cell_rise", "pin X")
    template = tables.table_template(library, rise, "cell_rise")
    return tables.interpolate(rise, first, second, "cell_rise", template)


def test_table_without_axes_interpolates_on_its_template(tmp_path):
    # u = (0.2 - 0.1) / 0.4 = 0.25, v = (0.3 - 0.2) / 0.4 = 0.25
    # 0.5625 * 1 + 0.1875 * 2 + 0.1875 * 3 + 0.0625 * 4 = 1.75
    assert rise_value(read(tmp_path), 0.2, 0.3) == pytest.approx(1.75)


@pytest.mark.parametrize("old, new, point, message", [
    (None, None, (0.6, 0.3), "0.6 lies outside the axis 0.1 to 0.5"),
    ('"0.1, 0.5"', '"0.5, 0.1"', (0.2, 0.3), r"the axis \[0.5, 0.1\] does not rise"),
    ('"1, 2", "3, 4"', '"1, 2, 5", "3, 4, 6"', (0.2, 0.3), "values are 2 x 3, the axes 2 x 2"),
    ('"1, 2", "3, 4"', '"1, 2", "3, inf"', (0.2, 0.3), "values holds no table of numbers"),
])
def test_broken_table_is_refused(tmp_path, old, new, point, message):
    library = read(tmp_path, LIBRARY.replace(old, new) if old else LIBRARY)
    with pytest.raises(tables.LibertyError, match=message):
        rise_value(library, *point)


@pytest.mark.parametrize("text, message", [
    (None, "test.lib: the Liberty file is missing"),
    ("library (test) { cell (dyn_test) { pin (X) ", "test.lib: the Liberty file cannot be parsed"),
    (LIBRARY.replace("cell (dyn_test)", "cell (dyn_other)"), "test.lib: no cell dyn_test"),
    (LIBRARY.replace("  cell (dyn_test) {", "  cell (dyn_test) { }\n  cell (dyn_test) {"),
     "test.lib: cell dyn_test is given 2 times"),
    (LIBRARY.replace('related_pin : "CLK";', 'related_pin : "CLK";\nrelated_pin : "A";'),
     "related_pin is given more than once"),
])
def test_missing_or_garbled_library_fails(tmp_path, text, message):
    with pytest.raises(tables.LibertyError, match=message):
        if text is None:
            tables.read_library(tmp_path / "test.lib")
        else:
            tables.text(timing(read(tmp_path, text)), "related_pin", "pin X")


def test_quoted_and_numeric_attributes(tmp_path):
    library = read(tmp_path)
    cell = tables.find(library, "cell", "dyn_test", "test.lib")
    assert tables.text(timing(library), "related_pin", "pin X") == "CLK"
    assert tables.number(cell, "area", "cell dyn_test") == pytest.approx(9.072)
    with pytest.raises(tables.LibertyError, match="cell dyn_test: no cell_leakage_power"):
        tables.number(cell, "cell_leakage_power", "cell dyn_test")


def test_units_of_the_library(tmp_path):
    sizes = tables.unit_sizes(tables.library_units(read(tmp_path), "test.lib"), "test.lib")
    assert sizes == pytest.approx({"time": 1e-9, "capacitance": 1e-15, "power": 1e-12})


def test_unit_with_an_unknown_prefix_fails():
    with pytest.raises(tables.LibertyError, match="'1kW' has the unknown prefix k"):
        tables.unit_scale("1kW", "W", "case")
    header = {"units": {"time_unit": "1xs", "capacitive_load_unit": ["1", "pf"],
                        "leakage_power_unit": "1pW"}}
    with pytest.raises(run.CharacterisationError, match="'1xs' has the unknown prefix x"):
        run.library_scales(header)
