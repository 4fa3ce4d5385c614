"""Tests of the flip-flop characterisation."""

import math

import numpy as np
import pytest

from char import flop, measure, run
from char.cell import Cell, DeclarationError

PS = 1e-12

ONE_BIT = {"name": "dff_probe", "inputs": ["D"], "clock_pins": ["CLK"], "outputs": ["Q"],
           "ports": ["Q", "CLK", "D", "VDD", "VSS"], "sites": 20,
           "flop": [{"state": "IQ", "output": "Q", "next_state": "D", "clocked_on": "CLK"}],
           "leakage": [{"name": "low", "when": "!CLK&!D&!Q"},
                       {"name": "high", "when": "CLK&D&!Q"}]}
TWO_BITS = {"name": "dff2_probe", "inputs": ["D0", "D1"], "clock_pins": ["CLK"],
            "outputs": ["Q0", "Q1"], "ports": ["Q0", "Q1", "CLK", "D0", "D1", "VDD", "VSS"],
            "sites": 37,
            "flop": [{"state": "IQ0", "output": "Q0", "next_state": "D0", "clocked_on": "CLK"},
                     {"state": "IQ1", "output": "Q1", "next_state": "D1", "clocked_on": "CLK"}]}


def limit_with(samples, reference=100 * PS, lowest=-500 * PS, highest=500 * PS):
    limit = flop.Limit(lowest, highest)
    limit.reference = reference
    for offset, delay in samples.items():
        limit.record(offset * PS, delay * PS if math.isfinite(delay) else delay)
    return limit


# Declarations

def test_a_flop_declaration_gives_flops_and_no_function():
    cell = Cell(ONE_BIT)
    assert cell.flops[0]["next_state"] == "D"
    assert cell.functions == {}
    assert cell.leakage[1]["levels"] == {"CLK": True, "D": True, "Q": False}


def test_a_flop_with_an_unknown_data_input_is_refused():
    data = dict(ONE_BIT, flop=[dict(ONE_BIT["flop"][0], next_state="E")])
    with pytest.raises(DeclarationError, match="next_state E"):
        Cell(data)


def test_a_flop_leakage_state_must_name_the_output():
    data = dict(ONE_BIT, leakage=[{"name": "low", "when": "!CLK&!D"}])
    with pytest.raises(DeclarationError, match="leaves out Q"):
        Cell(data)


def test_two_flops_on_one_output_are_refused():
    second = dict(TWO_BITS["flop"][1], output="Q0")
    with pytest.raises(DeclarationError, match="share one output"):
        Cell(dict(TWO_BITS, flop=[TWO_BITS["flop"][0], second]))


# Brackets and the stop rule

def test_the_bracket_is_the_highest_failure_and_the_lowest_pass_above_it():
    # 10% push-out is 110 ps
    limit = limit_with({-20: math.inf, 0: 130, 5: 112, 8: 109, 20: 101})
    assert limit.ends() == (5 * PS, 8 * PS)


def test_the_bracket_does_not_depend_on_the_order_of_recording():
    samples = {-20: math.inf, 0: 130, 5: 112, 8: 109, 20: 101}
    forward = limit_with(samples)
    backward = limit_with(dict(reversed(list(samples.items()))))
    assert forward.ends() == backward.ends()


def test_a_pass_below_a_failure_does_not_close_the_bracket():
    limit = limit_with({-20: 105, 0: 130, 8: 109})
    assert limit.ends() == (0, 8 * PS)


def test_a_limit_just_inside_and_just_past_the_resolution():
    assert flop.resolved(10 * PS, 10.249 * PS)
    assert not flop.resolved(10 * PS, 10.251 * PS)


def test_a_small_limit_needs_a_tenth_of_its_size():
    # A limit of 0.8 ps needs a bracket under 0.08 ps, whatever its sign
    assert flop.resolved(0.73 * PS, 0.8 * PS)
    assert not flop.resolved(0.71 * PS, 0.8 * PS)
    assert flop.resolved(-0.87 * PS, -0.8 * PS)
    assert not flop.resolved(-0.89 * PS, -0.8 * PS)


def test_a_limit_at_zero_never_resolves():
    assert not flop.resolved(-1e-18, 0.0)


# Estimates and the next offsets

def test_the_estimate_follows_a_parabola_through_three_push_outs():
    # Delay 100 ps (1 + 0.1 (10 - u)^2 / 25) crosses 110 ps at u = 5 ps
    samples = {u: 100 * (1 + 0.1 * (10 - u) ** 2 / 25) for u in (3, 5.5, 7)}
    samples[-50] = math.inf
    limit = limit_with(samples)
    estimate, doubt = limit.estimate()
    assert estimate == pytest.approx(5 * PS, abs=1e-3 * PS)
    assert doubt < 0.5 * PS


def test_the_estimate_ignores_flat_push_outs_far_from_the_change():
    limit = limit_with({-20: math.inf, 100: 100.5, 300: 100.1})
    assert limit.estimate() is None


def test_offsets_straddle_the_estimate_inside_the_bracket():
    samples = {u: 100 * (1 + 0.1 * (10 - u) ** 2 / 25) for u in (3, 5.5, 7)}
    limit = limit_with(samples)
    low, high = limit.ends()
    offsets = flop.next_offsets(limit)
    assert len(offsets) == flop.SLOTS
    assert all(low < offset < high for offset in offsets)
    assert min(offsets) < 5 * PS < max(offsets)


def test_offsets_split_a_bracket_without_an_estimate():
    limit = limit_with({-30: math.inf, 30: 100})
    assert flop.next_offsets(limit) == pytest.approx([-10 * PS, 10 * PS])


def test_the_search_widens_below_offsets_that_all_pass():
    limit = limit_with({10: 101, 20: 100})
    limit.step = 5 * PS
    first = flop.next_offsets(limit)
    second = flop.next_offsets(limit_with({10: 101, 20: 100}))
    assert max(first) < 10 * PS
    assert first == pytest.approx([-10 * PS, 0.0], abs=1e-18)
    assert len(second) == flop.SLOTS


def test_the_search_fails_once_it_reaches_the_end_of_the_offsets():
    limit = limit_with({-500: 100, -400: 100}, lowest=-500 * PS)
    limit.step = 1000 * PS
    with pytest.raises(measure.MeasureError, match="without a change of outcome"):
        flop.next_offsets(limit)


def test_a_stalled_search_straddles_wider():
    samples = {u: 100 * (1 + 0.1 * (10 - u) ** 2 / 25) for u in (-40, 3, 5.5, 7)}
    calm = limit_with(samples)
    stalled = limit_with(samples)
    stalled.stalls = 2
    assert np.ptp(flop.next_offsets(stalled)) > np.ptp(flop.next_offsets(calm))


def test_a_sweep_on_one_side_counts_as_a_stall():
    limit = limit_with({-30: math.inf, 30: 100})
    limit.record_sweep([10 * PS, 20 * PS], [100 * PS, 101 * PS])
    assert limit.stalls == 1
    limit.record_sweep([-10 * PS, 5 * PS], [math.inf, 100 * PS])
    assert limit.stalls == 0


# Predictions from earlier points of the same job

def test_a_first_point_has_no_prediction():
    assert flop.predict({}, 0, 0, [1, 2, 3], "setup") is None


def test_a_prediction_adds_the_shift_of_the_row_before():
    values = {(0, 0): 50 * PS, (0, 1): 30 * PS, (1, 0): 80 * PS}
    middle, spread = flop.predict(values, 1, 1, [0.1e-9, 0.5e-9, 1e-9], "setup")
    assert middle == pytest.approx(60 * PS)
    assert spread >= flop.SPREAD * 20 * PS


def test_a_prediction_spreads_with_the_change_of_the_slews():
    values = {(0, 0): 50 * PS}
    _, spread = flop.predict(values, 1, 0, [0.02e-9, 0.52e-9], "setup")
    assert spread == pytest.approx(max(flop.RAMP_SHARE, flop.SPREAD * flop.DATA_SLOPE) * 0.5e-9)


def test_a_slower_data_edge_lengthens_a_setup_and_shortens_a_hold():
    values = {(0, 0): 50 * PS}
    setup, _ = flop.predict(values, 1, 0, [0.02e-9, 0.52e-9], "setup")
    hold, _ = flop.predict(values, 1, 0, [0.02e-9, 0.52e-9], "hold")
    assert setup > 50 * PS > hold


def test_a_slower_clock_edge_shortens_a_setup_and_lengthens_a_hold():
    values = {(0, 0): 50 * PS}
    setup, _ = flop.predict(values, 0, 1, [0.02e-9, 0.52e-9], "setup")
    hold, _ = flop.predict(values, 0, 1, [0.02e-9, 0.52e-9], "hold")
    assert setup < 50 * PS < hold


# Transients

def test_a_hold_output_moves_against_its_data():
    assert flop.output_edge("setup", "rise") == "rise"
    assert flop.output_edge("hold", "rise") == "fall"
    assert flop.output_edge("hold", "fall") == "rise"


def test_every_data_edge_starts_after_the_start_and_ends_before_the_stop():
    ramp = 4.18e-9
    low, high = flop.offset_bounds(ramp, 0.03e-9)
    roles = flop.ROLES
    offsets = [[low] if index % 2 else [high] for index in range(len(roles))]
    middle, stop = flop.clock_timing(roles, offsets, ramp, 0.03e-9)
    for (kind, _, _), (offset,) in zip(roles, offsets):
        centre = middle - offset if kind == "setup" else middle + offset
        assert centre - ramp / 2 >= flop.jobs.START - 1e-18
        assert centre + ramp / 2 < stop


def test_each_copy_starts_from_the_old_levels():
    cell = Cell(dict(TWO_BITS, flop=[dict(entry, slave=f"s{index}") for index, entry in
                                     enumerate(TWO_BITS["flop"])]))
    deck = flop.constraint_circuit(cell, {"name": "tt", "process": "tt", "vdd": 1.2,
                                          "temp": 25}, "cell.spice",
                                   [("setup", "fall", "held"), ("hold", "fall", "changed"),
                                    ("setup", "fall", "changing")])
    print(deck)
    # A setup of a falling edge has Q high, so the slave node low; a held D stands at its old
    # high level from the start, and a changing D comes to it from low
    assert "vd0_0 d0_0 0 pwl(0 1.2 1000 1.2)" in deck
    assert ".ic v(xdut_0.s0)=0" in deck and ".ic v(xdut_0.s1)=0" in deck
    assert "vd0_2 d0_2 0 pwl(0 0 1000 0)" in deck and ".ic v(xdut_2.s0)=0" in deck
    # A hold of a falling edge keeps the old 1 of D, and Q rises to it from 0
    assert "vd1_1 d1_1 0 pwl(0 0 1000 0)" in deck
    assert ".ic v(xdut_1.s1)=1.2" in deck


def alter_points(line):
    """Times and levels of an altered source, without the level held to the end."""
    points = [float(value) for value in line.split("= [")[1].rstrip("]").split()][:-2]
    return points[0::2], points[1::2]


@pytest.mark.parametrize("ramp", [0.03e-9, 4.18e-9])
def test_the_pulse_clocks_the_old_output_in_after_every_setup_data_edge(ramp):
    cell = Cell(TWO_BITS)
    roles = flop.ROLES
    low, high = flop.offset_bounds(ramp, 0.03e-9)
    offsets = [[high, low] if index % 2 else [low, high] for index in range(len(roles))]
    lines = flop.constraint_commands(cell, {"vdd": 1.2}, roles, offsets, ramp, 0.03e-9,
                                     "sweep.txt")
    middle, _ = flop.clock_timing(roles, offsets, ramp, 0.03e-9)
    times, levels = alter_points(lines[0])
    assert lines[0].startswith("alter @vclk")
    # The pulse, then the tested edge
    assert levels == [0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2]
    assert times[1] == pytest.approx(flop.PULSE_START)
    assert times[3] == pytest.approx(flop.FALL_START)
    assert (times[5] + times[6]) / 2 == pytest.approx(middle)
    firsts = [times[5]]
    data = [line for line in lines if line.startswith("alter @vd")]
    assert len(data) == 2 * len(roles)
    for index, line in enumerate(data):
        kind, _, history = roles[index // 2]
        times, levels = alter_points(line)
        if history == "held":
            # At the old level from the start, and away at the tested edge
            assert levels[0] == levels[1] != levels[2]
            tested = times[1]
        else:
            # From the opposite level to the old one, and back at the tested edge
            assert levels[0] == levels[1] == levels[4] != levels[2] == levels[3]
            if history == "changing":
                assert times[2] + flop.PULSE_AFTER == pytest.approx(flop.PULSE_START)
            else:
                # A hold copy's data takes its old level as the pulse falls
                assert kind == "hold" and times[1] == pytest.approx(flop.FALL_START)
                assert times[3] >= times[2] + flop.PRIOR - 1e-18
            tested = times[3]
        assert tested > flop.FALL_START + flop.PRIOR_RAMP
        firsts.append(tested)
    assert min(firsts) == pytest.approx(flop.FALL_START + flop.PRIOR_RAMP + flop.PRIOR,
                                        abs=ramp / 2 + 1e-15)


def test_a_search_needs_the_slave_node():
    with pytest.raises(DeclarationError, match="declares no slave node"):
        flop.ConstraintSweeper(Cell(ONE_BIT), {"name": "tt", "vdd": 1.2}, "cell.spice", "x")


def test_a_test_delay_is_inf_where_the_output_keeps_its_level():
    time = np.linspace(0, 2e-9, 201)
    wave = np.zeros_like(time)
    assert flop.test_delay(time, wave, 0.5e-9, 0.5e-9, 1.5e-9, "rise", 1.2) == math.inf


def test_a_test_delay_is_measured_at_half_swing():
    time = np.linspace(0, 2e-9, 2001)
    wave = np.clip((time - 0.6e-9) / 0.2e-9, 0, 1) * 1.2
    delay = flop.test_delay(time, wave, 0.5e-9, 0.5e-9, 1.5e-9, "rise", 1.2)
    assert delay == pytest.approx(0.2e-9, rel=1e-3)


def test_a_test_from_the_wrong_level_is_refused():
    time = np.linspace(0, 2e-9, 201)
    wave = np.full_like(time, 1.2)
    with pytest.raises(measure.MeasureError, match="initial state of its copy did not hold"):
        flop.test_delay(time, wave, 0.5e-9, 0.5e-9, 1.5e-9, "rise", 1.2)


def test_copies_carry_every_bit_and_repeat_a_resolved_one():
    cell = Cell(TWO_BITS)
    limits = {key: flop.Limit(-1e-10, 1e-10) for key in flop.limit_keys(cell, "fall")}
    limits.update({key: flop.Limit(-1e-10, 1e-10) for key in flop.limit_keys(cell, "rise")})
    limits[(1, "setup", "rise", "held")].reference = 1e-10
    limits[(1, "setup", "rise", "held")].record(5e-11, 1e-10)
    offsets = {(0, "setup", "rise", "held"): [1e-11, 2e-11],
               (1, "hold", "fall", "changed"): [3e-11]}
    roles, filled, chosen = flop.plan_copies(limits, offsets, 2)
    assert roles == [("setup", "rise", "held"), ("setup", "rise", "held"),
                     ("hold", "fall", "changed")]
    assert chosen == [[1e-11, None], [2e-11, None], [None, 3e-11]]
    assert filled[0] == [1e-11, 5e-11]


# The larger limit of the histories of a setup

def setup_limits(held, changing):
    """Limits of the setup of a rising D of one bit, each history's from its (failing,
    passing) offsets in ps, either of which may be None."""
    limits = {}
    for history, ends in (("held", held), ("changing", changing)):
        samples = {}
        if ends[0] is not None:
            samples[ends[0]] = 200.0
        if ends[1] is not None:
            samples[ends[1]] = 105.0
        limits[(0, "setup", "rise", history)] = limit_with(samples)
    return limits


@pytest.mark.parametrize("held, changing", [((10, 12), (11, 13)), ((11, 13), (10, 12))])
def test_the_larger_limit_lies_between_the_highest_ends(held, changing):
    low, high = flop.joined_ends(setup_limits(held, changing), (0, "setup", "rise"))
    assert (low, high) == pytest.approx((11 * PS, 13 * PS))


@pytest.mark.parametrize("held, changing, expected", [
    ((None, 12), (10, 13), (10, 13)), ((10, 13), (None, 12), (10, 13)),
    ((10, None), (11, 12), (11, None)), ((11, 12), (10, None), (11, None)),
])
def test_a_missing_end_leaves_the_larger_limit_open_on_its_side(held, changing, expected):
    low, high = flop.joined_ends(setup_limits(held, changing), (0, "setup", "rise"))
    assert low == pytest.approx(expected[0] * PS)
    assert high is None if expected[1] is None else high == pytest.approx(expected[1] * PS)


@pytest.mark.parametrize("held, changing, swept", [
    ((102.9, 103.1), (95, 101), []),
    ((102.9, 103.1), (100, 104), ["changing"]),
    ((102, 104), (95, 101), ["held"]),
    ((102, 104), (101, 105), ["held", "changing"]),
    ((102, 104), (95, None), ["held", "changing"]),
    ((95, 101), (102.9, 103.1), []),
    ((100, 104), (102.9, 103.1), ["held"]),
])
def test_a_history_is_swept_while_it_may_hold_the_larger_limit(held, changing, swept):
    limits = setup_limits(held, changing)
    found = flop.open_keys(limits, [(0, "setup", "rise")])
    assert found == [(0, "setup", "rise", history) for history in swept]


def test_a_leakage_state_with_the_clock_high_raises_it_before_the_data_move():
    cell = Cell(ONE_BIT)
    waves = flop.leakage_waves(cell, cell.leakage[1], 0.03e-9, 1.2)
    clock_rises = [time for (time, level), (_, before) in
                   zip(waves["CLK"].points[1:], waves["CLK"].points) if level > before]
    data_moves = [time for (time, level), (_, before) in
                  zip(waves["D"].points[1:], waves["D"].points) if level != before]
    assert data_moves[0] > clock_rises[-1]


# Searches against a stand-in push-out

class FakeSweeper:
    """Delays of a flop whose push-out decays as exp(-(u - c) / w) from 10% at its crossing c,
    and which loses its value two widths below it."""

    def __init__(self, crossings):
        self.crossings = crossings
        self.transients = 0
        self.copies = 0

    def delay(self, key, offset, reference):
        width = 20 * PS
        distance = offset - self.crossings[key]
        if distance <= -2 * width:
            return math.inf
        return reference * (1 + 0.1 * math.exp(-distance / width))

    def sweep(self, roles, offsets, data_ramp, clock_ramp):
        self.transients += 1
        self.copies += len(roles)
        found = []
        for role, row in zip(roles, offsets):
            reference = 100 * PS if flop.output_edge(*role[:2]) == "rise" else 90 * PS
            found.append([self.delay((bit, *role), offset, reference)
                          for bit, offset in enumerate(row)])
        return found


def all_keys(cell):
    return [key for edge in flop.EDGES for key in flop.limit_keys(cell, edge)]


@pytest.mark.parametrize("out_edge", flop.EDGES)
def test_a_point_resolves_the_larger_limit_of_every_kind_and_edge(out_edge):
    cell = Cell(TWO_BITS)
    crossings = {key: (17.3 + 3 * index) * PS for index, key in enumerate(all_keys(cell))}
    # The held setup is the larger in one data edge and the changing one in the other
    crossings[(0, "setup", "fall", "held")] = 60 * PS
    sweeper = FakeSweeper(crossings)
    limits, sweeps = flop.search_point(cell, out_edge, 0.1e-9, 0.1e-9, sweeper, {})
    assert sorted(limits) == sorted(flop.limit_keys(cell, out_edge))
    for key in flop.table_keys(cell, out_edge):
        low, high = flop.joined_ends(limits, key)
        larger = max(crossings[(*key, history)] for history in flop.HISTORIES[key[1]])
        assert flop.resolved(low, high)
        assert low <= larger <= high + 1e-18
    for key, limit in limits.items():
        low, high = limit.ends()
        assert low <= crossings[key] <= high + 1e-18
    assert sweeps <= flop.SWEEP_LIMIT


def test_the_searches_of_each_output_edge_share_no_role():
    cell = Cell(ONE_BIT)
    rising, falling = flop.limit_keys(cell, "rise"), flop.limit_keys(cell, "fall")
    assert not set(rising) & set(falling)
    assert sorted(rising + falling) == sorted((0, *role) for role in flop.ROLES)
    assert (0, "hold", "fall", "changed") in rising and (0, "setup", "fall", "held") in falling


def test_a_good_prediction_saves_sweeps():
    cell = Cell(ONE_BIT)
    crossings = {key: 40 * PS for key in all_keys(cell)}
    _, blind = flop.search_point(cell, "rise", 0.1e-9, 0.1e-9, FakeSweeper(crossings), {})
    predictions = {key: (41 * PS, 5 * PS) for key in crossings}
    _, guided = flop.search_point(cell, "rise", 0.1e-9, 0.1e-9, FakeSweeper(crossings),
                                  predictions)
    assert guided < blind


def test_a_reference_that_does_not_switch_is_refused():
    cell = Cell(ONE_BIT)
    crossings = {key: 1.0 for key in all_keys(cell)}
    with pytest.raises(measure.MeasureError, match="did not switch"):
        flop.search_point(cell, "fall", 0.1e-9, 0.1e-9, FakeSweeper(crossings), {})


@pytest.mark.parametrize("larger", ["held", "changing"])
def test_the_tables_carry_the_larger_setup_of_the_two_histories(monkeypatch, tmp_path, larger):
    cell = Cell(dict(ONE_BIT, flop=[dict(ONE_BIT["flop"][0], slave="s1")]))
    smaller = "changing" if larger == "held" else "held"
    crossings = {key: 20 * PS for key in all_keys(cell)}
    for edge, shift in (("rise", 0.0), ("fall", 30 * PS)):
        crossings[(0, "setup", edge, larger)] = 50 * PS + shift
        crossings[(0, "setup", edge, smaller)] = 45 * PS + shift

    class Sweeper(FakeSweeper):
        def __init__(self, *arguments):
            super().__init__(crossings)

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            return False

    monkeypatch.setattr(flop, "ConstraintSweeper", Sweeper)
    header = {"flop_axis": [0.0186, 0.174], "thresholds": {"slew_lower_rise": 20.0,
                                                           "slew_upper_rise": 80.0}}
    tables = {}
    for out_edge in flop.EDGES:
        found = flop.run_constraints(cell, {"name": "tt"}, "cell.spice", header, tmp_path,
                                     out_edge)
        assert found["unresolved"] == []
        for kind, edges in found["tables"]["D"].items():
            for edge, table in edges.items():
                tables[(kind, edge)] = table
    assert sorted(tables) == [(kind, edge) for kind in ("hold", "setup")
                              for edge in ("fall", "rise")]
    # The passing end lies at most a resolved width above the crossing
    for edge, crossing in (("rise", 50 * PS), ("fall", 80 * PS)):
        assert np.all(tables[("setup", edge)] >= crossing)
        assert np.all(tables[("setup", edge)] < crossing + flop.RESOLUTION)
    assert np.all(tables[("hold", "rise")] < 20 * PS + flop.RESOLUTION)


# Unresolved limits and signoff/pending

HEADER = {"window_axis": [0.0186, 2.5074], "flop_axis": [0.0186, 0.51636, 1.263, 2.5074]}


def flop_outcomes(unresolved):
    found = [("D1", "hold", "rise", (3, 0), (-20.3e-12, -20.0e-12))] if unresolved else []
    return {("ss", "dff2_probe"): {("constraints",): {"pins": ["D0", "D1"], "unresolved": found}}}


def test_an_unresolved_flop_limit_fails_naming_its_point_and_bracket():
    with pytest.raises(run.CharacterisationError) as caught:
        run.check_unmet(flop_outcomes(True), HEADER, set())
    print(caught.value)
    for words in ("dff2_probe ss D1", "hold of a rise data edge", "data slew 2.5074 ns",
                  "clock slew 0.0186 ns", "failing at -20.300 ps, passing at -20.000 ps"):
        assert words in str(caught.value)


def test_a_listed_unresolved_flop_limit_is_reported(capsys):
    run.check_unmet(flop_outcomes(True), HEADER, {"project:char:dff2_probe/D1/ss"})
    assert "unmet and listed as project:char:dff2_probe/D1/ss" in capsys.readouterr().out


def test_a_listed_flop_limit_that_resolves_fails():
    with pytest.raises(run.CharacterisationError, match="still lists project:char:dff2_probe/D0"):
        run.check_unmet(flop_outcomes(False), HEADER, {"project:char:dff2_probe/D0/ss"})


def test_a_pin_capacitance_counts_only_the_charge_inside_its_window():
    # 1 uA for 1 ns into the pin, then 2 uA for 1 ns: 1 fC and 2 fC over 1 V
    time = np.linspace(0, 2e-9, 2001)
    current = -np.where(time < 1e-9, 1e-6, 2e-6)
    assert measure.charge_capacitance(time, current, 1.0, 0.0, 1e-9) == pytest.approx(
        1e-15, rel=2e-3)
    assert measure.charge_capacitance(time, current, 1.0, 0.0) == pytest.approx(3e-15, rel=2e-3)
    with pytest.raises(measure.MeasureError, match="lies outside the run"):
        measure.charge_capacitance(time, current, 1.0, 1e-9, 3e-9)


def test_the_liberty_takes_the_constraint_tables_of_both_output_edges():
    cell = Cell(dict(ONE_BIT, flop=[dict(ONE_BIT["flop"][0], slave="s1")]))
    header = {"units": {"time_unit": "1ns", "capacitive_load_unit": ["1", "pf"],
                        "leakage_power_unit": "1pW"}}
    flat = np.zeros((2, 2))
    outcomes = {("clock_arcs",): {"clock_energy": {}, "input_energy": {}, "outputs": {},
                                  "capacitance": {}},
                ("leakage",): {"powers": {}}}
    # The job of a rising output holds the setup of a rising D and the hold of a falling one
    for edge, other, value in (("rise", "fall", 60e-12), ("fall", "rise", 90e-12)):
        outcomes[("constraints", edge)] = {"tables": {"D": {"setup": {edge: flat + value},
                                                            "hold": {other: flat - value}}}}
    found = run.assemble(cell, header, outcomes)["constraints"]["D"]
    np.testing.assert_allclose(found["setup"]["rise"], flat + 0.06)
    np.testing.assert_allclose(found["setup"]["fall"], flat + 0.09)
    np.testing.assert_allclose(found["hold"]["fall"], flat - 0.06)
    np.testing.assert_allclose(found["hold"]["rise"], flat - 0.09)


def test_a_flop_without_the_job_of_an_output_edge_is_refused():
    cell = Cell(dict(ONE_BIT, flop=[dict(ONE_BIT["flop"][0], slave="s1")]))
    header = {"units": {"time_unit": "1ns", "capacitive_load_unit": ["1", "pf"],
                        "leakage_power_unit": "1pW"}}
    outcomes = {("clock_arcs",): {"clock_energy": {}, "input_energy": {}, "outputs": {},
                                  "capacitance": {}},
                ("leakage",): {"powers": {}},
                ("constraints", "rise"): {"tables": {}}}
    with pytest.raises(KeyError):
        run.assemble(cell, header, outcomes)
