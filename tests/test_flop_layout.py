"""Tests of the flip-flop rows."""

import tomllib

import pytest

from layout import build, flop, template
from layout.drawing import snap
from layout.row import new_cell

PITCH = template.METAL2_PITCH
WELL_EDGE = template.NWELL_Y[0]
WELL_SPACE = 0.31            # NWell to NMOS Activ, and around PMOS Activ


def on_track(x):
    return abs(x / PITCH - round(x / PITCH)) < 1e-6


def box_space(a, b):
    dx = max(a.x1 - b.x2, b.x1 - a.x2, 0.0)
    dy = max(a.y1 - b.y2, b.y1 - a.y2, 0.0)
    return max(dx, dy)


def shapes(cell, *layers):
    return [box for layer, box in cell.shapes if layer in layers]


def drawn_bit(mirror=False):
    cell = new_cell("probe_flop", 20)
    origin = 9.0 if mirror else 2.05
    bit = flop.Bit(cell, origin, mirror, "D", "Q")
    bit.draw()
    return cell, bit


# Tracks and frames

def test_track_in_finds_the_first_track_of_a_range():
    assert flop.track_in(0.30, 0.50) == pytest.approx(0.48)
    assert flop.track_in(0.48, 0.48) == pytest.approx(0.48)
    assert flop.track_in(0.49, 0.90) is None


def test_mirrored_frame_turns_spans_around():
    frame = flop.Frame(new_cell("probe_frame", 12), 5.0, mirror=True)
    assert frame.span(0.1, 0.3) == pytest.approx((4.7, 4.9))
    assert frame.local(frame.x(1.23)) == pytest.approx(1.23)
    frame.paint("metal1", 0.1, 1.0, 0.3, 1.2)
    box = frame.cell.shapes[-1][1]
    assert (box.x1, box.x2) == pytest.approx((4.7, 4.9))


# Pins of a bit

@pytest.mark.parametrize("mirror", [False, True])
def test_bit_pins_land_on_tracks_wherever_the_bit_fits(mirror):
    placed = 0
    for step in range(0, 97):
        origin = snap(8.0 + step * 0.005)
        try:
            bit = flop.Bit(new_cell("probe_pins", 40), origin, mirror, "D", "Q")
        except ValueError as error:
            assert "off the Metal2 tracks" in str(error)
            continue
        placed += 1
        assert on_track(bit.d_pin) and on_track(bit.q_pin)
        assert abs(bit.q_pin - bit.d_pin) == pytest.approx(13 * PITCH)
    print(f"mirror {mirror}: {placed} of 97 origins over one track pitch place both pins")
    assert placed >= 30


@pytest.mark.parametrize("mirror", [False, True])
def test_bit_pins_take_a_via1_landing(mirror):
    cell, _ = drawn_bit(mirror)
    for port in cell.ports:
        if port.use == "signal":
            width, height = port.box.x2 - port.box.x1, port.box.y2 - port.box.y1
            centre = (port.box.x1 + port.box.x2) / 2
            print(f"{port.name}: {width:.2f} x {height:.2f} at {centre:.3f}")
            assert min(width, height) >= flop.PIN_MIN - 1e-9
            assert on_track(centre)


# Rows and bars of a bit

@pytest.mark.parametrize("mirror", [False, True])
def test_bit_keeps_its_devices_clear_of_the_well_edge(mirror):
    cell, _ = drawn_bit(mirror)
    n_top = max(box.y2 for box in shapes(cell, "ndiff"))
    p_bottom = min(box.y1 for box in shapes(cell, "pdiff"))
    print(f"NMOS up to {n_top}, PMOS from {p_bottom}")
    assert n_top <= WELL_EDGE - WELL_SPACE + 1e-9
    assert p_bottom >= WELL_EDGE + WELL_SPACE - 1e-9


@pytest.mark.parametrize("bar", [flop.CKN_BAR, flop.CKP_BAR])
def test_only_clock_gates_reach_a_bar(bar):
    cell, bit = drawn_bit()
    bars = [box for box in shapes(cell, "poly") if (box.y1, box.y2) == pytest.approx(bar)
            and box.x1 < bit.frame.x(flop.INPUT_CLOCK)]
    assert len(bars) == 1
    touching = [box for box in shapes(cell, "poly")
                if box_space(box, bars[0]) == 0 and box is not bars[0]]
    clear = [box for box in shapes(cell, "poly") if box_space(box, bars[0]) > 0]
    print(f"bar {bar}: {len(touching)} poly shapes on it, {len(clear)} clear of it")
    assert all(box_space(box, bars[0]) >= flop.POLY_SPACE - 1e-9 for box in clear)
    for box in shapes(cell, "ndiff", "pdiff"):
        assert box_space(box, bars[0]) >= 0.07 - 1e-9


# Clock pair

@pytest.mark.parametrize("ckn, ckp, folded", [((0.64, 0.96), (0.64, 1.00), False),
                                              ((0.74, 1.12), (0.45, 0.62), True)])
def test_clock_pair_leaves_room_for_the_clk_pin(ckn, ckp, folded):
    placed = 0
    for step in range(0, 97):
        cell = new_cell("probe_clocks", 12)
        clocks = flop.ClockPair(cell, snap(1.0 + step * 0.005), ckn, ckp, folded)
        track = flop.track_in(*clocks.clk_window())
        if track is None:
            continue
        placed += 1
        clocks.draw(track)
        (port,) = [port for port in cell.ports if port.name == "CLK"]
        width, height = port.box.x2 - port.box.x1, port.box.y2 - port.box.y1
        assert min(width, height) >= flop.PIN_MIN - 1e-9
        assert width * height >= flop.MIN_METAL_AREA - 1e-9
    print(f"folded {folded}: {placed} of 97 positions over one track pitch place the CLK pin, "
          f"{width:.3f} x {height:.3f}")
    assert placed >= 30


def test_clock_pair_without_room_for_the_pin_is_refused():
    with pytest.raises(ValueError, match="no room for the CLK pin"):
        flop.ClockPair(new_cell("probe_clocks", 12), 1.0, (0.74, 1.12), (0.90, 1.24))


# Both cells

@pytest.mark.parametrize("name", ["dyn_dff_1", "dyn_dff2_1"])
def test_flop_cells_fit_their_declared_sites(name):
    cell = build.load_generator(name).draw()
    declared = tomllib.loads((build.ROOT / "cells" / name / "cell.toml").read_text())["sites"]
    sites = round(cell.width / template.SITE_WIDTH)
    inner = shapes(cell, "ndiff", "pdiff")
    left = min(box.x1 for box in inner)
    right = cell.width - max(box.x2 for box in inner)
    print(f"{name}: {sites} sites, Activ {left:.3f} and {right:.3f} from the edges")
    assert sites == declared
    assert min(left, right) >= 0.105 - 1e-9
    if name == "dyn_dff_1":
        assert sites <= 21
