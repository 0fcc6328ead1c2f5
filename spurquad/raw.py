"""Reader and writer for ngspice raw files with one real plot."""

import math
import os
from dataclasses import dataclass

import numpy as np

REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points", "variables")
HEADER_LINE_LIMIT = 10000


class RawError(ValueError):
    pass


@dataclass
class Raw:
    path: str
    title: str
    plotname: str
    names: list
    data: dict

    def vector(self, name):
        key = canonical_name(name, "voltage")
        if key not in self.data:
            raise RawError(f"{self.path}: no vector {key} (it has {', '.join(self.names)})")
        return self.data[key]


def canonical_name(name, kind):
    name = name.strip().lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if kind == "voltage" and "(" not in name and name != "time":
        return f"v({name})"
    return name


def read(path):
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not content:
        raise RawError(f"{path}: empty raw file")

    header, variables, layout, body = split_header(path, content)
    count = header_int(path, header, "no. variables")
    points = header_int(path, header, "no. points")
    check_flags(path, header["flags"])
    names = variable_names(path, variables, count)

    if layout == "binary":
        values = binary_values(path, body, points, count)
    else:
        values = ascii_values(path, body, points, count)
    if not np.all(np.isfinite(values)):
        row = int(np.argwhere(~np.isfinite(values))[0][0])
        raise RawError(f"{path}: non-finite value at point {row}")

    data = {name: values[:, index] for index, name in enumerate(names)}
    raw = Raw(path, header["title"], header["plotname"], names, data)
    if names[0] == "time" or "transient" in raw.plotname.lower():
        check_time(raw)
    return raw


def split_header(path, content):
    header = {}
    variables = []
    position = 0
    in_variables = False
    for _ in range(HEADER_LINE_LIMIT):
        end = content.find(b"\n", position)
        if end < 0:
            break
        line = header_line(content[position:end])
        if line is None:
            raise RawError(f"{path}: garbled header (not text)")
        position = end + 1

        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            missing = [key for key in REQUIRED_KEYS if key not in header]
            if missing:
                raise RawError(f"{path}: header lacks {', '.join(missing)}")
            return header, variables, stripped[:-1].lower(), content[position:]
        if in_variables and line[:1] in ("\t", " ") and stripped:
            variables.append(stripped)
            continue
        in_variables = False
        if ":" not in line:
            raise RawError(f"{path}: garbled header line {line[:60]!r}")
        key, value = line.split(":", 1)
        key = key.strip().lower()
        header[key] = value.strip()
        in_variables = key == "variables"
    raise RawError(f"{path}: no Binary: or Values: line, not an ngspice raw file or truncated header")


def header_line(data):
    try:
        line = data.decode("utf-8").rstrip("\r")
    except UnicodeDecodeError:
        return None
    if any(ord(character) < 32 and character != "\t" for character in line):
        return None
    return line


def header_int(path, header, key):
    text = header[key]
    if key == "no. points" and text == "0":
        raise RawError(f"{path}: no points, the run stopped before writing any")
    if not text.isdigit() or int(text) < 1:
        raise RawError(f"{path}: bad '{key}' in header: {text!r}")
    return int(text)


def check_flags(path, flags):
    words = set(flags.lower().split())
    if "real" not in words or not words <= {"real", "padded"}:
        raise RawError(f"{path}: only real data is read, flags are {flags!r}")


def variable_names(path, variables, count):
    if len(variables) != count:
        raise RawError(f"{path}: header lists {len(variables)} variables, No. Variables says {count}")
    names = []
    for index, line in enumerate(variables):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{path}: garbled variable line {line!r}")
        names.append(canonical_name(fields[1], fields[2].lower()))
    if len(set(names)) != len(names):
        raise RawError(f"{path}: repeated vector names {names}")
    return names


def binary_values(path, body, points, count):
    expected = points * count * 8
    if len(body) < expected:
        present = len(body) // (count * 8)
        raise RawError(f"{path}: truncated, {present} of {points} points present")
    if len(body) > expected:
        raise RawError(f"{path}: {len(body) - expected} bytes after the {points} points, more than one plot or garbled")
    return np.frombuffer(body, dtype="<f8").reshape(points, count).copy()


def ascii_values(path, body, points, count):
    try:
        tokens = body.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawError(f"{path}: garbled values (not text)") from None
    if not body.endswith(b"\n"):
        raise RawError(f"{path}: truncated inside the last line")
    width = count + 1
    expected = points * width
    if len(tokens) < expected:
        raise RawError(f"{path}: truncated, {len(tokens) // width} of {points} points present")
    if len(tokens) > expected:
        raise RawError(f"{path}: data after the {points} points, more than one plot or garbled")

    rows = [tokens[start:start + width] for start in range(0, expected, width)]
    values = np.empty((points, count))
    for index, row in enumerate(rows):
        if row[0] != str(index):
            raise RawError(f"{path}: point {index} is numbered {row[0]!r}, rows out of step")
        try:
            values[index] = [float(token) for token in row[1:]]
        except ValueError:
            raise RawError(f"{path}: garbled value at point {index}: {' '.join(row[1:])}") from None
    return values


def check_time(raw):
    if raw.names[0] != "time":
        raise RawError(f"{raw.path}: transient plot whose first vector is {raw.names[0]}, not time")
    time = raw.data["time"]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise RawError(f"{raw.path}: time does not increase at point {row}")


# Writer, for tests and hand-made cases

def vector_type(name):
    if name == "time":
        return "time"
    if name.startswith("i(") or name.endswith("#branch"):
        return "current"
    return "voltage"


def write(path, vectors, title="spurquad waveform", plotname="Transient Analysis", binary=True):
    names = list(vectors)
    columns = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    points, count = columns.shape

    lines = [
        f"Title: {title}",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {count}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{vector_type(name)}" for index, name in enumerate(names)]
    lines.append("Binary:" if binary else "Values:")
    header = ("\n".join(lines) + "\n").encode("ascii")

    if binary:
        body = columns.astype("<f8").tobytes()
    else:
        body = "".join(ascii_row(index, row) for index, row in enumerate(columns)).encode("ascii")

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "wb") as handle:
        handle.write(header + body)


def ascii_row(index, row):
    text = f" {index}" + "".join(f"\t{format_value(value)}\n" for value in row)
    return text + "\n"


def format_value(value):
    if math.isfinite(value):
        return f"{value:.16e}"
    return str(value)
