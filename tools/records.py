#!/usr/bin/env python3
"""Records made outside CI: the corner crossings and the mismatch runs beyond the CI row."""

import argparse
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/records.toml"
LIMITS = "signoff/spurquad.limits.toml"
BUILD = "build/records"

# Two simulations at a time on the shared machine, each on one core
SIMULTANEOUS = 2

TRAN_FIGURES = ("freq_ghz", "phase_error_deg", "amp_ratio_db", "swing_mvpp", "power_mw", "quadrature")
TRAN_CODES = ("0", "8", "15")
STARTUP_FIGURES = ("settle_ns", "i_leads_q")
STARTS = ("i_alone", "q_alone", "in_phase", "q_ahead")
TUNE_FIGURES = ("f_top_ghz", "f_bottom_ghz", "step_max_pct", "gap_max_pct")
MISMATCH_FIGURES = ("phase_error_deg", "amp_ratio_db")


class RecordError(Exception):
    pass


# Post logs

@dataclass(frozen=True)
class Layout:
    kind: str
    header: str
    sections: tuple
    figures: tuple


LAYOUTS = {
    "tran": Layout("tran", r"code (\d+)", TRAN_CODES, TRAN_FIGURES),
    "startup": Layout("startup", r"startup (\w+)", STARTS, STARTUP_FIGURES),
    "tune": Layout("tune", r"code (\d+)", ("",), TUNE_FIGURES),
}
BENCH_KINDS = {"tran_hi": "tran", "tran_lo": "tran", "mc": "tran", "startup": "startup",
               "tune_hi": "tune", "tune_lo": "tune", "speed": "tran"}

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
NUMBER = re.compile(r"^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$")
TRACEBACK = "Traceback (most recent call last):"

# kit cmim: area capacitance at each passive corner, and edge capacitance
CMIM_AREA_FF_UM2 = {"typical": 1.5, "bcs": 1.35, "wcs": 1.65}
CMIM_EDGE_FF_UM = 0.04


def cmim_ff(side_um, area=CMIM_AREA_FF_UM2["typical"]):
    """Capacitance of a square kit cmim of this side, with its edge counted."""
    return area * side_um**2 + CMIM_EDGE_FF_UM * 4 * side_um


def cmim_side_um(capacitance_ff, area=CMIM_AREA_FF_UM2["typical"]):
    """Side of a square kit cmim of this capacitance, the inverse of cmim_ff."""
    edge = 4 * CMIM_EDGE_FF_UM
    return (-edge + math.sqrt(edge ** 2 + 4 * area * capacitance_ff)) / (2 * area)


@dataclass
class Post:
    figures: dict
    errors: list

    def value(self, section, name):
        return self.figures.get(section, {}).get(name)

    def notes(self, kind, section, first):
        """The errors that name this section, and on the first row those that name none."""
        prefix = re.compile(rf"^{LAYOUTS[kind].header}: ")
        found = []
        for error in self.errors:
            match = prefix.match(error)
            if (match and match.group(1) == section) or (not match and first):
                found.append(error)
        return found


def parse_post(text, kind, source="post.log"):
    """Figures of one post script's log, by section; errors are the lines it failed with."""
    layout = LAYOUTS[kind]
    header = re.compile(rf"^{layout.header}:$")
    note = re.compile(rf"^{layout.header}: ")
    figures = {}
    errors = []
    section = "" if layout.sections == ("",) else None

    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        line = line.rstrip()
        where = f"{source} line {number}"
        if not line:
            continue

        # a crash ends the log: keep its last line as the error
        if line == TRACEBACK:
            tail = [rest.strip() for rest in lines[number:] if rest.strip()]
            errors.append(f"post script crashed: {tail[-1] if tail else 'no message'}")
            break

        if line.startswith(f"{kind}: "):
            errors.append(line[len(kind) + 2:])
            continue

        match = header.match(line)
        if match and layout.sections != ("",):
            section = match.group(1)
            if section not in layout.sections:
                raise RecordError(f"{where}: unexpected section {line!r}")
            if section in figures:
                raise RecordError(f"{where}: section {line!r} repeats")
            figures[section] = {}
            continue

        match = FIGURE_LINE.match(line)
        if match:
            name, text_value = match.groups()
            if name not in layout.figures:
                raise RecordError(f"{where}: unknown figure {name!r}")
            if not NUMBER.match(text_value) or not math.isfinite(float(text_value)):
                raise RecordError(f"{where}: garbled value in {line!r}")
            if section is None:
                raise RecordError(f"{where}: figure {name} comes before any section")
            found = figures.setdefault(section, {})
            if name in found:
                raise RecordError(f"{where}: figure {name} repeats")
            found[name] = text_value
            continue

        if "=" in line or not note.match(line):
            raise RecordError(f"{where}: garbled line {line[:80]!r}")

    return Post(figures, errors)


def read_post(folder, kind):
    path = os.path.join(folder, "post.log")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not text") from None
    return parse_post(text, kind, path)


# signoff's printed output

SUMMARY = re.compile(r"^[a-z][a-z0-9_]*=[^,]*(, [a-z][a-z0-9_]*=[^,]*)*$")
ERROR_WORD = re.compile(r"\berror\b", re.IGNORECASE)


def first_error(log_text, bench):
    """The first line of signoff's output that says why a run gave no figure."""
    lines = [line.strip() for line in log_text.splitlines() if line.strip()]
    for line in lines:
        if line.startswith(f"{bench} ") and ": " in line:
            rest = line.split(": ", 1)[1]
            if not SUMMARY.match(rest):
                return line
    for line in lines:
        if ERROR_WORD.search(line) or "not measured" in line:
            return line
    return None


# Configuration

def load_toml(path, seen=()):
    """A signoff configuration with its includes, as a list of tables."""
    full = os.path.join(ROOT, path)
    if full in seen:
        raise RecordError(f"{path}: includes itself")
    try:
        with open(full, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    tables = [table]
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        tables += load_toml(include, seen + (full,))
    return tables


def corners(config=CONFIG):
    found = {}
    for table in load_toml(config):
        for corner in table.get("corner", []):
            if corner["name"] in found:
                raise RecordError(f"corner {corner['name']} is defined twice")
            found[corner["name"]] = corner
    return found


def limit_rows(path=LIMITS):
    rows = load_toml(path)[0].get("spec", [])
    if not rows:
        raise RecordError(f"{path}: no [[spec]] rows")
    return rows


def at_matches(row_at, at):
    for name, wanted in row_at.items():
        if name not in at:
            return False
        values = wanted if isinstance(wanted, list) else [wanted]
        if not any(math.isclose(float(at[name]), float(value)) for value in values):
            return False
    return True


@dataclass(frozen=True)
class Limit:
    low: float
    high: float

    def misses(self, value):
        return value < self.low or value > self.high

    def words(self):
        if self.low > -math.inf and self.high < math.inf:
            return f"{self.low:g} to {self.high:g}"
        if self.low > -math.inf:
            return f"at least {self.low:g}"
        return f"at most {self.high:g}"


def limit_for(rows, figure, corner, at, samples=False):
    """The tightest bound of the rows that hold figure at this condition, or None."""
    low, high = -math.inf, math.inf
    for row in rows:
        if row["figure"] != figure or row.get("stretch") or ("samples" in row) != samples:
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        if "at" in row and not at_matches(row["at"], at):
            continue
        low = max(low, float(row.get("min", -math.inf)))
        high = min(high, float(row.get("max", math.inf)))
    if low == -math.inf and high == math.inf:
        return None
    return Limit(low, high)


# Conditions

@dataclass(frozen=True)
class Condition:
    name: str
    corner: str
    at: tuple
    benches: tuple
    samples: int = 0
    frozen: tuple = ()
    words: str = ""

    def at_dict(self):
        return dict(self.at)

    def options(self):
        options = ["--corner", self.corner]
        for name, value in self.at:
            options += ["--at", f"{name}={value}"]
        return options

    def describe(self, corner_table):
        corner = dict(corner_table[self.corner])
        corner.update({name: value for name, value in self.at if name in ("vdd", "temp")})
        passives = corner.get("res", "typical")
        text = f"{corner['process']}, {passives} passives, {float(corner['vdd']):.2f} V, {float(corner['temp']):g} C"
        if self.at_dict().get("iref_fixed") == "1":
            text += ", fixed 100 uA iref"
        return text


FULL_CIRCUIT = ("tran_hi", "tran_lo", "startup")
TUNING = ("tune_hi", "tune_lo")

CROSSINGS = (
    Condition("ss_hot", "ss_cold", (("temp", "85"),), FULL_CIRCUIT),
    Condition("ff_cold", "ff_hot", (("temp", "-40"),), FULL_CIRCUIT),
    Condition("ff_hot_low_supply", "ff_hot", (("vdd", "1.08"),), FULL_CIRCUIT),
    Condition("ss_bcs_cold", "ss_bcs_cold", (), FULL_CIRCUIT),
    Condition("ff_wcs_hot", "ff_wcs_hot", (), FULL_CIRCUIT),
    Condition("ss_cold_fixed_iref", "ss_cold", (("iref_fixed", "1"),), FULL_CIRCUIT),
    Condition("ff_hot_fixed_iref", "ff_hot", (("iref_fixed", "1"),), FULL_CIRCUIT),
    Condition("tt_cold", "tt", (("temp", "-40"),), TUNING),
    Condition("tt_hot", "tt", (("temp", "85"),), TUNING),
)

MISMATCH_CORNERS = (
    Condition("ss_cold", "ss_cold", (), ("mc",), words="high range, code 8"),
    Condition("ff_hot", "ff_hot", (), ("mc",), words="high range, code 8"),
    Condition("tt_low_range", "tt", (("lo_level", "1"), ("code", "15")), ("mc",), words="low range, code 15"),
)

# Each split case freezes the mismatch of the devices named, as a block and a
# pattern of instance names. In qcore the coupling pairs' instances carry iq or
# qi after one letter (xgiqa, xciqa1, xkqi1), and the cores' do not.
COUPLING = r"^x[a-z](iq|qi)"
CORE = r"^x(?![a-z](iq|qi))"
MISMATCH_SPLIT = (
    Condition("coupling_alone", "tt", (), ("mc",),
              frozen=(("qcore", CORE), ("cap_bank", ""), ("lo_buffer", ""), ("bias_mirror", "")),
              words="mismatch on the coupling pairs alone"),
    Condition("cores_alone", "tt", (), ("mc",), frozen=(("qcore", COUPLING),),
              words="mismatch on the cores, banks, buffers and mirror alone"),
)


# Runs

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", "ip", "benches", "signoff", "spurquad",
                                  "tools"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the commit ({error})") from None
    return f"{head} with uncommitted changes" if changes.strip() else head


@dataclass(frozen=True)
class Run:
    condition: Condition
    bench: str
    folder: str

    @property
    def out(self):
        return os.path.join(self.folder, self.condition.name, self.bench)

    @property
    def log(self):
        return self.out + ".log"

    @property
    def status(self):
        return self.out + ".json"


def simulate(run, project, config, samples, cores, schematic=True):
    for path in (run.log, run.status):
        if os.path.exists(path):
            os.remove(path)
    os.makedirs(os.path.dirname(run.out), exist_ok=True)
    command = ["signoff", "sim", config, run.bench, *run.condition.options(), *(["--schematic"] if schematic else []),
               "-j", str(cores), "--out", os.path.abspath(run.out)]
    if samples:
        command += ["--samples", str(samples)]
    print(f"records: {run.condition.name} {run.bench} started", flush=True)
    with open(run.log, "w") as log:
        result = subprocess.run(command, cwd=project, stdout=log, stderr=subprocess.STDOUT)
    with open(run.status, "w") as status:
        json.dump({"command": command, "returncode": result.returncode, "commit": commit(),
                   "samples": samples}, status)
    print(f"records: {run.condition.name} {run.bench} ended with exit code {result.returncode}", flush=True)


def read_status(run):
    try:
        with open(run.status) as handle:
            return json.load(handle)
    except OSError:
        return None
    except json.JSONDecodeError as error:
        raise RecordError(f"{run.status}: {error}") from None


def read_log(run):
    try:
        with open(run.log, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError:
        return ""


def run_folders(run):
    spec = os.path.join(run.out, "spec", run.bench)
    if not os.path.isdir(spec):
        return []
    return sorted(os.path.join(spec, name) for name in os.listdir(spec)
                  if os.path.isdir(os.path.join(spec, name)))


# Results

@dataclass
class Result:
    run: Run
    post: Post = None
    error: str = None

    def failed(self):
        return self.post is None


def collect(run):
    """One bench at one condition: its figures, or why there are none."""
    status = read_status(run)
    log = read_log(run)
    if status is None:
        return Result(run, error="not run to its end (no exit status)")
    folders = run_folders(run)
    if len(folders) > 1:
        raise RecordError(f"{run.out}: {len(folders)} run folders, expected one")
    printed = first_error(log, run.bench)
    if not folders or not os.path.exists(os.path.join(folders[0], "post.log")):
        return Result(run, error=printed or f"signoff exited with code {status['returncode']} and left no post.log")

    post = read_post(folders[0], BENCH_KINDS[run.bench])
    if not any(post.figures.values()):
        reason = (post.errors[:1] or [printed or "no figure printed"])[0]
        return Result(run, error=reason)
    error = (post.errors[:1] or [None])[0]
    if error is None and status["returncode"] != 0:
        error = printed
    return Result(run, post=post, error=error)


def collect_samples(run, samples):
    """Per-sample figures of a mismatch run, or why they cannot be used."""
    status = read_status(run)
    if status is None:
        return None, "not run to its end (no exit status)"
    log = read_log(run)
    folders = run_folders(run)
    numbers = []
    for folder in folders:
        match = re.search(r"_sample_(\d+)$", folder)
        if not match:
            raise RecordError(f"{folder}: not a sample folder")
        numbers.append(int(match.group(1)))
    if sorted(numbers) != list(range(1, samples + 1)):
        return None, first_error(log, run.bench) or f"{len(folders)} sample folders, expected {samples}"

    values = {figure: [] for figure in MISMATCH_FIGURES}
    for folder in folders:
        if not os.path.exists(os.path.join(folder, "post.log")):
            return None, first_error(log, run.bench) or f"{folder} has no post.log"
        post = read_post(folder, "tran")
        codes = list(post.figures)
        if len(codes) != 1:
            return None, f"{folder}: {len(codes)} codes measured, expected one"
        for figure in MISMATCH_FIGURES:
            text = post.value(codes[0], figure)
            if text is None:
                reason = (post.errors[:1] or ["no figure printed"])[0]
                return None, f"sample {folder.rsplit('_', 1)[1]} gave no {figure}: {reason}"
            values[figure].append(float(text))
    return {figure: np.array(found) for figure, found in values.items()}, None


def statistics(values):
    """Mean and the mean less and plus three sigma (sample sigma, as signoff's 3sigma rows)."""
    if len(values) < 2:
        raise RecordError(f"{len(values)} samples, at least two are needed for a sigma")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, mean - 3 * sigma, mean + 3 * sigma


def check_against_signoff(run, figure_rows, stats):
    """signoff's own 3sigma bounds must agree with ours, or the wrong samples were read."""
    path = os.path.join(run.out, "spec", "values.csv")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    for figure, row in figure_rows.items():
        found = sorted(float(line.rsplit(",", 3)[1]) for line in lines[1:] if line.startswith(f"{row},"))
        if len(found) != 2:
            raise RecordError(f"{path}: {len(found)} values of row {row}, expected its two 3sigma bounds")
        _, low, high = stats[figure]
        if not (math.isclose(found[0], low, abs_tol=1e-6) and math.isclose(found[1], high, abs_tol=1e-6)):
            raise RecordError(f"{path}: row {row} reads {found[0]:.6g} to {found[1]:.6g}, "
                              f"the samples give {low:.6g} to {high:.6g}")


# Documents

def cell(text, limit):
    if limit is not None and limit.misses(float(text)):
        return f"**{text} miss** ({limit.words()})"
    return text


def escape(text):
    return text.replace("|", "\\|")


def heading(title, target, commit_name, samples_words="", tool="tools/records.py", source="the schematic"):
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return [f"# {title}", "",
            f"Generated by `make {target}` ({tool}) on {date} from commit {commit_name}. "
            f"Every figure is from {source}{samples_words}.", ""]


def run_commit(runs):
    found = {status["commit"] for status in map(read_status, runs) if status}
    if len(found) > 1:
        raise RecordError(f"the runs come from different commits ({', '.join(sorted(found))}); run them again")
    return found.pop() if found else commit()


def crossings_document(runs, corner_table, rows):
    by_bench = {}
    for run in runs:
        by_bench.setdefault(run.bench, []).append(collect(run))
    conditions = list(dict.fromkeys(run.condition for run in runs))

    tables = []
    misses = []
    failures = []
    for bench, results in by_bench.items():
        layout = LAYOUTS[BENCH_KINDS[bench]]
        tables += [f"## {bench}", ""]
        section_name = {"tran": "code", "startup": "start"}.get(layout.kind)
        columns = ["condition"] + ([section_name] if section_name else []) + list(layout.figures) + ["note"]
        tables += ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
        for result in results:
            condition = result.run.condition
            if result.failed():
                blanks = ["failed"] * len(layout.figures)
                lead = [condition.name] + (["all"] if section_name else [])
                tables.append("| " + " | ".join(lead + blanks + [escape(f"failed: {result.error}")]) + " |")
                failures.append(f"| {bench} | {condition.name} | {escape(result.error)} |")
                continue
            for index, section in enumerate(layout.sections):
                values = []
                for figure in layout.figures:
                    text = result.post.value(section, figure)
                    limit = limit_for(rows, f"{bench}.{figure}", condition.corner, condition.at_dict())
                    values.append("not printed" if text is None else cell(text, limit))
                    if text is not None and limit is not None and limit.misses(float(text)):
                        where = f"{section_name} {section}" if section_name else ""
                        misses.append(f"| {bench} | {condition.name} | {where} | {figure} | {text} | "
                                      f"{limit.words()} |")
                notes = result.post.notes(layout.kind, section, index == 0)
                if index == 0 and result.error and not result.post.errors:
                    notes.append(result.error)
                note = escape("; ".join(notes))
                lead = [condition.name] + ([section] if section_name else [])
                tables.append("| " + " | ".join(lead + values + [note]) + " |")
                missing = [figure for figure in layout.figures if result.post.value(section, figure) is None]
                if missing:
                    where = f"{section_name} {section}: " if section_name else ""
                    failures.append(f"| {bench} | {condition.name} | {where}{', '.join(missing)} not printed"
                                    f"{'. ' + note if note else ''} |")
        tables.append("")

    lines = heading("Crossings of the sign-off corners", "crossings", run_commit(runs))
    lines += [
        "The CI corners pair the slow process with cold and wcs passives, and the fast one with hot and bcs "
        "passives. The runs below cover the other combinations that the ranges allow, one run of each bench "
        "at each condition. A figure outside the specification's limit is marked **miss** with its limit. "
        "The limits come from the specification rows that hold the figure at every corner, so a row set at "
        "the typical corner alone (power) judges nothing here.",
        "",
        "| condition | process, passives, supply, temperature | signoff options |",
        "|---|---|---|",
    ]
    for condition in conditions:
        options = " ".join(condition.options())
        lines.append(f"| {condition.name} | {condition.describe(corner_table)} | `{options}` |")
    lines += ["", "## Misses and failed runs", ""]
    if misses:
        lines += ["| bench | condition | at | figure | value | limit |", "|---|---|---|---|---|---|", *misses, ""]
    else:
        lines += ["No printed figure misses its limit.", ""]
    if failures:
        lines += ["These runs printed no figure or left some out:", "",
                  "| bench | condition | first error |", "|---|---|---|", *failures, ""]
    else:
        lines += ["Every run printed its figures.", ""]
    return "\n".join(lines + tables).rstrip("\n")


def mismatch_document(runs, samples, rows, title, target, intro):
    lines = heading(title, target, run_commit(runs), f", {samples} samples a case")
    lines += [intro, ""]
    stats = {}
    errors = {}
    for run in runs:
        values, error = collect_samples(run, samples)
        if values is None:
            errors[run] = error
            continue
        stats[run] = {figure: statistics(found) for figure, found in values.items()}
        check_against_signoff(run, {"phase_error_deg": "phase_error_mismatch",
                                    "amp_ratio_db": "amplitude_mismatch"}, stats[run])

    for figure in MISMATCH_FIGURES:
        lines += [f"## {figure}", "",
                  "| case | corner | options | mean | mean - 3 sigma | mean + 3 sigma | limit |",
                  "|---|---|---|---|---|---|---|"]
        for run in runs:
            condition = run.condition
            limit = limit_for(rows, f"mc.{figure}", condition.corner, condition.at_dict(), samples=True)
            if limit is None:
                raise RecordError(f"no mismatch row holds mc.{figure}")
            lead = f"| {condition.words} | {condition.corner} | `{' '.join(condition.options())}` |"
            if run in errors:
                lines.append(f"{lead} failed | failed | failed | {escape(errors[run])} |")
                continue
            mean, low, high = stats[run][figure]
            marks = [f"{value:.3f}" for value in (mean, low, high)]
            if limit.misses(low) or limit.misses(high):
                verdict = f"**miss**, {limit.words()}"
            else:
                verdict = f"met, {limit.words()}"
            lines.append(f"{lead} {' | '.join(marks)} | {verdict} |")
        lines.append("")
    return "\n".join(lines)


def write(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text + "\n")
    print(f"records: wrote {path}")


# Commands

def pick(conditions, only):
    if not only:
        return list(conditions)
    names = {condition.name: condition for condition in conditions}
    unknown = [name for name in only if name not in names]
    if unknown:
        raise RecordError(f"unknown condition {', '.join(unknown)}; known: {', '.join(names)}")
    return [names[name] for name in only]


def run_all(jobs):
    """jobs are (run, project, samples, cores); at most SIMULTANEOUS simulations at once."""
    with ThreadPoolExecutor(max_workers=SIMULTANEOUS) as pool:
        for future in [pool.submit(simulate, run, project, CONFIG, samples, cores)
                       for run, project, samples, cores in jobs]:
            future.result()


def crossings(args):
    conditions = pick(CROSSINGS, args.only)
    folder = os.path.join(ROOT, BUILD, "crossings")
    runs = [Run(condition, bench, folder) for condition in conditions for bench in condition.benches]
    if not args.no_run:
        # the long benches first, so that the two slots stay busy to the end
        order = {"startup": 0, "tune_hi": 0, "tune_lo": 0, "tran_lo": 1, "tran_hi": 2}
        run_all([(run, ROOT, 0, 1) for run in sorted(runs, key=lambda run: order[run.bench])])
    document = crossings_document(runs, corners(), limit_rows())
    default = "doc/crossings.md" if not args.only else os.path.join(BUILD, "crossings.md")
    write(os.path.join(ROOT, args.doc or default), document)


def required_samples(rows):
    counts = {row["samples"] for row in rows if row["figure"].startswith("mc.") and "samples" in row}
    if len(counts) != 1:
        raise RecordError(f"the mismatch rows ask for {sorted(counts)} samples, expected one count")
    return counts.pop()


def freeze(path, instances=""):
    """Sets mm_ok=0 on the kit device lines of a block file whose instance names match, ahead of any trailing comment."""
    device = re.compile(r"^x[^$]*(sg13_lv_nmos|sg13_lv_pmos|rsil|rppd|cap_cmim)")
    selected = re.compile(instances)
    line_parts = re.compile(r"^([^$]*[^ $])( *\$.*)?$")
    with open(path) as handle:
        lines = handle.read().splitlines()
    changed = 0
    for index, line in enumerate(lines):
        if device.match(line) and selected.match(line):
            lines[index] = line_parts.sub(lambda match: f"{match.group(1)} mm_ok=0{match.group(2) or ''}", line)
            changed += 1
    if not changed:
        raise RecordError(f"{path}: no kit device to freeze")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def project_copy(condition, folder):
    """A copy of the project whose named blocks carry no mismatch, so the product files never change."""
    copy = os.path.join(folder, condition.name, "project")
    shutil.rmtree(copy, ignore_errors=True)
    os.makedirs(copy)
    for name in ("ip", "benches", "signoff", "spurquad"):
        shutil.copytree(os.path.join(ROOT, name), os.path.join(copy, name))
    for block, instances in condition.frozen:
        freeze(os.path.join(copy, "ip", f"{block}.sp"), instances)
    return copy


MISMATCH_RECORDS = {
    "mc-corners": ("Mismatch at the corners", MISMATCH_CORNERS, "doc/mismatch_corners.md",
                   "The CI row phase_error_mismatch runs the mismatch bench at tt on the high range at code 8. "
                   "Without mismatch the netlist maps onto itself when I and Q swap roles, so the corner rows "
                   "read about zero by construction. These runs take the same bench to the slow and fast corners "
                   "and to the low range at its slowest code, with the seeds that CI uses. Mean and three sigma "
                   "are over the samples, with the sample sigma, as in signoff's 3sigma rows."),
    "mc-split": ("Split mismatch runs", MISMATCH_SPLIT, "doc/mismatch_split.md",
                 "Each case runs the mismatch bench at tt on the high range at code 8, in a copy of the project "
                 "whose other blocks get mm_ok=0 on every kit device. It tells the share of the coupling pairs "
                 "from that of the cores and banks."),
}


def mismatch(args):
    title, cases, doc, intro = MISMATCH_RECORDS[args.record]
    conditions = pick(cases, args.only)
    folder = os.path.join(ROOT, BUILD, args.record)
    rows = limit_rows()
    runs = [Run(condition, "mc", folder) for condition in conditions]
    if not args.no_run:
        # one case at a time, two samples at once
        for run in runs:
            project = project_copy(run.condition, folder) if run.condition.frozen else ROOT
            run_all([(run, project, args.samples, SIMULTANEOUS)])
    document = mismatch_document(runs, args.samples, rows, title, args.record, intro)

    # a record holds the CI row's count of seeds and every case
    complete = args.samples >= required_samples(rows) and not args.only
    write(os.path.join(ROOT, args.doc or (doc if complete else os.path.join(BUILD, os.path.basename(doc)))),
          document)


def parser():
    top = argparse.ArgumentParser(prog="tools/records.py")
    commands = top.add_subparsers(dest="record", required=True)

    crossing = commands.add_parser("crossings", help="the benches at the corner crossings")
    crossing.add_argument("--only", nargs="+", metavar="CONDITION")
    crossing.add_argument("--no-run", action="store_true", help="write the document from the last runs")
    crossing.add_argument("--doc", help="default doc/crossings.md, or build/records/ with --only")
    crossing.set_defaults(action=crossings)

    for name in MISMATCH_RECORDS:
        record = commands.add_parser(name, help="mismatch record")
        record.add_argument("--samples", type=int, default=30)
        record.add_argument("--only", nargs="+", metavar="CASE")
        record.add_argument("--no-run", action="store_true", help="write the document from the last runs")
        record.add_argument("--doc", help="default doc/, or build/records/ for fewer samples or cases")
        record.set_defaults(action=mismatch)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    if getattr(args, "samples", 2) < 2:
        print("records: --samples must be at least 2", file=sys.stderr)
        return 2
    try:
        args.action(args)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
