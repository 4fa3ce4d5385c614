"""Tests of the falling-input window check."""

import re

import numpy as np
import pytest

from char import window
from char.cell import Cell

from probes import CORNER, DCVS

QUIET = {"setup": True, "setup_short": False}
EVALUATED = {"hold": True, "hold_short": False}


def test_offsets_move_toward_the_window_for_either_sign():
    # A negative setup lets the data fall after the clock edge
    edges = window.offsets(-0.1, 0.2)
    assert edges["setup"] == pytest.approx(0.1)
    assert edges["setup_short"] == pytest.approx(0.13)
    assert edges["hold"] == pytest.approx(0.2)
    assert edges["hold_short"] == pytest.approx(0.14)
    edges = window.offsets(0.1, -0.05)
    assert edges["setup"] == pytest.approx(-0.1)
    assert edges["setup_short"] == pytest.approx(-0.07)
    assert edges["hold_short"] == pytest.approx(-0.065)


def test_a_sound_point_has_no_failure():
    assert window.judge(QUIET, EVALUATED) == []


@pytest.mark.parametrize("quiet, evaluated, expected", [
    ({"setup": False, "setup_short": False}, EVALUATED,
     "glitches with the data falling at the setup"),
    ({"setup": True, "setup_short": True}, EVALUATED, "stays quiet with the setup cut short"),
    (QUIET, {"hold": False, "hold_short": False},
     "does not evaluate with the data falling at the hold"),
    (QUIET, {"hold": True, "hold_short": True}, "still evaluates with the hold cut short"),
])
def test_each_failure_is_named(quiet, evaluated, expected):
    failures = window.judge(quiet, evaluated)
    assert len(failures) == 1 and expected in failures[0]


LIBERTY = """library (test) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  cell (dyn_test) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (t) { index_1 ("0.0186, 2.5074"); index_2 ("0.0186, 2.5074");
          values ("-0.1, -0.6", "-1.0, -1.8"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (t) { index_1 ("0.0186, 2.5074"); index_2 ("0.0186, 2.5074");
          values ("0.14, 0.7", "1.1, 1.9"); }
      }
    }
  }
}
"""


def test_tables_are_read_by_pin_and_kind(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY)
    windows = window.read_windows(path, "dyn_test", "CLK")
    assert float(windows["A"]["setup"]["values"][1][0]) == pytest.approx(-1.0e-9)
    assert float(windows["A"]["hold"]["values"][0][1]) == pytest.approx(0.7e-9)
    assert windows["A"]["setup"]["clock_slews"] == pytest.approx([0.0186e-9, 2.5074e-9])


@pytest.mark.parametrize("text, message", [
    (None, "the Liberty file is missing"),
    ("library (test) { cell (dyn_test) { pin (A) ", "cannot be parsed"),
    (LIBERTY.replace("dyn_test", "dyn_other"), "no cell dyn_test"),
    (LIBERTY.replace("hold_rising", "combinational"), "not both"),
    (LIBERTY.replace('related_pin : "CLK";\n        timing_type : hold',
                     'related_pin : "B";\n        timing_type : hold'), "to another pin"),
    (LIBERTY.replace("fall_constraint", "rise_constraint"), "no fall_constraint"),
    (LIBERTY.replace('time_unit : "1ns";', 'time_unit : "1ks";'), "unknown prefix"),
])
def test_a_missing_or_garbled_library_fails(tmp_path, text, message):
    path = tmp_path / "test.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(window.WindowError, match=message):
        window.read_windows(path, "dyn_test", "CLK")


def test_check_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(window.WindowError, match="SIGNOFF_HEADER"):
        window.signoff_preamble("a test")


def test_unknown_corner_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert window.main(["dyn_and4_1"]) == 1
    assert "no corner of the library" in capsys.readouterr().err


THRESHOLDS = {"slew_lower_rise": 20, "slew_upper_rise": 80,
              "slew_lower_fall": 20, "slew_upper_fall": 80}

# Outputs at the four data edges of setup, setup_short, hold and hold_short
SOUND = [[0.0, 0.0, 0.0], [0.0, 0.6, 0.0], [0.0, 1.2, 1.2], [0.0, 0.6, 0.0]]
SILENT = [[0.0, 0.0, 0.0]] * 4


def wave_text(waves):
    columns = {f"v({output}_{index})": wave for output, four in waves.items()
               for index, wave in enumerate(four)}
    rows = [" time " + " ".join(columns)]
    rows += [f" {step * 1e-9:.3e} " + " ".join(f"{wave[step]:.3e}"
                                               for wave in columns.values())
             for step in range(3)]
    return "\n".join(rows) + "\n"


def fake_run(waves_of):
    """ngspice in place, writing every file that the deck's wrdata lines name with the
    waves that waves_of gives for the file's name."""
    def run(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        for path in re.findall(r"^wrdata (\S+)", deck, re.MULTILINE):
            (folder / path).write_text(wave_text(waves_of(path)))
    return run


def fake_sweep(waves):
    return fake_run(lambda path: waves)


def check_point(point, names=None):
    return window.check_pin(Cell(DCVS), CORNER, THRESHOLDS, "* probe\n", [point],
                            names or list(window.offsets(0.0, 0.0)), point["folder"])[0]


@pytest.mark.parametrize("pin, waves, failures", [
    ("A", {"x": SOUND, "y": SILENT}, 0), ("A", {"x": SILENT, "y": SOUND}, 2),
    ("A_N", {"x": SILENT, "y": SOUND}, 0), ("A_N", {"x": SOUND, "y": SILENT}, 2),
    ("B_N", {"x": SILENT, "y": SOUND}, 0),
])
def test_each_point_is_judged_on_the_output_of_its_pin(tmp_path, monkeypatch, pin, waves,
                                                       failures):
    monkeypatch.setattr(window.spice, "run", fake_sweep(waves))
    point = {"pin": pin, "data_slew": 0.174e-9, "clock_slew": 0.174e-9, "setup": -60e-12,
             "hold": 80e-12, "folder": tmp_path / pin}
    print(f"judging {pin} with X {'sound' if waves['x'] is SOUND else 'silent'}")
    found = check_point(point)
    assert len(found) == failures
    if failures:
        assert "stays quiet with the setup cut short" in found[0]


def test_a_sweep_without_the_output_of_the_pin_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(window.spice, "run", fake_sweep({"x": SOUND}))
    point = {"pin": "A_N", "data_slew": 0.174e-9, "clock_slew": 0.174e-9, "setup": -60e-12,
             "hold": 80e-12, "folder": tmp_path}
    with pytest.raises(window.spice.SimulationError, match=r"no vector v\(y_0\)"):
        check_point(point)


# Outputs where the setup cut short leaves the cell quiet, and where it glitches at the setup
UNDISTURBED = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, 1.2, 1.2], [0.0, 0.6, 0.0]]
GLITCHING = [[0.0, 0.6, 0.0], [0.0, 0.6, 0.0], [0.0, 1.2, 1.2], [0.0, 0.6, 0.0]]


def fake_states(waves_by_state):
    """A sweep whose Y outputs depend on the side state, told apart by the file's name."""
    return fake_run(lambda path: {"y": waves_by_state[path.split("_")[1].removesuffix(".txt")]})


@pytest.mark.parametrize("first, second, failures", [
    (SOUND, UNDISTURBED, []), (UNDISTURBED, SOUND, []),
    (UNDISTURBED, UNDISTURBED, ["stays quiet with the setup cut short"]),
    (SOUND, GLITCHING, ["glitches with the data falling at the setup"]),
    (GLITCHING, SOUND, ["glitches with the data falling at the setup"]),
])
def test_a_point_works_in_every_side_state_and_is_disturbed_in_one(tmp_path, monkeypatch,
                                                                    first, second, failures):
    monkeypatch.setattr(window.spice, "run", fake_states({"state0": first, "state1": second}))
    point = {"pin": "A_N", "data_slew": 0.174e-9, "clock_slew": 0.174e-9, "setup": -60e-12,
             "hold": 80e-12, "folder": tmp_path}
    found = check_point(point)
    assert [failure for failure in failures if not any(failure in text for text in found)] == []
    assert len(found) == len(failures)
    assert window.point_transients(Cell(DCVS), "A_N") == 2
    assert window.point_transients(Cell(DCVS), "A") == 1


# Values between the table points, as STA interpolates them

def table_window(slews, setup, hold):
    return {kind: {"data_slews": slews, "clock_slews": slews, "values": np.array(values)}
            for kind, values in (("setup", setup), ("hold", hold))}


def test_the_stated_point_is_checked_where_it_is_no_table_point():
    found = window.between_points(table_window([0.0186e-9, 2.5074e-9], [[1, 2], [3, 4]],
                                               [[5, 6], [7, 8]]))
    assert found[0] == (0.174e-9, 0.174e-9)
    assert found[1] == pytest.approx((1.263e-9, 1.263e-9))
    assert len(found) == 2


def test_a_table_through_the_stated_point_is_checked_at_its_centres_only():
    slews = [0.0186e-9, 0.174e-9, 2.5074e-9]
    found = window.between_points(table_window(slews, np.zeros((3, 3)), np.zeros((3, 3))))
    assert len(found) == 4 and (0.174e-9, 0.174e-9) not in found
    assert found[0] == pytest.approx((0.0963e-9, 0.0963e-9))


def test_setup_and_hold_tables_on_different_axes_are_refused():
    tables = table_window([0.0186e-9, 2.5074e-9], [[1, 2], [3, 4]], [[5, 6], [7, 8]])
    tables["hold"]["clock_slews"] = [0.0186e-9, 1.263e-9]
    with pytest.raises(window.WindowError, match="different axes"):
        window.between_points(tables)


def test_interpolated_values_are_bilinear_in_both_slews():
    tables = table_window([0.0, 1.0], [[0.0, 10.0], [20.0, 30.0]], [[1.0, 3.0], [5.0, 7.0]])
    values = window.interpolated(tables, 0.25, 0.5, "A")
    assert values["setup"] == pytest.approx(10.0)
    assert values["hold"] == pytest.approx(3.0)
    with pytest.raises(window.WindowError, match="outside the axis"):
        window.interpolated(tables, 1.5, 0.5, "A")


def test_a_point_between_is_judged_at_its_values_only():
    # No edge cut short is run between the table points
    assert window.judge({"setup": True}, {"hold": True}) == []
    assert window.judge({"setup": False}, {"hold": False}) == [
        "the output glitches with the data falling at the setup",
        "the output does not evaluate with the data falling at the hold"]


def test_the_points_of_a_pin_share_one_run_and_keep_their_own_outcomes(tmp_path, monkeypatch):
    runs = []
    waves = {"point0": {"x": SOUND, "y": SILENT}, "point1": {"x": SILENT, "y": SILENT}}

    def run(deck, folder, name):
        runs.append(folder)
        fake_run(lambda path: waves[path.split("_")[0]])(deck, folder, name)

    monkeypatch.setattr(window.spice, "run", run)
    points = [{"pin": "A", "data_slew": slew, "clock_slew": 0.174e-9, "setup": -60e-12,
               "hold": 80e-12} for slew in (0.0186e-9, 0.174e-9)]
    found = window.check_pin(Cell(DCVS), CORNER, THRESHOLDS, "* probe\n", points,
                             list(window.offsets(0.0, 0.0)), tmp_path)
    assert runs == [tmp_path]
    assert found[0] == [] and len(found[1]) == 2


def test_a_point_between_is_run_at_its_setup_and_hold_only(tmp_path, monkeypatch):
    monkeypatch.setattr(window.spice, "run", fake_sweep({"x": [SOUND[0], SOUND[2]],
                                                         "y": SILENT[:2]}))
    point = {"pin": "A", "data_slew": 0.174e-9, "clock_slew": 0.174e-9, "setup": -60e-12,
             "hold": 80e-12, "folder": tmp_path}
    assert check_point(point, ["setup", "hold"]) == []
    monkeypatch.setattr(window.spice, "run", fake_sweep({"x": [SOUND[0], SOUND[1]],
                                                         "y": SILENT[:2]}))
    assert check_point(point, ["setup", "hold"]) == [
        "the output does not evaluate with the data falling at the hold"]


def test_points_of_two_pins_in_one_run_are_refused(tmp_path):
    points = [{"pin": pin, "data_slew": 0.174e-9, "clock_slew": 0.174e-9, "setup": -60e-12,
               "hold": 80e-12} for pin in ("A", "B")]
    with pytest.raises(window.WindowError, match="one pin"):
        window.check_pin(Cell(DCVS), CORNER, THRESHOLDS, "* probe\n", points, ["hold"],
                         tmp_path)
