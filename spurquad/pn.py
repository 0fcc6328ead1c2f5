"""Phase noise of the I core from its impulse sensitivity and frozen-bias .noise densities."""

import math
import os
from dataclasses import dataclass, field

import numpy as np

from spurquad import raw, waves

# The limit is quoted at 1 MHz, which is where .noise samples density_1mhz.
OFFSET_HZ = 1e6

# tb and din mirror ta and dip, and the Q core mirrors the I core.
MIRRORS = 4

NODES = {"_t": "timing", "_d": "drain"}
PHASES_PER_NODE = 24
INJECTIONS = 52
MIN_INJECTIONS = 3

# trapezoid current pulse, 10 ps rise, 10 ps flat, 10 ps fall
PULSE_S = 30e-12
CENTROID_S = 15e-12

# fit windows in cycles, residual limit as a fraction of the period
BEFORE = 5.0
SETTLE = 5.0
AFTER = 9.5
MIN_FIT = 3
RESIDUAL_LIMIT = 1e-3
PERIOD_TOLERANCE = 0.01

CYCLE_FILE = "pn_cycle.csv"
NOISE_FILE = "pn_noise.csv"
SCHEDULE_FILE = "pn_schedule.csv"
INJECT_FILE = "pn_inject.raw"
NOISE_HEADER = "node,phase,density_1mhz,density_1ghz"
SCHEDULE_HEADER = "source,time_s,charge_c"


@dataclass
class Injection:
    source: str
    line: int
    node: str
    time: float
    charge: float
    phase: float = None
    h: float = None


@dataclass
class Node:
    name: str
    phases: np.ndarray
    white: np.ndarray
    flicker: np.ndarray
    h: np.ndarray = None
    white_power: float = None
    flicker_power: float = None

    @property
    def power(self):
        return self.white_power + self.flicker_power


@dataclass
class Estimate:
    period: float
    nodes: list
    injections: list = field(default_factory=list)
    l1m_dbc: float = None

    @property
    def power(self):
        return sum(node.power for node in self.nodes)


# csv files written by the deck's echo lines

def read_lines(folder, name, header, count):
    """The rows after the header, split at commas, each with its line number."""
    lines = waves.read_text_lines(folder, name)
    while lines and not lines[-1]:
        lines.pop()
    if not lines:
        raise waves.MeasureError(f"{name}: empty")
    if lines[0] != header:
        raise waves.MeasureError(f"{name}: header is {lines[0][:60]!r}, expected {header!r}")
    if len(lines) - 1 != count:
        raise waves.MeasureError(f"{name}: {len(lines) - 1} rows, expected {count}")

    columns = header.count(",") + 1
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = [text.strip() for text in line.split(",")]
        if len(fields) != columns or not all(fields):
            raise waves.MeasureError(f"{name} line {line_number}: garbled row {line[:60]!r}")
        rows.append((line_number, fields))
    return rows


def number(name, line, text, label):
    try:
        value = float(text)
    except ValueError:
        raise waves.MeasureError(f"{name} line {line}: {label} is not a number ({text[:30]!r})") from None
    if not math.isfinite(value):
        raise waves.MeasureError(f"{name} line {line}: {label} is not finite ({text})")
    return value


def read_period(folder):
    lines = [line for line in waves.read_text_lines(folder, CYCLE_FILE) if line]
    if len(lines) != 1:
        raise waves.MeasureError(f"{CYCLE_FILE}: {len(lines)} lines, expected one")

    label, _, text = lines[0].partition(",")
    if label.strip() != "period_s":
        raise waves.MeasureError(f"{CYCLE_FILE}: garbled line {lines[0][:60]!r}, expected period_s first")
    period = number(CYCLE_FILE, 1, text.strip(), "period_s")
    if period <= 0:
        raise waves.MeasureError(f"{CYCLE_FILE}: period_s must be positive, not {text.strip()}")
    return period


def read_densities(folder):
    found = {name: [] for name in NODES.values()}
    for line, (node, *texts) in read_lines(folder, NOISE_FILE, NOISE_HEADER, 2 * PHASES_PER_NODE):
        if node not in found:
            raise waves.MeasureError(f"{NOISE_FILE} line {line}: node {node[:30]!r} is neither "
                                     f"{' nor '.join(found)}")
        phase, low, high = (number(NOISE_FILE, line, text, label) for text, label in
                            zip(texts, ("phase", "density_1mhz", "density_1ghz")))
        if not 0 <= phase < 1:
            raise waves.MeasureError(f"{NOISE_FILE} line {line}: phase {phase:g} is outside 0 to 1")
        if low < 0 or high < 0:
            raise waves.MeasureError(f"{NOISE_FILE} line {line}: negative noise density")
        found[node].append((phase, low, high))

    nodes = []
    for name, rows in found.items():
        if len(rows) != PHASES_PER_NODE:
            raise waves.MeasureError(f"{NOISE_FILE}: {len(rows)} rows for the {name} node, "
                                     f"expected {PHASES_PER_NODE}")
        phases, low, high = np.array(sorted(rows)).T
        if np.any(np.diff(phases) <= 0):
            raise waves.MeasureError(f"{NOISE_FILE}: the {name} node repeats a phase")

        # 1 GHz is taken as the white floor, the excess at 1 MHz as flicker
        white = high**2
        flicker = np.maximum(low**2 - high**2, 0.0)
        nodes.append(Node(name, phases, white, flicker))
    return nodes


def read_schedule(folder):
    injections = []
    for line, (source, time_text, charge_text) in read_lines(folder, SCHEDULE_FILE, SCHEDULE_HEADER,
                                                            INJECTIONS):
        node = NODES.get(source[-2:].lower())
        if node is None:
            raise waves.MeasureError(f"{SCHEDULE_FILE} line {line}: source {source[:30]!r} ends in "
                                     f"neither {' nor '.join(NODES)}")
        start = number(SCHEDULE_FILE, line, time_text, "time_s")
        charge = number(SCHEDULE_FILE, line, charge_text, "charge_c")
        if start < 0:
            raise waves.MeasureError(f"{SCHEDULE_FILE} line {line}: negative time_s {time_text}")
        if charge == 0:
            raise waves.MeasureError(f"{SCHEDULE_FILE} line {line}: zero charge")
        injections.append(Injection(source, line, node, start + CENTROID_S, charge))

    for name in NODES.values():
        count = sum(injection.node == name for injection in injections)
        if count < MIN_INJECTIONS:
            raise waves.MeasureError(f"{SCHEDULE_FILE}: {count} injections into the {name} node, "
                                     f"at least {MIN_INJECTIONS} needed")
    return injections


def read_crossings(folder):
    data = raw.read(os.path.join(folder, INJECT_FILE))
    time = data.vector("time")
    drain = data.vector("v(xdut.dip)") - data.vector("v(xdut.din)")

    # The differential is symmetric about 0, and 0 is the level the deck
    # took its bias phases from.
    return time, waves.rising_crossings(time, drain, level=0.0)


# Impulse sensitivity

def check_spacing(injections, period):
    ordered = sorted(injections, key=lambda injection: injection.time)
    gap = max(AFTER * period, BEFORE * period + PULSE_S)
    for first, second in zip(ordered[:-1], ordered[1:]):
        if second.time - first.time <= gap:
            raise waves.MeasureError(
                f"{SCHEDULE_FILE} lines {first.line} and {second.line}: injections {first.time * 1e9:.3f} ns "
                f"and {second.time * 1e9:.3f} ns are closer than the {gap * 1e9:.3f} ns their fits need")


def fit_line(cycles, times, period, label):
    slope, intercept = np.polyfit(cycles, times, 1)
    residual = np.abs(times - (intercept + slope * cycles)).max()
    if residual > RESIDUAL_LIMIT * period:
        raise waves.MeasureError(f"crossings {label} stray {residual * 1e12:.3f} ps from a line")
    if abs(slope / period - 1) > PERIOD_TOLERANCE:
        raise waves.MeasureError(f"crossings {label} repeat every {slope * 1e12:.2f} ps, "
                                 f"not the period of {period * 1e12:.2f} ps")
    return slope, intercept


def sensitivity(crossings, period, injection):
    when = injection.time
    where = f"injection {injection.source} at {when * 1e9:.3f} ns ({SCHEDULE_FILE} line {injection.line})"
    last = np.searchsorted(crossings, when) - 1
    if last < 0:
        raise waves.MeasureError(f"no rising crossing before {where}")

    # A crossing while the pulse is on has taken part of the kick, so it is
    # counted for the phase but left out of the fit.
    before = (crossings >= when - BEFORE * period) & (crossings < when - CENTROID_S)
    after = (crossings > when + SETTLE * period) & (crossings < when + AFTER * period)
    for mask, label in ((before, "before"), (after, "after")):
        if mask.sum() < MIN_FIT:
            raise waves.MeasureError(f"{mask.sum()} rising crossings in the fit window {label} {where}, "
                                     f"at least {MIN_FIT} needed")

    # A lost or doubled cycle would shift every later count by one.
    span = crossings[np.flatnonzero(before)[0]:np.flatnonzero(after)[-1] + 1]
    steps = np.diff(span) / period
    if np.any((steps < 0.5) | (steps > 1.5)):
        raise waves.MeasureError(f"a cycle is lost or doubled around {where}")

    cycles = np.arange(len(crossings)) - last
    slope_before, start_before = fit_line(cycles[before], crossings[before], period, f"before {where}")
    slope_after, start_after = fit_line(cycles[after], crossings[after], period, f"after {where}")

    # both lines are read at the injection itself
    at = (when - crossings[last]) / period
    shift = (start_after + slope_after * at) - (start_before + slope_before * at)
    injection.phase = at % 1.0
    injection.h = -2 * math.pi * shift / period / injection.charge


# Phase noise

def trapezoid_weights(phases):
    return ((np.roll(phases, -1) - np.roll(phases, 1)) % 1.0) / 2


def node_powers(node, injections):
    ordered = sorted((injection.phase, injection.h) for injection in injections)
    phases, h = np.array(ordered).T
    node.h = np.interp(node.phases, phases, h, period=1.0)
    weights = trapezoid_weights(node.phases)
    node.white_power = float(np.sum(weights * node.h**2 * node.white))
    node.flicker_power = float(np.sum(weights * node.h * np.sqrt(node.flicker))) ** 2


# Hajimiri and Lee, "A general theory of phase noise in electrical oscillators",
# IEEE JSSC 1998, with h the ISF over q_max.
def phase_noise_dbc(power):
    return 10 * math.log10(MIRRORS * power / (2 * (2 * math.pi * OFFSET_HZ) ** 2))


def estimate(folder):
    period = read_period(folder)
    nodes = read_densities(folder)
    injections = read_schedule(folder)
    check_spacing(injections, period)
    time, crossings = read_crossings(folder)
    last = max(injection.time for injection in injections) + AFTER * period
    if time[-1] < last:
        raise waves.MeasureError(f"{INJECT_FILE} ends at {time[-1] * 1e9:.3f} ns, before the last "
                                 f"fit window closes at {last * 1e9:.3f} ns")

    for injection in injections:
        sensitivity(crossings, period, injection)
    for node in nodes:
        node_powers(node, [injection for injection in injections if injection.node == node.name])

    result = Estimate(period, nodes, injections)
    if result.power <= 0:
        raise waves.MeasureError("the noise densities or the impulse sensitivity are all zero")
    result.l1m_dbc = phase_noise_dbc(result.power)
    return result
