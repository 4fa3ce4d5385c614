"""Test stages of the library."""

import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
SIGNOFF_RUNS = ROOT / "build" / "signoff"
BENCH_COUNT = re.compile(r"\[(?:window|flop_check)\] .*: \d+ (?:points|limits), "
                         r"(\d+) transients$")


def run_pytest():
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "tests"], cwd=ROOT)
    if result.returncode == 5:
        print("stage 1: pytest collected no test, which counts as a failure")
        return False
    return result.returncode == 0


def run_extract():
    return subprocess.run(["make", "extract"], cwd=ROOT).returncode == 0


def stream(process, prefix="", marker=None, seen=None):
    """Print a process's lines as they come, and give the transient count it reports."""
    transients = None
    for line in process.stdout:
        print(prefix + line, end="", flush=True)
        found = re.match(r"\[char\] (\d+) transients in ", line)
        if found:
            transients = int(found.group(1))
        if marker and marker in line:
            seen.set()
    process.wait()
    if seen is not None:
        seen.set()
    return transients


def run_characterisation(command=("make", "verilog", "datasheet")):
    """Characterise every cell and count the transients that the characteriser reports."""
    process = subprocess.Popen(list(command), cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    transients = stream(process)
    if process.returncode != 0:
        return False
    if transients is None:
        print("stage 3: the characteriser reported no transient count")
        return False
    return transients


def run_characterisation_and_block(characterise=run_characterisation,
                                   block=("make", "block-run")):
    """Route, time and simulate the block beside the characterisation."""
    start = time.monotonic()
    process = subprocess.Popen(list(block), cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    copied = threading.Event()
    finished = {}

    def follow():
        stream(process, "block: ", "cells copied", copied)
        finished["seconds"] = time.monotonic() - start

    # Characterise once the block has copied the layouts, which the characterisation rebuilds
    thread = threading.Thread(target=follow)
    thread.start()
    copied.wait()
    transients = characterise()
    thread.join()
    print(f"stage 3: the block took {finished['seconds']:.0f} s of wall time beside the "
          f"characterisation and ended with status {process.returncode}", flush=True)
    if process.returncode != 0:
        print("stage 3: make block-run failed")
        return False
    return transients


def bench_transients(since, folder=SIGNOFF_RUNS):
    """Transients of the project's benches in the command logs that signoff wrote since a time."""
    total = 0
    for log in sorted(folder.rglob("command.log")):
        if log.stat().st_mtime < since:
            continue
        for line in log.read_text(errors="replace").splitlines():
            found = BENCH_COUNT.match(line)
            if found:
                total += int(found.group(1))
    return total


def run_signoff(command=("signoff", "run", "signoff/dyn.toml"), runs=SIGNOFF_RUNS):
    """Run signoff and count the transients of the project's benches inside it."""
    # Allow a second for coarse file times, as older logs are minutes old
    since = time.time() - 1
    process = subprocess.Popen(list(command), cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    last = ""
    for line in process.stdout:
        print(line, end="", flush=True)
        if line.strip():
            last = line.strip()
    process.wait()

    # Accept only a whole run that is signed off or has every failure pending
    if process.returncode != 0:
        return False
    if not (last.startswith("SIGNOFF PASS") or last.startswith("SIGNOFF OPEN")):
        print(f"stage 4: the last line of signoff was not PASS or OPEN: {last!r}")
        return False
    return bench_transients(since, runs)


# Compare the figures that signoff takes as the benches print them
BENCH_CHECKS = [
    ((sys.executable, "-m", "char.speed_check"),
     "the speed benches disagree with the Liberty tables, or were not run"),
    ((sys.executable, "-m", "char.keeper_check"),
     "the keeper benches disagree with an operating point of the held state, or were not run"),
]


def run_signoff_and_bench_checks(signoff=run_signoff, checks=BENCH_CHECKS):
    """Run signoff, then check the benches' figures with a second calculation each."""
    transients = signoff()
    if transients is False:
        return False
    failed = False
    for command, failure in checks:
        if subprocess.run(list(command), cwd=ROOT).returncode != 0:
            print(f"stage 4: {failure}")
            failed = True
    return False if failed else transients


def print_pending():
    if not PENDING.is_file():
        print("stage 6: signoff/pending is missing")
        return False
    rows = [line for line in PENDING.read_text().splitlines() if line.strip()]
    print(f"signoff/pending holds {len(rows)} rows:")
    for row in rows:
        print(f"  {row}")
    return True


STAGES = [
    ("1", "unit tests of layout/, char/ and blocks/", run_pytest),
    ("2", "every layout built and extracted", run_extract),
    ("3", "characterisation, Verilog and datasheets, with the block routed and timed beside them",
     run_characterisation_and_block),
    ("4", "signoff run signoff/dyn.toml with its faults, then the speed and keeper benches "
     "checked", run_signoff_and_bench_checks),
    ("5", "qa run, qa cases and qa kit", None),
    ("6", "signoff/pending", print_pending),
]


def main():
    passed = failed = 0
    for number, title, action in STAGES:
        print(f"=== stage {number}: {title}", flush=True)
        start = time.monotonic()
        if action is None:
            print(f"=== stage {number}: not built yet, listed in signoff/pending, 0 s, "
                  f"0 transients run by the project", flush=True)
            continue
        outcome = action()
        ok = outcome is not False
        transients = 0 if outcome is True or outcome is False else outcome
        seconds = time.monotonic() - start
        print(f"=== stage {number}: {'passed' if ok else 'FAILED'} in {seconds:.0f} s, "
              f"{transients} transients run by the project", flush=True)
        if not ok:
            failed += 1
            print("=== the run stops here, and signoff/pending stands as follows")
            print_pending()
            break
        passed += 1
    print(f"stages: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
