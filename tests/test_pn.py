"""Tests of the phase noise estimate on synthetic cycle and noise files."""

import math
import shutil
import threading

import numpy as np
import pytest

import synth
from spurquad import decks, pn, post, raw, waves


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

# the cycle deck's plan, part by part
PHASES = [step / 16 for step in range(16)] + [0.96875, 0.984375, 0.015625, 0.03125,
                                              0.46875, 0.484375, 0.515625, 0.53125]
SPOTS = [("qa", 0.265625), ("qa", 0.5), ("dqp", 0.265625), ("din", 0.015625)]
PLANS = [[("ta", phase) for phase in PHASES], [("tb", phase) for phase in PHASES],
         [("dip", phase) for phase in PHASES] + SPOTS]
PLAN = [step for plan in PLANS for step in plan]


def cycle_files(folder, isf=ISF, plans=PLANS, **options):
    return synth.pn_cycle(folder, isf, plans, **options)


def read(folder):
    return pn.read_cycle(pn.part_folders(str(folder)))


@pytest.fixture(scope="module")
def cycle_set(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pn_cycle")
    truth = cycle_files(folder)
    return read(folder), truth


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
    assert [(part.node, len(part.injections)) for part in result.parts] == [("ta", 24), ("tb", 24), ("dip", 28)]
    assert result.parts[0].period == pytest.approx(synth.PN_PERIOD, rel=1e-3)

    # dip's first injection, at phase 0, moves the crossing at its centroid, which the free run leaves out
    assert [part.period for part in result.parts] == pytest.approx([result.parts[0].period] * 3, rel=1e-9)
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
    synth.write(tmp_path / "pn_part0", "pn_reference.raw", {"time": reference, "v(xdut.dip)": 0.5 + wave / 2,
                                                            "v(xdut.din)": 0.5 - wave / 2})
    result = read(tmp_path)
    assert result.period == pytest.approx(period, rel=1e-3)
    assert len(result.injections) == len(truth)
    assert result.tuning == pytest.approx((1 / (period * 0.999) - 1 / period) / 1e-6, rel=0.01)


def test_short_reference_run_fails(tmp_path):
    cycle_files(tmp_path)
    reference = synth.time_grid(20 * synth.PN_PERIOD, 10e-12)
    wave = 0.3 * np.sin(2 * math.pi * reference / synth.PN_PERIOD)
    synth.write(tmp_path / "pn_part0", "pn_reference.raw", {"time": reference, "v(xdut.dip)": 0.5 + wave / 2,
                                                            "v(xdut.din)": 0.5 - wave / 2})
    with pytest.raises(waves.MeasureError, match=r"part 0 \(ta\): pn_reference.raw: 20 rising crossings, 23 needed"):
        read(tmp_path)


def test_tuning_is_part_0s(tmp_path):
    """Only part 0 runs the reference step: one in another part's folder is never read."""
    cycle_files(tmp_path)
    (tmp_path / "pn_part0" / "pn_reference.raw").rename(tmp_path / "pn_part1" / "pn_reference.raw")
    with pytest.raises(raw.RawError, match=r"part 0 \(ta\): .*pn_part0/pn_reference.raw: cannot read"):
        read(tmp_path)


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
        pn.read_schedule(str(tmp_path), "ta")


def test_spot_injection_required(tmp_path):
    cycle_files(tmp_path, plans=PLANS[:2] + [PLANS[2][:-4] + [("dip", 0.26), ("dip", 0.74)]])
    with pytest.raises(waves.MeasureError, match="no spot injection"):
        read(tmp_path)


@pytest.mark.parametrize("tb_phases, count", [([], 0), (PHASES[::3], 8)])
def test_schedule_without_tb_fails(tmp_path, tb_phases, count):
    cycle_files(tmp_path, plans=[PLANS[0], [("tb", phase) for phase in tb_phases], PLANS[2]])
    with pytest.raises(waves.MeasureError,
                       match=rf"part 1 \(tb\): pn_schedule.csv: {count} injections into tb, at least 16 needed"):
        read(tmp_path)


def test_injection_in_the_wrong_part_fails(tmp_path):
    """tb's injections all in part 0's run, as from a deck that ignores its part, are refused."""
    cycle_files(tmp_path, plans=[PLANS[0] + PLANS[1], PLANS[1], PLANS[2]])
    with pytest.raises(waves.MeasureError,
                       match=r"part 0 \(ta\): pn_schedule.csv line 26: an injection into tb in the part that "
                             r"measures ta"):
        read(tmp_path)


def test_parts_are_fitted_on_their_own(tmp_path):
    """Each part's crossings take their own background, so a part whose period turns to shorten
    after its first injection, while the others' lengthens, still gives its node's ISF."""
    truth = cycle_files(tmp_path, late_drift=(0.0, -6e-4, 0.0))
    result = read(tmp_path)
    for injection, (phase, h) in zip(result.injections, truth):
        assert injection.h == pytest.approx(h, abs=0.01 * 8e12), injection.source
    phases = pn.NOISE_PHASES
    assert result.isf["tb"] == pytest.approx(TB(phases), abs=0.3e12)
    assert result.isf["ta"] == pytest.approx(TA(phases), abs=0.3e12)


@pytest.mark.parametrize("scale, message", [
    (1.001, r"the free run of part \d \(\w+\) strays 2\d\.\d\d\d ps from part 0's before the first injection, "
            r"more than 0\.102 ps"),
    (1.05, r"part \d \(\w+\) has \d+ rising crossings before the first injection and part 0 has \d+, so the two"),
])
@pytest.mark.parametrize("odd", [0, 2])
def test_parts_from_other_free_runs_fail(tmp_path, scale, message, odd):
    """A part from a run at another period, as part 2 or as part 0, is refused."""
    cycle_files(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    cycle_files(other, period=synth.PN_PERIOD * scale)
    shutil.rmtree(tmp_path / f"pn_part{odd}")
    shutil.copytree(other / f"pn_part{odd}", tmp_path / f"pn_part{odd}")
    with pytest.raises(waves.MeasureError, match=message):
        read(tmp_path)


def test_missing_part_folder_fails(tmp_path):
    cycle_files(tmp_path)
    shutil.rmtree(tmp_path / "pn_part2")
    with pytest.raises(waves.MeasureError, match=r"part 2 \(dip\): no folder .*pn_part2"):
        read(tmp_path)


def test_part_folders_counted(tmp_path):
    cycle_files(tmp_path)
    with pytest.raises(waves.MeasureError, match="2 part folders, expected 3"):
        pn.read_cycle(pn.part_folders(str(tmp_path))[:2])


def test_missing_part_raw_fails(tmp_path):
    cycle_files(tmp_path)
    (tmp_path / "pn_part1" / "pn_inject.raw").unlink()
    with pytest.raises(raw.RawError, match=r"part 1 \(tb\): .*pn_part1/pn_inject.raw: cannot read"):
        read(tmp_path)


def test_garbled_part_schedule_fails(tmp_path):
    cycle_files(tmp_path)
    path = tmp_path / "pn_part2" / "pn_schedule.csv"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(",", ";", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.MeasureError, match=r"part 2 \(dip\): pn_schedule.csv line 6: garbled row"):
        read(tmp_path)


def test_stalled_part_fails(tmp_path):
    """A part whose run ends two cycles after its tenth injection leaves the later ones unmeasured."""
    cycle_files(tmp_path)
    folder = tmp_path / "pn_part1"
    data = raw.read(str(folder / "pn_inject.raw"))
    tenth = pn.read_schedule(str(folder), "tb")[9]
    keep = data.vector("time") <= tenth.time + 2 * synth.PN_PERIOD
    synth.write(folder, "pn_inject.raw", {name: data.data[name][keep] for name in data.names})
    with pytest.raises(waves.MeasureError, match=r"part 1 \(tb\): \d settled rising crossings after injection "
                                                 r"iinject_tb \(pn_schedule.csv line 11\)"):
        read(tmp_path)


def test_din_asymmetry_is_seen(tmp_path):
    """din 2e12 rad/C above dip mirrored, 22 % of dip's 9e12 peak, fails its spot."""
    isf = {**ISF, "din": lambda phase: ISF["din"](phase) + 2e12}
    cycle_files(tmp_path, isf=isf)
    result = read(tmp_path)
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


# The bench's parts

BAND_0_CODE_15 = ("top_hz 1100000000\nnearest_hz 1E+09\ntrial 1 0 1.05379E+09\ntrial 0 0 1.50599E+09\n"
                  "trial 0 15 1.00229E+09\nband 0\ncode 15\n")
BAND_0_CODE_14 = ("top_hz 1100000000\nnearest_hz 1E+09\ntrial 1 0 1.05379E+09\ntrial 0 0 1.50599E+09\n"
                  "trial 0 15 1.00229E+09\ntrial 0 14 1.0011E+09\nband 0\ncode 14\n")
BAND_1_CODE_8 = ("top_hz 1100000000\nnearest_hz 1E+09\ntrial 1 0 1.2E+09\ntrial 2 0 9.5E+08\n"
                 "trial 1 15 9.8E+08\ntrial 1 8 1.001E+09\nband 1\ncode 8\n")


def write_settings(folder, texts):
    for index, text in enumerate(texts):
        part = folder / f"pn_part{index}"
        part.mkdir(exist_ok=True)
        (part / "serving_band.txt").write_text(text)
    return pn.part_folders(str(folder))


def test_parts_share_band_and_code(tmp_path):
    serving = post.pn_setting(write_settings(tmp_path, [BAND_0_CODE_15] * 3))
    assert (serving.band, serving.code) == (0, 15)


@pytest.mark.parametrize("texts, message", [
    ([BAND_0_CODE_15, BAND_1_CODE_8, BAND_0_CODE_15], "part 0 found band 0 code 15, part 1 band 1 code 8"),
    ([BAND_1_CODE_8, BAND_0_CODE_15, BAND_1_CODE_8], "part 0 found band 1 code 8, part 1 band 0 code 15"),
    ([BAND_0_CODE_15, BAND_0_CODE_15, BAND_0_CODE_14], "part 0 found band 0 code 15, part 2 band 0 code 14"),
    ([BAND_0_CODE_14, BAND_0_CODE_14, BAND_0_CODE_15], "part 0 found band 0 code 14, part 2 band 0 code 15"),
])
def test_parts_that_disagree_fail(tmp_path, texts, message):
    with pytest.raises(waves.MeasureError, match=f"the cycle deck's parts disagree: {message}"):
        post.pn_setting(write_settings(tmp_path, texts))


def test_part_without_band_file_fails(tmp_path):
    folders = write_settings(tmp_path, [BAND_0_CODE_15] * 3)
    shutil.rmtree(folders[1])
    with pytest.raises(waves.MeasureError, match="part 1: serving_band.txt: cannot read"):
        post.pn_setting(folders)


def test_part_without_code_fails(tmp_path):
    without = "top_hz 1100000000\ntrial 1 0 1.05379E+09\ntrial 0 0 1.50599E+09\nband 0\n"
    with pytest.raises(waves.MeasureError, match="part 0: serving_band.txt: no code nearest 1 GHz"):
        post.pn_setting(write_settings(tmp_path, [without] * 3))


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """run_pn on the synthetic parts, with a stand-in for ngspice whose parts finish last to first."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / f"{name}.spice").write_text("* stand-in\n")
        monkeypatch.setenv(name, str(tmp_path / f"{name}.spice"))
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    cycle_files(run_folder)
    bench = {"settings": [BAND_0_CODE_15] * 3, "finished": [], "failing": None, "nbias": 1e-11}
    done = [threading.Event() for _ in PLANS]

    def run(folder, name, text):
        if name == "pn_noise":
            # white noise, and a small nbias share so that every figure is finite
            assert "\n".join(pn.setting_control(0, 15)) in text
            transfers, (low, high) = quiet_split(pn.NOISE_PHASES)
            transfers["nbias"] = (np.full(len(pn.NOISE_PHASES), 1e-3, dtype=complex), transfers["nbias"][1])
            low[0, 0] = high[0, 0] = bench["nbias"] ** 2
            synth.pn_noise_files(run_folder, pn.NOISE_PHASES, density(3e-10), density(3e-10), transfers,
                                 (low, high), iref=1e-14)
            return
        index = pn.part_folders(str(run_folder)).index(folder)
        assert f".param inject_part={index}" in text.splitlines()
        if index + 1 < len(done):
            assert done[index + 1].wait(timeout=60), f"part {index + 1} never finished"
        if bench["failing"] == index:
            done[index].set()
            raise decks.SimulationError(f"pn_cycle.sp failed: no convergence (see {folder}/pn_cycle.log)")
        (run_folder / f"pn_part{index}" / "serving_band.txt").write_text(bench["settings"][index])
        bench["finished"].append(index)
        done[index].set()

    monkeypatch.setattr(decks, "run", run)

    def run_bench():
        report = post.Report("pn")
        post.run_pn(None, str(run_folder), report)
        return report

    bench["run"] = run_bench
    return bench


def test_bench_reports_parts_in_order(bench, capsys):
    report = bench["run"]()
    lines = capsys.readouterr().out.splitlines()
    assert not report.failed
    assert bench["finished"] == [2, 1, 0]
    assert lines[0].startswith("band 0 serves")
    assert lines[1:3] == ["band = 0", "code = 15"]
    assert [line.split(",")[0] for line in lines[3:6]] == ["part 0: 24 injections", "part 1: 24 injections",
                                                          "part 2: 28 injections"]
    assert [line.split(",")[1] for line in lines[3:6]] == [" ta measured", " tb measured", " dip measured"]
    assert [line.split(" at phase")[0] for line in lines[6:10]] == [
        "spot injection into qa", "spot injection into qa", "spot injection into dqp", "spot injection into din"]
    assert sum(line.startswith("76 injections, period 1020.0") for line in lines) == 1
    assert lines[-3] == f"l1m_dbc = {dbc((3e-10 / pn.GAIN_SCALE) ** 2):.2f}"
    assert lines[-2] == f"bias_share_dbc = {dbc((1e-3 / pn.GAIN_SCALE * 1e-11) ** 2):.2f}"
    assert lines[-1].startswith("bias_check_dbc = ")


def test_bench_without_bias_noise_fails(bench, capsys):
    """A zero nbias share has no level in dBc, and the bench says so rather than stopping midway."""
    bench["nbias"] = 0.0
    report = bench["run"]()
    output = capsys.readouterr()
    assert report.failed
    assert "zero phase noise power" in output.err
    assert not any(" = " in line for line in output.out.splitlines()[3:])


@pytest.mark.parametrize("texts, message", [
    ([BAND_0_CODE_15, BAND_0_CODE_15, BAND_1_CODE_8], "part 0 found band 0 code 15, part 2 band 1 code 8"),
    ([BAND_1_CODE_8, BAND_0_CODE_15, BAND_0_CODE_15], "part 0 found band 1 code 8, part 1 band 0 code 15"),
])
def test_bench_with_parts_that_disagree_fails(bench, capsys, texts, message):
    bench["settings"] = texts
    report = bench["run"]()
    output = capsys.readouterr()
    assert report.failed
    assert output.out == ""
    assert message in output.err


def test_bench_with_a_failed_part_fails(bench, capsys):
    bench["failing"] = 1
    report = bench["run"]()
    output = capsys.readouterr()
    assert report.failed
    assert output.out == ""
    assert "pn_cycle.sp failed: no convergence" in output.err and "pn_part1" in output.err
