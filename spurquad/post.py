"""Post scripts of the spurquad benches, run after each ngspice run."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from spurquad import decks, model, pn, raw, waves

CODES = 16
BANDS = 4
CODES_FILE = "tran_codes.txt"
CYCLE_DECK = "benches/pn_cycle.sp"
NOISE_DECK = "benches/pn_noise.sp"
MODEL_CORE_DECK = "benches/model_core.sp"
MODEL_CIRCUIT_DECK = "benches/model_circuit.sp"
CORE_FILE = "core.raw"
CASES_FILE = "settle_cases.txt"
STOPS_FILE = "tune_stops.txt"
SETTLE_CASES = {"lo_3_4": ("low", 3, 4), "lo_7_8": ("low", 7, 8), "hi_7_8": ("high", 7, 8)}
STARTS = ("i_alone", "q_alone", "in_phase", "q_ahead")
NOT_LOCKED = "not locked in quadrature"


class Report:
    def __init__(self, kind):
        self.kind = kind
        self.failed = False

    def line(self, text):
        if "=" in text:
            raise ValueError(f"plain line would read as a figure: {text!r}")
        print(text, flush=True)

    def figure(self, name, value, decimals):
        if not math.isfinite(value):
            self.fail(f"{name} is not finite ({value}), not printed")
            return
        print(f"{name} = {round(value, decimals) + 0.0:.{decimals}f}", flush=True)

    def fail(self, text):
        print(f"{self.kind}: {text}", file=sys.stderr, flush=True)
        self.failed = True


# Environment

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise waves.MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise waves.MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise waves.MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise waves.MeasureError(f"SIGNOFF_VDD must be a positive voltage, not {text!r}")
    return vdd


def load(folder, name, vectors):
    data = raw.read(os.path.join(folder, name))
    return [data.vector(vector) for vector in vectors]


def differential(positive, negative):
    return positive - negative


def check_stop(name, time, stop_ns):
    if stop_ns is not None and time[-1] < stop_ns * 1e-9 - 1e-12:
        raise waves.MeasureError(f"{name} ends at {time[-1] * 1e9:.3f} ns, before the run's stop "
                                 f"at {stop_ns:g} ns")


def load_lo(folder, name, stop_ns):
    """Time and the differential I and Q outputs of a run that must reach stop_ns."""
    time, ip, in_, qp, qn = load(folder, name, ["time", "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"])
    check_stop(name, time, stop_ns)
    return time, differential(ip, in_), differential(qp, qn)


# tran

def run_tran(args, folder, report):
    try:
        serving = serving_band(folder)
        codes = args.codes if args.codes is not None else codes_from_file(folder)
    except waves.MeasureError as error:
        report.fail(str(error))
        return
    report.line(serving.summary())
    for code in codes:
        report.line(f"code {code}:")
        try:
            measure_run(folder, f"tran_c{code}.raw", f"code {code}", args, report)
        except (raw.RawError, waves.MeasureError) as error:
            report.fail(f"code {code}: {error}")


def codes_from_file(folder):
    lines = [line for line in waves.read_text_lines(folder, CODES_FILE, " and no --codes given") if line]
    if len(lines) != 1:
        raise waves.MeasureError(f"{CODES_FILE}: {len(lines)} lines, expected one line of codes")

    # ngspice's echo keeps the quotes around a list variable but not around a single value
    text = lines[0]
    if len(text) > 1 and text[0] == text[-1] == '"':
        text = text[1:-1]
    try:
        codes = [code_number(word) for word in text.split()]
    except (ValueError, argparse.ArgumentTypeError) as error:
        raise waves.MeasureError(f"{CODES_FILE}: garbled code list {lines[0][:60]!r} ({error})") from None
    if not codes:
        raise waves.MeasureError(f"{CODES_FILE}: no codes in {lines[0][:60]!r}")
    if len(set(codes)) != len(codes):
        raise waves.MeasureError(f"{CODES_FILE}: code list {lines[0][:60]!r} repeats a code")
    return codes


# The serving band: the deck's search writes the top of the target band, each
# short run (band, code, frequency), the band found and, where it also looks
# for the code nearest a frequency, that frequency and the code.
BAND_FILE = "serving_band.txt"


class ServingBand:
    def __init__(self, top, band, trials, nearest=None, code=None):
        self.top = top
        self.band = band
        self.trials = trials
        self.nearest = nearest
        self.code = code

    @property
    def reaches(self):
        return self.trials[self.band, 0] >= self.top

    def summary(self):
        runs = ", ".join(f"band {band} {freq / 1e9:.4f} GHz" for (band, code), freq in sorted(self.trials.items())
                         if code == 0)
        if self.reaches:
            text = f"band {self.band} serves, the slowest whose code 0 reaches {self.top / 1e9:g} GHz"
        else:
            text = f"band {self.band} serves, the fastest, since no band's code 0 reaches {self.top / 1e9:g} GHz"
        text += f" (code 0 runs: {runs})"
        if self.code is not None:
            runs = ", ".join(f"{code} {freq / 1e9:.4f} GHz" for (band, code), freq in sorted(self.trials.items())
                             if band == self.band)
            text += (f"; code {self.code} at {self.trials[self.band, self.code] / 1e9:.4f} GHz is the band's "
                     f"nearest to {self.nearest / 1e9:g} GHz (codes run: {runs})")
        return text


def serving_band(folder):
    """The band that the deck's search found, from its file, checked against the runs it lists."""
    lines = waves.read_text_lines(folder, BAND_FILE)
    while lines and not lines[-1]:
        lines.pop()
    found = {}
    trials = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        key = words[0] if words else ""
        try:
            if key in ("top_hz", "nearest_hz") and len(words) == 2:
                value = frequency(words[1])
            elif key == "band" and len(words) == 2:
                value = band_number(words[1])
            elif key == "code" and len(words) == 2:
                value = code_number(words[1])
            elif key == "trial" and len(words) == 4:
                setting = band_number(words[1]), code_number(words[2])
                if setting in trials:
                    raise ValueError(f"band {setting[0]} code {setting[1]} runs twice")
                if "band" in found and setting[1] == 0:
                    raise ValueError("a code 0 run after the band")
                trials[setting] = frequency(words[3])
                continue
            else:
                raise ValueError("unknown line")
            if key in found:
                raise ValueError(f"a second {key} line")
        except (ValueError, argparse.ArgumentTypeError) as error:
            # an equals sign in the log would read as a figure
            shown = line[:60].replace("=", "(equals)")
            raise waves.MeasureError(f"{BAND_FILE}: garbled line {number} {shown!r} ({error})") from None
        found[key] = value

    missing = [key for key in ("top_hz", "band") if key not in found]
    if missing:
        raise waves.MeasureError(f"{BAND_FILE}: no {' and no '.join(missing)} line")
    if ("nearest_hz" in found) != ("code" in found):
        raise waves.MeasureError(f"{BAND_FILE}: a nearest_hz line needs a code line and a code line a "
                                 f"nearest_hz line")
    serving = ServingBand(found["top_hz"], found["band"], trials, found.get("nearest_hz"), found.get("code"))
    check_band(serving)
    if serving.code is not None:
        check_code(serving)
    return serving


def check_band(serving):
    """The band must be the slowest whose code 0 reaches the top, as the code 0 runs show it, and the
    run after it in speed must not reach, unless it is band 3; with none reaching, band 0."""
    runs = {band: freq for (band, code), freq in serving.trials.items() if code == 0}
    order = sorted(runs)
    if any(runs[slower] >= runs[faster] for faster, slower in zip(order, order[1:])):
        raise waves.MeasureError(f"{BAND_FILE}: code 0 does not slow from band to band "
                                 f"({', '.join(f'band {band} {runs[band]:.6g} Hz' for band in order)})")
    reaching = [band for band in order if runs[band] >= serving.top]
    if reaching:
        expected = reaching[-1]
        if expected + 1 < BANDS and expected + 1 not in runs:
            raise waves.MeasureError(f"{BAND_FILE}: band {expected} reaches {serving.top:.6g} Hz, but band "
                                     f"{expected + 1} has no code 0 run, so a slower band may serve")
    else:
        expected = 0
        if 0 not in runs:
            raise waves.MeasureError(f"{BAND_FILE}: no code 0 run reaches {serving.top:.6g} Hz, and band 0 "
                                     f"has no code 0 run")
    if serving.band != expected:
        raise waves.MeasureError(f"{BAND_FILE}: the file names band {serving.band}, but its code 0 runs "
                                 f"make band {expected} the serving band")


def check_code(serving):
    """The code must be the one of the band's runs nearest the target frequency."""
    runs = {code: freq for (band, code), freq in serving.trials.items() if band == serving.band}
    if serving.code not in runs:
        raise waves.MeasureError(f"{BAND_FILE}: code {serving.code} has no run in band {serving.band}")
    nearest = min(runs, key=lambda code: abs(runs[code] - serving.nearest))
    if abs(runs[nearest] - serving.nearest) < abs(runs[serving.code] - serving.nearest):
        raise waves.MeasureError(f"{BAND_FILE}: the file names code {serving.code} at {runs[serving.code]:.6g} "
                                 f"Hz, but code {nearest} at {runs[nearest]:.6g} Hz is nearer "
                                 f"{serving.nearest:.6g} Hz")


def frequency(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{text} is not a positive frequency")
    return value


def measure_run(folder, name, label, args, report):
    time, ip, in_, qp, qn, supply = load(
        folder, name, ["time", "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)", "i(vsup)"])
    check_stop(name, time, args.stop_ns)
    stop = time[-1]
    start = stop - args.window_ns * 1e-9
    if start < time[0]:
        raise waves.MeasureError(
            f"run is {(stop - time[0]) * 1e9:.3f} ns long, shorter than the {args.window_ns:g} ns window")

    pair = waves.measure_pair(time, differential(ip, in_), differential(qp, qn), start, stop)
    if pair.freq is None:
        report.line(f"{label}: {NOT_LOCKED} ({pair.reason})")
        report.figure("quadrature", 0, 0)
        raise waves.MeasureError("I does not oscillate, so no other figure is measured")

    report.figure("freq_ghz", pair.freq / 1e9, 5)
    if pair.lag is None:
        report.fail(f"{label}: phase_error_deg and amp_ratio_db not measured ({pair.reason})")
    else:
        report.figure("phase_error_deg", pair.phase_error, 3)
        report.figure("amp_ratio_db", pair.amp_ratio_db, 4)
    report.figure("swing_mvpp", pair.swing * 1e3, 1)
    tran_power(time, supply, pair, label, report)

    if pair.reason:
        report.line(f"{label}: {NOT_LOCKED} ({pair.reason})")
    report.figure("quadrature", 0 if pair.reason else 1, 0)


def tran_power(time, supply, pair, label, report):
    try:
        vdd = supply_voltage()
    except waves.MeasureError as error:
        report.fail(f"{label}: power_mw not measured ({error})")
        return
    current = waves.time_mean(*waves.clip(time, supply, pair.start, pair.stop))
    if current >= 0:
        report.fail(f"{label}: power_mw not measured, vsup delivers no power "
                    f"(mean i(vsup) {current * 1e3:.4f} mA, negative expected)")
        return
    report.figure("power_mw", -vdd * current * 1e3, 3)


# core

def run_core(args, folder, report):
    try:
        measure_run(folder, CORE_FILE, "core", args, report)
    except (raw.RawError, waves.MeasureError) as error:
        report.fail(f"core: {error}")


# tune

def run_tune(args, folder, report):
    try:
        stops = stops_from_file(folder)
    except waves.MeasureError as error:
        report.fail(str(error))
        return
    low, high = (edge * 1e9 for edge in args.band_ghz)
    bands = {}
    failed = []
    for band in range(BANDS):
        freqs = {}
        for code in sorted(code for (run_band, code) in stops if run_band == band):
            label = f"band {band} code {code}"
            try:
                pair = tune_code(folder, band, code, stops, args)
            except (raw.RawError, waves.MeasureError) as error:
                report.fail(f"{label}: {error}")
                failed.append(label)
                continue
            if pair.reason:
                report.line(f"{label}: {NOT_LOCKED} ({pair.reason})")
                failed.append(label)
            else:
                report.line(f"{label}: {pair.freq / 1e9:.4f} GHz, locked")
                freqs[code] = pair.freq
        bands[band] = freqs
    if failed:
        report.fail(f"{', '.join(failed)} not measured or {NOT_LOCKED}, so no tuning figure is printed")
        return

    try:
        if args.edges_only:
            edges = edge_frequencies(bands)
            report.line("codes 0 and 15 of every band, so no step or gap figure")
            report.figure("f_top_ghz", max(edges) / 1e9, 5)
            report.figure("f_bottom_ghz", min(edges) / 1e9, 5)
            return
        full = full_bands(bands, low, high)
    except waves.MeasureError as error:
        report.fail(str(error))
        return
    report.line(f"bands run at every code: {', '.join(map(str, full))}")

    tuning = waves.band_figures([[freqs[code] for code in sorted(freqs)] for freqs in bands.values()], low, high)
    report.figure("f_top_ghz", tuning.top / 1e9, 5)
    report.figure("f_bottom_ghz", tuning.bottom / 1e9, 5)
    report.figure("step_max_pct", tuning.step_max, 3)
    if tuning.gap_max is None:
        report.line(f"gap_max_pct not measured: every frequency lies on one side of "
                    f"{args.band_ghz[0]:g} to {args.band_ghz[1]:g} GHz")
    else:
        report.figure("gap_max_pct", tuning.gap_max, 3)


def edge_frequencies(bands):
    """Codes 0 and 15 of every band, which each band must hold."""
    for band, freqs in bands.items():
        if 0 not in freqs or CODES - 1 not in freqs:
            raise waves.MeasureError(f"band {band}: codes 0 and {CODES - 1} are needed, "
                                     f"found {code_list(sorted(freqs)) if freqs else 'no code'}")
    return [freqs[code] for freqs in bands.values() for code in (0, CODES - 1)]


def full_bands(bands, low, high):
    """The bands that reach into low to high from their codes 0 and 15, or every band where none does.

    Each of them must hold all 16 codes, and every other band codes 0 and 15, as the deck runs them.
    """
    edge_frequencies(bands)
    reaching = [band for band, freqs in bands.items()
                if max(freqs[0], freqs[CODES - 1]) >= low and min(freqs[0], freqs[CODES - 1]) <= high]
    full = reaching or sorted(bands)
    for band in full:
        missing = [code for code in range(CODES) if code not in bands[band]]
        if missing:
            raise waves.MeasureError(f"band {band} reaches into {low / 1e9:g} to {high / 1e9:g} GHz "
                                     f"but {code_list(missing)} not run" if reaching else
                                     f"no band reaches into {low / 1e9:g} to {high / 1e9:g} GHz, "
                                     f"and band {band} has {code_list(missing)} not run")
    return full


def stops_from_file(folder):
    """Each run's planned stop time, as the deck wrote it: band, code and seconds, one run a line."""
    stops = {}
    for line in waves.read_text_lines(folder, STOPS_FILE):
        if not line:
            continue
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError("three numbers expected")
            band = band_number(words[0])
            code = code_number(words[1])
            stop = float(words[2])
        except (ValueError, argparse.ArgumentTypeError) as error:
            raise waves.MeasureError(f"{STOPS_FILE}: garbled line {line[:60]!r} ({error})") from None
        if not math.isfinite(stop) or stop <= 0:
            raise waves.MeasureError(f"{STOPS_FILE}: band {band} code {code} stops at {words[2]!r}, "
                                     f"not a positive time")
        if (band, code) in stops:
            raise waves.MeasureError(f"{STOPS_FILE}: band {band} code {code} appears twice")
        stops[band, code] = stop
    return stops


def tune_code(folder, band, code, stops, args):
    """The I/Q pair over the last args.cycles cycles of the run, all after args.settle_ns."""
    name = f"tune_b{band}_c{code}.raw"
    time, i, q = load_lo(folder, name, stops[band, code] * 1e9)
    start = waves.last_cycles_start(time, i, args.settle_ns * 1e-9, args.cycles)
    return waves.measure_pair(time, i, q, start, time[-1])


def window_pair(folder, name, args):
    """The I/Q pair over the last window of a run that must reach args.stop_ns."""
    time, i, q = load_lo(folder, name, args.stop_ns)
    return last_window(time, i, q, time[-1], args.window_ns)


def last_window(time, i, q, stop, window_ns):
    start = stop - window_ns * 1e-9
    if start < time[0]:
        raise waves.MeasureError(f"{(stop - time[0]) * 1e9:.3f} ns of run before {stop * 1e9:.3f} ns, "
                                 f"shorter than the {window_ns:g} ns window")
    return waves.measure_pair(time, i, q, start, stop)


def code_list(codes):
    return f"{'code' if len(codes) == 1 else 'codes'} {', '.join(map(str, codes))}"


# settle

def run_settle(args, folder, report):
    try:
        cases = cases_from_file(folder)
    except waves.MeasureError as error:
        report.fail(str(error))
        return
    for name in cases:
        try:
            settle_case(folder, name, args, report)
        except (raw.RawError, waves.MeasureError) as error:
            report.fail(f"settle {name}: {error}")


def cases_from_file(folder):
    lines = [line for line in waves.read_text_lines(folder, CASES_FILE) if line]
    if len(lines) != 1:
        raise waves.MeasureError(f"{CASES_FILE}: {len(lines)} lines, expected one line of cases")
    text = lines[0]
    if len(text) > 1 and text[0] == text[-1] == '"':
        text = text[1:-1]
    cases = text.split()
    unknown = [name for name in cases if name not in SETTLE_CASES]
    if unknown or not cases:
        raise waves.MeasureError(f"{CASES_FILE}: garbled case list {lines[0][:60]!r}, "
                                 f"expected names among {', '.join(SETTLE_CASES)}")
    if len(set(cases)) != len(cases):
        raise waves.MeasureError(f"{CASES_FILE}: case list {lines[0][:60]!r} repeats a case")
    return cases


def settle_case(folder, name, args, report):
    band, old, new = SETTLE_CASES[name]
    change = args.change_ns * 1e-9

    # settled value of the new code, from its own operating point
    reference_name = f"settle_{name}_ref.raw"
    time, i, q = load_lo(folder, reference_name, args.reference_stop_ns)
    target = last_window(time, i, q, time[-1], args.window_ns)
    if target.reason:
        raise waves.MeasureError(f"code {new} from its own operating point is {NOT_LOCKED} ({target.reason})")

    change_name = f"settle_{name}.raw"
    time, i, q = load_lo(folder, change_name, args.stop_ns)
    if time[-1] <= change:
        raise waves.MeasureError(f"{change_name} ends at {time[-1] * 1e9:.3f} ns, before the code change "
                                 f"at {args.change_ns:g} ns")
    before = last_window(time, i, q, change, args.window_ns)
    if before.reason:
        raise waves.MeasureError(f"code {old} is {NOT_LOCKED} before the change ({before.reason})")

    result = waves.settling(time, i, q, change, target.freq)
    length = (time[-1] - change) * 1e9
    summary = (f"settle {name}: {band} range, code {old} at {before.freq / 1e9:.4f} GHz to code {new} "
               f"at {target.freq / 1e9:.4f} GHz, ")
    if result.after is None:
        report.line(summary + f"not settled within {length:.0f} ns of the change ({result.reason})")
        report.figure(f"settled_{name}", 0, 0)
        return
    report.line(summary + f"settled {result.after * 1e9:.1f} ns after the change, "
                          f"run {length:.0f} ns after the change")
    report.figure(f"settled_{name}", 1, 0)
    report.figure(f"settle_{name}_ns", result.after * 1e9, 1)


# startup

def run_startup(args, folder, report):
    try:
        serving = serving_band(folder)
    except waves.MeasureError as error:
        report.fail(str(error))
        return
    report.line(serving.summary())
    for start in STARTS:
        report.line(f"startup {start}:")
        try:
            startup_one(folder, start, args.stop_ns, report)
        except (raw.RawError, waves.MeasureError) as error:
            report.fail(f"startup {start}: {error}")


def startup_one(folder, start, stop_ns, report):
    name = f"startup_{start}.raw"
    time, en, ip, in_, qp, qn = load(
        folder, name, ["time", "v(en)", "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"])
    check_stop(name, time, stop_ns)
    vdd = supply_voltage()
    try:
        enabled = waves.level_crossing(time, en, vdd / 2)
    except waves.MeasureError as error:
        raise waves.MeasureError(f"en {error}") from None
    i = differential(ip, in_)
    q = differential(qp, qn)

    try:
        i_settled = waves.settle_time(time, i, enabled, "I")
        q_settled = waves.settle_time(time, q, enabled, "Q")
    except waves.MeasureError as error:
        report.fail(f"startup {start}: settle_ns not measured ({error})")
    else:
        report.line(f"startup {start}: en at {enabled * 1e9:.2f} ns, I settled "
                    f"{(i_settled - enabled) * 1e9:.2f} ns later, Q {(q_settled - enabled) * 1e9:.2f} ns later")
        report.figure("settle_ns", (waves.later(i_settled, q_settled) - enabled) * 1e9, 2)

    fault = waves.lead_fault(time, i, q, enabled)
    if fault:
        report.line(f"startup {start}: I does not lead Q ({fault})")
    report.figure("i_leads_q", 0 if fault else 1, 0)


# pn

def run_pn(args, folder, report):
    try:
        decks.run(folder, "pn_cycle", decks.compose(CYCLE_DECK))
        serving = serving_band(folder)
        if serving.code is None:
            raise waves.MeasureError(f"{BAND_FILE}: no code nearest 1 GHz")
        report.line(serving.summary())
        report.figure("band", serving.band, 0)
        report.figure("code", serving.code, 0)
        cycle = pn.read_cycle(folder)
        for spot in cycle.spots:
            report.line(f"spot injection into {spot.node} at phase {spot.phase:.4f}: h {spot.h:.4g} rad/C "
                        f"against {spot.predicted:.4g} from symmetry, {100 * spot.error:.1f} % of the peak")
        pn.check_spots(cycle.spots)
        # the noise deck runs on the cycle deck's band and code
        decks.run(folder, "pn_noise", decks.compose(NOISE_DECK, pn.noise_control(cycle, serving.band, serving.code)))
        result = pn.estimate(cycle, folder)
        figures = {"l1m_dbc": result.l1m_dbc, "bias_share_dbc": result.bias_share_dbc,
                   "bias_check_dbc": result.bias_check_dbc}
    except (raw.RawError, waves.MeasureError) as error:
        report.fail(str(error))
        return

    for label, power in (("white", result.white), ("slow, bounded from above", result.slow),
                         ("bias and coupling-gate nets, signed", result.split),
                         ("of which nbias", result.bias), ("bias path from df/d(iref)", result.check)):
        report.line(f"{label}: {100 * power / result.total:.1f} % of the phase noise")
    report.line(f"{len(cycle.injections)} injections, period {cycle.period * 1e12:.2f} ps, "
                f"df/d(iref) {cycle.tuning * 1e-6 / 1e6:.3f} MHz/uA")
    report.line("l1m_dbc is an estimate from .noise at frozen phases and the simulated impulse sensitivity, "
                "not a periodic noise analysis")
    for name, value in figures.items():
        report.figure(name, value, 2)


# model

def run_model(args, folder, report):
    try:
        params, transistors = model_runs(args, folder, report)
    except (raw.RawError, waves.MeasureError) as error:
        report.fail(str(error))
        return

    for range_name, core in params.cores.items():
        report.line(f"range {range_name}: R_L {core.r_load:.2f} ohm, I_T {core.i_tail * 1e6:.1f} uA, "
                    f"V_H {core.v_h * 1e3:.1f} mV, V_ov {core.v_ov * 1e3:.1f} mV at r {core.r:.3f}, "
                    f"dV_H/dr {core.v_h_slope * 1e3:.1f} mV against I_T R_L {core.i_tail * core.r_load * 1e3:.1f} mV, "
                    f"t_d {core.t_d * 1e12:.2f} ps, "
                    f"fit residual {params.residuals[range_name] * 1e12:.2f} ps")
    report.line(f"m_ratio {params.m_ratio:.3f}, m_eff {params.m_eff:.3f}, drain capacitance "
                f"{params.c_drains['i'] * 1e15:.1f} fF on I and {params.c_drains['q'] * 1e15:.1f} fF on Q")
    for range_name, band in params.bands.items():
        report.figure(f"band_{range_name}", band, 0)
    for (range_name, code), pair in transistors.items():
        timing = params.timing(range_name, code)
        report.line(f"range {range_name} code {code}: C_f {timing.c_f * 1e15:.1f} fF, "
                    f"C_g {timing.c_g * 1e15:.1f} fF, r {timing.r:.3f}, tau_s {timing.tau_s * 1e12:.2f} ps")
        report.figure("model_freq_ghz", params.frequency(range_name, code) / 1e9, 5)
        report.figure("transistor_freq_ghz", pair.freq / 1e9, 5)
        report.figure("model_phase_error_deg", params.phase_error_deg(range_name, code), 3)
        report.figure("transistor_phase_error_deg", pair.phase_error, 3)
        report.figure("model_l1m_dbc", params.l1m_dbc(range_name, code), 2)

    model.write_table(folder, params)
    model.write_parameters(folder, params)
    report.line("model_l1m_dbc is the model's estimate from white .noise densities at the balanced point")
    error = model.worst_error_pct([params.frequency(*key) for key in transistors],
                                  [pair.freq for pair in transistors.values()])
    report.figure("freq_error_pct", abs(error), 3)


def model_runs(args, folder, report):
    """Each range's whole circuit in its serving band, then its core runs, the first with nothing added and
    the others with cmim sized from the serving band's timing networks; the parameters and the transistors'
    pairs. The two ranges run at once, since they share nothing until the parameters are fitted."""
    with ThreadPoolExecutor(max_workers=len(model.RANGES)) as pool:
        chains = list(pool.map(lambda range_name: range_runs(args, folder, range_name), model.RANGES))

    circuit_folders = {}
    bands = {}
    transistors = {}
    core_runs = {}
    for range_name, chain in zip(model.RANGES, chains):
        for line in chain.lines:
            report.line(line)
        circuit_folders[range_name] = chain.circuit_folder
        bands[range_name] = chain.band
        transistors.update({(range_name, code): pair for code, pair in chain.transistors.items()})
        core_runs[range_name] = chain.core_runs
    return model.parameters(core_runs, circuit_folders, bands), transistors


@dataclass
class RangeRuns:
    circuit_folder: str
    band: int
    transistors: dict
    core_runs: list
    lines: list


def range_runs(args, folder, range_name):
    """One range's circuit run and core runs, with the lines they report."""
    lines = []
    circuit_folder = os.path.join(folder, f"circuit_{range_name}")
    os.makedirs(circuit_folder, exist_ok=True)
    decks.run(circuit_folder, "model_circuit",
              decks.compose(MODEL_CIRCUIT_DECK, extra=model.range_lines(range_name)))
    serving = serving_band(circuit_folder)
    if abs(serving.top / model.TOPS_HZ[range_name] - 1) > 1e-6:
        raise waves.MeasureError(f"range {range_name}: the band search ran to {serving.top / 1e9:g} GHz, "
                                 f"not the range's {model.TOPS_HZ[range_name] / 1e9:g} GHz")
    if serving.code is not None:
        raise waves.MeasureError(f"range {range_name}: the band search also set code {serving.code}")
    lines.append(f"range {range_name}: {serving.summary()}")
    transistors = {}
    for code in model.CHECK_CODES:
        pair = window_pair(circuit_folder, f"model_c{code}.raw", args)
        if pair.reason:
            raise waves.MeasureError(f"range {range_name} code {code}: {NOT_LOCKED} ({pair.reason})")
        transistors[code] = pair

    def core_run(name, added):
        core_folder = os.path.join(folder, f"core_{name}")
        os.makedirs(core_folder, exist_ok=True)
        decks.run(core_folder, "model_core", decks.compose(MODEL_CORE_DECK, extra=added))
        pair = window_pair(core_folder, "model_core.raw", args)
        if pair.reason:
            raise waves.MeasureError(f"core run {name}: {NOT_LOCKED} ({pair.reason})")
        timing = model.mean_timing(model.read_core_ac(core_folder)[0])
        lines.append(f"core run {name}: {pair.freq / 1e9:.5f} GHz at C_f {timing.c_f * 1e15:.1f} fF, "
                     f"C_g {timing.c_g * 1e15:.1f} fF")
        return core_folder, 1 / pair.freq

    base = core_run(f"{range_name}0", model.range_lines(range_name))
    fitted = model.fit_runs_lines(range_name, base[0], circuit_folder)
    core_runs = [base] + [core_run(f"{range_name}{index}", added) for index, added in enumerate(fitted, 1)]
    return RangeRuns(circuit_folder, serving.band, transistors, core_runs, lines)


# Command line

def code_number(text):
    code = int(text)
    if not 0 <= code < CODES:
        raise argparse.ArgumentTypeError(f"code {code} is outside 0 to {CODES - 1}")
    return code


def band_number(text):
    band = int(text)
    if not 0 <= band < BANDS:
        raise argparse.ArgumentTypeError(f"band {band} is outside 0 to {BANDS - 1}")
    return band


def whole_cycles(text):
    count = int(text)
    if count <= waves.MIN_CYCLES:
        raise argparse.ArgumentTypeError(f"{count} cycles, more than {waves.MIN_CYCLES} needed")
    return count


def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parser():
    top = argparse.ArgumentParser(prog="python3 -m spurquad.post")
    kinds = top.add_subparsers(dest="kind", required=True)

    tran = kinds.add_parser("tran", help="tran_hi, tran_lo and mc benches")
    tran.add_argument("--codes", type=code_number, nargs="+", help=f"default: the codes in {CODES_FILE}")
    tran.add_argument("--window-ns", type=positive, default=20.0)
    tran.add_argument("--stop-ns", type=positive, help="fail when a run ends before this time")

    core = kinds.add_parser("core", help="core bench of qcore alone")
    core.add_argument("--window-ns", type=positive, default=20.0)
    core.add_argument("--stop-ns", type=positive, help="fail when the run ends before this time")

    tune = kinds.add_parser("tune", help="tune_hi and tune_lo benches")
    tune.add_argument("--band-ghz", type=positive, nargs=2, required=True, metavar=("LOW", "HIGH"),
                      help="the target band of the range")
    tune.add_argument("--cycles", type=whole_cycles, default=8, help="cycles measured at the end of each code's run")
    tune.add_argument("--settle-ns", type=positive, default=6.0, help="the measured cycles all start after this time")
    tune.add_argument("--edges-only", action="store_true", help="codes 0 and 15 of every band, top and bottom only")

    settle = kinds.add_parser("settle", help="settle bench")
    settle.add_argument("--change-ns", type=positive, default=30.0)
    settle.add_argument("--stop-ns", type=positive, default=1030.0, help="fail when a change run ends before this time")
    settle.add_argument("--reference-stop-ns", type=positive, default=35.0)
    settle.add_argument("--window-ns", type=positive, default=18.0)

    startup = kinds.add_parser("startup", help="startup bench")
    startup.add_argument("--stop-ns", type=positive, help="fail when a run ends before this time")
    kinds.add_parser("pn", help="pn bench")
    model_bench = kinds.add_parser("model", help="model bench")
    model_bench.add_argument("--stop-ns", type=positive, default=35.0, help="fail when a run ends before this time")
    model_bench.add_argument("--window-ns", type=positive, default=18.0)
    return top


RUNNERS = {"tran": run_tran, "core": run_core, "tune": run_tune, "settle": run_settle, "startup": run_startup, "pn": run_pn,
           "model": run_model}


def main(argv=None):
    command_line = parser()
    args = command_line.parse_args(argv)
    report = Report(args.kind)

    try:
        folder = run_folder()
    except waves.MeasureError as error:
        report.fail(str(error))
        return 1
    RUNNERS[args.kind](args, folder, report)
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())
