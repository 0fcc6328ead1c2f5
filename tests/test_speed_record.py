"""Tests of the speed record generator in tools/speed_record.py."""

import importlib.util
import json
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

spec = importlib.util.spec_from_file_location("speed_record", os.path.join(ROOT, "tools", "speed_record.py"))
speed_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(speed_record)
records = speed_record.records


@pytest.mark.parametrize("capacitance", [30.0, 100.0, 500.0])
@pytest.mark.parametrize("area", [1.35, 1.5, 1.65])
def test_side_gives_capacitance(capacitance, area):
    side = records.cmim_side_um(capacitance, area)
    assert area * side ** 2 + 4 * records.CMIM_EDGE_FF_UM * side == pytest.approx(capacitance)


@pytest.mark.parametrize("order", [1, -1])
def test_slope_either_order(order):
    points = [(0, 1200.0), (100, 1345.0), (200, 1490.0)][::order]
    gradient, intercept = speed_record.slope(points)
    assert gradient == pytest.approx(1.45)
    assert intercept == pytest.approx(1200.0)


def tran_log(freq):
    return f"code 0:\nfreq_ghz = {freq:.5f}\nswing_mvpp = 450.0\nquadrature = 1\n"


def fake(folder, condition, log):
    run = records.Run(condition, "speed", str(folder))
    os.makedirs(run.out)
    with open(run.log, "w") as handle:
        handle.write("")
    with open(run.status, "w") as handle:
        json.dump({"command": [], "returncode": 0 if log else 1, "commit": "abc1234", "samples": 0}, handle)
    if log:
        where = os.path.join(run.out, "spec", "speed", "corner")
        os.makedirs(where)
        with open(os.path.join(where, "post.log"), "w") as handle:
            handle.write(log)
    return run


# A period of 1000 ps plus 1.5 ps per fF at the drains and 0.8 ps per fF
# across the timing nodes; the grounded runs leave no figure.
def test_document(tmp_path):
    results = {band: [] for band in speed_record.ADDED_FF}
    for band, place, value, condition in speed_record.conditions(1.65):
        per_ff = {None: 0.0, "drain": 1.5, "float": 0.8, "ground": None}[place]
        log = None if per_ff is None else tran_log(1e3 / (1000 + per_ff * value))
        results[band].append((place, value, records.collect(fake(tmp_path, condition, log))))
    text, failures = speed_record.document(results, 1.65, "abc1234")
    assert "(tools/speed_record.py)" in text and "from the whole circuit with qcore extracted." in text
    assert "| at each of the four drains, to vss | 1.500 | 1000.0 |" in text
    assert "| across each core's timing nodes | 0.800 | 1000.0 |" in text
    assert not re.search(r"\| from each of the four timing nodes to vss \| [-0-9.]+ \|", text)
    assert "| 50 fF | from each of the four timing nodes to vss | no figure | | |" in text
    assert len(failures) == 4
