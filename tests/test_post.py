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


# the serving band's file as the search in benches/serving_band.inc writes it
BAND_TEXT = "top_hz 1100000000\ntrial 1 0 1.24839E+09\ntrial 2 0 9.9675E+08\nband 1\n"
BAND_LINE = ("band 1 serves, the slowest whose code 0 reaches 1.1 GHz "
             "(code 0 runs: band 1 1.2484 GHz, band 2 0.9968 GHz)")


def write_band(folder, text=BAND_TEXT):
    (folder / "serving_band.txt").write_bytes(text if isinstance(text, bytes) else text.encode())


def write_tran(folder, code, vectors):
    """A code's run, with the deck's band file unless the test wrote one."""
    synth.write(folder, f"tran_c{code}.raw", vectors)
    if not (folder / "serving_band.txt").exists():
        write_band(folder)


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
    assert [line for line in run.lines if " = " not in line] == [BAND_LINE, "code 0:", "code 8:", "code 15:"]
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
    assert [line for line in run.lines if " = " not in line] == [BAND_LINE, "code 3:"]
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
    assert [line for line in run.lines if " = " not in line] == [BAND_LINE, "code 8:"]
    assert [name for name, _ in run.figures] == TRAN_FIGURES


@pytest.mark.parametrize("text, line", [
    # the search goes up from band 1 while the band reaches the top
    ("top_hz 1100000000\ntrial 1 0 1.3E+09\ntrial 2 0 1.15E+09\ntrial 3 0 1.02E+09\nband 2\n",
     "band 2 serves, the slowest whose code 0 reaches 1.1 GHz "
     "(code 0 runs: band 1 1.3000 GHz, band 2 1.1500 GHz, band 3 1.0200 GHz)"),
    ("top_hz 1100000000\ntrial 1 0 1.5E+09\ntrial 2 0 1.3E+09\ntrial 3 0 1.1E+09\nband 3\n",
     "band 3 serves, the slowest whose code 0 reaches 1.1 GHz "
     "(code 0 runs: band 1 1.5000 GHz, band 2 1.3000 GHz, band 3 1.1000 GHz)"),
    # or down to band 0 when band 1 does not
    ("top_hz 1100000000\ntrial 1 0 1.05E+09\ntrial 0 0 1.2E+09\nband 0\n",
     "band 0 serves, the slowest whose code 0 reaches 1.1 GHz "
     "(code 0 runs: band 0 1.2000 GHz, band 1 1.0500 GHz)"),
    ("top_hz 1100000000\ntrial 1 0 0.9E+09\ntrial 0 0 1.05E+09\nband 0\n",
     "band 0 serves, the fastest, since no band's code 0 reaches 1.1 GHz "
     "(code 0 runs: band 0 1.0500 GHz, band 1 0.9000 GHz)"),
    ("top_hz 550000000\ntrial 1 0 5.6E+08\ntrial 2 0 5.1E+08\nband 1\n",
     "band 1 serves, the slowest whose code 0 reaches 0.55 GHz "
     "(code 0 runs: band 1 0.5600 GHz, band 2 0.5100 GHz)"),
])
def test_tran_serving_band(tmp_path, text, line):
    write_band(tmp_path, text)
    write_tran(tmp_path, 8, synth.tran(1e9))
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.code == 0, run.stderr
    assert run.lines[0] == line
    assert [name for name, _ in run.figures] == TRAN_FIGURES


def test_tran_without_band_file(tmp_path):
    write_tran(tmp_path, 8, synth.tran(1e9))
    os.remove(tmp_path / "serving_band.txt")
    for args in (["--codes", "8"], []):
        write_codes(tmp_path, "8\n")
        run = post(tmp_path, "tran", *args)
        assert run.code != 0
        assert run.lines == []
        assert "tran: serving_band.txt: cannot read (No such file or directory)" in run.stderr


TOP = "top_hz 1100000000\n"
BAND_FILES = [
    ("", "no top_hz and no band line"),
    (TOP + "trial 1 0 1.2E+09\ntrial 2 0 1.0E+09\n", "no band line"),
    ("trial 1 0 1.2E+09\ntrial 2 0 1.0E+09\nband 1\n", "no top_hz line"),
    (TOP + "trial 1 0 1.2E+09\ntrial 2 0 1.0E+09\nband 1\nband 1\n", "a second band line"),
    (TOP + "trial 1 0 1.2E+09\ntrial 2 0 1.0E+09\nband = 1\n", "garbled line 4 'band (equals) 1'"),
    (TOP + "trial 1 0 1.2E+09\ntrial 2 0 fast\nband 1\n", "garbled line 3 'trial 2 0 fast'"),
    (TOP + "trial 1 0 1.2E+09\n\ntrial 2 0 1.0E+09\nband 1\n", "garbled line 3 '' (unknown line)"),
    (b"top_hz 1100000000\ntrial 1 0 1.2E+09\ntrial 2 0 1.0\xff\nband 1\n", "cannot read (not text)"),
    (TOP + "trial 1 0 1.2E+09\ntrial 2 0 -1.0E+09\nband 1\n", "is not a positive frequency"),
    (TOP + "trial 1 0 1.2E+09\ntrial 2 0 nan\nband 1\n", "is not a positive frequency"),
    (TOP + "trial 1 0 1.2E+09\ntrial 4 0 1.0E+09\nband 1\n", "band 4 is outside 0 to 3"),
    (TOP + "trial 1 0 1.2E+09\ntrial 2 16 1.0E+09\nband 1\n", "code 16 is outside 0 to 15"),
    (TOP + "trial 1 0 1.2E+09\ntrial 2 0 1.0E+09\nband 1.5\n", "garbled line 4 'band 1.5'"),
    (TOP + "trial 1 0 1.2E+09\ntrial 1 0 1.2E+09\nband 1\n", "band 1 code 0 runs twice"),
    (TOP + "trial 1 0 1.2E+09\ntrial 2 0 1.0E+09\nband 1\nserving\n", "unknown line"),
    (TOP + "trial 1 0 1.2E+09\nband 1\ntrial 2 0 1.0E+09\n", "a code 0 run after the band"),
    # the band named is not the one that the runs make
    (TOP + "trial 1 0 1.2E+09\ntrial 2 0 1.0E+09\nband 2\n", "names band 2, but its code 0 runs make band 1"),
    (TOP + "trial 1 0 1.0E+09\ntrial 0 0 1.05E+09\nband 1\n", "names band 1, but its code 0 runs make band 0"),
    (TOP + "trial 1 0 1.2E+09\nband 1\n", "band 2 has no code 0 run"),
    (TOP + "trial 1 0 1.0E+09\nband 0\n", "band 0 has no code 0 run"),
    (TOP + "trial 1 0 1.0E+09\ntrial 2 0 1.2E+09\nband 2\n", "code 0 does not slow from band to band"),
    (TOP + "trial 1 0 1.2E+09\ntrial 2 0 1.0E+09\nband 1\ncode 6\n", "a nearest_hz line needs a code line"),
]


@pytest.mark.parametrize("text, message", BAND_FILES)
def test_tran_band_file_garbled(tmp_path, text, message):
    write_band(tmp_path, text)
    write_tran(tmp_path, 8, synth.tran(1e9))
    run = post(tmp_path, "tran", "--codes", "8")
    assert run.code != 0
    assert run.lines == []
    assert run.stderr.startswith("tran: serving_band.txt: ")
    assert message in run.stderr


# The search in benches/serving_band.inc on a mock circuit whose period is
# linear in band and code: T = T0 (1 + kb band + kc code).
MOCK_DECK = """mock: the serving band's search
.param vdd=1.2 lo_level={lo_level} en_start=0 en_at=1n
.param code_level0=0 code_level1=0 code_level2=0 code_level3=0
.param t_zero={t_zero} kb={kb} kc={kc}
.include {root}/benches/testbench_trim.inc
.include {root}/benches/static_code.inc
xdut code0_src code1_src code2_src code3_src ctrim0_src ctrim1_src mock
.subckt mock c0 c1 c2 c3 t0 t1
bdip dip 0 v=0.5+0.2*sin(2*pi*time/{period})
bdin din 0 v=0.5-0.2*sin(2*pi*time/{period})
rta ta 0 1k
.ends
.include {root}/benches/serving_band.inc
.param band_nearest_hz={nearest}
* the deck's own enable and the search's flag must be back: 1 ohm each way
iprobe 0 probe 1
rprobe probe 0 {{1 + band_search + 10*en_start}}
.control
op
echo "after $&v(ctrim0_src) $&v(ctrim1_src) $&v(code0_src) $&v(code1_src) $&v(code2_src) $&v(code3_src) $&v(probe)"
.endc
.end
"""
MOCK_PERIOD = ("({t_zero}*(1 + {kb}*(v(t0)+2*v(t1))/{vdd} "
               "+ {kc}*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3))/{vdd}))")


def mock_search(folder, f_zero, kb, kc, lo_level=0, nearest=0.0):
    """Runs the search on the mock; the deck's log and the expected band and code."""
    (folder / "benches").mkdir()
    (folder / "benches" / "testbench_trim.inc").write_text(".param trim_level0=0 trim_level1=0\n"
                                                           ".csparam time_step=10e-12\n")
    for name in ("static_code.inc", "serving_band.inc"):
        shutil.copy(os.path.join(ROOT, "benches", name), folder / "benches")
    deck = MOCK_DECK.format(lo_level=lo_level, t_zero=1 / f_zero, kb=kb, kc=kc, root=folder, nearest=nearest,
                            period=MOCK_PERIOD)
    (folder / "mock.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "mock.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    top = 0.55e9 if lo_level else 1.1e9
    freqs = [[f_zero / (1 + kb * band + kc * code) for code in range(16)] for band in range(4)]
    reaching = [band for band in range(4) if freqs[band][0] >= top]
    band = reaching[-1] if reaching else 0
    code = min(range(16), key=lambda code: abs(freqs[band][code] - nearest)) if nearest else None
    return result.stdout, band, code


@pytest.mark.parametrize("f_zero, kb, kc, lo_level, nearest", [
    (1.3e9, 0.1, 0.03, 0, 1e9),         # up from band 1 to band 2, which misses; code 7 below 1 GHz, 6 above
    (1.3e9, 0.1, 0.03125, 0, 1e9),      # the code interpolated runs above 1 GHz, its neighbour below
    (1.6e9, 0.1, 0.01, 0, 1e9),         # every band reaches, so band 3; code 15 is still above 1 GHz
    (1.15e9, 0.1, 0.03, 0, 0.0),        # band 1 misses, band 0 reaches
    (1.05e9, 0.1, 0.03, 0, 1e9),        # no band reaches
    (0.98e9, 0.1, 0.03, 0, 1e9),        # no band reaches, and code 0 is below 1 GHz
    (0.65e9, 0.1, 0.03, 1, 0.0),        # low range
])
def test_serving_band_search(tmp_path, f_zero, kb, kc, lo_level, nearest):
    from spurquad import post as module
    log, band, code = mock_search(tmp_path, f_zero, kb, kc, lo_level, nearest)
    serving = module.serving_band(str(tmp_path))
    assert (serving.band, serving.code) == (band, code)
    assert serving.top == (0.55e9 if lo_level else 1.1e9)
    for (trial_band, trial_code), freq in serving.trials.items():
        assert freq == pytest.approx(f_zero / (1 + kb * trial_band + kc * trial_code), rel=1e-4)
    assert len([key for key in serving.trials if key[1] == 0]) <= 3
    assert len(serving.trials) <= 6

    lines = log.splitlines()
    assert f"band = {band}" in lines
    assert (f"code = {code}" in lines) == (code is not None)
    plain = [line for line in lines if line.startswith("no band reaches")]
    assert plain == ([] if serving.reaches else
                     [f"no band reaches {0.55 if lo_level else 1.1:g} GHz at code 0 here, so band 0, the fastest, serves"])

    # the pins carry the band and the code, and the deck's enable and the flag are back
    after = [line.split()[1:] for line in lines if line.startswith("after ")]
    levels = [float(value) for value in after[0]]
    setting = code or 0
    assert levels[:6] == pytest.approx([1.2 * (band & 1), 1.2 * (band >> 1), *(1.2 * (setting >> bit & 1)
                                                                                 for bit in range(4))])
    assert levels[6] == pytest.approx(1.0)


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
    write_band(tmp_path)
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

SETTLE = 6e-9
CYCLES = 8
HIGH_BAND = ("--band-ghz", "0.9", "1.1")
LOW_BAND = ("--band-ghz", "0.45", "0.55")


def band_codes(top, step, codes=range(16)):
    return {code: top / step ** code for code in codes}


# Band 0 lies wholly above 0.9 to 1.1 GHz and band 3 wholly below it, each with
# larger steps than the two bands that reach into it, so only bands 1 and 2 run
# every code and set the step.
HIGH_BANDS = {0: band_codes(2.20e9, 1.045, (0, 15)), 1: band_codes(1.23e9, 1.025),
              2: band_codes(0.947e9, 1.025), 3: band_codes(0.728e9, 1.045, (0, 15))}
LOW_BANDS = {band: {code: freq / 2 for code, freq in codes.items()} for band, codes in HIGH_BANDS.items()}


def tune_length(freq):
    """The deck's run of one code: the settling time and the measured cycles with 20% to spare."""
    return SETTLE + 1.2 * (CYCLES + 1) / freq


def write_tune(folder, bands, skip=(), stops=None, **settings):
    """One raw file a run and the stop file.

    bands maps a band to its codes' frequencies; settings maps a name of synth.tune_code to a value for
    some (band, code) runs; skip lists runs that have a stop line and no raw file.
    """
    lines = []
    for band, codes in bands.items():
        for code, freq in codes.items():
            length = tune_length(freq)
            lines.append(f"{band} {code} {(stops or {}).get((band, code), length):.6e}")
            if (band, code) in skip:
                continue
            mine = {"duration": length, "settle": SETTLE,
                    **{name: values[band, code] for name, values in settings.items() if (band, code) in values}}
            synth.write(folder, f"tune_b{band}_c{code}.raw", synth.tune_code(freq, **mine))
    (folder / "tune_stops.txt").write_text("\n".join(lines) + "\n")


def tune(folder, band=HIGH_BAND, *extra):
    return post(folder, "tune", *band, "--cycles", str(CYCLES), "--settle-ns", str(SETTLE * 1e9), *extra)


def steps(codes):
    ordered = [codes[code] for code in sorted(codes)]
    return [100 * (max(a, b) / min(a, b) - 1) for a, b in zip(ordered[:-1], ordered[1:])]


@pytest.mark.parametrize("order", [1, -1])
def test_tune(tmp_path, order):
    bands = {band: dict(zip(codes, list(codes.values())[::order])) for band, codes in HIGH_BANDS.items()}
    bands[2][6] *= 1.01
    write_tune(tmp_path, bands)
    run = tune(tmp_path)
    assert run.code == 0, run.stderr
    lines = [line for line in run.lines if " = " not in line]
    assert len(lines) == 37
    assert f"band 1 code 3: {bands[1][3] / 1e9:.4f} GHz, locked" in lines
    assert "bands run at every code: 1, 2" in lines

    every = [freq for codes in bands.values() for freq in codes.values()]
    assert [name for name, _ in run.figures] == ["f_top_ghz", "f_bottom_ghz", "step_max_pct", "gap_max_pct"]
    assert run.value("f_top_ghz") == pytest.approx(max(every) / 1e9, rel=2e-5)
    assert run.value("f_bottom_ghz") == pytest.approx(min(every) / 1e9, rel=2e-5)
    assert run.value("step_max_pct") == pytest.approx(max(steps(bands[1]) + steps(bands[2])), abs=2e-3)
    assert run.value("step_max_pct") < 4.5


# Band 1 moved up by 15% leaves a gap between its code 15 and band 2's code 0,
# the largest between successive frequencies over 0.9 to 1.1 GHz.
def test_tune_gap(tmp_path):
    bands = dict(HIGH_BANDS)
    bands[1] = {code: freq * 1.15 for code, freq in HIGH_BANDS[1].items()}
    write_tune(tmp_path, bands)
    run = tune(tmp_path)
    assert run.code == 0, run.stderr
    every = sorted(freq for codes in bands.values() for freq in codes.values())
    gaps = [100 * (b / a - 1) for a, b in zip(every[:-1], every[1:]) if b >= 0.9e9 and a <= 1.1e9]
    assert run.value("gap_max_pct") == pytest.approx(max(gaps), abs=2e-3)
    assert run.value("gap_max_pct") == pytest.approx(100 * (bands[1][15] / bands[2][0] - 1), abs=2e-3)


def test_tune_low_range(tmp_path):
    write_tune(tmp_path, LOW_BANDS)
    run = tune(tmp_path, LOW_BAND)
    assert run.code == 0, run.stderr
    assert run.value("f_top_ghz") == pytest.approx(1.1, abs=2e-5)
    assert run.value("f_bottom_ghz") == pytest.approx(LOW_BANDS[3][15] / 1e9, abs=2e-5)
    assert run.value("step_max_pct") == pytest.approx(2.5, abs=2e-3)


# Where no band reaches into the target band, every band runs every code and
# sets the step, and the gap is not measured.
def test_tune_no_band_reaches(tmp_path):
    bands = {band: band_codes(0.85e9 / 1.5 ** band, 1.02 + 0.01 * band) for band in range(4)}
    write_tune(tmp_path, bands)
    run = tune(tmp_path)
    assert run.code == 0, run.stderr
    assert "bands run at every code: 0, 1, 2, 3" in run.lines
    assert run.value("step_max_pct") == pytest.approx(5.0, abs=2e-3)
    assert run.values("gap_max_pct") == []
    assert "gap_max_pct not measured: every frequency lies on one side of 0.9 to 1.1 GHz" in run.stdout


@pytest.mark.parametrize("band, codes, message", [
    (1, [7], "band 1 reaches into 0.9 to 1.1 GHz but code 7 not run"),
    (2, [1, 14], "band 2 reaches into 0.9 to 1.1 GHz but codes 1, 14 not run"),
    (0, [15], "band 0: codes 0 and 15 are needed, found code 0"),
    (3, [0, 15], "band 3: codes 0 and 15 are needed, found no code"),
])
def test_tune_runs_missing(tmp_path, band, codes, message):
    bands = {number: dict(codes_of) for number, codes_of in HIGH_BANDS.items()}
    for code in codes:
        del bands[band][code]
    write_tune(tmp_path, bands)
    run = tune(tmp_path)
    assert run.code != 0
    assert run.figures == []
    assert message in run.stderr


def test_tune_partial_band_where_none_reaches(tmp_path):
    bands = {band: band_codes(0.85e9 / 1.5 ** band, 1.02) for band in range(4)}
    bands[3] = band_codes(bands[3][0], 1.02, (0, 15))
    write_tune(tmp_path, bands)
    run = tune(tmp_path)
    assert run.code != 0
    assert "no band reaches into 0.9 to 1.1 GHz, and band 3 has codes 1, 2" in run.stderr


# The typical die's span: codes 0 and 15 of every band, top and bottom only
@pytest.mark.parametrize("order", [1, -1])
def test_tune_edges_only(tmp_path, order):
    bands = {band: dict(zip((0, 15), [codes[0], codes[15]][::order])) for band, codes in HIGH_BANDS.items()}
    write_tune(tmp_path, bands)
    run = tune(tmp_path, HIGH_BAND, "--edges-only")
    assert run.code == 0, run.stderr
    assert [name for name, _ in run.figures] == ["f_top_ghz", "f_bottom_ghz"]
    assert run.value("f_top_ghz") == pytest.approx(2.2, rel=2e-5)
    assert run.value("f_bottom_ghz") == pytest.approx(HIGH_BANDS[3][15] / 1e9, rel=2e-5)
    assert "codes 0 and 15 of every band, so no step or gap figure" in run.lines


def test_tune_edges_only_missing_edge(tmp_path):
    bands = {band: {0: codes[0], 15: codes[15]} for band, codes in HIGH_BANDS.items()}
    del bands[2][15]
    write_tune(tmp_path, bands)
    run = tune(tmp_path, HIGH_BAND, "--edges-only")
    assert run.code != 0
    assert run.figures == []
    assert "band 2: codes 0 and 15 are needed, found code 0" in run.stderr


# The detuned start must stay out of the measured cycles; cut the settling
# time short and the cycles measured reach into it.
def test_tune_start_is_skipped(tmp_path):
    settle = {(band, code): SETTLE + 1.2 / freq for band, codes in LOW_BANDS.items() for code, freq in codes.items()}
    write_tune(tmp_path, LOW_BANDS, settle=settle)
    assert tune(tmp_path, LOW_BAND).code == 0
    run = post(tmp_path, "tune", *LOW_BAND, "--cycles", str(CYCLES + 2), "--settle-ns", "1")
    assert run.code != 0
    assert run.figures == []
    assert run.stdout.count("not locked in quadrature (not locked: I at") == 36


def test_tune_too_few_cycles(tmp_path):
    write_tune(tmp_path, HIGH_BANDS)
    run = post(tmp_path, "tune", *HIGH_BAND, "--cycles", str(CYCLES + 3), "--settle-ns", str(SETTLE * 1e9))
    assert run.code != 0
    assert run.figures == []
    assert "band 0 code 0: " in run.stderr and f"fewer than the {CYCLES + 3} measured" in run.stderr


@pytest.mark.parametrize("band, code, q_shift", [(0, 0, 1.01), (1, 9, 0.5), (3, 15, 1.003)])
def test_tune_unlocked_code(tmp_path, band, code, q_shift):
    write_tune(tmp_path, HIGH_BANDS, q_shift={(band, code): q_shift})
    run = tune(tmp_path)
    assert run.code != 0
    assert run.figures == []
    assert sum("locked in quadrature" in line for line in run.lines) == 1
    assert f"band {band} code {code}: not locked in quadrature (not locked" in run.stdout
    assert f"band {band} code {code} not measured or not locked in quadrature" in run.stderr


# Eight cycles must tell a locked pair from two cores 0.1% apart, at the
# bottom of the low range as at the top of the high range.
@pytest.mark.parametrize("bands, limits, run_at", [(LOW_BANDS, LOW_BAND, (3, 15)), (HIGH_BANDS, HIGH_BAND, (0, 0))])
@pytest.mark.parametrize("q_shift, locked", [(1.0015, False), (0.9985, False), (1.0005, True), (0.9995, True)])
def test_tune_lock_resolution(tmp_path, bands, limits, run_at, q_shift, locked):
    write_tune(tmp_path, bands, q_shift={run_at: q_shift})
    run = tune(tmp_path, limits)
    assert (run.code == 0) == locked
    assert (f"band {run_at[0]} code {run_at[1]}: not locked in quadrature" in run.stdout) != locked


def test_tune_q_leading(tmp_path):
    write_tune(tmp_path, HIGH_BANDS, lag={(1, code): -90 for code in range(16)})
    run = tune(tmp_path)
    assert run.code != 0
    assert run.figures == []
    assert run.stdout.count("Q leading") == 16


@pytest.mark.parametrize("band, code", [(0, 0), (1, 7), (3, 15)])
def test_tune_missing_raw(tmp_path, band, code):
    write_tune(tmp_path, HIGH_BANDS, skip=[(band, code)])
    run = tune(tmp_path)
    assert run.code != 0
    assert run.figures == []
    assert len(run.lines) == 35
    assert f"band {band} code {code}: " in run.stderr and f"tune_b{band}_c{code}.raw" in run.stderr
    assert "cannot read" in run.stderr
    assert f"band {band} code {code} not measured or not locked in quadrature" in run.stderr


def test_tune_short_run(tmp_path):
    stop = tune_length(HIGH_BANDS[1][4]) + 5e-9
    write_tune(tmp_path, HIGH_BANDS, stops={(1, 4): stop})
    run = tune(tmp_path)
    assert run.code != 0
    assert run.figures == []
    assert (f"band 1 code 4: tune_b1_c4.raw ends at {tune_length(HIGH_BANDS[1][4]) * 1e9:.3f} ns, "
            f"before the run's stop") in run.stderr


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("0 0 1.5e-8\n0 0 1.6e-8\n", "band 0 code 0 appears twice"),
    ("0 1.5e-8\n", "garbled line"),
    ("0 0 1.5e-8 3\n", "garbled line"),
    ("0 0 -1.5e-8\n", "not a positive time"),
    ("0 16 1.5e-8\n", "garbled line"),
    ("4 0 1.5e-8\n", "band 4 is outside 0 to 3"),
])
def test_tune_broken_stops(tmp_path, text, message):
    write_tune(tmp_path, HIGH_BANDS)
    path = tmp_path / "tune_stops.txt"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    run = tune(tmp_path)
    assert run.code != 0
    assert run.figures == []
    assert message in run.stderr


@pytest.mark.parametrize("spoil, message", [
    (lambda content: content[:-100], "truncated"),
    (lambda content: content.replace(b"No. Points:", b"No. Pts:", 1), "lacks no. points"),
    (lambda content: content[:300] + b"\x00garbage\x00" + content[300:], "bytes after"),
])
def test_tune_broken_code(tmp_path, spoil, message):
    write_tune(tmp_path, HIGH_BANDS)
    path = tmp_path / "tune_b2_c11.raw"
    path.write_bytes(spoil(path.read_bytes()))
    run = tune(tmp_path)
    assert run.code != 0
    assert run.figures == []
    assert len(run.lines) == 35
    assert "band 2 code 11: " in run.stderr and message in run.stderr


# settle

SETTLE_CASES = {"lo_3_4": (0.45e9, 0.44e9), "lo_7_8": (0.47e9, 0.46e9), "hi_7_8": (0.96e9, 0.935e9)}


def write_settle(folder, cases=SETTLE_CASES, **settings):
    for name, (old, new) in cases.items():
        synth.write(folder, f"settle_{name}_ref.raw", synth.tune_code(new))
        synth.write(folder, f"settle_{name}.raw", synth.code_change(old, new, **settings))
    (folder / "settle_cases.txt").write_text(" ".join(cases) + "\n")


def test_settle(tmp_path):
    write_settle(tmp_path)
    run = post(tmp_path, "settle", "--stop-ns", "430")
    assert run.code == 0, run.stderr
    assert [name for name, _ in run.figures] == [f"{kind}_{name}{unit}" for name in SETTLE_CASES
                                                 for kind, unit in (("settled", ""), ("settle", "_ns"))]
    expected = synth.code_change_settles() * 1e9
    for name, (old, new) in SETTLE_CASES.items():
        window = 10 / new * 1e9
        assert expected <= run.value(f"settle_{name}_ns") <= expected + window
        assert run.value(f"settled_{name}") == 1
    assert run.lines[0].startswith("settle lo_3_4: low range, code 3 at 0.4500 GHz to code 4 at 0.4400 GHz, "
                                   "settled ")
    assert run.lines[0].endswith(" ns after the change, run 400 ns after the change")


def test_settle_waits_for_quadrature(tmp_path):
    write_settle(tmp_path, {"hi_7_8": SETTLE_CASES["hi_7_8"]}, early_lag=0, lag_from=330e-9)
    run = post(tmp_path, "settle", "--stop-ns", "430")
    assert run.code == 0, run.stderr
    assert 300 <= run.value("settle_hi_7_8_ns") <= 300 + 12 / 0.935


def test_settle_not_within_the_run(tmp_path):
    write_settle(tmp_path, {"lo_3_4": SETTLE_CASES["lo_3_4"]}, engage=200e-9, tau=100e-9)
    run = post(tmp_path, "settle", "--stop-ns", "430")
    assert run.code == 0, run.stderr
    assert run.figures == [("settled_lo_3_4", 0)]
    assert "not settled within 400 ns of the change (last 10 cycles: I at 0.44" in run.stdout
    assert "GHz, +0.7" in run.stdout and "% from the settled 0.4400 GHz)" in run.stdout


def test_settle_reference_unlocked(tmp_path):
    write_settle(tmp_path, {"lo_7_8": SETTLE_CASES["lo_7_8"]})
    synth.write(tmp_path, "settle_lo_7_8_ref.raw", synth.tune_code(0.46e9, lag=0))
    run = post(tmp_path, "settle", "--stop-ns", "430")
    assert run.code != 0
    assert run.figures == []
    assert "settle lo_7_8: code 8 from its own operating point is not locked in quadrature (in phase" in run.stderr


@pytest.mark.parametrize("text, message", [
    ("", "0 lines, expected one line of cases"),
    ("lo_3_4 lo_9_10\n", "garbled case list"),
    ("hi_7_8 hi_7_8\n", "repeats a case"),
])
def test_settle_cases_file_unreadable(tmp_path, text, message):
    write_settle(tmp_path)
    (tmp_path / "settle_cases.txt").write_text(text)
    run = post(tmp_path, "settle", "--stop-ns", "430")
    assert run.code != 0
    assert run.lines == []
    assert run.stderr.startswith("settle: settle_cases.txt: ") and message in run.stderr


def test_settle_missing_and_short(tmp_path):
    write_settle(tmp_path)
    os.remove(tmp_path / "settle_lo_3_4.raw")
    synth.write(tmp_path, "settle_hi_7_8.raw", synth.code_change(0.96e9, 0.935e9, duration=300e-9))
    run = post(tmp_path, "settle", "--stop-ns", "430")
    assert run.code != 0
    assert [name for name, _ in run.figures] == ["settled_lo_7_8", "settle_lo_7_8_ns"]
    assert "settle lo_3_4: " in run.stderr and "settle_lo_3_4.raw" in run.stderr and "cannot read" in run.stderr
    assert "settle hi_7_8: settle_hi_7_8.raw ends at 300.000 ns, before the run's stop at 430 ns" in run.stderr


def test_settle_default_run_length(tmp_path):
    write_settle(tmp_path, {"hi_7_8": SETTLE_CASES["hi_7_8"]})
    run = post(tmp_path, "settle")
    assert run.code != 0
    assert run.figures == []
    assert "settle_hi_7_8.raw ends at 430.000 ns, before the run's stop at 1030 ns" in run.stderr


# startup

STARTS = ["i_alone", "q_alone", "in_phase", "q_ahead"]


def write_starts(folder, taus, lags=(90, 90, 90, 90), vdd=1.2):
    for start, (i_tau, q_tau), lag in zip(STARTS, taus, lags):
        synth.write(folder, f"startup_{start}.raw", synth.startup(i_tau, q_tau, lag=lag, vdd=vdd))
    write_band(folder)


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


def test_startup_serving_band(tmp_path):
    write_starts(tmp_path, [(3e-9, 3e-9)] * 4)
    run = post(tmp_path, "startup")
    assert run.code == 0, run.stderr
    assert run.lines[0] == BAND_LINE

    os.remove(tmp_path / "serving_band.txt")
    run = post(tmp_path, "startup")
    assert run.code != 0
    assert run.lines == [] and run.figures == []
    assert "startup: serving_band.txt: cannot read (No such file or directory)" in run.stderr

    write_band(tmp_path, TOP + "trial 1 0 1.2E+09\ntrial 2 0 1.0E+09\nband 2\n")
    run = post(tmp_path, "startup")
    assert run.code != 0
    assert run.lines == [] and run.figures == []
    assert "names band 2, but its code 0 runs make band 1" in run.stderr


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

def test_pn_without_header(tmp_path):
    run = post(tmp_path, "pn", env={"SIGNOFF_HEADER": None})
    assert run.code != 0
    assert run.lines == []
    assert "pn: SIGNOFF_HEADER is not set" in run.stderr


# The cycle deck's file: the serving band, then code 15, the code interpolated
# in period and its neighbour towards 1 GHz
PN_BAND = "top_hz 1100000000\nnearest_hz 1000000000\ntrial 1 0 1.25E+09\ntrial 2 0 1.0E+09\n"


@pytest.mark.parametrize("runs, code", [
    # the code interpolated runs above 1 GHz, so its slower neighbour is tried, and either is nearer
    ("trial 1 15 9.8E+08\ntrial 1 13 1.004E+09\ntrial 1 14 9.9E+08\n", 13),
    ("trial 1 15 9.8E+08\ntrial 1 13 1.012E+09\ntrial 1 14 9.95E+08\n", 14),
    # it runs below 1 GHz, so its faster neighbour is tried
    ("trial 1 15 9.8E+08\ntrial 1 13 9.97E+08\ntrial 1 12 1.01E+09\n", 13),
    ("trial 1 15 9.8E+08\ntrial 1 13 9.9E+08\ntrial 1 12 1.004E+09\n", 12),
    # code 15 is itself the nearest
    ("trial 1 15 1.02E+09\ntrial 1 14 1.04E+09\n", 15),
])
def test_pn_code_nearest_1ghz(tmp_path, runs, code):
    write_band(tmp_path, PN_BAND + "band 1\n" + runs + f"code {code}\n")
    serving = post_module().serving_band(str(tmp_path))
    assert (serving.band, serving.code, serving.nearest) == (1, code, 1e9)
    assert f"; code {code} at " in serving.summary()
    assert serving.summary().startswith("band 1 serves, the slowest whose code 0 reaches 1.1 GHz")


@pytest.mark.parametrize("text, message", [
    (PN_BAND + "band 1\ntrial 1 15 9.8E+08\ntrial 1 13 1.004E+09\ntrial 1 14 9.9E+08\ncode 14\n",
     "names code 14 at 9.9e+08 Hz, but code 13 at 1.004e+09 Hz is nearer 1e+09 Hz"),
    (PN_BAND + "band 1\ntrial 1 15 9.8E+08\ntrial 1 13 9.9E+08\ntrial 1 12 1.004E+09\ncode 13\n",
     "names code 13 at 9.9e+08 Hz, but code 12 at 1.004e+09 Hz is nearer"),
    (PN_BAND + "band 1\ntrial 1 15 9.8E+08\ncode 7\n", "code 7 has no run in band 1"),
    (PN_BAND + "band 1\ntrial 1 15 9.8E+08\ntrial 1 13 9.9E+08\n", "a nearest_hz line needs a code line"),
    (PN_BAND + "band 1\ntrial 1 15 9.8E+08\ncode 15\ncode 15\n", "a second code line"),
])
def test_pn_code_file_garbled(tmp_path, text, message):
    write_band(tmp_path, text)
    with pytest.raises(post_module().waves.MeasureError, match=re.escape(message)):
        post_module().serving_band(str(tmp_path))


def post_module():
    from spurquad import post as module
    return module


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


# The model bench runs its two ranges at once and reports them in range order.
def fake_ranges(monkeypatch, delays, failing=None):
    import threading
    import time
    from spurquad import post as module

    started = []
    lock = threading.Lock()
    together = threading.Barrier(2, timeout=10)

    def range_runs(args, folder, range_name):
        with lock:
            started.append(range_name)
        together.wait()
        time.sleep(delays[range_name])
        if range_name == failing:
            raise module.waves.MeasureError(f"range {range_name}: no frequency")
        return module.RangeRuns(f"circuit_{range_name}", 1, {8: range_name}, [(range_name, 1e-9)],
                                [f"range {range_name}: first", f"range {range_name}: second"])

    monkeypatch.setattr(module, "range_runs", range_runs)
    monkeypatch.setattr(module.model, "parameters", lambda core_runs, circuits, bands: (core_runs, circuits, bands))
    return module, started


@pytest.mark.parametrize("delays", [{"hi": 0.2, "lo": 0.0}, {"hi": 0.0, "lo": 0.2}])
def test_model_ranges_in_order(monkeypatch, capsys, delays):
    module, started = fake_ranges(monkeypatch, delays)
    (core_runs, circuits, bands), transistors = module.model_runs(None, "folder", module.Report("model"))
    assert sorted(started) == ["hi", "lo"]
    assert capsys.readouterr().out.splitlines() == ["range hi: first", "range hi: second",
                                                    "range lo: first", "range lo: second"]
    assert transistors == {("hi", 8): "hi", ("lo", 8): "lo"}
    assert circuits == {"hi": "circuit_hi", "lo": "circuit_lo"}
    assert core_runs["lo"] == [("lo", 1e-9)]


@pytest.mark.parametrize("failing", ["hi", "lo"])
def test_model_range_failure(monkeypatch, failing):
    module, _ = fake_ranges(monkeypatch, {"hi": 0.0, "lo": 0.1}, failing)
    with pytest.raises(module.waves.MeasureError, match=f"range {failing}: no frequency"):
        module.model_runs(None, "folder", module.Report("model"))


# A zero power among the estimate's parts fails the bench with its reason, before any figure.
@pytest.mark.parametrize("zero", ["bias", "check"])
def test_pn_zero_power_fails(monkeypatch, capsys, zero):
    from spurquad import pn
    module = post_module()
    parts = {"white": 1e-16, "slow": 1e-17, "split": 1e-18, "bias": 1e-19, "check": 1e-19, zero: 0.0}
    cycle = pn.Cycle(1e-9, [], {}, [], {}, 1e12)
    monkeypatch.setattr(module.decks, "run", lambda *arguments: None)
    monkeypatch.setattr(module.decks, "compose", lambda *arguments: "")
    monkeypatch.setattr(module, "serving_band", lambda folder: module.ServingBand(1.1e9, 0, {(0, 0): 1.5e9, (0, 15): 1e9},
                                                                                   1e9, 15))
    monkeypatch.setattr(module.pn, "read_cycle", lambda folder: cycle)
    monkeypatch.setattr(module.pn, "check_spots", lambda spots: None)
    monkeypatch.setattr(module.pn, "noise_control", lambda *arguments: [])
    monkeypatch.setattr(module.pn, "estimate", lambda cycle, folder: pn.Estimate(**parts))
    report = module.Report("pn")
    module.run_pn(None, "folder", report)
    output = capsys.readouterr()
    assert report.failed
    assert "pn: zero phase noise power" in output.err
    assert "l1m_dbc" not in output.out
