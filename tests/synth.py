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

PN_PERIOD = 0.985775e-9
PN_CHARGE = 2e-15
PN_RISE = 10e-12
PN_BLOCKS = [("iuniform_t", 0, 0.0, 16), ("irising_t", 16, 0.96875, 5), ("ifalling_t", 23, 0.46875, 5),
             ("iuniform_d", 30, 0.0, 16), ("irising_d", 46, 0.96875, 5), ("ifalling_d", 53, 0.46875, 5)]
PN_PHASES = [0, 0.0625, 0.125, 0.1875, 0.25, 0.3125, 0.375, 0.4375, 0.5, 0.5625, 0.625, 0.6875, 0.75,
             0.8125, 0.875, 0.9375, 0.96875, 0.984375, 0.015625, 0.03125, 0.46875, 0.484375, 0.515625, 0.53125]


def spice_number(value):
    """A number as ngspice's echo prints it, to six significant digits."""
    return f"{value:.6G}"


def pn_schedule(period=PN_PERIOD, origin=None):
    """Pulse starts laid out as the pn deck lays them out, rounded as it prints them."""
    origin = 40 * period if origin is None else origin
    spacing = 10 * period
    schedule = []
    for source, slot, offset, count in PN_BLOCKS:
        start = origin + 2 * period + slot * spacing + offset * period
        step = spacing + period / (16 if count > 5 else 64)
        schedule += [(source, float(spice_number(start + k * step))) for k in range(count)]
    return schedule


def charge_fraction(elapsed):
    """Fraction of a 10 ps rise, 10 ps flat, 10 ps fall pulse's charge delivered after elapsed."""
    rise = PN_RISE
    u = np.clip(elapsed, 0.0, 3 * rise)
    delivered = np.where(u < rise, u**2 / (2 * rise),
                         np.where(u < 2 * rise, rise / 2 + (u - rise),
                                  1.5 * rise + (u - 2 * rise) - (u - 2 * rise) ** 2 / (2 * rise)))
    return delivered / (2 * rise)


def pn_drain(sensitivities, period=PN_PERIOD, charge=PN_CHARGE, schedule=None, step=5e-12):
    """The drain differential, a sine whose phase steps by h(phase) charge over each pulse.

    sensitivities maps "_t" and "_d" to h(phase) in rad/C. Returns the raw vectors
    and the true phase and h of every injection.
    """
    schedule = schedule or pn_schedule(period)

    # pulse corners are breakpoints, as in ngspice
    corners = [start + k * PN_RISE for _, start in schedule for k in range(4)]
    time = np.union1d(time_grid(schedule[-1][1] + 12 * period, step), corners)
    theta = 2 * math.pi * time / period
    added = 0.0
    truth = []
    for source, start in schedule:
        centroid = start + 1.5 * PN_RISE
        phase = (centroid / period + added / (2 * math.pi)) % 1.0
        h = sensitivities[source[-2:]](phase)
        theta += h * charge * charge_fraction(time - start)
        added += h * charge
        truth.append((phase, h))

    drain = 0.3 * np.sin(theta)
    vectors = {"time": time, "v(xdut.dip)": 0.5 + drain / 2, "v(xdut.din)": 0.5 - drain / 2}
    return vectors, truth


def write_pn_noise(folder, densities, phases=PN_PHASES):
    """densities maps timing and drain to (density_1mhz, density_1ghz), each a number or a function of phase."""
    lines = ["node,phase,density_1mhz,density_1ghz"]
    for phase in phases:
        for node in ("timing", "drain"):
            low, high = (value(phase) if callable(value) else value for value in densities[node])
            lines.append(f"{node},{phase:g},{spice_number(low)},{spice_number(high)}")
    (folder / "pn_noise.csv").write_text("\n".join(lines) + "\n")


def write_pn(folder, sensitivities, densities, period=PN_PERIOD, charge=PN_CHARGE, written_charge=None):
    """All four pn files; written_charge, when given, goes into the schedule instead of charge."""
    schedule = pn_schedule(period)
    vectors, truth = pn_drain(sensitivities, period, charge, schedule)
    write(folder, "pn_inject.raw", vectors)
    (folder / "pn_cycle.csv").write_text(f"period_s,{spice_number(period)}\n")
    rows = [f"{source},{spice_number(start)},{spice_number(written_charge or charge)}" for source, start in schedule]
    (folder / "pn_schedule.csv").write_text("\n".join(["source,time_s,charge_c"] + rows) + "\n")
    write_pn_noise(folder, densities)
    return truth
