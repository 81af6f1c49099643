"""Figures of the converter run: rail accuracy, ripple, cross-regulation, efficiency and bootstrap drive."""

import numpy as np

from .waveform import WaveformError, edges, integral, within


def error_pct(time, volts, target, windows):
    """Largest deviation from target, in percent of it, over the windows."""
    worst = 0.0
    for start, stop in windows:
        mask = within(time, start, stop)
        worst = max(worst, float(np.max(np.abs(volts[mask] - target))) / target * 100)
    return worst


def peak_to_peak(time, volts, start, stop):
    mask = within(time, start, stop)
    return float(np.ptp(volts[mask]))


def step_time(time, current, low, high):
    """Time at which a load current passes the middle of its step from low to high."""
    found = edges(time, current, (low + high) / 2, rising=high > low)
    if found.size != 1:
        raise WaveformError(f"{found.size} load steps between {low:g} and {high:g} A, not one")
    return float(found[0])


def deviation(time, volts, step, before, after):
    """Largest move of a rail from its mean over the time before a step, in the time after it."""
    reference = float(np.mean(volts[within(time, step - before, step)]))
    mask = within(time, step, step + after)
    return float(np.max(np.abs(volts[mask] - reference)))


def whole_periods(time, clock, threshold, start, stop):
    """First and last rising clock edges inside the window, bounding a whole number of periods."""
    found = edges(time, clock, threshold)
    found = found[(found >= start) & (found <= stop)]
    if found.size < 2:
        raise WaveformError(f"fewer than two clock edges between {start:g} and {stop:g}")
    return float(found[0]), float(found[-1])


def efficiency_pct(time, power_in, power_out, stored, start, stop):
    """Output energy over input energy less the change of stored energy, in percent.

    The window should start and end at the same clock phase, so that the stored
    energy differs little at its ends; what does differ is taken off the input.
    """
    energy_in = integral(time, power_in, start, stop)
    energy_out = integral(time, power_out, start, stop)
    change = float(np.interp(stop, time, stored) - np.interp(start, time, stored))
    spent = energy_in - change
    if spent <= 0 or energy_out < 0:
        raise WaveformError(f"input energy {energy_in:g} J less stored change {change:g} J is not positive")
    return energy_out / spent * 100


def average(time, value, start, stop):
    """Time average of value from start to stop."""
    return integral(time, value, start, stop) / (stop - start)


def conduction_windows(time, on, threshold, skip, start):
    """Intervals in which a switch is commanded on, less the first skip seconds of each."""
    rises = edges(time, on, threshold, rising=True)
    falls = edges(time, on, threshold, rising=False)
    windows = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        stop = float(later[0]) if later.size else float(time[-1])
        if stop - rise > skip:
            windows.append((float(rise) + skip, stop))
    return windows


def gate_source(gate, drain, source):
    """Gate-source voltage of an NMOS whose source is the lower of its two channel ends."""
    return gate - np.minimum(drain, source)


def settled(time, gate, lx2, boost, begin, end, share=0.9):
    """First time from begin at which the floating driver has lifted the gate to share of its supply, else begin."""
    mask = (time >= begin) & (time <= end)
    reached = np.nonzero(mask & (gate - lx2 >= share * (boost - lx2)))[0]
    return float(time[reached[0]]) if reached.size else begin


def vgs_extremes(time, switches, threshold, skip, start):
    """Lowest gate-source voltage through every conduction, and highest after start, over all switches.

    switches is a list of (on, gate, drain, source, boost) arrays, drain being LX2 and boost the
    switch's BST node. Each conduction is judged from skip after its driver has settled, as the boot
    bench judges it, so the turn-on edge is left out. A gate that never settles is judged from skip
    after the command.
    """
    lowest, highest, counted = np.inf, -np.inf, 0
    for on, gate, drain, source, boost in switches:
        vgs = gate_source(gate, drain, source)
        for command, end in conduction_windows(time, on, threshold, 0, start):
            begin = settled(time, gate, drain, boost, command, end) + skip
            mask = (time >= begin) & (time <= end)
            if np.any(mask):
                lowest = min(lowest, float(np.min(vgs[mask])))
                counted += 1
        highest = max(highest, float(np.max(vgs[time >= start])))
    if not counted:
        raise WaveformError("no conduction of any output switch")
    return lowest, highest


def served(time, hungry, switch_on, threshold, start, stop):
    """True when, inside the window, the rail was or went hungry, its switch conducted, and the rail was satisfied again."""
    rises = list(edges(time, hungry, threshold, rising=True))
    if np.interp(start, time, hungry) > threshold:
        rises.insert(0, start)
    for rise in rises:
        if not start <= rise <= stop:
            continue
        falls = edges(time, hungry, threshold, rising=False)
        falls = falls[(falls > rise) & (falls <= stop)]
        if not falls.size:
            return False
        mask = (time >= rise) & (time <= falls[0])
        if np.any(switch_on[mask] > threshold):
            return True
    return False
