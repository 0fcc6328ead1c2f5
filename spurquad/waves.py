"""Frequency, phase, swing and settling measurements on sampled waveforms."""

import math
import os
from dataclasses import dataclass

import numpy as np

MIN_CYCLES = 3
SWING_MIN = 0.05
LOCK_TOLERANCE = 1e-3
LAG_MIN = 80.0
LAG_MAX = 100.0
HYSTERESIS = 0.1
FINAL_CYCLES = 10
SETTLED_FRACTION = 0.9
SETTLE_CYCLES = 10
SETTLE_TOLERANCE = 2e-3


class MeasureError(ValueError):
    pass


# Sample handling

def clip(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the run "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_values = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return clipped_time, clipped_values


def time_mean(time, values):
    area = np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2
    return area / (time[-1] - time[0])


def wrap_degrees(angle):
    return 180.0 - (180.0 - angle) % 360.0


# Zero crossings and cycles

def rising_crossings(time, values, level=None):
    """Rising crossings of level (the mean when None), each armed by a dip below 10% of the half range."""
    centred = values - (time_mean(time, values) if level is None else level)
    half_range = (centred.max() - centred.min()) / 2
    if half_range <= 0:
        return np.empty(0)
    arm_level = -HYSTERESIS * half_range

    candidates = np.flatnonzero((centred[:-1] < 0) & (centred[1:] >= 0))
    crossings = []
    armed_from = 0
    for k in candidates:
        if centred[armed_from:k + 1].min() < arm_level:
            fraction = -centred[k] / (centred[k + 1] - centred[k])
            crossings.append(time[k] + fraction * (time[k + 1] - time[k]))
            armed_from = k + 1
    return np.array(crossings)


def level_crossing(time, values, level):
    above = values >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if len(rising) == 0:
        raise MeasureError(f"never rises through {level:.3f} V")
    k = rising[0]
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def frequency(edges):
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycle_swings(time, values, edges):
    first = np.searchsorted(time, edges[:-1], side="right")
    last = np.searchsorted(time, edges[1:], side="left")
    ends = np.interp(edges, time, values)
    swings = []
    for k in range(len(edges) - 1):
        inside = values[first[k]:last[k]]
        high = max(ends[k], ends[k + 1], inside.max(initial=-np.inf))
        low = min(ends[k], ends[k + 1], inside.min(initial=np.inf))
        swings.append(high - low)
    return np.array(swings)


# Fundamental

def fundamental(time, values, freq):
    """Complex amplitude A exp(j phi) of A cos(w t + phi), over whole cycles of freq.

    The samples are taken as piecewise linear and integrated exactly, because
    ngspice steps are far from uniform around the edges.
    """
    omega = 2 * math.pi * freq
    phasor = np.exp(-1j * omega * time)
    slope = np.diff(values) / np.diff(time)
    boundary = (values[-1] * phasor[-1] - values[0] * phasor[0]) / (-1j * omega)
    ramps = np.sum(slope * np.diff(phasor)) / omega**2
    return 2 * (boundary + ramps) / (time[-1] - time[0])


# I/Q pair in one window

@dataclass
class Pair:
    freq: float = None
    q_freq: float = None
    start: float = None
    stop: float = None
    i_swing: float = None
    q_swing: float = None
    lag: float = None
    amp_ratio_db: float = None
    reason: str = ""

    @property
    def quadrature(self):
        return not self.reason

    @property
    def swing(self):
        return min(self.i_swing, self.q_swing)

    @property
    def phase_error(self):
        return wrap_degrees(self.lag - 90.0)


def last_cycles_start(time, i, settle, cycles):
    """Start of a window that holds the last cycles whole cycles of i, all after settle."""
    span, values = clip(time, i, settle, time[-1])
    edges = rising_crossings(span, values)
    if len(edges) < cycles + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole cycles of I after {settle * 1e9:.3g} ns, "
                           f"fewer than the {cycles} measured")
    first = edges[-(cycles + 1)]
    return max(settle, first - (edges[-1] - first) / cycles / 2)


def measure_pair(time, i, q, start, stop):
    span, i_values = clip(time, i, start, stop)
    q_values = clip(time, q, start, stop)[1]
    i_edges = rising_crossings(span, i_values)
    q_edges = rising_crossings(span, q_values)
    return assess(span, i_values, q_values, i_edges, q_edges)


def assess(time, i, q, i_edges, q_edges):
    pair = Pair()
    if len(i_edges) <= MIN_CYCLES:
        pair.reason = f"stalled core: I has {max(len(i_edges) - 1, 0)} whole cycles in the window"
        return pair

    # Every other figure is taken over I's cycles, so a stalled I leaves none.
    i_swing = cycle_swings(time, i, i_edges).mean()
    if i_swing <= SWING_MIN:
        pair.reason = f"stalled core: I swings {i_swing * 1e3:.1f} mVpp"
        return pair
    pair.freq = frequency(i_edges)
    pair.start, pair.stop = i_edges[0], i_edges[-1]
    pair.i_swing = i_swing
    pair.q_swing = cycle_swings(time, q, i_edges).mean()
    if len(q_edges) > MIN_CYCLES:
        pair.q_freq = frequency(q_edges)

    pair.reason = oscillation_fault(pair)
    if pair.reason:
        return pair

    cycles_time, i_cycles = clip(time, i, pair.start, pair.stop)
    q_cycles = clip(time, q, pair.start, pair.stop)[1]
    i_phasor = fundamental(cycles_time, i_cycles, pair.freq)
    q_phasor = fundamental(cycles_time, q_cycles, pair.freq)
    pair.lag = wrap_degrees(math.degrees(np.angle(i_phasor) - np.angle(q_phasor)))
    pair.amp_ratio_db = 20 * math.log10(abs(i_phasor) / abs(q_phasor))
    pair.reason = phase_fault(pair.lag)
    return pair


def oscillation_fault(pair):
    if pair.q_swing <= SWING_MIN:
        return f"stalled core: Q swings {pair.q_swing * 1e3:.1f} mVpp"
    if pair.q_freq is None:
        return f"not locked: Q has fewer than {MIN_CYCLES} whole cycles in the window"
    if abs(pair.q_freq / pair.freq - 1) > LOCK_TOLERANCE:
        return f"not locked: I at {pair.freq / 1e9:.4f} GHz, Q at {pair.q_freq / 1e9:.4f} GHz"
    return ""


def phase_fault(lag):
    if LAG_MIN <= lag <= LAG_MAX:
        return ""
    if abs(lag) < 45:
        return f"in phase: Q lags I by {lag:.1f} degrees"
    if lag < 0:
        return f"Q leading: Q leads I by {-lag:.1f} degrees"
    return f"Q lags I by {lag:.1f} degrees, outside {LAG_MIN:.0f} to {LAG_MAX:.0f}"


# Worst-case picks

def largest_step_pct(freqs):
    pairs = zip(freqs[:-1], freqs[1:])
    return max(100 * (max(a, b) / min(a, b) - 1) for a, b in pairs)


def largest_gap_pct(freqs, low, high):
    """Largest step between successive frequencies, all bands together, over the gaps that touch low to high."""
    ordered = sorted(freqs)
    gaps = [100 * (upper / lower - 1) for lower, upper in zip(ordered[:-1], ordered[1:])
            if upper >= low and lower <= high]
    return max(gaps) if gaps else None


@dataclass
class Tuning:
    top: float
    bottom: float
    step_max: float
    gap_max: float | None  # None where no gap touches the target band


def band_figures(bands, low, high):
    """Top and bottom over every band, the step within the bands that reach into low to high, and the gap.

    A band wholly outside low to high serves no frequency there. Where none reaches into it, every band's
    step is taken, so a point whose range misses the target band still has a step figure.
    """
    every = [freq for band in bands for freq in band]
    serving = [band for band in bands if max(band) >= low and min(band) <= high] or bands
    return Tuning(max(every), min(every), max(largest_step_pct(band) for band in serving),
                  largest_gap_pct(every, low, high))


def later(*times):
    return max(times)


# Start-up

def settle_time(time, values, start, label):
    """End of the first cycle from which every cycle swings 90% of the final swing or more."""
    span_time, span_values = clip(time, values, start, time[-1])
    edges = rising_crossings(span_time, span_values)
    if len(edges) <= FINAL_CYCLES:
        raise MeasureError(f"{label} has {max(len(edges) - 1, 0)} whole cycles after en, "
                           f"fewer than {FINAL_CYCLES}")
    swings = cycle_swings(span_time, span_values, edges)
    periods = np.diff(edges)
    final = swings[-FINAL_CYCLES:].mean()
    if final <= SWING_MIN:
        raise MeasureError(f"{label} does not oscillate, final swing {final * 1e3:.1f} mVpp")

    # A cycle much longer than the final period holds a dropout that the
    # crossing hysteresis merged away, so it counts as not settled.
    low = (swings < SETTLED_FRACTION * final) | (periods > 1.5 * periods[-FINAL_CYCLES:].mean())
    if low[-1]:
        raise MeasureError(f"{label} is below 90% of its final swing in the last cycle")
    settled = np.flatnonzero(low)[-1] + 1 if low.any() else 0
    return edges[settled + 1]


def lead_fault(time, i, q, start):
    """Why I does not lead Q in quadrature over the last 10 cycles, or empty."""
    span, i_values = clip(time, i, start, time[-1])
    q_values = clip(time, q, start, time[-1])[1]
    i_edges = rising_crossings(span, i_values)
    if len(i_edges) <= FINAL_CYCLES:
        return f"stalled core: I has fewer than {FINAL_CYCLES} whole cycles after en"

    # A lead anywhere in 0 to 180 degrees would pass an in-phase lock on a
    # hair of lag, so the quadrature window is asked for instead.
    i_edges = i_edges[-FINAL_CYCLES - 1:]
    q_edges = rising_crossings(span, q_values)
    q_edges = q_edges[(q_edges >= i_edges[0]) & (q_edges <= i_edges[-1])]
    return assess(span, i_values, q_values, i_edges, q_edges).reason


# Code-change settling

@dataclass
class Settling:
    after: float = None
    reason: str = ""


def settling(time, i, q, change, target, tolerance=SETTLE_TOLERANCE, cycles=SETTLE_CYCLES):
    """Time from change until I and Q stay locked in quadrature within tolerance of target.

    Windows of cycles I cycles slide one cycle at a time from the change. The
    pair has settled at the end of the first window from which every later
    window passes, and that run of windows must cover at least 2 cycles I
    cycles, or the end of the run is not taken as settled.
    """
    span, i_values = clip(time, i, change, time[-1])
    q_values = clip(time, q, change, time[-1])[1]
    i_edges = rising_crossings(span, i_values)
    q_edges = rising_crossings(span, q_values)
    windows = len(i_edges) - cycles
    if windows < cycles + 1:
        return Settling(reason=f"I has {max(len(i_edges) - 1, 0)} whole cycles after the change, "
                               f"fewer than {2 * cycles}")

    faults = []
    for k in range(windows):
        window_i = i_edges[k:k + cycles + 1]
        window_q = q_edges[(q_edges >= window_i[0]) & (q_edges <= window_i[-1])]
        faults.append(window_fault(span, i_values, q_values, window_i, window_q, target, tolerance))

    if faults[-1]:
        return Settling(reason=f"last {cycles} cycles: {faults[-1]}")
    failing = [k for k, fault in enumerate(faults) if fault]
    first = failing[-1] + 1 if failing else 0
    if windows - first < cycles + 1:
        return Settling(reason=f"settled only over the last {windows - first + cycles - 1} cycles, "
                               f"fewer than {2 * cycles}")
    return Settling(after=i_edges[first + cycles] - change)


def window_fault(time, i, q, i_edges, q_edges, target, tolerance):
    pair = assess(time, i, q, i_edges, q_edges)
    if pair.reason:
        return pair.reason
    offset = pair.freq / target - 1
    if abs(offset) > tolerance:
        return (f"I at {pair.freq / 1e9:.4f} GHz, {100 * offset:+.2f}% from the settled "
                f"{target / 1e9:.4f} GHz")
    return ""


def read_text_lines(folder, name, missing=""):
    """Stripped lines of a small text file that a deck wrote; missing is added to a read error."""
    path = os.path.join(folder, name)
    try:
        with open(path, encoding="ascii") as handle:
            return [line.strip() for line in handle.read().splitlines()]
    except OSError as error:
        raise MeasureError(f"{name}: cannot read ({error.strerror}){missing}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{name}: cannot read (not text){missing}") from None
