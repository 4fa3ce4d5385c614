"""Place and route of a block with OpenROAD-flow-scripts."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "block"
CLOCK_NETS = {"showcase": "clk"}
# Lines of the CTS log that name a net taken for a clock net
TREE_LINES = {
    "CTS-0010": re.compile(r'Clock net "([^"]+)" has \d+ sinks'),
    "CTS-0027": re.compile(r"Generating H-Tree topology for net (\S+?)\.?$"),
    "CTS-0041": re.compile(r'Net "([^"]+)" has \d+ sinks'),
    "CTS-0098": re.compile(r'Clock net "([^"]+)"'),
}
STEP = re.compile(r"^Running (\S+), stage (\S+)")


class FlowError(RuntimeError):
    pass


def clock_trees(text):
    """Nets that TritonCTS took for clock nets, from its log, in the order first named."""
    names = []
    summary = False
    for line in text.splitlines():
        code = next((code for code in TREE_LINES if code in line), None)
        if code is None:
            continue
        found = TREE_LINES[code].search(line)
        if not found:
            raise FlowError(f"unread line of the CTS log: {line.strip()}")
        summary = summary or code == "CTS-0098"
        if found.group(1) not in names:
            names.append(found.group(1))
    if not names or not summary:
        raise FlowError("the CTS log names no clock tree, so the trees cannot be judged")
    return names


def check_trees(text, clock):
    """Fail unless the clock's net is the one tree that CTS built."""
    trees = clock_trees(text)
    others = [name for name in trees if name != clock]
    if others:
        raise FlowError(f"CTS took {', '.join(others)} for clock nets beside {clock}")
    if clock not in trees:
        raise FlowError(f"CTS built no tree on {clock}")
    return trees


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def run_flow(block, target, log):
    """One call of the flow's Makefile, printing each step as it starts."""
    command = ["make", "-f", str(flow_home() / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'blocks' / block / 'config.mk'}", f"PROJECT={ROOT}"]
    if target:
        command.append(target)
    with open(log, "a") as handle:
        process = subprocess.Popen(command, cwd=WORK, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            step = STEP.match(line)
            if step:
                print(f"[block] {block}: {step.group(2)}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow stopped in {target or 'the last steps'}; see {log}")


def copy_cells():
    """Copy the built LEF and GDS of every cell, which a rebuild beside the flow rewrites."""
    cells = sorted(path.parent.name for path in (ROOT / "cells").glob("*/cell.toml"))
    target = WORK / "cells"
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    for cell in cells:
        for kind in ("lef", "gds"):
            source = ROOT / "build" / kind / f"{cell}.{kind}"
            if not source.is_file():
                raise FlowError(f"{cell} has no built {kind.upper()}: {source}")
            shutil.copyfile(source, target / source.name)
    return cells


def route(block):
    if block not in CLOCK_NETS:
        raise FlowError(f"no block named {block} is known")
    start = time.monotonic()

    # Start from an empty run, as the flow does not see every changed input
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder / "ihp-sg13g2" / block, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    cells = copy_cells()
    print(f"[block] {block}: cells copied ({', '.join(cells)})", flush=True)
    log = WORK / f"{block}.log"
    log.write_text("")

    # Stop after CTS unless the clock's net is its one tree
    run_flow(block, "cts", log)
    cts_log = WORK / "logs" / "ihp-sg13g2" / block / "base" / "4_1_cts.log"
    if not cts_log.is_file():
        raise FlowError(f"the CTS log is missing: {cts_log}")
    trees = check_trees(cts_log.read_text(errors="replace"), CLOCK_NETS[block])
    print(f"[block] {block}: CTS built {len(trees)} tree, on {trees[0]}", flush=True)

    run_flow(block, "", log)
    final = WORK / "results" / "ihp-sg13g2" / block / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        if not (final / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    print(f"[block] {block}: routed in {time.monotonic() - start:.0f} s, "
          f"results in {final.relative_to(ROOT)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", help="block under blocks/")
    args = parser.parse_args(argv)
    try:
        route(args.block)
    except FlowError as error:
        print(f"[block] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
