"""Timing report of the routed showcase block."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from char import kit, speed_check

ROOT = Path(__file__).resolve().parent.parent
RESULT = re.compile(r"^(borrow|limit) (\S+) (\S+)$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
GROUP = re.compile(r"^checks (max|min)$")
FLOP = re.compile(r"^flop (\S+) (\S+) (\S+)$")
# Slack that OpenSTA gives a pin on no constrained path
UNCONSTRAINED = 1e20
ENDPOINT = re.compile(r"^(\S+) \(\S+\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)$")
CHECKS = {"max": "setup", "min": "hold"}


class TimingError(RuntimeError):
    pass


def run_folder(block):
    return ROOT / "build" / "block" / "results" / "ihp-sg13g2" / block / "base"


def liberty_files(corner):
    """The kit's and the library's Liberty of one corner of the specification."""
    kit_file = speed_check.kit_liberty(kit.kit_liberty_folder(), corner)
    if not kit_file.is_file():
        raise TimingError(f"the kit's Liberty is missing: {kit_file}")
    return [kit_file, kit.committed_liberty(corner)]


def script(block, folder, libraries):
    """OpenSTA commands that print one line for each figure of the report."""
    lines = [f"read_liberty {path}" for path in libraries]
    lines += [f"read_verilog {folder / '6_final.v'}", f"link_design {block}",
              f"read_spef {folder / '6_final.spef'}", f"read_sdc {folder / '6_final.sdc'}",
              "report_worst_slack -max -digits 6", "report_worst_slack -min -digits 6"]

    # Worst path of each check in every path group
    lines += ["foreach kind {max min} {", '  puts "checks $kind"',
              "  report_checks -path_delay $kind -format end", "}"]

    # Borrowed and allowed time of every latch data pin, from the path report
    lines += [
        "foreach pin [all_registers -level_sensitive -data_pins] {",
        '  if {[get_property $pin lib_pin_name] != "D"} { continue }',
        "  sta::redirect_string_begin",
        "  report_checks -path_delay max -to $pin -format full",
        "  set text [sta::redirect_string_end]",
        "  set name [get_full_name $pin]",
        "  puts $text",
        "  foreach {label key} {{actual time borrow} borrow {max time borrow} limit} {",
        "    if {[regexp \"$label\\\\s+(-?\\[0-9.\\]+)\" $text all value]} {",
        '      puts "$key $name $value"',
        "    } else {",
        '      puts "$key $name missing"',
        "    }",
        "  }",
        "}"]

    # Setup and hold slack of every flip-flop data pin and output
    lines += [
        "foreach pin [concat [all_registers -edge_triggered -data_pins] "
        "[all_registers -edge_triggered -output_pins]] {",
        '  puts "flop [get_full_name $pin] [get_property $pin slack_max] '
        '[get_property $pin slack_min]"',
        "}"]
    return "\n".join(lines) + "\n"


def parse(text):
    """Worst slacks with their endpoints and the borrow of each latch, refusing a missing figure."""
    figures = {"setup": {}, "hold": {}, "borrow": {}, "limit": {}, "flop": {}}
    endpoints = {"setup": [], "hold": []}
    group = None
    for line in text.splitlines():
        line = line.strip()
        found = RESULT.match(line)
        worst = WORST.match(line)
        flop = FLOP.match(line)
        if flop:
            figures["flop"][flop.group(1)] = flop_slacks(*flop.groups())
            continue
        if GROUP.match(line):
            group = CHECKS[GROUP.match(line).group(1)]
            continue
        if ENDPOINT.match(line):
            if group is None:
                raise TimingError(f"an endpoint is reported before its check: {line}")
            endpoints[group].append((float(ENDPOINT.match(line).group(4)), line.split()[0]))
            continue
        if worst:
            kind, name, value = CHECKS[worst.group(1)], "worst", worst.group(2)
        elif found:
            kind, name, value = found.groups()
        else:
            continue
        try:
            figures[kind][name] = float(value)
        except ValueError:
            raise TimingError(f"unread {kind} figure of {name}: {value!r}") from None
    for kind in ("setup", "hold"):
        if "worst" not in figures[kind]:
            raise TimingError(f"OpenSTA printed no worst {kind} slack")
        if not endpoints[kind]:
            raise TimingError(f"OpenSTA printed no {kind} endpoint")
        slack, pin = min(endpoints[kind])
        if abs(slack - figures[kind]["worst"]) > 0.006:
            raise TimingError(f"the worst {kind} endpoint {pin} has {slack:.3f} ns, but the worst "
                              f"{kind} slack is {figures[kind]['worst']:.3f} ns")
        figures[kind]["endpoint"] = pin
    if not figures["borrow"]:
        raise TimingError("OpenSTA printed no latch")
    if set(figures["borrow"]) != set(figures["limit"]):
        raise TimingError("the latches with a borrowed time and with a borrow limit differ")
    return figures


def flop_slacks(pin, setup, hold):
    """Setup and hold slack of one flip-flop pin, refusing an unread or unconstrained one."""
    slacks = {}
    for kind, value in (("setup", setup), ("hold", hold)):
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise TimingError(f"unread {kind} slack of {pin}: {value!r}") from None
        if not abs(slacks[kind]) < UNCONSTRAINED:
            raise TimingError(f"{pin} is on no constrained {kind} path")
    return slacks


def analyse(block, corner):
    folder = run_folder(block)
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        if not (folder / name).is_file():
            raise TimingError(f"the routed block has no {name} in {folder}")
    work = ROOT / "build" / "block" / "timing"
    work.mkdir(parents=True, exist_ok=True)
    commands = work / f"{corner['name']}.tcl"
    commands.write_text(script(block, folder, liberty_files(corner)))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(commands)],
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise TimingError("OpenSTA (sta) is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise TimingError(f"OpenSTA did not finish at {corner['name']} in 600 s") from None
    (work / f"{corner['name']}.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise TimingError(f"OpenSTA failed at {corner['name']}, see {work / corner['name']}.txt")
    return parse(result.stdout)


def report(block, results, run):
    """A short Markdown report of the slacks and borrowed times at every corner."""
    names = list(results)
    lines = ["<!-- Generated by blocks/timing.py from the routed block; do not edit. -->",
             f"# Timing of the routed {block} block", "",
             f"OpenSTA on the routed netlist with its SPEF and SDC from {run}. "
             "Slacks and times are in ns.", "",
             "A latch that borrows time closes its path at zero slack, so the worst setup slack "
             "is 0.00 while a capture latch borrows. The setup margin of such a path is the most "
             "that its latch may borrow less the time borrowed.", "",
             "| figure | " + " | ".join(names) + " |",
             "|---|" + "---|" * len(names)]
    for kind, label in (("setup", "worst setup slack"), ("hold", "worst hold slack")):
        lines.append(f"| {label} | " + " | ".join(
            f"{results[name][kind]['worst']:.2f} at {results[name][kind]['endpoint']}"
            for name in names) + " |")
    lines += ["", "Time borrowed through each latch, and the most it may borrow:", "",
              "| latch data pin | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    for pin in sorted(results[names[0]]["borrow"]):
        cells = []
        for name in names:
            if pin not in results[name]["borrow"]:
                raise TimingError(f"{pin} is reported at {names[0]} but not at {name}")
            cells.append(f"{results[name]['borrow'][pin]:.2f} of "
                         f"{results[name]['limit'][pin]:.2f}")
        lines.append(f"| {pin} | " + " | ".join(cells) + " |")
    lines += flop_table(results, names)
    return "\n".join(lines) + "\n"


def flop_table(results, names):
    """Report lines of the flip-flops' slacks, or none for a block without flip-flops."""
    pins = sorted(results[names[0]]["flop"])
    for name in names:
        differing = sorted(set(pins) ^ set(results[name]["flop"]))
        if differing:
            raise TimingError(f"the flip-flop pins {', '.join(differing)} are reported at one "
                              f"of {names[0]} and {name} only")
    if not pins:
        return []
    lines = ["", "Setup and hold slack of each flip-flop pin, the worst of the paths that end at "
             "a data pin or start at an output:", "",
             "| flip-flop pin | " + " | ".join(f"setup at {name} | hold at {name}"
                                               for name in names) + " |",
             "|---|" + "---|---|" * len(names)]
    for pin in pins:
        cells = []
        for name in names:
            slacks = results[name]["flop"][pin]
            cells += [f"{slacks['setup']:.2f}", f"{slacks['hold']:.2f}"]
        lines.append(f"| {pin} | " + " | ".join(cells) + " |")
    return lines


def violations(results):
    """Negative worst slacks, as readable lines."""
    found = []
    for name, figures in results.items():
        for kind in ("setup", "hold"):
            if figures[kind]["worst"] < 0:
                found.append(f"{kind} slack {figures[kind]['worst']:.2f} ns at {name}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", help="block under blocks/")
    parser.add_argument("--run", default="make block", help="words that name the run")
    args = parser.parse_args(argv)
    try:
        results = {}
        for corner in kit.corners():
            print(f"[timing] {args.block} at {corner['name']}", flush=True)
            results[corner["name"]] = analyse(args.block, corner)
        text = report(args.block, results, args.run)
    except (TimingError, kit.KitError, speed_check.SpeedError) as error:
        print(f"[timing] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    target = ROOT / "build" / "block" / "timing.md"
    target.write_text(text)
    print(text, end="")
    print(f"[timing] wrote {target.relative_to(ROOT)}", flush=True)
    found = violations(results)
    for line in found:
        print(f"[timing] violation: {line}", flush=True)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
