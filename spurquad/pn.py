"""Phase noise of the locked pair from its impulse sensitivity and the noise of the ISF-weighted node currents.

The cycle deck measures the ISF of the I core's two timing nodes and a drain
by charge injection. The noise deck holds every core node at its voltage at
one frozen phase and takes the noise of the ISF-weighted sum of their
short-circuit currents, so each source's contributions to the nodes it reaches
add with their signs before squaring. nbias, vcg and the coupling gates are
followed on their own with signed transfers, and the bias path is checked a
second way, as df/d(iref) times the noise referred to the iref pin.
"""

import math
import os
from dataclasses import dataclass

import numpy as np

from spurquad import raw, waves

OFFSET_HZ = 1e6

# Each node's ISF is a measured one shifted by a fraction of a cycle: Q a
# quarter cycle behind I, and din half a cycle from dip. ta and tb are both
# measured, since the drawn halves differ enough to move the steep edge of the
# ISF at the switching instant, and each carries its own ISF into Q.
SYMMETRY = {
    "ta": ("ta", 0.0), "tb": ("tb", 0.0), "qa": ("ta", -0.25), "qb": ("tb", -0.25),
    "dip": ("dip", 0.0), "din": ("dip", 0.5), "dqp": ("dip", -0.25), "dqn": ("dip", 0.25),
}
MEASURED = ("ta", "tb", "dip")
NODES = tuple(SYMMETRY)
GATES = ("ga_iq", "gb_iq", "ga_qi", "gb_qi")
NODE_VECTORS = {name: f"v(xdut.{name})" for name in NODES}
GATE_VECTORS = {name: f"v(xdut.xqcore.{name})" for name in GATES}

# Nets whose noise is followed on its own, with the signs of its transfer kept
# across the cycle: the bias, and the gate bias and rppd of the coupling pairs.
SPLIT_NETS = {"nbias": "xdut.nbias", "vcg": "xdut.vcg", **{name: f"xdut.xqcore.{name}" for name in GATES}}
PAIRS = [(first, second) for index, first in enumerate(SPLIT_NETS) for second in list(SPLIT_NETS)[index:]]

# 16 phases a cycle and four around each switching instant of I and Q
FINE = (-1 / 32, -1 / 64, 1 / 64, 1 / 32)
NOISE_PHASES = np.array(sorted(set(np.round(
    [step / 16 for step in range(16)]
    + [(centre + offset) % 1.0 for centre in (0.0, 0.25, 0.5, 0.75) for offset in FINE], 9))))

MIN_INJECTIONS = 16
SPOT_TOLERANCE = 0.1

# centroid of the trapezoid current pulse, 10 ps rise, 10 ps flat, 10 ps fall
CENTROID_S = 15e-12

# Crossings are fitted from the rising crossing numbered FIT_START_CYCLES on
# (counted from 0), leaving out SETTLE cycles after each injection. The
# background is a cubic spline with a knot every KNOT_CYCLES. The windows are
# counted in cycles, since the cycle deck's free runs are, so that a slow
# corner fits as well as a fast one.
FIT_START_CYCLES = 8
SETTLE = 1.5
KNOT_CYCLES = 12
MIN_SEGMENT = 2
RESIDUAL_LIMIT = 2e-4

# the reference step, and the rising crossings (first and last, counted from
# 0) over which its period is compared; the deck's free runs last 25 cycles
REFERENCE_STEP_A = 1e-6
REFERENCE_WINDOW_CYCLES = (12, 22)

# the noise deck's gains are the ISF in rad/pC
GAIN_SCALE = 1e-12

SCHEDULE_FILE = "pn_schedule.csv"
INJECT_FILE = "pn_inject.raw"
REFERENCE_FILE = "pn_reference.raw"
NOISE_FILE = "pn_noise.csv"
TRANSFER_FILE = "pn_transfer.csv"
SPLIT_FILE = "pn_split.csv"
SCHEDULE_HEADER = "source,time_s,charge_c"
NOISE_HEADER = "phase,sum_1mhz,sum_1ghz"
TRANSFER_HEADER = "net,phase,real_1mhz,imag_1mhz,real_1ghz,imag_1ghz"
SPLIT_HEADER = "first,second,density_1mhz,density_1ghz"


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
class Spot:
    node: str
    phase: float
    h: float
    predicted: float
    error: float


@dataclass
class Cycle:
    period: float
    injections: list
    isf: dict
    spots: list
    frozen: dict
    tuning: float


@dataclass
class Estimate:
    white: float
    slow: float
    split: float
    bias: float
    check: float

    @property
    def total(self):
        # The bias path enters with the larger of its two figures.
        return self.white + self.slow + self.split + max(self.check - self.bias, 0.0)

    @property
    def l1m_dbc(self):
        return phase_noise_dbc(self.total)

    @property
    def bias_share_dbc(self):
        return phase_noise_dbc(self.bias)

    @property
    def bias_check_dbc(self):
        return phase_noise_dbc(self.check)


# Hajimiri and Lee, "A general theory of phase noise in electrical oscillators",
# IEEE JSSC 1998, with h the ISF over q_max in rad/C and power the phase
# diffusion rate in rad^2/s per unit bandwidth.
def phase_noise_dbc(power):
    if power <= 0:
        raise waves.MeasureError("zero phase noise power")
    return 10 * math.log10(power / (2 * (2 * math.pi * OFFSET_HZ) ** 2))


# csv files written by the decks' echo lines

def read_rows(folder, name, header, count=None):
    """The rows after the header as lists of numbers, each with its line number."""
    lines = waves.read_text_lines(folder, name)
    while lines and not lines[-1]:
        lines.pop()
    if not lines:
        raise waves.MeasureError(f"{name}: empty")
    if lines[0] != header:
        raise waves.MeasureError(f"{name}: header is {lines[0][:60]!r}, expected {header!r}")
    if count is not None and len(lines) - 1 != count:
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


def numbers(name, header, line, fields):
    return [number(name, line, text, label) for text, label in zip(fields, header.split(","))]


def read_schedule(folder):
    injections = []
    for line, (source, time_text, charge_text) in read_rows(folder, SCHEDULE_FILE, SCHEDULE_HEADER):
        node = source.lower().removeprefix("iinject_")
        if node not in SYMMETRY or node == source.lower():
            raise waves.MeasureError(f"{SCHEDULE_FILE} line {line}: source {source[:30]!r} injects into "
                                     f"no core node")
        start = number(SCHEDULE_FILE, line, time_text, "time_s")
        charge = number(SCHEDULE_FILE, line, charge_text, "charge_c")
        if start < 0:
            raise waves.MeasureError(f"{SCHEDULE_FILE} line {line}: negative time_s {time_text}")
        if charge == 0:
            raise waves.MeasureError(f"{SCHEDULE_FILE} line {line}: zero charge")
        injections.append(Injection(source, line, node, start + CENTROID_S, charge))

    for name in MEASURED:
        count = sum(injection.node == name for injection in injections)
        if count < MIN_INJECTIONS:
            raise waves.MeasureError(f"{SCHEDULE_FILE}: {count} injections into {name}, "
                                     f"at least {MIN_INJECTIONS} needed")
    times = [injection.time for injection in injections]
    if any(second <= first for first, second in zip(times[:-1], times[1:])):
        raise waves.MeasureError(f"{SCHEDULE_FILE}: injection times do not increase")
    return injections


def drain_crossings(data):
    time = data.vector("time")
    drain = data.vector("v(xdut.dip)") - data.vector("v(xdut.din)")
    return time, waves.rising_crossings(time, drain, level=0.0)


# Impulse sensitivity

def spline_basis(cycles, knots):
    """Cubic spline in the truncated power basis, on cycles scaled to knot spacings."""
    x = cycles / KNOT_CYCLES
    columns = [np.ones_like(x), x, x**2, x**3]
    columns += [np.clip(x - knot, 0, None) ** 3 for knot in knots]
    return np.column_stack(columns)


def sensitivities(crossings, injections, period):
    """Phase and h of every injection, from one fit of the rising crossings.

    The crossings are a smooth background, which takes up the slow drift of the
    period, plus one step at each injection. Crossings within SETTLE cycles
    after an injection are left out.
    """
    times = np.array([injection.time for injection in injections])
    before = np.searchsorted(times, crossings)
    since = crossings - np.where(before > 0, times[np.maximum(before - 1, 0)], -np.inf)
    until = np.where(before < len(times), times[np.minimum(before, len(times) - 1)], np.inf) - crossings
    counted = np.arange(len(crossings)) >= FIT_START_CYCLES
    use = counted & (since > SETTLE * period) & (until > CENTROID_S)

    segments = np.bincount(before[use], minlength=len(times) + 1)
    short = np.flatnonzero(segments < MIN_SEGMENT)
    if short.size:
        index = short[0]
        where = "before the first injection" if index == 0 else \
            f"after injection {injections[index - 1].source} ({SCHEDULE_FILE} line {injections[index - 1].line})"
        raise waves.MeasureError(f"{segments[index]} settled rising crossings {where}, "
                                 f"at least {MIN_SEGMENT} needed")

    cycles = np.arange(len(crossings), dtype=float)
    span = cycles[use][-1] - cycles[use][0]
    knots = np.arange(1, span / KNOT_CYCLES) + cycles[use][0] / KNOT_CYCLES
    steps = (before[use][:, None] > np.arange(len(times))[None, :]).astype(float)
    matrix = np.hstack([spline_basis(cycles[use], knots), steps])
    solution, *_ = np.linalg.lstsq(matrix, crossings[use], rcond=None)
    residual = np.abs(crossings[use] - matrix @ solution).max()
    if residual > RESIDUAL_LIMIT * period:
        raise waves.MeasureError(f"rising crossings stray {residual * 1e12:.3f} ps from the fit, "
                                 f"more than {RESIDUAL_LIMIT * period * 1e12:.3f} ps")

    jumps = solution[-len(times):]
    for injection, jump in zip(injections, jumps):
        last = np.searchsorted(crossings, injection.time) - 1
        if last < 0:
            raise waves.MeasureError(f"no rising crossing before injection {injection.source} "
                                     f"({SCHEDULE_FILE} line {injection.line})")
        injection.phase = ((injection.time - crossings[last]) / period) % 1.0
        injection.h = -2 * math.pi * jump / period / injection.charge
    return residual


def periodic_isf(injections):
    """phase -> h by periodic linear interpolation of one node's injections."""
    ordered = sorted((injection.phase, injection.h) for injection in injections)
    phases, h = np.array(ordered).T
    if np.any(np.diff(phases) <= 0):
        raise waves.MeasureError(f"two injections into {injections[0].node} at one phase")
    return lambda phase: np.interp(np.asarray(phase) % 1.0, phases, h, period=1.0)


def node_isf(measured, node, phases):
    base, shift = SYMMETRY[node]
    return measured[base](np.asarray(phases) + shift)


def spot_checks(measured, injections):
    spots = []
    for injection in injections:
        if injection.node in MEASURED:
            continue
        predicted = float(node_isf(measured, injection.node, injection.phase))
        peak = np.abs(measured[SYMMETRY[injection.node][0]](NOISE_PHASES)).max()
        spots.append(Spot(injection.node, injection.phase, injection.h, predicted,
                          abs(injection.h - predicted) / peak))
    if not spots:
        raise waves.MeasureError(f"{SCHEDULE_FILE}: no spot injection checks the symmetry")
    return spots


def check_spots(spots):
    if not spots:
        raise waves.MeasureError("no spot injection checks the symmetry")
    worst = max(spots, key=lambda spot: spot.error)
    if worst.error > SPOT_TOLERANCE:
        raise waves.MeasureError(f"the spot injection into {worst.node} at phase {worst.phase:.4f} differs "
                                 f"from the symmetric ISF by {100 * worst.error:.1f} % of the peak, more than "
                                 f"{100 * SPOT_TOLERANCE:.0f} %")


# Frozen phases and the reference step

def frozen_voltages(data, crossings, first_injection):
    """Every held net's voltage at each noise phase of the last free cycle before the first injection."""
    last = np.searchsorted(crossings, first_injection - CENTROID_S) - 1
    if last < max(1, FIT_START_CYCLES):
        raise waves.MeasureError(f"{INJECT_FILE}: no settled free-running cycle before the first injection")
    start, stop = crossings[last - 1], crossings[last]
    times = start + NOISE_PHASES * (stop - start)
    time = data.vector("time")
    return {name: np.interp(times, time, data.vector(vector))
            for name, vector in {**NODE_VECTORS, **GATE_VECTORS}.items()}


def window_period(crossings, label):
    start, stop = REFERENCE_WINDOW_CYCLES
    if crossings.size <= stop:
        raise waves.MeasureError(f"{label}: {crossings.size} rising crossings, {stop + 1} needed for the "
                                 f"window of crossings {start} to {stop}")
    inside = crossings[start:stop + 1]
    slope, _ = np.polyfit(np.arange(inside.size), inside, 1)
    return slope


def tuning_slope(folder, crossings):
    """df/d(iref) in Hz/A, from the period with and without the reference step."""
    _, stepped = drain_crossings(raw.read(os.path.join(folder, REFERENCE_FILE)))
    nominal = window_period(crossings, INJECT_FILE)
    with_step = window_period(stepped, REFERENCE_FILE)
    return (1 / with_step - 1 / nominal) / REFERENCE_STEP_A


def read_cycle(folder):
    injections = read_schedule(folder)
    data = raw.read(os.path.join(folder, INJECT_FILE))
    _, crossings = drain_crossings(data)
    free = crossings[FIT_START_CYCLES:][crossings[FIT_START_CYCLES:] < injections[0].time]
    if free.size < 5:
        raise waves.MeasureError(f"{INJECT_FILE}: {free.size} free-running cycles before the first injection")
    period = float(np.mean(np.diff(free[-5:])))

    sensitivities(crossings, injections, period)
    measured = {name: periodic_isf([injection for injection in injections if injection.node == name])
                for name in MEASURED}
    isf = {node: node_isf(measured, node, NOISE_PHASES) for node in NODES}
    spots = spot_checks(measured, injections)
    frozen = frozen_voltages(data, crossings, injections[0].time)
    return Cycle(period, injections, isf, spots, frozen, tuning_slope(folder, crossings))


# Noise deck

BANDS = 4
CODES = 16


def setting_control(band, code):
    """Control lines that put the noise deck on the cycle deck's band and code: each trim and code
    pin's level from the deck's supply, then a fresh circuit with them."""
    if not (isinstance(band, int) and 0 <= band < BANDS):
        raise waves.MeasureError(f"band {band!r} is outside 0 to {BANDS - 1}")
    if not (isinstance(code, int) and 0 <= code < CODES):
        raise waves.MeasureError(f"code {code!r} is outside 0 to {CODES - 1}")
    bits = {"trim_level0": band & 1, "trim_level1": band >> 1 & 1,
            **{f"code_level{bit}": code >> bit & 1 for bit in range(4)}}
    lines = []
    for name, bit in bits.items():
        lines += [f"let setting_level = {bit}*supply", f"alterparam {name} = $&setting_level"]
    return lines + ["reset"]


def noise_control(cycle, band, code):
    """Control lines of the noise deck: the cycle deck's band and code, the split nets' own noise,
    then one noise run and one ac run a split net at each phase."""
    # ac lin 2 returns only its first frequency, so ac runs by decades, 1 GHz being the fourth point.
    lines = setting_control(band, code) + [
        "optran 0 1 1 0 0 0", "alter vvg acmag = 0",
        f'echo "{NOISE_HEADER}" > {NOISE_FILE}', f'echo "{TRANSFER_HEADER}" > {TRANSFER_FILE}']
    for index, phase in enumerate(NOISE_PHASES):
        lines.append(f"* phase {phase:.6f}")
        for name in NODES + GATES:
            lines.append(f"alter vhold_{name} dc = {cycle.frozen[name][index]:.6f}")
        for name in NODES:
            lines.append(f"alter esum_{name} gain = {cycle.isf[name][index] * GAIN_SCALE:.6e}")
        if index == 0:
            lines += split_control()
        lines += ["noise v(sum) vvg lin 2 1e6 1e9", "setplot previous",
                  "let low = onoise_spectrum[0]", "let high = onoise_spectrum[1]",
                  f'echo "{phase:.6f},$&low,$&high" >> {NOISE_FILE}']
        for name in SPLIT_NETS:
            lines += [f"alter iinject_{name} acmag = 1", "ac dec 1 1e6 1e9", f"alter iinject_{name} acmag = 0",
                      "let transfer = v(sum)",
                      "let real_low = real(transfer[0])", "let imag_low = imag(transfer[0])",
                      "let real_high = real(transfer[3])", "let imag_high = imag(transfer[3])",
                      f'echo "{name},{phase:.6f},$&real_low,$&imag_low,$&real_high,$&imag_high" >> {TRANSFER_FILE}']
    return lines


def split_control():
    """The split nets' short-circuit noise with all of them held at their own voltages, alone and in
    pairs, and nbias's noise referred to iref."""
    lines = ["op", f'echo "{SPLIT_HEADER}" > {SPLIT_FILE}']
    for name, net in SPLIT_NETS.items():
        lines += [f"let voltage = v({net})", f"alter vsplit_{name} dc = $&voltage"]
    lines += [f"alter rsplit_{name} = 1" for name in SPLIT_NETS]
    for first, second in PAIRS:
        lines += [f"alter epair_{name} gain = {int(name in (first, second))}" for name in SPLIT_NETS]
        lines += ["noise v(pair) vvg lin 2 1e6 1e9", "setplot previous",
                  "let low = onoise_spectrum[0]", "let high = onoise_spectrum[1]",
                  f'echo "{first},{second},$&low,$&high" >> {SPLIT_FILE}']
    lines += [f"alter rsplit_{name} = 1e12" for name in SPLIT_NETS]
    return lines + ["noise v(xdut.nbias) iprobe lin 2 1e6 1e9", "setplot previous",
                    "let low = inoise_spectrum[0]", "let high = inoise_spectrum[1]",
                    f'echo "iref,iref,$&low,$&high" >> {SPLIT_FILE}']


# Phase noise

def trapezoid_weights(phases):
    return ((np.roll(phases, -1) - np.roll(phases, 1)) % 1.0) / 2


def read_noise(folder):
    rows = read_rows(folder, NOISE_FILE, NOISE_HEADER, len(NOISE_PHASES))
    table = np.array([numbers(NOISE_FILE, NOISE_HEADER, line, fields) for line, fields in rows])
    if not np.allclose(table[:, 0], NOISE_PHASES, atol=2e-6):
        raise waves.MeasureError(f"{NOISE_FILE}: phases differ from the noise phases")
    if np.any(table[:, 1:] < 0):
        raise waves.MeasureError(f"{NOISE_FILE}: negative noise density")
    return table[:, 1:]


def read_transfers(folder):
    """net -> (low, high), complex transfers at 1 MHz and 1 GHz at each noise phase."""
    found = {name: [] for name in SPLIT_NETS}
    header = TRANSFER_HEADER.split(",", 1)[1]
    for line, (net, *fields) in read_rows(folder, TRANSFER_FILE, TRANSFER_HEADER, len(SPLIT_NETS) * len(NOISE_PHASES)):
        if net not in found:
            raise waves.MeasureError(f"{TRANSFER_FILE} line {line}: unknown net {net[:30]!r}")
        found[net].append(numbers(TRANSFER_FILE, header, line, fields))

    transfers = {}
    for net, rows in found.items():
        table = np.array(rows)
        if len(rows) != len(NOISE_PHASES) or not np.allclose(table[:, 0], NOISE_PHASES, atol=2e-6):
            raise waves.MeasureError(f"{TRANSFER_FILE}: the rows of {net} are not one a noise phase")
        transfers[net] = (table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4])
    return transfers


def read_split(folder):
    """Cross-spectral matrices of the split nets' short-circuit currents at 1 MHz and 1 GHz, and
    the density referred to iref at 1 MHz."""
    found = {}
    header = SPLIT_HEADER.split(",", 2)[2]
    for line, (first, second, *fields) in read_rows(folder, SPLIT_FILE, SPLIT_HEADER, len(PAIRS) + 1):
        key = (first, second)
        if (key not in PAIRS and key != ("iref", "iref")) or key in found:
            raise waves.MeasureError(f"{SPLIT_FILE} line {line}: unexpected pair {first[:30]!r}, {second[:30]!r}")
        values = numbers(SPLIT_FILE, header, line, fields)
        if any(value < 0 for value in values):
            raise waves.MeasureError(f"{SPLIT_FILE} line {line}: negative noise density")
        found[key] = np.array(values) ** 2

    # The pair's sum gives the real part of the correlation, which is all of it at quasi-static frequencies.
    names = list(SPLIT_NETS)
    matrices = np.zeros((2, len(names), len(names)))
    for first, second in PAIRS:
        row, column = names.index(first), names.index(second)
        if row == column:
            matrices[:, row, row] = found[first, first]
        else:
            cross = (found[first, second] - found[first, first] - found[second, second]) / 2
            matrices[:, row, column] = matrices[:, column, row] = cross
    return matrices[0], matrices[1], math.sqrt(found["iref", "iref"][0])


def quadratic(vectors, matrix):
    """Re(v^H M v) for each row v of vectors."""
    return np.real(np.einsum("pi,ij,pj->p", vectors.conj(), matrix, vectors))


def estimate(cycle, folder):
    """Phase noise powers from the noise deck's files, in rad^2/s per unit bandwidth."""
    noise = read_noise(folder) / GAIN_SCALE
    transfers = read_transfers(folder)
    low = np.column_stack([transfers[net][0] for net in SPLIT_NETS]) / GAIN_SCALE
    high = np.column_stack([transfers[net][1] for net in SPLIT_NETS]) / GAIN_SCALE
    matrix_low, matrix_high, iref = read_split(folder)
    weights = trapezoid_weights(NOISE_PHASES)

    # The split nets enter with the signs of their transfers kept across the cycle.
    mean_low = (weights @ low)[None, :]
    split_high = quadratic(high, matrix_high)
    split = float(quadratic(mean_low, matrix_low)[0] + weights @ split_high)
    nbias = list(SPLIT_NETS).index("nbias")
    bias = float(abs(mean_low[0, nbias]) ** 2 * matrix_low[nbias, nbias]
                 + weights @ (abs(high[:, nbias]) ** 2 * matrix_high[nbias, nbias]))

    # The rest at 1 GHz is white. Its excess at 1 MHz is slow and is added with
    # the magnitudes in phase, which bounds it from above.
    rest_low = np.maximum(noise[:, 0] ** 2 - quadratic(low, matrix_low), 0)
    rest_high = np.maximum(noise[:, 1] ** 2 - split_high, 0)
    white = float(weights @ rest_high)
    slow = float(weights @ np.sqrt(np.maximum(rest_low - rest_high, 0))) ** 2

    check = (2 * math.pi * cycle.tuning * iref) ** 2
    return Estimate(white, slow, split, bias, float(check))
