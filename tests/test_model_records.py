"""Tests of the model records' readers in tools/model_records.py."""

import importlib.util
import json
import math
import os
import shutil

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "model_records")

spec = importlib.util.spec_from_file_location("model_records", os.path.join(ROOT, "tools", "model_records.py"))
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)
RecordError = records.RecordError


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def good_result():
    run = records.Run("map_tt_t27", "model", "tt", (("temp", "27"),))
    return records.ModelResult(run, table=records.parse_table(case("model_table.csv")),
                               parameters=records.parse_parameters(case("model_parameters.csv")))


# model table

def test_table_has_every_code():
    table = records.parse_table(case("model_table.csv"))
    assert len(table) == 32
    assert table["hi", 0]["freq_ghz"] == 1.139049
    assert table["hi", 8]["c_f_ff"] == pytest.approx(369.0, abs=0.1)
    assert table["lo", 15]["l1m_dbc"] == pytest.approx(-95.29, abs=0.01)


def test_truncated_table_fails():
    text = "\n".join(case("model_table.csv").splitlines()[:-1])
    with pytest.raises(RecordError, match="no row for range and code lo 15"):
        records.parse_table(text)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1] + [lines[1]] + lines[1:], "repeats"),
    (lambda lines: ["range,code,freq_ghz"] + lines[1:], "header"),
    (lambda lines: lines[:2] + [lines[2].replace("1.105288", "1.10x")] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [lines[2].replace("1.105288", "nan")] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:], "fields"),
    (lambda lines: lines[:2] + [lines[2].replace("hi,1,", "mid,1,")] + lines[3:], "unknown range"),
])
def test_garbled_table_fails(change, message):
    lines = case("model_table.csv").splitlines()
    with pytest.raises(RecordError, match=message):
        records.parse_table("\n".join(change(lines)))


# model parameters

def test_parameters():
    parameters = records.parse_parameters(case("model_parameters.csv"))
    assert parameters["m_eff"] == 0.385139
    assert parameters["r_load_ohm"] == 448.22
    assert parameters["drain_noise_a2hz"] == 1.50915e-22


def test_missing_parameter_fails():
    text = "\n".join(line for line in case("model_parameters.csv").splitlines() if not line.startswith("m_eff,"))
    with pytest.raises(RecordError, match="no value for m_eff"):
        records.parse_parameters(text)


def test_repeated_parameter_fails():
    with pytest.raises(RecordError, match="repeats"):
        records.parse_parameters(case("model_parameters.csv") + "m_eff,0.4\n")


# command log

def test_transistors_at_the_check_codes():
    printed = records.parse_command_log(case("command.log"))
    assert sorted(printed.checks) == [("hi", 0), ("hi", 8), ("hi", 15), ("lo", 0), ("lo", 8), ("lo", 15)]
    assert printed.checks["hi", 8]["transistor_freq_ghz"] == 0.8965
    assert printed.checks["hi", 8]["model_freq_ghz"] == 0.91284
    assert printed.checks["lo", 15]["transistor_phase_error_deg"] == 0.897
    assert printed.freq_error_pct == 1.823
    assert printed.errors == []


def test_serving_bands():
    printed = records.parse_command_log("band_hi = 2\nband_lo = 1\n" + case("command.log"))
    assert printed.bands == {"hi": 2, "lo": 1}
    with pytest.raises(RecordError, match="band_lo repeats"):
        records.parse_command_log("band_lo = 2\nband_lo = 1\n")


def test_failed_bench_keeps_its_error():
    printed = records.parse_command_log(case("command_failed.log"))
    assert printed.checks == {}
    assert printed.errors == ["range lo code 15: not locked in quadrature (stalled core: Q swings 12.0 mVpp)"]


@pytest.mark.parametrize("text, message", [
    ("model_freq_ghz = 1.0\n", "before any range and code"),
    ("range hi code 8: C_f 1 fF\nmodel_freq_ghz = 1.0x\n", "not a number"),
    ("range hi code 8: C_f 1 fF\ngain_db = 3\n", "unknown figure"),
    ("range hi code 8: C_f 1 fF\nmodel_freq_ghz = 1\nmodel_freq_ghz = 1\n", "repeats"),
    ("range hi code 8: C_f 1 fF\nrange hi code 8: C_f 1 fF\n", "repeats"),
    ("range hi code 8: C_f 1 fF\nmodel_freq_ghz = \n", "garbled"),
])
def test_garbled_command_log_fails(text, message):
    with pytest.raises(RecordError, match=message):
        records.parse_command_log(text)


# coupling deck

def test_coupling_from_ngspice_log():
    assert records.parse_coupling(case("coupling_run.log")) == {"m_ratio": 0.467208, "m_eff": 0.412916}


def test_coupling_missing_fails():
    text = "\n".join(line for line in case("coupling_run.log").splitlines() if not line.startswith("m_eff"))
    with pytest.raises(RecordError, match="no m_eff printed"):
        records.parse_coupling(text)


# model rebuilt from its files

def test_rebuilt_core_gives_the_table_frequency():
    core, timing, freq = records.rebuilt(good_result(), "hi", 8)
    assert freq / 1e9 == pytest.approx(0.912839, rel=1e-4)
    assert core.v_ov * 1e3 == pytest.approx(133.78, abs=0.01)


def test_misread_parameter_shows():
    result = good_result()
    result.parameters["v_h_hi_mv"] *= 1.1
    with pytest.raises(RecordError, match="rebuilds to"):
        records.rebuilt(result, "hi", 8)


def test_sweep_limit_and_ends():
    sweep = records.coupling_sweep(good_result())
    # 0.385139 x 127.103 mV / (11/13 x 383.334 uA x 448.22 ohm)
    assert sweep.m_limit == pytest.approx(0.385139 * 0.127103 / (11 / 13 * 383.334e-6 * 448.22), rel=1e-9)
    assert sweep.m[0] == 0.1 and sweep.m[-1] == sweep.m_limit
    expected = math.degrees(-sweep.slope * 0.01 / (1 + sweep.slope * 0.01 / 2) / (2 * 0.2))
    assert sweep.error_at(0.2) == pytest.approx(expected, rel=1e-9)
    assert sweep.noise_at(sweep.m_nominal) == pytest.approx(-93.59, abs=0.01)
    assert sweep.noise_at(0.1) < sweep.noise_at(sweep.m_limit)


# collecting a run

@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", str(tmp_path))
    return tmp_path


def test_unfinished_run_is_failed(build):
    result = records.collect_model(records.Run("map_tt_t85", "model", "tt", (("temp", "85"),)))
    assert result.failed()
    assert result.error == "not run to its end (no exit status)"


def test_failed_bench_is_failed_with_its_reason(build):
    run = records.Run("map_tt_t85", "model", "tt", (("temp", "85"),))
    folder = os.path.join(run.out, "spec", "model", "tt_temp_85.0")
    os.makedirs(folder)
    shutil.copy(os.path.join(CASES, "command_failed.log"), os.path.join(folder, "command.log"))
    with open(run.status, "w") as handle:
        json.dump({"command": [], "returncode": 1, "commit": "abc1234"}, handle)
    result = records.collect_model(run)
    assert result.failed()
    assert "range lo code 15: not locked in quadrature" in result.error


def test_finished_run(build):
    run = records.Run("map_tt_t27", "model", "tt", (("temp", "27"),))
    folder = os.path.join(run.out, "spec", "model", "tt_temp_27.0")
    os.makedirs(folder)
    for name in ("command.log", "model_table.csv", "model_parameters.csv"):
        shutil.copy(os.path.join(CASES, name), folder)
    with open(run.status, "w") as handle:
        json.dump({"command": [], "returncode": 0, "commit": "abc1234"}, handle)
    result = records.collect_model(run)
    assert not result.failed() and result.error is None
    assert result.check("lo", 8)["transistor_freq_ghz"] == 0.45622
