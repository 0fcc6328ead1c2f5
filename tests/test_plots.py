"""Tests of the reading code of the datasheet plots in tools/."""

import importlib.util
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import synth
from spurquad import raw

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "plots")


def tool(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "tools", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_startup = tool("plot_startup")
plot_mismatch = tool("plot_mismatch")


def run_tool(name, *args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", f"{name}.py"), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# Start-up

def write_start(folder, start="i_alone", **settings):
    vectors = synth.startup(3e-9, 3e-9, **settings)
    synth.write(folder, f"startup_{start}.raw", vectors)
    return vectors


def test_startup_times_from_enable(tmp_path):
    vectors = write_start(tmp_path)
    after, en, i, q = plot_startup.load_start(str(tmp_path), "i_alone", 2.0, 20.0)

    assert after[0] == pytest.approx(-2.0, abs=0.011)
    assert after[-1] == pytest.approx(20.0, abs=0.011)
    assert np.interp(0.0, after, en) == pytest.approx(0.6, abs=1e-9)

    shown = (vectors["time"] >= 3e-9 - 1e-15) & (vectors["time"] <= 25e-9 + 1e-15)
    assert np.allclose(i, 1e3 * (vectors["v(lo_ip)"] - vectors["v(lo_in)"])[shown])
    assert np.allclose(q, 1e3 * (vectors["v(lo_qp)"] - vectors["v(lo_qn)"])[shown])


def test_startup_missing_raw_fails(tmp_path):
    write_start(tmp_path, "q_alone")
    with pytest.raises(raw.RawError, match="startup_i_alone.raw: cannot read"):
        plot_startup.load_start(str(tmp_path), "i_alone", 2.0, 20.0)


def test_startup_missing_vector_fails(tmp_path):
    vectors = synth.startup(3e-9, 3e-9)
    del vectors["v(lo_qn)"]
    synth.write(tmp_path, "startup_i_alone.raw", vectors)
    with pytest.raises(raw.RawError, match=r"no vector v\(lo_qn\)"):
        plot_startup.load_start(str(tmp_path), "i_alone", 2.0, 20.0)


def test_startup_without_enable_fails(tmp_path):
    vectors = synth.startup(3e-9, 3e-9)
    vectors["v(en)"] = 1.2 - vectors["v(en)"]
    synth.write(tmp_path, "startup_i_alone.raw", vectors)
    with pytest.raises(plot_startup.PlotError, match="en never rises"):
        plot_startup.load_start(str(tmp_path), "i_alone", 2.0, 20.0)


def test_startup_short_run_fails(tmp_path):
    write_start(tmp_path, duration=20e-9)
    with pytest.raises(plot_startup.PlotError, match="short of -2 to 20 ns"):
        plot_startup.load_start(str(tmp_path), "i_alone", 2.0, 20.0)


def test_startup_unknown_start_fails(tmp_path):
    with pytest.raises(plot_startup.PlotError, match="unknown start"):
        plot_startup.load_start(str(tmp_path), "both", 2.0, 20.0)


def test_startup_script(tmp_path):
    write_start(tmp_path, "in_phase")
    png = tmp_path / "startup.png"
    result = run_tool("plot_startup", tmp_path, png, "--start", "in_phase")
    assert result.returncode == 0, result.stderr
    assert 0 < png.stat().st_size < 60000

    result = run_tool("plot_startup", tmp_path, tmp_path / "other.png", "--start", "q_ahead")
    assert result.returncode != 0
    assert "plot_startup: " in result.stderr and "startup_q_ahead.raw" in result.stderr
    assert not (tmp_path / "other.png").exists()


# Mismatch

# phase_error_deg of samples 1 to 30 of the mc run whose values.csv is the case
PHASE_ERRORS = [1.319, 1.357, 1.293, 1.472, 1.622, 1.481, 1.219, 1.342, 1.393, 1.444, 1.409, 1.654, 1.238, 1.333,
                1.462, 1.170, 1.334, 1.250, 1.138, 1.347, 1.102, 1.009, 0.906, 1.612, 1.050, 1.325, 1.157, 1.212,
                1.607, 1.360]
SAMPLE_LINE = "phase_error_deg = 1.319"


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def mismatch_run(folder, values=PHASE_ERRORS, condition="tt_code_8.0_lo_level_0.0"):
    """A mismatch run's spec folder: values.csv and a post.log for each sample."""
    post = case("mc_post.log")
    assert SAMPLE_LINE in post
    for number, value in enumerate(values, 1):
        sample = folder / "mc" / f"{condition}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(post.replace(SAMPLE_LINE, f"phase_error_deg = {value:.3f}"))
    shutil.copy(os.path.join(CASES, "mc_values.csv"), folder / "values.csv")
    return str(folder)


def test_every_sample_in_order(tmp_path):
    spec = mismatch_run(tmp_path)
    values = plot_mismatch.phase_errors(spec, 30)
    assert list(values) == PHASE_ERRORS


def test_statistics_agree_with_signoff(tmp_path):
    spec = mismatch_run(tmp_path)
    bounds = plot_mismatch.signoff_bounds(spec)
    assert bounds == pytest.approx([0.76972, 1.87141], abs=1e-5)
    mean, three_sigma = plot_mismatch.statistics(plot_mismatch.phase_errors(spec, 30), bounds)
    assert mean == pytest.approx(np.mean(PHASE_ERRORS))
    assert three_sigma == pytest.approx(3 * np.std(PHASE_ERRORS, ddof=1))


def test_other_samples_disagree_with_signoff(tmp_path):
    spec = mismatch_run(tmp_path, PHASE_ERRORS[:29] + [1.700])
    with pytest.raises(plot_mismatch.PlotError, match="other samples were read"):
        plot_mismatch.statistics(plot_mismatch.phase_errors(spec, 30), plot_mismatch.signoff_bounds(spec))


def test_missing_sample_folder_fails(tmp_path):
    spec = mismatch_run(tmp_path)
    shutil.rmtree(tmp_path / "mc" / "tt_code_8.0_lo_level_0.0_sample_17")
    with pytest.raises(plot_mismatch.PlotError, match="no folder for sample 17 of 30"):
        plot_mismatch.phase_errors(spec, 30)


def test_sample_beyond_the_count_fails(tmp_path):
    spec = mismatch_run(tmp_path)
    with pytest.raises(plot_mismatch.PlotError, match="sample 30 beyond the 29 expected"):
        plot_mismatch.phase_errors(spec, 29)


def test_two_conditions_fail(tmp_path):
    mismatch_run(tmp_path)
    spec = mismatch_run(tmp_path, PHASE_ERRORS[:2], condition="ss_cold_code_8.0_lo_level_0.0")
    with pytest.raises(plot_mismatch.PlotError, match="two folders for sample 1"):
        plot_mismatch.phase_errors(spec, 30)


def test_foreign_folder_fails(tmp_path):
    spec = mismatch_run(tmp_path)
    (tmp_path / "mc" / "tt_code_8.0_lo_level_0.0").mkdir()
    with pytest.raises(plot_mismatch.PlotError, match="not a sample folder"):
        plot_mismatch.phase_errors(spec, 30)


def test_sample_without_post_log_fails(tmp_path):
    spec = mismatch_run(tmp_path)
    os.remove(tmp_path / "mc" / "tt_code_8.0_lo_level_0.0_sample_5" / "post.log")
    with pytest.raises(plot_mismatch.PlotError, match="sample 5: .*post.log: cannot read"):
        plot_mismatch.phase_errors(spec, 30)


def test_sample_without_phase_error_fails(tmp_path):
    spec = mismatch_run(tmp_path)
    post = tmp_path / "mc" / "tt_code_8.0_lo_level_0.0_sample_9" / "post.log"
    lines = [line for line in post.read_text().splitlines() if not line.startswith(("phase_error", "amp_ratio"))]
    lines.append("tran: code 8: phase_error_deg and amp_ratio_db not measured (stalled core: Q swings 3.1 mVpp)")
    post.write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_mismatch.PlotError, match=r"sample 9 gave no phase_error_deg: code 8: .*stalled core"):
        plot_mismatch.phase_errors(spec, 30)


def test_empty_post_log_fails(tmp_path):
    spec = mismatch_run(tmp_path)
    (tmp_path / "mc" / "tt_code_8.0_lo_level_0.0_sample_30" / "post.log").write_text("")
    with pytest.raises(plot_mismatch.PlotError, match="sample 30: 0 codes measured"):
        plot_mismatch.phase_errors(spec, 30)


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(plot_mismatch.PlotError, match="cannot list"):
        plot_mismatch.phase_errors(str(tmp_path), 30)


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "cannot read"),
    (lambda text: "\n".join(line for line in text.splitlines() if "phase_error" not in line), "0 values of row"),
    (lambda text: text.replace("0.7697205995524751", "low"), "garbled"),
])
def test_signoff_values_fail(tmp_path, edit, message):
    spec = mismatch_run(tmp_path)
    path = tmp_path / "values.csv"
    text = edit(path.read_text())
    if text:
        path.write_text(text)
    else:
        path.unlink()
    with pytest.raises(plot_mismatch.PlotError, match=message):
        plot_mismatch.signoff_bounds(spec)


def test_mismatch_script(tmp_path):
    spec = mismatch_run(tmp_path / "run")
    png = tmp_path / "mismatch.png"
    result = run_tool("plot_mismatch", spec, png)
    assert result.returncode == 0, result.stderr
    assert 0 < png.stat().st_size < 60000

    shutil.rmtree(tmp_path / "run" / "mc" / "tt_code_8.0_lo_level_0.0_sample_3")
    result = run_tool("plot_mismatch", spec, tmp_path / "other.png")
    assert result.returncode != 0
    assert "plot_mismatch: " in result.stderr and "no folder for sample 3 of 30" in result.stderr
    assert not (tmp_path / "other.png").exists()
