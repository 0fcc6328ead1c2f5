"""Tests of the ngspice raw file reader and writer."""

import math
import os

import numpy as np
import pytest

import synth
from spurquad import raw

from conftest import CASE_OUTPUT

BINARY_CASE = os.path.join(CASE_OUTPUT, "tran_c8.raw")
ASCII_CASE = os.path.join(CASE_OUTPUT, "quad_short_ascii.raw")
NAMES = ["time", "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)", "i(vsup)"]


def copy_with(tmp_path, source, edit):
    with open(source, "rb") as handle:
        content = handle.read()
    path = tmp_path / os.path.basename(source)
    path.write_bytes(edit(content))
    return str(path)


def expected_ip(time):
    return 0.6 + 0.15 * np.sin(2 * math.pi * 0.97e9 * time)


# Files from ngspice

@pytest.mark.parametrize("path", [BINARY_CASE, ASCII_CASE])
def test_ngspice_case_reads(path):
    data = raw.read(path)
    assert data.names == NAMES
    assert data.plotname == "Transient Analysis"
    time = data.vector("time")
    assert np.all(np.diff(time) > 0)
    assert np.allclose(data.vector("v(lo_ip)"), expected_ip(time), atol=1e-9)
    assert np.allclose(data.vector("i(vsup)"), -1e-3, rtol=1e-9)


def test_ngspice_case_lengths():
    assert raw.read(BINARY_CASE).vector("time")[-1] == pytest.approx(24e-9)
    assert raw.read(ASCII_CASE).vector("time")[-1] == pytest.approx(3e-9)


# Writer round trip and spellings

@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    vectors = synth.tran(1e9, duration=3e-9)
    path = synth.write(tmp_path, "trip.raw", vectors, binary=binary)
    data = raw.read(path)
    assert data.names == list(vectors)
    for name, values in vectors.items():
        assert np.array_equal(data.vector(name), values)


def test_raw_writer_matches_ngspice_layout(tmp_path):
    case = raw.read(BINARY_CASE)
    vectors = {name: case.vector(name) for name in case.names}
    path = synth.write(tmp_path, "tran_c8.raw", vectors)
    with open(BINARY_CASE, "rb") as handle:
        kept = handle.read()
    with open(path, "rb") as handle:
        written = handle.read()
    assert written.split(b"Binary:\n")[1] == kept.split(b"Binary:\n")[1]


@pytest.mark.parametrize("binary", [True, False])
def test_old_spellings(tmp_path, binary):
    time = np.linspace(0, 1e-9, 11)
    vectors = {"time": time, "LO_IP": time * 2, "vsup#branch": -time}
    data = raw.read(synth.write(tmp_path, "old.raw", vectors, binary=binary))
    assert data.names == ["time", "v(lo_ip)", "i(vsup)"]
    assert np.array_equal(data.vector("v(lo_ip)"), time * 2)
    assert np.array_equal(data.vector("lo_ip"), time * 2)
    assert np.array_equal(data.vector("I(VSUP)"), -time)


def test_missing_vector_names_what_is_there():
    with pytest.raises(raw.RawError, match=r"no vector v\(en\).*v\(lo_ip\)"):
        raw.read(BINARY_CASE).vector("v(en)")


# Broken files

def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(str(tmp_path / "tran_c8.raw"))


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(raw.RawError, match="empty"):
        raw.read(str(path))


@pytest.mark.parametrize("cut", [1, 8, 4000, 40000])
def test_truncated_binary(tmp_path, cut):
    path = copy_with(tmp_path, BINARY_CASE, lambda content: content[:-cut])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


def test_ascii_cut_inside_a_number(tmp_path):
    path = copy_with(tmp_path, ASCII_CASE, lambda content: content.rstrip(b"\n")[:-3])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


def test_truncated_binary_header(tmp_path):
    path = copy_with(tmp_path, BINARY_CASE, lambda content: content[:200])
    with pytest.raises(raw.RawError, match="no Binary: or Values:"):
        raw.read(path)


@pytest.mark.parametrize("lines", [1, 3, 300])
def test_truncated_ascii(tmp_path, lines):
    def cut(content):
        return b"\n".join(content.split(b"\n")[:-lines - 2]) + b"\n"
    path = copy_with(tmp_path, ASCII_CASE, cut)
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


@pytest.mark.parametrize("case", [BINARY_CASE, ASCII_CASE])
def test_point_count_too_high(tmp_path, case):
    points = len(raw.read(case).vector("time"))

    def inflate(content):
        return content.replace(f"No. Points: {points}".encode(), f"No. Points: {points + 5}".encode(), 1)
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(copy_with(tmp_path, case, inflate))


@pytest.mark.parametrize("case", [BINARY_CASE, ASCII_CASE])
def test_point_count_too_low(tmp_path, case):
    points = len(raw.read(case).vector("time"))

    def shrink(content):
        return content.replace(f"No. Points: {points}".encode(), f"No. Points: {points - 5}".encode(), 1)
    with pytest.raises(raw.RawError, match="after the"):
        raw.read(copy_with(tmp_path, case, shrink))


def test_no_points(tmp_path):
    points = len(raw.read(BINARY_CASE).vector("time"))
    path = copy_with(tmp_path, BINARY_CASE,
                     lambda content: content.replace(f"No. Points: {points}".encode(), b"No. Points: 0       ", 1))
    with pytest.raises(raw.RawError, match="stopped before writing any"):
        raw.read(path)


def test_second_plot_appended(tmp_path):
    path = copy_with(tmp_path, BINARY_CASE, lambda content: content + content)
    with pytest.raises(raw.RawError, match="more than one plot"):
        raw.read(path)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: 6", b"No. Variables: six", "bad 'no. variables'"),
    (b"No. Variables: 6", b"No. Variables: 7", "lists 6 variables"),
    (b"Flags: real", b"Flags: complex", "only real data"),
    (b"\t3\tv(lo_qp)\tvoltage", b"\t4\tv(lo_qp)\tvoltage", "garbled variable line"),
    (b"v(lo_qn)", b"v(lo_qp)", "repeated vector names"),
    (b"Plotname: Transient Analysis\n", b"", "lacks plotname"),
    (b"Title:", b"\x89PNG\x00\xff", "garbled header"),
])
def test_garbled_header(tmp_path, old, new, message):
    path = copy_with(tmp_path, BINARY_CASE, lambda content: content.replace(old, new, 1))
    with pytest.raises(raw.RawError, match=message):
        raw.read(path)


def test_garbled_ascii_value(tmp_path):
    def spoil(content):
        head, values = content.split(b"Values:\n")
        return head + b"Values:\n" + values.replace(b"e-01", b"x-01", 1)
    with pytest.raises(raw.RawError, match="garbled value at point"):
        raw.read(copy_with(tmp_path, ASCII_CASE, spoil))


def test_ascii_rows_out_of_step(tmp_path):
    def drop_value(content):
        head, values = content.split(b"Values:\n")
        lines = values.split(b"\n")
        del lines[15]
        return head + b"Values:\n" + b"\n".join(lines) + b"\t0.0\n"
    with pytest.raises(raw.RawError, match="out of step|garbled value"):
        raw.read(copy_with(tmp_path, ASCII_CASE, drop_value))


def test_garbled_binary_body(tmp_path):
    def spoil(content):
        start = content.index(b"Binary:\n") + 8 + 48 * 20 + 8
        return content[:start] + b"\xff" * 8 + content[start + 8:]
    with pytest.raises(raw.RawError, match="non-finite value at point 20"):
        raw.read(copy_with(tmp_path, BINARY_CASE, spoil))


@pytest.mark.parametrize("binary", [True, False])
def test_nan_value(tmp_path, binary):
    vectors = synth.tran(1e9, duration=2e-9)
    vectors["v(lo_qp)"] = vectors["v(lo_qp)"].copy()
    vectors["v(lo_qp)"][50] = math.nan
    with pytest.raises(raw.RawError, match="non-finite value at point 50"):
        raw.read(synth.write(tmp_path, "nan.raw", vectors, binary=binary))


@pytest.mark.parametrize("repeat", [0, 1])
def test_time_not_increasing(tmp_path, repeat):
    vectors = synth.tran(1e9, duration=2e-9)
    time = vectors["time"].copy()
    time[100] = time[99 - repeat]
    vectors["time"] = time
    with pytest.raises(raw.RawError, match="time does not increase at point 100"):
        raw.read(synth.write(tmp_path, "time.raw", vectors))
