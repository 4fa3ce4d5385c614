"""Tests of the characteriser."""

import math
import stat
from pathlib import Path

import numpy as np
import pytest

from char import jobs, measure, run, search, spice
from char.cell import Cell, DeclarationError, Expression, parse_state
from char.tables import LibertyError, unit_scale
from layout import pdk

from probes import DCVS


VDD = 1.2
THRESHOLDS = {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
              "slew_lower_rise": 20, "slew_lower_fall": 20,
              "slew_upper_rise": 80, "slew_upper_fall": 80}


def rc_delay(tau, ramp):
    """Delay from the input's 50 % to the output's 50 % of a ramp into an RC stage."""
    return tau * math.log(2 * tau * math.expm1(ramp / tau) / ramp) - ramp / 2


def write_script(folder, name, body, executable=True):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    if executable:
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


# Compare measurements of real ngspice runs with hand calculations

def test_rc_stage_matches_the_closed_form(tmp_path):
    duration, start = 1e-12, 100e-12
    stages = {"rise": (10e3, 10e-15), "fall": (20e3, 10e-15)}
    lines = ["* RC stages driven by straight ramps"]
    for edge, (resistance, capacitance) in stages.items():
        low, high = (0, VDD) if edge == "rise" else (VDD, 0)
        lines += [f"v{edge} in_{edge} 0 pwl(0 {low} {start:.6e} {low} "
                  f"{start + duration:.6e} {high} 1000 {high})",
                  f"r{edge} in_{edge} out_{edge} {resistance:.6e}",
                  f"c{edge} out_{edge} 0 {capacitance:.6e}"]
    lines.append(spice.OPTIONS)
    vectors = ["v(in_rise)", "v(out_rise)", "v(in_fall)", "v(out_fall)"]
    deck = "\n".join(lines) + "\n" + jobs.control(jobs.transient(2.5e-9, "rc.txt", vectors, 1e-12))
    spice.run(deck, tmp_path, "rc")
    data = spice.read_wrdata(tmp_path / "rc.txt")

    for edge, (resistance, capacitance) in stages.items():
        tau = resistance * capacitance
        source, output = data[f"v(in_{edge})"], data[f"v(out_{edge})"]
        delay = measure.delay(data["time"], source, output, VDD, edge, edge, THRESHOLDS)
        slew = measure.slew(data["time"], output, VDD, edge, THRESHOLDS)
        assert delay == pytest.approx(rc_delay(tau, duration), rel=0.03), f"{edge} delay"
        assert slew == pytest.approx(tau * math.log(4), rel=0.03), f"{edge} slew"


def test_charge_of_a_capacitor_gives_its_capacitance(tmp_path):
    capacitance = 5e-15
    lines = ["* capacitors charged and discharged by straight ramps",
             f"vrise rise 0 pwl(0 0 100p 0 200p {VDD} 1000 {VDD})",
             f"crise rise 0 {capacitance}",
             f"vfall fall 0 pwl(0 {VDD} 100p {VDD} 200p 0 1000 0)",
             f"cfall fall 0 {capacitance}",
             spice.OPTIONS]
    deck = "\n".join(lines) + "\n" + jobs.control(
        jobs.transient(0.5e-9, "charge.txt", ["i(vrise)", "i(vfall)"], 1e-12))
    spice.run(deck, tmp_path, "charge")
    data = spice.read_wrdata(tmp_path / "charge.txt")
    time = data["time"]

    # Check the sign convention that charge_capacitance relies on
    assert -measure.integral(time, data["i(vrise)"], 50e-12) / VDD == \
        pytest.approx(capacitance, rel=0.02)
    assert -measure.integral(time, data["i(vfall)"], 50e-12) / VDD == \
        pytest.approx(-capacitance, rel=0.02)
    for name in ("i(vrise)", "i(vfall)"):
        found = measure.charge_capacitance(time, data[name], VDD, 50e-12)
        assert found == pytest.approx(capacitance, rel=0.02), name


# Measure synthetic waveforms with known crossings

TIME = np.linspace(0.0, 4e-9, 40001)


def ramp(start, duration, edge):
    share = np.clip((TIME - start) / duration, 0.0, 1.0)
    return VDD * (share if edge == "rise" else 1.0 - share)


def exponential(start, tau, edge):
    decay = np.exp(-np.clip(TIME - start, 0.0, None) / tau)
    return VDD * (1.0 - decay if edge == "rise" else decay)


def test_rising_and_falling_outputs_keep_their_own_time_constants():
    taus = {"rise": 100e-12, "fall": 250e-12}
    for edge, tau in taus.items():
        source = ramp(0.5e-9, 10e-12, edge)
        output = exponential(0.505e-9, tau, edge)
        delay = measure.delay(TIME, source, output, VDD, edge, edge, THRESHOLDS)
        slew = measure.slew(TIME, output, VDD, edge, THRESHOLDS)
        assert delay == pytest.approx(tau * math.log(2), rel=1e-3), f"{edge} delay"
        assert slew == pytest.approx(tau * math.log(4), rel=1e-3), f"{edge} slew"

        # Refuse the other edge, because the output ends on the wrong rail
        other = "fall" if edge == "rise" else "rise"
        with pytest.raises(measure.MeasureError, match="ends at"):
            measure.delay(TIME, source, output, VDD, other, other, THRESHOLDS)
        with pytest.raises(measure.MeasureError, match="ends at"):
            measure.slew(TIME, output, VDD, other, THRESHOLDS)


def test_each_edge_reads_its_own_thresholds():
    thresholds = {"input_rise": 30, "input_fall": 70, "output_rise": 60, "output_fall": 40,
                  "slew_lower_rise": 10, "slew_upper_rise": 90,
                  "slew_lower_fall": 30, "slew_upper_fall": 70}
    tau, start, duration, settle = 100e-12, 0.5e-9, 100e-12, 0.7e-9

    # Measure the rising input at 30 % and the output at 60 %
    source, output = ramp(start, duration, "rise"), exponential(settle, tau, "rise")
    expected = settle + tau * math.log(1 / 0.4) - (start + 0.3 * duration)
    assert measure.delay(TIME, source, output, VDD, "rise", "rise", thresholds) == \
        pytest.approx(expected, rel=1e-3)
    assert measure.slew(TIME, output, VDD, "rise", thresholds) == \
        pytest.approx(tau * math.log(9), rel=1e-3)

    # Measure the falling input at 70 % and the output at 40 %
    source, output = ramp(start, duration, "fall"), exponential(settle, tau, "fall")
    expected = settle + tau * math.log(1 / 0.4) - (start + 0.3 * duration)
    assert measure.delay(TIME, source, output, VDD, "fall", "fall", thresholds) == \
        pytest.approx(expected, rel=1e-3)
    assert measure.slew(TIME, output, VDD, "fall", thresholds) == \
        pytest.approx(tau * math.log(0.7 / 0.3), rel=1e-3)


def test_internal_energy_removes_leakage_and_load_charge():
    leakage, charge, load = 1e-6, 20e-15, 4e-15
    pulse = np.clip(2 * charge / 0.1e-9 * (1 - abs(TIME - 1.05e-9) / 0.05e-9), 0.0, None)
    current = -(leakage + pulse)
    rise = measure.internal_energy(TIME, current, VDD, 0.5e-9, load, "rise")
    fall = measure.internal_energy(TIME, current, VDD, 0.5e-9, load, "fall")
    assert rise == pytest.approx(VDD * charge - load * VDD ** 2, rel=1e-4)
    assert fall == pytest.approx(VDD * charge, rel=1e-4)


def test_static_power_of_a_settled_state():
    power = 3e-12 + 1e-12 * np.exp(-TIME / 0.1e-9)
    assert measure.static_power(TIME, power) == pytest.approx(3e-12, rel=1e-6)


# Refuse broken waveforms and ngspice runs, and never return a zero

@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("time v(a)\n0 0\n1e-12 abc\n2e-12 1\n", "unreadable number"),
    ("time v(a)\n0 0\n1e-12\n2e-12 1\n", "1 values where 2"),
    ("0 0\n1e-12 1\n2e-12 1\n3e-12 1\n", "names no vectors"),
    ("time v(a)\n0 0\n1e-12 nan\n2e-12 1\n", "not finite"),
    ("time v(a)\n0 0\n1e-12 inf\n2e-12 1\n", "not finite"),
    ("time v(a)\n0 0\n1e-12 1\n", "only 2 time points"),
])
def test_garbled_waveform_file_is_refused(tmp_path, text, words):
    path = tmp_path / "point0.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match=words):
        spice.read_wrdata(path)


def test_missing_waveform_file_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no waveform file"):
        spice.read_wrdata(tmp_path / "point0.txt")


def test_waveform_file_is_read_by_name(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text(" time  V(A)  i(vdd) \n 0 0 1\n 1e-12 0.5 2\n 2e-12 1 3\n")
    data = spice.read_wrdata(path)
    assert sorted(data) == ["i(vdd)", "time", "v(a)"]
    assert list(data["v(a)"]) == [0.0, 0.5, 1.0]


def test_fake_ngspice_runs_in_its_folder(tmp_path, fake_kit):
    ngspice = write_script(tmp_path, "ngspice", 'echo "arguments $*"; cat .spiceinit')
    log = spice.run("* probe\n.end\n", tmp_path / "run", "probe", ngspice=ngspice)
    assert "arguments -b probe.sp" in log
    assert str(fake_kit / "osdi" / "psp103.osdi") in log
    assert (tmp_path / "run" / "probe.log").read_text() == log


@pytest.mark.parametrize("body, words", [
    ("echo 'circuit parsed'; exit 1", "exited with 1"),
    ("echo 'Error: no such vector v(x)'", "no such vector"),
    ("echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-10'", "Timestep too small"),
    ("echo 'fatal error in the device model' >&2", "fatal error"),
])
def test_failing_ngspice_is_refused(tmp_path, fake_kit, body, words):
    ngspice = write_script(tmp_path, "ngspice", body)
    with pytest.raises(spice.SimulationError, match=words):
        spice.run("* probe\n.end\n", tmp_path / "run", "probe", ngspice=ngspice)
    assert (tmp_path / "run" / "probe.log").is_file()


def test_ngspice_that_does_not_finish_is_refused(tmp_path, fake_kit):
    ngspice = write_script(tmp_path, "ngspice", "exec sleep 10")
    with pytest.raises(spice.SimulationError, match="did not finish"):
        spice.run("* probe\n.end\n", tmp_path / "run", "probe", ngspice=ngspice, timeout=0.5)


@pytest.mark.parametrize("executable", [False, True])
def test_ngspice_that_cannot_start_is_refused(tmp_path, fake_kit, executable):
    ngspice = str(tmp_path / "absent")
    if not executable:
        ngspice = write_script(tmp_path, "ngspice", "exit 0", executable=False)
    with pytest.raises(spice.SimulationError, match="cannot be started"):
        spice.run("* probe\n.end\n", tmp_path / "run", "probe", ngspice=ngspice)


# Keep circuits loaded in one ngspice process

RC_CIRCUIT = """* RC stage of {capacitance}
vin in 0 pwl(0 0 100p 0 110p {vdd} 1000 {vdd})
rin in out 10k
cout out 0 {capacitance}
.end
"""


def session_delay(session, folder, name, start):
    session.select(name)
    session.command([f"alter @vin[pwl] = [ 0 0 {start} 0 {start + 10e-12} {VDD} 1000 {VDD} ]",
                     *jobs.transient(1.5e-9, f"{name}.txt", ["v(in)", "v(out)"], 1e-12)])
    data = spice.read_wrdata(folder / f"{name}.txt")
    return measure.delay(data["time"], data["v(in)"], data["v(out)"], VDD, "rise", "rise",
                         THRESHOLDS)


def test_a_session_keeps_its_circuits_and_agrees_with_a_fresh_run(tmp_path):
    folder = tmp_path / "session"
    with spice.Session(folder) as session:
        session.command(["set wr_singlescale", "set wr_vecnames"])
        for name, capacitance in (("small", "10f"), ("large", "20f")):
            session.load(RC_CIRCUIT.format(capacitance=capacitance, vdd=VDD), name)
        large = session_delay(session, folder, "large", 300e-12)
        small = session_delay(session, folder, "small", 200e-12)
        again = session_delay(session, folder, "large", 200e-12)

    # Run the large stage with the later edge in a process of its own
    deck = RC_CIRCUIT.format(capacitance="20f", vdd=VDD).replace(
        "100p 0 110p", "300p 0 310p").replace(".end\n", "")
    spice.run(deck + jobs.control(jobs.transient(1.5e-9, "fresh.txt", ["v(in)", "v(out)"],
                                                 1e-12)), tmp_path / "fresh", "fresh")
    data = spice.read_wrdata(tmp_path / "fresh" / "fresh.txt")
    fresh = measure.delay(data["time"], data["v(in)"], data["v(out)"], VDD, "rise", "rise",
                          THRESHOLDS)
    print(f"delays: small {small * 1e12:.3f} ps, large {large * 1e12:.3f} ps and "
          f"{again * 1e12:.3f} ps, fresh run {fresh * 1e12:.3f} ps")
    assert small == pytest.approx(rc_delay(10e3 * 10e-15, 10e-12), rel=0.03)
    assert large == pytest.approx(rc_delay(10e3 * 20e-15, 10e-12), rel=0.03)
    assert large == pytest.approx(fresh, rel=1e-6) and again == pytest.approx(large, rel=1e-6)
    assert "source large.sp" in (folder / "session.log").read_text()


PIPE = """while read line; do
  case "$line" in
    echo*) echo "${line#echo }" ;;
    *boom*) echo "Error: no such vector boom" ;;
    *stall*) exec sleep 10 ;;
    *end*) exit 0 ;;
  esac
done"""


@pytest.mark.parametrize("command, words", [
    ("print boom", "reported 'Error: no such vector boom'"),
    ("end", "ended before it answered"),
])
def test_a_session_that_fails_a_command_is_refused(tmp_path, fake_kit, command, words):
    ngspice = write_script(tmp_path, "ngspice", PIPE)
    with spice.Session(tmp_path / "run", ngspice=ngspice) as session:
        assert session.command(["echo ready"]).strip() == "ready"
        with pytest.raises(spice.SimulationError, match=words):
            session.command([command])
    assert command in (tmp_path / "run" / "session.log").read_text()


def test_a_session_that_does_not_answer_is_refused(tmp_path, fake_kit):
    ngspice = write_script(tmp_path, "ngspice", PIPE)
    with spice.Session(tmp_path / "run", ngspice=ngspice, timeout=0.5) as session:
        with pytest.raises(spice.SimulationError, match="did not answer within 0.5 s"):
            session.command(["stall"])


def test_a_session_that_cannot_start_or_has_no_such_circuit_is_refused(tmp_path, fake_kit):
    with pytest.raises(spice.SimulationError, match="cannot be started"):
        spice.Session(tmp_path / "run", ngspice=str(tmp_path / "absent"))
    ngspice = write_script(tmp_path, "ngspice", PIPE)
    with spice.Session(tmp_path / "run", ngspice=ngspice) as session:
        with pytest.raises(spice.SimulationError, match="no circuit absent is loaded"):
            session.select("absent")


def test_missing_kit_is_refused(tmp_path, fake_kit, monkeypatch):
    corner = {"process": "tt", "temp": 25, "vdd": VDD}
    assert f".lib {fake_kit / 'models' / 'cornerMOSlv.lib'} mos_tt" in \
        spice.header("probe", corner, tmp_path / "probe.spice")
    (fake_kit / "osdi" / "r3_cmc.osdi").unlink()
    with pytest.raises(spice.SimulationError, match="r3_cmc.osdi"):
        spice.spiceinit()
    (fake_kit / "models" / "cornerCAP.lib").unlink()
    with pytest.raises(spice.SimulationError, match="cornerCAP.lib"):
        spice.model_lines(corner)
    monkeypatch.setattr(pdk, "KIT", "nokit")
    with pytest.raises(spice.SimulationError, match="nokit"):
        spice.spiceinit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.run("* probe\n.end\n", tmp_path / "run", "probe")


def test_wave_that_never_crosses_is_refused():
    high = np.full_like(TIME, VDD)
    rising = exponential(1e-9, 100e-12, "rise")
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.delay(TIME, ramp(0.5e-9, 10e-12, "rise"), high, VDD, "rise", "rise", THRESHOLDS)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.delay(TIME, np.zeros_like(TIME), rising, VDD, "rise", "rise", THRESHOLDS)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.slew(TIME, high, VDD, "rise", THRESHOLDS)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.crossing(TIME, rising, VDD / 2, "rise", after=2e-9)
    with pytest.raises(measure.MeasureError, match="unknown edge"):
        measure.crossing(TIME, rising, VDD / 2, "up")


def test_output_that_does_not_reach_its_rail_is_refused():
    source = ramp(0.5e-9, 10e-12, "rise")
    halfway = 0.5 * exponential(0.5e-9, 100e-12, "rise")
    with pytest.raises(measure.MeasureError, match="ends at"):
        measure.delay(TIME, source, halfway, VDD, "rise", "rise", THRESHOLDS)
    with pytest.raises(measure.MeasureError, match="ends at"):
        measure.slew(TIME, halfway, VDD, "rise", THRESHOLDS)


@pytest.mark.parametrize("start, stop", [(-1e-9, None), (5e-9, None), (1e-9, 5e-9),
                                         (2e-9, 1e-9), (2e-9, 2e-9)])
def test_window_outside_the_run_is_refused(start, stop):
    current = np.full_like(TIME, -1e-6)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.integral(TIME, current, start, stop)
    if stop is None:
        with pytest.raises(measure.MeasureError, match="outside the run"):
            measure.charge_capacitance(TIME, current, VDD, start)
        with pytest.raises(measure.MeasureError, match="outside the run"):
            measure.internal_energy(TIME, current, VDD, start, 1e-15, "rise")


def test_pin_without_charge_is_refused():
    with pytest.raises(measure.MeasureError, match="no charge"):
        measure.charge_capacitance(TIME, np.zeros_like(TIME), VDD, 1e-9)


@pytest.mark.parametrize("first, last", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_leakage_that_still_moves_is_refused(first, last):
    drifting = first + (last - first) * TIME / TIME[-1]
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.static_power(TIME, drifting)
    with pytest.raises(measure.MeasureError, match="too few points"):
        measure.static_power(np.array([0.0, 1e-9, 2e-9]), np.full(3, 3e-12))


def test_leakage_that_decays_slowly_is_refused():
    # A tail with a time constant of half the run still moves by about 4% at its end
    decaying = 3e-12 * (1 + np.exp(-TIME / (TIME[-1] / 2)))
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.static_power(TIME, decaying)


def test_leakage_just_inside_the_spread_limit_is_taken():
    drifting = 3e-12 * (1 + 0.0009 * TIME / TIME[-1] * 10)
    assert measure.static_power(TIME, drifting) == pytest.approx(3e-12, rel=1e-2)
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.static_power(TIME, 3e-12 * (1 + 0.0011 * TIME / TIME[-1] * 10))


# Give each side state its own tables, told apart by tag

def side_state_tables(delay, tag):
    delay = np.array(delay, dtype=float)
    return {"delay": delay, "slew": 10 * delay + tag, "energy": 100 * tag + delay,
            "capacitance": np.full(delay.shape, float(tag))}


@pytest.mark.parametrize("setup_bracket, hold_bracket, setup, hold", [
    ((-30e-12, -29e-12), (40e-12, 39e-12), 30.75e-12, 40.75e-12),
    ((5e-12, 6e-12), (-3e-12, -4e-12), -4.5e-12, -2.7e-12),
    ((-2.4e-12, -2.3e-12), (7.6e-12, 7.4e-12), 2.64e-12, 8.35e-12),
    ((-7.6e-12, -7.4e-12), (2.4e-12, 2.3e-12), 8.35e-12, 2.64e-12),
])
def test_constraints_are_reported_past_the_passing_end(setup_bracket, hold_bracket, setup, hold):
    # Take the guard of 0.75 ps, or a tenth of the passing offset below 7.5 ps
    print(f"setup bracket {setup_bracket}, hold bracket {hold_bracket}")
    assert jobs.reported_limit("setup", setup_bracket) == pytest.approx(setup, abs=1e-18)
    assert jobs.reported_limit("hold", hold_bracket) == pytest.approx(hold, abs=1e-18)


@pytest.mark.parametrize("passing, expected", [
    (7.6e-12, 0.75e-12), (-7.6e-12, 0.75e-12), (7.4e-12, 0.74e-12), (-7.4e-12, 0.74e-12),
    (0.0, 0.0)])
def test_guard_is_a_tenth_of_a_small_limit(passing, expected):
    print(f"passing offset {passing * 1e12:.2f} ps")
    assert jobs.guard(passing) == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("name, bracket, words", [
    ("setup", (-29e-12, -30e-12), "earlier offset"),
    ("hold", (39e-12, 40e-12), "later one"),
    ("setup", (1e-12, 1e-12), "setup bracket"),
    ("hold", (2e-12, 2e-12), "hold bracket"),
])
def test_reversed_or_empty_brackets_are_refused(name, bracket, words):
    with pytest.raises(measure.MeasureError, match=words):
        jobs.reported_limit(name, bracket)


HEADER = {"units": {"time_unit": "1ns", "capacitive_load_unit": ["1", "pf"],
                    "leakage_power_unit": "1pW"},
          "thresholds": THRESHOLDS,
          "delay_axes": [[0.01, 0.1, 0.5], [0.001, 0.01]],
          "window_axis": [0.01, 0.5]}
CORNER = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}


def declaration(function, inputs, **extra):
    return dict({"name": "dyn_probe_1", "inputs": inputs, "clock_pins": ["CLK"],
                 "outputs": ["X"], "ports": ["X", *inputs, "CLK", "VDD", "VSS"], "sites": 9,
                 "liberty_function": function}, **extra)


def arc_outcome(delay, tag, capacitance=1e-15):
    tables = side_state_tables(np.full((3, 2), delay), tag)
    tables = {name: values * 1e-9 for name, values in tables.items()}
    tables["capacitance"] = np.full((3, 2), capacitance)
    return {"tables": tables, "transients": 6}


def window_outcome():
    return {"points": {(row, column): {"setup": 20e-12, "hold": 30e-12}
                       for row in range(2) for column in range(2)},
            "centres": {(0, 0): {"hold": 32e-12, "unresolved": []}},
            "lift": np.array([[2e-12, 2e-12], [2e-12, 2e-12]]), "transients": 16}


def test_assemble_scales_units_and_takes_the_larger_capacitance():
    cell = Cell(declaration("CLK & A & B", ["A", "B"],
                            leakage=[{"name": "precharge", "when": "!CLK & !A & !B"}]))
    outcomes = {("arc", "X", "CLK", "rise"): arc_outcome(0.05, 1, 2e-15),
                ("arc", "X", "CLK", "fall"): arc_outcome(0.03, 2, 3e-15),
                ("arc", "X", "A", "rise"): arc_outcome(0.04, 3, 5e-15),
                ("arc", "X", "B", "rise"): arc_outcome(0.04, 4, 1e-15),
                ("leakage",): {"powers": {"!CLK&!A&!B": 7e-12}},
                ("fall_capacitance",): {"capacitance": {"A": 4e-15, "B": 6e-15}}}
    for pin in ("A", "B"):
        outcomes[("window", pin)] = window_outcome()
    result = run.assemble(cell, HEADER, outcomes)

    arc = result["arcs"]["X"]["CLK"]["rise"]
    np.testing.assert_allclose(arc["delay"], np.full((3, 2), 0.05))
    np.testing.assert_allclose(arc["slew"], np.full((3, 2), 1.5))
    np.testing.assert_allclose(arc["energy"], np.full((3, 2), 100.05e-9 / 1e-12))
    np.testing.assert_allclose(arc["capacitance"], np.full((3, 2), 0.002))
    assert result["capacitance"]["CLK"] == pytest.approx(
        {"rise": 0.002, "fall": 0.003, "capacitance": 0.003})
    assert result["capacitance"]["A"] == pytest.approx(
        {"rise": 0.005, "fall": 0.004, "capacitance": 0.005})
    assert result["capacitance"]["B"] == pytest.approx(
        {"rise": 0.001, "fall": 0.006, "capacitance": 0.006})
    np.testing.assert_allclose(result["constraints"]["A"]["setup"], np.full((2, 2), 0.02))
    # The hold takes the lift that the centre of the table needs, and the setup none
    np.testing.assert_allclose(result["constraints"]["B"]["hold"], np.full((2, 2), 0.032))
    assert result["leakage"] == pytest.approx({"!CLK&!A&!B": 7.0})


@pytest.mark.parametrize("reverse", [False, True])
def test_characterise_reports_the_state_slowest_at_the_screening_points(tmp_path, monkeypatch,
                                                                        reverse):
    cell = Cell(declaration("CLK & (A | B)", ["A", "B"],
                            leakage=[{"name": "precharge", "when": "!CLK & !A & !B"}]))
    slow_at_first_load = np.array([[5, 1]] * 3, dtype=float)
    slow_at_second_load = np.array([[1, 6]] * 3, dtype=float)
    if reverse:
        slow_at_first_load, slow_at_second_load = slow_at_second_load, slow_at_first_load

    # Fake every job, with CLK's delay set by which inputs are high
    def tables_of(arc):
        state = arc["state"]
        if arc["pin"] != "CLK":
            delay, tag = np.full((3, 2), 2.0), 0
        elif state["A"] and state["B"]:
            delay, tag = np.full((3, 2), 0.5), 3
        elif state["A"]:
            delay, tag = slow_at_first_load, 1
        else:
            delay, tag = slow_at_second_load, 2
        return {name: values * 1e-9 for name, values in side_state_tables(delay, tag).items()}

    def fake_screen(cell, corner, arc, states, netlist, header, folder):
        return np.array([[tables_of(dict(arc, state=state))["delay"][point]
                          for point in jobs.screen_cells(header)] for state in states])

    ran = []

    def fake_arc(cell, corner, arc, netlist, header, folder):
        ran.append((arc["pin"], arc["in_edge"]))
        return {"tables": tables_of(arc), "transients": 6}

    monkeypatch.setattr(jobs, "run_arc", fake_arc)
    monkeypatch.setattr(jobs, "screen_states", fake_screen)
    monkeypatch.setattr(search, "run_window", lambda *arguments: {
        "points": {(row, column): {"setup": 20e-12, "hold": 30e-12}
                   for row in range(2) for column in range(2)}, "centres": {},
        "lift": np.zeros((2, 2)), "transients": 3})
    monkeypatch.setattr(jobs, "run_leakage", lambda *arguments: {
        "powers": {"!CLK&!A&!B": 7e-12}, "transients": 1})
    monkeypatch.setattr(jobs, "run_fall_capacitance", lambda *arguments: {
        "capacitance": {"A": 1e-15, "B": 1e-15}, "transients": 1})
    monkeypatch.setattr(run, "BUILD", tmp_path)
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "dyn_probe_1.spice").write_text("* probe\n")
    outcomes, records = run.characterise([cell], [CORNER], HEADER, 2)
    result = run.assemble(cell, HEADER, outcomes[("tt", "dyn_probe_1")])

    # Take the whole grid from the state that is slower at the grid's corners
    arc = result["arcs"]["X"]["CLK"]["rise"]
    slower = slow_at_first_load if reverse else slow_at_second_load
    np.testing.assert_allclose(arc["delay"], slower)
    np.testing.assert_allclose(arc["slew"], 10 * slower + (1 if reverse else 2))
    assert sorted(ran) == [("A", "rise"), ("B", "rise"), ("CLK", "fall"), ("CLK", "rise")]
    screened = next(record for record in records if record["name"] == "arc_CLK_X_rise")
    assert screened["transients"] == 6 + 3 * 4


# Read the cells' declarations

LETTERS = ["A", "B", "C"]


@pytest.mark.parametrize("text, reference", [
    ("!A & B", lambda a, b, c: (not a) and b),
    ("!(A & B)", lambda a, b, c: not (a and b)),
    ("A | B & C", lambda a, b, c: a or (b and c)),
    ("A & B | C", lambda a, b, c: (a and b) or c),
    # Liberty binds XOR tighter than AND
    ("A ^ B & C", lambda a, b, c: (a != b) and c),
    ("A & B ^ C", lambda a, b, c: a and (b != c)),
    ("A | B ^ C", lambda a, b, c: a or (b != c)),
    ("A ^ B | C", lambda a, b, c: (a != b) or c),
    ("!A ^ B", lambda a, b, c: (not a) != b),
    ("A + B * C", lambda a, b, c: a or (b and c)),
    ("A*B+!C", lambda a, b, c: (a and b) or not c),
    ("A B + C'", lambda a, b, c: (a and b) or not c),
    ("(A | B) & C", lambda a, b, c: (a or b) and c),
    ("A & 1 | 0 & B", lambda a, b, c: a),
])
def test_expression_follows_liberty_precedence(text, reference):
    expression = Expression(text)
    for values in np.ndindex(2, 2, 2):
        levels = dict(zip(LETTERS, map(bool, values)))
        assert expression.value(levels) == bool(reference(*levels.values())), \
            f"{text} at {levels}"


@pytest.mark.parametrize("text", ["A $ B", "(A & B", "!(A | (B & C)", "A & B)", "A &", ""])
def test_broken_expression_is_refused(text):
    with pytest.raises(DeclarationError, match="no Boolean function"):
        Expression(text)


def test_expression_without_a_level_for_a_name_is_refused():
    with pytest.raises(DeclarationError, match="B has no level"):
        Expression("A & B").value({"A": True})


def test_state_names_each_input_once():
    assert parse_state("CLK & !A & B", ["CLK", "A", "B"]) == {"CLK": True, "A": False, "B": True}
    with pytest.raises(DeclarationError, match="leaves out B"):
        parse_state("CLK & !A", ["CLK", "A", "B"])
    with pytest.raises(DeclarationError, match="each input once"):
        parse_state("CLK & A & !A & B", ["CLK", "A", "B"])
    with pytest.raises(DeclarationError, match="each input once"):
        parse_state("CLK & !!A & B", ["CLK", "A", "B"])
    with pytest.raises(DeclarationError, match="each input once"):
        parse_state("CLK & A & B & E", ["CLK", "A", "B"])


def test_and4_has_one_side_state_with_the_clock_high():
    cell = Cell(declaration("CLK & A & B & C & D", ["A", "B", "C", "D"]))
    assert cell.side_states("A", "X") == [{"CLK": True, "B": True, "C": True, "D": True}]
    assert cell.side_states("D", "X") == [{"CLK": True, "A": True, "B": True, "C": True}]
    assert cell.side_states("CLK", "X") == [{"A": True, "B": True, "C": True, "D": True}]


def test_or2_has_a_side_state_for_each_input_that_raises_it():
    cell = Cell(declaration("CLK & (A | B)", ["A", "B"]))
    assert cell.side_states("A", "X") == [{"CLK": True, "B": False}]
    clock_states = cell.side_states("CLK", "X")
    assert sorted(tuple(state.values()) for state in clock_states) == \
        [(False, True), (True, False), (True, True)]
    one_hot = Cell(declaration("CLK & (A | B)", ["A", "B"], legal="!(A & B)"))
    assert one_hot.side_states("CLK", "X") == [{"A": False, "B": True}, {"A": True, "B": False}]


def test_function_of_an_unknown_pin_is_refused():
    with pytest.raises(DeclarationError, match="no inputs"):
        Cell(declaration("CLK & A & E", ["A", "B"]))


@pytest.mark.parametrize("second", ["!CLK & !A & !B", "!CLK&!A&!B", "!A & !CLK & !B"])
def test_two_leakage_states_of_one_condition_are_refused(second):
    leakage = [{"name": "precharge", "when": "!CLK & !A & !B"},
               {"name": "idle", "when": second}]
    with pytest.raises(DeclarationError, match="share one condition"):
        Cell(declaration("CLK & A & B", ["A", "B"], leakage=leakage))


def test_committed_declaration_is_read():
    cell = Cell.load("dyn_and4_1")
    assert cell.pins == ["CLK", "A", "B", "C", "D"]
    assert len(cell.leakage) == 4
    assert cell.side_states("A", "X") == [{"CLK": True, "B": True, "C": True, "D": True}]


# Convert Liberty units

@pytest.mark.parametrize("text, unit, scale", [
    ("1ns", "s", 1e-9), ('"1ns"', "s", 1e-9), ("10ps", "s", 1e-11),
    ("1pW", "W", 1e-12), ("1nW", "W", 1e-9), ("1pf", "f", 1e-12),
])
def test_unit_scale(text, unit, scale):
    assert unit_scale(text, unit, "test") == pytest.approx(scale, rel=1e-12)


@pytest.mark.parametrize("text, unit", [
    ("1ns", "W"),
    ("1pW", "s"),
    ("1kW", "W"),
    ("1xW", "W"),
])
def test_wrong_unit_is_refused(text, unit):
    with pytest.raises(LibertyError):
        unit_scale(text, unit, "test")


def test_vector_that_the_file_lacks_is_refused(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(x)\n 0 0\n 1e-9 0.5\n 2e-9 1.2\n")
    data = spice.read_wrdata(path)
    assert data["v(x)"][-1] == pytest.approx(1.2)
    with pytest.raises(spice.SimulationError, match="no vector v\\(y\\)"):
        data["v(y)"]


@pytest.mark.parametrize("peak, final, quiet, evaluated", [
    (0.099 * VDD, 0.0, True, False),
    (0.101 * VDD, 0.0, False, False),
    (VDD, 0.901 * VDD, False, True),
    (VDD, 0.899 * VDD, False, False),
])
def test_window_outcomes_just_inside_and_past_each_limit(peak, final, quiet, evaluated):
    wave = np.concatenate([np.zeros(10), [peak], np.full(10, final)])
    assert jobs.outcomes({"v(x_0)": wave}, "X", 1, VDD) == ([quiet], [evaluated])


@pytest.mark.parametrize("before, accepted", [(0.09, True), (0.11, False)])
def test_arc_whose_output_has_not_settled_before_the_edge_is_refused(
        tmp_path, fake_kit, monkeypatch, before, accepted):
    cell = Cell(declaration("CLK & A", ["A"]))
    header = dict(HEADER, delay_axes=[[0.1], [0.001]])
    arc = {"pin": "CLK", "in_edge": "rise", "out_edge": "rise", "output": "X",
           "state": {"A": True}}
    _, edge, stop = jobs.delay_plan(cell, arc, 0.1e-9, 1e-15, VDD, THRESHOLDS, 0.1e-9)

    # Write the one grid point's waves in place of ngspice
    def fake_run(deck, folder, name):
        time = np.linspace(0.0, stop, 2001)
        clock = VDD * np.clip((time - edge) / 0.1e-9 * 0.6, 0.0, 1.0)
        output = np.where(time < edge + 0.2e-9, before * VDD,
                          VDD - (1 - before) * VDD * np.exp(-(time - edge - 0.2e-9) / 50e-12))
        current = np.where((time > edge) & (time < edge + 0.2e-9), -1e-5, 0.0)
        rows = [" time v(clk) v(x) i(vclk) i(vvdd)"]
        rows += [f" {a:.9e} {b:.9e} {c:.9e} {d:.9e} {d:.9e}"
                 for a, b, c, d in zip(time, clock, output, current)]
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "point0.txt").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(spice, "run", fake_run)
    if accepted:
        outcome = jobs.run_arc(cell, CORNER, arc, tmp_path / "cell.spice", header, tmp_path)
        assert outcome["tables"]["delay"][0, 0] > 0
    else:
        with pytest.raises(measure.MeasureError, match="before the edge"):
            jobs.run_arc(cell, CORNER, arc, tmp_path / "cell.spice", header, tmp_path)


@pytest.mark.parametrize("edge, end, accepted", [
    ("rise", 0.951 * VDD, True), ("rise", 0.949 * VDD, False),
    ("fall", 0.049 * VDD, True), ("fall", 0.051 * VDD, False),
])
def test_output_just_inside_and_past_its_rail_share(edge, end, accepted):
    wave = np.array([0.0, VDD / 2, end]) if edge == "rise" else np.array([VDD, VDD / 2, end])
    if accepted:
        measure.settled(wave, VDD, edge, "X")
    else:
        with pytest.raises(measure.MeasureError, match="not within 5%"):
            measure.settled(wave, VDD, edge, "X")


# Take each data pin's window and capacitance from the output that it drives


def test_each_data_pin_drives_the_output_whose_function_it_is_in():
    cell = Cell(DCVS)
    assert {pin: cell.output_of(pin) for pin in cell.pins} == \
        {"CLK": "X", "A": "X", "A_N": "Y", "B": "X", "B_N": "Y"}
    assert cell.side_states("A_N", "X") == []
    assert cell.side_states("A", "X") == [{"CLK": True, "A_N": False, "B": True, "B_N": False}]


@pytest.mark.parametrize("outputs, expected", [(["X", "Y"], "X"), (["Y", "X"], "Y")])
def test_a_pin_in_two_functions_drives_the_first_declared_output(outputs, expected):
    cell = Cell(declaration({"X": "CLK & A", "Y": "CLK & (A | B)"}, ["A", "B"],
                            outputs=outputs, ports=[*outputs, "A", "B", "CLK", "VDD", "VSS"]))
    print(f"outputs {outputs}: A drives {cell.output_of('A')}")
    assert cell.output_of("A") == expected
    assert cell.output_of("B") == "Y"


def test_a_pin_that_raises_no_output_is_refused():
    cell = Cell(declaration("CLK & A", ["A", "B"]))
    with pytest.raises(DeclarationError, match="B rising raises no output"):
        cell.output_of("B")


@pytest.mark.parametrize("functions, words", [
    ({"X": "CLK & A & B"}, "gives X, not the outputs X, Y"),
    ({"X": "CLK & A & B", "Y": "CLK & A_N", "Z": "CLK & B_N"}, "gives X, Y, Z"),
    ({}, "gives no output"),
])
def test_functions_that_miss_or_add_an_output_are_refused(functions, words):
    with pytest.raises(DeclarationError, match=words):
        Cell(dict(DCVS, liberty_function=functions))


def test_committed_dcvs_declaration_is_read():
    cell = Cell.load("dyn_dcvs_nand2_1")
    assert cell.pins == ["CLK", "A", "A_N", "B", "B_N"]
    assert cell.outputs == ["X", "Y"]
    assert [cell.output_of(pin) for pin in cell.inputs] == ["X", "Y", "X", "Y"]
    assert len(cell.side_states("CLK", "Y")) == 5


def dcvs_outcomes():
    """Outcomes of every job of the DCVS probe, each arc with its own input capacitance."""
    arcs = {("X", "CLK", "rise"): 2e-15, ("X", "CLK", "fall"): 3e-15,
            ("Y", "CLK", "rise"): 8e-15, ("Y", "CLK", "fall"): 9e-15,
            ("X", "A", "rise"): 5e-15, ("X", "B", "rise"): 1e-15,
            ("Y", "A_N", "rise"): 7e-15, ("Y", "B_N", "rise"): 2e-15}
    outcomes = {("arc", *key): arc_outcome(0.04, index, capacitance)
                for index, (key, capacitance) in enumerate(arcs.items())}
    outcomes[("leakage",)] = {"powers": {"!CLK&!A&!A_N&!B&!B_N": 7e-12}}
    outcomes[("fall_capacitance",)] = {"capacitance": {"A": 4e-15, "A_N": 3e-15, "B": 6e-15,
                                                       "B_N": 4e-15}}
    for pin in DCVS["inputs"]:
        outcomes[("window", pin)] = window_outcome()
    return outcomes


def test_assemble_takes_each_pin_capacitance_from_its_own_output():
    result = run.assemble(Cell(DCVS), HEADER, dcvs_outcomes())
    assert sorted(result["arcs"]["X"]) == ["A", "B", "CLK"]
    assert sorted(result["arcs"]["Y"]) == ["A_N", "B_N", "CLK"]
    # The clock's comes from X, the first output, though its arcs to Y draw more
    assert result["capacitance"]["CLK"] == pytest.approx(
        {"rise": 0.002, "fall": 0.003, "capacitance": 0.003})
    assert result["capacitance"]["A_N"] == pytest.approx(
        {"rise": 0.007, "fall": 0.003, "capacitance": 0.007})
    assert result["capacitance"]["B_N"] == pytest.approx(
        {"rise": 0.002, "fall": 0.004, "capacitance": 0.004})
    assert result["capacitance"]["A"] == pytest.approx(
        {"rise": 0.005, "fall": 0.004, "capacitance": 0.005})


def test_assemble_without_the_arc_of_a_pin_fails():
    outcomes = dcvs_outcomes()
    del outcomes[("arc", "Y", "A_N", "rise")]
    with pytest.raises(run.CharacterisationError, match="no arc from A_N to Y"):
        run.assemble(Cell(DCVS), HEADER, outcomes)


def test_falling_capacitance_holds_the_side_state_of_each_pin_output(fake_kit):
    cell = Cell(DCVS)
    deck = jobs.fall_capacitance_deck(cell, CORNER, fake_kit / "cell.spice", cell.inputs, 1e-10)
    # A needs B high to raise X, and A_N raises Y with every other data pin low
    assert f"vb_0 b_0 0 {VDD}" in deck
    assert "va_n_0 a_n_0 0 0.0" in deck
    assert "vb_1 b_1 0 0.0" in deck and "va_1 a_1 0 0.0" in deck
    assert f"vb_n_2 b_n_2 0 0.0" in deck and f"va_2 a_2 0 {VDD}" in deck
    assert "vclk_3 clk_3 0 0.0" in deck
