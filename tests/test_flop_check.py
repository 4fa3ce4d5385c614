"""Tests of the second search of the flip-flops' setup and hold at 174 ps."""

import math

import numpy as np
import pytest

from char import flop_check, kit
from char.cell import Cell

from test_flop import ONE_BIT, TWO_BITS

PS = 1e-12
VDD = 1.2


@pytest.mark.parametrize("kind, edge, expected", [
    ("setup", "rise", (0.0, 0.0, "rise")),
    ("setup", "fall", (VDD, VDD, "fall")),
    ("hold", "rise", (0.0, VDD, "fall")),
    ("hold", "fall", (VDD, 0.0, "rise")),
])
def test_a_hold_stores_the_old_level_and_a_setup_the_new(kind, edge, expected):
    assert flop_check.levels(kind, edge, VDD) == expected


def test_a_preceding_pulse_clocks_in_the_old_output_after_every_setup_data_edge():
    ramp = 0.29e-9
    middle, _ = flop_check.timing(ramp, ramp, [("hold", -40 * PS)])
    assert middle == pytest.approx(flop_check.START + ramp / 2 + flop_check.CHANGE)
    times, levels = zip(*flop_check.clock_wave(middle, ramp, VDD).points)
    assert levels == (0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD)
    assert (times[1] + times[2]) / 2 == pytest.approx(middle - flop_check.PULSE)
    assert (times[3] + times[4]) / 2 == pytest.approx(middle - flop_check.PULSE
                                                      + flop_check.HIGH)
    assert (times[5] + times[6]) / 2 == pytest.approx(middle)
    # Held, D stands at its old level until the tested edge
    times, levels = zip(*flop_check.data_wave("setup", "fall", "held", 100 * PS, middle, ramp,
                                              VDD).points)
    assert levels == (VDD, VDD, 0.0)
    assert (times[1] + times[2]) / 2 == pytest.approx(middle - 100 * PS)
    # Changing every cycle, D takes its old level before the pulse
    times, levels = zip(*flop_check.data_wave("setup", "rise", "changing", 100 * PS, middle,
                                              ramp, VDD).points)
    assert levels == (VDD, VDD, 0.0, 0.0, VDD)
    assert (times[1] + times[2]) / 2 == pytest.approx(middle - flop_check.CHANGE)
    # A hold copy's D takes the level to be stored after the pulse, and the tested edge lies
    # after the clock edge by the offset
    times, levels = zip(*flop_check.data_wave("hold", "rise", "changed", -40 * PS, middle, ramp,
                                              VDD).points)
    assert levels == (VDD, VDD, 0.0, 0.0, VDD)
    assert (times[1] + times[2]) / 2 == pytest.approx(middle - flop_check.PRIOR)
    assert (times[3] + times[4]) / 2 == pytest.approx(middle - 40 * PS)


def test_the_stop_leaves_the_latest_hold_edge_time_to_settle():
    ramp = 0.29e-9
    middle, stop = flop_check.timing(ramp, ramp, [("setup", 500 * PS), ("hold", 300 * PS),
                                                  ("hold", -50 * PS)])
    assert stop == pytest.approx(middle + 300 * PS + ramp / 2 + flop_check.TAIL)


ONE_BIT_SLAVE = dict(ONE_BIT, flop=[dict(ONE_BIT["flop"][0], slave="s1")])


RAMP = 0.29e-9
# The largest setup offset whose edge starts after the pulse has fallen, and the least hold
# offset whose edge starts after the hold copy's preceding D edge has ended
SETUP_REACH = flop_check.PULSE - flop_check.HIGH - RAMP
HOLD_REACH = -flop_check.PRIOR + RAMP


@pytest.mark.parametrize("copy, words", [
    (("setup", "rise", "held", [SETUP_REACH + 10 * PS]), "reaches back to the preceding clock"),
    (("hold", "rise", "changed", [HOLD_REACH - 10 * PS]), "reaches back to the preceding D"),
])
def test_an_offset_just_past_an_earlier_edge_is_refused(copy, words):
    corner = {"name": "tt", "vdd": VDD}
    with pytest.raises(flop_check.CheckError, match=words):
        flop_check.deck(Cell(ONE_BIT_SLAVE), corner, [copy], RAMP, RAMP, "* models\n")


def test_offsets_just_clear_of_the_earlier_edges_are_taken():
    corner = {"name": "tt", "vdd": VDD}
    copies = [("setup", "rise", "held", [SETUP_REACH - 10 * PS]),
              ("hold", "rise", "changed", [HOLD_REACH + 10 * PS])]
    flop_check.deck(Cell(ONE_BIT_SLAVE), corner, copies, RAMP, RAMP, "* models\n")


# The slowest clock edge whose pulse ends before a hold copy's D edge starts
CLOCK_REACH = 2 * (flop_check.PULSE - flop_check.HIGH - flop_check.PRIOR) - RAMP


@pytest.mark.parametrize("clock_ramp, refused", [(CLOCK_REACH - 10 * PS, False),
                                                 (CLOCK_REACH + 10 * PS, True)])
def test_a_clock_edge_so_slow_that_the_pulse_meets_a_d_edge_is_refused(clock_ramp, refused):
    corner = {"name": "tt", "vdd": VDD}
    copies = [("setup", "rise", "held", [0.5e-9])]
    if refused:
        with pytest.raises(flop_check.CheckError, match="overlaps the preceding clock pulse"):
            flop_check.deck(Cell(ONE_BIT_SLAVE), corner, copies, RAMP, clock_ramp, "* models\n")
    else:
        flop_check.deck(Cell(ONE_BIT_SLAVE), corner, copies, RAMP, clock_ramp, "* models\n")


def test_every_copy_sets_its_slave_and_the_other_bit_keeps_its_own_offset():
    cell = Cell(dict(TWO_BITS, flop=[dict(entry, slave=f"s{index}")
                                     for index, entry in enumerate(TWO_BITS["flop"])]))
    corner = {"name": "tt", "vdd": VDD}
    text, middle, stop = flop_check.deck(cell, corner,
                                         [("hold", "fall", "changed", [-10 * PS, -20 * PS])],
                                         0.29e-9, 0.29e-9, "* models\n")
    print(text)
    # A hold of a falling D stores its old 1, so Q rises from 0 and the slave starts high
    assert ".ic v(xdut_0.s0)=1.2" in text and ".ic v(xdut_0.s1)=1.2" in text
    assert "xdut_0 q0_0 q1_0 clk d0_0 d1_0 vdd 0 dff2_probe" in text
    assert text.count("vd0_0 ") == 1 and text.count("vd1_0 ") == 1
    assert f"tran {flop_check.STEP / 5:.4e} {stop:.6e}" in text


# The search

def search_with(outcomes, guess=0.0):
    found = flop_check.Search(guess)
    for offset, passes in outcomes.items():
        found.outcomes[offset * PS] = passes
    return found


def test_the_first_offsets_span_the_liberty_value():
    offsets = flop_check.Search(50 * PS).offsets()
    assert len(offsets) == flop_check.COUNT
    assert offsets[0] == pytest.approx(50 * PS - flop_check.REACH)
    assert offsets[-1] == pytest.approx(50 * PS + flop_check.REACH)


def test_offsets_split_the_bracket_evenly():
    found = search_with({10: False, 17: True})
    offsets = found.offsets()
    assert found.bracket() == (10 * PS, 17 * PS)
    np.testing.assert_allclose(np.diff([10 * PS, *offsets, 17 * PS]),
                               7 * PS / (flop_check.COUNT + 1))


@pytest.mark.parametrize("outcomes, side", [({-20: True, 20: True}, -1),
                                            ({-20: False, 20: False}, 1)])
def test_a_search_without_a_change_widens_toward_it(outcomes, side):
    offsets = search_with(outcomes).offsets()
    if side < 0:
        assert max(offsets) < -20 * PS
    else:
        assert min(offsets) > 20 * PS
    assert len(set(offsets)) == flop_check.COUNT


def test_an_outcome_that_flips_back_keeps_the_highest_failing_offset():
    found = search_with({1: False, 2: True, 3: False, 4: True})
    assert found.bracket() == (3 * PS, 4 * PS)


@pytest.mark.parametrize("width, resolved", [(0.199, True), (0.201, False)])
def test_a_bracket_is_resolved_just_inside_the_resolution(width, resolved):
    assert search_with({30: False, 30 + width: True}).resolved() is resolved


# The comparison

@pytest.mark.parametrize("simulated, stated, outside", [
    (30, 31.99, 0), (30, 32.01, 1), (30, 28.01, 0), (30, 27.99, 1),
    (100, 104.9, 0), (100, 105.1, 1), (100, 95.1, 0), (100, 94.9, 1),
    (-40, -41.99, 0), (-40, -42.01, 1),
])
def test_the_liberty_must_lie_within_five_percent_or_two_ps(simulated, stated, outside):
    cell = Cell(ONE_BIT)
    lines, count = flop_check.compare(cell, {(0, "hold", "fall"): stated * PS},
                                      {(0, "hold", "fall", "changed"): simulated * PS})
    print(lines[0])
    assert count == outside
    assert ("more than" in lines[0]) == bool(outside)


@pytest.mark.parametrize("held, changing", [(103.2, 102.1), (102.1, 103.2)])
def test_every_history_of_a_setup_is_held_to_the_one_liberty_value(held, changing):
    cell = Cell(ONE_BIT)
    stated = {(0, "setup", "fall"): 98.0 * PS}
    simulated = {(0, "setup", "fall", "held"): held * PS,
                 (0, "setup", "fall", "changing"): changing * PS}
    lines, count = flop_check.compare(cell, stated, simulated)
    print("\n".join(lines))
    # 5% of 103.2 ps is 5.16 ps, which 98 ps misses, and 5% of 102.1 ps is 5.1 ps, which it meets
    assert count == 1
    far = [line for line in lines if "more than" in line]
    assert len(far) == 1 and ("D held" in far[0]) == (held > changing)


def test_the_count_takes_every_limit_whatever_its_order():
    cell = Cell(ONE_BIT)
    keys = [(0, kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]
    simulated = {(0, *role): 50 * PS for role in flop_check.flop.ROLES}
    stated = {key: 50 * PS for key in keys}
    stated[keys[0]], stated[keys[3]] = 60 * PS, 40 * PS
    _, count = flop_check.compare(cell, stated, simulated)
    _, reversed_count = flop_check.compare(cell, dict(reversed(list(stated.items()))),
                                           dict(reversed(list(simulated.items()))))
    # Both histories of the setup of a rising D, and the hold of a falling D
    assert count == reversed_count == 3


def test_limits_that_the_liberty_does_not_give_are_refused():
    cell = Cell(ONE_BIT)
    with pytest.raises(flop_check.CheckError, match="not those"):
        flop_check.compare(cell, {(0, "hold", "fall"): 0.0}, {(0, "hold", "rise", "changed"): 0.0})


# The measurement

def test_clock_to_output_is_measured_at_half_swing():
    time = np.linspace(0, 3e-9, 3001)
    wave = np.clip((time - 1.1e-9) / 0.2e-9, 0, 1) * VDD
    delay = flop_check.clock_to_output(time, wave, 1e-9, 0.1e-9, 2.9e-9, "rise", VDD)
    assert delay == pytest.approx(0.2e-9, rel=1e-3)


def test_an_output_that_keeps_its_level_takes_forever():
    time = np.linspace(0, 3e-9, 301)
    assert flop_check.clock_to_output(time, np.zeros_like(time), 1e-9, 0.1e-9, 2.9e-9, "rise",
                                      VDD) == math.inf


def test_an_output_off_its_old_level_is_refused():
    time = np.linspace(0, 3e-9, 301)
    with pytest.raises(flop_check.CheckError, match="initial state did not hold"):
        flop_check.clock_to_output(time, np.full_like(time, VDD), 1e-9, 0.1e-9, 2.9e-9, "rise",
                                   VDD)


# The Liberty and the command

def test_the_liberty_values_are_those_of_the_datasheet_point():
    cell = Cell.load("dyn_dff_1")
    corner = next(corner for corner in kit.corners() if corner["name"] == "tt")
    values = flop_check.liberty_values(kit.committed_liberty(corner), cell)
    assert sorted(values) == [(0, kind, edge) for kind in ("hold", "setup")
                              for edge in ("fall", "rise")]
    assert all(abs(value) < 1e-9 for value in values.values())


def test_a_garbled_liberty_is_refused(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { cell (dyn_dff_1) { area : ; }\n")
    with pytest.raises(flop_check.CheckError):
        flop_check.liberty_values(path, Cell.load("dyn_dff_1"))


def test_a_missing_liberty_is_refused(tmp_path):
    with pytest.raises(flop_check.CheckError):
        flop_check.liberty_values(tmp_path / "none.lib", Cell.load("dyn_dff_1"))


def test_the_command_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert flop_check.main(["dyn_dff_1"]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_the_command_refuses_a_cell_that_is_no_flip_flop(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert flop_check.main(["dyn_and4_1"]) == 1
    assert "is no flip-flop" in capsys.readouterr().err
