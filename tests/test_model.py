"""Tests of the model's equations and of its parameter files."""

import csv
import math
import os

import numpy as np
import pytest

from spurquad import model

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")


def rows(name):
    with open(os.path.join(CASES, name)) as handle:
        return list(csv.DictReader(handle))


# Equations

@pytest.mark.parametrize("case", rows("hand_worked.csv"), ids=lambda case: case["case"])
def test_period_of_hand_worked_case(case):
    # first case by hand: C_d = 300 + 200/2 = 400 fF, r = 0.6,
    # T = 4 x 400 fF x 0.22 V / 400 uA + 2 x 50 ps - 4 x 0.6 x 5 ps = 968 ps
    core = model.Core(r_load=450, i_tail=float(case["i_tail_ua"]) * 1e-6, v_h=float(case["v_h_mv"]) * 1e-3,
                      t_d=float(case["t_d_ps"]) * 1e-12, r=0.8)
    timing = model.Timing(c_f=float(case["c_f_ff"]) * 1e-15, c_g=float(case["c_g_ff"]) * 1e-15,
                          tau_s=float(case["tau_s_ps"]) * 1e-12)
    assert core.frequency(timing) / 1e9 == pytest.approx(float(case["freq_ghz"]), abs=1e-6)


@pytest.mark.parametrize("case", rows("quadrature.csv"))
def test_quadrature_error_of_hand_worked_case(case):
    error = model.quadrature_error_deg(float(case["f_i_ghz"]), float(case["f_q_ghz"]), float(case["m_eff"]))
    assert error == pytest.approx(float(case["error_deg"]), abs=1e-6)


def test_quadrature_error_needs_coupling():
    with pytest.raises(model.ModelError, match="m_eff"):
        model.quadrature_error_deg(1.0, 1.0, 0.0)


def admittance(timing, freq, conductance):
    """Differential admittance of C_f, C_g and one series branch carrying tau_s, to first order."""
    omega = 2 * math.pi * freq
    return complex(conductance + omega**2 * timing.c_d * timing.tau_s, omega * timing.c_d)


def test_timing_from_admittance_recovers_network():
    truth = model.Timing(c_f=420e-15, c_g=90e-15, tau_s=12e-12)
    conductance = 2.6e-3
    common = complex(1e-3, 2 * math.pi * model.AC_LOW_HZ * truth.c_g)
    timing = model.timing_from_admittance(admittance(truth, model.AC_LOW_HZ, conductance),
                                          admittance(truth, model.AC_HIGH_HZ, conductance), common)
    assert timing.c_f == pytest.approx(truth.c_f, rel=1e-9)
    assert timing.c_g == pytest.approx(truth.c_g, rel=1e-9)
    assert timing.tau_s == pytest.approx(truth.tau_s, rel=1e-9)


def test_timing_from_admittance_rejects_inductive_reading():
    with pytest.raises(model.ModelError, match="not capacitive"):
        model.timing_from_admittance(complex(1e-3, -1e-4), complex(1e-3, -2e-4), complex(0, 1e-4))


# three floating runs and one with 150 fF more from each node to ground
CALIBRATION = [model.Timing(c_f=c_f, c_g=c_g, tau_s=3e-12)
               for c_f, c_g in ((300e-15, 150e-15), (450e-15, 150e-15), (600e-15, 150e-15), (300e-15, 300e-15))]


def test_fit_recovers_hysteresis_its_slope_and_delay():
    mean_r = np.mean([timing.r for timing in CALIBRATION])
    truth = model.Core(r_load=450, i_tail=380e-6, v_h=0.15, t_d=70e-12, r=mean_r, v_h_slope=0.09)
    core, residual = model.fit_core(CALIBRATION, [truth.period(timing) for timing in CALIBRATION], 450, 380e-6)
    assert core.v_h == pytest.approx(truth.v_h, rel=1e-9)
    assert core.v_h_slope == pytest.approx(truth.v_h_slope, rel=1e-9)
    assert core.t_d == pytest.approx(truth.t_d, rel=1e-9)
    assert core.r == pytest.approx(mean_r)
    assert core.v_ov == pytest.approx((1 + core.r) * 380e-6 * 450 - 0.15)
    assert residual < 1e-18


def test_hysteresis_follows_r():
    # V_H 0.15 V at r 0.6 and 0.09 V per unit r: 0.159 V at r 0.7
    core = model.Core(r_load=450, i_tail=380e-6, v_h=0.15, t_d=70e-12, r=0.6, v_h_slope=0.09)
    assert core.v_h_at(0.7) == pytest.approx(0.159)
    timing = model.Timing(c_f=350e-15, c_g=150e-15, tau_s=0)
    assert core.period(timing) == pytest.approx(4 * timing.c_d * 0.159 / 380e-6 + 140e-12)


def test_fit_needs_spread_in_capacitance():
    timings = [model.Timing(c_f=300e-15, c_g=150e-15, tau_s=0)] * 4
    with pytest.raises(model.ModelError, match="too close"):
        model.fit_core(timings, [1e-9] * 4, 450, 380e-6)


def test_fit_needs_a_grounded_run():
    floating = [model.Timing(c_f=c_f, c_g=150e-15, tau_s=0) for c_f in (300e-15, 350e-15, 400e-15, 450e-15)]
    # with C_g fixed, r moves with C_d along one curve, close to a line over this span
    with pytest.raises(model.ModelError, match="do not move r apart"):
        model.fit_core(floating, [1e-9, 1.1e-9, 1.2e-9, 1.3e-9], 450, 380e-6)


def test_fit_needs_four_runs():
    with pytest.raises(model.ModelError, match="four or more"):
        model.fit_core(CALIBRATION[:3], [1e-9] * 3, 450, 380e-6)


def test_load_and_tail_split_by_unit_count():
    # 13 tail and 11 coupling units: a load carries I_T + I_C / 2 = I_T (1 + 11 / 26),
    # so 4 x 740 uA x 1.4231 = 4.2123 mA, and 0.2 V across a load is 189.92 ohm
    r_load, i_tail = model.load_and_tail(1.2, [1.0] * 4, 4.2123e-3)
    assert r_load == pytest.approx(189.92, abs=0.01)
    assert i_tail == pytest.approx(740e-6, rel=1e-4)


def test_phase_noise_of_tails_alone():
    # ramp term alone: f^2 (S_a + S_b) / (4 I_T^2 df^2), halved for two cores
    core = model.Core(r_load=450, i_tail=400e-6, v_h=0.2, t_d=50e-12, r=0.8)
    timing = model.Timing(c_f=400e-15, c_g=100e-15, tau_s=0)
    density = 1e-22
    level = model.phase_noise_dbc(1e9, core, timing, (density, density), (0.0, 0.0), 200e-15)
    expected = 10 * math.log10(1e18 * 2 * density / (4 * 400e-6**2 * 1e12) / 2)
    assert level == pytest.approx(expected)


# Worst-case pick

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_the_largest_magnitude_in_either_order(order):
    model_freqs = [1.02, 0.97, 0.5][::order]
    transistor_freqs = [1.0, 1.0, 0.5][::order]
    assert model.worst_error_pct(model_freqs, transistor_freqs) == pytest.approx(-3.0)


def test_worst_error_needs_pairs():
    with pytest.raises(model.ModelError):
        model.worst_error_pct([], [])


# Parameter files

def test_operating_point_file_reads():
    values = model.read_named(os.path.join(CASES, "good"), model.OP_FILE, model.OP_NAMES)
    assert values["i_core"] == pytest.approx(2.19048e-3)
    assert set(values) == set(model.OP_NAMES)


@pytest.mark.parametrize("folder, message", [
    ("missing", "cannot read"),
    ("truncated", "4 rows, expected 8"),
    ("garbled", "v_din is not a number"),
])
def test_broken_parameter_file_fails_clearly(folder, message):
    with pytest.raises(model.waves.MeasureError, match=message):
        model.read_named(os.path.join(CASES, folder), model.OP_FILE, model.OP_NAMES)


def caps_lines():
    lines = ["code,core,mode,freq,real,imag"]
    for code in range(model.CODES):
        for core in "iq":
            lines += [f"{code},{core},differential,250e6,1e-3,1e-3",
                      f"{code},{core},differential,500e6,1e-3,2e-3",
                      f"{code},{core},common,250e6,1e-3,1e-4"]
    return lines


def test_caps_file_reads_every_code(tmp_path):
    (tmp_path / model.CAPS_FILE).write_text("\n".join(caps_lines()) + "\n")
    caps = model.read_caps(str(tmp_path))
    assert len(caps) == model.CODES * 2
    # C_d = 1e-3 / (2 pi 250 MHz) = 636.6 fF, C_g = 63.66 fF, C_f = C_d - C_g / 2
    assert caps[15, "q"].c_d == pytest.approx(636.62e-15, rel=1e-4)
    assert caps[15, "q"].c_f == pytest.approx(604.79e-15, rel=1e-4)


def test_caps_file_with_a_row_short_fails(tmp_path):
    (tmp_path / model.CAPS_FILE).write_text("\n".join(caps_lines()[:-1]) + "\n")
    with pytest.raises(model.waves.MeasureError, match="95 rows, expected 96"):
        model.read_caps(str(tmp_path))


def test_caps_file_of_both_ranges_fails(tmp_path):
    lines = ["range,code,core,mode,freq,real,imag"] + [f"0,{line}" for line in caps_lines()[1:]]
    (tmp_path / model.CAPS_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(model.waves.MeasureError, match="header"):
        model.read_caps(str(tmp_path))


# Core runs sized from the serving band

def network_rows(prefix, timing):
    """Rows of an admittance file for one timing network: differential at both frequencies, then common."""
    rows = []
    for freq in (model.AC_LOW_HZ, model.AC_HIGH_HZ):
        value = admittance(timing, freq, 1e-3)
        rows.append(f"{prefix},differential,{freq:g},{value.real:.9g},{value.imag:.9g}")
    common = 2 * math.pi * model.AC_LOW_HZ * timing.c_g
    return rows + [f"{prefix},common,{model.AC_LOW_HZ:g},1e-4,{common:.9g}"]


def test_added_side_of_a_cmim():
    # 150 fF at 1.5 fF/um2 is 10 um on a side, and at 1.35 fF/um2 10.54 um
    assert model.added_side_um(150e-15, 1.5e-15) == pytest.approx(10.0)
    assert model.added_side_um(150e-15, 1.35e-15) == pytest.approx(10.541, abs=1e-3)
    assert model.added_side_um(4e-15, 1.5e-15) is None
    assert model.added_side_um(-20e-15, 1.5e-15) is None


def write_probe(folder, side, capacitance):
    (folder / model.CMIM_FILE).write_text(f"name,value\nside_um,{side}\ncapacitance,{capacitance}\n")


def test_area_capacitance_of_the_lone_cmim(tmp_path):
    # 663 fF on 20 um by 20 um
    write_probe(tmp_path, "20", "6.63046E-13")
    assert model.cmim_area_capacitance(str(tmp_path)) == pytest.approx(1.6576e-15, rel=1e-4)


@pytest.mark.parametrize("side, capacitance, message", [
    ("20", "-6.6e-13", "reads"),
    ("0", "6.6e-13", "reads"),
    ("20", "", "garbled"),
])
def test_broken_cmim_file_fails(tmp_path, side, capacitance, message):
    write_probe(tmp_path, side, capacitance)
    with pytest.raises(model.waves.MeasureError, match=message):
        model.cmim_area_capacitance(str(tmp_path))


def test_fitted_runs_reach_the_serving_band(tmp_path):
    base = tmp_path / "base"
    circuit = tmp_path / "circuit"
    base.mkdir()
    circuit.mkdir()
    lines = ["core,mode,freq,real,imag"]
    lines += network_rows("i", model.Timing(c_f=160e-15, c_g=450e-15, tau_s=1e-12))
    lines += network_rows("q", model.Timing(c_f=170e-15, c_g=450e-15, tau_s=1e-12))
    lines += [f"{drain},drain,250e6,1e-4,3e-4" for drain in model.DRAINS]
    (base / model.CORE_AC_FILE).write_text("\n".join(lines) + "\n")
    write_probe(base, "20", "5.4e-13")
    # C_f of the serving band's code k is 315 + 40 k fF, mean of I at 310 + 40 k and Q at 320 + 40 k
    lines = ["code,core,mode,freq,real,imag"]
    for code in range(model.CODES):
        for core, c_f in (("i", 310e-15), ("q", 320e-15)):
            timing = model.Timing(c_f=c_f + 40e-15 * code, c_g=460e-15, tau_s=8e-12)
            lines += [f"{code},{row}" for row in network_rows(core, timing)]
    (circuit / model.CAPS_FILE).write_text("\n".join(lines) + "\n")

    runs = model.fit_runs_lines("lo", str(base), str(circuit))
    # added C_f 150, 470 and 750 fF against the base's mean of 165 fF, at 540 fF / 400 um2
    sides = [math.sqrt(added / 1.35) for added in (150, 470, 750)]
    assert len(runs) == 4
    for lines, side in zip(runs, sides + sides[1:2]):
        assert lines[0] == ".param lo_level=1"
        assert lines[1] == f"xadd_i ta tb cap_cmim w={side:.3f}u l={side:.3f}u"
        assert lines[2] == f"xadd_q qa qb cap_cmim w={side:.3f}u l={side:.3f}u"
    assert len(runs[0]) == 3
    assert runs[3][3:] == [f"xground_{node} {node} 0 cap_cmim w=9.950u l=9.950u" for node in ("ta", "tb", "qa", "qb")]


def test_fitted_runs_need_the_circuit_run(tmp_path):
    with pytest.raises(model.waves.MeasureError, match="cannot read"):
        model.fit_runs_lines("hi", str(tmp_path), str(tmp_path))
