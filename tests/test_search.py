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


class FakeSweeper:
    """Sweeps of copies that follow limits_of, in place of an ngspice session."""

    def __init__(self, cell, pin, sleeps=False, limits=None):
        self.cell, self.pin = cell, pin
        self.output = cell.output_of(pin)
        self.sleeps = sleeps
        self.limits = limits or limits_of
        self.sweeps = []
        self.transients = 0
        self.copies = 0

    def sweep(self, state, offsets, data_ramp, clock_ramp):
        self.sweeps.append({"state": dict(state), "offsets": list(offsets),
                            "data_ramp": data_ramp, "clock_ramp": clock_ramp})
        self.transients += 1
        self.copies += min(size for size in search.COPIES if size >= len(offsets))
        if self.sleeps:
            # Sleep for a time set by the pin and sweep, so that jobs finish out of order
            time.sleep((zlib.crc32(f"{self.pin}{self.transients}".encode()) % 7) * 0.002)
        levels = dict(state)
        levels[self.cell.clocks[0]] = True
        setup, hold = self.limits(self.pin, levels, data_ramp, clock_ramp)
        columns = {"time": np.array([0.0, 1e-9, 2e-9])}
        for index, offset in enumerate(offsets):
            peak, final = copy_levels(offset, setup, hold)
            for output in self.cell.outputs:
                if output == self.output:
                    wave = [0.0, max(peak, final) * VDD, final * VDD]
                else:
                    wave = [0.0, 0.0, 0.0]
                columns[f"v({output.lower()}_{index})"] = np.array(wave)
        return spice.Waves(Path("fake.txt"), columns)

    def close(self, failed=False):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass


class RecordedRuns(list):
    """ngspice batch runs in place, which record their folders and write nothing."""

    def run(self, deck, folder, name="deck"):
        self.append(Path(folder))
        return ""


def record_runs(monkeypatch):
    runs = RecordedRuns()
    monkeypatch.setattr(spice, "run", runs.run)
    return runs


def use_fake(monkeypatch, sleeps=False, limits=None):
    """Put fake sweepers in place of ngspice sessions, and return the list of them."""
    made = []

    def make(cell, corner, pin, netlist, folder):
        made.append(FakeSweeper(cell, pin, sleeps, limits))
        return made[-1]

    monkeypatch.setattr(search, "Sweeper", make)
    return made


def true_limits(cell, pin, state, row, column):
    axis = KIT["window_axis"]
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

def search_point(cell, pin, state, row, column, sweeper, guesses=None):
    axis = KIT["window_axis"]
    return search.search_point(
        cell, CORNER, pin, cell.output_of(pin), state,
        jobs.ramp_time(axis[row] * 1e-9, KIT["thresholds"], "fall"),
        jobs.ramp_time(axis[column] * 1e-9, KIT["thresholds"], "rise"), sweeper, guesses)


@pytest.mark.parametrize("pin", ["A", "A_N", "B_N"])
def test_search_from_the_ramps_finds_both_limits_on_the_output_of_the_pin(pin):
    cell = Cell(DCVS)
    sweeper = FakeSweeper(cell, pin)
    state = cell.side_states(pin, cell.output_of(pin))[0]
    found = search_point(cell, pin, state, 0, 0, sweeper)
    setup, hold = true_limits(cell, pin, state, 0, 0)
    print(f"{pin}: {found['transients']} sweeps of {sweeper.copies} copies, setup "
          f"{found['setup_bracket']}, hold {found['hold_bracket']}")
    assert found["setup_resolved"] and found["hold_resolved"]
    passing, failing = found["setup_bracket"]
    assert passing <= setup <= failing and failing - passing < search.RESOLUTION
    passing, failing = found["hold_bracket"]
    assert failing <= hold <= passing and passing - failing < search.RESOLUTION
    assert found["transients"] <= 6 and sweeper.copies <= 28


@pytest.mark.parametrize("name", ["setup", "hold"])
def test_one_limit_is_searched_alone(name):
    cell = Cell(DCVS)
    sweeper = FakeSweeper(cell, "A")
    state = cell.side_states("A", "X")[0]
    setup, hold = true_limits(cell, "A", state, 0, 0)
    guesses = {"setup": (setup + 3 * PS, 2 * PS), "hold": (hold - 3 * PS, 2 * PS)}
    axis = KIT["window_axis"]
    found = search.search_point(cell, CORNER, "A", "X", state,
                                jobs.ramp_time(axis[0] * 1e-9, KIT["thresholds"], "fall"),
                                jobs.ramp_time(axis[0] * 1e-9, KIT["thresholds"], "rise"),
                                sweeper, guesses, (name,))
    print(f"{name} alone: {found}")
    assert found[f"{name}_resolved"]
    other = "hold" if name == "setup" else "setup"
    assert f"{other}_bracket" not in found
    assert all(len(sweep["offsets"]) <= search.AROUND for sweep in sweeper.sweeps)


@pytest.mark.parametrize("miss", [-120 * PS, 90 * PS])
def test_a_prediction_that_misses_its_bracket_is_widened(miss):
    cell = Cell(DCVS)
    sweeper = FakeSweeper(cell, "A")
    state = cell.side_states("A", "X")[0]
    setup, hold = true_limits(cell, "A", state, 0, 0)
    guesses = {"setup": (setup + miss, 2 * PS), "hold": (hold + miss, 2 * PS)}
    found = search_point(cell, "A", state, 0, 0, sweeper, guesses)
    first, second = (sweep["offsets"] for sweep in sweeper.sweeps[:2])
    print(f"miss {miss / PS:.0f} ps: first sweep {[round(offset / PS, 1) for offset in first]}, "
          f"second {[round(offset / PS, 1) for offset in second]}")
    # Check that the second sweep looks past the first, toward the limits
    spread = max(first) - min(first)
    assert max(abs(offset - setup - miss) for offset in second) > spread
    assert found["setup_bracket"][0] <= setup <= found["setup_bracket"][1]
    assert found["hold_bracket"][1] <= hold <= found["hold_bracket"][0]
    assert found["setup_resolved"] and found["hold_resolved"]


def test_a_limit_not_resolved_within_the_sweep_count_is_marked(monkeypatch):
    cell = Cell(DCVS)
    monkeypatch.setattr(search, "SWEEP_LIMIT", 2)
    state = cell.side_states("A", "X")[0]
    found = search_point(cell, "A", state, 0, 0, FakeSweeper(cell, "A"))
    print(f"after 2 sweeps: setup {found['setup_bracket']}, hold {found['hold_bracket']}")
    assert found["transients"] == 2
    assert not found["setup_resolved"] and not found["hold_resolved"]


class WrittenSession:
    """An ngspice session in place, which writes fixed text as every waveform file."""

    def __init__(self, folder, name="session", text=""):
        self.folder, self.text = Path(folder), text
        self.folder.mkdir(parents=True, exist_ok=True)
        self.circuits = []
        self.current = None
        self.commands = []

    def command(self, lines):
        self.commands += lines
        for line in lines:
            if line.startswith("wrdata "):
                (self.folder / line.split()[1]).write_text(self.text)
        return ""

    def load(self, deck, name):
        self.circuits.append(name)
        self.current = name

    def select(self, name):
        if name != self.current:
            self.commands.append(f"setcirc {name}")
            self.current = name

    def close(self, kill=False):
        pass


@pytest.mark.parametrize("text, words", [
    ("time v(x_0) v(y_0)\n0 0 0\n1e-12 abc 0\n2e-12 1 0\n", "unreadable number"),
    ("time v(y_0)\n0 0\n1e-12 0\n2e-12 0\n", "no vector v\\(x_0\\)"),
    ("", "empty"),
])
def test_a_garbled_sweep_fails(tmp_path, fake_kit, monkeypatch, text, words):
    cell = Cell(DCVS)
    monkeypatch.setattr(spice, "Session", lambda folder, name: WrittenSession(folder, name, text))
    state = cell.side_states("A", "X")[0]
    with search.Sweeper(cell, CORNER, "A", NETLIST, tmp_path) as sweeper:
        with pytest.raises(spice.SimulationError, match=words):
            search_point(cell, "A", state, 0, 0, sweeper)


def test_a_sweep_runs_on_the_smallest_circuit_that_holds_its_offsets(tmp_path, fake_kit,
                                                                     monkeypatch):
    cell = Cell(DCVS)
    sessions = []

    def session(folder, name):
        sessions.append(WrittenSession(folder, name, "time v(x_0) v(x_1) v(x_2)\n"
                                       "0 0 0 0\n1e-12 0 0 0\n2e-12 0 0 0\n"))
        return sessions[-1]

    monkeypatch.setattr(spice, "Session", session)
    state = cell.side_states("A", "X")[0]
    with search.Sweeper(cell, CORNER, "A", NETLIST, tmp_path) as sweeper:
        for offsets in ([1e-12, 2e-12, 3e-12], [1e-12], [1e-12, 2e-12, 3e-12]):
            sweeper.sweep(state, offsets, 30e-12, 30e-12)
    print(f"circuits {sessions[0].circuits}, copies {sweeper.copies}")
    assert sessions[0].circuits == ["copies4", "copies2"]
    assert sweeper.transients == 3 and sweeper.copies == 10
    assert [line for line in sessions[0].commands if line.startswith("setcirc")] == \
        ["setcirc copies4"]
    too_many = list(range(max(search.COPIES) + 1))
    with pytest.raises(ValueError):
        sweeper.sweep(state, too_many, 30e-12, 30e-12)


def pwl_points(text):
    return [float(value) for value in text.replace("[", " ").replace("]", " ").split()]


def test_a_sweep_alters_every_source_and_places_each_data_edge_at_its_offset(fake_kit):
    cell = Cell(DCVS)
    state = cell.side_states("A_N", "Y")[-1]
    offsets = [-20 * PS, 5 * PS, 40 * PS]
    circuit = jobs.constraint_circuit(cell, CORNER, "A_N", NETLIST, 4)
    commands = jobs.constraint_commands(cell, CORNER, "A_N", state, offsets, 30 * PS,
                                        300 * PS, 4, "sweep1.txt")
    print("\n".join(commands))

    # Alter every pwl source of the circuit, the unused fourth copy like the third
    sources = set(re.findall(r"^v(\w+) \S+ 0 pwl\(", circuit, re.M))
    altered = {match.group(1): pwl_points(match.group(2))
               for command in commands
               for match in [re.match(r"alter @v(\w+)\[pwl\] = (.*)", command)] if match}
    assert set(altered) == sources
    assert altered["a_n_3"] == altered["a_n_2"]
    for name in ("a", "b", "b_n"):
        level = VDD if state[name.upper()] else 0.0
        assert altered[name] == pytest.approx([0.0, level, 1000.0, level]), name

    # Place each falling data edge at its offset from the middle of the clock edge
    clock = altered["clk"]
    middle = (clock[2] + clock[4]) / 2
    for index, offset in enumerate(offsets):
        wave = altered[f"a_n_{index}"]
        assert wave[1] == wave[3] == VDD and wave[5] == 0.0
        assert (wave[2] + wave[4]) / 2 - middle == pytest.approx(offset, abs=1e-18)
    assert any(line.startswith("tran ") for line in commands)
    assert "wrdata sweep1.txt v(x_0) v(y_0) v(x_1) v(y_1) v(x_2) v(y_2)" in commands

    # Check that the circuit holds four copies with sources of the names altered
    assert len(re.findall(r"^xdut_\d ", circuit, re.M)) == 4
    assert ".control" not in circuit
    for name in altered:
        assert re.search(rf"^v{name} {name} 0 pwl\(", circuit, re.M), name


def test_a_window_end_that_fails_is_refused(monkeypatch):
    cell = Cell(DCVS)
    monkeypatch.setattr(jobs, "constraint_window", lambda data_ramp, clock_ramp: (60 * PS, 1e-9))
    state = cell.side_states("A", "X")[0]
    with pytest.raises(measure.MeasureError, match="must pass the setup, fails"):
        search_point(cell, "A", state, 0, 0, FakeSweeper(cell, "A"))


# Search every point of a pin in one job

def check_widest(cell, pin, found, limits=limits_of):
    states = cell.side_states(pin, cell.output_of(pin))
    for (row, column), point in found["points"].items():
        axis = KIT["window_axis"]
        ramps = (jobs.ramp_time(axis[row] * 1e-9, KIT["thresholds"], "fall"),
                 jobs.ramp_time(axis[column] * 1e-9, KIT["thresholds"], "rise"))
        each = [limits(pin, dict(state, CLK=True), *ramps) for state in states]
        setup = max(-limit[0] for limit in each)
        hold = max(limit[1] for limit in each)
        assert point["unresolved"] == []
        assert setup + jobs.CONSTRAINT_GUARD <= point["setup"] <= setup + \
            jobs.CONSTRAINT_GUARD + search.RESOLUTION
        assert hold + jobs.CONSTRAINT_GUARD <= point["hold"] <= hold + \
            jobs.CONSTRAINT_GUARD + search.RESOLUTION


@pytest.mark.parametrize("pin", ["A", "B_N"])
def test_a_pin_reports_the_widest_window_of_its_side_states(tmp_path, monkeypatch, pin):
    cell = Cell(DCVS)
    made = use_fake(monkeypatch)
    found = search.run_window(cell, CORNER, pin, NETLIST, KIT, tmp_path)
    states = cell.side_states(pin, cell.output_of(pin))
    per_point = found["copies"] / len(found["points"])
    print(f"{pin}: {found['transients']} transients of {found['copies']} copies, "
          f"{per_point:.1f} copies a point, leading states {found['leading']}")
    check_widest(cell, pin, found)
    assert len(made) == 1 and per_point <= 24 + 12 * (len(states) - 1)


def leader_changes(pin, state, data_ramp, clock_ramp):
    """Limits whose hold is set by B low at the fastest clock and by B high at a slow one."""
    setup, hold = limits_of(pin, state, data_ramp, clock_ramp)
    slow = clock_ramp > 1e-9
    if state.get("B") == slow:
        hold += 4 * PS
    return setup, hold


def test_a_state_that_leads_only_at_a_later_point_is_searched_there(tmp_path, monkeypatch):
    cell = Cell(DCVS)
    made = use_fake(monkeypatch, limits=leader_changes)
    found = search.run_window(cell, CORNER, "A_N", NETLIST, KIT, tmp_path)
    states = cell.side_states("A_N", "Y")
    print(f"leading states {found['leading']}, confirmed "
          f"{[point['confirmed'] for point in found['points'].values()]}")
    check_widest(cell, "A_N", found, leader_changes)
    first = states.index(next(state for state in states if not state["B"]))
    assert found["leading"]["hold"] == first
    # Check that the slow-clock points searched the hold in the other state too
    for (row, column), point in found["points"].items():
        assert point["hold_state"] == (1 - first if column else first)
    searched = {(sweep["state"]["B"], tuple(sorted(sweep["offsets"]))) for sweep in made[0].sweeps}
    assert any(high for high, _ in searched)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_largest_setup_and_hold_come_from_their_own_states(order):
    found = [{"setup_bracket": (-21e-12, -19e-12), "hold_bracket": (21e-12, 19e-12),
              "setup_resolved": True, "hold_resolved": True, "transients": 4, "state": 0},
             {"setup_bracket": (-11e-12, -9e-12), "hold_bracket": (31e-12, 29e-12),
              "setup_resolved": True, "hold_resolved": False, "transients": 3, "state": 1}]
    combined = search.combine([found[index] for index in order])
    print(f"order {order}: setup {combined['setup']}, hold {combined['hold']}")
    assert combined["setup"] == pytest.approx(21.75e-12, abs=1e-18)
    assert combined["hold"] == pytest.approx(31.75e-12, abs=1e-18)
    assert (combined["setup_state"], combined["hold_state"]) == (0, 1)
    assert combined["transients"] == 7
    assert combined["unresolved"] == [(1, "hold")]
    assert combined["brackets"][1] == [(-11e-12, -9e-12), (31e-12, 29e-12)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_limit_searched_in_one_state_only_is_combined_with_the_others(order):
    found = [{"setup_bracket": (-21e-12, -19e-12), "setup_resolved": True, "transients": 2,
              "state": 0},
             {"hold_bracket": (31e-12, 29e-12), "hold_resolved": True, "transients": 2,
              "state": 1}]
    combined = search.combine([found[index] for index in order])
    assert (combined["setup_state"], combined["hold_state"]) == (0, 1)
    assert combined["brackets"] == {0: [(-21e-12, -19e-12), None], 1: [None, (31e-12, 29e-12)]}


def test_a_limit_that_no_state_searched_is_refused():
    with pytest.raises(measure.MeasureError, match="no side state has a bracket of the hold"):
        search.combine([{"setup_bracket": (-21e-12, -19e-12), "setup_resolved": True,
                         "transients": 2, "state": 0}])
    with pytest.raises(measure.MeasureError, match="no side state has a bracket of the setup"):
        search.combine([])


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
    return {("tt", "dyn_probe_1"): {("window", "A"): {"points": points, "centres": {}}}}


def test_an_unresolved_limit_fails_naming_its_point_and_bracket():
    with pytest.raises(run.CharacterisationError) as caught:
        run.check_unmet(window_outcomes(True), KIT, set())
    print(caught.value)
    for words in ("dyn_probe_1", "tt", " A:", "hold", "data slew 2.5074 ns",
                  "clock slew 0.0186 ns", "passing at 30.000 ps, failing at 29.000 ps"):
        assert words in str(caught.value)


def test_an_unresolved_centre_fails_naming_the_centre_and_the_hold_bracket():
    outcomes = window_outcomes(False)
    window = outcomes[("tt", "dyn_probe_1")][("window", "A")]
    window["centres"] = {(0, 0): {"hold": 40e-12, "unresolved": [(1, "hold")],
                                  "brackets": {1: [(-5e-12, -6e-12), (40e-12, 38e-12)]}}}
    with pytest.raises(run.CharacterisationError) as caught:
        run.check_unmet(outcomes, KIT, set())
    print(caught.value)
    for words in ("dyn_probe_1", "tt", " A:", "the hold at the centre of a table cell",
                  "data slew 1.263 ns", "clock slew 1.263 ns", "side state 1",
                  "passing at 40.000 ps, failing at 38.000 ps"):
        assert words in str(caught.value)
    run.check_unmet(outcomes, KIT, {"project:char:dyn_probe_1/A/tt"})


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
    runs = record_runs(monkeypatch)
    monkeypatch.setattr(jobs, "measure_point", fake_point(slower))
    arc = {"pin": "CLK", "in_edge": "rise", "out_edge": "rise", "output": "X"}
    found = jobs.run_arc_states(cell, CORNER, arc, states, NETLIST, KIT, tmp_path)
    print(f"{slower} slower: state {states[found['state']]}, {found['transients']} transients")
    assert states[found["state"]][slower]
    assert found["transients"] == 4 * len(states) + 4
    assert [folder.name for folder in runs] == ["screen", "grid"]
    np.testing.assert_allclose(found["tables"]["capacitance"], np.full((2, 2), 1.1e-15))


def test_an_arc_of_one_state_is_not_screened(tmp_path, fake_kit, monkeypatch):
    cell = Cell(DCVS)
    runs = record_runs(monkeypatch)
    monkeypatch.setattr(jobs, "measure_point", fake_point("B"))
    arc = {"pin": "A", "in_edge": "rise", "out_edge": "rise", "output": "X"}
    found = jobs.run_arc_states(cell, CORNER, arc, cell.side_states("A", "X"), NETLIST, KIT,
                                tmp_path)
    assert found["transients"] == 4 and found["state"] == 0
    assert runs == [tmp_path]


def just_past(pin, state, data_ramp, clock_ramp):
    """Limits whose hold with B high lies 0.3 ps past the hold with B low at a slow clock,
    which is closer than the guard, and far inside it at the fastest."""
    setup, hold = limits_of(pin, {name: level for name, level in state.items()
                                  if name != "B"}, data_ramp, clock_ramp)
    if state.get("B"):
        hold += 0.3 * PS if clock_ramp > 1e-9 else -5 * PS
    return setup, hold


def test_a_state_within_a_guard_of_the_value_found_is_searched_too(tmp_path, monkeypatch):
    cell = Cell(DCVS)
    use_fake(monkeypatch, limits=just_past)
    found = search.run_window(cell, CORNER, "A_N", NETLIST, KIT, tmp_path)
    states = cell.side_states("A_N", "Y")
    high = states.index(next(state for state in states if state["B"]))
    assert found["leading"]["hold"] == 1 - high
    for (row, column), point in found["points"].items():
        holds = [state for state, brackets in point["brackets"].items() if brackets[1]]
        print(f"point {row}{column}: hold searched in states {holds}, set by "
              f"{point['hold_state']}")
        assert (high in holds) == ((row, column) == (0, 0) or column == 1)
        assert point["hold_state"] == (high if column == 1 else 1 - high)
    check_widest(cell, "A_N", found, just_past)


# Write the same Liberty on any number of workers

def fake_leakage(cell, corner, netlist, header, folder):
    return {"powers": {entry["when"]: 7e-12 for entry in cell.leakage}, "transients": 1}


def fake_fall_capacitance(cell, corner, netlist, header, folder, slew):
    return {"capacitance": {pin: 2e-15 + 1e-16 * index
                            for index, pin in enumerate(cell.inputs)}, "transients": 1}


def liberty_text(tmp_path, monkeypatch, workers):
    cell = Cell(DCVS)
    use_fake(monkeypatch, sleeps=True)
    record_runs(monkeypatch)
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


# Lift the hold table where its chord falls short of the hold at a cell's centre

def test_centres_lie_halfway_along_both_axes():
    assert search.centres([1.0, 3.0, 7.0]) == {(0, 0): (2.0, 2.0), (0, 1): (2.0, 5.0),
                                               (1, 0): (5.0, 2.0), (1, 1): (5.0, 5.0)}


@pytest.mark.parametrize("order", [[(0, 0), (0, 1)], [(0, 1), (0, 0)]])
def test_a_shared_corner_takes_the_larger_lift_in_either_order(order):
    table = np.zeros((2, 3))
    shortfalls = {(0, 0): 4.0, (0, 1): 6.0}
    lift = search.lifts(table, {key: shortfalls[key] for key in order})
    share = search.LIFT_SHARE
    np.testing.assert_allclose(lift, [[4 * share, 6 * share, 6 * share],
                                      [4 * share, 6 * share, 6 * share]])


def test_a_centre_below_its_chord_lifts_nothing():
    table = np.array([[10.0, 20.0], [30.0, 40.0]])
    assert not search.lifts(table, {(0, 0): 24.9}).any()
    lift = search.lifts(table, {(0, 0): 25.1})
    np.testing.assert_allclose(lift, np.full((2, 2), 0.1 * search.LIFT_SHARE))


def bent_hold(pin, state, data_ramp, clock_ramp):
    """Limits whose hold grows with the square root of the clock ramp, so that its chord
    between the axis ends lies below it."""
    setup, hold = limits_of(pin, state, data_ramp, clock_ramp)
    return setup, hold + 2e-6 * np.sqrt(clock_ramp)


def test_the_lifted_hold_covers_a_bent_hold_at_the_centre(tmp_path, monkeypatch):
    cell = Cell(DCVS)
    use_fake(monkeypatch, limits=bent_hold)
    found = search.run_window(cell, CORNER, "A", NETLIST, KIT, tmp_path)
    axis = KIT["window_axis"]
    (row, column), (data_slew, clock_slew) = next(iter(search.centres(axis).items()))
    state = dict(cell.side_states("A", "X")[0], CLK=True)
    _, hold = bent_hold("A", state, jobs.ramp_time(data_slew * 1e-9, KIT["thresholds"], "fall"),
                        jobs.ramp_time(clock_slew * 1e-9, KIT["thresholds"], "rise"))
    table = np.array([[found["points"][(r, c)]["hold"] for c in range(2)] for r in range(2)])
    lifted = table + found["lift"]
    print(f"chord {table.mean() / PS:.2f} ps, lifted {lifted.mean() / PS:.2f} ps, "
          f"hold at the centre {hold / PS:.2f} ps")
    assert table.mean() < hold < lifted.mean()
    assert found["centres"][(0, 0)]["unresolved"] == []
