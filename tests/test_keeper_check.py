"""Tests of the keeper bench check against an operating point."""

import re
import tomllib
from pathlib import Path

import pytest

from char import keeper_check, spice

from probes import schematic_netlists

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "keeper_check"

CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25, "library": "dyn_tt_1p20V_25C"},
    {"name": "ss", "process": "ss", "vdd": 1.08, "temp": 125, "res": "wcs", "cap": "wcs",
     "library": "dyn_ss_1p08V_125C"},
]
VDD = {corner["name"]: corner["vdd"] for corner in CORNERS}

# Keep real logs of the keeper benches, written by signoff on the extracted netlists as
# build/signoff/dyn/spec/BENCH/CORNER/run.log. Store them as .txt files because the project
# ignores *.log.
REAL_LOGS = {bench: {corner: CASES / f"{bench}_{corner}_run_log.txt" for corner in VDD}
             for bench in ("keeper", "dcvs_keeper", "xc_keeper")}

# Take these operating points from keeper_check's own runs on the extracted netlists
OPERATING_POINTS = {
    "keeper": {
        "tt": {"xdut.dyn": 1.199998, "xdut_x": 2.377460e-07},
        "ss": {"xdut.dyn": 1.079985, "xdut_x": 3.071031e-06},
    },
    "dcvs_keeper": {
        "tt": {"xheld.dx": 1.199999, "xheld.dy": 1.199999, "xheld_x": 1.891405e-07,
               "xheld_y": 1.891437e-07, "xdx.dx": 1.199999, "xdx_x": 1.891431e-07,
               "xdy.dy": 1.199999, "xdy_y": 1.891437e-07},
        "ss": {"xheld.dx": 1.079998, "xheld.dy": 1.079989, "xheld_x": 2.681465e-06,
               "xheld_y": 2.681819e-06, "xdx.dx": 1.079990, "xdx_x": 2.681760e-06,
               "xdy.dy": 1.079989, "xdy_y": 2.681819e-06},
    },
    "xc_keeper": {
        "tt": {"xheld.dx": 1.199999, "xheld.dy": 1.199999, "xheld_x": 2.579154e-07,
               "xheld_y": 2.579197e-07, "xdy.dy": 1.2, "xdy_y": 2.579137e-07,
               "xdx.dx": 1.2, "xdx_x": 2.579136e-07},
        "ss": {"xheld.dx": 1.079998, "xheld.dy": 1.079989, "xheld_x": 3.740683e-06,
               "xheld_y": 3.741176e-06, "xdy.dy": 1.079998, "xdy_y": 3.740657e-06,
               "xdx.dx": 1.079998, "xdx_x": 3.740642e-06},
    },
}

# Take the edge dips and kicks of benches/xc_nand2_keeper.sp, run for 30 ns of the phase on
# the schematic of dyn_xc_nand2_1 at tt
XC_SCHEMATIC_TT = {"held_dx_min": 1.199904, "held_dy_min": 1.199908, "held_x_max": 3.369764e-04,
                   "held_y_max": 3.286045e-04, "evaluated_dy_min": 1.196071,
                   "evaluated_y_max": 2.888396e-04, "evaluated_dx_min": 1.194646,
                   "evaluated_x_max": 2.567844e-04}

DECKS = {"keeper": "benches/and4_keeper.sp", "dcvs_keeper": "benches/dcvs_nand2_keeper.sp",
         "xc_keeper": "benches/xc_nand2_keeper.sp"}
DIP = 0.001         # V below the operating point, the size of the edge dips seen
KICK = 0.0004       # V above it, the size of the output kicks seen
LIMIT = keeper_check.LIMIT


@pytest.fixture(autouse=True)
def corners(monkeypatch):
    monkeypatch.setattr(keeper_check.kit, "corners", lambda: [dict(corner) for corner in CORNERS])


def cell_ports(cell):
    with open(ROOT / "cells" / cell / "cell.toml", "rb") as handle:
        return tomllib.load(handle)["ports"]


def write_netlists(folder):
    """Netlists that hold only the subcircuit line of each cell, for a faked ngspice."""
    folder.mkdir(parents=True, exist_ok=True)
    for bench in keeper_check.BENCHES.values():
        cell = bench["cell"]
        (folder / f"{cell}.spice").write_text(f"* {cell}\n.subckt {cell} "
                                              f"{' '.join(cell_ports(cell))}\n.ends\n")
    return folder


def figures_of(bench_name, voltages, vdd, changes=None):
    """Bench figures a dip below or a kick above the operating point, and their shares."""
    bench = keeper_check.BENCHES[bench_name]
    figures = {}
    for name, (instance, measured) in bench["figures"].items():
        level = voltages[keeper_check.vector(bench, instance, measured)]
        figures[name] = level - DIP if measured in bench["nodes"] else level + KICK
    figures.update(changes or {})
    for name, reads in bench["shares"].items():
        worst = min if bench["figures"][reads[0]][1] in bench["nodes"] else max
        figures[name] = worst(figures[read] for read in reads) / vdd
    return figures


def log_text(figures):
    """The measurements as ngspice prints them at the end of a log."""
    lines = ["Circuit: * run at a corner", "", "  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {value:.6e}" + (" at=  1.290000e-09" if "share" not in name else "")
              for name, value in figures.items()]
    return "\n".join(lines + ["", "Total analysis time (seconds) = 31.6"]) + "\n"


def write_logs(folder, bench_name, texts):
    for corner, text in texts.items():
        if text is None:
            continue
        path = folder / "runs" / bench_name / corner / "run.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def synthetic_logs(folder, bench_name, changes=None, points=None):
    """Logs of both corners from the operating points, with changes to tt's figures."""
    points = points or OPERATING_POINTS[bench_name]
    texts = {corner: log_text(figures_of(bench_name, points[corner], VDD[corner],
                                         changes if corner == "tt" else None))
             for corner in VDD}
    write_logs(folder, bench_name, texts)
    return texts


class FakeNgspice:
    """A stand-in for spice.run that prints the given voltages of each bench and corner."""

    def __init__(self, points=None, extra=""):
        self.points = points or OPERATING_POINTS
        self.extra = extra
        self.decks = {}

    def __call__(self, deck, folder, name="deck", **options):
        bench, corner = Path(folder).parts[-2:]
        self.decks[(bench, corner)] = deck
        print(f"fake ngspice: {bench} {corner}")
        lines = ["Circuit: * operating point", "No. of Data Rows : 1"]
        lines += [f"v({vector}) = {value:.6e}" for vector, value in
                  self.points[bench][corner].items()]
        return "\n".join(lines) + "\n" + self.extra


def arguments_of(folder, benches, netlists=None):
    arguments = ["--runs", folder / "runs", "--netlists", netlists or folder / "netlists",
                 "--work", folder / "work"]
    for bench in benches:
        arguments += ["--bench", bench]
    return [str(argument) for argument in arguments]


def run(arguments, capsys):
    print("running keeper_check " + " ".join(arguments))
    code = keeper_check.main(arguments)
    out, err = capsys.readouterr()
    print(out + err)
    return code, out, err


def faked(tmp_path, monkeypatch, bench_name, changes=None, points=None):
    """A case of one bench at both corners with a faked ngspice, ready to run."""
    fake = FakeNgspice(points and {bench_name: points})
    monkeypatch.setattr(keeper_check.spice, "run", fake)
    write_netlists(tmp_path / "netlists")
    synthetic_logs(tmp_path, bench_name, changes, points)
    return arguments_of(tmp_path, [bench_name]), fake


# Check the table against the benches

def bench_deck(bench_name):
    """Instances, measured places and shares as the bench's deck writes them."""
    text = (ROOT / DECKS[bench_name]).read_text().lower()
    cell = keeper_check.BENCHES[bench_name]["cell"]
    ports = cell_ports(cell)
    states, nets = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and fields[-1] == cell:
            levels = dict(zip(ports, fields[1:-1]))
            assert levels["CLK"] == "clk" and levels["VDD"] == "vdd" and levels["VSS"] == "0"
            states[fields[0]] = {port: {"high": 1, "low": 0}[net] for port, net in levels.items()
                                 if net in ("high", "low")}
            nets.update({net: (fields[0], port) for port, net in levels.items()
                         if port in ("X", "Y")})
    figures, shares = {}, {}
    for name, kind, place in re.findall(r"\.meas tran (\w+) (min|max) v\(([\w.]+)\)", text):
        instance, _, node = place.partition(".")
        figures[name] = (instance, node) if node else nets[place]
    for name, expression in re.findall(r"\.meas tran (\w+) param='(.*)'", text):
        shares[name] = [word for word in re.findall(r"[a-z_]+", expression)
                        if word not in ("min", "max", "vdd")]
    return states, figures, shares


@pytest.mark.parametrize("bench_name", list(DECKS))
def test_the_table_follows_each_bench_deck(bench_name):
    bench = keeper_check.BENCHES[bench_name]
    states, figures, shares = bench_deck(bench_name)
    print(f"{bench_name}: {states}, {figures}, {shares}")
    assert states == bench["states"]
    assert figures == bench["figures"]
    assert shares == bench["shares"]


def test_the_deck_holds_each_node_on_its_held_side(tmp_path, monkeypatch, capsys):
    arguments, fake = faked(tmp_path, monkeypatch, "dcvs_keeper")
    code, _, _ = run(arguments, capsys)
    assert code == 0
    deck = fake.decks[("dcvs_keeper", "ss")]
    assert "xdy xdy_x xdy_y high low high low high vdd 0 dyn_dcvs_nand2_1" in deck
    assert "xdx xdx_x xdx_y low high high low high vdd 0 dyn_dcvs_nand2_1" in deck
    assert (".nodeset v(xheld.dx)=1.08 v(xheld_x)=0 v(xheld.dy)=1.08 v(xheld_y)=0 "
            "v(xdx.dx)=1.08 v(xdx_x)=0 v(xdy.dy)=1.08 v(xdy_y)=0") in deck
    assert ".temp 125" in deck and "\nop\n" in deck


# Compare the real logs with operating points

def test_the_real_and4_log_agrees_with_an_operating_point_of_the_schematic(tmp_path, capsys,
                                                                            monkeypatch):
    # Take the schematic, because unit tests run before any layout is extracted
    netlists = schematic_netlists(tmp_path, "dyn_and4_1")
    monkeypatch.setattr(keeper_check.kit, "corners", lambda: [dict(CORNERS[0])])
    write_logs(tmp_path, "keeper", {"tt": REAL_LOGS["keeper"]["tt"].read_text()})
    code, out, err = run(arguments_of(tmp_path, ["keeper"], netlists), capsys)
    assert code == 0 and err == ""
    assert re.search(r"node_min +xdut\.dyn +1\.19991 V +1\.20000 V", out)
    assert re.search(r"output_max +xdut\.X +0\.00034 V +0\.00000 V", out)
    assert ".nodeset v(xdut.dyn)=1.2 v(xdut_x)=0" in (tmp_path / "work" / "keeper" / "tt" /
                                                       "op.sp").read_text()


def test_the_xc_states_settle_on_the_schematic(tmp_path, capsys, monkeypatch):
    netlists = schematic_netlists(tmp_path, "dyn_xc_nand2_1")
    monkeypatch.setattr(keeper_check.kit, "corners", lambda: [dict(CORNERS[0])])
    figures = figures_of("xc_keeper", OPERATING_POINTS["xc_keeper"]["tt"], 1.2, XC_SCHEMATIC_TT)
    write_logs(tmp_path, "xc_keeper", {"tt": log_text(figures)})
    code, out, err = run(arguments_of(tmp_path, ["xc_keeper"], netlists), capsys)
    assert code == 0 and err == ""
    assert re.search(r"evaluated_dx_min +xdx\.dx +1\.19465 V +1\.20000 V +-0\.45%", out)


@pytest.mark.parametrize("bench_name, expected", [
    ("keeper", [r"node_min +xdut\.dyn +1\.07985 V +1\.07998 V"]),
    ("dcvs_keeper", [r"dy_min +xdy\.dy +1\.19896 V +1\.20000 V +-0\.09%",
                     r"dy_share +min of xheld\.dy, xdy\.dy / VDD +0\.99836 +0\.99999 +-0\.16%"]),
    ("xc_keeper", [r"evaluated_dy_min +xdy\.dy +1\.17423 V +1\.20000 V +-2\.15%",
                   r"evaluated_dy_min +xdy\.dy +1\.05475 V +1\.08000 V +-2\.34%"]),
])
def test_the_real_logs_agree_with_their_operating_points(tmp_path, capsys, monkeypatch,
                                                         bench_name, expected):
    monkeypatch.setattr(keeper_check.spice, "run", FakeNgspice())
    write_netlists(tmp_path / "netlists")
    write_logs(tmp_path, bench_name, {corner: path.read_text() for corner, path in
                                      REAL_LOGS[bench_name].items()})
    code, out, err = run(arguments_of(tmp_path, [bench_name]), capsys)
    assert code == 0 and err == ""
    for pattern in expected:
        assert re.search(pattern, out)
    assert f"agrees with the operating point ({bench_name})" in out


# Move a figure just inside and just past the limit, on each side of the operating point

@pytest.mark.parametrize("figure, offset, expected", [
    ("node_min", -(LIMIT - 0.0001), 0), ("node_min", -(LIMIT + 0.0001), 1),
    ("node_min", LIMIT - 0.0001, 0), ("node_min", LIMIT + 0.0001, 1),
    ("output_max", LIMIT - 0.0001, 0), ("output_max", LIMIT + 0.0001, 1),
    ("node_share", -(LIMIT - 0.0001), 0), ("node_share", -(LIMIT + 0.0001), 1),
    ("output_share", LIMIT - 0.0001, 0), ("output_share", LIMIT + 0.0001, 1),
])
def test_each_figure_holds_up_to_the_limit(tmp_path, capsys, monkeypatch, figure, offset,
                                           expected):
    arguments, _ = faked(tmp_path, monkeypatch, "keeper")
    point = OPERATING_POINTS["keeper"]["tt"]
    path = tmp_path / "runs" / "keeper" / "tt" / "run.log"
    figures = {"node_min": point["xdut.dyn"] - DIP, "output_max": point["xdut_x"] + KICK}
    figures["node_share"] = figures["node_min"] / 1.2
    figures["output_share"] = figures["output_max"] / 1.2
    if figure.endswith("share"):
        base = point["xdut.dyn"] if figure == "node_share" else point["xdut_x"]
        figures[figure] = base / 1.2 + offset
    else:
        base = point["xdut.dyn"] if figure == "node_min" else point["xdut_x"]
        figures[figure] = base + offset * 1.2
    path.write_text(log_text(figures))
    code, out, err = run(arguments, capsys)
    assert code == expected
    if expected:
        assert len(err.splitlines()) == 1
        assert err.startswith(f"[keeper-check] FAILED tt {figure} of xdut.")
        assert err.rstrip().endswith("(bench keeper)") and "FAIL" in out


def test_a_failure_at_the_second_corner_is_reported(tmp_path, capsys, monkeypatch):
    arguments, _ = faked(tmp_path, monkeypatch, "keeper")
    synthetic = figures_of("keeper", OPERATING_POINTS["keeper"]["ss"], 1.08,
                           {"output_max": 0.06})
    (tmp_path / "runs" / "keeper" / "ss" / "run.log").write_text(log_text(synthetic))
    code, _, err = run(arguments, capsys)
    assert code == 1
    assert [line.split(" of ")[0] for line in err.splitlines()] == [
        "[keeper-check] FAILED ss output_max", "[keeper-check] FAILED ss output_share"]


# Refuse figures that measure the wrong place

def test_a_node_figure_swapped_with_an_output_figure_fails(tmp_path, capsys, monkeypatch):
    point = OPERATING_POINTS["keeper"]["tt"]
    swapped = {"node_min": point["xdut_x"] + KICK, "output_max": point["xdut.dyn"] - DIP}
    arguments, _ = faked(tmp_path, monkeypatch, "keeper", swapped)
    code, _, err = run(arguments, capsys)
    assert code == 1
    for figure in ("node_min", "output_max", "node_share", "output_share"):
        assert f"FAILED tt {figure} of xdut." in err


def test_a_node_at_vss_fails(tmp_path, capsys, monkeypatch):
    arguments, _ = faked(tmp_path, monkeypatch, "keeper", {"node_min": 0.0})
    code, _, err = run(arguments, capsys)
    assert code == 1 and "FAILED tt node_min of xdut.dyn: bench 0.00000 V" in err


# Measure the other rail in a state where X and Y differ: the evaluated node sits near 0 and
# its output near VDD
@pytest.mark.parametrize("bench_name, changes, share", [
    ("dcvs_keeper", {"dy_min": 0.0002}, "dy_share"),
    ("dcvs_keeper", {"y_max": 1.1998}, "y_share"),
    ("xc_keeper", {"evaluated_dy_min": 0.0002}, "dy_evaluated_share"),
    ("xc_keeper", {"evaluated_y_max": 1.1998}, "y_evaluated_share"),
    ("xc_keeper", {"evaluated_dx_min": 0.0002}, "dx_evaluated_share"),
    ("xc_keeper", {"evaluated_x_max": 1.1998}, "x_evaluated_share"),
])
def test_the_wrong_rail_in_an_evaluated_state_fails(tmp_path, capsys, monkeypatch, bench_name,
                                                    changes, share):
    arguments, _ = faked(tmp_path, monkeypatch, bench_name, changes)
    code, _, err = run(arguments, capsys)
    figure = next(iter(changes))
    assert code == 1 and len(err.splitlines()) == 2
    assert f"FAILED tt {figure} of " in err and f"FAILED tt {share} of " in err


# Take the lowest node and the highest output of two states, either one being the worst
@pytest.mark.parametrize("held_level, evaluated_level", [(1.2, 1.1), (1.1, 1.2)])
def test_a_node_share_takes_the_lower_state(tmp_path, capsys, monkeypatch, held_level,
                                            evaluated_level):
    points = {corner: dict(values) for corner, values in
              OPERATING_POINTS["dcvs_keeper"].items()}
    points["tt"].update({"xheld.dx": held_level, "xdx.dx": evaluated_level})
    arguments, _ = faked(tmp_path, monkeypatch, "dcvs_keeper", points=points)
    code, out, _ = run(arguments, capsys)
    assert code == 0
    assert re.search(r"dx_share +min of xheld\.dx, xdx\.dx / VDD +0\.91583 +0\.91667", out)

    # Print the share of the higher state, which must fail
    path = tmp_path / "runs" / "dcvs_keeper" / "tt" / "run.log"
    path.write_text(re.sub(r"dx_share +=  \S+", "dx_share            =  9.99166e-01",
                           path.read_text()))
    code, _, err = run(arguments, capsys)
    assert code == 1 and len(err.splitlines()) == 1 and "FAILED tt dx_share of min of" in err


@pytest.mark.parametrize("held_level, evaluated_level", [(0.0, 0.1), (0.1, 0.0)])
def test_an_output_share_takes_the_higher_state(tmp_path, capsys, monkeypatch, held_level,
                                                evaluated_level):
    points = {corner: dict(values) for corner, values in
              OPERATING_POINTS["dcvs_keeper"].items()}
    points["tt"].update({"xheld_x": held_level, "xdx_x": evaluated_level})
    arguments, _ = faked(tmp_path, monkeypatch, "dcvs_keeper", points=points)
    code, out, _ = run(arguments, capsys)
    assert code == 0
    assert re.search(r"x_share +max of xheld\.X, xdx\.X / VDD +0\.08367 +0\.08333", out)

    # Print the share of the lower state, which must fail
    path = tmp_path / "runs" / "dcvs_keeper" / "tt" / "run.log"
    path.write_text(re.sub(r"\nx_share +=  \S+", "\nx_share             =  3.33333e-04",
                           path.read_text()))
    code, _, err = run(arguments, capsys)
    assert code == 1 and len(err.splitlines()) == 1 and "FAILED tt x_share of max of" in err


# Refuse an operating point that did not settle on the held side

@pytest.mark.parametrize("bench_name, changes, message", [
    ("keeper", {"xdut.dyn": 0.01, "xdut_x": 1.2}, "xdut.dyn at 0.01 V and xdut.X at 1.2 V"),
    ("keeper", {"xdut.dyn": 0.59}, "xdut.dyn at 0.59 V"),
    ("keeper", {"xdut_x": 0.61}, "xdut.X at 0.61 V"),
    ("dcvs_keeper", {"xdy.dy": 0.02}, "xdy.dy at 0.02 V"),
    ("xc_keeper", {"xheld.dy": 0.0, "xheld_y": 1.2}, "xheld.dy at 0 V and xheld.Y at 1.2 V"),
])
def test_an_operating_point_on_the_wrong_side_stops_the_check(tmp_path, capsys, monkeypatch,
                                                              bench_name, changes, message):
    points = {corner: dict(values) for corner, values in OPERATING_POINTS[bench_name].items()}
    points["tt"].update(changes)
    arguments, _ = faked(tmp_path, monkeypatch, bench_name)
    monkeypatch.setattr(keeper_check.spice, "run", FakeNgspice({bench_name: points}))
    code, _, err = run(arguments, capsys)
    assert code == 2 and len(err.splitlines()) == 1
    assert f"{bench_name} tt: the operating point settled with" in err
    assert message in err and "not on the held side" in err


def test_a_node_just_above_half_vdd_counts_as_held(tmp_path, capsys, monkeypatch):
    points = {corner: dict(values) for corner, values in OPERATING_POINTS["keeper"].items()}
    points["tt"].update({"xdut.dyn": 0.61, "xdut_x": 0.59})
    arguments, _ = faked(tmp_path, monkeypatch, "keeper", points=points)
    code, _, err = run(arguments, capsys)
    assert code == 0 and err == ""


# Refuse a missing or broken input

def without(name):
    return lambda text: "".join(line + "\n" for line in text.splitlines()
                                if not line.startswith(name + " "))


def replaced(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new)
    return edit


LOG_EDITS = [
    (lambda text: None, "keeper/tt/run.log: the bench log is missing"),
    (without("node_min"), "the log has no node_min"),
    (without("output_share"), "the log has no output_share"),
    (lambda text: text + "node_min            =  1.199910e+00\n", "node_min is given twice"),
    (replaced("output_max          =  ", "output_max          =  garbage"),
     "output_max is no number ('garbage"),
    (lambda text: re.sub(r"node_share +=  \S+", "node_share = nan", text),
     "node_share is nan, not a finite number"),
    (lambda text: re.sub(r"node_min +=  \S+", "node_min = failed", text),
     "node_min is no number ('failed')"),
]


@pytest.mark.parametrize("edit, message", LOG_EDITS)
def test_a_missing_or_broken_log_stops_the_check(tmp_path, capsys, monkeypatch, edit, message):
    arguments, fake = faked(tmp_path, monkeypatch, "keeper")
    path = tmp_path / "runs" / "keeper" / "tt" / "run.log"
    text = edit(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    code, _, err = run(arguments, capsys)
    assert code == 2
    assert len(err.splitlines()) == 1 and err.startswith("[keeper-check] cannot run:")
    assert message in err
    assert fake.decks == {}


def test_a_real_log_given_twice_stops_the_check(tmp_path, capsys, monkeypatch):
    arguments, _ = faked(tmp_path, monkeypatch, "dcvs_keeper")
    text = REAL_LOGS["dcvs_keeper"]["tt"].read_text()
    (tmp_path / "runs" / "dcvs_keeper" / "tt" / "run.log").write_text(text + text)
    code, _, err = run(arguments, capsys)
    assert code == 2 and "held_dx_min is given twice" in err


def broken_netlist(kind):
    def edit(folder):
        path = folder / "dyn_and4_1.spice"
        if kind == "missing":
            path.unlink()
        elif kind == "other cell":
            path.write_text(path.read_text().replace("dyn_and4_1", "dyn_and2_1"))
        elif kind == "extra port":
            path.write_text(path.read_text().replace(" VSS", " VSS EN"))
        elif kind == "continued":
            path.write_text(path.read_text().replace(" CLK", "\n+ CLK"))
    return edit


@pytest.mark.parametrize("kind, message", [
    ("missing", "dyn_and4_1.spice: the netlist of dyn_and4_1 is missing"),
    ("other cell", "dyn_and4_1.spice: no subcircuit dyn_and4_1"),
    ("extra port", "dyn_and4_1 has the port EN, which the state of xdut does not name"),
])
def test_a_missing_or_broken_netlist_stops_the_check(tmp_path, capsys, monkeypatch, kind,
                                                     message):
    arguments, _ = faked(tmp_path, monkeypatch, "keeper")
    broken_netlist(kind)(tmp_path / "netlists")
    code, _, err = run(arguments, capsys)
    assert code == 2 and len(err.splitlines()) == 1 and message in err


def test_a_port_list_continued_on_the_next_line_is_read(tmp_path, capsys, monkeypatch):
    arguments, fake = faked(tmp_path, monkeypatch, "keeper")
    broken_netlist("continued")(tmp_path / "netlists")
    code, _, _ = run(arguments, capsys)
    assert code == 0
    assert "xdut xdut_x low high high high high vdd 0 dyn_and4_1" in fake.decks[("keeper", "tt")]


def failing_ngspice(deck, folder, name="deck", **options):
    raise spice.SimulationError(f"{folder}/{name}.sp: ngspice reported 'Error: no convergence'")


@pytest.mark.parametrize("kind, message", [
    ("error", "ngspice reported 'Error: no convergence'"),
    ("missing", "ngspice printed no v(xdut_x)"),
    ("twice", "ngspice printed v(xdut.dyn) twice"),
    ("garbled", "ngspice printed v(xdut.dyn) as '1.2e+0x'"),
    ("not finite", "ngspice printed v(xdut.dyn) as nan"),
])
def test_a_failed_operating_point_stops_the_check(tmp_path, capsys, monkeypatch, kind, message):
    arguments, _ = faked(tmp_path, monkeypatch, "keeper")
    points = {corner: dict(values) for corner, values in OPERATING_POINTS["keeper"].items()}
    extra = ""
    if kind == "error":
        monkeypatch.setattr(keeper_check.spice, "run", failing_ngspice)
    else:
        if kind == "missing":
            del points["tt"]["xdut_x"]
        elif kind == "twice":
            extra = "v(xdut.dyn) = 1.2\n"
        elif kind == "garbled":
            del points["tt"]["xdut.dyn"]
            extra = "v(xdut.dyn) = 1.2e+0x\n"
        elif kind == "not finite":
            points["tt"]["xdut.dyn"] = float("nan")
        monkeypatch.setattr(keeper_check.spice, "run", FakeNgspice({"keeper": points}, extra))
    code, _, err = run(arguments, capsys)
    assert code == 2 and len(err.splitlines()) == 1
    assert err.startswith("[keeper-check] cannot run:") and message in err


# Run every bench by default and refuse an unknown one

def test_every_bench_is_checked_by_default(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(keeper_check.spice, "run", FakeNgspice())
    write_netlists(tmp_path / "netlists")
    for bench_name in keeper_check.BENCHES:
        synthetic_logs(tmp_path, bench_name)
    arguments = arguments_of(tmp_path, [])
    code, out, err = run(arguments, capsys)
    assert code == 0 and err == ""
    for bench_name in ("keeper", "dcvs_keeper", "xc_keeper"):
        for corner in VDD:
            assert f"[keeper-check] {bench_name} {corner}: reading" in out
    assert "agrees with the operating point (keeper, dcvs_keeper, xc_keeper)" in out

    # Refuse a run without the netlist of the XC cell
    (tmp_path / "netlists" / "dyn_xc_nand2_1.spice").unlink()
    code, _, err = run(arguments, capsys)
    assert code == 2 and "the netlist of dyn_xc_nand2_1 is missing" in err


def test_an_unknown_bench_stops_the_check(tmp_path, capsys, monkeypatch):
    arguments, _ = faked(tmp_path, monkeypatch, "keeper")
    code, _, err = run(arguments + ["--bench", "and4_keeper"], capsys)
    assert code == 2 and len(err.splitlines()) == 1
    assert "and4_keeper is no keeper bench; the benches are keeper, dcvs_keeper, xc_keeper" in err
