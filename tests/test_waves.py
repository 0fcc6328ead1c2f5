"""Tests of the waveform measurements on signals with known answers."""

import math

import numpy as np
import pytest

import synth
from spurquad import waves

GHZ = 1e9


def measure(*args, start=5e-9, stop=30e-9, **kwargs):
    time, i, q = synth.pair(*args, **kwargs)
    return waves.measure_pair(time, i, q, start, stop)


# Crossings and frequency

def test_rising_crossings_of_a_sine():
    time, i, _ = synth.pair(1 * GHZ, duration=10.2e-9)
    edges = waves.rising_crossings(time, i)

    # cos rises through zero at three quarters of each period; the mean of
    # 10.2 cycles is not quite zero, which moves every crossing by 2.4 ps
    expected = (np.arange(10) + 0.75) * 1e-9
    assert np.allclose(edges, expected, atol=3e-12)
    assert np.allclose(np.diff(edges), 1e-9, atol=1e-15)


def pulse_train(period, high_fraction, rise, cycles, step=5e-12):
    """Trapezoid pulses from 0 to 1: rising edges start at k period, falling ones at high_fraction later."""
    time = np.arange(0, cycles * period + step / 2, step)
    phase = (time % period) / period
    rising = np.clip(phase * period / rise, 0, 1)
    falling = np.clip((phase * period - high_fraction * period) / rise, 0, 1)
    return time, rising - falling


@pytest.mark.parametrize("high_fraction", [0.3, 0.7])
def test_rising_edges_not_falling(high_fraction):
    period, rise = 1e-9, 50e-12
    time, values = pulse_train(period, high_fraction, rise, 12)
    edges = waves.rising_crossings(time, values)
    mean = waves.time_mean(time, values)
    expected = np.arange(12) * period + mean * rise
    assert np.allclose(edges, expected, atol=1e-14)


def test_ringing_at_the_crossing_counts_once():
    time, i, _ = synth.pair(1 * GHZ, duration=10.2e-9, step=2e-12)
    ringing = 0.02 * np.sin(2 * math.pi * 40 * GHZ * time) * np.exp(-((time % 1e-9) - 0.75e-9) ** 2 / (30e-12) ** 2)
    edges = waves.rising_crossings(time, i + ringing)
    assert len(edges) == 10
    assert frequency_of(time, i + ringing) == pytest.approx(1 * GHZ, rel=1e-4)


def frequency_of(time, values):
    return waves.frequency(waves.rising_crossings(time, values))


@pytest.mark.parametrize("freq", [0.45 * GHZ, 0.9 * GHZ, 1.0 * GHZ, 1.1 * GHZ])
@pytest.mark.parametrize("kind", ["sine", "square"])
def test_frequency(freq, kind):
    time, i, _ = synth.pair(freq, kind=kind, jitter=0.4)
    assert frequency_of(time, i) == pytest.approx(freq, rel=1e-5)


def test_flat_signal_has_no_crossings():
    time = np.linspace(0, 10e-9, 1001)
    assert len(waves.rising_crossings(time, np.full_like(time, 0.6))) == 0


def test_level_crossing_of_enable():
    time = np.linspace(0, 10e-9, 1001)
    en = np.clip((time - 4e-9) / 1e-9, 0, 1) * 1.2
    assert waves.level_crossing(time, en, 0.6) == pytest.approx(4.5e-9, abs=1e-15)
    with pytest.raises(waves.MeasureError, match="never rises"):
        waves.level_crossing(time, 1.2 - en, 0.6)


# Fundamental and angles

@pytest.mark.parametrize("phase", [-170.0, -45.0, 0.0, 30.0, 179.0])
def test_fundamental_on_uneven_steps(phase):
    freq = 0.97 * GHZ
    time = synth.time_grid(20 / freq, step=15e-12, jitter=0.45)
    values = 0.2 * np.cos(2 * math.pi * freq * time + math.radians(phase)) + 0.05
    phasor = waves.fundamental(time, values, freq)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(phase, abs=0.01)


@pytest.mark.parametrize("angle, wrapped", [
    (0, 0), (90, 90), (180, 180), (-180, 180), (190, -170), (-190, 170), (540, 180), (-90, -90), (359, -1)])
def test_wrap_degrees(angle, wrapped):
    assert waves.wrap_degrees(angle) == pytest.approx(wrapped)


def test_clip_outside_the_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(waves.MeasureError, match="outside the run"):
        waves.clip(time, time, -1e-9, 5e-9)


# I/Q pair

@pytest.mark.parametrize("kind", ["sine", "square"])
@pytest.mark.parametrize("lag, error", [(90, 0), (92, 2), (88, -2), (81, -9), (99.5, 9.5)])
def test_phase_error_sign(kind, lag, error):
    pair = measure(1 * GHZ, lag=lag, kind=kind, jitter=0.3)
    assert pair.phase_error == pytest.approx(error, abs=0.01)
    assert pair.quadrature


@pytest.mark.parametrize("lag, reason", [
    (-90, "Q leading"), (0, "in phase"), (5, "in phase"), (-120, "Q leading"),
    (79, "outside 80 to 100"), (101, "outside 80 to 100"), (180, "outside")])
def test_not_in_quadrature(lag, reason):
    pair = measure(1 * GHZ, lag=lag)
    assert not pair.quadrature
    assert reason in pair.reason
    expected = waves.wrap_degrees(lag - 90)
    assert waves.wrap_degrees(pair.phase_error - expected) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("lag", [-89.0, -90.0, -91.0])
def test_q_leading_wraps_near_180(lag):
    pair = measure(1 * GHZ, lag=lag)
    assert abs(pair.phase_error) == pytest.approx(180 - abs(lag + 90), abs=0.01)
    assert pair.lag == pytest.approx(lag, abs=0.01)


def test_swapped_q_outputs_lead():
    time, i, q = synth.pair(1 * GHZ)
    pair = waves.measure_pair(time, i, -q, 5e-9, 30e-9)
    assert not pair.quadrature
    assert "Q leading" in pair.reason
    assert abs(pair.phase_error) == pytest.approx(180, abs=0.01)


@pytest.mark.parametrize("i_amp, q_amp, ratio", [(0.3, 0.15, 6.0206), (0.15, 0.3, -6.0206), (0.3, 0.3, 0.0)])
@pytest.mark.parametrize("kind", ["sine", "square"])
def test_amplitude_ratio(i_amp, q_amp, ratio, kind):
    pair = measure(1 * GHZ, i_amp=i_amp, q_amp=q_amp, kind=kind, jitter=0.3)
    assert pair.amp_ratio_db == pytest.approx(ratio, abs=1e-3)


@pytest.mark.parametrize("i_amp, q_amp", [(0.30, 0.25), (0.25, 0.30)])
def test_smaller_swing_either_order(i_amp, q_amp):
    pair = measure(1 * GHZ, i_amp=i_amp, q_amp=q_amp)
    assert pair.swing == pytest.approx(0.5, rel=1e-3)
    assert max(pair.i_swing, pair.q_swing) == pytest.approx(0.6, rel=1e-3)


def test_swing_is_peak_to_peak():
    assert measure(1 * GHZ, i_amp=0.2, q_amp=0.2, kind="square").swing == pytest.approx(0.4, rel=1e-3)


def test_window_is_whole_cycles():
    pair = measure(1 * GHZ, start=5.1e-9, stop=29.3e-9)
    assert pair.start == pytest.approx(5.75e-9, abs=1e-12)
    assert pair.stop - pair.start == pytest.approx(23e-9, abs=1e-15)
    assert pair.freq == pytest.approx(1 * GHZ, rel=1e-9)


@pytest.mark.parametrize("q_freq, locked", [(1.0005 * GHZ, True), (1.002 * GHZ, False), (0.998 * GHZ, False),
                                            (2 * GHZ, False), (0.5 * GHZ, False)])
def test_lock(q_freq, locked):
    pair = measure(1 * GHZ, q_freq=q_freq, start=10e-9, stop=30e-9)
    assert ("not locked" in pair.reason) != locked
    if not locked:
        assert pair.lag is None and pair.amp_ratio_db is None


@pytest.mark.parametrize("i_amp, q_amp, core", [(0.3, 0.02, "Q"), (0.02, 0.3, "I")])
def test_stalled_core(i_amp, q_amp, core):
    pair = measure(1 * GHZ, i_amp=i_amp, q_amp=q_amp)
    assert pair.reason.startswith(f"stalled core: {core}")
    assert pair.lag is None


def test_flat_i_has_no_frequency():
    time, _, q = synth.pair(1 * GHZ)
    pair = waves.measure_pair(time, np.zeros_like(time), q, 5e-9, 30e-9)
    assert pair.freq is None
    assert "stalled core: I" in pair.reason


def test_flat_q():
    time, i, _ = synth.pair(1 * GHZ)
    pair = waves.measure_pair(time, i, np.zeros_like(time), 5e-9, 30e-9)
    assert pair.freq == pytest.approx(1 * GHZ)
    assert "stalled core: Q swings 0.0 mVpp" in pair.reason


# Worst-case picks

@pytest.mark.parametrize("freqs", [[1.00, 1.04, 1.05], [1.05, 1.04, 1.00], [1.04, 1.00, 1.01]])
def test_largest_step_either_order(freqs):
    assert waves.largest_step_pct(freqs) == pytest.approx(4.0)


def test_largest_step_anywhere():
    ramp = list(1.1 * 0.97 ** np.arange(16))
    ramp[9] *= 1.02
    expected = 100 * (ramp[9] / ramp[10] - 1)
    assert waves.largest_step_pct(ramp) == pytest.approx(expected)
    assert waves.largest_step_pct(ramp[::-1]) == pytest.approx(expected)


# Two bands overlapping by one code: the gaps that touch 0.9 to 1.1 are
# 0.88 to 0.91, 0.91 to 0.95 and so on up to 1.08 to 1.15, the largest 6.5%.
BANDS = [[1.15, 1.08, 1.02, 0.99, 0.95], [0.97, 0.91, 0.88, 0.84, 0.70]]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_gap_either_order(order):
    freqs = [freq for band in BANDS for freq in band][::order]
    assert waves.largest_gap_pct(freqs, 0.9, 1.1) == pytest.approx(100 * (1.15 / 1.08 - 1))
    assert waves.largest_gap_pct(freqs, 0.9, 1.05) == pytest.approx(100 * (1.08 / 1.02 - 1))


def test_largest_gap_outside():
    assert waves.largest_gap_pct([0.70, 0.75, 0.80], 0.9, 1.1) is None


@pytest.mark.parametrize("order", [1, -1])
def test_band_figures_either_order(order):
    bands = [band[::order] for band in BANDS[::order]]
    tuning = waves.band_figures(bands, 0.9, 1.1)
    assert (tuning.top, tuning.bottom) == (1.15, 0.70)
    assert tuning.step_max == pytest.approx(100 * (0.84 / 0.70 - 1))
    assert tuning.gap_max == pytest.approx(100 * (1.15 / 1.08 - 1))


def test_band_figures_serving_bands_only():
    bands = [[1.15, 1.10, 1.06], [0.99, 0.97, 0.95], [0.80, 0.60]]
    tuning = waves.band_figures(bands, 0.9, 1.1)
    assert tuning.step_max == pytest.approx(100 * (1.15 / 1.10 - 1))
    assert tuning.bottom == 0.60


def test_band_figures_no_serving_band():
    tuning = waves.band_figures([[0.80, 0.78, 0.70]], 0.9, 1.1)
    assert tuning.step_max == pytest.approx(100 * (0.78 / 0.70 - 1))
    assert tuning.gap_max is None


@pytest.mark.parametrize("times", [(3e-9, 7e-9), (7e-9, 3e-9)])
def test_later_either_order(times):
    assert waves.later(*times) == 7e-9


# Start-up

@pytest.mark.parametrize("tau", [2e-9, 5e-9, 10e-9])
def test_settle_time(tau):
    vectors = synth.startup(tau, tau)
    time = vectors["time"]
    i = vectors["v(lo_ip)"] - vectors["v(lo_in)"]
    settled = waves.settle_time(time, i, 5e-9, "I") - 5e-9
    expected = synth.settle_after_enable(tau)
    assert expected <= settled <= expected + 1.5e-9


def test_settle_time_without_oscillation():
    time = np.linspace(0, 50e-9, 5001)
    noise = 1e-4 * np.random.default_rng(3).standard_normal(len(time))
    with pytest.raises(waves.MeasureError, match="does not oscillate|whole cycles"):
        waves.settle_time(time, noise, 5e-9, "Q")


def test_settle_time_with_a_late_dropout():
    vectors = synth.startup(2e-9, 2e-9)
    time = vectors["time"]
    i = vectors["v(lo_ip)"] - vectors["v(lo_in)"]
    i = np.where((time > 40e-9) & (time < 46e-9), 0.05 * i, i)
    settled = waves.settle_time(time, i, 5e-9, "I")
    assert settled > 46e-9


@pytest.mark.parametrize("lag, leads", [(90, True), (82, True), (98, True), (45, False), (170, False),
                                        (-90, False), (0, False), (0.01, False), (-0.01, False), (-170, False)])
@pytest.mark.parametrize("taus", [(3e-9, 3e-9), (3e-9, 5e-9)])
def test_lead(lag, leads, taus):
    vectors = synth.startup(*taus, lag=lag)
    i = vectors["v(lo_ip)"] - vectors["v(lo_in)"]
    q = vectors["v(lo_qp)"] - vectors["v(lo_qn)"]
    assert (waves.lead_fault(vectors["time"], i, q, 5e-9) == "") == leads


def test_rising_crossings_of_a_level():
    time, i, _ = synth.pair(1 * GHZ, duration=10.2e-9)
    offset = i + 0.05
    assert np.allclose(waves.rising_crossings(time, offset, level=0.05), waves.rising_crossings(time, i, level=0.0))

    # lifted by 50 mV, the sine rises through 0 earlier by asin(0.05 / 0.3) radians
    early = waves.rising_crossings(time, offset, level=0.0) - waves.rising_crossings(time, i, level=0.0)
    assert np.allclose(early, -math.asin(0.05 / 0.3) / (2 * math.pi) * 1e-9, atol=2e-14)


# Code-change settling

def change_run(**settings):
    vectors = synth.code_change(0.96 * GHZ, 0.935 * GHZ, **settings)
    time = vectors["time"]
    i = vectors["v(lo_ip)"] - vectors["v(lo_in)"]
    q = vectors["v(lo_qp)"] - vectors["v(lo_qn)"]
    return time, i, q


@pytest.mark.parametrize("tolerance", [2e-3, 5e-3])
def test_settling_known_answer(tolerance):
    time, i, q = change_run()
    result = waves.settling(time, i, q, 30e-9, 0.935 * GHZ, tolerance=tolerance)
    expected = synth.code_change_settles(tolerance=tolerance)
    assert result.reason == ""
    assert expected <= result.after <= expected + 10 / (0.935 * GHZ)


def test_settling_against_the_wrong_target():
    time, i, q = change_run()
    result = waves.settling(time, i, q, 30e-9, 0.93 * GHZ)
    assert result.after is None
    assert "-0.54% from the settled 0.9300 GHz" in result.reason or "+0.54% from the settled 0.9300 GHz" in result.reason


def test_settling_needs_a_settled_tail():
    # settles about 15 cycles before the end, short of the 20 the record asks for
    time, i, q = change_run(engage=60e-9, tau=1e-9, duration=109.5e-9)
    result = waves.settling(time, i, q, 30e-9, 0.935 * GHZ)
    assert result.after is None
    assert "settled only over the last" in result.reason


def test_settling_without_cycles():
    time, i, q = change_run(duration=40e-9)
    result = waves.settling(time, i, q, 30e-9, 0.935 * GHZ)
    assert result.after is None
    assert "fewer than 20" in result.reason
