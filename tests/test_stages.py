"""Tests of the verdict that the test stages accept."""

import stat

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
    assert stages.run_signoff(fake_signoff(tmp_path, last_line, status)) is accepted


def test_missing_pending_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stages, "PENDING", tmp_path / "pending")
    assert stages.print_pending() is False
