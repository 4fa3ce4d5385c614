"""Tests of the window search and of the side-state screening."""

import re
import time
import zlib
from pathlib import Path

import numpy as np
import pytest

from char import jobs, liberty, measure, run, search, spice
from char.cell import Cell

from probes import CORNER, DCVS, KIT

VDD = CORNER["vdd"]
PS = 1e-12
# The kit's axes with a third slew, so that the reported pin capacitance has its grid point
NETLIST = Path("probe.spice")
HEADER = dict(KIT, delay_axes=[[0.0186, 0.05, 0.174], [0.001, 0.039]])


# Copies of a cell whose outputs follow fixed setup and hold limits

def limits_of(pin, state, data_ramp, clock_ramp):
    """Setup and hold limits of the fake cell, as offsets of the data edge after the clock.

    They move with both ramps and with each pin and side state, unequally."""
    shift = 1.5 * PS * sum(state.values()) + 0.7 * PS * len(pin)
    setup = 40 * PS + 0.03 * data_ramp - 0.02 * clock_ramp + shift
    hold = setup + 15 * PS + 0.01 * clock_ramp + 0.37 * PS * len(pin)
    return setup, hold


def copy_levels(offset, setup, hold):
    """Peak and final level of a copy's output, as shares of VDD, smooth near each limit."""
    peak = min(jobs.GLITCH_SHARE * np.exp((offset - setup) / (4 * PS)), 1.0)
    if offset < hold - 3 * PS:
        final = 0.0
    else:
        final = min(max(jobs.EVALUATED_SHARE + 0.05 * (offset - hold) / PS, 0.6), 1.0)
    return peak, max(final, 0.0)


def deck_offsets(deck):
    """Offsets of the data edges of a constraint deck after the middle of its clock edge."""
    clock = re.search(r"^vclk clk 0 pwl\(([^)]*)\)", deck, re.M).group(1).split()
    clock_middle = (float(clock[2]) + float(clock[4])) / 2
    found = []
    for match in re.finditer(r"^v(\w+?)_(\d+) \S+ 0 pwl\(([^)]*)\)", deck, re.M):
        fields = match.group(3).split()
        found.append((match.group(1), (float(fields[2]) + float(fields[4])) / 2 - clock_middle,
                      float(fields[4]) - float(fields[2])))
    levels = {name: float(level) for name, level in
              re.findall(r"^v(\w+) \w+ 0 ([0-9.]+)$", deck, re.M) if name != "vdd"}
    return found, levels, float(clock[4]) - float(clock[2])


class FakeSpice:
    """ngspice in place: each run sleeps a little and leaves waveforms to be read."""

    def __init__(self, cell, sleeps=False):
        self.cell = cell
        self.sleeps = sleeps
        self.decks = {}
        self.runs = []

    def run(self, deck, folder, name="deck"):
        folder = Path(folder)
        self.decks[folder] = deck
        self.runs.append(folder)
        if self.sleeps:
            # Sleep for a time set by the folder, so that jobs finish out of order
            time.sleep((zlib.crc32(str(folder.name).encode()) % 7) * 0.002)
        return ""

    def read(self, path):
        path = Path(path)
        deck = self.decks[path.parent]
        edges, levels, clock_ramp = deck_offsets(deck)
        columns = {"time": np.array([0.0, 1e-9, 2e-9])}
        for index, (pin_node, offset, data_ramp) in enumerate(edges):
            pin = next(name for name in self.cell.pins if name.lower() == pin_node)
            state = {name: levels.get(name.lower(), 0.0) > VDD / 2 for name in self.cell.pins
                     if name not in (pin, self.cell.clocks[0])}
            state[self.cell.clocks[0]] = True
            setup, hold = limits_of(pin, state, data_ramp, clock_ramp)
            peak, final = copy_levels(offset, setup, hold)
            for output in self.cell.outputs:
                if output == self.cell.output_of(pin):
                    wave = [0.0, max(peak, final) * VDD, final * VDD]
                else:
                    wave = [0.0, 0.0, 0.0]
                columns[f"v({output.lower()}_{index})"] = np.array(wave)
        return spice.Waves(path, columns)


def use_fake(monkeypatch, cell, sleeps=False):
    fake = FakeSpice(cell, sleeps)
    monkeypatch.setattr(spice, "run", fake.run)
    monkeypatch.setattr(spice, "read_wrdata", fake.read)
    return fake


def true_limits(cell, pin, state, row, column):
    axis = KIT["constraint_axis"]
    return limits_of(pin, dict(state), jobs.ramp_time(axis[row] * 1e-9, KIT["thresholds"], "fall"),
                     jobs.ramp_time(axis[column] * 1e-9, KIT["thresholds"], "rise"))


# Stop narrowing a bracket only inside both bounds

@pytest.mark.parametrize("passing, width, expected", [
    (-30 * PS, 0.249 * PS, True),
    (-30 * PS, 0.251 * PS, False),
    (30 * PS, 0.249 * PS, True),
    (30 * PS, 0.251 * PS, False),
    (0.6 * PS, 0.059 * PS, True),
    (0.6 * PS, 0.061 * PS, False),
    (-0.6 * PS, 0.059 * PS, True),
    (-0.6 * PS, 0.061 * PS, False),
])
def test_stop_rule_just_inside_and_past_both_bounds(passing, width, expected):
    for direction in (1, -1):
        bracket = (passing, passing + direction * width)
        print(f"bracket {bracket[0] / PS:.3f} to {bracket[1] / PS:.3f} ps: expected {expected}")
        assert search.resolved(bracket) is expected


def test_an_open_bracket_is_not_resolved():
    assert search.resolved(None) is False


# Keep the outcomes of one limit in order

@pytest.mark.parametrize("name, passes, ends", [
    ("setup", [True, True, False, False], (1 * PS, 2 * PS)),
    ("setup", [True, True, True, True], (3 * PS, None)),
    ("setup", [False, False, False, False], (None, 0.0)),
    ("hold", [False, False, True, True], (2 * PS, 1 * PS)),
    ("hold", [True, True, True, True], (0.0, None)),
    ("hold", [False, False, False, False], (None, 3 * PS)),
])
def test_ends_of_a_limit(name, passes, ends):
    limit = search.Limit(name)
    for index, passing in enumerate(passes):
        limit.record(index * PS, passing, 0.5)
    assert limit.ends() == ends


@pytest.mark.parametrize("name, passes", [
    ("setup", [True, False, True, False]),
    ("hold", [False, True, False, True]),
])
def test_an_outcome_that_changes_twice_is_refused(name, passes):
    limit = search.Limit(name)
    for index, passing in enumerate(passes):
        limit.record(index * PS, passing, 0.5)
    with pytest.raises(measure.MeasureError, match="more than once"):
        limit.ends()


# Search one point

def search_point(cell, pin, state, row, column, folder, guesses=None):
    axis = KIT["constraint_axis"]
    return search.search_point(
        cell, CORNER, pin, cell.output_of(pin), state,
        jobs.ramp_time(axis[row] * 1e-9, KIT["thresholds"], "fall"),
        jobs.ramp_time(axis[column] * 1e-9, KIT["thresholds"], "rise"), NETLIST, folder, guesses)


@pytest.mark.parametrize("pin", ["A", "A_N", "B_N"])
def test_search_from_the_ramps_finds_both_limits_on_the_output_of_the_pin(
        tmp_path, fake_kit, monkeypatch, pin):
    cell = Cell(DCVS)
    use_fake(monkeypatch, cell)
    state = cell.side_states(pin, cell.output_of(pin))[0]
    found = search_point(cell, pin, state, 0, 0, tmp_path)
    setup, hold = true_limits(cell, pin, state, 0, 0)
    print(f"{pin}: {found['transients']} sweeps, setup {found['setup_bracket']}, "
          f"hold {found['hold_bracket']}")
    assert found["setup_resolved"] and found["hold_resolved"]
    passing, failing = found["setup_bracket"]
    assert passing <= setup <= failing and failing - passing < search.RESOLUTION
    passing, failing = found["hold_bracket"]
    assert failing <= hold <= passing and passing - failing < search.RESOLUTION
    assert found["transients"] <= 6


@pytest.mark.parametrize("miss", [-120 * PS, 90 * PS])
def test_a_prediction_that_misses_its_bracket_is_widened(tmp_path, fake_kit, monkeypatch, miss):
    cell = Cell(DCVS)
    fake = use_fake(monkeypatch, cell)
    state = cell.side_states("A", "X")[0]
    setup, hold = true_limits(cell, "A", state, 0, 0)
    guesses = {"setup": (setup + miss, 2 * PS), "hold": (hold + miss, 2 * PS)}
    found = search_point(cell, "A", state, 0, 0, tmp_path, guesses)
    first, _, _ = deck_offsets(fake.decks[fake.runs[0]])
    second, _, _ = deck_offsets(fake.decks[fake.runs[1]])
    print(f"miss {miss / PS:.0f} ps: first sweep {[round(edge[1] / PS, 1) for edge in first]}, "
          f"second {[round(edge[1] / PS, 1) for edge in second]}")
    # Check that the second sweep looks past the first, toward the limits
    spread = max(edge[1] for edge in first) - min(edge[1] for edge in first)
    assert max(abs(edge[1] - setup - miss) for edge in second) > spread
    assert found["setup_bracket"][0] <= setup <= found["setup_bracket"][1]
    assert found["hold_bracket"][1] <= hold <= found["hold_bracket"][0]
    assert found["setup_resolved"] and found["hold_resolved"]


def test_a_limit_not_resolved_within_the_sweep_count_is_marked(tmp_path, fake_kit, monkeypatch):
    cell = Cell(DCVS)
    use_fake(monkeypatch, cell)
    monkeypatch.setattr(search, "SWEEP_LIMIT", 2)
    state = cell.side_states("A", "X")[0]
    found = search_point(cell, "A", state, 0, 0, tmp_path)
    print(f"after 2 sweeps: setup {found['setup_bracket']}, hold {found['hold_bracket']}")
    assert found["transients"] == 2
    assert not found["setup_resolved"] and not found["hold_resolved"]


@pytest.mark.parametrize("text, words", [
    ("time v(x_0)\n0 0\n1e-12 abc\n2e-12 1\n", "unreadable number"),
    ("time v(y_0)\n0 0\n1e-12 0\n2e-12 0\n", "no vector v\\(x_0\\)"),
    ("", "empty"),
])
def test_a_garbled_sweep_fails(tmp_path, fake_kit, monkeypatch, text, words):
    cell = Cell(DCVS)

    def garbled(deck, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "sweep.txt").write_text(text)

    monkeypatch.setattr(spice, "run", garbled)
    state = cell.side_states("A", "X")[0]
    with pytest.raises(spice.SimulationError, match=words):
        search_point(cell, "A", state, 0, 0, tmp_path)


def test_a_window_end_that_fails_is_refused(tmp_path, fake_kit, monkeypatch):
    cell = Cell(DCVS)
    use_fake(monkeypatch, cell)
    monkeypatch.setattr(jobs, "constraint_window", lambda data_ramp, clock_ramp: (60 * PS, 1e-9))
    state = cell.side_states("A", "X")[0]
    with pytest.raises(measure.MeasureError, match="must pass the setup, fails"):
        search_point(cell, "A", state, 0, 0, tmp_path)


# Search every point of a pin in one job

@pytest.mark.parametrize("pin", ["A", "B_N"])
def test_a_pin_reports_the_widest_window_of_its_side_states(tmp_path, fake_kit, monkeypatch,
                                                             pin):
    cell = Cell(DCVS)
    use_fake(monkeypatch, cell)
    found = search.run_window(cell, CORNER, pin, NETLIST, KIT, tmp_path)
    states = cell.side_states(pin, cell.output_of(pin))
    per_point = found["transients"] / len(found["points"]) / len(states)
    print(f"{pin}: {found['transients']} transients, {per_point:.1f} a point and state")
    for (row, column), point in found["points"].items():
        limits = [true_limits(cell, pin, state, row, column) for state in states]
        setup = max(-limit[0] for limit in limits)
        hold = max(limit[1] for limit in limits)
        assert point["unresolved"] == []
        assert setup + jobs.CONSTRAINT_GUARD <= point["setup"] <= setup + \
            jobs.CONSTRAINT_GUARD + search.RESOLUTION
        assert hold + jobs.CONSTRAINT_GUARD <= point["hold"] <= hold + \
            jobs.CONSTRAINT_GUARD + search.RESOLUTION
    assert per_point <= 6


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_largest_setup_and_hold_come_from_their_own_states(order):
    found = [{"setup_bracket": (-21e-12, -19e-12), "hold_bracket": (21e-12, 19e-12),
              "setup_resolved": True, "hold_resolved": True, "transients": 4},
             {"setup_bracket": (-11e-12, -9e-12), "hold_bracket": (31e-12, 29e-12),
              "setup_resolved": True, "hold_resolved": False, "transients": 3}]
    combined = search.combine([found[index] for index in order])
    assert combined["setup"] == pytest.approx(21.25e-12)
    assert combined["hold"] == pytest.approx(31.25e-12)
    assert combined["transients"] == 7
    assert combined["unresolved"] == [(order.index(1), "hold")]


# Predict a point from the points before it in the same job

def test_prediction_follows_row_column_and_both():
    solved = {(0, 0): 10.0}
    assert search.predict({}, (0, 1)) is None
    assert search.predict(solved, (0, 1)) == 10.0
    solved[(0, 1)] = 14.0
    assert search.predict(solved, (1, 0)) == 10.0
    solved[(1, 0)] = 30.0
    assert search.predict(solved, (1, 1)) == 34.0


# Fail on an unmet limit unless it is listed, and on a listed one that resolves

def window_outcomes(unresolved):
    point = {"setup": 20e-12, "hold": 30e-12, "unresolved": [],
             "brackets": [((-20e-12, -19.9e-12), (30e-12, 29.9e-12))]}
    points = {(row, column): dict(point) for row in range(2) for column in range(2)}
    if unresolved:
        points[(1, 0)] = dict(point, unresolved=[(0, "hold")],
                              brackets=[((-20e-12, -19.9e-12), (30e-12, 29e-12))])
    return {("tt", "dyn_probe_1"): {("window", "A"): {"points": points}}}


def test_an_unresolved_limit_fails_naming_its_point_and_bracket():
    with pytest.raises(run.CharacterisationError) as caught:
        run.check_unmet(window_outcomes(True), KIT, set())
    print(caught.value)
    for words in ("dyn_probe_1", "tt", " A:", "hold", "data slew 2.5074 ns",
                  "clock slew 0.0186 ns", "passing at 30.000 ps, failing at 29.000 ps"):
        assert words in str(caught.value)


def test_a_listed_unresolved_limit_is_reported_as_unmet(capsys):
    run.check_unmet(window_outcomes(True), KIT, {"project:char:dyn_probe_1/A/tt"})
    printed = capsys.readouterr().out
    print(printed)
    assert "unmet and listed as project:char:dyn_probe_1/A/tt" in printed


def test_a_listed_limit_that_resolves_fails():
    with pytest.raises(run.CharacterisationError, match="still lists project:char:dyn_probe_1/A"):
        run.check_unmet(window_outcomes(False), KIT, {"project:char:dyn_probe_1/A/tt"})
    run.check_unmet(window_outcomes(False), KIT, {"project:char:dyn_probe_1/B/tt"})


def test_pending_rows_are_read_by_name(tmp_path):
    path = tmp_path / "pending"
    path.write_text("project:char:dyn_probe_1/A/tt  the hold at ... is unmet\n\n"
                    "project:cell:dyn_or8_1  not built yet\n")
    assert run.pending_rows(path) == {"project:char:dyn_probe_1/A/tt", "project:cell:dyn_or8_1"}
    with pytest.raises(run.CharacterisationError, match="missing"):
        run.pending_rows(tmp_path / "absent")


# Screen the side states of an arc and run the grid of the slowest

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_screening_picks_the_slowest_state_in_either_order(order):
    delays = [[1.0, 2.0, 3.0, 4.0], [1.5, 1.0, 3.5, 4.5]]
    picked = jobs.slowest_state([delays[index] for index in order])
    print(f"order {order}: state {picked}")
    assert picked == order.index(1)


@pytest.mark.parametrize("delays", [[], [[1.0, float("nan")], [1.0, 2.0]]])
def test_screening_without_finite_delays_fails(delays):
    with pytest.raises(measure.MeasureError, match="screening delays"):
        jobs.slowest_state(delays)


def fake_point(slower):
    """Measured figures of a grid point, slower in the side state with slower high."""

    def measure_point(cell, corner, point, header, path):
        state = point["arc"]["state"]
        row, column = point["cell"]
        delay = 1e-11 * (1 + row + column) + (2e-12 if state.get(slower) else 0.0)
        return {"delay": delay, "slew": 2 * delay, "energy": 1e-15,
                "capacitance": 1e-15 + (1e-16 if state.get(slower) else 0.0)}

    return measure_point


@pytest.mark.parametrize("slower", ["A", "B"])
def test_an_arc_runs_its_grid_in_the_slowest_state_only(tmp_path, fake_kit, monkeypatch, slower):
    cell = Cell(dict(DCVS, liberty_function={"X": "CLK & (A | B)", "Y": "CLK & (A_N | B_N)"},
                     legal="!(A & A_N) & !(B & B_N) & !(A & B) & !(A_N & B_N)"))
    states = cell.side_states("CLK", "X")
    fake = use_fake(monkeypatch, cell)
    monkeypatch.setattr(jobs, "measure_point", fake_point(slower))
    arc = {"pin": "CLK", "in_edge": "rise", "out_edge": "rise", "output": "X"}
    found = jobs.run_arc_states(cell, CORNER, arc, states, NETLIST, KIT, tmp_path)
    print(f"{slower} slower: state {states[found['state']]}, {found['transients']} transients")
    assert states[found["state"]][slower]
    assert found["transients"] == 4 * len(states) + 4
    assert [folder.name for folder in fake.runs] == ["screen", "grid"]
    np.testing.assert_allclose(found["tables"]["capacitance"], np.full((2, 2), 1.1e-15))


def test_an_arc_of_one_state_is_not_screened(tmp_path, fake_kit, monkeypatch):
    cell = Cell(DCVS)
    fake = use_fake(monkeypatch, cell)
    monkeypatch.setattr(jobs, "measure_point", fake_point("B"))
    arc = {"pin": "A", "in_edge": "rise", "out_edge": "rise", "output": "X"}
    found = jobs.run_arc_states(cell, CORNER, arc, cell.side_states("A", "X"), NETLIST, KIT,
                                tmp_path)
    assert found["transients"] == 4 and found["state"] == 0
    assert fake.runs == [tmp_path]


# Write the same Liberty on any number of workers

def fake_leakage(cell, corner, netlist, header, folder):
    return {"powers": {entry["when"]: 7e-12 for entry in cell.leakage}, "transients": 1}


def fake_fall_capacitance(cell, corner, netlist, header, folder, slew):
    return {"capacitance": {pin: 2e-15 + 1e-16 * index
                            for index, pin in enumerate(cell.inputs)}, "transients": 1}


def liberty_text(tmp_path, monkeypatch, workers):
    cell = Cell(DCVS)
    use_fake(monkeypatch, cell, sleeps=True)
    monkeypatch.setattr(jobs, "measure_point", fake_point("B"))
    monkeypatch.setattr(jobs, "run_leakage", fake_leakage)
    monkeypatch.setattr(jobs, "run_fall_capacitance", fake_fall_capacitance)
    build = tmp_path / f"build{workers}"
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / f"{cell.name}.spice").write_text("* probe\n")
    monkeypatch.setattr(run, "BUILD", build)
    outcomes, records = run.characterise([cell], [CORNER], HEADER, workers)
    result = run.assemble(cell, HEADER, outcomes[("tt", cell.name)])
    return liberty.write("dyn_tt", CORNER, HEADER, [(cell, result)], "a test", "a test run")


def test_liberty_is_the_same_on_one_and_four_workers(tmp_path, fake_kit, monkeypatch):
    single = liberty_text(tmp_path, monkeypatch, 1)
    several = liberty_text(tmp_path, monkeypatch, 4)
    print(f"{len(single.splitlines())} lines from one worker and from four")
    assert "setup_rising" in single and "cell_rise" in single
    assert single == several
