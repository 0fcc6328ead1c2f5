"""Tests of the settling record's reader and table."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("settle_record", os.path.join(ROOT, "tools", "settle_record.py"))
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)

SETTLED = ("settle lo_3_4: low range, code 3 at 0.3897 GHz to code 4 at 0.3793 GHz, "
           "settled 234.4 ns after the change, run 1000 ns after the change")
UNSETTLED = ("settle hi_7_8: high range, code 7 at 0.9585 GHz to code 8 at 0.9350 GHz, not settled within "
             "1000 ns of the change (last 10 cycles: I at 0.9378 GHz, +0.30% from the settled 0.9350 GHz)")
CORNERS = {"tt": dict(process="tt", vdd=1.2, temp=27),
           "ss_cold": dict(process="ss", vdd=1.08, temp=-40, res="wcs")}


def test_settled_line():
    result = record.parse_post_log(f"{SETTLED}\nsettled_lo_3_4 = 1\nsettle_lo_3_4_ns = 234.4\n", "lo_3_4")
    assert (result.band, result.old, result.new) == ("low", 3, 4)
    assert (result.old_ghz, result.new_ghz) == (0.3897, 0.3793)
    assert (result.after_ns, result.run_ns, result.failed) == (234.4, 1000, "")


def test_unsettled_line():
    result = record.parse_post_log(f"{UNSETTLED}\nsettled_hi_7_8 = 0\n", "hi_7_8")
    assert result.after_ns is None
    assert result.run_ns == 1000
    assert result.reason == "last 10 cycles: I at 0.9378 GHz, +0.30% from the settled 0.9350 GHz"


@pytest.mark.parametrize("line", [
    SETTLED.replace("234.4 ns", "long"),
    SETTLED.replace("code 3 at 0.3897", "code 3 at 0,3897"),
    SETTLED.replace("run 1000 ns", "run 100 ns"),
    SETTLED[:-20],
])
def test_garbled_line(line):
    with pytest.raises(record.RecordError):
        record.parse_post_log(line + "\n", "lo_3_4")


def test_other_case_is_not_read():
    with pytest.raises(record.RecordError, match="no result line and no error line for lo_7_8"):
        record.parse_post_log(SETTLED + "\n", "lo_7_8")


def test_error_line_is_kept():
    text = "settle: settle lo_3_4: settle_lo_3_4.raw: cannot read raw file (No such file or directory)\n"
    result = record.parse_post_log(text, "lo_3_4")
    assert result.failed == "settle lo_3_4: settle_lo_3_4.raw: cannot read raw file (No such file or directory)"


def test_missing_run(tmp_path):
    result = record.read_run(str(tmp_path / "absent"), "lo_3_4")
    assert result.failed.startswith("no post log in ")


def test_run_folder(tmp_path):
    run = tmp_path / "spec" / "settle" / "ss_cold_temp_85.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text(SETTLED + "\n")
    assert record.read_run(str(tmp_path), "lo_3_4").after_ns == 234.4


def test_table():
    settled = record.parse_post_log(SETTLED, "lo_3_4")
    unsettled = record.parse_post_log(UNSETTLED, "hi_7_8")
    failed = record.Result("lo_7_8", failed="the operating point at code 7 did not converge")
    text = record.render([(("ss_cold", 85), settled), (("tt", None), unsettled), (("tt", None), failed)],
                         CORNERS, "abc1234", "2026-12-23")
    assert "from commit abc1234, on the schematic" in text
    rows = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| condition")]
    assert rows == [
        "| ss_cold at 85 C (ss, 1.08 V, 85 C, wcs passives) | low range, 3 to 4 | 0.3897 | 0.3793 | 234.4 ns |",
        "| tt (tt, 1.20 V, 27 C) | high range, 7 to 8 | 0.9585 | 0.9350 | not settled within 1000 ns "
        "(last 10 cycles: I at 0.9378 GHz, +0.30% from the settled 0.9350 GHz) |",
        "| tt (tt, 1.20 V, 27 C) | low range, 7 to 8 |  |  | run failed: the operating point at code 7 did not converge |",
    ]


def test_deck_error_comes_first(tmp_path):
    run = tmp_path / "spec" / "settle" / "tt_settle_case_1.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("settle: settle_cases.txt: cannot read (No such file or directory)\n")
    (run / "run.log").write_text("Doing analysis\nError: the operating point at code 7 did not converge\n")
    result = record.read_run(str(tmp_path), "lo_7_8")
    assert result.failed == "Error: the operating point at code 7 did not converge"


def test_run_of_another_length(tmp_path):
    run = tmp_path / "spec" / "settle" / "tt_settle_case_0.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text(SETTLED.replace("run 1000 ns", "run 400 ns") + "\n")
    result = record.read_run(str(tmp_path), "lo_3_4")
    assert result.failed == "run of 400 ns after the change, expected 1000 ns"
