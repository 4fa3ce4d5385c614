"""Logic simulation of the showcase block."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from char import kit, tables, verilog
from char.cell import DeclarationError
from layout import pdk

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "blocks" / "showcase" / "showcase_tb.v"
NETLISTS = {"structural": ROOT / "blocks" / "showcase" / "showcase.v",
            "routed": ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "showcase" / "base"
            / "6_final.v"}
MODELS = ("dyn_and4_1", "dyn_dcvs_nand2_1", "dyn_xc_nand2_1", "dyn_dff_1", "dyn_dff2_1")
KIT_VERILOG = "libs.ref/sg13g2_stdcell/verilog"
# Outputs that the testbench checks: the block's q and the input register's Q
CHECKED = tuple(f"q{index}" for index in range(8)) + ("input_register",)
# Cycles with q[0] expected high, so that a capture that misses them is certain to show
LEAST_Q0_ONES = 100
TOTAL_LINE = re.compile(r"result cycles (\d+) mismatches (\d+)")
OUTPUT_LINE = re.compile(r"result (\w+) ones (\d+) zeros (\d+)")


class SimulationError(RuntimeError):
    pass


def parse_line(line):
    """The figures of one result line of the testbench, or None for any other line."""
    if not line.startswith("result"):
        return None
    found = TOTAL_LINE.fullmatch(line)
    if found:
        return {"cycles": int(found.group(1)), "mismatches": int(found.group(2))}
    found = OUTPUT_LINE.fullmatch(line)
    if found and found.group(1) in CHECKED:
        name = found.group(1)
        return {f"{name}_ones": int(found.group(2)), f"{name}_zeros": int(found.group(3))}
    raise SimulationError(f"the testbench printed a result line that cannot be read: {line!r}")


def parse_output(text):
    """The figures of one testbench run, from every result line of its output."""
    figures = {}
    for line in text.splitlines():
        found = parse_line(line.strip())
        if found:
            figures.update(found)
    if not figures:
        raise SimulationError("the testbench printed no result line")
    expected = ["cycles", "mismatches"] + [f"{name}_{kind}" for name in CHECKED
                                           for kind in ("ones", "zeros")]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SimulationError(f"the testbench printed no result for {', '.join(missing)}")
    return figures


def corner_liberty(name):
    """The committed Liberty of the specification's corner with this name."""
    corner = next((corner for corner in kit.corners() if corner["name"] == name), None)
    if corner is None:
        raise SimulationError(f"the specification has no corner named {name!r}")
    return kit.committed_liberty(corner)


def write_models(liberty, folder):
    paths = []
    for name in MODELS:
        path = folder / f"{name}.v"
        path.write_text(verilog.module_text(name, liberty))
        print(f"[simulate] wrote {path} from {liberty.name}", flush=True)
        paths.append(path)
    return paths


def kit_sources():
    """The kit's primitives file and cell models, in the order that iverilog needs."""
    return [pdk.kit_path(f"{KIT_VERILOG}/{name}", f"the kit's {name}", SimulationError)
            for name in ("sg13g2_udp.v", "sg13g2_stdcell.v")]


def run_tool(command, log):
    """Run a tool with its output in log, and fail with the tail of the log if it fails."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=ROOT, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise SimulationError(f"{command[0]} cannot be started ({error})") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise SimulationError(f"{command[0]} exited with {result.returncode}, "
                              f"see {log}:\n{tail}")
    return result.stdout


def simulate(run, netlist, models, folder):
    """Compile and run the testbench on one netlist and return its figures."""
    start = time.monotonic()
    program = folder / f"{run}.vvp"

    # Keep the specify delays, so the capture latch closes before the domino output falls
    shown = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    print(f"[simulate] {run}: compiling {shown}", flush=True)
    sources = [TESTBENCH, netlist, *models, *kit_sources()]
    run_tool(["iverilog", "-gspecify", "-s", "showcase_tb", "-o", program, *sources],
             folder / f"{run}_compile.log")

    # Run the testbench
    output = run_tool(["vvp", "-n", program], folder / f"{run}.log")
    for line in output.splitlines():
        if line.startswith("[showcase_tb]"):
            print(f"[simulate] {run}: {line[len('[showcase_tb] '):]}", flush=True)
    figures = parse_output(output)
    print(f"[simulate] {run}: {figures['cycles']} cycles, {figures['mismatches']} mismatches, "
          f"in {time.monotonic() - start:.1f} s", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner of the specification (default: SIGNOFF_CORNER)")
    parser.add_argument("--strict", action="store_true",
                        help="exit with 1 on any mismatch or on too few cycles with q[0] high")
    args = parser.parse_args(argv)
    try:
        if not args.corner:
            raise SimulationError("no corner is given and SIGNOFF_CORNER is not set")
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "block" / "sim"
                      / args.corner)
        folder.mkdir(parents=True, exist_ok=True)

        # Check every input before the first run
        for run, netlist in NETLISTS.items():
            if not netlist.is_file():
                raise SimulationError(f"the {run} netlist is missing: {netlist}")
        if not TESTBENCH.is_file():
            raise SimulationError(f"the testbench is missing: {TESTBENCH}")
        kit_sources()
        models = write_models(corner_liberty(args.corner), folder)

        results = {run: simulate(run, netlist, models, folder)
                   for run, netlist in NETLISTS.items()}
    except (SimulationError, verilog.VerilogError, tables.LibertyError, DeclarationError,
            kit.KitError) as error:
        print(f"[simulate] FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the figures that signoff judges
    for run, figures in results.items():
        print(f"{run}_mismatches = {figures['mismatches']}")
    mismatches = sum(figures["mismatches"] for figures in results.values())
    q0_ones = min(figures["q0_ones"] for figures in results.values())
    print(f"mismatches = {mismatches}")
    print(f"q0_ones = {q0_ones}", flush=True)
    if args.strict and (mismatches > 0 or q0_ones < LEAST_Q0_ONES):
        print(f"[simulate] FAILED at {args.corner}: {mismatches} mismatches, q[0] expected high "
              f"in {q0_ones} cycles where at least {LEAST_Q0_ONES} are needed",
              file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
