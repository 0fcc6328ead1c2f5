"""Runs the settle bench at each condition of the record and writes doc/settling.md."""

import argparse
import datetime
import glob
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/records.toml"
LIMITS = "signoff/spurquad.limits.toml"
REPORT = "doc/settling.md"
WORK = "build/settle"
PARALLEL = 2
RUN_AFTER_NS = 1000

# (corner, temperature or None for the corner's own)
CONDITIONS = [("tt", None), ("ss_cold", None), ("ff_hot", None), ("ss_cold", 85), ("ff_hot", -40)]
CASES = ["lo_3_4", "lo_7_8", "hi_7_8"]

SUMMARY = re.compile(
    r"^settle (?P<case>[a-z0-9_]+): (?P<band>low|high) range, "
    r"code (?P<old>\d+) at (?P<old_ghz>\d+\.\d+) GHz to code (?P<new>\d+) at (?P<new_ghz>\d+\.\d+) GHz, "
    r"(?:settled (?P<after>\d+\.\d) ns after the change, run (?P<run>\d+) ns after the change"
    r"|not settled within (?P<within>\d+) ns of the change \((?P<reason>.+)\))$")


class RecordError(ValueError):
    pass


@dataclass
class Result:
    case: str
    band: str = ""
    old: int = None
    new: int = None
    old_ghz: float = None
    new_ghz: float = None
    after_ns: float = None
    run_ns: int = None
    reason: str = ""
    failed: str = ""


# Reading one run

def parse_post_log(text, case):
    """The result of one case from the post script's log; a failure when the log holds none."""
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith("settle: ")]
    summaries = [line for line in lines if line.startswith(f"settle {case}: ")]
    if len(summaries) > 1:
        raise RecordError(f"{len(summaries)} result lines for {case}, expected one")
    if not summaries:
        if errors:
            return Result(case, failed=errors[0][len("settle: "):])
        raise RecordError(f"no result line and no error line for {case}")

    match = SUMMARY.match(summaries[0])
    if not match or match["case"] != case:
        raise RecordError(f"garbled result line {summaries[0][:80]!r}")
    result = Result(case, band=match["band"], old=int(match["old"]), new=int(match["new"]),
                    old_ghz=float(match["old_ghz"]), new_ghz=float(match["new_ghz"]))
    if match["after"] is not None:
        result.after_ns = float(match["after"])
        result.run_ns = int(match["run"])
        if result.after_ns > result.run_ns:
            raise RecordError(f"settled after {result.after_ns} ns in a run of {result.run_ns} ns")
    else:
        result.run_ns = int(match["within"])
        result.reason = match["reason"]
    if errors:
        result.failed = errors[0][len("settle: "):]
    return result


def read_run(folder, case):
    logs = glob.glob(os.path.join(folder, "spec", "settle", "*", "post.log"))
    if len(logs) > 1:
        return Result(case, failed=f"{len(logs)} runs in {folder}, expected one")
    if not logs:
        return Result(case, failed=deck_error(folder) or signoff_error(folder))
    try:
        with open(logs[0], encoding="utf-8") as handle:
            result = parse_post_log(handle.read(), case)
    except (OSError, RecordError, UnicodeDecodeError) as error:
        return Result(case, failed=f"{logs[0]}: {error}")

    # a deck that stopped early explains the post script's missing files
    if result.failed:
        result.failed = deck_error(folder) or result.failed
    elif result.run_ns != RUN_AFTER_NS:
        result.failed = f"run of {result.run_ns} ns after the change, expected {RUN_AFTER_NS} ns"
    return result


def deck_error(folder):
    for path in sorted(glob.glob(os.path.join(folder, "spec", "settle", "*", "run.log"))):
        with open(path, encoding="utf-8", errors="replace") as handle:
            for line in handle:
                if "error" in line.lower():
                    return line.strip()
    return ""


def signoff_error(folder):
    log = folder + ".log"
    if os.path.exists(log):
        with open(log, encoding="utf-8", errors="replace") as handle:
            lines = [line.strip() for line in handle if line.strip()]
        for line in lines:
            if "error" in line.lower() or "fail" in line.lower():
                return line
        if lines:
            return lines[-1]
    return f"no post log in {folder}"


# Running

def run_folder(corner, temp, case):
    where = corner if temp is None else f"{corner}_{temp}c"
    return os.path.join(WORK, f"{where}_{case}")


def simulate(corner, temp, case):
    folder = run_folder(corner, temp, case)

    # an earlier run's log must never stand in for a run that did not start
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "settle", "--corner", corner, "-j", "1",
               "--at", f"settle_case={CASES.index(case)}", "--out", folder]
    if temp is not None:
        command += ["--at", f"temp={temp}"]
    with open(folder + ".log", "w", encoding="utf-8") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=False)


# Report

def corner_text(corners, corner, temp):
    settings = corners[corner]
    temp = settings["temp"] if temp is None else temp
    passives = f", {settings['res']} passives" if "res" in settings else ""
    shown = corner if temp == settings["temp"] else f"{corner} at {temp} C"
    return f"{shown} ({settings['process']}, {settings['vdd']:.2f} V, {temp} C{passives})"


def case_text(result):
    band = {"lo_3_4": "low", "lo_7_8": "low", "hi_7_8": "high"}[result.case]
    old, new = result.case.split("_")[1:]
    return f"{band} range, {old} to {new}"


def settling_text(result):
    if result.failed:
        return f"run failed: {result.failed}"
    if result.after_ns is None:
        return f"not settled within {result.run_ns} ns ({result.reason})"
    return f"{result.after_ns:.1f} ns"


def frequency_text(value):
    return "" if value is None else f"{value:.4f}"


def render(rows, corners, commit, date):
    lines = [
        "# Code-change settling",
        "",
        f"Generated by `make settle` (tools/settle_record.py) on {date} from commit {commit}, "
        "on the schematic.",
        "",
        "The code pins are static in use, but a bank unit that is switched on must wait for its "
        "weak pull-down (above 200 kohm a unit) to drain its inner bus. The settle bench of "
        "benches/records.toml starts each case from the old code's operating point, kicks the I core, "
        "and changes the code pins 30 ns later through the testbench's pin drive (1 kohm, 100 ps edges). "
        f"The run goes on for {RUN_AFTER_NS} ns after the change, with 10 ps steps.",
        "",
        "The settling time runs from the start of the pin edge to the end of the first window of "
        "10 I cycles from which every later window is locked in quadrature (one frequency within 0.1%, "
        "Q lagging I by 80 to 100 degrees) and within 0.2% of the new code's frequency. That frequency "
        "is measured from the new code's own operating point, over 17 to 35 ns, as the tune benches do. "
        "The settled windows must cover at least 20 cycles before the end of the run. A case that does "
        "not settle is given with the run's length and the state of its last window.",
        "",
        "| condition | change | old code (GHz) | new code (GHz) | settling time |",
        "|---|---|---|---|---|",
    ]
    for (corner, temp), result in rows:
        lines.append(f"| {corner_text(corners, corner, temp)} | {case_text(result)} | "
                     f"{frequency_text(result.old_ghz)} | {frequency_text(result.new_ghz)} | "
                     f"{settling_text(result)} |")
    return "\n".join(lines) + "\n"


def commit_name():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--", "ip", "benches", "spurquad"):
        commit += " with uncommitted changes to ip, benches or spurquad"
    return commit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/settle_record.py")
    parser.add_argument("--report-only", action="store_true", help="write the report from the last runs")
    options = parser.parse_args(argv)
    os.chdir(ROOT)

    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    runs = [(corner, temp, case) for corner, temp in CONDITIONS for case in CASES]
    if not options.report_only:
        os.makedirs(WORK, exist_ok=True)
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            list(pool.map(lambda run: simulate(*run), runs))

    rows = [((corner, temp), read_run(run_folder(corner, temp, case), case)) for corner, temp, case in runs]
    text = render(rows, corners, commit_name(), datetime.date.today().isoformat())
    with open(REPORT, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(text, end="")
    return 1 if any(result.failed for _, result in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
