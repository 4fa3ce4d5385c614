"""Check of the keeper benches against an operating point."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from char import bench_log, kit, spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "dyn" / "spec"
NETLISTS = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "keeper_check"
TIED_PORTS = {"CLK": "high", "VDD": "vdd", "VSS": "0"}

# Keep the limit, a share of VDD, between the edge dips and the errors it must catch. On
# the extracted netlists the benches' lowest node voltage of dyn_and4_1 and
# dyn_dcvs_nand2_1 lies at most 1.8 mV (0.16% of VDD, dy_min of dcvs_keeper at ss) below
# the operating point, and the highest output voltage at most 0.7 mV (0.06%) above it. In
# dyn_xc_nand2_1 the node that did not evaluate dips by up to 25 mV (2.3% of VDD, at ss)
# while the other node falls. An output measured where a node is meant, the other rail of
# a dual-rail cell in a state where X and Y differ, or a node at VSS each move a figure by
# at least 97% of VDD, so 5% lies twice above the deepest dip and far below the errors.
LIMIT = 0.05

# Name the held states of each keeper bench. CLK is high in every instance, and the inputs
# are at the levels below. Each figure is the log's name for the lowest voltage of a node
# or the highest of an output of one instance, and each share is the worst of its figures
# over VDD as the spec rows judge it. A node named here is held at VDD, and its output at 0.
# Both nodes of a dual-rail cell are at VDD in the state with every rail low (xheld), so a
# bench that measures dy for dx there, or Y for X, agrees in voltage and cannot be caught.
BENCHES = {
    "keeper": {
        "cell": "dyn_and4_1",
        "nodes": {"dyn": "X"},
        "states": {"xdut": {"A": 0, "B": 1, "C": 1, "D": 1}},
        "figures": {"node_min": ("xdut", "dyn"), "output_max": ("xdut", "X")},
        "shares": {"node_share": ["node_min"], "output_share": ["output_max"]},
    },
    "dcvs_keeper": {
        "cell": "dyn_dcvs_nand2_1",
        "nodes": {"dx": "X", "dy": "Y"},
        "states": {"xheld": {"A": 0, "A_N": 0, "B": 0, "B_N": 0},
                   "xdx": {"A": 0, "A_N": 1, "B": 1, "B_N": 0},
                   "xdy": {"A": 1, "A_N": 0, "B": 1, "B_N": 0}},
        "figures": {"held_dx_min": ("xheld", "dx"), "held_dy_min": ("xheld", "dy"),
                    "held_x_max": ("xheld", "X"), "held_y_max": ("xheld", "Y"),
                    "dx_min": ("xdx", "dx"), "x_max": ("xdx", "X"),
                    "dy_min": ("xdy", "dy"), "y_max": ("xdy", "Y")},
        "shares": {"dx_share": ["held_dx_min", "dx_min"], "x_share": ["held_x_max", "x_max"],
                   "dy_share": ["held_dy_min", "dy_min"], "y_share": ["held_y_max", "y_max"]},
    },
    "xc_keeper": {
        "cell": "dyn_xc_nand2_1",
        "nodes": {"dx": "X", "dy": "Y"},
        "states": {"xheld": {"A": 0, "A_N": 0, "B": 0, "B_N": 0},
                   "xdy": {"A": 1, "A_N": 0, "B": 1, "B_N": 0},
                   "xdx": {"A": 0, "A_N": 1, "B": 1, "B_N": 0}},
        "figures": {"held_dx_min": ("xheld", "dx"), "held_dy_min": ("xheld", "dy"),
                    "held_x_max": ("xheld", "X"), "held_y_max": ("xheld", "Y"),
                    "evaluated_dy_min": ("xdy", "dy"), "evaluated_y_max": ("xdy", "Y"),
                    "evaluated_dx_min": ("xdx", "dx"), "evaluated_x_max": ("xdx", "X")},
        "shares": {"dx_share": ["held_dx_min"], "x_share": ["held_x_max"],
                   "dy_share": ["held_dy_min"], "y_share": ["held_y_max"],
                   "dy_evaluated_share": ["evaluated_dy_min"],
                   "y_evaluated_share": ["evaluated_y_max"],
                   "dx_evaluated_share": ["evaluated_dx_min"],
                   "x_evaluated_share": ["evaluated_x_max"]},
    },
}

PRINTED = re.compile(r"\s*v\(([^()\s]+)\)\s*=\s*(\S*)\s*$")


class KeeperError(RuntimeError):
    pass


def log_names(bench):
    return list(bench["figures"]) + list(bench["shares"])


def read_log(path, names):
    """The named figures that a keeper bench prints, in V and as shares of VDD."""
    return bench_log.read_figures(path, names, KeeperError)


def subckt_ports(netlist, cell):
    """Ports of the cell's subcircuit in the netlist, in their order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise KeeperError(f"{netlist}: the netlist of {cell} is missing")
    lines = netlist.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise KeeperError(f"{netlist}: no subcircuit {cell}")


def node_vector(instance, node):
    return f"{instance}.{node}".lower()


def output_net(instance, output):
    return f"{instance}_{output}".lower()


def vector(bench, instance, name):
    """The printed vector of a node of the cell or of an output net of the deck."""
    return node_vector(instance, name) if name in bench["nodes"] else output_net(instance, name)


def held(bench):
    """Each instance's held nodes and their outputs, as named in the figures."""
    found = {}
    for instance, name in bench["figures"].values():
        if name in bench["nodes"]:
            found.setdefault(instance, {})[name] = bench["nodes"][name]
    return found


def operating_point_deck(bench, corner, netlist, ports):
    """A DC operating point of every held state of the bench, and the vectors it prints."""
    vdd = corner["vdd"]
    lines = [spice.header(f"{bench['cell']} keeper states at {corner['name']}", corner, netlist)]
    lines += ["vdd vdd 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 0"]
    outputs = set(bench["nodes"].values())
    for instance, levels in bench["states"].items():
        nets = []
        for port in ports:
            if port in TIED_PORTS:
                nets.append(TIED_PORTS[port])
            elif port in outputs:
                nets.append(output_net(instance, port))
            elif port in levels:
                nets.append("high" if levels[port] else "low")
            else:
                raise KeeperError(f"{bench['cell']} has the port {port}, which the state of "
                                  f"{instance} does not name")
        unknown = [name for name in levels if name not in ports]
        if unknown:
            raise KeeperError(f"{bench['cell']} has no port {', '.join(unknown)}")
        lines.append(f"{instance} {' '.join(nets)} {bench['cell']}")

    # Start each held node at VDD and its output at 0 to settle the keeper loop on that side
    nodesets = []
    for instance, nodes in held(bench).items():
        for node, output in nodes.items():
            nodesets += [f"v({node_vector(instance, node)})={vdd:g}",
                         f"v({output_net(instance, output)})=0"]
    lines.append(".nodeset " + " ".join(nodesets))

    # Print every measured node and output
    vectors = []
    for instance, name in bench["figures"].values():
        if vector(bench, instance, name) not in vectors:
            vectors.append(vector(bench, instance, name))
    for instance, nodes in held(bench).items():
        for output in nodes.values():
            if output_net(instance, output) not in vectors:
                vectors.append(output_net(instance, output))
    lines += [".control", "op", "print " + " ".join(f"v({name})" for name in vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def read_operating_point(log, vectors, where):
    """Voltages of the printed vectors, each printed exactly once."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1).lower() not in vectors:
            continue
        name, written = match.group(1).lower(), match.group(2)
        if name in found:
            raise KeeperError(f"{where}: ngspice printed v({name}) twice")
        try:
            value = float(written)
        except ValueError:
            raise KeeperError(f"{where}: ngspice printed v({name}) as {written!r}") from None
        if not math.isfinite(value):
            raise KeeperError(f"{where}: ngspice printed v({name}) as {written}")
        found[name] = value
    missing = [name for name in vectors if name not in found]
    if missing:
        printed = ", ".join(f"v({name})" for name in missing)
        raise KeeperError(f"{where}: ngspice printed no {printed}")
    return found


def check_held_side(bench, voltages, vdd, where):
    """Refuse an operating point in which a held node fell or its output rose past VDD/2."""
    for instance, nodes in held(bench).items():
        for node, output in nodes.items():
            level = voltages[node_vector(instance, node)]
            driven = voltages[output_net(instance, output)]
            if level < vdd / 2 or driven > vdd / 2:
                raise KeeperError(f"{where}: the operating point settled with {instance}.{node} "
                                  f"at {level:.4g} V and {instance}.{output} at {driven:.4g} V, "
                                  f"not on the held side, so it gives nothing to compare with")


def compare(bench, logged, voltages, vdd):
    """Rows of one corner: figure, what it measures, bench, operating point and difference."""
    rows = []
    for name, (instance, measured) in bench["figures"].items():
        rows.append((name, f"{instance}.{measured}", logged[name],
                     voltages[vector(bench, instance, measured)], vdd, "V"))
    for name, figures in bench["shares"].items():
        places = [bench["figures"][figure] for figure in figures]
        levels = [voltages[vector(bench, instance, measured)] for instance, measured in places]
        worst = min if places[0][1] in bench["nodes"] else max
        measures = ", ".join(f"{instance}.{measured}" for instance, measured in places)
        if len(places) > 1:
            measures = f"{worst.__name__} of {measures}"
        rows.append((name, f"{measures} / VDD", logged[name], worst(levels) / vdd, 1.0, ""))
    return [{"figure": figure, "measures": measures, "bench": value, "expected": expected,
             "unit": unit, "difference": (value - expected) / scale,
             "ok": abs(value - expected) / scale <= LIMIT}
            for figure, measures, value, expected, scale, unit in rows]


def shown(row, value):
    return f"{value:.5f} V" if row["unit"] else f"{value:.5f}"


def report(rows):
    print(f"[keeper-check]   {'figure':<20}{'measures':<34}{'bench':>11}{'operating point':>17}"
          f"{'of VDD':>9}{'limit':>7}  verdict", flush=True)
    for row in rows:
        print(f"[keeper-check]   {row['figure']:<20}{row['measures']:<34}"
              f"{shown(row, row['bench']):>11}{shown(row, row['expected']):>17}"
              f"{row['difference']:>+9.2%}{LIMIT:>7.1%}  {'ok' if row['ok'] else 'FAIL'}",
              flush=True)


def state_text(levels):
    high = [name for name, level in levels.items() if level]
    low = [name for name, level in levels.items() if not level]
    return f"CLK{''.join(f', {name}' for name in high)} high" + \
        (f" and {', '.join(low)} low" if low else "")


def check(runs, netlists, work, names=None):
    """Failures of every named bench at every corner, each a line naming corner and figure."""
    failures = []
    for bench_name in names or list(BENCHES):
        if bench_name not in BENCHES:
            raise KeeperError(f"{bench_name} is no keeper bench; the benches are "
                              f"{', '.join(BENCHES)}")
        bench = BENCHES[bench_name]
        netlist = Path(netlists) / f"{bench['cell']}.spice"
        for corner in kit.corners():
            name = corner["name"]
            where = f"{bench_name} {name}"
            print(f"[keeper-check] {where}: {bench['cell']}, process {corner['process']}, "
                  f"{corner['vdd']:.2f} V, {corner['temp']:g} C", flush=True)
            for instance, levels in bench["states"].items():
                print(f"[keeper-check] {where}: {instance} holds {state_text(levels)}",
                      flush=True)

            # Read the bench log
            log = Path(runs) / bench_name / name / "run.log"
            print(f"[keeper-check] {where}: reading {bench_log.relative(log)}", flush=True)
            logged = read_log(log, log_names(bench))

            # Run the operating point of the same states
            print(f"[keeper-check] {where}: operating point of {bench_log.relative(netlist)}",
                  flush=True)
            ports = subckt_ports(netlist, bench["cell"])
            deck, vectors = operating_point_deck(bench, corner, netlist, ports)
            folder = Path(work) / bench_name / name
            output = spice.run(deck, folder, "op")
            voltages = read_operating_point(output, vectors, f"{folder / 'op.log'}")
            check_held_side(bench, voltages, corner["vdd"], where)

            # Compare and report
            rows = compare(bench, logged, voltages, corner["vdd"])
            report(rows)
            failures += [f"{name} {row['figure']} of {row['measures']}: bench "
                         f"{shown(row, row['bench'])} and operating point "
                         f"{shown(row, row['expected'])} differ by {row['difference']:+.2%} "
                         f"of VDD, beyond {LIMIT:.1%} (bench {bench_name})"
                         for row in rows if not row["ok"]]
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    bench_log.add_options(parser, RUNS, "keeper", BENCHES)
    parser.add_argument("--netlists", default=NETLISTS,
                        help="folder of the cells' netlists, CELL.spice in it")
    parser.add_argument("--work", default=WORK, help="folder of the operating point runs")
    args = parser.parse_args(argv)
    try:
        failures = check(args.runs, args.netlists, args.work, args.bench)
    except (KeeperError, spice.SimulationError, kit.KitError, tomllib.TOMLDecodeError) as error:
        return bench_log.cannot_run("keeper-check", error)
    return bench_log.verdict("keeper-check", failures,
                             f"every keeper figure agrees with the operating point "
                             f"({', '.join(args.bench or BENCHES)})")


if __name__ == "__main__":
    sys.exit(main())
