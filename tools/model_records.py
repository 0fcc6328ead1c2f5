#!/usr/bin/env python3
"""Records made with the model bench: the tuning map, frequency against supply and the coupling sweep."""

import argparse
import datetime
import io
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

TOOLS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TOOLS)
sys.path[:0] = [ROOT, TOOLS]

import numpy as np  # noqa: E402

import records  # noqa: E402
from records import RecordError, cmim_ff, escape, first_error, read_status, write  # noqa: E402
from spurquad import model  # noqa: E402

CONFIG = records.CONFIG
BUILD = "build/records/model"
SIMULTANEOUS = records.SIMULTANEOUS

# Files the model bench reads, for telling whether runs at two commits saw the same design
DESIGN_PATHS = ("ip", "spurquad", "signoff", "layout", "benches")
RECORD_ONLY = ("benches/records.toml", "benches/coupling_point.sp")

MAP_CORNERS = ("tt", "ss_cold", "ff_hot")
MAP_TEMPS = (-40, -10, 27, 55, 85)
SUPPLIES = (1.08, 1.14, 1.20, 1.26, 1.32)
BANDS = {"hi": (0.9, 1.1), "lo": (0.45, 0.55)}
RANGE_WORDS = {"hi": "high range", "lo": "low range"}

COUPLING_WIDTHS = ("2.5u", "5u", "10u")
COUPLING_CODE = 8
MISMATCH = 0.01
NOISE_GAMMA = 1.0
SWEEP_POINTS = 200

# kit cmim of the coupling deck, taken at the typical corner's capacitance
MISMATCH_SIDE_UM = 1.8
BASELINE_SIDE = "0.01u"

TABLE_HEADER = model.TABLE_HEADER
PARAMETER_NAMES = ("r_load_ohm", "i_tail_ua", "v_h_hi_mv", "v_h_slope_hi_mv", "v_ov_hi_mv", "t_d_hi_ps",
                   "fit_residual_hi_ps", "v_h_lo_mv", "v_h_slope_lo_mv", "v_ov_lo_mv", "t_d_lo_ps",
                   "fit_residual_lo_ps", "m_ratio", "m_eff",
                   "core_gm_ms", "coupling_gm_ms", "c_drain_ff", "timing_noise_a2hz", "drain_noise_a2hz")
CHECK_FIGURES = ("model_freq_ghz", "transistor_freq_ghz", "model_phase_error_deg",
                 "transistor_phase_error_deg", "model_l1m_dbc")
BAND_FIGURES = {f"band_{band}": band for band in model.RANGES}

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
CHECK_HEADER = re.compile(r"^range (hi|lo) code (\d+): ")
NUMBER = re.compile(r"^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$")


# Parsing

def number(text, where):
    if not NUMBER.match(text.strip()):
        raise RecordError(f"{where}: {text[:30]!r} is not a number")
    result = float(text)
    if not math.isfinite(result):
        raise RecordError(f"{where}: {text} is not finite")
    return result


def parse_table(text, source="model_table.csv"):
    """The model's figures by (range, code), every code of both ranges."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != TABLE_HEADER:
        raise RecordError(f"{source}: header is {(lines or [''])[0][:60]!r}, expected {TABLE_HEADER!r}")
    columns = TABLE_HEADER.split(",")
    table = {}
    for line_number, line in enumerate(lines[1:], 2):
        where = f"{source} line {line_number}"
        fields = line.split(",")
        if len(fields) != len(columns):
            raise RecordError(f"{where}: {len(fields)} fields, expected {len(columns)}")
        band, code = fields[0], fields[1]
        if band not in model.RANGES or not code.isdigit() or int(code) >= model.CODES:
            raise RecordError(f"{where}: unknown range or code {band[:10]!r} {code[:10]!r}")
        key = (band, int(code))
        if key in table:
            raise RecordError(f"{where}: range {band} code {code} repeats")
        table[key] = {name: number(text, f"{where}, {name}") for name, text in zip(columns[2:], fields[2:])}
    missing = [f"{band} {code}" for band in model.RANGES for code in range(model.CODES)
               if (band, code) not in table]
    if missing:
        raise RecordError(f"{source}: no row for range and code {', '.join(missing[:4])}"
                          f"{' and more' if len(missing) > 4 else ''}")
    return table


def parse_parameters(text, source="model_parameters.csv"):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != "name,value":
        raise RecordError(f"{source}: header is {(lines or [''])[0][:60]!r}, expected 'name,value'")
    found = {}
    for line_number, line in enumerate(lines[1:], 2):
        where = f"{source} line {line_number}"
        fields = line.split(",")
        if len(fields) != 2:
            raise RecordError(f"{where}: garbled row {line[:60]!r}")
        name, text_value = fields
        if name in found:
            raise RecordError(f"{where}: {name} repeats")
        found[name] = number(text_value, f"{where}, {name}")
    missing = [name for name in PARAMETER_NAMES if name not in found]
    if missing:
        raise RecordError(f"{source}: no value for {', '.join(missing)}")
    return found


@dataclass
class Printed:
    checks: dict = field(default_factory=dict)
    freq_error_pct: float = None
    bands: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)


def parse_command_log(text, source="command.log"):
    """The transistors' figures beside the model's at the check codes, and the lines the bench failed with."""
    printed = Printed()
    key = None
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        where = f"{source} line {line_number}"
        if line.startswith("model: "):
            printed.errors.append(line[len("model: "):])
            continue
        if line == records.TRACEBACK:
            printed.errors.append("post script crashed")
            continue

        header = CHECK_HEADER.match(line)
        if header:
            key = (header.group(1), int(header.group(2)))
            if key in printed.checks:
                raise RecordError(f"{where}: range {key[0]} code {key[1]} repeats")
            printed.checks[key] = {}
            continue

        figure = FIGURE_LINE.match(line)
        if not figure:
            if "=" in line:
                raise RecordError(f"{where}: garbled figure line {line[:80]!r}")
            continue
        name, text_value = figure.groups()
        value = number(text_value, f"{where}, {name}")
        if name == "freq_error_pct":
            printed.freq_error_pct = value
            continue
        if name in BAND_FIGURES:
            if BAND_FIGURES[name] in printed.bands:
                raise RecordError(f"{where}: {name} repeats")
            printed.bands[BAND_FIGURES[name]] = value
            continue
        if name not in CHECK_FIGURES:
            raise RecordError(f"{where}: unknown figure {name!r}")
        if key is None:
            raise RecordError(f"{where}: {name} comes before any range and code")
        if name in printed.checks[key]:
            raise RecordError(f"{where}: {name} repeats for range {key[0]} code {key[1]}")
        printed.checks[key][name] = value
    return printed


def parse_coupling(text, source="ngspice log"):
    """m_ratio and m_eff as the coupling deck echoes them."""
    found = {}
    for line in text.splitlines():
        figure = FIGURE_LINE.match(line.strip())
        if figure and figure.group(1) in ("m_ratio", "m_eff"):
            name = figure.group(1)
            if name in found:
                raise RecordError(f"{source}: {name} printed twice")
            found[name] = number(figure.group(2), f"{source}, {name}")
    missing = [name for name in ("m_ratio", "m_eff") if name not in found]
    if missing:
        raise RecordError(f"{source}: no {' or '.join(missing)} printed")
    return found


# Runs

def design_commit():
    """The last commit that changed the design or its benches, and whether the tree differs from it."""
    try:
        head = subprocess.run(["git", "log", "-1", "--format=%h", "--", *DESIGN_PATHS], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN_PATHS], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the commit ({error})") from None
    return f"{head} with uncommitted changes" if changes.strip() else head


@dataclass(frozen=True)
class Run:
    name: str
    bench: str
    corner: str
    at: tuple = ()
    schematic: bool = False

    @property
    def out(self):
        return os.path.join(ROOT, BUILD, self.name)

    @property
    def log(self):
        return self.out + ".log"

    @property
    def status(self):
        return self.out + ".json"

    def options(self):
        options = ["--corner", self.corner]
        for name, value in self.at:
            options += ["--at", f"{name}={value}"]
        return options + (["--schematic"] if self.schematic else [])

    def describe(self, corner_table):
        corner = dict(corner_table[self.corner])
        corner.update({name: value for name, value in self.at if name in ("vdd", "temp")})
        passives = corner.get("res", "typical")
        return f"{corner['process']}, {passives} passives, {float(corner['vdd']):.2f} V, {float(corner['temp']):g} C"

    def source(self):
        if self.bench != "model":
            return "transistors, schematic"
        if self.schematic:
            return "model, and transistors, from the schematics"
        return "model, and transistors with the extracted core"


def simulate(run):
    for path in (run.log, run.status):
        if os.path.exists(path):
            os.remove(path)
    os.makedirs(os.path.dirname(run.out), exist_ok=True)
    command = ["signoff", "sim", CONFIG, run.bench, *run.options(), "-j", "1", "--out", run.out]
    commit = design_commit()
    started = datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
    print(f"model records: {run.name} started", flush=True)
    with open(run.log, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    with open(run.status, "w") as status:
        json.dump({"command": command, "returncode": result.returncode, "commit": commit,
                   "started": started}, status)
    print(f"model records: {run.name} ended with exit code {result.returncode}", flush=True)


def same_design(first, second):
    """Two commits whose design files and bench decks match, the record-only benches aside."""
    excluded = [f":!{path}" for path in RECORD_ONLY]
    try:
        return subprocess.run(["git", "diff", "--quiet", first, second, "--", *DESIGN_PATHS, *excluded],
                              cwd=ROOT).returncode == 0
    except OSError as error:
        raise RecordError(f"cannot compare commits {first} and {second} ({error})") from None


def fresh(run):
    """A finished run made from the design as it stands, which need not run again.

    A model run does not read the record-only benches, so a change to those alone leaves it current.
    """
    status = read_status(run)
    if status is None:
        return False
    current = design_commit()
    if status["commit"] == current:
        return True
    if run.bench != "model" or "uncommitted" in status["commit"] or "uncommitted" in current:
        return False
    return same_design(status["commit"], current)


def run_all(runs, again):
    """Runs what is missing or stale, in the order given, at most SIMULTANEOUS at once."""
    waiting = [run for run in dict.fromkeys(runs) if again or not fresh(run)]
    for run in dict.fromkeys(runs):
        if run not in waiting:
            print(f"model records: {run.name} is current, not run again", flush=True)
    with ThreadPoolExecutor(max_workers=SIMULTANEOUS) as pool:
        for future in [pool.submit(simulate, run) for run in waiting]:
            future.result()


def run_folder(run):
    spec = os.path.join(run.out, "spec", run.bench)
    folders = sorted(os.path.join(spec, name) for name in os.listdir(spec)
                     if os.path.isdir(os.path.join(spec, name))) if os.path.isdir(spec) else []
    if len(folders) > 1:
        raise RecordError(f"{spec}: {len(folders)} run folders, expected one")
    return folders[0] if folders else None


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError:
        return None


# Results

@dataclass
class ModelResult:
    run: Run
    status: dict = None
    table: dict = None
    parameters: dict = None
    printed: Printed = None
    error: str = None
    label: str = ""
    vdd: float = None

    def failed(self):
        return self.table is None

    def check(self, band, code):
        """The printed figures at a check code, or None when the bench printed none there."""
        if self.printed is None:
            return None
        return self.printed.checks.get((band, code))


def collect_model(run):
    result = ModelResult(run, status=read_status(run))
    if result.status is None:
        result.error = "not run to its end (no exit status)"
        return result
    folder = run_folder(run)
    signoff_log = read_text(run.log) or ""
    if folder is None:
        result.error = first_error(signoff_log, run.bench) or "signoff left no run folder"
        return result

    text = read_text(os.path.join(folder, "command.log"))
    if text is not None:
        result.printed = parse_command_log(text, os.path.join(folder, "command.log"))
    reason = ((result.printed.errors if result.printed else []) + [first_error(signoff_log, run.bench)
                                                                   or f"exit code {result.status['returncode']}"])[0]
    table_text = read_text(os.path.join(folder, model.TABLE_FILE))
    parameters_text = read_text(os.path.join(folder, model.PARAMETERS_FILE))
    if table_text is None or parameters_text is None:
        result.error = f"no model table ({reason})"
        return result
    result.table = parse_table(table_text, os.path.join(folder, model.TABLE_FILE))
    result.parameters = parse_parameters(parameters_text, os.path.join(folder, model.PARAMETERS_FILE))
    if result.status["returncode"] != 0:
        result.error = reason
    return result


@dataclass
class PointResult:
    run: Run
    status: dict = None
    freq_ghz: float = None
    phase_error_deg: float = None
    coupling: dict = None
    error: str = None

    def failed(self):
        return self.phase_error_deg is None or self.coupling is None


def ngspice_log(folder):
    logs = sorted(name for name in os.listdir(folder) if name.endswith(".log") and name != "post.log")
    text = "".join(read_text(os.path.join(folder, name)) or "" for name in logs)
    if not text:
        raise RecordError(f"{folder}: no ngspice log")
    return text


def collect_point(run):
    result = PointResult(run, status=read_status(run))
    if result.status is None:
        result.error = "not run to its end (no exit status)"
        return result
    folder = run_folder(run)
    signoff_log = read_text(run.log) or ""
    if folder is None or not os.path.exists(os.path.join(folder, "post.log")):
        result.error = first_error(signoff_log, run.bench) or "signoff left no post.log"
        return result

    post = records.read_post(folder, "tran")
    section = str(COUPLING_CODE)
    for name in ("freq_ghz", "phase_error_deg"):
        text = post.value(section, name)
        if text is not None:
            setattr(result, name, float(text))
    try:
        result.coupling = parse_coupling(ngspice_log(folder), folder)
    except RecordError as error:
        result.error = str(error)
    if result.phase_error_deg is None:
        result.error = (post.errors[:1] or [first_error(signoff_log, run.bench) or "no phase error printed"])[0]
    return result


# Model from its parameter file

def core_of(parameters, band):
    """The range's Core, with r recovered from V_ov = (1 + r) I_T R_L - V_H."""
    r_load = parameters["r_load_ohm"]
    i_tail = parameters["i_tail_ua"] * 1e-6
    v_h = parameters[f"v_h_{band}_mv"] * 1e-3
    r = (parameters[f"v_ov_{band}_mv"] * 1e-3 + v_h) / (i_tail * r_load) - 1
    return model.Core(r_load=r_load, i_tail=i_tail, v_h=v_h, t_d=parameters[f"t_d_{band}_ps"] * 1e-12, r=r,
                      v_h_slope=parameters[f"v_h_slope_{band}_mv"] * 1e-3)


def timing_of(row):
    return model.Timing(c_f=row["c_f_ff"] * 1e-15, c_g=row["c_g_ff"] * 1e-15, tau_s=row["tau_s_ps"] * 1e-12)


def rebuilt(result, band, code):
    """Core and timing of one code, held to the bench's own frequency so that a misread file shows."""
    core = core_of(result.parameters, band)
    timing = timing_of(result.table[band, code])
    freq = core.frequency(timing)
    printed = result.table[band, code]["freq_ghz"] * 1e9
    if abs(freq / printed - 1) > 1e-3:
        raise RecordError(f"{result.run.name}: range {band} code {code} rebuilds to {freq / 1e9:.5f} GHz "
                          f"against the table's {printed / 1e9:.5f} GHz")
    return core, timing, freq


# Documents

def heading(title, target, results):
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    started = sorted((result.status.get("started", ""), result.status["commit"]) for result in results if result.status)
    commits = list(dict.fromkeys(commit for _, commit in started))
    if not commits:
        raise RecordError("no run finished, so there is no commit to name")
    named = commits[0] if len(commits) == 1 else f"{', '.join(commits[:-1])} and {commits[-1]}"
    text = (f"Generated by `make {target}` (tools/model_records.py) on {date} from runs at "
            f"commit{'s' if len(commits) > 1 else ''} {named}.")
    if len(commits) > 1:
        plain = [commit.split()[0] for commit in commits]
        if all(same_design(plain[0], other) for other in plain[1:]):
            text += (" The design files and bench decks are the same at these commits, apart from the "
                     "record-only benches.")
        else:
            text += " These commits differ in the design, so the runs are not of one design."
    return [f"# {title}", "", text, ""]


def runs_table(results, corner_table):
    lines = ["| run | process, passives, supply, temperature | signoff options | figures | commit | result |",
             "|---|---|---|---|---|---|"]
    for result in results:
        run = result.run
        outcome = f"failed: {escape(result.error)}" if result.failed() else (
            f"finished, with {escape(result.error)}" if result.error else "finished")
        commit = result.status["commit"] if result.status else "not run"
        lines.append(f"| {run.name} | {run.describe(corner_table)} | `{' '.join(run.options())}` | "
                     f"{run.source()} | {commit} | {outcome} |")
    return lines + [""]


def failures(results):
    failed = [result for result in results if result.failed()]
    if not failed:
        return ["Every run finished and printed its figures.", ""]
    lines = ["These runs gave no figure. Their columns read failed, and the plot leaves them out.", "",
             "| run | first error |", "|---|---|"]
    lines += [f"| {result.run.name} | {escape(result.error)} |" for result in failed]
    return lines + [""]


def check_rows(results, label):
    """Model against transistors at the check codes, and the largest model error."""
    lines = [f"| range | {label} | code | model GHz | transistors GHz | model error % |", "|---|---|---|---|---|---|"]
    errors = []
    for band in model.RANGES:
        for result in results:
            for code in model.CHECK_CODES:
                lead = f"| {band} | {result.label} | {code} |"
                if result.failed():
                    lines.append(f"{lead} failed | failed | failed |")
                    continue
                found = result.check(band, code) or {}
                freq = result.table[band, code]["freq_ghz"]
                transistor = found.get("transistor_freq_ghz")
                if transistor is None:
                    lines.append(f"{lead} {freq:.4f} | failed | failed |")
                    continue
                error = 100 * (freq / transistor - 1)
                errors.append((abs(error), error, band, result.label, code))
                lines.append(f"{lead} {freq:.4f} | {transistor:.4f} | {error:+.2f} |")
    return lines + [""], max(errors) if errors else None


def code_table(results, band):
    labels = [result.label for result in results]
    lines = ["| code | " + " | ".join(labels) + " |", "|---|" + "---|" * len(labels)]
    for code in range(model.CODES):
        cells = ["failed" if result.failed() else f"{result.table[band, code]['freq_ghz']:.4f}"
                 for result in results]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return lines + [""]


def coverage_table(results, label):
    lines = [f"| range | {label} | band GHz | code 0 GHz | code 15 GHz | band held |", "|---|---|---|---|---|---|"]
    for band, (low, high) in BANDS.items():
        for result in results:
            lead = f"| {band} | {result.label} | {low:g} to {high:g} |"
            if result.failed():
                lines.append(f"{lead} failed | failed | failed |")
                continue
            top = result.table[band, 0]["freq_ghz"]
            bottom = result.table[band, model.CODES - 1]["freq_ghz"]
            short = [end for end, missed in (("top", top < high), ("bottom", bottom > low)) if missed]
            held = f"no, {' and '.join(short)} short" if short else "yes"
            lines.append(f"{lead} {top:.4f} | {bottom:.4f} | {held} |")
    return lines + [""]


def parameters_table(results, label):
    names = (("R_L ohm", "r_load_ohm", 1), ("I_T uA", "i_tail_ua", 1), ("V_H hi mV", "v_h_hi_mv", 1),
             ("t_d hi ps", "t_d_hi_ps", 1), ("V_H lo mV", "v_h_lo_mv", 1), ("t_d lo ps", "t_d_lo_ps", 1),
             ("m_eff", "m_eff", 3))
    lines = [f"| {label} | " + " | ".join(name for name, _, _ in names) + " |", "|---|" + "---|" * len(names)]
    for result in results:
        if result.failed():
            cells = ["failed"] * len(names)
        else:
            cells = [f"{result.parameters[key]:.{decimals}f}" for _, key, decimals in names]
        lines.append(f"| {result.label} | " + " | ".join(cells) + " |")
    return lines + [""]


def save_plot(figure, path):
    """Writes the figure as a 64-color palette PNG, which keeps a plot of many lines small enough to commit."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=80, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    full = os.path.join(ROOT, path)
    image.save(full, optimize=True)
    size = os.path.getsize(full)
    print(f"model records: wrote {path} ({size // 1024} kB)")
    if size > 60 * 1024:
        raise RecordError(f"{path} is {size // 1024} kB, more than the 60 kB a committed plot may take")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# Tuning map

def map_runs(temps):
    return [Run(f"map_{corner}_t{temp:g}", "model", corner, (("temp", f"{temp:g}"),))
            for corner in MAP_CORNERS for temp in temps]


def map_document(results, corner_table, temps):
    for result in results:
        result.label = f"{result.run.corner} {float(dict(result.run.at)['temp']):g} C"
    checks, worst = check_rows(results, "corner and temperature")
    finished = [result for result in results if not result.failed()]

    lines = heading("Tuning map of the model", "model-map", results)
    lines += [
        "Each core's period in the model is T = 4 C_d V_H / I_T + 2 t_d - 4 r tau_s. The model bench fits V_H "
        "and t_d from runs of the extracted core with added capacitance, and reads C_d, r and tau_s of every "
        "code from the admittance of the whole circuit's timing nodes. The tables below give the model's "
        "frequency at every code of both ranges, for each process corner at "
        f"{', '.join(f'{temp:g}' for temp in temps[:-1])} and {temps[-1]:g} C.",
        "",
        "A corner keeps its own process, passives and supply (1.20 V at tt, 1.08 V at ss_cold, 1.32 V at "
        "ff_hot), and only the temperature moves. At codes 0, 8 and 15 the same bench runs the whole circuit "
        "on transistors, with qcore from its extracted layout and the other blocks from their schematics. "
        "Those frequencies stand beside the model's in the last table, with the model's error against them.",
        "",
        "The plot draws every code's model frequency against temperature, one panel a range and corner, with "
        "the transistors' frequencies at codes 0, 8 and 15 as crosses and the 0.9 to 1.1 GHz and 0.45 to "
        "0.55 GHz bands shaded.",
        "",
        "![Model frequency of every code against temperature, transistors at codes 0, 8 and 15]"
        "(model_tuning_map.png)",
        "",
    ]
    if worst:
        _, error, band, label, code = worst
        lines += [f"Over the finished runs the model's largest frequency error against the transistors is "
                  f"{error:+.2f} %, on the {RANGE_WORDS[band]} at code {code}, {label}.", ""]
    for band, (low, high) in BANDS.items():
        held = [result.label for result in finished
                if result.table[band, 0]["freq_ghz"] >= high and result.table[band, model.CODES - 1]["freq_ghz"] <= low]
        lines.append(f"In the model the {RANGE_WORDS[band]} spans {low:g} to {high:g} GHz at {len(held)} of the "
                     f"{len(results)} conditions{' (' + ', '.join(held) + ')' if held else ''}.")
    lines += ["", "## Runs", ""] + runs_table(results, corner_table) + failures(results)
    lines += ["## Bands", "",
              "A range holds its band when code 0 runs at or above the band's top and code 15 at or below its "
              "bottom. These are model figures.", ""] + coverage_table(results, "corner and temperature")
    for band in model.RANGES:
        lines += [f"## Model frequency, {RANGE_WORDS[band]}", "",
                  "Model figures in GHz, by corner and temperature.", ""] + code_table(results, band)
    lines += ["## Model parameters", "", "As the model bench fits them, qcore from its extracted layout.", ""]
    lines += parameters_table(results, "corner and temperature")
    lines += ["## Transistors beside the model", "",
              "Transistor figures come from the whole circuit with the extracted core, in the model bench's "
              "own runs. The error is the model's frequency over the transistors' less one.", ""] + checks
    plot_map(finished, temps)
    return "\n".join(lines).rstrip("\n")


def plot_map(results, temps):
    plt = pyplot()
    figure, axes = plt.subplots(2, len(MAP_CORNERS), figsize=(10, 6.4), sharex=True, sharey="row")
    colors = plt.get_cmap("viridis")(np.linspace(0, 0.9, model.CODES))
    for row, band in enumerate(model.RANGES):
        for column, corner in enumerate(MAP_CORNERS):
            axis = axes[row][column]
            low, high = BANDS[band]
            axis.axhspan(low, high, color="0.88", zorder=0)
            found = sorted((float(dict(result.run.at)["temp"]), result) for result in results
                           if result.run.corner == corner)
            points = [temp for temp, _ in found]
            for code in range(model.CODES):
                axis.plot(points, [result.table[band, code]["freq_ghz"] for _, result in found],
                          color=colors[code], linewidth=1, marker=".", markersize=3)
            for code in model.CHECK_CODES:
                measured = [(temp, (result.check(band, code) or {}).get("transistor_freq_ghz"))
                            for temp, result in found]
                measured = [(temp, value) for temp, value in measured if value is not None]
                axis.plot([temp for temp, _ in measured], [value for _, value in measured], "x", color="crimson",
                          markersize=6, label="transistors, codes 0, 8, 15" if code == 0 else None)
            axis.set_title(f"{corner}, {RANGE_WORDS[band]}", fontsize=9)
            axis.set_xticks(list(temps))
            axis.tick_params(labelsize=8)
            axis.grid(alpha=0.3)
            if row == 1:
                axis.set_xlabel("temperature (C)", fontsize=8)
            if column == 0:
                axis.set_ylabel("frequency (GHz)", fontsize=8)
    axes[0][0].plot([], [], color=colors[0], label="model, code 0")
    axes[0][0].plot([], [], color=colors[-1], label="model, code 15")
    figure.legend(*axes[0][0].get_legend_handles_labels(), loc="lower center", ncol=3, fontsize=8)
    figure.suptitle("Model tuning map (lines) and transistors with the extracted core (crosses), bands shaded",
                    fontsize=9)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save_plot(figure, "doc/model_tuning_map.png")
    plt.close(figure)


# Supply

def supply_runs():
    runs = []
    for vdd in SUPPLIES:
        if math.isclose(vdd, 1.20):
            runs.append(Run("map_tt_t27", "model", "tt", (("temp", "27"),)))
        else:
            runs.append(Run(f"supply_tt_v{vdd:.2f}", "model", "tt", (("vdd", f"{vdd:.2f}"),)))
    return runs


def supply_document(results, corner_table):
    for result, vdd in zip(results, SUPPLIES):
        result.label = f"{vdd:.2f} V"
        result.vdd = vdd
    checks, worst = check_rows(results, "supply")
    finished = [result for result in results if not result.failed()]

    lines = heading("Frequency against supply, model", "model-supply", results)
    lines += [
        "The model's parameters come from block runs at one supply, so the model bench fits them again at each "
        "supply, and the parameter table shows which of them move. The runs hold the typical "
        f"process and passives at 27 C and set the supply to {', '.join(f'{vdd:.2f}' for vdd in SUPPLIES[:-1])} "
        f"and {SUPPLIES[-1]:.2f} V. The 1.20 V point is the tt run of the tuning map.",
        "",
        "The tables give the model's frequency at every code. At codes 0, 8 and 15 the same bench runs the whole "
        "circuit on transistors (qcore from its extracted layout, the other blocks from their schematics), and "
        "those frequencies stand beside the model's. The plot draws both ranges against supply, model as lines "
        "and transistors as crosses.",
        "",
        "![Model frequency of every code against supply, transistors at codes 0, 8 and 15](model_supply.png)",
        "",
    ]
    if len(finished) >= 2:
        first, last = finished[0], finished[-1]
        for band in model.RANGES:
            change = [100 * (last.table[band, code]["freq_ghz"] / first.table[band, code]["freq_ghz"] - 1)
                      / (last.vdd - first.vdd) * 0.1 for code in range(model.CODES)]
            lines.append(f"On the {RANGE_WORDS[band]} the model's frequency moves by {min(change):+.2f} to "
                         f"{max(change):+.2f} % for each 0.1 V between {first.vdd:.2f} and {last.vdd:.2f} V, "
                         f"over the 16 codes.")
        lines.append("")
    if worst:
        _, error, band, label, code = worst
        lines += [f"The model's largest frequency error against the transistors is {error:+.2f} %, on the "
                  f"{RANGE_WORDS[band]} at code {code} and {label}.", ""]
    lines += ["## Runs", ""] + runs_table(results, corner_table) + failures(results)
    lines += ["## Model parameters", "", "As the model bench fits them, qcore from its extracted layout.", ""]
    lines += parameters_table(results, "supply")
    lines += ["## Bands", "", "Model figures, as in the tuning map.", ""] + coverage_table(results, "supply")
    for band in model.RANGES:
        lines += [f"## Model frequency, {RANGE_WORDS[band]}", "", "Model figures in GHz, by supply.", ""]
        lines += code_table(results, band)
    lines += ["## Transistors beside the model", "",
              "Transistor figures from the whole circuit with the extracted core.", ""] + checks
    plot_supply(finished)
    return "\n".join(lines).rstrip("\n")


def plot_supply(results):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.3))
    colors = plt.get_cmap("viridis")(np.linspace(0, 0.9, model.CODES))
    supplies = [result.vdd for result in results]
    for axis, band in zip(axes, model.RANGES):
        low, high = BANDS[band]
        axis.axhspan(low, high, color="0.88", zorder=0)
        for code in range(model.CODES):
            axis.plot(supplies, [result.table[band, code]["freq_ghz"] for result in results], color=colors[code],
                      linewidth=1, marker=".", markersize=3)
        for code in model.CHECK_CODES:
            measured = [(result.vdd, (result.check(band, code) or {}).get("transistor_freq_ghz"))
                        for result in results]
            measured = [(vdd, value) for vdd, value in measured if value is not None]
            axis.plot([vdd for vdd, _ in measured], [value for _, value in measured], "x", color="crimson",
                      markersize=6, label="transistors, codes 0, 8, 15" if code == 0 else None)
        axis.set_title(f"tt, 27 C, {RANGE_WORDS[band]}", fontsize=9)
        axis.set_xlabel("supply (V)", fontsize=8)
        axis.set_ylabel("frequency (GHz)", fontsize=8)
        axis.set_xticks(list(SUPPLIES))
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    axes[0].plot([], [], color=colors[0], label="model, code 0")
    axes[0].plot([], [], color=colors[-1], label="model, code 15")
    figure.legend(*axes[0].get_legend_handles_labels(), loc="lower center", ncol=3, fontsize=8)
    figure.suptitle("Frequency against supply: model (lines), transistors with the extracted core (crosses)",
                    fontsize=9)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save_plot(figure, "doc/model_supply.png")
    plt.close(figure)


# Coupling sweep

def coupling_runs():
    model_run = Run("map_tt_t27", "model", "tt", (("temp", "27"),))
    points = [Run(f"coupling_w{width}", "coupling_point", "tt", (("coupling_w", width),), schematic=True)
              for width in COUPLING_WIDTHS]
    schematic_model = Run("model_tt_schematic", "model", "tt", (("temp", "27"),), schematic=True)
    baselines = [Run(f"baseline_w{width}", "coupling_point", "tt",
                     (("coupling_w", width), ("mismatch_side", BASELINE_SIDE)), schematic=True)
                 for width in COUPLING_WIDTHS]
    return model_run, schematic_model, points, baselines


@dataclass
class Sweep:
    m_nominal: float
    m_limit: float
    slope: float
    c_d: float
    freq: float
    temp_k: float
    m: np.ndarray
    error_deg: np.ndarray
    l1m_dbc: np.ndarray
    l1m_nominal: float
    core: model.Core
    timing: model.Timing
    parameters: dict

    def error_at(self, m_eff):
        return sweep_error(self.freq, self.slope, m_eff)

    def noise_at(self, m_eff):
        return sweep_noise(self.parameters, self.core, self.timing, self.freq, self.temp_k, m_eff)


def drain_noise(parameters, m, temp_k):
    """The coupling devices' share of each drain's noise, scaled with m as their gm is."""
    nominal = parameters["drain_noise_a2hz"]
    gm = parameters["coupling_gm_ms"] * 1e-3
    return nominal + 4 * model.BOLTZMANN * temp_k * NOISE_GAMMA * (gm / 2) * (m / parameters["m_eff"] - 1)


def sweep_error(freq, slope, m_eff):
    return model.quadrature_error_deg(freq, freq * (1 + slope * MISMATCH), m_eff)


def sweep_noise(parameters, core, timing, freq, temp_k, m_eff):
    density = drain_noise(parameters, m_eff, temp_k)
    if density <= 0:
        raise RecordError(f"drain noise at m_eff {m_eff:.3f} comes out negative ({density:.3g} A2/Hz)")
    return model.phase_noise_dbc(freq, core, timing, (parameters["timing_noise_a2hz"],) * 2, (density, density),
                                 parameters["c_drain_ff"] * 1e-15)


def coupling_sweep(result):
    parameters = result.parameters
    core, timing, freq = rebuilt(result, "hi", COUPLING_CODE)
    temp_k = float(dict(result.run.at)["temp"]) + 273.15
    m_nominal = parameters["m_eff"]

    # threshold shift I_C R_L / 2 against V_H / 2, with I_C = 6/7 I_T at the nominal m
    coupling_current = model.COUPLING_UNITS / model.TAIL_UNITS * core.i_tail
    m_limit = m_nominal * core.v_h / (coupling_current * core.r_load)
    if m_limit <= 0.1:
        raise RecordError(f"the Schmitt limit sits at m_eff {m_limit:.3f}, below the sweep's start at 0.1")

    slope = model.sensitivities(core, timing)["c_d"]
    m = np.linspace(0.1, m_limit, SWEEP_POINTS)
    error = np.array([sweep_error(freq, slope, value) for value in m])
    l1m = np.array([sweep_noise(parameters, core, timing, freq, temp_k, value) for value in m])
    l1m_nominal = sweep_noise(parameters, core, timing, freq, temp_k, m_nominal)
    if abs(l1m_nominal - result.table["hi", COUPLING_CODE]["l1m_dbc"]) > 0.05:
        raise RecordError(f"phase noise at the nominal m rebuilds to {l1m_nominal:.2f} dBc/Hz against the "
                          f"table's {result.table['hi', COUPLING_CODE]['l1m_dbc']:.2f}")
    return Sweep(m_nominal=m_nominal, m_limit=m_limit, slope=slope, c_d=timing.c_d, freq=freq, temp_k=temp_k,
                 m=m, error_deg=error, l1m_dbc=l1m, l1m_nominal=l1m_nominal, core=core, timing=timing,
                 parameters=parameters)


@dataclass
class PointModel:
    """The schematic model's figures at code 8, for the transistor points' own cmim and m_eff."""
    freq: float
    slope: float
    c_d: float
    fraction: float

    def error_at(self, m_eff):
        return model.quadrature_error_deg(self.freq, self.freq * (1 + self.slope * self.fraction), m_eff)


def point_model(result):
    if result.failed():
        return None
    core, timing, freq = rebuilt(result, "hi", COUPLING_CODE)
    return PointModel(freq=freq, slope=model.sensitivities(core, timing)["c_d"], c_d=timing.c_d,
                      fraction=cmim_ff(MISMATCH_SIDE_UM) * 1e-15 / timing.c_d)


def coupling_document(model_result, schematic_result, points, baselines, corner_table):
    if model_result.failed():
        raise RecordError(f"the model run {model_result.run.name} failed ({model_result.error}), "
                          "so there is no sweep to record")
    parameters = model_result.parameters
    sweep = coupling_sweep(model_result)
    schematic = point_model(schematic_result)
    results = [model_result, schematic_result] + points + baselines
    shift_mv = model.COUPLING_UNITS / model.TAIL_UNITS * parameters["i_tail_ua"] * parameters["r_load_ohm"] / 1e3

    lines = heading("Coupling sweep of the model", "model-coupling", results)
    lines += [
        "The coupling pairs lock the two cores in quadrature. A mismatch df/f between the cores' free-running "
        "frequencies leaves a quadrature error of (df/f) / (2 m_eff) radians in the model, so a stronger "
        "coupling holds quadrature better. The coupling current also shifts each core's threshold by "
        "I_C R_L / 2, and the cores lose their Schmitt action once that shift reaches V_H / 2. The sweep "
        "below runs m_eff from 0.1 up to that limit on the high range at code 8, at tt and 27 C, from the "
        f"model run {model_result.run.name} (qcore from its extracted layout).",
        "",
    ]
    if sweep.m_nominal > sweep.m_limit:
        lines += [f"With the assumptions below, the nominal m_eff of {sweep.m_nominal:.3f} lies beyond the "
                  f"limit at {sweep.m_limit:.3f}. At the nominal point I_C R_L is "
                  f"{sweep.m_nominal / sweep.m_limit * 100 - 100:.0f} % above V_H, yet the bench's own transistor runs "
                  "lock in quadrature there, so the criterion I_C R_L < V_H is more cautious than the circuit. "
                  "The table and plot carry the model on past the limit to the nominal point and the transistor "
                  "points, marked as beyond it.", ""]
    lines += [
        "## Assumptions",
        "",
        f"The core mismatch is 1 % of C_d on core Q, turned into df/f with the model's sensitivity of frequency "
        f"to C_d, {sweep.slope:.3f}, so core Q runs {-100 * sweep.slope * MISMATCH:.3f} % slower than core I. "
        f"The frequency is held at "
        f"the model's {sweep.freq / 1e9:.4f} GHz over the sweep.",
        "",
        "m_eff scales with the coupling device's gm, and we take I_C proportional to m_eff at a fixed gm/I. "
        f"I_C is 6/7 of I_T at the nominal m_eff of {sweep.m_nominal:.3f} (six coupling units against seven "
        f"tail units), so the limit I_C R_L = V_H falls at m_eff {sweep.m_limit:.3f}.",
        "",
        "The coupling devices' share of each drain's noise scales with m as their gm does. Each drain's "
        "noise is the nominal density plus 4 k T gamma (gm_c / 2) (m / m_nominal - 1), with gamma = 1 and "
        "T the run's temperature. The timing ports' noise and the drain capacitance stay at their nominal "
        "values.",
        "",
        "| parameter | value |",
        "|---|---|",
        f"| R_L | {parameters['r_load_ohm']:.1f} ohm |",
        f"| I_T | {parameters['i_tail_ua']:.1f} uA |",
        f"| V_H, high range | {parameters['v_h_hi_mv']:.1f} mV |",
        f"| I_C R_L at the nominal m_eff | {shift_mv:.1f} mV |",
        f"| C_d, high range code 8 | {sweep.c_d * 1e15:.1f} fF |",
        f"| m_ratio, m_eff at the nominal coupling | {parameters['m_ratio']:.3f}, {parameters['m_eff']:.3f} |",
        f"| gm_c, coupling device | {parameters['coupling_gm_ms']:.3f} mS |",
        f"| drain noise, each drain | {parameters['drain_noise_a2hz']:.3g} A2/Hz |",
        f"| timing noise, each port | {parameters['timing_noise_a2hz']:.3g} A2/Hz |",
        f"| drain capacitance | {parameters['c_drain_ff']:.1f} fF |",
        "",
        "## Model sweep",
        "",
        "Model figures for 1 % of C_d on core Q. L is the phase noise at 1 MHz offset.",
        "",
        "| m_eff | quadrature error, degrees | L, dBc/Hz | note |",
        "|---|---|---|---|",
    ]
    marks = {round(value, 3): "" for value in np.arange(0.1, sweep.m_limit, 0.05)}
    marks[round(sweep.m_limit, 3)] = "Schmitt limit"
    marks.setdefault(round(sweep.m_nominal, 3), "")
    marks[round(sweep.m_nominal, 3)] += ("nominal" if not marks[round(sweep.m_nominal, 3)] else ", nominal") + (
        ", beyond the limit" if sweep.m_nominal > sweep.m_limit else "")
    for mark in sorted(marks):
        lines.append(f"| {mark:.3f} | {sweep.error_at(mark):.3f} | {sweep.noise_at(mark):.2f} | {marks[mark]} |")
    lines += ["", f"At the nominal m_eff the model's L is {sweep.l1m_nominal:.2f} dBc/Hz, as in the bench's own "
              "table. The plot draws both against m_eff, with the transistor points of the next section.", "",
              "![Quadrature error and phase noise against m_eff](coupling_sweep.png)", ""]

    lines += [
        "## Transistors",
        "",
        "The transistor points run the whole circuit from the schematics (qcore included) on the high range at "
        "code 8, at tt and 27 C, with the coupling devices' width set on the command line. A kit cmim of "
        f"{MISMATCH_SIDE_UM:g} um by {MISMATCH_SIDE_UM:g} um ({cmim_ff(MISMATCH_SIDE_UM):.2f} fF) across core Q's "
        "timing nodes makes the mismatch. A run at each width with the cmim shrunk to "
        f"{BASELINE_SIDE.rstrip('u')} um on a side ({cmim_ff(float(BASELINE_SIDE.rstrip('u'))) * 1e3:.1f} aF) "
        "gives the circuit's own phase error, and the difference is the cmim's share. The transistors' I_C "
        "stays at six units at every width, so their m_eff follows the width alone.",
        "",
    ]
    if schematic:
        lines += [f"The model column comes from the model bench run on the schematic ({schematic_result.run.name}), "
                  f"whose C_d at code 8 is {schematic.c_d * 1e15:.1f} fF, so the cmim is "
                  f"{100 * schematic.fraction:.2f} % of it and the sensitivity to C_d is {schematic.slope:.3f}. "
                  "It is evaluated at each point's printed m_eff.", ""]
    else:
        lines += [f"The model bench run on the schematic ({schematic_result.run.name}) failed, so the model "
                  "column reads failed.", ""]
    lines += ["| coupling_w | m_ratio | m_eff | GHz | phase error, cmim on Q | phase error, without | cmim's share | "
              "model | model over share |",
              "|---|---|---|---|---|---|---|---|---|"]
    ratios = []
    for point, baseline in zip(points, baselines):
        width = dict(point.run.at)["coupling_w"]
        alone = "failed" if baseline.failed() else f"{baseline.phase_error_deg:.3f}"
        if point.failed():
            lines.append(f"| {width} | failed | failed | failed | failed | {alone} | failed | failed | failed |")
            continue
        coupling = point.coupling
        share = None if baseline.failed() else point.phase_error_deg - baseline.phase_error_deg
        predicted = schematic.error_at(coupling["m_eff"]) if schematic else None
        ratio = "failed"
        if share is not None and predicted is not None:
            ratios.append(predicted / share)
            ratio = f"{ratios[-1]:.2f}"
        lines.append(f"| {width} | {coupling['m_ratio']:.3f} | {coupling['m_eff']:.3f} | {point.freq_ghz:.4f} | "
                     f"{point.phase_error_deg:.3f} | {alone} | {'failed' if share is None else f'{share:.3f}'} | "
                     f"{'failed' if predicted is None else f'{predicted:.3f}'} | {ratio} |")
        if not baseline.failed() and baseline.coupling and \
                abs(point.coupling["m_eff"] / baseline.coupling["m_eff"] - 1) > 0.02:
            raise RecordError(f"{baseline.run.name}: m_eff {baseline.coupling['m_eff']:.3f} differs from "
                              f"{point.run.name}'s {point.coupling['m_eff']:.3f}, so the runs are not alike")
    widths = [point.coupling["m_eff"] for point in points if point.coupling]
    if len(set(round(value, 4) for value in widths)) < len(widths):
        raise RecordError("two coupling widths print the same m_eff, so coupling_w did not reach the netlist")
    lines += ["", "Phase errors are in degrees, positive when Q lags I by more than 90 degrees. The m_ratio and "
              "m_eff columns are as the deck prints them from its own AC runs of the whole circuit."]
    if len(widths) > 1:
        lines[-1] += (" They differ from width to width, so the width given on the command line takes the place "
                      f"of the nominal {nominal_width()} in the qcore parameters.")
    lines.append("")
    if ratios:
        sentence = (f"Over the points that ran, the model's phase error is {min(ratios):.2f} to {max(ratios):.2f} "
                    "times the cmim's share on the transistors")
        if min(ratios) > 1:
            sentence += ", so the model overstates the error that a given mismatch leaves"
        lines += [sentence + ".", ""]
    lines += ["## Runs", ""] + runs_table(results, corner_table) + failures(results)
    plot_coupling(sweep, schematic, points, baselines)
    return "\n".join(lines).rstrip("\n")


def nominal_width():
    path = os.path.join(ROOT, "ip", "qcore_params.sp")
    found = re.findall(r"\bcoupling_w=(\S+)", read_text(path) or "")
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} settings of coupling_w, expected one")
    return found[0]


def plot_coupling(sweep, schematic, points, baselines):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.8))
    measured = [(point.coupling["m_eff"], point.phase_error_deg - baseline.phase_error_deg)
                for point, baseline in zip(points, baselines) if not point.failed() and not baseline.failed()]
    reach = max([sweep.m_nominal, sweep.m_limit] + [m for m, _ in measured]) * 1.05
    beyond = np.linspace(sweep.m_limit, reach, 40) if reach > sweep.m_limit else np.array([])

    left.plot(sweep.m, sweep.error_deg, color="navy", label="model, extracted, 1 % of C_d on Q")
    right.plot(sweep.m, sweep.l1m_dbc, color="navy", label="model, extracted")
    if beyond.size:
        left.plot(beyond, [sweep.error_at(m) for m in beyond], color="navy", linestyle=":")
        right.plot(beyond, [sweep.noise_at(m) for m in beyond], color="navy", linestyle=":",
                   label="beyond the Schmitt limit")
    if measured:
        left.plot([m for m, _ in measured], [value for _, value in measured], "x", color="crimson", markersize=7,
                  label=f"transistors, schematic, {cmim_ff(MISMATCH_SIDE_UM):.1f} fF cmim")
        if schematic:
            left.plot([m for m, _ in measured], [schematic.error_at(m) for m, _ in measured], "o", mfc="none",
                      color="seagreen", markersize=6, label="model, schematic, same cmim")
    for axis in (left, right):
        axis.axvline(sweep.m_nominal, color="0.5", linestyle="--", linewidth=1, label="nominal m_eff")
        axis.axvline(sweep.m_limit, color="darkorange", linestyle="-.", linewidth=1.2, label="Schmitt limit")
        axis.set_xlabel("m_eff", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    left.set_ylabel("quadrature error (degrees)", fontsize=8)
    right.set_ylabel("L at 1 MHz (dBc/Hz)", fontsize=8)
    left.set_title("quadrature error, high range code 8, tt 27 C", fontsize=9)
    right.set_title("phase noise, model, high range code 8, tt 27 C", fontsize=9)
    figure.tight_layout()
    save_plot(figure, "doc/coupling_sweep.png")
    plt.close(figure)


# Commands

def model_results(runs):
    return [collect_model(run) for run in runs]


def temperatures(text):
    try:
        temps = sorted({float(word) for word in text.split(",")})
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of temperatures") from None
    if len(temps) < 2:
        raise argparse.ArgumentTypeError("the map needs two or more temperatures")
    return tuple(temps)


def tuning_map(args):
    runs = map_runs(args.temps)
    if not args.no_run:
        run_all(runs, args.again)
    document = map_document(model_results(runs), records.corners(), args.temps)
    write(os.path.join(ROOT, "doc/model_tuning_map.md"), document)


def supply(args):
    runs = supply_runs()
    if not args.no_run:
        run_all(runs, args.again)
    document = supply_document(model_results(runs), records.corners())
    write(os.path.join(ROOT, "doc/model_supply.md"), document)


def coupling_record(args):
    model_run, schematic_model, points, baselines = coupling_runs()
    if not args.no_run:
        run_all([model_run, schematic_model, *points, *baselines], args.again)
    document = coupling_document(collect_model(model_run), collect_model(schematic_model),
                                 [collect_point(run) for run in points],
                                 [collect_point(run) for run in baselines], records.corners())
    write(os.path.join(ROOT, "doc/coupling_sweep.md"), document)


def main(argv=None):
    top = argparse.ArgumentParser(description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)
    for name, handler, words in (("map", tuning_map, "tuning map against temperature at each corner"),
                                 ("supply", supply, "frequency against supply at tt"),
                                 ("coupling", coupling_record, "quadrature error and phase noise against m_eff")):
        command = commands.add_parser(name, help=words)
        command.set_defaults(handler=handler)
        command.add_argument("--no-run", action="store_true", help="write the record from the runs in build/")
        command.add_argument("--again", action="store_true", help="run every simulation, current or not")
        if name == "map":
            command.add_argument("--temps", type=temperatures, default=MAP_TEMPS,
                                 help="temperatures in C, with commas between them")
    args = top.parse_args(argv)
    try:
        args.handler(args)
    except RecordError as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
