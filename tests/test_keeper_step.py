"""Keeper faults with the keeper benches' largest step."""

import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from char import bench_log, kit, spice

from probes import ROOT, schematic_netlists, spice_number

CONFIGURATION = ROOT / "signoff" / "dyn.toml"
LARGEST_STEP = 20e-9


class BenchError(RuntimeError):
    pass


def configuration():
    with CONFIGURATION.open("rb") as handle:
        return tomllib.load(handle)


def keeper_benches(data):
    """Keeper benches by name, each with its deck and the spec rows of its figures."""
    benches = {bench["name"]: {"deck": ROOT / bench["deck"], "rows": {}}
               for bench in data["bench"] if bench.get("deck", "").endswith("_keeper.sp")}
    for row in data["spec"]:
        bench, figure = row["figure"].split(".")
        if bench in benches:
            benches[bench]["rows"][row["name"]] = dict(row, figure=figure)
    return benches


def keeper_faults(data, benches):
    """Faults aimed at a keeper row, with the bench and row that must catch each."""
    found = []
    for fault in data["fault"]:
        row = fault.get("fails", "").removeprefix("spec:")
        for name, bench in benches.items():
            if row in bench["rows"]:
                found.append((fault["name"], ROOT / fault["patch"], name, row))
    return found


def bench_cell(deck):
    """The one cell that a keeper bench instantiates."""
    cells = set(re.findall(r"^x\S+ .* (dyn_\w+)$", deck.read_text(), re.MULTILINE))
    if len(cells) != 1:
        raise BenchError(f"{deck}: instantiates {sorted(cells) or 'no cell'}, not one cell")
    return cells.pop()


def transient_step(deck):
    """The largest step of a bench's .tran line, in seconds."""
    lines = [line.split() for line in deck.read_text().splitlines()
             if line.lower().startswith(".tran")]
    if len(lines) != 1 or len(lines[0]) != 5:
        raise BenchError(f"{deck}: needs one .tran line with a start time and a largest step")
    try:
        return spice_number(lines[0][4])
    except ValueError as error:
        raise BenchError(f"{deck}: the largest step {lines[0][4]!r} is no plain number") \
            from error


def patched_root(folder, patch):
    """A copy of the cells that a fault's patch changes, with the patch applied."""
    root = folder / "patched"
    touched = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.MULTILINE)
    for name in touched:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    subprocess.run(["patch", "-p1", "-s", "-d", str(root), "-i", str(patch)], check=True)
    return root


def run_bench(deck, cell, netlists, corner, folder):
    """The figures that a keeper bench prints on a netlist at a corner."""
    body = [line for line in deck.read_text().splitlines()[1:] if line.strip() != ".end"]
    text = (spice.header(f"{deck.name} at {corner['name']}", corner,
                         Path(netlists) / f"{cell}.spice") + "\n".join(body) + "\n.end\n")
    spice.run(text.replace("{vdd}", f"{corner['vdd']}"), folder, "bench")
    names = re.findall(r"^\.meas tran (\w+)", deck.read_text(), re.MULTILINE)
    return bench_log.read_figures(Path(folder) / "bench.log", names, BenchError)


def fails(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def test_every_keeper_bench_has_the_largest_step():
    benches = keeper_benches(configuration())
    print(f"keeper benches: {', '.join(benches)}")
    assert len(benches) == 3
    for name, bench in benches.items():
        assert transient_step(bench["deck"]) == pytest.approx(LARGEST_STEP), name


@pytest.mark.parametrize("text, words", [
    ("* t\n.tran 1n 100u\n.end\n", "start time and a largest step"),
    ("* t\n.tran 1n 100u 0 20n\n.tran 1n 100u 0 20n\n.end\n", "one .tran line"),
    ("* t\n.tran 1n 100u 0 {step}\n.end\n", "no plain number"),
])
def test_a_bench_without_one_plain_largest_step_is_refused(tmp_path, text, words):
    deck = tmp_path / "bench.sp"
    deck.write_text(text)
    with pytest.raises(BenchError, match=words):
        transient_step(deck)


def test_every_keeper_fault_fails_its_row_on_the_schematic_with_the_step(tmp_path):
    data = configuration()
    benches = keeper_benches(data)
    faults = keeper_faults(data, benches)
    print(f"keeper faults: {', '.join(name for name, *_ in faults)}")
    assert len(faults) == 4
    corner = next(corner for corner in kit.corners() if corner["name"] == "ss")

    # Run each sound cell and each fault at ss, the corner where the keepers are weakest
    runs = []
    for name, bench in benches.items():
        cell = bench_cell(bench["deck"])
        runs.append((name, None, bench, schematic_netlists(tmp_path / name, cell), cell))
    for fault, patch, name, row in faults:
        cell = bench_cell(benches[name]["deck"])
        root = patched_root(tmp_path / fault, patch)
        runs.append((fault, row, benches[name],
                     schematic_netlists(tmp_path / fault, cell, root), cell))
    with ThreadPoolExecutor(max_workers=spice.cores()) as pool:
        figures = list(pool.map(lambda run: run_bench(run[2]["deck"], run[4], run[3], corner,
                                                      tmp_path / run[0] / "run"), runs))

    # Check that every sound cell holds and every fault fails the row named for it
    for (label, row, bench, _, _), found in zip(runs, figures):
        verdicts = {name: fails(spec, found[spec["figure"]])
                    for name, spec in bench["rows"].items()}
        print(f"{label}: " + ", ".join(f"{name} {found[spec['figure']]:.5g}"
                                       f"{' fails' if verdicts[name] else ''}"
                                       for name, spec in bench["rows"].items()))
        if row is None:
            assert not any(verdicts.values()), label
        else:
            assert verdicts[row], label
