"""Figures of a bench log, and the verdict of a check on them."""

import math
import re
import sys
from pathlib import Path


def read_figures(path, names, error, positive=False):
    """The named figures of a bench log, each printed once as name = number.

    A missing log or figure, a figure given twice and one that is no finite number raise
    error, and so does a figure that is not above zero where positive is set."""
    path = Path(path)
    line_pattern = re.compile(r"\s*(" + "|".join(map(re.escape, names)) + r")\s*=\s*(\S*)")
    if not path.is_file():
        raise error(f"{path}: the bench log is missing")
    try:
        text = path.read_text(errors="replace")
    except OSError as failure:
        raise error(f"{path}: the bench log cannot be read ({failure})") from failure
    found = {}
    for line in text.splitlines():
        match = line_pattern.match(line)
        if not match:
            continue
        name, written = match.groups()
        if name in found:
            raise error(f"{path}: {name} is given twice")
        try:
            value = float(written)
        except ValueError:
            raise error(f"{path}: {name} is no number ({written!r})") from None
        if not math.isfinite(value):
            raise error(f"{path}: {name} is {written}, not a finite number")
        if positive and value <= 0:
            raise error(f"{path}: {name} is {written}, not a positive number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{path}: the log has no {', '.join(missing)}")
    return found


def relative(path):
    """The path from the working folder where it lies below it, else the whole path."""
    path = Path(path).resolve()
    return path.relative_to(Path.cwd()) if path.is_relative_to(Path.cwd()) else path


def add_options(parser, runs, kind, benches):
    """The options that name the bench runs and the benches to check."""
    parser.add_argument("--runs", default=runs,
                        help="folder of signoff's bench runs, BENCH/CORNER/run.log in it")
    parser.add_argument("--bench", action="append",
                        help=f"{kind} bench to check, again for more (default: every bench, "
                        f"{', '.join(benches)})")


def cannot_run(tag, error):
    """Print why a check cannot run, in one line, and give its exit status."""
    lines = str(error).strip().splitlines() or [type(error).__name__]
    print(f"[{tag}] cannot run: {lines[0]}", file=sys.stderr, flush=True)
    return 2


def verdict(tag, failures, agreement):
    """Print every failure, or the agreement where there is none, and give the exit status."""
    for failure in failures:
        print(f"[{tag}] FAILED {failure}", file=sys.stderr, flush=True)
    if failures:
        return 1
    print(f"[{tag}] {agreement}", flush=True)
    return 0
