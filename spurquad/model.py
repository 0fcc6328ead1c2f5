"""Model of the quadrature relaxation oscillator: frequency, quadrature error and phase noise.

Each core's period is T = 4 C_d V_H / I_T + 2 t_d - 4 r tau_s, with
C_d = C_f + C_g / 2, r = C_f / (C_f + C_g), tau_s = sum(R_k C_k^2) / C_d and
V_H = (1 + r) I_T R_L - V_ov. The parameters come from the block runs of the
model bench (benches/model_core.sp and benches/model_circuit.sp) at one corner,
and the timing networks from each range's serving band there.

The floating network carries r I_T, not I_T, so the step of 2 r I_T sum(R_k C_k^2) / C_d^2
at each reversal saves 2 r tau_s of ramp. Each range's V_H and its slope
against r come from core runs at band 0, code 0 with kit cmim added across the
timing nodes up to the serving band's C_f, and from them to ground, which
moves C_d and r apart.
"""

import argparse
import glob
import math
import os
import sys
from dataclasses import dataclass, replace

import numpy as np
import scipy.linalg

from spurquad import pn, waves

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
RANGES = ("hi", "lo")
CODES = 16
CHECK_CODES = (0, 8, 15)

# admittance runs of the decks
AC_LOW_HZ = 250e6
AC_HIGH_HZ = 500e6
NOISE_HZ = 100e6

# The tail and coupling sinks are 13 and 11 units on one nbias.
TAIL_UNITS = 13
COUPLING_UNITS = 11

# top of each range's target band, which the serving band's code 0 reaches
TOPS_HZ = {"hi": 1.1e9, "lo": 0.55e9}

# The fitted core runs bring each core's C_f up to the serving band's at these
# codes with a kit cmim across its timing nodes. The period is not linear in
# C_d over several bands, so a fit over band 0 misses the slower bands. One
# more run at the grounded code adds about 150 fF from each timing node to
# ground, which lowers r at nearly the same C_d.
FIT_CODES = (0, 8, 15)
GROUNDED_CODE = 8
GROUNDED_SIDE_UM = 9.95

# Added cmim are sized at the area capacitance of a lone cmim in the core run
# with nothing added, since the passives corner moves it by 10%. Below the
# smallest one the run adds none.
SMALLEST_ADDED = 5e-15

OP_FILE = "model_core_op.csv"
CORE_AC_FILE = "model_core_ac.csv"
M_FILE = "model_core_m.csv"
NOISE_FILE = "model_core_noise.csv"
CMIM_FILE = "model_core_cmim.csv"
CMIM_NAMES = ("side_um", "capacitance")
CAPS_FILE = "model_caps.csv"
TABLE_FILE = "model_table.csv"
TABLE_HEADER = "range,code,c_f_ff,c_g_ff,r,tau_s_ps,freq_ghz,phase_error_deg,l1m_dbc"
PARAMETERS_FILE = "model_parameters.csv"

OP_NAMES = ("vdd_core", "i_core", "v_dip", "v_din", "v_dqp", "v_dqn", "v_ta", "v_tb")
M_NAMES = ("core_gm", "coupling_gm", "divider")
NOISE_PORTS = ("ia", "ib", "ip", "in")
DRAINS = ("ip", "in", "qp", "qn")
CORE_AC_ROWS = [(core, "differential", AC_LOW_HZ) for core in "iq"]


class ModelError(waves.MeasureError):
    pass


# Timing network of one core

@dataclass(frozen=True)
class Timing:
    c_f: float  # floating, from the differential and common admittance
    c_g: float  # to ground, from the common admittance
    tau_s: float  # series loss, from the rise of the real part

    @property
    def c_d(self):
        return self.c_f + self.c_g / 2

    @property
    def r(self):
        return self.c_f / (self.c_f + self.c_g)


def timing_from_admittance(y_low, y_high, y_common):
    """C_f, C_g and tau_s from the differential admittance at two frequencies and the common one.

    A branch R_k C_k adds w^2 R_k C_k^2 to the real part, so the rise of the real
    part between the two frequencies is w^2 C_d tau_s. Conductances (the pair's gm,
    the keepers) add the same at both and drop out.
    """
    w_low = 2 * math.pi * AC_LOW_HZ
    w_high = 2 * math.pi * AC_HIGH_HZ
    c_d = y_low.imag / w_low
    c_g = y_common.imag / w_low
    if c_d <= 0 or c_g <= 0 or c_g / 2 >= c_d:
        raise ModelError(f"timing admittance is not capacitive: C_d {c_d * 1e15:.2f} fF, C_g {c_g * 1e15:.2f} fF")
    tau_s = (y_high.real - y_low.real) / ((w_high**2 - w_low**2) * c_d)
    return Timing(c_f=c_d - c_g / 2, c_g=c_g, tau_s=tau_s)


# Period

@dataclass(frozen=True)
class Core:
    r_load: float  # qcore's operating point
    i_tail: float  # qcore's operating point and the sinks' unit counts
    v_h: float  # core runs, at their mean r
    t_d: float  # intercept of the core runs
    r: float  # mean r of the core runs
    v_h_slope: float = 0.0  # dV_H / dr of the core runs, I_T R_L in the formula

    @property
    def v_ov(self):
        """V_ov from V_H = (1 + r) I_T R_L - V_ov at the calibration's mean r."""
        return (1 + self.r) * self.i_tail * self.r_load - self.v_h

    def v_h_at(self, r):
        return self.v_h + self.v_h_slope * (r - self.r)

    def period(self, timing):
        return 4 * timing.c_d * self.v_h_at(timing.r) / self.i_tail + 2 * self.t_d - 4 * timing.r * timing.tau_s

    def frequency(self, timing):
        return 1 / self.period(timing)


def fit_core(timings, periods, r_load, i_tail):
    """V_H, its slope against r and t_d from the period with added timing capacitance.

    T + 4 r tau_s = 4 C_d (V_H + S (r - r0)) / I_T + 2 t_d, linear in V_H, S and
    t_d, with r0 the runs' mean r. Floating capacitance raises C_d and r
    together, so a run with grounded capacitance is needed to tell them apart.
    Returns the core and the largest residual in s.
    """
    if len(timings) != len(periods) or len(periods) < 4:
        raise ModelError(f"the fit needs four or more core runs, not {len(periods)}")
    c_d = np.array([timing.c_d for timing in timings])
    r = np.array([timing.r for timing in timings])
    if np.ptp(c_d) <= 0.05 * c_d.mean():
        raise ModelError("the core runs' C_d are too close together for a slope")
    mean_r = float(r.mean())
    design = np.column_stack([4 * c_d / i_tail, 4 * c_d * (r - mean_r) / i_tail, 2 * np.ones_like(c_d)])
    scale = np.abs(design).max(axis=0)
    if np.linalg.cond(design / scale) > 1e3:
        raise ModelError("the core runs do not move r apart from C_d, so V_H's slope against r is not found")
    loss = np.array([4 * timing.r * timing.tau_s for timing in timings])
    solution, *_ = scipy.linalg.lstsq(design / scale, np.asarray(periods) + loss)
    v_h, v_h_slope, t_d = solution / scale
    core = Core(r_load=r_load, i_tail=i_tail, v_h=float(v_h), t_d=float(t_d), r=mean_r, v_h_slope=float(v_h_slope))
    residual = max(abs(core.period(timing) - period) for timing, period in zip(timings, periods))
    return core, residual


def load_and_tail(supply, drains, core_current):
    """R_L and I_T at the balanced point.

    Each load carries I_T + I_C / 2, a quarter of qcore's supply current.
    """
    per_load = core_current / 4
    if per_load <= 0:
        raise ModelError(f"qcore draws no current ({core_current * 1e3:.4f} mA)")
    drop = supply - np.mean(drains)
    if drop <= 0:
        raise ModelError(f"drains at {np.mean(drains):.4f} V sit above qcore's supply {supply:.4f} V")
    i_tail = per_load / (1 + COUPLING_UNITS / (2 * TAIL_UNITS))
    return drop / per_load, i_tail


# Quadrature error

def coupling(core_gm, coupling_gm, divider):
    """m_ratio and m_eff: the coupling device's gm over the core device's, before and after the gate's divider."""
    if core_gm <= 0 or divider <= 0:
        raise ModelError(f"core gm {core_gm:.4g} S and gate divider {divider:.4g} must be positive")
    m_eff = coupling_gm / core_gm
    return m_eff / divider, m_eff


def quadrature_error_deg(f_i, f_q, m_eff):
    """(df/f) / (2 m_eff), positive when I runs fast and so leads by more than 90 degrees."""
    if m_eff <= 0:
        raise ModelError(f"m_eff must be positive, not {m_eff}")
    mismatch = (f_i - f_q) / ((f_i + f_q) / 2)
    return math.degrees(mismatch / (2 * m_eff))


def sensitivities(core, timing):
    """d ln f / d ln x for R_L, C_d and I_T, with V_ov held, per unit of mismatch."""
    period = core.period(timing)
    charge = 4 * timing.c_d * core.v_h_at(timing.r) / core.i_tail
    resistive = 4 * timing.c_d * (1 + core.r) * core.r_load
    return {"r_load": -resistive / period,
            "c_d": -charge / period,
            "i_tail": -(charge - resistive) / period}


# Phase noise

def phase_noise_dbc(freq, core, timing, timing_noise, drain_noise, c_drain, offset=OFFSET_HZ, cores=2):
    """L at offset from the ISF of the ramps and the threshold noise at each switching.

    timing_noise and drain_noise are the one-sided short-circuit noise densities
    (A^2/Hz) at a core's two timing and two drain ports. A timing port's noise
    moves the edge by q / I_T while its own node ramps, half of each cycle. The
    drain noise, filtered by R_L and C_drain, moves the threshold at each of the
    two switchings a cycle, against a slope of I_T / C_d. Two locked cores
    average their phase, so the pair is 3 dB below one core. White noise only.
    """
    ramp = freq**2 * sum(timing_noise) / (4 * core.i_tail**2 * offset**2)
    threshold = sum(density * core.r_load / (4 * c_drain) for density in drain_noise)
    jitter = 2 * threshold * (timing.c_d / core.i_tail) ** 2
    switching = freq**3 * jitter / offset**2
    return 10 * math.log10((ramp + switching) / cores)


def worst_error_pct(model_freqs, transistor_freqs):
    """Largest magnitude of the model's error against the transistors, in %, keeping its sign."""
    errors = [100 * (model / transistor - 1) for model, transistor in zip(model_freqs, transistor_freqs)]
    if not errors or len(model_freqs) != len(transistor_freqs):
        raise ModelError("no model and transistor frequencies to compare")
    return max(errors, key=abs)


# Parameter files written by the decks

def read_table(folder, name, header, count):
    return pn.read_rows(folder, name, header, count)


def value(name, line, text, label):
    return pn.number(name, line, text, label)


def read_named(folder, name, names):
    rows = read_table(folder, name, "name,value", len(names))
    found = {}
    for line, (key, text) in rows:
        if key not in names or key in found:
            raise ModelError(f"{name} line {line}: unexpected or repeated name {key[:30]!r}")
        found[key] = value(name, line, text, key)
    return found


def read_noise(folder):
    rows = read_table(folder, NOISE_FILE, "port,density", len(NOISE_PORTS))
    found = {}
    for line, (port, text) in rows:
        if port not in NOISE_PORTS or port in found:
            raise ModelError(f"{NOISE_FILE} line {line}: unexpected or repeated port {port[:30]!r}")
        density = value(NOISE_FILE, line, text, "density")
        if density <= 0:
            raise ModelError(f"{NOISE_FILE} line {line}: density must be positive, not {text}")
        found[port] = density**2
    return found


def admittances(rows, name, keys):
    """Complex admittances by key from rows whose last two fields are the real and imaginary parts."""
    found = {}
    for line, fields in rows:
        key = keys(line, fields[:-2])
        if key in found:
            raise ModelError(f"{name} line {line}: repeated row {','.join(fields[:-2])}")
        found[key] = complex(value(name, line, fields[-2], "real"), value(name, line, fields[-1], "imag"))
    return found


def frequency_label(name, line, text):
    freq = value(name, line, text, "freq")
    for known in (AC_LOW_HZ, AC_HIGH_HZ):
        if abs(freq / known - 1) < 1e-6:
            return known
    raise ModelError(f"{name} line {line}: frequency {text} is neither {AC_LOW_HZ:g} nor {AC_HIGH_HZ:g}")


def core_timing(found, name, prefix):
    keys = [(*prefix, "differential", AC_LOW_HZ), (*prefix, "differential", AC_HIGH_HZ), (*prefix, "common", AC_LOW_HZ)]
    missing = [key for key in keys if key not in found]
    if missing:
        raise ModelError(f"{name}: no row for {','.join(map(str, missing[0]))}")
    return timing_from_admittance(*(found[key] for key in keys))


def read_core_ac(folder):
    """Each core's timing network and each core's drain capacitance, the mean of its two drains."""
    def keys(line, fields):
        port, mode, freq = fields
        if (mode, port) not in [(mode, core) for mode in ("differential", "common") for core in "iq"] + \
                [("drain", drain) for drain in DRAINS]:
            raise ModelError(f"{CORE_AC_FILE} line {line}: unknown port or mode {port[:10]!r} {mode[:20]!r}")
        return port, mode, frequency_label(CORE_AC_FILE, line, freq)

    rows = read_table(folder, CORE_AC_FILE, "core,mode,freq,real,imag", 6 + len(DRAINS))
    found = admittances(rows, CORE_AC_FILE, keys)
    timings = {core: core_timing(found, CORE_AC_FILE, (core,)) for core in "iq"}
    drains = {}
    for drain in DRAINS:
        admittance = found.get((drain, "drain", AC_LOW_HZ))
        if admittance is None:
            raise ModelError(f"{CORE_AC_FILE}: no row for drain {drain}")
        drains[drain] = admittance.imag / (2 * math.pi * AC_LOW_HZ)
        if drains[drain] <= 0:
            raise ModelError(f"{CORE_AC_FILE}: drain {drain} capacitance {drains[drain] * 1e15:.2f} fF is not positive")
    return timings, {core: (drains[f"{core}p"] + drains[f"{core}n"]) / 2 for core in "iq"}


def read_caps(folder):
    """Timing networks by (code, core) from one range's circuit run, in its serving band."""
    def keys(line, fields):
        code, core, mode, freq = fields
        if core not in ("i", "q") or mode not in ("differential", "common"):
            raise ModelError(f"{CAPS_FILE} line {line}: unknown core or mode in {','.join(fields)[:40]!r}")
        if not code.isdigit() or int(code) >= CODES:
            raise ModelError(f"{CAPS_FILE} line {line}: code {code[:10]!r} is outside 0 to {CODES - 1}")
        return int(code), core, mode, frequency_label(CAPS_FILE, line, freq)

    rows = read_table(folder, CAPS_FILE, "code,core,mode,freq,real,imag", CODES * 2 * 3)
    found = admittances(rows, CAPS_FILE, keys)
    return {(code, core): core_timing(found, CAPS_FILE, (code, core)) for code in range(CODES) for core in "iq"}


# The model at one corner

@dataclass
class Parameters:
    cores: dict
    residuals: dict
    caps: dict
    m_ratio: float
    m_eff: float
    core_gm: float
    coupling_gm: float
    timing_noise: tuple
    drain_noise: tuple
    c_drains: dict
    bands: dict

    @property
    def c_drain(self):
        return sum(self.c_drains.values()) / len(self.c_drains)

    def timing(self, range_name, code):
        """Both cores' mean network, for the frequency of the locked pair."""
        return mean_timing({core: self.caps[range_name, code, core] for core in "iq"})

    def frequency(self, range_name, code):
        return self.cores[range_name].frequency(self.timing(range_name, code))

    def core_of(self, range_name, core):
        """The range's core with this core's own delay, which follows its drain load."""
        share = self.c_drains[core] / self.c_drain
        return replace(self.cores[range_name], t_d=self.cores[range_name].t_d * share)

    def phase_error_deg(self, range_name, code):
        f_i = self.core_of(range_name, "i").frequency(self.caps[range_name, code, "i"])
        f_q = self.core_of(range_name, "q").frequency(self.caps[range_name, code, "q"])
        return quadrature_error_deg(f_i, f_q, self.m_eff)

    def l1m_dbc(self, range_name, code):
        return phase_noise_dbc(self.frequency(range_name, code), self.cores[range_name], self.timing(range_name, code),
                               self.timing_noise, self.drain_noise, self.c_drain)


def mean_timing(networks):
    i, q = networks["i"], networks["q"]
    return Timing(c_f=(i.c_f + q.c_f) / 2, c_g=(i.c_g + q.c_g) / 2, tau_s=(i.tau_s + q.tau_s) / 2)


def parameters(core_runs, circuit_folders, bands):
    """The model's parameters from the core runs and each range's circuit run.

    core_runs maps each range to its (folder, period) runs, the first with no
    added capacitance and the others fitted, circuit_folders each range to its
    circuit run, and bands each range to the serving band that run found. The
    operating point, coupling and noise come from the high range's first run.
    """
    first = core_runs[RANGES[0]][0][0]
    op = read_named(first, OP_FILE, OP_NAMES)
    drains = [op[name] for name in ("v_dip", "v_din", "v_dqp", "v_dqn")]
    r_load, i_tail = load_and_tail(op["vdd_core"], drains, op["i_core"])

    cores = {}
    residuals = {}
    for range_name, runs in core_runs.items():
        timings = [mean_timing(read_core_ac(folder)[0]) for folder, _ in runs[1:]]
        cores[range_name], residuals[range_name] = fit_core(timings, [period for _, period in runs[1:]],
                                                            r_load, i_tail)

    m_values = read_named(first, M_FILE, M_NAMES)
    m_ratio, m_eff = coupling(m_values["core_gm"], m_values["coupling_gm"], m_values["divider"])
    noise = read_noise(first)
    _, c_drains = read_core_ac(first)

    caps = {}
    for range_name in RANGES:
        caps.update({(range_name, *key): timing for key, timing in read_caps(circuit_folders[range_name]).items()})
    return Parameters(cores=cores, residuals=residuals, caps=caps, m_ratio=m_ratio,
                      m_eff=m_eff, core_gm=m_values["core_gm"], coupling_gm=m_values["coupling_gm"],
                      timing_noise=(noise["ia"], noise["ib"]),
                      drain_noise=(noise["ip"], noise["in"]), c_drains=c_drains, bands=dict(bands))


def added_lines(range_name, floating_um=None, grounded_um=None):
    """Netlist lines of a core run: its range, and the kit cmim added on each core's timing nodes, side in um."""
    lines = [f".param lo_level={RANGES.index(range_name)}"]
    if floating_um is not None:
        lines += [f"xadd_i ta tb cap_cmim w={floating_um:.3f}u l={floating_um:.3f}u",
                  f"xadd_q qa qb cap_cmim w={floating_um:.3f}u l={floating_um:.3f}u"]
    if grounded_um is not None:
        lines += [f"xground_{node} {node} 0 cap_cmim w={grounded_um:.3f}u l={grounded_um:.3f}u"
                  for node in ("ta", "tb", "qa", "qb")]
    return lines


def cmim_area_capacitance(folder):
    """Capacitance per um2 of the core run's lone kit cmim."""
    probe = read_named(folder, CMIM_FILE, CMIM_NAMES)
    if probe["side_um"] <= 0 or probe["capacitance"] <= 0:
        raise ModelError(f"{CMIM_FILE}: a cmim of {probe['side_um']:g} um a side reads "
                         f"{probe['capacitance'] * 1e15:.4g} fF")
    return probe["capacitance"] / probe["side_um"] ** 2


def added_side_um(capacitance, area_capacitance):
    """Side of the square cmim that adds this capacitance, or None below the smallest."""
    if capacitance < SMALLEST_ADDED:
        return None
    return math.sqrt(capacitance / area_capacitance)


def fit_runs_lines(range_name, base_folder, circuit_folder):
    """The added lines of each fitted core run of a range: the floating ones, then the grounded one.

    base_folder holds the core run with nothing added, and circuit_folder the
    range's circuit run in its serving band.
    """
    base = mean_timing(read_core_ac(base_folder)[0])
    area_capacitance = cmim_area_capacitance(base_folder)
    caps = read_caps(circuit_folder)

    def floating_um(code):
        serving = mean_timing({core: caps[code, core] for core in "iq"})
        return added_side_um(serving.c_f - base.c_f, area_capacitance)

    lines = [added_lines(range_name, floating_um(code)) for code in FIT_CODES]
    return lines + [added_lines(range_name, floating_um(GROUNDED_CODE), GROUNDED_SIDE_UM)]


def range_lines(range_name):
    """Netlist lines of a range's circuit run and of its core run with nothing added."""
    return added_lines(range_name)


def write_table(folder, params):
    """Every code's model figures, for the records."""
    lines = [TABLE_HEADER]
    for range_name in RANGES:
        for code in range(CODES):
            timing = params.timing(range_name, code)
            lines.append(f"{range_name},{code},{timing.c_f * 1e15:.4f},{timing.c_g * 1e15:.4f},{timing.r:.5f},"
                         f"{timing.tau_s * 1e12:.4f},{params.frequency(range_name, code) / 1e9:.6f},"
                         f"{params.phase_error_deg(range_name, code):.4f},{params.l1m_dbc(range_name, code):.3f}")
    with open(os.path.join(folder, TABLE_FILE), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_parameters(folder, params):
    """The scalar parameters, for the records."""
    values = {"r_load_ohm": params.cores["hi"].r_load, "i_tail_ua": params.cores["hi"].i_tail * 1e6}
    values.update({f"band_{range_name}": band for range_name, band in params.bands.items()})
    for range_name, core in params.cores.items():
        values[f"v_h_{range_name}_mv"] = core.v_h * 1e3
        values[f"v_h_slope_{range_name}_mv"] = core.v_h_slope * 1e3
        values[f"v_ov_{range_name}_mv"] = core.v_ov * 1e3
        values[f"t_d_{range_name}_ps"] = core.t_d * 1e12
        values[f"fit_residual_{range_name}_ps"] = params.residuals[range_name] * 1e12
    values.update({"m_ratio": params.m_ratio, "m_eff": params.m_eff, "core_gm_ms": params.core_gm * 1e3,
                   "coupling_gm_ms": params.coupling_gm * 1e3, "c_drain_ff": params.c_drain * 1e15,
                   "timing_noise_a2hz": sum(params.timing_noise) / 2, "drain_noise_a2hz": sum(params.drain_noise) / 2})
    lines = ["name,value"] + [f"{name},{value:.6g}" for name, value in values.items()]
    with open(os.path.join(folder, PARAMETERS_FILE), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# make model: one range of a model run's table

def print_range(out, range_name):
    tables = sorted(glob.glob(os.path.join(out, "**", TABLE_FILE), recursive=True))
    if len(tables) != 1:
        raise ModelError(f"{out}: {len(tables)} model tables, expected the one of a single run")
    folder = os.path.dirname(tables[0])
    rows = read_table(folder, TABLE_FILE, TABLE_HEADER, len(RANGES) * CODES)
    key = f"band_{range_name}"
    bands = [value(PARAMETERS_FILE, line, text, name)
             for line, (name, text) in read_table(folder, PARAMETERS_FILE, "name,value", None) if name == key]
    if len(bands) != 1:
        raise ModelError(f"{PARAMETERS_FILE}: {len(bands)} rows of {key}, expected one")
    print(f"model, range {range_name}, serving band {bands[0]:.0f}, from {folder}")
    print("code  freq (GHz)  quadrature error (deg)  L(1 MHz) (dBc/Hz)")
    for line, fields in rows:
        if fields[0] == range_name:
            freq, error, noise = (value(TABLE_FILE, line, text, label)
                                  for text, label in zip(fields[6:], ("freq", "error", "noise")))
            print(f"{int(fields[1]):4d}  {freq:10.4f}  {error:22.3f}  {noise:17.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spurquad.model")
    parser.add_argument("out", help="the --out folder of one signoff sim run of the model bench")
    parser.add_argument("--range", choices=RANGES, default="hi")
    args = parser.parse_args(argv)
    try:
        print_range(args.out, args.range)
    except waves.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
