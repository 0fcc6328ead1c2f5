"""End-to-end tests of the post scripts, run as the benches run them."""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import synth

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9]+(\.[0-9]+)?)$")
TRAN_FIGURES = ["freq_ghz", "phase_error_deg", "amp_ratio_db", "swing_mvpp", "power_mw", "quadrature"]


class Run:
    def __init__(self, result):
        self.code = result.returncode
        self.stdout = result.stdout
        self.stderr = result.stderr
        self.lines = result.stdout.splitlines()
        self.figures = []
        for line in self.lines:
            if "=" in line:
                match = FIGURE.match(line)
                assert match, f"malformed figure line {line!r}"
                self.figures.append((match.group(1), float(match.group(2))))

        # stderr lands in the same log, so it must carry no figure either
        assert not any("=" in line for line in self.stderr.splitlines() if not line.startswith("usage:")), self.stderr

    def values(self, name):
        return [value for figure, value in self.figures if figure == name]

    def value(self, name):
        found = self.values(name)
        assert len(found) == 1, (name, self.stdout)
        return found[0]


def post(folder, *args, vdd="1.2", env=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd,
                       SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    environment.update(env or {})
    environment = {name: value for name, value in environment.items() if value is not None}
    result = subprocess.run([sys.executable, "-m", "spurquad.post", *args], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    return Run(result)


def write_tran(folder, code, vectors):
    synth.write(folder, f"tran_c{code}.raw", vectors)


def write_codes(folder, text):
    (folder / "tran_codes.txt").write_text(text)


# tran

def test_tran_three_codes(tmp_path):
    settings = {0: (1.1e9, 91.0, 0.30, 0.28), 8: (1.0e9, 90.0, 0.26, 0.27), 15: (0.9e9, 88.5, 0.25, 0.25)}
    for code, (freq, lag, i_amp, q_amp) in settings.items():
        write_tran(tmp_path, code, synth.tran(freq, lag, i_amp, q_amp, current=2.5e-3))
    # as ngspice's echo writes a list variable, quotes included
    write_codes(tmp_path, '"0 8 15"\n')
    run = post(tmp_path, "tran")
    assert run.code == 0, run.stderr
    assert [line for line in run.lines if " = " not in line] == ["code 0:", "code 8:", "code 15:"]
    assert [name for name, _ in run.figures] == TRAN_FIGURES * 3

    for index, (freq, lag, i_amp, q_amp) in enumerate(settings.values()):
        block = dict(run.figures[6 * index:6 * index + 6])
        assert block["freq_ghz"] == pytest.approx(freq / 1e9, abs=2e-5)
        assert block["phase_error_deg"] == pytest.approx(lag - 90, abs=2e-3)
        assert block["amp_ratio_db"] == pytest.approx(20 * math.log10(i_amp / q_amp), abs=2e-4)
        assert block["swing_mvpp"] == pytest.approx(2e3 * min(i_amp, q_amp), abs=0.6)
        assert block["power_mw"] == pytest.approx(3.0, abs=1e-3)
        assert block["quadrature"] == 1


def test_tran_codes_from_file(tmp_path):
    write_tran(tmp_path, 3, synth.tran(1.05e9))
    write_tran(tmp_path, 8, synth.tran(1.0e9))
    write_codes(tmp_path, "3\n")
    run = post(tmp_path, "tran", "--stop-ns", "30")
    assert run.code == 0, run.stderr
    assert [line for line in run.lines if " = " not in line] == ["code 3:"]
    assert [name for name, _ in run.figures] == TRAN_FIGURES
    assert run.value("freq_ghz") == pytest.approx(1.05, abs=2e-5)


def test_tran_codes_file_without_raw(tmp_path):
    write_tran(tmp_path, 0, synth.tran(1.1e9))
    write_tran(tmp_path, 8, synth.tran(1.0e9))
    write_codes(tmp_path, "0 8 15")
    run = post(tmp_path, "tran")
    assert run.code != 0
    assert [name for name, _ in run.figures] == TRAN_FIGURES * 2
    assert "code 15: " in run.stderr and "tran_c15.raw" in run.stderr and "cannot read" in run.stderr


def test_tran_without_codes_file(tmp_path):
    for code in (0, 8, 15):
        write_tran(tmp_path, code, synth.tran(1e9))
    run = post(tmp_path, "tran")
    assert run.code != 0
    assert run.lines == []
    assert "tran: tran_codes.txt: cannot read (No such file or directory) and no --codes given" in run.stderr


@pytest.mark.parametrize("text, message", [
    ("", "0 lines, expected one line of codes"),
    ("0 8\n15\n", "2 lines, expected one line of codes"),
    ("0 eight 15\n", "garbled code list '0 eight 15'"),
    ("8 16\n", "code 16 is outside 0 to 15"),
    ("8 8\n", "repeats a code"),
    ('""\n', "no codes in"),
    ('"0 8 15\n', "garbled code list"),
    (b"0 8 \xff15\n", "cannot read (not text)"),
])
def test_tran_codes_file_unreadable(tmp_path, text, message):
    write_tran(tmp_path, 8, synth.tran(1e9))
    path = tmp_path / "tran_codes.txt"
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    run = post(tmp_path, "tran")
    assert run.code != 0
    assert run.lines == []
    assert run.stderr.startswith("tran: tran_codes.txt: ")
    assert message in run.stderr


def test_tran_codes_option_over_file(tmp_path):
    write_tran(tmp_path, 8, synth.tran(1e9))
    write_codes(tmp_path, "0 8 15\n")
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.code == 0, run.stderr
    assert [line for line in run.lines if " = " not in line] == ["code 8:"]
    assert [name for name, _ in run.figures] == TRAN_FIGURES


NGSPICE_CASES = {
    8: dict(freq_ghz=0.97, phase_error_deg=-2.0, amp_ratio_db=20 * math.log10(0.30 / 0.28),
            swing_mvpp=560, power_mw=1.2, quadrature=1),
    15: dict(freq_ghz=0.5, phase_error_deg=3.6, amp_ratio_db=20 * math.log10(0.30 / 0.27),
             swing_mvpp=540, power_mw=1.8, quadrature=1),
}
TOLERANCES = dict(freq_ghz=1e-5, phase_error_deg=2e-3, amp_ratio_db=2e-4, swing_mvpp=1.0, power_mw=1e-3,
                  quadrature=0)


@pytest.mark.parametrize("code", sorted(NGSPICE_CASES))
def test_tran_ngspice_case(tmp_path, ngspice_cases, code):
    shutil.copy(os.path.join(ngspice_cases, f"tran_c{code}.raw"), tmp_path)
    run = post(tmp_path, "tran", "--codes", str(code))
    assert run.code == 0, run.stderr
    assert [name for name, _ in run.figures] == TRAN_FIGURES
    for name, value in run.figures:
        assert value == pytest.approx(NGSPICE_CASES[code][name], abs=TOLERANCES[name]), name


@pytest.mark.parametrize("vdd, power", [("1.08", 2.7), ("1.32", 3.3)])
def test_tran_power_uses_vdd(tmp_path, vdd, power):
    write_tran(tmp_path, 8, synth.tran(1e9, current=2.5e-3))
    run = post(tmp_path, "tran", "--codes", "8", vdd=vdd)
    assert run.value("power_mw") == pytest.approx(power, abs=1e-3)


@pytest.mark.parametrize("first, second", [("v(lo_qp)", "v(lo_qn)"), ("v(lo_ip)", "v(lo_in)")])
def test_tran_one_output_swapped(tmp_path, first, second):
    write_tran(tmp_path, 8, synth.swap(synth.tran(1e9, lag=90.5), first, second))
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.code == 0, run.stderr
    assert run.value("quadrature") == 0
    assert abs(run.value("phase_error_deg")) == pytest.approx(179.5, abs=2e-3)
    assert any("Q leading" in line for line in run.lines)


def test_tran_i_and_q_swapped(tmp_path):
    vectors = synth.swap(synth.swap(synth.tran(1e9), "v(lo_ip)", "v(lo_qp)"), "v(lo_in)", "v(lo_qn)")
    write_tran(tmp_path, 8, vectors)
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.value("quadrature") == 0
    assert abs(run.value("phase_error_deg")) == pytest.approx(180, abs=2e-3)


def test_tran_in_phase(tmp_path):
    write_tran(tmp_path, 8, synth.tran(1e9, lag=2.0))
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.value("quadrature") == 0
    assert run.value("phase_error_deg") == pytest.approx(-88, abs=2e-3)
    assert "code 8: not locked in quadrature (in phase" in run.stdout


def test_tran_window_from_the_end(tmp_path):
    early = synth.tran(0.8e9, duration=40e-9)
    late = synth.tran(1.0e9, duration=40e-9)
    vectors = {name: np.where(early["time"] < 15e-9, early[name], late[name]) for name in early}
    write_tran(tmp_path, 8, vectors)
    assert post(tmp_path, "tran", "--codes", "8").value("freq_ghz") == pytest.approx(1.0, abs=2e-5)
    assert post(tmp_path, "tran", "--codes", "8", "--window-ns", "24").value("freq_ghz") == \
        pytest.approx(1.0, abs=2e-5)
    assert post(tmp_path, "tran", "--codes", "8", "--window-ns", "35").value("freq_ghz") < 0.97


def test_tran_half_frequency_q(tmp_path):
    write_tran(tmp_path, 8, synth.tran(1e9, q_freq=0.5e9))
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.code != 0
    assert run.value("quadrature") == 0
    assert run.value("freq_ghz") == pytest.approx(1.0, abs=2e-5)
    assert run.values("phase_error_deg") == [] and run.values("amp_ratio_db") == []
    assert "not locked: I at 1.0000 GHz, Q at 0.5000 GHz" in run.stdout


def test_tran_stalled_q(tmp_path):
    write_tran(tmp_path, 8, synth.tran(1e9, q_amp=0.01))
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.code != 0
    assert [name for name, _ in run.figures] == ["freq_ghz", "swing_mvpp", "power_mw", "quadrature"]
    assert run.value("swing_mvpp") == pytest.approx(20, abs=0.2)
    assert run.value("quadrature") == 0
    assert "stalled core: Q" in run.stdout
    assert "phase_error_deg and amp_ratio_db not measured" in run.stderr


@pytest.mark.parametrize("i_amp", [0.0, 0.02])
def test_tran_stalled_i(tmp_path, i_amp):
    write_tran(tmp_path, 8, synth.tran(1e9, i_amp=i_amp))
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.code != 0
    assert run.figures == [("quadrature", 0.0)]
    assert "stalled core: I" in run.stdout
    assert "I does not oscillate" in run.stderr


def test_tran_supply_sign(tmp_path):
    vectors = synth.tran(1e9)
    vectors["i(vsup)"] = -vectors["i(vsup)"]
    write_tran(tmp_path, 8, vectors)
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.code != 0
    assert run.values("power_mw") == []
    assert "vsup delivers no power" in run.stderr


def test_tran_without_vdd(tmp_path):
    write_tran(tmp_path, 8, synth.tran(1e9))
    run = post(tmp_path, "tran", "--codes", "8", env={"SIGNOFF_VDD": None})
    assert run.code != 0
    assert run.values("power_mw") == []
    assert "SIGNOFF_VDD is not set" in run.stderr


def test_tran_branch_spelling(tmp_path):
    vectors = synth.tran(1e9)
    renamed = {name.replace("v(", "").replace(")", "") if name.startswith("v(") else name: values
               for name, values in vectors.items()}
    renamed["vsup#branch"] = renamed.pop("i(vsup)")
    write_tran(tmp_path, 8, renamed)
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.code == 0, run.stderr
    assert run.value("power_mw") == pytest.approx(3.0, abs=1e-3)


def test_tran_missing_file(tmp_path):
    write_tran(tmp_path, 0, synth.tran(1.1e9))
    run = post(tmp_path, "tran", "--codes", "0", "8")
    assert run.code != 0
    assert [name for name, _ in run.figures] == TRAN_FIGURES
    assert "tran_c8.raw" in run.stderr and "cannot read" in run.stderr


@pytest.mark.parametrize("spoil, message", [
    (lambda content: content[:len(content) * 2 // 3], "truncated"),
    (lambda content: content.replace(b"No. Points:", b"No. Pts:", 1), "lacks no. points"),
    (lambda content: content[:400] + b"\x00garbage\x00" + content[400:], "bytes after"),
])
def test_tran_broken_file(tmp_path, spoil, message):
    write_tran(tmp_path, 8, synth.tran(1e9))
    path = tmp_path / "tran_c8.raw"
    path.write_bytes(spoil(path.read_bytes()))
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.code != 0
    assert run.figures == []
    assert message in run.stderr


def test_tran_missing_vector(tmp_path):
    vectors = synth.tran(1e9)
    del vectors["i(vsup)"]
    write_tran(tmp_path, 8, vectors)
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.code != 0
    assert run.figures == []
    assert "no vector i(vsup)" in run.stderr


def test_tran_run_shorter_than_window(tmp_path):
    write_tran(tmp_path, 8, synth.tran(1e9, duration=15e-9))
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.code != 0
    assert run.figures == []
    assert "shorter than the 20 ns window" in run.stderr


@pytest.mark.parametrize("stop, passes", [("30", True), ("29.99", True), ("30.5", False), ("100", False)])
def test_tran_stop(tmp_path, stop, passes):
    write_tran(tmp_path, 8, synth.tran(1e9, duration=30e-9))
    run = post(tmp_path, "tran", "--codes", "8", "--stop-ns", stop)
    assert (run.code == 0) == passes
    assert len(run.figures) == (6 if passes else 0)
    if not passes:
        assert "before the run's stop" in run.stderr


@pytest.mark.parametrize("env", [{"SIGNOFF_DIR": None}, {"SIGNOFF_DIR": "/nonexistent/run"}])
def test_no_run_folder(tmp_path, env):
    run = post(tmp_path, "tran", env=env)
    assert run.code != 0
    assert run.figures == []
    assert "SIGNOFF_DIR" in run.stderr


def test_unknown_kind(tmp_path):
    assert post(tmp_path, "ac").code != 0


# tune

HIGH_RANGE = [1.12e9 / 1.036 ** code for code in range(16)]


@pytest.mark.parametrize("order", [1, -1])
def test_tune(tmp_path, order):
    freqs = list(HIGH_RANGE[::order])
    freqs[6] *= 1.01
    synth.write(tmp_path, "tune.raw", synth.tune(freqs))
    run = post(tmp_path, "tune", "--step-ns", "40", "--settle-ns", "25")
    assert run.code == 0, run.stderr
    lines = [line for line in run.lines if " = " not in line]
    assert len(lines) == 16
    assert lines[3] == f"code 3: {freqs[3] / 1e9:.4f} GHz, locked"

    steps = [100 * (max(a, b) / min(a, b) - 1) for a, b in zip(freqs[:-1], freqs[1:])]
    assert [name for name, _ in run.figures] == ["f_top_ghz", "f_bottom_ghz", "step_max_pct"]
    assert run.value("f_top_ghz") == pytest.approx(max(freqs) / 1e9, abs=2e-5)
    assert run.value("f_bottom_ghz") == pytest.approx(min(freqs) / 1e9, abs=2e-5)
    assert run.value("step_max_pct") == pytest.approx(max(steps), abs=2e-3)


def test_tune_default_timing(tmp_path):
    synth.write(tmp_path, "tune.raw", synth.tune(HIGH_RANGE))
    run = post(tmp_path, "tune")
    assert run.code == 0, run.stderr
    assert run.value("f_bottom_ghz") == pytest.approx(HIGH_RANGE[-1] / 1e9, abs=2e-5)


def test_tune_settling_is_skipped(tmp_path):
    synth.write(tmp_path, "tune.raw", synth.tune(HIGH_RANGE, step=40e-9, settle=30e-9))
    assert post(tmp_path, "tune", "--settle-ns", "30").code == 0
    run = post(tmp_path, "tune", "--settle-ns", "20")
    assert run.code != 0
    assert "not locked" in run.stdout


@pytest.mark.parametrize("code, q_shift", [(0, 1.01), (9, 0.5), (15, 1.003)])
def test_tune_unlocked_code(tmp_path, code, q_shift):
    q_shifts = [1.0] * 16
    q_shifts[code] = q_shift
    synth.write(tmp_path, "tune.raw", synth.tune(HIGH_RANGE, q_shifts=q_shifts))
    run = post(tmp_path, "tune")
    assert run.code != 0
    assert run.figures == []
    assert sum("locked in quadrature" in line for line in run.lines) == 1
    assert f"code {code}: not locked in quadrature (not locked" in run.stdout
    assert "no tuning figure" in run.stderr


def test_tune_q_leading(tmp_path):
    synth.write(tmp_path, "tune.raw", synth.tune(HIGH_RANGE, lag=-90))
    run = post(tmp_path, "tune")
    assert run.code != 0
    assert run.figures == []
    assert run.stdout.count("Q leading") == 16


def test_tune_short_run(tmp_path):
    synth.write(tmp_path, "tune.raw", synth.tune(HIGH_RANGE, duration=600e-9))
    run = post(tmp_path, "tune")
    assert run.code != 0
    assert run.figures == []
    assert "before code 15" in run.stderr


def test_tune_truncated(tmp_path):
    synth.write(tmp_path, "tune.raw", synth.tune(HIGH_RANGE))
    path = tmp_path / "tune.raw"
    path.write_bytes(path.read_bytes()[:-100])
    run = post(tmp_path, "tune")
    assert run.code != 0
    assert run.lines == []
    assert "truncated" in run.stderr


# startup

STARTS = ["i_alone", "q_alone", "in_phase", "q_ahead"]


def write_starts(folder, taus, lags=(90, 90, 90, 90), vdd=1.2):
    for start, (i_tau, q_tau), lag in zip(STARTS, taus, lags):
        synth.write(folder, f"startup_{start}.raw", synth.startup(i_tau, q_tau, lag=lag, vdd=vdd))


def test_startup(tmp_path):
    taus = [(4e-9, 8e-9), (8e-9, 4e-9), (3e-9, 3e-9), (6e-9, 2e-9)]
    write_starts(tmp_path, taus)
    run = post(tmp_path, "startup")
    assert run.code == 0, run.stderr
    assert [name for name, _ in run.figures] == ["settle_ns", "i_leads_q"] * 4
    for start in STARTS:
        assert f"startup {start}:" in run.lines

    settled = run.values("settle_ns")
    for value, (i_tau, q_tau) in zip(settled, taus):
        expected = synth.settle_after_enable(max(i_tau, q_tau)) * 1e9
        assert expected <= value <= expected + 1.5

    # I and Q cycles end a quarter period apart, so the two orders differ by that
    assert settled[0] == pytest.approx(settled[1], abs=1.0)
    assert run.values("i_leads_q") == [1, 1, 1, 1]


def test_startup_ending_with_q_ahead(tmp_path):
    write_starts(tmp_path, [(3e-9, 3e-9)] * 4, lags=(90, 90, 0, -90))
    run = post(tmp_path, "startup")
    assert run.code == 0, run.stderr
    assert run.values("i_leads_q") == [1, 1, 0, 0]
    assert "startup q_ahead: I does not lead Q" in run.stdout


def test_startup_stop(tmp_path):
    write_starts(tmp_path, [(3e-9, 3e-9)] * 4)
    assert post(tmp_path, "startup", "--stop-ns", "80").code == 0
    run = post(tmp_path, "startup", "--stop-ns", "90")
    assert run.code != 0
    assert run.figures == []
    assert run.stderr.count("before the run's stop") == 4


def test_startup_enable_threshold_follows_vdd(tmp_path):
    write_starts(tmp_path, [(3e-9, 3e-9)] * 4, vdd=1.2)
    assert post(tmp_path, "startup", vdd="1.2").code == 0
    run = post(tmp_path, "startup", vdd="2.5")
    assert run.code != 0
    assert run.values("settle_ns") == []
    assert "en never rises through 1.250 V" in run.stderr


def test_startup_missing_and_stalled(tmp_path):
    write_starts(tmp_path, [(3e-9, 3e-9)] * 4)
    os.remove(tmp_path / "startup_q_alone.raw")
    stalled = synth.startup(3e-9, 3e-9)
    stalled["v(lo_qn)"] = stalled["v(lo_qp)"]
    synth.write(tmp_path, "startup_in_phase.raw", stalled)
    run = post(tmp_path, "startup")
    assert run.code != 0
    assert [name for name, _ in run.figures] == ["settle_ns", "i_leads_q", "i_leads_q", "settle_ns", "i_leads_q"]
    assert run.values("i_leads_q") == [1, 0, 1]
    assert "startup_q_alone.raw" in run.stderr
    assert "Q has 0 whole cycles" in run.stderr


# pn

def test_pn_without_files(tmp_path):
    run = post(tmp_path, "pn")
    assert run.code != 0
    assert run.lines == []
    assert "pn: pn_cycle.csv: cannot read" in run.stderr


def test_pn_takes_no_options(tmp_path):
    run = post(tmp_path, "pn", "--points", "16")
    assert run.code != 0
    assert run.lines == []
    assert "unrecognized arguments: --points 16" in run.stderr


# Output form

def test_reason_lines_carry_no_figure(tmp_path):
    write_tran(tmp_path, 8, synth.tran(1e9, lag=-90))
    write_tran(tmp_path, 15, synth.tran(1e9, q_freq=1.1e9))
    run = post(tmp_path, "tran", "--codes", "8", "15")
    assert run.values("quadrature") == [0, 0]
    assert len(run.figures) == 10
    assert len([line for line in run.lines if "not locked in quadrature" in line]) == 2


# core

@pytest.mark.parametrize("lag, quadrature", [(91.5, 1), (-90.0, 0)])
def test_core(tmp_path, lag, quadrature):
    synth.write(tmp_path, "core.raw", synth.tran(1.4e9, lag, 0.30, 0.26, current=2.0e-3))
    run = post(tmp_path, "core", "--stop-ns", "30")
    assert run.code == 0, run.stderr
    assert run.value("freq_ghz") == pytest.approx(1.4, abs=2e-5)
    assert run.value("swing_mvpp") == pytest.approx(520, abs=0.6)
    assert run.value("quadrature") == quadrature
    if quadrature:
        assert run.value("phase_error_deg") == pytest.approx(1.5, abs=2e-3)


def test_core_missing_file(tmp_path):
    write_tran(tmp_path, 0, synth.tran(1.4e9))
    run = post(tmp_path, "core")
    assert run.code != 0
    assert run.figures == []
    assert "core.raw" in run.stderr
