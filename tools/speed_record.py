#!/usr/bin/env python3
"""The period at code 0 against kit cmim added at the drains and at the timing nodes, on the extracted core."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import records

ROOT = records.ROOT
BUILD = os.path.join(ROOT, records.BUILD, "speed")
DOC = "doc/speed_sensitivity.md"

# ss with wcs passives at 85 C, where the high range is slowest
CORNER = "ss_cold"
TEMP = "85"

# added capacitance in fF: each drain, across each core, each timing node
ADDED_FF = {
    "hi": {"drain": (30, 60), "float": (100, 200), "ground": (50, 100)},
    "lo": {"drain": (30, 60), "float": (250, 500), "ground": (100, 200)},
}
PLACES = {"drain": "at each of the four drains, to vss",
          "float": "across each core's timing nodes",
          "ground": "from each of the four timing nodes to vss"}
# four simulations at a time, each on one core, about six minutes in all
SIMULTANEOUS = 4

RANGE_NAMES = {"hi": "high range", "lo": "low range"}


def conditions(area):
    found = []
    for band, places in ADDED_FF.items():
        level = (("lo_level", "1"),) if band == "lo" else ()
        found.append((band, None, 0, records.Condition(f"{band}_none", CORNER, (("temp", TEMP),) + level, ("speed",))))
        for place, values in places.items():
            for value in values:
                side = f"{records.cmim_side_um(value, area):.3f}u"
                at = (("temp", TEMP),) + level + ((f"{place}_side", side),)
                found.append((band, place, value, records.Condition(f"{band}_{place}_{value}", CORNER, at, ("speed",))))
    return found


def passive_corner():
    table = records.corners()
    return table[CORNER].get("cap", "typical")


def slope(points):
    """Least-squares slope and intercept of period (ps) against added capacitance (fF)."""
    added, period = np.array(points, dtype=float).T
    fit = np.polyfit(added, period, 1)
    return fit[0], fit[1]


def document(results, area, commit_name):
    lines = records.heading("Period against added capacitance", "speed", commit_name, tool="tools/speed_record.py",
                            source="the whole circuit with qcore extracted")
    lines += [f"Each run is tran_hi's measurement at code 0 of the range at ss with {passive_corner()} passives, "
              f"1.08 V and {TEMP} C, with kit cmim added by benches/speed.sp. The capacitance is the cmim's at that "
              f"corner ({area} fF/um2 and {records.CMIM_EDGE_FF_UM} fF/um of edge). The slope is a least-squares "
              f"line through the run without added capacitance and the two with it.", ""]
    failures = []
    for band in ADDED_FF:
        lines += [f"## {RANGE_NAMES[band]}", "",
                  "| added | where | frequency (GHz) | period (ps) | swing (mVpp) |", "|---|---|---|---|---|"]
        base = None
        points = {}
        for place, value, result in results[band]:
            if result.failed() or result.post.value("0", "freq_ghz") is None:
                failures.append(f"{band} {place or 'none'} {value} fF: {result.error}")
                lines.append(f"| {value} fF | {PLACES.get(place, 'nothing added')} | no figure | | |")
                continue
            freq = float(result.post.value("0", "freq_ghz"))
            swing = result.post.value("0", "swing_mvpp") or ""
            period = 1e3 / freq
            if place is None:
                base = period
            else:
                points.setdefault(place, []).append((value, period))
            lines.append(f"| {value} fF | {PLACES.get(place, 'nothing added')} | {freq:.4f} | {period:.1f} | {swing} |")
        lines += ["", "| where | slope (ps per fF) | period without it (ps, fitted) |", "|---|---|---|"]
        for place, found in points.items():
            if base is None:
                continue
            gradient, intercept = slope([(0, base)] + found)
            lines.append(f"| {PLACES[place]} | {gradient:.3f} | {intercept:.1f} |")
        lines.append("")
    if failures:
        lines += ["## Runs without a figure", ""] + [f"- {records.escape(text)}" for text in failures] + [""]
    return "\n".join(lines), failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/speed_record.py")
    parser.add_argument("--no-run", action="store_true", help="write the document from the last runs")
    parser.add_argument("--doc", default=DOC)
    args = parser.parse_args(argv)
    try:
        area = records.CMIM_AREA_FF_UM2[passive_corner()]
        cases = conditions(area)
        runs = [(band, place, value, records.Run(condition, "speed", BUILD)) for band, place, value, condition in cases]
        if not args.no_run:
            with ThreadPoolExecutor(max_workers=SIMULTANEOUS) as pool:
                for future in [pool.submit(records.simulate, run, ROOT, records.CONFIG, 0, 1, False)
                               for _, _, _, run in runs]:
                    future.result()
        results = {band: [] for band in ADDED_FF}
        for band, place, value, run in runs:
            results[band].append((place, value, records.collect(run)))
        text, failures = document(results, area, records.run_commit([run for _, _, _, run in runs]))
        records.write(os.path.join(ROOT, args.doc), text)
    except records.RecordError as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1
    if failures:
        print(f"speed: {len(failures)} runs gave no figure; they are listed in {args.doc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
