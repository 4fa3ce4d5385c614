"""Tests of the block flow's clock-tree check and timing report."""

import re
from pathlib import Path

import pytest

from blocks import flow, timing
from char import kit, speed_check

CASES = Path(__file__).resolve().parent / "cases"
ONE_TREE = (CASES / "cts" / "one_tree.txt").read_text()
DOMINO_TREES = (CASES / "cts" / "domino_outputs_as_trees.txt").read_text()
STA_TT = (CASES / "timing" / "showcase_tt.txt").read_text()


def test_one_tree_on_the_clock_passes():
    assert flow.check_trees(ONE_TREE, "clk") == ["clk"]


def test_domino_outputs_taken_for_clock_nets_fail():
    with pytest.raises(flow.FlowError, match="and4_x") as caught:
        flow.check_trees(DOMINO_TREES, "clk")
    print(caught.value)
    for name in ("dcvs_x", "chain_x", "cascade_x"):
        assert name in str(caught.value)


@pytest.mark.parametrize("order", [("clk", "and4_x"), ("and4_x", "clk")])
def test_a_second_tree_fails_before_or_after_the_clock(order):
    text = "".join(f'[INFO CTS-0010]  Clock net "{name}" has 2 sinks.\n'
                   f'[INFO CTS-0098] Clock net "{name}"\n' for name in order)
    with pytest.raises(flow.FlowError, match="and4_x"):
        flow.check_trees(text, "clk")


def test_a_skipped_net_counts_as_a_tree():
    text = ONE_TREE + '[WARNING CTS-0041] Net "chain_x" has 1 sinks. Skipping...\n'
    with pytest.raises(flow.FlowError, match="chain_x"):
        flow.check_trees(text, "clk")


def test_a_tree_on_another_net_alone_fails():
    text = ONE_TREE.replace('"clk"', '"clk_regs"').replace("net clk.", "net clk_regs.")
    with pytest.raises(flow.FlowError, match="clk_regs"):
        flow.check_trees(text, "clk")


@pytest.mark.parametrize("text", [
    "", "[INFO CTS-0050] Root buffer is sg13g2_buf_4.\n",
    ONE_TREE.replace("[INFO CTS-0098] Clock net", "[INFO CTS-0097] Clock net")])
def test_a_log_without_trees_or_summary_fails(text):
    with pytest.raises(flow.FlowError, match="names no clock tree"):
        flow.check_trees(text, "clk")


def test_a_garbled_tree_line_fails():
    text = ONE_TREE.replace('Clock net "clk" has 18 sinks', "Clock net clk has sinks")
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.check_trees(text, "clk")


def test_the_timing_figures_are_read():
    figures = timing.parse(STA_TT)
    print(figures["setup"], figures["hold"])
    assert figures["setup"]["worst"] == pytest.approx(0.0)
    assert figures["hold"]["worst"] == pytest.approx(0.095)
    assert figures["hold"]["endpoint"] == "capture_3/D"
    assert len(figures["borrow"]) == 14
    assert figures["borrow"]["capture_0/D"] == pytest.approx(0.22)
    assert figures["limit"]["capture_0/D"] == pytest.approx(1.87)


def path_report(text, endpoint):
    """The max path report of one latch from OpenSTA's output."""
    start = text.index(f"Endpoint: {endpoint} ")
    return text[start:text.index("time given to startpoint", start)]


def test_borrowed_time_agrees_with_the_path_arrival_and_open_edge():
    # Borrow is the data arrival past the open edge after uncertainty, read off the path lines
    report = path_report(STA_TT, "capture_0")
    arrival = float(re.search(r"([\d.]+)   data arrival time", report).group(1))
    gate = float(re.search(r"([\d.]+) \^ capture_0/GATE", report).group(1))
    by_hand = arrival - gate
    print(f"arrival {arrival} ns, open edge {gate} ns, borrow by hand {by_hand:.2f} ns")
    assert timing.parse(STA_TT)["borrow"]["capture_0/D"] == pytest.approx(by_hand, abs=0.011)


HOLD_GROUPS = """worst slack max 0.000
worst slack min {worst}
checks max
capture_3/D (sg13g2_dlhq_1)             0.38    0.38    0.00 (MET)
checks min
{first} (sg13g2_dlhq_1)             2.21    2.31    {first_slack} (MET)
{second} (sg13g2_dllrq_1)       0.33    0.65    {second_slack} (MET)
borrow capture_3/D 0.29
limit capture_3/D 1.87
"""


@pytest.mark.parametrize("first, second", [(0.09, 0.32), (0.32, 0.09)])
def test_the_worst_hold_endpoint_is_the_least_slack_in_either_order(first, second):
    text = HOLD_GROUPS.format(worst=min(first, second), first="capture_3/D", first_slack=first,
                              second="launch_7/RESET_B", second_slack=second)
    expected = "capture_3/D" if first < second else "launch_7/RESET_B"
    assert timing.parse(text)["hold"]["endpoint"] == expected


def test_an_endpoint_that_disagrees_with_the_worst_slack_fails():
    text = HOLD_GROUPS.format(worst=0.05, first="capture_3/D", first_slack=0.09,
                              second="launch_7/RESET_B", second_slack=0.32)
    with pytest.raises(timing.TimingError, match="worst hold endpoint"):
        timing.parse(text)


@pytest.mark.parametrize("text, message", [
    (STA_TT.replace("checks min", "checks none"), "no hold endpoint"),
    ("capture_3/D (sg13g2_dlhq_1) 0.38 0.38 0.00 (MET)\n" + STA_TT, "before its check"),
    (STA_TT.replace("worst slack min 0.095\n", ""), "no worst hold"),
    (STA_TT.replace("worst slack max 0.000", "worst slack max nan%"), "unread setup"),
    (STA_TT.replace("borrow capture_0/D 0.22", "borrow capture_0/D missing"), "unread borrow"),
    (STA_TT.replace("limit capture_3/D 1.87\n", ""), "differ"),
    ("worst slack max 0.1\nworst slack min 0.1\nchecks max\n"
     "capture_3/D (sg13g2_dlhq_1) 0.4 0.3 0.10 (MET)\nchecks min\n"
     "capture_3/D (sg13g2_dlhq_1) 2.2 2.3 0.10 (MET)\n", "no latch")])
def test_a_missing_or_garbled_timing_figure_fails(text, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.parse(text)


@pytest.mark.parametrize("setup, hold, found", [
    (0.0, 0.0, 0), (-0.001, 0.2, 1), (0.2, -0.001, 1), (-0.01, -0.01, 2)])
def test_a_negative_slack_just_past_zero_is_a_violation(setup, hold, found):
    results = {"tt": {"setup": {"worst": setup}, "hold": {"worst": 0.1}},
               "ss": {"setup": {"worst": 0.1}, "hold": {"worst": hold}}}
    print(timing.violations(results))
    assert len(timing.violations(results)) == found


def test_the_report_names_the_run_and_every_latch():
    results = {"tt": timing.parse(STA_TT), "ss": timing.parse(STA_TT)}
    text = timing.report("showcase", results, "a test")
    assert text.startswith("<!-- Generated by blocks/timing.py")
    assert "from a test" in text
    assert "| capture_0/D | 0.22 of 1.87 | 0.22 of 1.87 |" in text
    assert "| worst hold slack | 0.10 at capture_3/D | 0.10 at capture_3/D |" in text
    assert text.count("| launch_") == 8


def test_a_latch_missing_at_one_corner_fails():
    ss = timing.parse(STA_TT)
    del ss["borrow"]["capture_5/D"]
    with pytest.raises(timing.TimingError, match="capture_5/D"):
        timing.report("showcase", {"tt": timing.parse(STA_TT), "ss": ss}, "a test")


def test_the_timing_reads_the_kit_and_library_liberty_of_each_corner():
    for corner in kit.corners():
        names = [path.name for path in timing.liberty_files(corner)]
        print(corner["name"], names)
        assert names[1] == f"{corner['library']}.lib"
        assert names[0].startswith({"tt": "sg13g2_stdcell_typ", "ss": "sg13g2_stdcell_slow"}
                                   [corner["process"]])


def test_a_missing_library_liberty_or_unknown_process_fails():
    corner = dict(kit.corners()[0], name="nokit", library="dyn_nokit_1p20V_25C")
    with pytest.raises(kit.KitError, match="nokit"):
        timing.liberty_files(corner)
    with pytest.raises(speed_check.SpeedError, match="process ff"):
        timing.liberty_files(dict(corner, process="ff"))


FLOPS = HOLD_GROUPS.format(worst=0.05, first="output_register/D0", first_slack=0.05,
                           second="launch_7/RESET_B", second_slack=0.32) + """\
flop input_register/D 3.327062 0.412922
flop output_register/D0 3.503878 0.052464
flop output_register/D1 3.553976 0.052464
flop input_register/Q 1.695000 0.177219
flop output_register/Q0 3.195000 0.600000
flop output_register/Q1 3.185000 0.610000
"""


def test_the_flip_flop_slacks_are_read_and_reported():
    figures = timing.parse(FLOPS)
    print(figures["flop"])
    assert len(figures["flop"]) == 6
    assert figures["flop"]["input_register/Q"] == pytest.approx({"setup": 1.695, "hold": 0.177219})
    assert figures["hold"]["endpoint"] == "output_register/D0"
    text = timing.report("showcase", {"tt": figures, "ss": figures}, "a test")
    assert "| flip-flop pin | setup at tt | hold at tt | setup at ss | hold at ss |" in text
    assert "| output_register/D0 | 3.50 | 0.05 | 3.50 | 0.05 |" in text
    assert text.count("| input_register/") == 2


def test_a_block_without_flip_flops_has_no_flip_flop_table():
    text = timing.report("showcase", {"tt": timing.parse(STA_TT), "ss": timing.parse(STA_TT)},
                         "a test")
    assert "flip-flop" not in text


@pytest.mark.parametrize("value, message", [
    ("INF", "no constrained setup"), ("1e+30", "no constrained setup"),
    ("-1e+30", "no constrained setup"), ("nan%", "unread setup")])
def test_an_unread_or_unconstrained_flip_flop_slack_fails(value, message):
    text = FLOPS.replace("flop input_register/Q 1.695000", f"flop input_register/Q {value}")
    with pytest.raises(timing.TimingError, match=message) as caught:
        timing.parse(text)
    print(caught.value)
    assert "input_register/Q" in str(caught.value)


def test_a_flip_flop_pin_missing_at_one_corner_fails():
    ss = timing.parse(FLOPS)
    del ss["flop"]["output_register/Q1"]
    with pytest.raises(timing.TimingError, match="output_register/Q1"):
        timing.report("showcase", {"tt": timing.parse(FLOPS), "ss": ss}, "a test")
