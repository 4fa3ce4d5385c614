# Flip-flop area bench tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
SCRIPT = REPOSITORY / "benches" / "area_ratio.py"
DYN_LEF = REPOSITORY / "cells" / "dyn_dff_1" / "dyn_dff_1.lef"
KIT_LEF = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "lef" / "sg13g2_stdcell.lef")

# Work out the committed figures by hand from SIZE 9.600 BY 3.780 of dyn_dff_1
DYN_AREA = 36.288       # 9.60 x 3.78
KIT_AREA = 52.6176      # 13.92 x 3.78
RATIO = 0.689655        # 36.288 / 52.6176

NETLIST = REPOSITORY / "tests" / "cases" / "area_ratio" / "dyn_dff_1.spice"

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def macro(cell, size="SIZE 2.40 BY 3.78 ;"):
    return (f"MACRO {cell}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  {size}\n  SITE CoreSite ;\n"
            f"  PIN Q\n    DIRECTION OUTPUT ;\n    PORT\n      LAYER Metal1 ;\n"
            f"        RECT 0.4 1.0 0.6 2.0 ;\n    END\n  END Q\nEND {cell}\n")


def write_lef(tmp_path, name, *macros):
    path = tmp_path / name
    path.write_text("VERSION 5.7 ;\n" + "".join(macros) + "END LIBRARY\n", encoding="utf-8")
    return path


def run_script(*arguments, environment=None, netlist=NETLIST):
    if netlist is not None:
        arguments = (*arguments, "--netlist", netlist)
    print("running area_ratio.py", " ".join(map(str, arguments)))
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=REPOSITORY,
                          capture_output=True, text=True, env=environment, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def expect_failure(arguments, words, environment=None, netlist=NETLIST):
    result = run_script(*arguments, environment=environment, netlist=netlist)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert not FIGURE.findall(result.stdout), result.stdout
    reason = result.stderr.strip()
    assert "\n" not in reason and "Traceback" not in reason, reason
    for word in words:
        assert word in reason


def test_kit_macro_size():
    text = KIT_LEF.read_text(encoding="utf-8")
    block = re.search(r"^MACRO sg13g2_dfrbp_1$(.*?)^END sg13g2_dfrbp_1$", text, re.MULTILINE | re.DOTALL)
    assert block, f"{KIT_LEF} has no MACRO sg13g2_dfrbp_1"
    assert re.findall(r"^\s*SIZE .*$", block.group(1), re.MULTILINE) == ["  SIZE 13.92 BY 3.78 ;"]


def test_ratio_of_committed_lef():
    result = figures(run_script())
    assert result == pytest.approx({"dyn_area_um2": DYN_AREA, "kit_area_um2": KIT_AREA, "ratio": RATIO},
                                   rel=1e-5)


def write_netlist(tmp_path, line):
    path = tmp_path / "dyn_dff_1.spice"
    path.write_text(f"* ports\n{line}\n.ends\n", encoding="utf-8")
    return path


def test_ratio_of_fixture(tmp_path):
    lef = write_lef(tmp_path, "dyn.lef", macro("sg13g2_inv_1"), macro("dyn_dff_1"))
    netlist = write_netlist(tmp_path, ".subckt dyn_dff_1 Q")
    result = figures(run_script("--dyn-lef", lef, netlist=netlist))
    # Compare with 2.40 x 3.78 = 9.072 over 52.6176
    assert result == pytest.approx({"dyn_area_um2": 9.072, "kit_area_um2": KIT_AREA, "ratio": 0.172414},
                                   rel=1e-5)


def test_missing_dyn_file_fails(tmp_path):
    missing = tmp_path / "absent.lef"
    expect_failure(["--dyn-lef", missing], ["not found", str(missing)])


def test_missing_kit_file_fails(tmp_path):
    dyn = write_lef(tmp_path, "dyn.lef", macro("dyn_dff_1"))
    missing = tmp_path / "absent.lef"
    expect_failure(["--dyn-lef", dyn, "--kit-lef", missing], ["not found", str(missing)])


def test_missing_dyn_macro_fails(tmp_path):
    lef = write_lef(tmp_path, "dyn.lef", macro("dyn_dff2_1"))
    expect_failure(["--dyn-lef", lef], ["has no MACRO dyn_dff_1", str(lef)])


def test_missing_kit_macro_fails(tmp_path):
    lef = write_lef(tmp_path, "kit.lef", macro("sg13g2_dfrbp_2"))
    dyn = write_lef(tmp_path, "dyn.lef", macro("dyn_dff_1"))
    expect_failure(["--dyn-lef", dyn, "--kit-lef", lef], ["has no MACRO sg13g2_dfrbp_1", str(lef)])


def test_macro_without_size_fails(tmp_path):
    lef = write_lef(tmp_path, "dyn.lef", macro("dyn_dff_1", size=""))
    expect_failure(["--dyn-lef", lef], ["MACRO dyn_dff_1", "has no SIZE"])


def test_size_outside_macro_is_not_taken(tmp_path):
    site = "SITE CoreSite\n  CLASS CORE ;\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n"
    lef = write_lef(tmp_path, "dyn.lef", site, macro("dyn_dff_1", size=""))
    expect_failure(["--dyn-lef", lef], ["MACRO dyn_dff_1", "has no SIZE"])


def test_truncated_macro_fails(tmp_path):
    lef = tmp_path / "dyn.lef"
    lef.write_text("VERSION 5.7 ;\n" + macro("dyn_dff_1").replace("END dyn_dff_1\n", ""), encoding="utf-8")
    expect_failure(["--dyn-lef", lef], ["has no END dyn_dff_1", "truncated"])


@pytest.mark.parametrize("size", [
    "SIZE 10.08 BY ;",
    "SIZE 10.08 3.78 ;",
    "SIZE ten BY 3.78 ;",
    "SIZE 10.08 BY 3.78",
    "SIZE 10,08 BY 3,78 ;",
    "SIZE 0 BY 3.78 ;",
    "SIZE 10.08 BY 3.78 ; SIZE 1 BY 1 ;",
])
def test_garbled_size_fails(tmp_path, size):
    lef = write_lef(tmp_path, "dyn.lef", macro("dyn_dff_1", size=size))
    expect_failure(["--dyn-lef", lef], ["garbled SIZE", "line 5", str(lef)])


def test_kit_lef_without_pdk_root_fails(tmp_path):
    lef = write_lef(tmp_path, "dyn.lef", macro("dyn_dff_1"))
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    expect_failure(["--dyn-lef", lef], ["PDK_ROOT is not set"], environment=environment)


def test_pins_unlike_the_extracted_ports_fail(tmp_path):
    lef = write_lef(tmp_path, "dyn.lef", macro("dyn_dff_1"))
    expect_failure(["--dyn-lef", lef], ["are not the ports of its extracted netlist"])


def test_ports_on_a_continuation_line_are_read(tmp_path):
    netlist = write_netlist(tmp_path, ".subckt dyn_dff_1 Q CLK\n+ D VDD VSS")
    assert figures(run_script(netlist=netlist))["ratio"] == pytest.approx(RATIO, rel=1e-5)


def test_netlist_without_the_subcircuit_fails(tmp_path):
    netlist = write_netlist(tmp_path, ".subckt dyn_dff2_1 Q0 Q1 CLK D0 D1 VDD VSS")
    expect_failure([], ["has no subcircuit dyn_dff_1"], netlist=netlist)


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "absent.spice"
    expect_failure([], ["cannot read the netlist", str(missing)], netlist=missing)


def test_no_netlist_without_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    expect_failure([], ["SIGNOFF_NETLIST is not set"], environment=environment, netlist=None)
