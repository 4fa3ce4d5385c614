"""Check of the speed bench against the Liberty tables."""

import argparse
import sys
import tomllib
from pathlib import Path

from char import bench_log, kit, point, tables
from char.cell import Cell, DeclarationError

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "dyn" / "spec"
LIBRARY = ROOT / "lib"
KIT_PROCESSES = {"tt": "typ", "ss": "slow"}
CLOCK_ARC = "CLK rising to X rising"
DATA_ARC = "A rising to X rising"
KIT_FIGURES = ("kit_a_x", "ratio")

# Keep each limit well inside the error it must catch. At 174 ps and 39 fF a falling edge
# in place of a rising one doubles the CLK arc of dyn_and4_1 and shortens the A arc of
# sg13g2_and4_1 by 27%, and a factor of two moves a figure by -50% or +100%.
CELL_LIMIT = 0.05       # the domino cell against tables characterised on the same netlist
KIT_LIMIT = 0.12        # sg13g2_and4_1 against the kit's own characterisation
RATIO_LIMIT = 0.15      # the ratio, which carries both errors
LOG_LIMIT = 0.001       # the printed ratio against the three delays of its own log

# Give the AND2 comparison its own kit limit. A falling edge in place of the rising one
# shortens the A arc of sg13g2_and2_1 in the kit's tables by only 12.4% at tt and 11.5% at
# ss, which KIT_LIMIT lets through at ss, and on the extracted netlist the bench's AND2 came
# 4.4% (tt) and 5.2% (ss) below the kit's rising table, so the limit lies between the two.
# The other limits still hold there: a swapped CLK edge makes the CLK arc of
# dyn_dcvs_nand2_1 2.6 times as long, and a factor of two moves a figure by -50% or +100%.
AND2_KIT_LIMIT = 0.085  # sg13g2_and2_1 against the kit's own characterisation

# Name each speed bench's cell, its figures with their Liberty arcs, and the kit's gate that
# it runs beside
AND2_DECLARATION = {"clock_pins": [], "inputs": ["A", "B"], "outputs": ["X"]}
BENCHES = {
    "speed": {"cell": "dyn_and4_1", "kit_cell": "sg13g2_and4_1",
              "figures": {"dyn_clk_x": CLOCK_ARC, "dyn_a_x": DATA_ARC},
              "slowest": "greater CLK or A",
              "kit_declaration": {"clock_pins": [], "inputs": ["A", "B", "C", "D"],
                                  "outputs": ["X"]},
              "limits": {"cell": CELL_LIMIT, "kit": KIT_LIMIT, "ratio": RATIO_LIMIT}},
    "dcvs_speed": {"cell": "dyn_dcvs_nand2_1", "kit_cell": "sg13g2_and2_1",
                   "figures": {"dyn_clk_x": CLOCK_ARC, "dyn_a_x": DATA_ARC},
                   "slowest": "greater CLK or A",
                   "kit_declaration": AND2_DECLARATION,
                   "limits": {"cell": CELL_LIMIT, "kit": AND2_KIT_LIMIT, "ratio": RATIO_LIMIT}},
    "xc_speed": {"cell": "dyn_xc_nand2_1", "kit_cell": "sg13g2_and2_1",
                 "figures": {"dyn_clk_x": CLOCK_ARC, "dyn_clk_y": "CLK rising to Y rising",
                             "dyn_a_x": DATA_ARC, "dyn_an_y": "A_N rising to Y rising"},
                 "slowest": "greatest CLK, A or A_N",
                 "kit_declaration": AND2_DECLARATION,
                 "limits": {"cell": CELL_LIMIT, "kit": AND2_KIT_LIMIT, "ratio": RATIO_LIMIT}},
}


class SpeedError(RuntimeError):
    pass


def log_figures(bench):
    """Names of the figures that a speed bench prints: its cell's, the kit's and the ratio."""
    return list(bench["figures"]) + list(KIT_FIGURES)


def read_log(path, names):
    """The named figures that a speed bench prints, in s and as a plain ratio."""
    return bench_log.read_figures(path, names, SpeedError, positive=True)


def kit_folder(given):
    return Path(given) if given else kit.kit_liberty_folder()


def kit_liberty(folder, corner):
    """The kit's Liberty file of a corner, such as sg13g2_stdcell_slow_1p08V_125C.lib."""
    process = KIT_PROCESSES.get(corner["process"])
    if process is None:
        raise SpeedError(f"corner {corner['name']} has the process {corner['process']}, "
                         f"and the kit's Liberty is named for {', '.join(KIT_PROCESSES)} only")
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    temperature = f"{corner['temp']:g}".replace("-", "m")
    return Path(folder) / f"sg13g2_stdcell_{process}_{volts}V_{temperature}C.lib"


def arc_delays(path, cell_name, declaration, labels):
    """Delays in ps of the labelled arcs of one cell at the stated point."""
    library = tables.read_library(path)
    scales = point.library_scales(library, path)
    cell = tables.find(library, "cell", cell_name, path)
    found = point.arcs(library, cell, declaration, scales, f"{path}, cell {cell_name}")
    missing = [label for label in labels if label not in found]
    if missing:
        raise SpeedError(f"{path}: {cell_name} has no arc {' and no arc '.join(missing)}")
    return [found[label]["delay"] for label in labels]


def compare(bench, figures, delays, kit_delay):
    """Rows of one corner: figure, source, bench, expected value, difference and limit.

    delays holds the Liberty delay in ps of each of the bench's cell figures."""
    cell, kit_cell, limits = bench["cell"], bench["kit_cell"], bench["limits"]
    rows = [(name, f"Liberty {cell} {label}", figures[name] * 1e12, delays[name], limits["cell"])
            for name, label in bench["figures"].items()]
    slowest = max(delays.values())
    slowest_logged = max(figures[name] for name in bench["figures"])
    rows += [("kit_a_x", f"Liberty {kit_cell} {DATA_ARC}", figures["kit_a_x"] * 1e12, kit_delay,
              limits["kit"]),
             ("ratio", f"Liberty, {bench['slowest']} / kit A", figures["ratio"],
              slowest / kit_delay, limits["ratio"]),
             ("ratio", f"log, {bench['slowest']} / kit A", figures["ratio"],
              slowest_logged / figures["kit_a_x"], LOG_LIMIT)]
    return [{"figure": figure, "source": source, "bench": value, "expected": expected,
             "difference": value / expected - 1, "limit": limit,
             "ok": abs(value / expected - 1) <= limit}
            for figure, source, value, expected, limit in rows]


def shown(row, value):
    return f"{value:.5f}" if row["figure"] == "ratio" else f"{value:.1f} ps"


def report(rows):
    print(f"[speed-check]   {'figure':<11}{'expected from':<50}{'bench':>10}{'expected':>11}"
          f"{'difference':>12}{'limit':>8}  verdict", flush=True)
    for row in rows:
        print(f"[speed-check]   {row['figure']:<11}{row['source']:<50}"
              f"{shown(row, row['bench']):>10}{shown(row, row['expected']):>11}"
              f"{row['difference']:>+12.2%}{row['limit']:>8.1%}  "
              f"{'ok' if row['ok'] else 'FAIL'}", flush=True)


def check(runs, library_folder, kit_lib, names=None):
    """Failures of every named bench at every corner, each a line naming corner and figure."""
    folder = kit_folder(kit_lib)
    failures = []
    for bench_name in names or list(BENCHES):
        if bench_name not in BENCHES:
            raise SpeedError(f"{bench_name} is no speed bench; the benches are "
                             f"{', '.join(BENCHES)}")
        bench = BENCHES[bench_name]
        declaration = Cell.load(bench["cell"]).data
        for corner in kit.corners():
            name = corner["name"]
            where = f"{bench_name} {name}"
            print(f"[speed-check] {where}: {bench['cell']} against {bench['kit_cell']}, process "
                  f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']:g} C", flush=True)

            # Read the bench log and both tables
            kit_path = kit_liberty(folder, corner)
            log = Path(runs) / bench_name / name / "run.log"
            print(f"[speed-check] {where}: reading {bench_log.relative(log)}", flush=True)
            figures = read_log(log, log_figures(bench))
            path = Path(library_folder) / f"{corner['library']}.lib"
            print(f"[speed-check] {where}: reading {bench_log.relative(path)}", flush=True)
            labels = list(bench["figures"].values())
            delays = dict(zip(bench["figures"],
                              arc_delays(path, bench["cell"], declaration, labels)))
            print(f"[speed-check] {where}: reading {bench_log.relative(kit_path)}", flush=True)
            kit_delay, = arc_delays(kit_path, bench["kit_cell"], bench["kit_declaration"],
                                    [DATA_ARC])

            # Compare and report
            rows = compare(bench, figures, delays, kit_delay)
            report(rows)
            failures += [f"{name} {row['figure']} against the {row['source']}: "
                         f"{shown(row, row['bench'])} and {shown(row, row['expected'])} differ "
                         f"by {row['difference']:+.2%}, beyond {row['limit']:.1%} "
                         f"(bench {bench_name})"
                         for row in rows if not row["ok"]]
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    bench_log.add_options(parser, RUNS, "speed", BENCHES)
    parser.add_argument("--lib", default=LIBRARY, help="folder of the library's Liberty files")
    parser.add_argument("--kit-lib", help="folder of the kit's Liberty files")
    args = parser.parse_args(argv)
    try:
        failures = check(args.runs, args.lib, args.kit_lib, args.bench)
    except (SpeedError, tables.LibertyError, DeclarationError, kit.KitError,
            tomllib.TOMLDecodeError) as error:
        return bench_log.cannot_run("speed-check", error)
    return bench_log.verdict("speed-check", failures,
                             f"every figure of the speed bench agrees with the Liberty tables "
                             f"({', '.join(args.bench or BENCHES)})")


if __name__ == "__main__":
    sys.exit(main())
