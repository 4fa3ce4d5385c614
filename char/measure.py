"""Waveform measurements of the characteriser."""

import numpy as np


class MeasureError(RuntimeError):
    pass


def crossing(time, wave, level, edge, after=0.0):
    """Time of the last crossing of a level in the direction of edge, after a time."""
    mask = time >= after
    time, wave = time[mask], wave[mask]
    if edge == "rise":
        found = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    elif edge == "fall":
        found = np.nonzero((wave[:-1] > level) & (wave[1:] <= level))[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    if found.size == 0:
        raise MeasureError(f"the wave never crosses {level:.4g} V on its {edge}")
    index = found[-1]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settled(wave, vdd, edge, name, share=0.05):
    """Refuse a wave that does not end on the rail that its edge leads to."""
    target = vdd if edge == "rise" else 0.0
    if abs(wave[-1] - target) > share * vdd:
        raise MeasureError(f"{name} ends at {wave[-1]:.4g} V, not within {share:.0%} of "
                           f"{target:.4g} V after its {edge}")


def delay(time, source, output, vdd, in_edge, out_edge, thresholds, after=0.0):
    """Delay from an input to an output crossing, at the library's thresholds."""
    settled(output, vdd, out_edge, "the output")
    start = crossing(time, source, vdd * thresholds[f"input_{in_edge}"] / 100, in_edge, after)
    end = crossing(time, output, vdd * thresholds[f"output_{out_edge}"] / 100, out_edge, after)
    return end - start


def slew(time, output, vdd, edge, thresholds, after=0.0):
    """Transition time between the library's lower and upper slew thresholds."""
    settled(output, vdd, edge, "the output")
    lower = vdd * thresholds[f"slew_lower_{edge}"] / 100
    upper = vdd * thresholds[f"slew_upper_{edge}"] / 100
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    return crossing(time, output, second, edge, after) - crossing(time, output, first, edge, after)


def integral(time, wave, start, stop=None):
    """Trapezoidal integral of a wave from start to stop (default: the end)."""
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, wave)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def charge_capacitance(time, current, vdd, start, stop=None):
    """Capacitance of a pin as the charge its source delivers over the swing, from start to
    stop (default: the end).

    ngspice gives a source's current from its positive node through the source,
    so the charge delivered into the pin is the negative integral."""
    charge = -integral(time, current, start, stop)
    capacitance = abs(charge) / vdd
    if capacitance <= 0:
        raise MeasureError("the pin drew no charge")
    return capacitance


def internal_energy(time, supply_current, vdd, start, load, out_edge):
    """Supply energy of an event, less leakage and the load's C V^2 where the supply charges it."""
    power = -vdd * supply_current
    energy = integral(time, power, start)
    leakage = power[-1] * (time[-1] - start)
    charged = load * vdd * vdd if out_edge == "rise" else 0.0
    return energy - leakage - charged


def static_power(time, powers, share=0.1, spread_limit=1e-3):
    """Mean power over the last share of a held state, refusing a state that still moves.

    A settled state moves by about a millionth over the tail, so the limit is 0.1%."""
    tail = time >= time[-1] - share * (time[-1] - time[0])
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few points at the end of the held state")
    values = powers[tail]
    mean = float(np.mean(values))
    spread = float(np.max(values) - np.min(values))
    if spread > spread_limit * abs(mean) + 1e-18:
        raise MeasureError(f"the held state still moves: {spread:.3g} W of spread "
                           f"on {mean:.3g} W")
    return mean
