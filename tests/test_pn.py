"""Tests of the phase noise estimate on drain waveforms with a known impulse sensitivity."""

import math
import shutil

import numpy as np
import pytest

import synth
from spurquad import pn, waves
from test_post import post

FILES = ["pn_cycle.csv", "pn_noise.csv", "pn_schedule.csv", "pn_inject.raw"]
CAVEAT = ("l1m_dbc is an estimate from .noise densities and the simulated impulse sensitivity, "
          "not a periodic noise analysis")

# h = A cos(2 pi phase) + B on each node, positive on the timing node and negative on the drain
TIMING = (1.0e13, 2.0e13)
DRAIN = (1.2e13, -2.0e13)
WHITE = 1.0e-11
FLICKER = 3.0e-11


def cosine(a, b):
    return lambda phase: a * math.cos(2 * math.pi * phase) + b


def densities(timing=(WHITE, FLICKER), drain=(WHITE, FLICKER)):
    """(density_1mhz, density_1ghz) per node from white and flicker densities in A/sqrt(Hz)."""
    return {node: (math.hypot(white, flicker), white)
            for node, (white, flicker) in (("timing", timing), ("drain", drain))}


def closed_form(nodes):
    """L for h = A cos + B and constant densities: white (A^2/2 + B^2) S_w and flicker B^2 S_f per node."""
    power = sum((a**2 / 2 + b**2) * white**2 + b**2 * flicker**2 for (a, b), (white, flicker) in nodes)
    return 10 * math.log10(4 * power / (2 * (2 * math.pi * 1e6) ** 2))


def write_set(folder, timing=TIMING, drain=DRAIN, **kwargs):
    sensitivities = {"_t": cosine(*timing), "_d": cosine(*drain)}
    return synth.write_pn(folder, sensitivities, densities(), **kwargs)


@pytest.fixture(scope="module")
def cosine_set(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pn_cosine")
    return folder, write_set(folder)


@pytest.fixture(scope="module")
def matched_set(tmp_path_factory):
    """Both nodes with the timing node's h, so only the densities tell them apart."""
    folder = tmp_path_factory.mktemp("pn_matched")
    write_set(folder, drain=TIMING)
    return folder


def copy_set(source, target):
    for name in FILES:
        shutil.copy(source / name, target / name)
    return target


# Impulse sensitivity

def test_sensitivity_recovered(cosine_set):
    folder, truth = cosine_set
    result = pn.estimate(str(folder))
    assert len(result.injections) == len(truth) == 52
    for injection, (phase, h) in zip(result.injections, truth):
        assert (injection.phase - phase + 0.5) % 1 - 0.5 == pytest.approx(0, abs=1e-3), injection.source
        assert injection.h == pytest.approx(h, rel=0.01), injection.source


def test_advance_is_positive():
    period, charge = 1e-9, 2e-15
    crossings = np.arange(40) * period
    later = crossings > 20.5 * period
    for shift, sign in ((-3e-12, 1), (3e-12, -1)):
        injection = pn.Injection("iuniform_t", 2, "timing", 20.3 * period, charge)
        pn.sensitivity(np.where(later, crossings + shift, crossings), period, injection)
        assert injection.phase == pytest.approx(0.3)
        assert injection.h == pytest.approx(sign * 2 * math.pi * 3e-3 / charge, rel=1e-9)


@pytest.mark.parametrize("spoil, message", [
    (lambda crossings: np.delete(crossings, 23), "a cycle is lost or doubled around injection iuniform_t"),
    (lambda crossings: np.insert(crossings, 23, 22.5e-9), "a cycle is lost or doubled"),
    (lambda crossings: crossings + np.where(np.arange(40) == 17, 2e-12, 0), "crossings before injection"),
    (lambda crossings: crossings + np.where(np.arange(40) == 27, 2e-12, 0), "crossings after injection"),
    (lambda crossings: crossings[crossings < 27.5e-9], "2 rising crossings in the fit window after"),
])
def test_fit_faults(spoil, message):
    period = 1e-9
    injection = pn.Injection("iuniform_t", 2, "timing", 20.3 * period, 2e-15)
    with pytest.raises(waves.MeasureError, match=message):
        pn.sensitivity(spoil(np.arange(40) * period), period, injection)


def test_charge_from_the_schedule(tmp_path):
    truth = write_set(tmp_path, written_charge=2 * synth.PN_CHARGE)
    result = pn.estimate(str(tmp_path))
    for injection, (_, h) in zip(result.injections, truth):
        assert injection.h == pytest.approx(h / 2, rel=0.01)


def test_other_period(tmp_path):
    truth = write_set(tmp_path, period=0.5e-9)
    result = pn.estimate(str(tmp_path))
    for injection, (_, h) in zip(result.injections, truth):
        assert injection.h == pytest.approx(h, rel=0.01)


# Phase noise

def test_closed_form(cosine_set):
    folder, _ = cosine_set
    run = post(folder, "pn")
    assert run.code == 0, run.stderr
    assert [name for name, _ in run.figures] == ["l1m_dbc"]
    expected = closed_form([(TIMING, (WHITE, FLICKER)), (DRAIN, (WHITE, FLICKER))])
    assert run.value("l1m_dbc") == pytest.approx(expected, abs=0.1)
    assert CAVEAT in run.lines
    assert "52 injections used (26 into the timing node, 26 into the drain node)" in run.lines
    assert [line.split(":")[0] for line in run.lines if "of the phase noise" in line] == \
        ["timing node", "drain node"]
    assert run.stderr == ""


def test_shares(cosine_set):
    folder, _ = cosine_set
    result = pn.estimate(str(folder))
    timing, drain = result.nodes
    assert timing.name == "timing" and drain.name == "drain"
    for node, (a, b) in ((timing, TIMING), (drain, DRAIN)):
        assert node.white_power == pytest.approx((a**2 / 2 + b**2) * WHITE**2, rel=0.02)
        assert node.flicker_power == pytest.approx(b**2 * FLICKER**2, rel=0.02)


def test_flicker_clamped(tmp_path, matched_set):
    copy_set(matched_set, tmp_path)
    synth.write_pn_noise(tmp_path, {"timing": (WHITE / 2, WHITE), "drain": (WHITE / 2, WHITE)})
    result = pn.estimate(str(tmp_path))
    assert [node.flicker_power for node in result.nodes] == [0, 0]
    assert result.l1m_dbc == pytest.approx(closed_form([(TIMING, (WHITE, 0))] * 2), abs=0.1)


def test_weights():
    weights = pn.trapezoid_weights(np.array(sorted(synth.PN_PHASES)))
    assert weights.sum() == pytest.approx(1, abs=1e-12)
    assert weights[sorted(synth.PN_PHASES).index(0.25)] == pytest.approx(1 / 16)
    assert weights[0] == pytest.approx((0.015625 + 0.015625) / 2)


def test_cyclostationary_weighting(tmp_path, matched_set):
    """Noise only where h is smallest counts for less than the same noise where it is largest."""
    copy_set(matched_set, tmp_path)
    results = []
    for centre in (0.5, 0.0):
        bump = lambda phase: WHITE * math.exp(-(((phase - centre + 0.5) % 1 - 0.5) / 0.05) ** 2)
        synth.write_pn_noise(tmp_path, {"timing": (bump, bump), "drain": (bump, bump)})
        results.append(pn.estimate(str(tmp_path)).l1m_dbc)
    a, b = TIMING
    assert results[1] - results[0] == pytest.approx(20 * math.log10((a + b) / (b - a)), abs=0.5)


def l1m(folder, timing, drain):
    synth.write_pn_noise(folder, densities(timing, drain))
    run = post(folder, "pn")
    assert run.code == 0, run.stderr
    return run.value("l1m_dbc")


def test_nodes_sum_symmetric(tmp_path, matched_set):
    copy_set(matched_set, tmp_path)
    low, high = (WHITE, FLICKER), (3 * WHITE, 2 * FLICKER)
    assert l1m(tmp_path, low, high) == pytest.approx(l1m(tmp_path, high, low), abs=0.01)

    base = l1m(tmp_path, low, low)
    assert l1m(tmp_path, high, low) > base + 1
    assert l1m(tmp_path, low, high) > base + 1
    assert l1m(tmp_path, low, high) == pytest.approx(closed_form([(TIMING, low), (TIMING, high)]), abs=0.1)


# Broken inputs

def replace_line(name, index, text):
    def spoil(folder):
        path = folder / name
        lines = path.read_text().splitlines()
        lines[index] = text
        path.write_text("\n".join(lines) + "\n")
    return spoil


def drop_line(name, index):
    def spoil(folder):
        path = folder / name
        lines = path.read_text().splitlines()
        del lines[index]
        path.write_text("\n".join(lines) + "\n")
    return spoil


def remove(name):
    return lambda folder: (folder / name).unlink()


def truncate(folder):
    path = folder / "pn_inject.raw"
    path.write_bytes(path.read_bytes()[:-1000])


def shorten(folder):
    vectors, _ = synth.pn_drain({"_t": cosine(*TIMING), "_d": cosine(*DRAIN)})
    keep = vectors["time"] < synth.pn_schedule()[-1][1] + 8 * synth.PN_PERIOD
    synth.write(folder, "pn_inject.raw", {name: values[keep] for name, values in vectors.items()})


def stall(folder):
    """The drain stops swinging for 5 cycles in the middle of the run."""
    vectors, _ = synth.pn_drain({"_t": cosine(*TIMING), "_d": cosine(*DRAIN)})
    time = vectors["time"]
    centre = (vectors["v(xdut.dip)"] + vectors["v(xdut.din)"]) / 2
    start = synth.pn_schedule()[10][1] + 6 * synth.PN_PERIOD
    flat = (time > start) & (time < start + 5 * synth.PN_PERIOD)
    for name in ("v(xdut.dip)", "v(xdut.din)"):
        vectors[name] = np.where(flat, centre, vectors[name])
    synth.write(folder, "pn_inject.raw", vectors)


@pytest.mark.parametrize("spoil, message", [
    (remove("pn_cycle.csv"), "pn_cycle.csv: cannot read"),
    (remove("pn_noise.csv"), "pn_noise.csv: cannot read"),
    (remove("pn_schedule.csv"), "pn_schedule.csv: cannot read"),
    (remove("pn_inject.raw"), "pn_inject.raw: cannot read raw file"),
    (truncate, "truncated"),
    (shorten, "before the last fit window closes"),
    (stall, "in the fit window"),
    (replace_line("pn_cycle.csv", 0, "period_s,"), "period_s is not a number"),
    (replace_line("pn_cycle.csv", 0, "period_s,1.97155E-09"), "closer than the 18.730 ns their fits need"),
    (replace_line("pn_cycle.csv", 0, "period_s,1.01533E-09"), "not the period of 1015.33 ps"),
    (replace_line("pn_cycle.csv", 0, "period,9.85775E-10"), "expected period_s first"),
    (replace_line("pn_noise.csv", 0, "node,phase,density_1mhz"), "header is"),
    (replace_line("pn_noise.csv", 5, "timing,0.125,3.46636E-11"), "line 6: garbled row"),
    (replace_line("pn_noise.csv", 5, "timing,0.125,3.4x636E-11,7.6572E-12"), "density_1mhz is not a number"),
    (replace_line("pn_noise.csv", 5, "timing,0.125,nan,7.6572E-12"), "density_1mhz is not finite"),
    (replace_line("pn_noise.csv", 5, "timing,0.125,3.46636E-11,inf"), "density_1ghz is not finite"),
    (replace_line("pn_noise.csv", 5, "timing,1.125,3.46636E-11,7.6572E-12"), "outside 0 to 1"),
    (replace_line("pn_noise.csv", 5, "bulk,0.125,3.46636E-11,7.6572E-12"), "neither timing nor drain"),
    (replace_line("pn_noise.csv", 6, "timing,0.126,3.46636E-11,7.6572E-12"), "25 rows for the timing node"),
    (replace_line("pn_noise.csv", 5, "timing,0.0625,3.46636E-11,7.6572E-12"), "repeats a phase"),
    (drop_line("pn_noise.csv", 48), "47 rows, expected 48"),
    (drop_line("pn_schedule.csv", 52), "51 rows, expected 52"),
    (replace_line("pn_schedule.csv", 3, "iuniform_q,6.07198E-08,2E-15"), "ends in neither _t nor _d"),
    (replace_line("pn_schedule.csv", 3, "iuniform_t,6.07198E-08,NaN"), "charge_c is not finite"),
    (replace_line("pn_schedule.csv", 3, "iuniform_t,6.07198E-08,0"), "zero charge"),
    (replace_line("pn_schedule.csv", 3, "iuniform_t,4.5E-08,2E-15"), "closer than"),
])
def test_broken_input(tmp_path, cosine_set, spoil, message):
    copy_set(cosine_set[0], tmp_path)
    spoil(tmp_path)
    run = post(tmp_path, "pn")
    assert run.code != 0
    assert run.lines == []
    assert run.stderr.startswith("pn: ")
    assert message in run.stderr


def test_extra_rows_after_the_table(tmp_path, cosine_set):
    copy_set(cosine_set[0], tmp_path)
    with open(tmp_path / "pn_noise.csv", "a") as handle:
        handle.write("\ndrain,0.2,3E-11,1E-11\n")
    run = post(tmp_path, "pn")
    assert run.code != 0
    assert run.figures == []
    assert "50 rows, expected 48" in run.stderr
