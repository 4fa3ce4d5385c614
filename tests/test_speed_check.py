"""Tests of the speed bench check against the Liberty tables."""

import shutil
from pathlib import Path

import pytest

from char import speed_check

# Keep real logs of the speed bench, written by `signoff sim signoff/dyn.toml speed` on the
# extracted netlists as build/signoff/dyn/spec/speed/NAME/run.log. Store them as .txt files
# because the project ignores *.log.
CASES = Path(__file__).resolve().parent / "cases" / "speed_check"
REAL_LOGS = {"tt": CASES / "tt_run_log.txt", "ss": CASES / "ss_run_log.txt"}

CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25, "library": "dyn_tt_1p20V_25C"},
    {"name": "ss", "process": "ss", "vdd": 1.08, "temp": 125, "library": "dyn_ss_1p08V_125C"},
]
KIT_FILES = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}

# Take these delays in ps at 174 ps and 39 fF from lib/*.lib and the kit's Liberty files
REAL = {
    "tt": {"clock": 180.83, "clock_fall": 374.94, "data": 171.09,
           "kit": 298.685, "kit_fall": 217.401},
    "ss": {"clock": 276.48, "clock_fall": 566.8, "data": 246.07,
           "kit": 446.834, "kit_fall": 323.68},
}

# Keep the logs of benches/dcvs_nand2_speed.sp from a signoff run on the extracted netlists.
# Take the delays of dyn_dcvs_nand2_1 from the Liberty characterised on the same netlist,
# and those of sg13g2_and2_1 from the kit's Liberty files.
DCVS_LOGS = {"tt": CASES / "dcvs_tt_run_log.txt", "ss": CASES / "dcvs_ss_run_log.txt"}
REAL_DCVS = {
    "tt": {"clock": 147.75, "clock_fall": 380.43, "data": 161.13,
           "kit": 234.048, "kit_fall": 205.039},
    "ss": {"clock": 225.06, "clock_fall": 576.41, "data": 228.79,
           "kit": 345.857, "kit_fall": 306.016},
}

# Make up delays of dyn_xc_nand2_1 for the planted errors,
# each Y arc apart from the X arcs by more than the cell limit, and take those of
# sg13g2_and2_1 from the kit's Liberty files
SYNTHETIC_XC = {
    "tt": {"clock": 150.0, "clock_fall": 380.0, "clock_y": 160.0, "clock_y_fall": 390.0,
           "data": 155.0, "data_y": 170.0, "kit": 234.048, "kit_fall": 205.039},
    "ss": {"clock": 230.0, "clock_fall": 575.0, "clock_y": 245.0, "clock_y_fall": 590.0,
           "data": 235.0, "data_y": 260.0, "kit": 345.857, "kit_fall": 306.016},
}
# Keep the logs of benches/xc_nand2_speed.sp from a signoff run on the extracted netlists,
# with the delays of dyn_xc_nand2_1 from the Liberty characterised on the same netlist
XC_LOGS = {"tt": CASES / "xc_tt_run_log.txt", "ss": CASES / "xc_ss_run_log.txt"}
REAL_XC = {
    "tt": {"clock": 144.32, "clock_fall": 484.62, "clock_y": 137.02, "clock_y_fall": 486.08,
           "data": 159.06, "data_y": 162.3, "kit": 234.048, "kit_fall": 205.039},
    "ss": {"clock": 220.02, "clock_fall": 755.39, "clock_y": 207.52, "clock_y_fall": 757.98,
           "data": 222.38, "data_y": 222.52, "kit": 345.857, "kit_fall": 306.016},
}
BENCHES = {"speed": {"cell": "dyn_and4_1", "kit_cell": "sg13g2_and4_1", "real": REAL},
           "dcvs_speed": {"cell": "dyn_dcvs_nand2_1", "kit_cell": "sg13g2_and2_1",
                          "real": REAL_DCVS},
           "xc_speed": {"cell": "dyn_xc_nand2_1", "kit_cell": "sg13g2_and2_1",
                        "real": SYNTHETIC_XC}}
DYN_FIGURES = {"dyn_clk_x": "clock", "dyn_clk_y": "clock_y", "dyn_a_x": "data",
               "dyn_an_y": "data_y"}

SLEWS = [0.0966, 0.174, 0.3294]     # ns, the kit's slew axis around 174 ps
LOADS = [0.0234, 0.039, 0.0648]     # pF, the kit's load axis around 39 fF
FILLER = 9.0                        # every value off the point, so a wrong index shows as 9000 ps
TRIGGER = 2.145e-9


@pytest.fixture(autouse=True)
def corners(monkeypatch):
    monkeypatch.setattr(speed_check.kit, "corners", lambda: [dict(corner) for corner in CORNERS])


def numbers(values):
    return ", ".join(f"{value:.8g}" for value in values)


def table(kind, value):
    """A 3 x 3 table in ns that holds value at 174 ps and 39 fF only."""
    rows = [[value / 1000 if (row, column) == (1, 1) else FILLER for column in range(3)]
            for row in range(3)]
    return [f"{kind} (delay_3x3) {{", f'index_1 ("{numbers(SLEWS)}");',
            f'index_2 ("{numbers(LOADS)}");',
            "values (" + ", ".join(f'"{numbers(row)}"' for row in rows) + ");", "}"]


def liberty_text(library, cells):
    """A Liberty file of cells, each given as (cell, outputs) with outputs a list of
    (output, arcs) and arcs a list of (related pin, delays by edge)."""
    lines = [f"library ({library}) {{", 'time_unit : "1ns";', 'leakage_power_unit : "1pW";',
             "capacitive_load_unit (1,pf);", "lu_table_template (delay_3x3) {",
             "variable_1 : input_net_transition;", "variable_2 : total_output_net_capacitance;",
             f'index_1 ("{numbers(SLEWS)}");', f'index_2 ("{numbers(LOADS)}");', "}"]
    for cell, outputs in cells:
        lines.append(f"cell ({cell}) {{")
        for output, arcs in outputs:
            lines += [f"pin ({output}) {{", "direction : output;"]
            for pin, delays in arcs:
                lines += ["timing () {", f'related_pin : "{pin}";',
                          "timing_sense : positive_unate;", "timing_type : combinational;"]
                for edge, delay in delays.items():
                    lines += table(f"cell_{edge}", delay) + table(f"{edge}_transition", 100.0)
                lines.append("}")
            lines.append("}")
        lines.append("}")
    return "\n".join(lines + ["}"]) + "\n"


def dyn_outputs(name, figures):
    """Pin X of a bench's cell, a pin Y with delays half as long again for the DCVS cell, and
    a pin Y with its own delays for the XC cell."""
    outputs = [("X", [("CLK", {"rise": figures["clock"], "fall": figures["clock_fall"]}),
                      ("A", {"rise": figures["data"]})])]
    if name == "dcvs_speed":
        outputs.append(("Y", [("CLK", {"rise": figures["clock"] * 1.5,
                                       "fall": figures["clock_fall"] * 1.5}),
                              ("A_N", {"rise": figures["data"] * 1.5})]))
    if name == "xc_speed":
        outputs.append(("Y", [("CLK", {"rise": figures["clock_y"],
                                       "fall": figures["clock_y_fall"]}),
                              ("A_N", {"rise": figures["data_y"]})]))
    return outputs


def dyn_text(corner, figures_by_bench):
    return liberty_text(corner["library"], [(BENCHES[name]["cell"], dyn_outputs(name, figures))
                                            for name, figures in figures_by_bench.items()])


def kit_text(corner, figures_by_bench):
    """The kit's Liberty file with each bench's gate once, as the first bench that uses it
    gives it."""
    cells = {}
    for name, figures in figures_by_bench.items():
        cells.setdefault(BENCHES[name]["kit_cell"],
                         [("X", [("A", {"rise": figures["kit"], "fall": figures["kit_fall"]})])])
    return liberty_text(KIT_FILES[corner["name"]][:-4], list(cells.items()))


def bench_figures(figures, clock=1.0, data=1.0, kit=1.0, ratio=1.0, clock_y=1.0, data_y=1.0):
    """Bench figures in s, each delay the table's times a factor, and the ratio they give.
    The Y figures are there when the tables have Y delays of their own."""
    factors = {"clock": clock, "clock_y": clock_y, "data": data, "data_y": data_y}
    found = {name: figures[key] * factors[key] * 1e-12 for name, key in DYN_FIGURES.items()
             if key in figures}
    found["kit_a_x"] = figures["kit"] * kit * 1e-12
    found["ratio"] = max(value for name, value in found.items()
                         if name.startswith("dyn_")) / found["kit_a_x"] * ratio
    return found


def log_text(bench):
    """The measurements as ngspice prints them at the end of a log."""
    lines = ["Circuit: * speed bench", "", "  Measurements for Transient Analysis", ""]
    for name in [name for name in DYN_FIGURES if name in bench] + ["kit_a_x"]:
        lines.append(f"{name:<20}=  {bench[name]:.6e} targ=  {TRIGGER + bench[name]:.6e} "
                     f"trig=  {TRIGGER:.6e}")
    lines += [f"{'ratio':<20}=  {bench['ratio']:.5e}", "", "Total analysis time (seconds) = 3.9"]
    return "\n".join(lines) + "\n"


def write_case(folder, liberty=None, bench=None, edits=None, names=("speed",)):
    """Logs and Liberty files of the named benches at both corners, with edits by kind applied
    to tt's files.

    liberty and bench replace the tables and the bench figures of the first bench. An edit
    takes the text and gives the new text, or None to leave the file out."""
    bench = bench or {}
    edits = edits or {}
    first = names[0]
    for corner in CORNERS:
        name = corner["name"]
        figures = {other: BENCHES[other]["real"][name] for other in names}
        if liberty:
            figures[first] = liberty[name]
        texts = {"lib": (folder / "lib" / f"{corner['library']}.lib", dyn_text(corner, figures)),
                 "kit": (folder / "kit" / KIT_FILES[name], kit_text(corner, figures))}
        for other in names:
            found = bench.get(name) if other == first else None
            texts[other] = (folder / "runs" / other / name / "run.log",
                            log_text(found or bench_figures(figures[other])))
        for kind, (path, text) in texts.items():
            key = "log" if kind == first else kind
            if name == "tt" and key in edits:
                text = edits[key](text)
            if text is None:
                continue
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    print(f"wrote the logs of {', '.join(names)} and the Liberty files under {folder}")
    arguments = ["--runs", folder / "runs", "--lib", folder / "lib", "--kit-lib", folder / "kit"]
    for other in names:
        arguments += ["--bench", other]
    return arguments


def run(arguments, capsys):
    print("running speed_check")
    code = speed_check.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    print(out + err)
    return code, out, err


@pytest.mark.parametrize("bench, logs, clock, kit", [
    ("speed", REAL_LOGS, "180.7 ps   180.8 ps", "431.5 ps   446.8 ps"),
    ("dcvs_speed", DCVS_LOGS, "147.6 ps   147.8 ps", "327.8 ps   345.9 ps"),
])
def test_real_logs_agree_with_their_tables(tmp_path, capsys, bench, logs, clock, kit):
    arguments = write_case(tmp_path, names=(bench,))
    for name, path in logs.items():
        shutil.copy(path, tmp_path / "runs" / bench / name / "run.log")
    code, out, err = run(arguments, capsys)
    assert code == 0 and err == ""
    assert clock in out and kit in out
    assert f"{bench} ss: {BENCHES[bench]['cell']} against {BENCHES[bench]['kit_cell']}" in out
    assert f"every figure of the speed bench agrees with the Liberty tables ({bench})" in out


def test_real_xc_logs_agree_with_their_tables(tmp_path, capsys):
    arguments = write_case(tmp_path, liberty=REAL_XC, names=("xc_speed",))
    for name, path in XC_LOGS.items():
        shutil.copy(path, tmp_path / "runs" / "xc_speed" / name / "run.log")
    code, out, err = run(arguments, capsys)
    assert code == 0 and err == ""
    assert "162.2 ps   162.3 ps" in out and "327.8 ps   345.9 ps" in out
    assert "every figure of the speed bench agrees with the Liberty tables (xc_speed)" in out


def test_kit_files_are_named_by_process_voltage_and_temperature(tmp_path):
    for corner in CORNERS:
        assert speed_check.kit_liberty(tmp_path, corner).name == KIT_FILES[corner["name"]]
    cold = {"name": "cold", "process": "tt", "vdd": 1.5, "temp": -40}
    assert speed_check.kit_liberty(tmp_path, cold).name == "sg13g2_stdcell_typ_1p50V_m40C.lib"


# Move each comparison just inside and just outside its limit, above and below the table
LIMITS = [
    ("dyn_clk_x", {"clock": 1.049}, 0), ("dyn_clk_x", {"clock": 1.051}, 1),
    ("dyn_clk_x", {"clock": 0.951}, 0), ("dyn_clk_x", {"clock": 0.949}, 1),
    ("dyn_a_x", {"data": 1.049}, 0), ("dyn_a_x", {"data": 1.051}, 1),
    ("dyn_a_x", {"data": 0.951}, 0), ("dyn_a_x", {"data": 0.949}, 1),
    ("kit_a_x", {"kit": 1.119}, 0), ("kit_a_x", {"kit": 1.121}, 1),
    ("kit_a_x", {"kit": 0.881}, 0), ("kit_a_x", {"kit": 0.879}, 1),
    # Move both cells within their own limits so that only the ratio passes its limit
    ("ratio against the Liberty", {"clock": 1.045, "data": 1.045, "kit": 1.045 / 1.149}, 0),
    ("ratio against the Liberty", {"clock": 1.045, "data": 1.045, "kit": 1.045 / 1.151}, 1),
    ("ratio against the Liberty", {"clock": 0.9505, "data": 0.9505, "kit": 0.9505 / 0.851}, 0),
    ("ratio against the Liberty", {"clock": 0.9505, "data": 0.9505, "kit": 0.9505 / 0.849}, 1),
    ("ratio against the log", {"ratio": 1.0009}, 0),
    ("ratio against the log", {"ratio": 1.0011}, 1),
    ("ratio against the log", {"ratio": 0.9991}, 0),
    ("ratio against the log", {"ratio": 0.9989}, 1),
]


@pytest.mark.parametrize("figure, factors, expected", LIMITS)
def test_each_comparison_holds_up_to_its_limit(tmp_path, capsys, figure, factors, expected):
    bench = {"tt": bench_figures(REAL["tt"], **factors)}
    code, out, err = run(write_case(tmp_path, bench=bench), capsys)
    assert code == expected
    if expected:
        assert len(err.splitlines()) == 1
        assert err.startswith(f"[speed-check] FAILED tt {figure}")
        assert "FAIL" in out


def test_a_failure_at_the_second_corner_is_reported(tmp_path, capsys):
    bench = {"ss": bench_figures(REAL["ss"], clock=1.06)}
    code, _, err = run(write_case(tmp_path, bench=bench), capsys)
    assert code == 1 and err.startswith("[speed-check] FAILED ss dyn_clk_x")


@pytest.mark.parametrize("figure", ["clock", "data", "kit"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails(tmp_path, capsys, figure, factor):
    bench = {"tt": bench_figures(REAL["tt"], **{figure: factor})}
    code, _, err = run(write_case(tmp_path, bench=bench), capsys)
    name = {"clock": "dyn_clk_x", "data": "dyn_a_x", "kit": "kit_a_x"}[figure]
    assert code == 1 and f"FAILED tt {name} against" in err


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("figure, limit, name", [
    ("clock", speed_check.CELL_LIMIT, "dyn_clk_x"), ("kit", speed_check.KIT_LIMIT, "kit_a_x")])
def test_a_falling_edge_in_place_of_the_rising_one_fails(tmp_path, capsys, corner, figure, limit,
                                                         name):
    figures = REAL[corner]
    distance = figures[f"{figure}_fall"] / figures[figure] - 1
    print(f"{corner}: the falling {figure} edge is {distance:+.1%} from the rising one")
    assert abs(distance) > limit
    bench = {corner: bench_figures(figures, **{figure: figures[f"{figure}_fall"] / figures[figure]})}
    code, _, err = run(write_case(tmp_path, bench=bench), capsys)
    assert code == 1 and f"FAILED {corner} {name} against" in err


@pytest.mark.parametrize("clock, data", [(200.0, 150.0), (150.0, 200.0)])
def test_the_ratio_takes_the_greater_of_clock_and_data(tmp_path, capsys, clock, data):
    liberty = {name: dict(figures, clock=clock, data=data, kit=300.0) for name, figures in
               REAL.items()}
    code, out, _ = run(write_case(tmp_path, liberty=liberty), capsys)
    assert code == 0 and "0.66667    0.66667" in out

    # Print the ratio of the lesser delay, which both ratio comparisons must refuse
    bench = {"tt": bench_figures(liberty["tt"], ratio=min(clock, data) / max(clock, data))}
    code, _, err = run(write_case(tmp_path, liberty=liberty, bench=bench), capsys)
    assert code == 1
    assert "FAILED tt ratio against the Liberty" in err
    assert "FAILED tt ratio against the log" in err


def without(name):
    return lambda text: "".join(line + "\n" for line in text.splitlines()
                                if not line.startswith(name))


def replaced(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new)
    return edit


BROKEN = [
    ("log", lambda text: None, "the bench log is missing"),
    ("log", without("dyn_clk_x"), "the log has no dyn_clk_x"),
    ("log", without("dyn_a_x"), "the log has no dyn_a_x"),
    ("log", without("kit_a_x"), "the log has no kit_a_x"),
    ("log", without("ratio"), "the log has no ratio"),
    ("log", lambda text: text + "dyn_clk_x           =  1.780569e-10\n",
     "dyn_clk_x is given twice"),
    ("log", replaced("dyn_a_x             =  1.", "dyn_a_x = garbage 1."),
     "dyn_a_x is no number ('garbage')"),
    ("log", replaced("kit_a_x             =  2", "kit_a_x             =  -2"),
     "not a positive number"),
    ("lib", lambda text: None, "dyn_tt_1p20V_25C.lib: the Liberty file is missing"),
    ("kit", lambda text: None, "sg13g2_stdcell_typ_1p20V_25C.lib: the Liberty file is missing"),
    ("lib", lambda text: text[:400], "cannot be parsed"),
    ("kit", lambda text: text[:400], "cannot be parsed"),
    ("lib", replaced("cell (dyn_and4_1)", "cell (dyn_and2_1)"), "no cell dyn_and4_1"),
    ("kit", replaced("cell (sg13g2_and4_1)", "cell (sg13g2_and2_1)"), "no cell sg13g2_and4_1"),
    ("lib", replaced('related_pin : "A"', 'related_pin : "B"'), "no arc A rising to X rising"),
    ("lib", replaced('related_pin : "CLK"', 'related_pin : "B"'), "no arc CLK rising to X rising"),
    ("kit", replaced('related_pin : "A"', 'related_pin : "B"'), "no arc A rising to X rising"),
    ("kit", replaced("positive_unate", "negative_unate"), "no arc A rising to X rising"),
    ("lib", replaced("0.0966, 0.174,", "0.0966, 0.2,"), "0.174 is no point of the axis"),
]


@pytest.mark.parametrize("kind, edit, message", BROKEN)
def test_a_missing_or_broken_input_stops_the_check(tmp_path, capsys, kind, edit, message):
    code, _, err = run(write_case(tmp_path, edits={kind: edit}), capsys)
    assert code == 2
    assert len(err.splitlines()) == 1 and err.startswith("[speed-check] cannot run:")
    assert message in err


def test_a_process_the_kit_does_not_name_stops_the_check(tmp_path, capsys, monkeypatch):
    arguments = write_case(tmp_path)
    fast = dict(CORNERS[0], process="ff")
    monkeypatch.setattr(speed_check.kit, "corners", lambda: [fast])
    code, _, err = run(arguments, capsys)
    assert code == 2 and len(err.splitlines()) == 1
    assert "corner tt has the process ff" in err


def test_the_kit_folder_follows_pdk_root(tmp_path, capsys, monkeypatch):
    # Leave out --kit-lib and its folder
    arguments = write_case(tmp_path)
    arguments = arguments[:4] + arguments[6:]
    pdk = tmp_path / "pdk"
    (pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell").mkdir(parents=True)
    shutil.move(tmp_path / "kit", pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    code, out, _ = run(arguments, capsys)
    assert code == 0 and KIT_FILES["ss"] in out

    monkeypatch.delenv("PDK_ROOT")
    code, _, err = run(arguments, capsys)
    assert code == 2 and len(err.splitlines()) == 1 and "PDK_ROOT is not set" in err


# Check the bench of dyn_dcvs_nand2_1 against sg13g2_and2_1 with the same figures

DCVS = ("dcvs_speed",)


@pytest.mark.parametrize("figure, factors, expected", [
    ("dyn_clk_x", {"clock": 1.049}, 0), ("dyn_clk_x", {"clock": 1.051}, 1),
    ("dyn_a_x", {"data": 0.951}, 0), ("dyn_a_x", {"data": 0.949}, 1),
    ("kit_a_x", {"kit": 1.084}, 0), ("kit_a_x", {"kit": 1.086}, 1),
    ("kit_a_x", {"kit": 0.916}, 0), ("kit_a_x", {"kit": 0.914}, 1),
    ("ratio against the log", {"ratio": 1.0009}, 0),
    ("ratio against the log", {"ratio": 0.9989}, 1),
])
def test_each_dcvs_comparison_holds_up_to_its_limit(tmp_path, capsys, figure, factors, expected):
    bench = {"tt": bench_figures(REAL_DCVS["tt"], **factors)}
    code, out, err = run(write_case(tmp_path, bench=bench, names=DCVS), capsys)
    assert code == expected
    if expected:
        assert len(err.splitlines()) == 1
        assert err.startswith(f"[speed-check] FAILED tt {figure}")
        assert err.rstrip().endswith("(bench dcvs_speed)")


@pytest.mark.parametrize("figure", ["clock", "data", "kit"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_in_the_dcvs_bench_fails(tmp_path, capsys, figure, factor):
    bench = {"ss": bench_figures(REAL_DCVS["ss"], **{figure: factor})}
    code, _, err = run(write_case(tmp_path, bench=bench, names=DCVS), capsys)
    name = {"clock": "dyn_clk_x", "data": "dyn_a_x", "kit": "kit_a_x"}[figure]
    assert code == 1 and f"FAILED ss {name} against" in err


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("figure, limit, name", [
    ("clock", speed_check.CELL_LIMIT, "dyn_clk_x"),
    ("kit", speed_check.AND2_KIT_LIMIT, "kit_a_x")])
def test_a_falling_edge_in_the_dcvs_bench_fails(tmp_path, capsys, corner, figure, limit, name):
    figures = REAL_DCVS[corner]
    distance = figures[f"{figure}_fall"] / figures[figure] - 1
    print(f"{corner}: the falling {figure} edge is {distance:+.1%} from the rising one")
    assert abs(distance) > limit + 0.02
    swapped = figures[f"{figure}_fall"] / figures[figure]
    bench = {corner: bench_figures(figures, **{figure: swapped})}
    code, _, err = run(write_case(tmp_path, bench=bench, names=DCVS), capsys)
    assert code == 1 and f"FAILED {corner} {name} against" in err


def test_the_and4_kit_limit_would_pass_a_swapped_and2_edge():
    distances = {corner: 1 - figures["kit_fall"] / figures["kit"]
                 for corner, figures in REAL_DCVS.items()}
    print(f"a falling A edge shortens sg13g2_and2_1 by {distances}")
    assert distances["ss"] < speed_check.KIT_LIMIT
    assert speed_check.BENCHES["dcvs_speed"]["limits"]["kit"] == speed_check.AND2_KIT_LIMIT
    assert speed_check.BENCHES["speed"]["limits"]["kit"] == speed_check.KIT_LIMIT


def test_every_bench_is_checked_by_default(tmp_path, capsys):
    # Keep --runs, --lib and --kit-lib and leave out every --bench
    arguments = write_case(tmp_path, names=("speed", "dcvs_speed", "xc_speed"))[:6]
    assert "--bench" not in arguments
    code, out, err = run(arguments, capsys)
    assert code == 0 and err == ""
    for bench in ("speed", "dcvs_speed", "xc_speed"):
        for corner in ("tt", "ss"):
            assert f"[speed-check] {bench} {corner}: reading" in out
    assert "agrees with the Liberty tables (speed, dcvs_speed, xc_speed)" in out

    # Refuse a run in which the second bench has left no log
    (tmp_path / "runs" / "dcvs_speed" / "ss" / "run.log").unlink()
    code, _, err = run(arguments, capsys)
    assert code == 2 and len(err.splitlines()) == 1
    assert "dcvs_speed/ss/run.log: the bench log is missing" in err


@pytest.mark.parametrize("failing", ["speed", "dcvs_speed"])
def test_a_failure_in_either_bench_is_reported_with_its_name(tmp_path, capsys, failing):
    names = ("speed", "dcvs_speed") if failing == "speed" else ("dcvs_speed", "speed")
    bench = {"tt": bench_figures(BENCHES[failing]["real"]["tt"], clock=1.1)}
    arguments = write_case(tmp_path, bench=bench, names=names)
    code, _, err = run(arguments, capsys)
    assert code == 1 and len(err.splitlines()) == 1
    assert err.startswith("[speed-check] FAILED tt dyn_clk_x against the Liberty "
                          f"{BENCHES[failing]['cell']} CLK rising to X rising")
    assert err.rstrip().endswith(f"(bench {failing})")


def test_an_unknown_bench_stops_the_check(tmp_path, capsys):
    arguments = write_case(tmp_path) + ["--bench", "nand2_speed"]
    code, _, err = run(arguments, capsys)
    assert code == 2 and len(err.splitlines()) == 1
    assert ("nand2_speed is no speed bench; the benches are speed, dcvs_speed, xc_speed"
            in err)


@pytest.mark.parametrize("kind, edit, message", [
    ("log", lambda text: None, "dcvs_speed/tt/run.log: the bench log is missing"),
    ("log", without("ratio"), "the log has no ratio"),
    ("lib", replaced("cell (dyn_dcvs_nand2_1)", "cell (dyn_dcvs_nor2_1)"),
     "no cell dyn_dcvs_nand2_1"),
    ("kit", replaced("cell (sg13g2_and2_1)", "cell (sg13g2_and4_1)"), "no cell sg13g2_and2_1"),
    ("lib", replaced('related_pin : "A"', 'related_pin : "A_N"'), "no arc A rising to X rising"),
    ("kit", replaced("positive_unate", "negative_unate"), "no arc A rising to X rising"),
])
def test_a_missing_or_broken_dcvs_input_stops_the_check(tmp_path, capsys, kind, edit, message):
    code, _, err = run(write_case(tmp_path, edits={kind: edit}, names=DCVS), capsys)
    assert code == 2
    assert len(err.splitlines()) == 1 and err.startswith("[speed-check] cannot run:")
    assert message in err


# Check the bench of dyn_xc_nand2_1, whose ratio takes the slowest of four figures on X and Y

XC = ("xc_speed",)


def test_the_xc_log_is_read_with_both_rails(tmp_path, capsys):
    code, out, err = run(write_case(tmp_path, names=XC), capsys)
    assert code == 0 and err == ""
    for label in ("CLK rising to X rising", "CLK rising to Y rising", "A rising to X rising",
                  "A_N rising to Y rising"):
        assert f"Liberty dyn_xc_nand2_1 {label}" in out
    assert "Liberty sg13g2_and2_1 A rising to X rising" in out
    assert "Liberty, greatest CLK, A or A_N / kit A" in out
    assert "log, greatest CLK, A or A_N / kit A" in out


@pytest.mark.parametrize("slowest, delays", [
    ("clock_y", {"clock": 200.0, "clock_y": 240.0, "data": 150.0, "data_y": 160.0}),
    ("clock", {"clock": 240.0, "clock_y": 200.0, "data": 150.0, "data_y": 160.0}),
    ("data_y", {"clock": 150.0, "clock_y": 160.0, "data": 200.0, "data_y": 240.0}),
    ("data", {"clock": 150.0, "clock_y": 160.0, "data": 240.0, "data_y": 200.0}),
])
def test_the_xc_ratio_takes_the_slowest_figure_of_either_rail(tmp_path, capsys, slowest, delays):
    liberty = {name: dict(figures, **delays, kit=300.0) for name, figures in SYNTHETIC_XC.items()}
    code, out, _ = run(write_case(tmp_path, liberty=liberty, names=XC), capsys)
    assert code == 0 and "0.80000    0.80000" in out

    # Print the ratio of the slowest figure on the other rail, which both comparisons refuse
    other = max(value for key, value in delays.items()
                if key.endswith("_y") != slowest.endswith("_y"))
    print(f"the slowest figure is {slowest}, and the other rail's slowest is {other} ps")
    bench = {"tt": bench_figures(liberty["tt"], ratio=other / delays[slowest])}
    code, _, err = run(write_case(tmp_path, liberty=liberty, bench=bench, names=XC), capsys)
    assert code == 1
    assert "FAILED tt ratio against the Liberty, greatest CLK, A or A_N / kit A" in err
    assert "FAILED tt ratio against the log, greatest CLK, A or A_N / kit A" in err


@pytest.mark.parametrize("figure, factors, expected", [
    ("dyn_clk_y", {"clock_y": 1.049}, 0), ("dyn_clk_y", {"clock_y": 1.051}, 1),
    ("dyn_clk_y", {"clock_y": 0.951}, 0), ("dyn_clk_y", {"clock_y": 0.949}, 1),
    ("dyn_an_y", {"data_y": 1.049}, 0), ("dyn_an_y", {"data_y": 1.051}, 1),
    ("dyn_an_y", {"data_y": 0.951}, 0), ("dyn_an_y", {"data_y": 0.949}, 1),
    ("dyn_clk_x", {"clock": 1.051}, 1), ("dyn_a_x", {"data": 0.949}, 1),
    ("kit_a_x", {"kit": 1.084}, 0), ("kit_a_x", {"kit": 1.086}, 1),
    ("kit_a_x", {"kit": 0.916}, 0), ("kit_a_x", {"kit": 0.914}, 1),
    ("ratio against the log", {"ratio": 1.0009}, 0),
    ("ratio against the log", {"ratio": 1.0011}, 1),
])
def test_each_xc_comparison_holds_up_to_its_limit(tmp_path, capsys, figure, factors, expected):
    bench = {"tt": bench_figures(SYNTHETIC_XC["tt"], **factors)}
    code, out, err = run(write_case(tmp_path, bench=bench, names=XC), capsys)
    assert code == expected
    if expected:
        assert len(err.splitlines()) == 1
        assert err.startswith(f"[speed-check] FAILED tt {figure}")
        assert err.rstrip().endswith("(bench xc_speed)")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_a_falling_clock_edge_on_y_fails(tmp_path, capsys, corner):
    figures = SYNTHETIC_XC[corner]
    swapped = figures["clock_y_fall"] / figures["clock_y"]
    bench = {corner: bench_figures(figures, clock_y=swapped)}
    code, _, err = run(write_case(tmp_path, bench=bench, names=XC), capsys)
    assert code == 1
    assert (f"FAILED {corner} dyn_clk_y against the Liberty dyn_xc_nand2_1 CLK rising to Y "
            "rising") in err


@pytest.mark.parametrize("first, second", [("dyn_clk_x", "dyn_clk_y"), ("dyn_a_x", "dyn_an_y")])
def test_an_x_figure_swapped_with_its_y_figure_fails(tmp_path, capsys, first, second):
    found = bench_figures(SYNTHETIC_XC["tt"])
    found[first], found[second] = found[second], found[first]
    code, _, err = run(write_case(tmp_path, bench={"tt": found}, names=XC), capsys)
    assert code == 1
    assert f"FAILED tt {first} against the Liberty" in err
    assert f"FAILED tt {second} against the Liberty" in err


@pytest.mark.parametrize("kind, edit, message", [
    ("log", without("dyn_an_y"), "the log has no dyn_an_y"),
    ("log", without("dyn_clk_y"), "the log has no dyn_clk_y"),
    ("log", lambda text: text + "dyn_an_y            =  1.7e-10\n", "dyn_an_y is given twice"),
    ("log", replaced("dyn_clk_y           =  1.", "dyn_clk_y = 1.6e-10x"),
     "dyn_clk_y is no number ('1.6e-10x"),
    ("lib", replaced('related_pin : "A_N"', 'related_pin : "B_N"'),
     "no arc A_N rising to Y rising"),
    ("lib", replaced("cell (dyn_xc_nand2_1)", "cell (dyn_dcvs_nand2_1)"),
     "no cell dyn_xc_nand2_1"),
])
def test_a_missing_or_broken_xc_input_stops_the_check(tmp_path, capsys, kind, edit, message):
    code, _, err = run(write_case(tmp_path, edits={kind: edit}, names=XC), capsys)
    assert code == 2
    assert len(err.splitlines()) == 1 and err.startswith("[speed-check] cannot run:")
    assert message in err
