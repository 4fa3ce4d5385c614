"""Layout of dyn_dff_1."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout import flop  # noqa: E402
from layout.row import new_cell  # noqa: E402

NAME = "dyn_dff_1"
SITES = 20
PORTS = ["Q", "CLK", "D", "VDD", "VSS"]

# Clock inverter widths as (NMOS, PMOS)
CKN_WIDTHS = (0.64, 0.96)
CKP_WIDTHS = (0.64, 1.00)

# Clock pair at the left edge, the bit after a gap that holds the ckp drop (x)
CLOCK_LEFT = 0.13
BIT_ORIGIN = 2.05            # puts D and Q on Metal2 tracks


def draw():
    cell = new_cell(NAME, SITES)
    clocks = flop.ClockPair(cell, CLOCK_LEFT, CKN_WIDTHS, CKP_WIDTHS)
    clocks.draw(flop.track_in(*clocks.clk_window()))
    bit = flop.Bit(cell, BIT_ORIGIN, False, "D", "Q")
    bit.draw()

    # Feed the bit's bars: ckn from the pair's ckn gate, ckp from its drains over a drop
    cell.paint("poly", clocks.ckn_gate, flop.CKN_BAR[0], bit.frame.x(flop.BAR_START),
               flop.CKN_BAR[1])
    flop.feed_ckp(bit.frame)
    flop.join_ckp(cell, bit.frame, clocks.drain_p)

    cell.order_ports(PORTS)
    return cell


if __name__ == "__main__":
    out = Path(__file__).resolve().parents[2] / "build" / "tcl" / f"{NAME}.tcl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(draw().tcl(f"cells/{NAME}/{NAME}.py"))
    print(f"[layout] wrote {out}")
