"""Tests of the phase noise estimate on synthetic cycle and noise files."""

import math

import numpy as np
import pytest

import synth
from spurquad import decks, pn, waves


def cosine(a, b):
    return lambda phase: a * np.cos(2 * np.pi * np.asarray(phase)) + b


def shifted(isf, shift):
    return lambda phase: isf(np.asarray(phase) + shift)


# True ISF of every core node. tb's is not ta's mirrored: the two differ by up
# to 1.3e12 rad/C, a quarter of ta's peak, so a tb taken from ta is caught.
TA = cosine(5e12, 0.5e12)
TB = cosine(-4e12, 0.8e12)
DIP = cosine(-8e12, 1e12)
ISF = {"ta": TA, "tb": TB, "qa": shifted(TA, -0.25), "qb": shifted(TB, -0.25),
       "dip": DIP, "din": shifted(DIP, 0.5), "dqp": shifted(DIP, -0.25), "dqn": shifted(DIP, 0.25)}

# the cycle deck's plan
PHASES = [step / 16 for step in range(16)] + [0.96875, 0.984375, 0.015625, 0.03125,
                                              0.46875, 0.484375, 0.515625, 0.53125]
SPOTS = [("qa", 0.265625), ("qa", 0.5), ("dqp", 0.265625), ("din", 0.015625)]
PLAN = [(node, phase) for node in ("ta", "tb", "dip") for phase in PHASES] + SPOTS


def cycle_files(folder, isf=ISF, plan=PLAN, **options):
    return synth.pn_cycle(folder, isf, plan, **options)


@pytest.fixture(scope="module")
def cycle_set(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pn_cycle")
    truth = cycle_files(folder)
    return pn.read_cycle(str(folder)), truth


def density(value):
    return np.full(len(pn.NOISE_PHASES), value)


def quiet_split(phases):
    """Split nets with no transfer and no noise."""
    zero = np.zeros(len(phases), dtype=complex)
    size = len(pn.SPLIT_NETS)
    return {net: (zero, zero) for net in pn.SPLIT_NETS}, (np.zeros((size, size)), np.zeros((size, size)))


def cycle(tuning=0.0):
    return pn.Cycle(1e-9, [], {}, [], {}, tuning)


def dbc(power):
    return 10 * math.log10(power / (2 * (2 * math.pi * 1e6) ** 2))


# Impulse sensitivity

def test_sensitivity_recovered(cycle_set):
    result, truth = cycle_set
    assert len(result.injections) == len(truth) == 76
    assert [injection.node for injection in result.injections] == [node for node, _ in PLAN]
    for injection, (phase, h) in zip(result.injections, truth):
        assert (injection.phase - phase + 0.5) % 1 - 0.5 == pytest.approx(0, abs=2e-3), injection.source
        assert injection.h == pytest.approx(h, abs=0.01 * 8e12), injection.source


def test_every_node_takes_its_own_isf(cycle_set):
    result, _ = cycle_set
    phases = pn.NOISE_PHASES
    for node, isf in ISF.items():
        assert result.isf[node] == pytest.approx(isf(phases), abs=0.3e12), node

    # the case tells a measured tb from ta mirrored, and qb from tb from qb from ta
    assert np.abs(result.isf["tb"] - TA(phases + 0.5)).max() > 1e12
    assert np.abs(result.isf["qb"] - TA(phases + 0.25)).max() > 1e12


def test_spots_check_the_remaining_symmetry(cycle_set):
    result, _ = cycle_set
    assert [spot.node for spot in result.spots] == [node for node, _ in SPOTS]
    assert [spot.phase for spot in result.spots] == pytest.approx([phase for _, phase in SPOTS], abs=2e-3)
    assert max(spot.error for spot in result.spots) < 0.02
    pn.check_spots(result.spots)


def test_frozen_phases_and_tuning(cycle_set):
    result, _ = cycle_set
    assert set(result.frozen) == set(pn.NODES + pn.GATES)
    assert all(len(values) == len(pn.NOISE_PHASES) for values in result.frozen.values())
    assert np.all(np.abs(result.frozen["ta"] - 0.4) <= 0.1 + 1e-9)
    assert np.all(np.abs(result.frozen["dip"] - 0.5) <= 0.15 + 1e-9)

    # the reference run is 0.1 % faster for 1 uA more
    expected = (1 / (synth.PN_PERIOD * 0.999) - 1 / synth.PN_PERIOD) / 1e-6
    assert result.tuning == pytest.approx(expected, rel=0.05)


def test_slow_corner_counts_cycles(tmp_path):
    """At 0.71 GHz the deck's free runs are 25 cycles, 36 ns: the windows are counted in cycles."""
    period = 1.41e-9
    truth = cycle_files(tmp_path, period=period, first=1e-9 + 25 * period, drift=0.0)
    reference = synth.time_grid(1e-9 + 25 * period, 10e-12)
    wave = 0.3 * np.sin(2 * math.pi * reference / (period * 0.999))
    synth.write(tmp_path, "pn_reference.raw", {"time": reference, "v(xdut.dip)": 0.5 + wave / 2,
                                               "v(xdut.din)": 0.5 - wave / 2})
    result = pn.read_cycle(str(tmp_path))
    assert result.period == pytest.approx(period, rel=1e-3)
    assert len(result.injections) == len(truth)
    assert result.tuning == pytest.approx((1 / (period * 0.999) - 1 / period) / 1e-6, rel=0.01)


def test_short_reference_run_fails(tmp_path):
    cycle_files(tmp_path)
    reference = synth.time_grid(20 * synth.PN_PERIOD, 10e-12)
    wave = 0.3 * np.sin(2 * math.pi * reference / synth.PN_PERIOD)
    synth.write(tmp_path, "pn_reference.raw", {"time": reference, "v(xdut.dip)": 0.5 + wave / 2,
                                               "v(xdut.din)": 0.5 - wave / 2})
    with pytest.raises(waves.MeasureError, match="pn_reference.raw: 20 rising crossings, 23 needed"):
        pn.read_cycle(str(tmp_path))


def test_advance_is_positive():
    period, charge = 1e-9, 2e-15
    crossings = np.arange(60) * period
    times = [20.3 * period, 40.3 * period]
    for shift, sign in ((-3e-12, 1), (3e-12, -1)):
        moved = np.where(crossings > times[0], crossings + shift, crossings)
        injections = [pn.Injection("iinject_ta", 2 + k, "ta", time, charge) for k, time in enumerate(times)]
        pn.sensitivities(moved, injections, period)
        assert injections[0].phase == pytest.approx(0.3)
        assert injections[0].h == pytest.approx(sign * 2 * math.pi * 3e-3 / charge, rel=1e-6)
        assert injections[1].h == pytest.approx(0, abs=1e6)


def test_drift_is_not_a_jump():
    period, charge = 1e-9, 2e-15
    count = np.arange(120)
    crossings = count * period + 0.02e-12 * count**2
    injections = [pn.Injection("iinject_ta", 2 + k, "ta", (10.3 + 6 * k) * period, charge) for k in range(15)]
    pn.sensitivities(crossings, injections, period)
    assert max(abs(injection.h) for injection in injections) < 1e-3 * 2 * math.pi * 1e-12 / period / charge


def test_crowded_injections_fail():
    period, charge = 1e-9, 2e-15
    crossings = np.arange(60) * period
    injections = [pn.Injection("iinject_ta", 2, "ta", 20.3 * period, charge),
                  pn.Injection("iinject_ta", 3, "ta", 22.3 * period, charge)]
    with pytest.raises(waves.MeasureError, match="settled rising crossings after injection"):
        pn.sensitivities(crossings, injections, period)


def test_stray_crossing_fails():
    period, charge = 1e-9, 2e-15
    crossings = np.arange(60) * period
    crossings[30] += 1e-12
    injections = [pn.Injection("iinject_ta", 2, "ta", 20.3 * period, charge)]
    with pytest.raises(waves.MeasureError, match="stray"):
        pn.sensitivities(crossings, injections, period)


def test_schedule_needs_a_known_node(tmp_path):
    (tmp_path / "pn_schedule.csv").write_text("source,time_s,charge_c\niinject_vcg,1e-9,2e-15\n")
    with pytest.raises(waves.MeasureError, match="injects into no core node"):
        pn.read_schedule(str(tmp_path))


def test_spot_injection_required(tmp_path):
    cycle_files(tmp_path, plan=PLAN[:-4] + [("ta", 0.26), ("ta", 0.5), ("ta", 0.75), ("ta", 0.9)])
    with pytest.raises(waves.MeasureError, match="no spot injection"):
        pn.read_cycle(str(tmp_path))


@pytest.mark.parametrize("tb_phases, count", [([], 0), (PHASES[::3], 8)])
def test_schedule_without_tb_fails(tmp_path, tb_phases, count):
    plan = [(node, phase) for node, phase in PLAN if node != "tb"]
    cycle_files(tmp_path, plan=plan[:len(PHASES)] + [("tb", phase) for phase in tb_phases] + plan[len(PHASES):])
    with pytest.raises(waves.MeasureError, match=f"pn_schedule.csv: {count} injections into tb, at least 16 needed"):
        pn.read_cycle(str(tmp_path))


def test_din_asymmetry_is_seen(tmp_path):
    """din 2e12 rad/C above dip mirrored, 22 % of dip's 9e12 peak, fails its spot."""
    isf = {**ISF, "din": lambda phase: ISF["din"](phase) + 2e12}
    cycle_files(tmp_path, isf=isf)
    result = pn.read_cycle(str(tmp_path))
    errors = {spot.node: spot.error for spot in result.spots}
    assert errors["din"] == pytest.approx(2 / 9, abs=0.01)
    assert errors["qa"] < 0.02 and errors["dqp"] < 0.02
    with pytest.raises(waves.MeasureError, match=r"into din at phase 0\.01\d\d differs from the symmetric ISF by 22\.\d %"):
        pn.check_spots(result.spots)


def test_broken_symmetry_is_seen():
    spots = [pn.Spot("dqp", 0.2656, 1.4e12, 1.5e12, 0.02), pn.Spot("qa", 0.2656, -4e12, -6e12, 0.25)]
    with pytest.raises(waves.MeasureError, match="into qa at phase 0.2656 differs"):
        pn.check_spots(spots)
    pn.check_spots(spots[:1])


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_spot_is_named(reverse):
    spots = [pn.Spot("qa", 0.5, -4e12, -5e12, 0.12), pn.Spot("din", 0.0156, 2e12, 0.5e12, 0.17),
             pn.Spot("dqp", 0.2656, 1e12, 1.1e12, 0.01)]
    with pytest.raises(waves.MeasureError, match="into din at phase 0.0156 differs .* by 17.0 %"):
        pn.check_spots(spots[::-1] if reverse else spots)


def test_spot_check_without_spots_fails():
    with pytest.raises(waves.MeasureError, match="no spot injection"):
        pn.check_spots([])


# Noise deck

def test_noise_control_covers_every_phase():
    size = len(pn.NOISE_PHASES)
    fake = pn.Cycle(1e-9, [], {node: np.ones(size) * 1e12 for node in pn.NODES}, [],
                    {name: np.full(size, 0.5) for name in pn.NODES + pn.GATES}, 0.0)
    lines = pn.noise_control(fake, 2, 6)
    assert sum(line.startswith("noise v(sum)") for line in lines) == size
    assert sum(line.startswith("ac dec 1 1e6 1e9") for line in lines) == size * len(pn.SPLIT_NETS)
    assert sum(line == "noise v(pair) vvg lin 2 1e6 1e9" for line in lines) == len(pn.PAIRS)
    assert "alter esum_dqn gain = 1.000000e+00" in lines


@pytest.mark.parametrize("band, code, bits", [
    (2, 6, [0, 1, 0, 1, 1, 0]),
    (1, 9, [1, 0, 1, 0, 0, 1]),
    (3, 15, [1, 1, 1, 1, 1, 1]),
    (0, 0, [0, 0, 0, 0, 0, 0]),
])
def test_noise_deck_takes_the_cycle_decks_setting(band, code, bits):
    """Trim bits, then code bits, each a level of the deck's supply, ahead of every analysis."""
    lines = pn.setting_control(band, code)
    names = ["trim_level0", "trim_level1", "code_level0", "code_level1", "code_level2", "code_level3"]
    expected = []
    for name, bit in zip(names, bits):
        expected += [f"let setting_level = {bit}*supply", f"alterparam {name} = $&setting_level"]
    assert lines == expected + ["reset"]
    fake = pn.Cycle(1e-9, [], {node: np.ones(len(pn.NOISE_PHASES)) for node in pn.NODES}, [],
                    {name: np.full(len(pn.NOISE_PHASES), 0.5) for name in pn.NODES + pn.GATES}, 0.0)
    control = pn.noise_control(fake, band, code)
    assert control[:len(lines)] == lines
    assert control[len(lines)] == "optran 0 1 1 0 0 0"


@pytest.mark.parametrize("band, code, message", [
    (4, 6, "band 4 is outside 0 to 3"),
    (-1, 6, "band -1 is outside"),
    (1, 16, "code 16 is outside 0 to 15"),
    (1, None, "code None is outside"),
])
def test_noise_deck_setting_out_of_range(band, code, message):
    with pytest.raises(waves.MeasureError, match=message):
        pn.setting_control(band, code)


# Phase noise from the noise files

def test_white_alone(tmp_path):
    phases = pn.NOISE_PHASES
    transfers, matrices = quiet_split(phases)
    synth.pn_noise_files(tmp_path, phases, density(3e-10), density(3e-10), transfers, matrices, iref=0.0)
    result = pn.estimate(cycle(), str(tmp_path))
    assert result.white == pytest.approx((3e-10 / pn.GAIN_SCALE) ** 2, rel=1e-5)
    assert result.slow == pytest.approx(0, abs=1e-6)
    assert result.l1m_dbc == pytest.approx(dbc((3e-10 / pn.GAIN_SCALE) ** 2), abs=1e-4)


def test_slow_rest_is_bounded_with_magnitudes(tmp_path):
    phases = pn.NOISE_PHASES
    transfers, matrices = quiet_split(phases)
    excess = 2e-10 * np.abs(np.cos(2 * np.pi * phases))
    white = 1e-10
    synth.pn_noise_files(tmp_path, phases, np.sqrt(excess**2 + white**2), density(white), transfers, matrices)
    result = pn.estimate(cycle(), str(tmp_path))
    weights = pn.trapezoid_weights(phases)
    assert result.slow == pytest.approx((weights @ excess / pn.GAIN_SCALE) ** 2, rel=1e-4)


def split_case(tmp_path, shape):
    """nbias alone carries noise, with a transfer of the given shape over the cycle."""
    phases = pn.NOISE_PHASES
    transfers, (low, high) = quiet_split(phases)
    transfer = 5.0 * shape(phases) * pn.GAIN_SCALE * 1e12
    transfers["nbias"] = (transfer.astype(complex), np.zeros(len(phases), dtype=complex))
    low[0, 0] = (1e-11) ** 2
    high[0, 0] = (1e-11) ** 2
    own = np.abs(transfer / pn.GAIN_SCALE) * 1e-11 * pn.GAIN_SCALE
    white = 1e-10
    synth.pn_noise_files(tmp_path, phases, np.sqrt(own**2 + white**2), density(white), transfers, (low, high),
                         iref=0.0)
    return pn.estimate(cycle(), str(tmp_path))


def test_split_net_keeps_its_sign(tmp_path):
    result = split_case(tmp_path, lambda phases: np.cos(2 * np.pi * phases))
    assert result.bias == pytest.approx(0, abs=1e-3 * (5e12 * 1e-11) ** 2)
    assert result.slow == pytest.approx(0, abs=1e-3 * (5e12 * 1e-11) ** 2)


def test_split_net_in_phase(tmp_path):
    result = split_case(tmp_path, lambda phases: np.ones_like(phases))
    assert result.bias == pytest.approx((5e12 * 1e-11) ** 2, rel=1e-4)
    assert result.split == pytest.approx(result.bias, rel=1e-6)


def test_correlated_split_nets_cancel(tmp_path):
    """Two nets fed by one source with opposite signs and equal transfers add to nothing."""
    phases = pn.NOISE_PHASES
    transfers, (low, high) = quiet_split(phases)
    names = list(pn.SPLIT_NETS)
    first, second = names.index("vcg"), names.index("ga_iq")
    transfer = np.full(len(phases), 3.0, dtype=complex)
    transfers["vcg"] = transfers["ga_iq"] = (transfer, np.zeros(len(phases), dtype=complex))
    for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
        low[row, column] = sign * 1e-24
        high[row, column] = sign * 1e-24
    synth.pn_noise_files(tmp_path, phases, density(1e-10), density(1e-10), transfers, (low, high), iref=0.0)
    result = pn.estimate(cycle(), str(tmp_path))
    assert result.split == pytest.approx(0, abs=1e-3)


def test_bias_check_enters_when_larger(tmp_path):
    phases = pn.NOISE_PHASES
    transfers, matrices = quiet_split(phases)
    synth.pn_noise_files(tmp_path, phases, density(1e-10), density(1e-10), transfers, matrices, iref=2e-11)
    result = pn.estimate(cycle(tuning=-5e11), str(tmp_path))
    check = (2 * math.pi * 5e11 * 2e-11) ** 2
    assert result.check == pytest.approx(check, rel=1e-5)
    assert result.total == pytest.approx(result.white + check, rel=1e-6)
    assert result.bias_check_dbc == pytest.approx(dbc(check), abs=1e-4)


def test_garbled_noise_row_fails(tmp_path):
    phases = pn.NOISE_PHASES
    transfers, matrices = quiet_split(phases)
    synth.pn_noise_files(tmp_path, phases, density(1e-10), density(1e-10), transfers, matrices)
    text = (tmp_path / "pn_noise.csv").read_text().replace("1E-10", "nan", 1)
    (tmp_path / "pn_noise.csv").write_text(text)
    with pytest.raises(waves.MeasureError, match="not finite"):
        pn.estimate(cycle(), str(tmp_path))


def test_missing_transfer_rows_fail(tmp_path):
    phases = pn.NOISE_PHASES
    transfers, matrices = quiet_split(phases)
    synth.pn_noise_files(tmp_path, phases, density(1e-10), density(1e-10), transfers, matrices)
    lines = (tmp_path / "pn_transfer.csv").read_text().splitlines()
    (tmp_path / "pn_transfer.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(waves.MeasureError, match="rows, expected"):
        pn.estimate(cycle(), str(tmp_path))


# Decks

def test_compose_places_header_and_control(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    text = decks.compose("benches/pn_noise.sp", ["op"]).splitlines()
    assert text[0].startswith("pn_noise:")
    assert text[1:3] == [f".include {header}", f".include {cells}"]
    assert text[-4:] == [".control", "op", ".endc", ".end"]
    assert not any(line.lstrip().lower().startswith(".include $root") for line in text)


def test_compose_without_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(decks.SimulationError, match="SIGNOFF_HEADER is not set"):
        decks.compose("benches/pn_noise.sp")


def test_run_reports_a_failed_measure(tmp_path):
    text = "\n".join(["failing measure", "v1 a 0 dc 1", "r1 a 0 1k", ".control", "op",
                      "meas op missing find v(b) > /dev/null", ".endc", ".end"]) + "\n"
    with pytest.raises(decks.SimulationError, match="failing.sp failed"):
        decks.run(str(tmp_path), "failing", text)
