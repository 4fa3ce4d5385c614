"""Layout of dyn_dff2_1."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout import flop  # noqa: E402
from layout.row import new_cell  # noqa: E402

NAME = "dyn_dff2_1"
SITES = 37
PORTS = ["Q0", "Q1", "CLK", "D0", "D1", "VDD", "VSS"]

# Clock inverter widths as (NMOS, PMOS); the ckp inverter has two fingers of these
CKN_WIDTHS = (0.74, 1.12)
CKP_WIDTHS = (0.45, 0.62)

# Bit 0 mirrored to the left of the clock pair, bit 1 to its right (x)
BIT0_ORIGIN = 7.39           # puts D0 and Q0 on Metal2 tracks
CLOCK_LEFT = 7.83            # after the gap that holds bit 0's ckp drop and ckn riser
BIT1_ORIGIN = 10.17          # puts D1 and Q1 on Metal2 tracks


def draw():
    cell = new_cell(NAME, SITES)
    clocks = flop.ClockPair(cell, CLOCK_LEFT, CKN_WIDTHS, CKP_WIDTHS, folded=True)
    clocks.draw(flop.track_in(*clocks.clk_window()))
    left = flop.Bit(cell, BIT0_ORIGIN, True, "D0", "Q0")
    right = flop.Bit(cell, BIT1_ORIGIN, False, "D1", "Q1")
    left.draw()
    right.draw()

    # Feed bit 0 over a drop and a riser, both joined to the pair's drains
    flop.feed_ckp(left.frame)
    flop.join_ckp(cell, left.frame, clocks.drain_p)
    flop.feed_ckn(left.frame)
    flop.join_ckn(cell, left.frame, clocks)

    # Feed bit 1: ckn on the bar of the pair's ckn gates, ckp over a drop
    cell.paint("poly", clocks.ckn_gate, flop.CKN_BAR[0], right.frame.x(flop.BAR_START),
               flop.CKN_BAR[1])
    flop.feed_ckp(right.frame)
    flop.join_ckp(cell, right.frame, clocks.drain_p)

    cell.order_ports(PORTS)
    return cell


if __name__ == "__main__":
    out = Path(__file__).resolve().parents[2] / "build" / "tcl" / f"{NAME}.tcl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(draw().tcl(f"cells/{NAME}/{NAME}.py"))
    print(f"[layout] wrote {out}")
