"""Axes that the library takes from the kit's Liberty header."""

import os

import pytest

from char import kit

pytestmark = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs PDK_ROOT")


def kit_header(tmp_path, change=None):
    text = kit.kit_liberty_path().read_text()
    if change:
        assert change[0] in text
        text = text.replace(*change, 1)
    path = tmp_path / "header.lib"
    path.write_text(text)
    return path


def test_window_and_flop_axes_add_the_delay_slews_to_the_constraint_points(tmp_path):
    header = kit.read_header(kit_header(tmp_path))
    print(header["window_axis"], header["flop_axis"])
    assert header["window_axis"] == [0.0186, 0.174, 0.6408, 2.5074]
    assert header["flop_axis"] == [0.0186, 0.174, 0.51636, 1.263, 2.5074]


def test_a_delay_axis_without_a_window_slew_is_refused(tmp_path):
    template = ("lu_table_template (TIMING_DELAY_7x7ds1) {\n"
                "    variable_1 : input_net_transition;\n"
                "    variable_2 : total_output_net_capacitance;\n"
                '    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");')
    path = kit_header(tmp_path, (template, template.replace("0.6408", "0.65")))
    with pytest.raises(kit.KitError, match="no point at 0.6408 ns"):
        kit.read_header(path)
