"""Tests of the verdict that the test stages accept."""

import os
import stat
import sys
import time

import pytest

import stages


def fake_signoff(tmp_path, last_line, status):
    path = tmp_path / "fake_signoff"
    path.write_text(f"#!/bin/sh\necho 'PASS  drc'\necho '{last_line}'\necho\nexit {status}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return [str(path)]


@pytest.mark.parametrize("last_line, status, accepted", [
    ("SIGNOFF PASS dyn", 0, True),
    ("SIGNOFF OPEN dyn (not signed off): 9 passed", 0, True),
    ("SIGNOFF PARTIAL dyn (not signed off)", 0, False),
    ("SIGNOFF FAIL dyn", 1, False),
    ("SIGNOFF ERROR dyn", 2, False),
    ("SIGNOFF OPEN dyn", 1, False),
    ("Traceback (most recent call last):", 0, False),
])
def test_only_pass_or_open_is_accepted(tmp_path, last_line, status, accepted):
    outcome = stages.run_signoff(fake_signoff(tmp_path, last_line, status), tmp_path / "runs")
    assert (outcome is not False) is accepted


def test_signoff_counts_only_the_bench_transients_of_its_own_run(tmp_path):
    runs = tmp_path / "runs"
    old = runs / "spec" / "window" / "ss" / "command.log"
    old.parent.mkdir(parents=True)
    old.write_text("[window] dyn_and4_1 at ss: 16 points, 16 transients\n")
    os.utime(old, (time.time() - 600, time.time() - 600))
    script = tmp_path / "fake_signoff"
    script.write_text(
        "#!/bin/sh\n"
        f"mkdir -p {runs}/spec/window/tt {runs}/faults/run/spec/window/tt\n"
        f"echo '[window] dyn_dcvs_nand2_1 at tt: 16 points, 24 transients' "
        f"> {runs}/spec/window/tt/command.log\n"
        f"printf '[window] dyn_and4_1 at tt: 4 points, 4 transients\\nfailures = 0\\n' "
        f"> {runs}/faults/run/spec/window/tt/command.log\n"
        f"mkdir -p {runs}/spec/dff_constraints/tt\n"
        f"echo '[flop_check] dyn_dff_1 at tt: 4 limits, 3 transients' "
        f"> {runs}/spec/dff_constraints/tt/command.log\n"
        "echo 'SIGNOFF OPEN dyn (not signed off): 13 passed'\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    assert stages.run_signoff([str(script)], runs) == 31


@pytest.mark.parametrize("signoff, statuses, outcome", [
    (lambda: 12, (0, 0), 12), (lambda: 12, (1, 0), False), (lambda: 12, (0, 2), False),
    (lambda: 12, (2, 1), False), (lambda: False, (0, 0), False)])
def test_bench_checks_follow_signoff(tmp_path, signoff, statuses, outcome):
    markers = [tmp_path / f"checked_{index}" for index in range(len(statuses))]
    checks = [([sys.executable, "-c", f"open({str(marker)!r}, 'w'); raise SystemExit({status})"],
               f"check {index} failed")
              for index, (marker, status) in enumerate(zip(markers, statuses))]
    print(f"signoff gives {signoff()!r} and the checks exit {statuses}")
    assert stages.run_signoff_and_bench_checks(signoff, checks) == outcome
    # Run every check once signoff has run, so that each failure is printed
    for marker in markers:
        assert marker.exists() == (signoff() is not False)


def test_stage_four_runs_both_bench_checks():
    modules = [command[-1] for command, _ in stages.BENCH_CHECKS]
    assert modules == ["char.speed_check", "char.keeper_check"]


def test_missing_pending_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stages, "PENDING", tmp_path / "pending")
    assert stages.print_pending() is False


def fake_command(tmp_path, lines, status):
    path = tmp_path / "fake_make"
    body = "".join(f"echo '{line}'\n" for line in lines)
    path.write_text(f"#!/bin/sh\n{body}exit {status}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return [str(path)]


def test_characterisation_gives_its_transient_count(tmp_path):
    command = fake_command(tmp_path, ["[char] 1/2 dyn_and4_1 tt leakage: 1 transients in 0.5 s",
                                      "[char] 688 transients in 55 s with 2 workers"], 0)
    assert stages.run_characterisation(command) == 688


@pytest.mark.parametrize("lines, status", [
    (["[char] 688 transients in 55 s with 2 workers"], 1),
    (["[char] FAILED: no extracted netlist"], 0),
    ([], 0),
])
def test_characterisation_without_a_count_or_with_an_error_fails(tmp_path, lines, status):
    assert stages.run_characterisation(fake_command(tmp_path, lines, status)) is False


@pytest.mark.parametrize("block_status, transients, outcome", [
    (0, 688, 688), (1, 688, False), (0, False, False)])
def test_block_runs_beside_the_characterisation(tmp_path, block_status, transients, outcome):
    block = fake_command(tmp_path, ["[block] showcase: cells copied (dyn_and4_1)",
                                    "[block] showcase: 4_1_cts"], block_status)
    print(f"the block exits {block_status} and the characterisation gives {transients!r}")
    assert stages.run_characterisation_and_block(lambda: transients, block) == outcome


def test_a_block_that_stops_before_copying_its_cells_fails(tmp_path):
    block = fake_command(tmp_path, ["[block] FAILED: dyn_and4_1 has no built LEF"], 1)
    assert stages.run_characterisation_and_block(lambda: 688, block) is False
