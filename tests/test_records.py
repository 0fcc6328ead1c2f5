"""Tests of the record generator in tools/records.py."""

import importlib.util
import json
import math
import os
import shutil

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "records")

spec = importlib.util.spec_from_file_location("records", os.path.join(ROOT, "tools", "records.py"))
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# post logs

def test_tran_figures_by_code():
    post = records.parse_post(case("tran_post.log"), "tran")
    assert list(post.figures) == ["0", "8", "15"]
    assert post.value("0", "freq_ghz") == "1.16700"
    assert post.value("8", "phase_error_deg") == "-2.417"
    assert post.value("8", "amp_ratio_db") == "0.3125"
    assert post.value("15", "swing_mvpp") == "396.2"
    assert post.value("15", "quadrature") == "0"
    assert post.errors == []


def test_startup_figures_and_errors():
    post = records.parse_post(case("startup_post.log"), "startup")
    assert post.value("q_alone", "settle_ns") == "3.56"
    assert post.value("in_phase", "settle_ns") is None
    assert post.value("in_phase", "i_leads_q") == "0"
    assert post.errors == ["startup in_phase: settle_ns not measured (I never reaches 90% of its final amplitude)"]


def test_tune_figures():
    post = records.parse_post(case("tune_post.log"), "tune")
    assert post.figures == {"": {"f_top_ghz": "1.00500", "f_bottom_ghz": "0.71200", "step_max_pct": "3.240",
                                 "gap_max_pct": "3.240"}}


@pytest.mark.parametrize("bad, message", [
    ("phase_error_deg = 0.4x", "garbled value"),
    ("swing_mvpp =", "garbled line"),
    ("swing_mvpp = nan", "garbled value"),
    ("swing_mv", "garbled line"),
    ("gain_db = 3.0", "unknown figure"),
    ("freq_ghz = 0.93482", "repeats"),
    ("code 3:", "unexpected section"),
])
def test_garbled_tran_line_fails(bad, message):
    text = case("tran_post.log").replace("power_mw = 5.473", bad)
    with pytest.raises(records.RecordError, match=message):
        records.parse_post(text, "tran")


def test_figure_before_any_code_fails():
    with pytest.raises(records.RecordError, match="before any section"):
        records.parse_post("freq_ghz = 0.9\ncode 8:\n", "tran")


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read"):
        records.read_post(str(tmp_path), "tran")


def test_crash_keeps_earlier_figures_and_its_last_line():
    text = ("code 0:\nfreq_ghz = 1.16700\nTraceback (most recent call last):\n"
            '  File "post.py", line 3, in <module>\n    value = measure()\nValueError: empty window\n')
    post = records.parse_post(text, "tran")
    assert post.value("0", "freq_ghz") == "1.16700"
    assert post.errors == ["post script crashed: ValueError: empty window"]


def test_first_error_skips_the_figure_summary():
    assert records.first_error(case("startup_failed.log"), "startup").startswith(
        "startup ss_cold iref_fixed=1.0: ngspice: doAnalyses: TRAN:  Timestep too small")
    assert records.first_error(case("startup_passed.log"), "startup") is None
    assert records.first_error(case("mc_passed.log"), "mc") is None


# limits

def test_limits_from_the_specification():
    rows = records.limit_rows()
    phase = records.limit_for(rows, "tran_hi.phase_error_deg", "ss_cold", {"temp": "85"})
    assert (phase.low, phase.high) == (-2, 2)
    top = records.limit_for(rows, "tune_hi.f_top_ghz", "tt", {"temp": "85"})
    assert (top.low, top.high) == (1.1, math.inf)
    assert records.limit_for(rows, "tran_hi.power_mw", "ff_hot", {"vdd": "1.08"}) is None
    assert records.limit_for(rows, "tran_hi.power_mw", "tt", {}).high == 9
    mismatch = records.limit_for(rows, "mc.amp_ratio_db", "ss_cold", {}, samples=True)
    assert (mismatch.low, mismatch.high) == (-0.3, 0.3)


def test_tightest_row_wins_in_either_order():
    loose = {"figure": "b.x", "min": -3, "max": 3}
    tight = {"figure": "b.x", "min": -1, "max": 2}
    elsewhere = {"figure": "b.x", "max": 0.5, "corners": ["tt"]}
    stretch = {"figure": "b.x", "max": 0.1, "stretch": True}
    for rows in ([loose, tight, elsewhere, stretch], [stretch, elsewhere, tight, loose]):
        limit = records.limit_for(rows, "b.x", "ss_cold", {})
        assert (limit.low, limit.high) == (-1, 2)
        assert records.limit_for(rows, "b.x", "tt", {}).high == 0.5


def test_row_at_must_match_the_condition():
    rows = [{"figure": "b.x", "max": 4, "corners": ["ss_cold"], "at": {"temp": 85}}]
    assert records.limit_for(rows, "b.x", "ss_cold", {"temp": "85"}).high == 4
    assert records.limit_for(rows, "b.x", "ss_cold", {"temp": "-40"}) is None
    assert records.limit_for(rows, "b.x", "ss_cold", {}) is None


def test_miss_on_either_side():
    limit = records.Limit(-2, 2)
    assert limit.misses(-2.5) and limit.misses(2.5)
    assert not limit.misses(1.9) and not limit.misses(-1.9)
    assert records.cell("-2.417", limit) == "**-2.417 miss** (-2 to 2)"
    assert records.cell("1.900", limit) == "1.900"


# documents

def fake_run(folder, condition, bench, log, post=None, returncode=0, where="corner"):
    run = records.Run(condition, bench, str(folder))
    os.makedirs(run.out)
    with open(run.log, "w") as handle:
        handle.write(log)
    with open(run.status, "w") as handle:
        json.dump({"command": [], "returncode": returncode, "commit": "abc1234", "samples": 0}, handle)
    if post is not None:
        run_folder = os.path.join(run.out, "spec", bench, where)
        os.makedirs(run_folder)
        with open(os.path.join(run_folder, "post.log"), "w") as handle:
            handle.write(post)
    return run


def test_crossings_document(tmp_path):
    hot, fixed, cold = records.CROSSINGS[0], records.CROSSINGS[5], records.CROSSINGS[7]
    runs = [
        fake_run(tmp_path, hot, "tran_hi", "", case("tran_post.log"), returncode=1),
        fake_run(tmp_path, fixed, "tran_hi", "", case("tran_post.log")),
        fake_run(tmp_path, hot, "startup", "", case("startup_post.log"), returncode=1),
        fake_run(tmp_path, fixed, "startup", case("startup_failed.log"), returncode=1),
        fake_run(tmp_path, cold, "tune_hi", "", case("tune_post.log")),
        records.Run(cold, "tune_lo", str(tmp_path)),
    ]
    text = records.crossings_document(runs, records.corners(), records.limit_rows())
    lines = text.splitlines()

    assert lines[0] == "# Crossings of the sign-off corners"
    assert "from commit abc1234" in lines[2] and "from the schematic" in lines[2]
    assert "| ss_hot | ss, wcs passives, 1.08 V, 85 C | `--corner ss_cold --at temp=85` |" in lines
    assert "| ss_cold_fixed_iref | ss, wcs passives, 1.08 V, -40 C, fixed 100 uA iref |" \
           " `--corner ss_cold --at iref_fixed=1` |" in lines
    assert "| tt_cold | tt, typical passives, 1.20 V, -40 C | `--corner tt --at temp=-40` |" in lines

    # misses on both sides and a zero flag
    assert ("| ss_hot | 8 | 0.93482 | **-2.417 miss** (-2 to 2) | **0.3125 miss** (-0.3 to 0.3) | 541.7 | 5.473 "
            "| 1 |  |") in lines
    assert "| ss_hot | 15 | 0.81024 | 0.001 | -0.0100 | **396.2 miss** (at least 400) | 5.475 " \
           "| **0 miss** (at least 1) |  |" in lines
    assert "| ss_hot | in_phase | not printed | **0 miss** (at least 1) | startup in_phase: settle_ns not " \
           "measured (I never reaches 90% of its final amplitude) |" in lines
    assert "| ss_hot | q_ahead | **51.20 miss** (at most 50) | 1 |  |" in lines
    assert "| tt_cold | **1.00500 miss** (at least 1.1) | 0.71200 | 3.240 | 3.240 |  |" in lines

    # failed runs stay in the record with their first error line
    failed = [line for line in lines if line.startswith("| ss_cold_fixed_iref | all |")]
    assert len(failed) == 1
    assert "| failed | failed |" in failed[0]
    assert "failed: startup ss_cold iref_fixed=1.0: ngspice: doAnalyses: TRAN:  Timestep too small" in failed[0]
    assert "| tt_cold | failed | failed | failed | failed | failed: not run to its end (no exit status) |" in lines

    summary = lines[lines.index("## Misses and failed runs"):lines.index("## tran_hi")]
    assert "| tran_hi | ss_hot | code 8 | phase_error_deg | -2.417 | -2 to 2 |" in summary
    assert "| startup | ss_hot | start q_ahead | settle_ns | 51.20 | at most 50 |" in summary
    assert "| tune_hi | tt_cold |  | f_top_ghz | 1.00500 | at least 1.1 |" in summary
    missed = summary[:summary.index("These runs printed no figure or left some out:")]
    assert sum(line.startswith("| tran_hi | ss_hot |") for line in missed) == 4
    assert sum(line.startswith("| startup | ss_hot |") for line in missed) == 2
    assert any(line.startswith("| startup | ss_cold_fixed_iref | startup ss_cold iref_fixed=1.0: ngspice:")
               for line in summary)
    assert "| tune_lo | tt_cold | not run to its end (no exit status) |" in summary
    assert "| startup | ss_hot | start in_phase: settle_ns not printed. startup in_phase: settle_ns not " \
           "measured (I never reaches 90% of its final amplitude) |" in summary


def test_garbled_post_log_stops_the_document(tmp_path):
    condition = records.CROSSINGS[0]
    runs = [fake_run(tmp_path, condition, "tran_hi", "", case("tran_post.log").replace("= 541.7", "= 5x1"))]
    with pytest.raises(records.RecordError, match="garbled value"):
        records.crossings_document(runs, records.corners(), records.limit_rows())


def test_statistics_known_answer():
    mean, low, high = records.statistics([1.0, 2.0, 3.0])
    assert (mean, low, high) == (2.0, -1.0, 5.0)
    mean, low, high = records.statistics([-0.5, -0.3])
    assert math.isclose(mean, -0.4) and math.isclose(high - mean, 3 * math.sqrt(0.02))
    with pytest.raises(records.RecordError):
        records.statistics([1.0])


def mc_post(phase, amplitude):
    return (f"code 8:\nfreq_ghz = 0.93\nphase_error_deg = {phase}\namp_ratio_db = {amplitude}\n"
            "swing_mvpp = 540.0\npower_mw = 5.450\nquadrature = 1\n")


def fake_mismatch(folder, condition, samples, values_csv):
    run = fake_run(folder, condition, "mc", case("mc_passed.log"))
    for number, (phase, amplitude) in enumerate(samples, 1):
        sample = os.path.join(run.out, "spec", "mc", f"{condition.corner}_sample_{number}")
        os.makedirs(sample)
        with open(os.path.join(sample, "post.log"), "w") as handle:
            handle.write(mc_post(phase, amplitude))
    with open(os.path.join(run.out, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n" + values_csv)
    return run


def test_mismatch_document(tmp_path):
    rows = records.limit_rows()
    good = fake_mismatch(tmp_path, records.MISMATCH_CORNERS[0], [(1.0, -0.05), (2.0, 0.0), (3.0, 0.05)],
                         'phase_error_mismatch,"ss_cold, 3sigma of 3 samples",-1.0,deg,schematic\n'
                         'phase_error_mismatch,"ss_cold, 3sigma of 3 samples",5.0,deg,schematic\n'
                         'amplitude_mismatch,"ss_cold, 3sigma of 3 samples",-0.15,dB,schematic\n'
                         'amplitude_mismatch,"ss_cold, 3sigma of 3 samples",0.15,dB,schematic\n')
    short = fake_mismatch(tmp_path, records.MISMATCH_CORNERS[1], [(0.1, 0.0), (0.2, 0.0)], "")
    text = records.mismatch_document([good, short], 3, rows, "Mismatch at the corners", "mc-corners", "Intro.")
    lines = text.splitlines()
    assert "from the schematic, 3 samples a case" in lines[2]
    assert "| high range, code 8 | ss_cold | `--corner ss_cold` | 2.000 | -1.000 | 5.000 | **miss**, -3 to 3 |" \
           in lines
    assert "| high range, code 8 | ss_cold | `--corner ss_cold` | 0.000 | -0.150 | 0.150 | met, -0.3 to 0.3 |" \
           in lines
    assert sum("| high range, code 8 | ff_hot | `--corner ff_hot` | failed | failed | failed | 2 sample folders"
               in line for line in lines) == 2


def test_mismatch_disagreeing_with_signoff_fails(tmp_path):
    run = fake_mismatch(tmp_path, records.MISMATCH_CORNERS[0], [(1.0, 0.0), (2.0, 0.0), (3.0, 0.0)],
                        'phase_error_mismatch,"ss_cold",-1.0,deg,schematic\n'
                        'phase_error_mismatch,"ss_cold",4.0,deg,schematic\n'
                        'amplitude_mismatch,"ss_cold",0.0,dB,schematic\n'
                        'amplitude_mismatch,"ss_cold",0.0,dB,schematic\n')
    with pytest.raises(records.RecordError, match="phase_error_mismatch reads"):
        records.mismatch_document([run], 3, records.limit_rows(), "t", "mc-corners", "i")


def test_sample_without_its_figure_fails_the_case(tmp_path):
    run = fake_mismatch(tmp_path, records.MISMATCH_CORNERS[0], [(1.0, 0.0), (2.0, 0.0)], "")
    sample = os.path.join(run.out, "spec", "mc", "ss_cold_sample_2", "post.log")
    with open(sample, "w") as handle:
        handle.write("code 8:\nquadrature = 0\n")
    values, error = records.collect_samples(run, 2)
    assert values is None and error.startswith("sample 2 gave no phase_error_deg")


def test_freeze_sets_mm_ok_ahead_of_the_comment(tmp_path):
    block = tmp_path / "block.sp"
    block.write_text(".subckt block a b\n"
                     "xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u $ input pair\n"
                     "xr1 a b 0 rsil w=0.5u l=10u\n"
                     "c1 a 0 1f\n"
                     ".ends\n")
    records.freeze(str(block))
    assert block.read_text().splitlines()[1:4] == [
        "xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u mm_ok=0 $ input pair",
        "xr1 a b 0 rsil w=0.5u l=10u mm_ok=0",
        "c1 a 0 1f"]
    plain = tmp_path / "plain.sp"
    plain.write_text(".subckt plain a\nc1 a 0 1f\n.ends\n")
    with pytest.raises(records.RecordError, match="no kit device"):
        records.freeze(str(plain))


def test_freeze_splits_qcore_instances(tmp_path):
    lines = ["xmia1 dip din ta vss sg13_lv_nmos w=20u l=0.3u ng=4",
             "xcia1 ta tb cap_cmim w=3.16u l=3.16u",
             "xciqa1 dqp ga_iq t_iq vss sg13_lv_nmos w=10u l=0.3u ng=2",
             "xgqia qa ga_qi cap_cmim w=16.3u l=16.3u",
             "xkqi1 k_qi nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=2"]
    for pattern, coupling_frozen in ((records.COUPLING, True), (records.CORE, False)):
        block = tmp_path / "qcore.sp"
        block.write_text(".subckt qcore\n" + "\n".join(lines) + "\n.ends\n")
        records.freeze(str(block), pattern)
        frozen = ["mm_ok=0" in line for line in block.read_text().splitlines()[1:6]]
        assert frozen == [not coupling_frozen] * 2 + [coupling_frozen] * 3
