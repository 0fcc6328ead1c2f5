"""Decks that a command bench writes and runs itself, with signoff's header and cells."""

import os
import re
import subprocess

from spurquad import waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)

# ngspice reports most failures on stdout and still exits 0.
FAILURE = re.compile(r"error|abort|timestep too small|singular matrix|no convergence|checkvalid|"
                     r"no such vector|failed", re.IGNORECASE)

MODELS = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
SETTINGS = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]


class SimulationError(waves.MeasureError):
    pass


def environment_path(name):
    path = os.environ.get(name)
    if not path:
        raise SimulationError(f"{name} is not set")
    if not os.path.isfile(path):
        raise SimulationError(f"{name} {path} is not a file")
    return path


def inline(path, depth=0):
    """The deck's lines with every .include under $ROOT replaced by the file it names."""
    if depth > 8:
        raise SimulationError(f"{path}: includes nest deeper than 8")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read ({error.strerror})") from None

    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and match.group(1).startswith("$ROOT/"):
            result += inline(os.path.join(ROOT, match.group(1)[len("$ROOT/"):]), depth + 1)
        else:
            result.append(line.replace("$ROOT", ROOT))
    return result


def compose(template, control=None, extra=()):
    """A runnable deck: the template's title, signoff's header and cells, then the template's body.

    control, when given, is a list of lines placed as the deck's .control section.
    extra lines go in ahead of the body.
    """
    lines = inline(os.path.join(ROOT, template))
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise SimulationError(f"{template}: the first line must be the deck's title")
    body = list(extra) + lines[1:]
    if control is not None:
        while body and not body[-1].strip():
            body.pop()
        if not body or body[-1].strip().lower() != ".end":
            raise SimulationError(f"{template}: does not end in .end")
        body = body[:-1] + [".control", *control, ".endc", ".end"]

    header = [f".include {environment_path('SIGNOFF_HEADER')}",
              f".include {environment_path('SIGNOFF_NETLIST')}"]
    return "\n".join([lines[0], *header, *body]) + "\n"


def spice_init():
    """The kit's compact models and one thread, as ngspice reads them from the run folder."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    models = [os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", f"{name}.osdi") for name in MODELS]
    missing = [path for path in models if not os.path.isfile(path)]
    if missing:
        raise SimulationError(f"kit model {missing[0]} is missing")
    return "\n".join(SETTINGS + [f"osdi {path}" for path in models]) + "\n"


def run(folder, name, text):
    """Writes NAME.sp in folder and runs it in batch; the log is NAME.log."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spice_init())
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)

    with open(log, errors="replace") as handle:
        failures = [line.strip() for line in handle
                    if FAILURE.search(line) and not line.startswith(("OSDI(debug)", "Note:"))]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit code {result.returncode}"
        raise SimulationError(f"{name}.sp failed: {detail[:200]} (see {log})")
