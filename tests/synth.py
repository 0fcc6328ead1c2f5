"""Synthetic I/Q waveforms of known frequency, phase and amplitude."""

import math

import numpy as np

from spurquad import raw

GATE_BIAS = 0.6
STEP = 10e-12


def time_grid(duration, step=STEP, jitter=0.0, seed=1):
    count = int(round(duration / step)) + 1
    time = np.linspace(0.0, duration, count)
    if jitter:
        rng = np.random.default_rng(seed)
        time[1:-1] += rng.uniform(-jitter, jitter, count - 2) * step
    return time


def shape(phase, kind):
    if kind == "sine":
        return np.cos(phase)
    if kind == "square":
        return np.tanh(4 * np.cos(phase)) / np.tanh(4)
    raise ValueError(kind)


def outputs(time, i_phase, q_phase, i_amp=0.3, q_amp=0.3, kind="sine"):
    """Mixer gate voltages, with i_amp and q_amp the differential peak amplitudes."""
    i = i_amp * shape(i_phase, kind)
    q = q_amp * shape(q_phase, kind)
    return {
        "time": time,
        "v(lo_ip)": GATE_BIAS + i / 2,
        "v(lo_in)": GATE_BIAS - i / 2,
        "v(lo_qp)": GATE_BIAS + q / 2,
        "v(lo_qn)": GATE_BIAS - q / 2,
    }


def pair(freq, lag=90.0, i_amp=0.3, q_amp=0.3, kind="sine", duration=30e-9,
         step=STEP, jitter=0.0, q_freq=None):
    """Differential I and Q as arrays: time, i, q."""
    time = time_grid(duration, step, jitter)
    i_phase = 2 * math.pi * freq * time
    q_phase = 2 * math.pi * (q_freq or freq) * time - math.radians(lag)
    i = i_amp * shape(i_phase, kind)
    q = q_amp * shape(q_phase, kind)
    return time, i, q


def tran(freq, lag=90.0, i_amp=0.3, q_amp=0.3, kind="sine", duration=30e-9,
         current=2.5e-3, q_freq=None):
    time = time_grid(duration)
    phase = 2 * math.pi * freq * time
    q_phase = 2 * math.pi * (q_freq or freq) * time - math.radians(lag)
    vectors = outputs(time, phase, q_phase, i_amp, q_amp, kind)

    # ripple at twice the LO averages out over whole cycles only
    vectors["i(vsup)"] = -current * (1 + 0.3 * np.cos(2 * phase + 0.4))
    return vectors


def swap(vectors, first, second):
    swapped = dict(vectors)
    swapped[first], swapped[second] = vectors[second], vectors[first]
    return swapped


def tune_code(freq, q_shift=1.0, lag=90.0, duration=35e-9, settle=17e-9, detune=0.8):
    """One code from its own operating point: I runs detuned and Q unlocked for settle, then I at freq."""
    time = time_grid(duration, step=20e-12)
    middle = (time[:-1] + time[1:]) / 2
    running = np.where(middle < settle, detune, 1.0) * freq
    i_phase = np.concatenate(([0.0], np.cumsum(2 * math.pi * running * np.diff(time))))
    wander = np.where(time < settle, 2 * math.pi * 0.05 * freq * time, 0.0)
    offset = 2 * math.pi * (q_shift - 1) * freq * time
    return outputs(time, i_phase, i_phase + wander + offset - math.radians(lag))


def code_change(old, new, change=30e-9, engage=60e-9, tau=20e-9, duration=430e-9, lag=90.0,
                early_lag=90.0, lag_from=0.0):
    """A code change at change: I jumps to 1.2 old, steps to new at change + engage and closes in with tau.

    Q lags I by early_lag from the step to new until lag_from, and by lag at other times.
    """
    time = time_grid(duration, step=20e-12)
    middle = (time[:-1] + time[1:]) / 2
    after = middle - change - engage
    freq = np.where(middle < change, old,
                    np.where(after < 0, 1.2 * old, new * (1 + 0.05 * np.exp(-np.maximum(after, 0) / tau))))
    i_phase = np.concatenate(([0.0], np.cumsum(2 * math.pi * freq * np.diff(time))))
    q_lag = np.radians(np.where((time >= change + engage) & (time < lag_from), early_lag, lag))
    return outputs(time, i_phase, i_phase - q_lag)


def code_change_settles(change=30e-9, engage=60e-9, tau=20e-9, tolerance=2e-3):
    """When code_change's frequency comes within tolerance of new, measured from the change."""
    return engage + tau * math.log(0.05 / tolerance)


def startup(i_tau, q_tau, lag=90.0, freq=1e9, enable_at=5e-9, duration=80e-9, vdd=1.2):
    """en rises at enable_at and both envelopes grow as 1 - exp(-t / tau) from 1 ns later."""
    time = time_grid(duration)
    en = vdd * np.clip((time - enable_at) / 100e-12 + 0.5, 0.0, 1.0)
    growth = np.maximum(time - enable_at - 1e-9, 0.0)
    rng = np.random.default_rng(7)
    floor = 1e-5 * rng.standard_normal(len(time))
    i_amp = 0.3 * (1 - np.exp(-growth / i_tau)) + floor
    q_amp = 0.3 * (1 - np.exp(-growth / q_tau)) + floor

    phase = 2 * math.pi * freq * time
    gates = outputs(time, phase, phase - math.radians(lag), i_amp, q_amp)
    return {"time": time, "v(en)": en, **gates}


def settle_after_enable(tau):
    return 1e-9 + tau * math.log(10)


def write(folder, name, vectors, binary=True):
    path = str(folder / name)
    raw.write(path, vectors, title="spurquad synthetic case", binary=binary)
    return path


# Phase noise bench

PN_PERIOD = 1.02e-9
PN_CHARGE = 2e-15
PN_NODES = ["ta", "tb", "qa", "qb", "dip", "din", "dqp", "dqn"]
PN_GATES = ["ga_iq", "gb_iq", "ga_qi", "gb_qi"]


def spice_number(value):
    """A number as ngspice's echo prints it, to six significant digits."""
    return f"{value:.6G}"


def pn_cycle(folder, isf, plan, period=PN_PERIOD, first=25e-9, drift=2e-4):
    """The cycle deck's files for a drain whose phase steps by h times the charge at each injection,
    h being the injected node's own ISF. plan lists (node, phase) in the deck's order, and the
    period lengthens by drift of itself over 100 ns. Returns the true (phase, h) of every injection."""
    from spurquad import pn

    spacing = 5.4
    charge = PN_CHARGE
    time = time_grid(first + len(plan) * (spacing + 2) * period + 10 * period)

    def cycles(moment):
        return moment / period - drift * moment**2 / (2 * 100e-9 * period)

    added = np.zeros_like(time)
    truth = []
    rows = ["source,time_s,charge_c"]
    when = first
    for node, phase in plan:
        # a whole cycle plus phase after the last rising crossing, as the deck places it
        offset = added_at(added, time, when)
        moment = solve_time(cycles, math.floor(cycles(when) + offset) + 1 + phase - offset, when)
        h = float(isf[node](phase))
        added = added + np.where(time >= moment, h * charge / (2 * math.pi), 0.0)
        truth.append((phase, h))
        rows.append(f"iinject_{node},{spice_number(moment - pn.CENTROID_S)},{spice_number(charge)}")
        when = moment + spacing * period

    theta = 2 * math.pi * (cycles(time) + added)
    drain = 0.3 * np.sin(theta)
    vectors = {"time": time, "v(xdut.dip)": 0.5 + drain / 2, "v(xdut.din)": 0.5 - drain / 2}
    for index, node in enumerate(PN_NODES + PN_GATES):
        name = f"v(xdut.{node})" if node in PN_NODES else f"v(xdut.xqcore.{node})"
        vectors.setdefault(name, 0.4 + 0.1 * np.cos(theta - index))
    write(folder, "pn_inject.raw", vectors)
    (folder / "pn_schedule.csv").write_text("\n".join(rows) + "\n")

    reference = time_grid(30e-9)
    wave = 0.3 * np.sin(2 * math.pi * reference / (period * 0.999))
    write(folder, "pn_reference.raw", {"time": reference, "v(xdut.dip)": 0.5 + wave / 2,
                                       "v(xdut.din)": 0.5 - wave / 2})
    return truth


def added_at(added, time, moment):
    return float(np.interp(moment, time, added))


def solve_time(cycles, target, start):
    low, high = start, start + 3e-9
    for _ in range(60):
        middle = (low + high) / 2
        if cycles(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def pn_noise_files(folder, phases, sum_low, sum_high, transfers, matrices, iref=1e-11):
    """The noise deck's files. transfers maps each split net to (low, high) complex arrays
    over phases, matrices is (low, high) of cross-spectral matrices over the split nets."""
    lines = ["phase,sum_1mhz,sum_1ghz"]
    lines += [f"{phase:.6f},{spice_number(low)},{spice_number(high)}"
              for phase, low, high in zip(phases, sum_low, sum_high)]
    (folder / "pn_noise.csv").write_text("\n".join(lines) + "\n")

    lines = ["net,phase,real_1mhz,imag_1mhz,real_1ghz,imag_1ghz"]
    for net, (low, high) in transfers.items():
        lines += [f"{net},{phase:.6f},{spice_number(a.real)},{spice_number(a.imag)},"
                  f"{spice_number(b.real)},{spice_number(b.imag)}" for phase, a, b in zip(phases, low, high)]
    (folder / "pn_transfer.csv").write_text("\n".join(lines) + "\n")

    names = list(transfers)
    lines = ["first,second,density_1mhz,density_1ghz"]
    for index, first in enumerate(names):
        for second in names[index:]:
            row, column = names.index(first), names.index(second)
            densities = []
            for matrix in matrices:
                if row == column:
                    power = matrix[row, row]
                else:
                    power = matrix[row, row] + matrix[column, column] + 2 * matrix[row, column]
                densities.append(spice_number(math.sqrt(power)))
            lines.append(f"{first},{second},{densities[0]},{densities[1]}")
    lines.append(f"iref,iref,{spice_number(iref)},{spice_number(iref)}")
    (folder / "pn_split.csv").write_text("\n".join(lines) + "\n")
