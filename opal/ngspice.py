import math
import os
import pathlib
import re
import resource
import subprocess

import numpy as np

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# FAILURE WORDINGS
# Each one was produced by ngspice 45 from a small broken deck.
FAILURES = [
    r"^\s*error\b",  # Error:, ERROR:, Error on line
    r"doAnalyses:",
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"singular matrix",
    r"simulation interrupted",
    r"is not a valid \S+ instance line",  # the device is dropped and the run goes on
    r"no such command available",
    r"is not available or has zero length",  # print or meas of a vector that does not exist
    # Gmin stepping can fail and source stepping still find the operating point. When
    # source stepping fails too (or is turned off), ngspice runs a transient from ramped
    # sources and reports where it ended as the operating point, so these mark a failed one.
    r"source stepping failed",
    r"transient op started",
]
FAILURE = re.compile("|".join(FAILURES), re.IGNORECASE)

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NAN = re.compile(r"[+-]?nan", re.IGNORECASE)
STRAY = re.compile(r"[^0-9eE.+\-\s]")
FIGURE = re.compile(r"\s*([^\s=]+)\s*=\s*(\S+)\s*")


class SimulationError(RuntimeError):
    """ngspice did not run, or its run cannot be trusted."""


class OutputError(SimulationError, ValueError):
    """An ngspice output file or figure that cannot be read."""


# RUN

def failure_lines(text):
    """Lines of ngspice output that mark a failed run."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def _text(output):
    if output is None:
        return ""
    if isinstance(output, bytes):
        return output.decode("utf-8", errors="replace")
    return output


def run(deck, workdir, name, timeout_s=None):
    """Run deck with ngspice in batch mode in workdir and return its output."""
    if not name or pathlib.Path(name).name != name:
        raise ValueError(f"deck name must be a plain file name, got {name!r}")
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(deck)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    log = workdir / f"{name}.log"

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"],
            cwd=workdir,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            timeout=timeout_s,
        )
    except OSError as error:
        raise SimulationError(f"cannot start ngspice: {error}") from error
    except subprocess.TimeoutExpired as error:
        log.write_text(_text(error.output))
        raise SimulationError(f"ngspice ran longer than {timeout_s} s on {workdir / name}.sp") from error

    output = _text(result.stdout)
    log.write_text(output)
    failures = failure_lines(output)
    if failures:
        raise SimulationError(f"ngspice failed on {workdir / name}.sp: " + " | ".join(failures[:6]))
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {workdir / name}.sp, see {log}")
    return output


# OUTPUT FILES

def _values(lines, rows, path, allow_nan):
    # Checking token by token takes seconds on a long transient, so it is done only when
    # the text holds a character that no plain number has or numpy refuses a value.
    if not STRAY.search("\n".join(lines)):
        try:
            return np.array(rows, dtype=float)
        except ValueError:
            pass
    for number, row in enumerate(rows, start=2):
        for token in row:
            if not (NUMBER.fullmatch(token) or allow_nan and NAN.fullmatch(token)):
                raise OutputError(f"{path} line {number} has the value {token!r}")
    return np.array(rows, dtype=float)


def read_wrdata(path, names, complex_, allow_nan=False):
    """Scale and named vectors from a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns (real, imaginary) under its name repeated.
    """
    path = pathlib.Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names) or "scale" in names:
        raise ValueError(f"names must be distinct, nonempty and not 'scale': {names}")
    if any(name.split() != [name] for name in names):
        raise ValueError(f"names must not hold spaces: {names}")

    try:
        lines = path.read_text().rstrip().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise OutputError(f"cannot read {path}: {error}") from error
    if not lines:
        raise OutputError(f"{path} is empty")

    # HEADER
    header = lines[0].split()
    columns = [name for name in names for _ in range(2 if complex_ else 1)]
    if header[1:] != columns:
        raise OutputError(f"{path} has columns {header}, expected a scale and {columns}")
    if len(lines) < 2:
        raise OutputError(f"{path} has a header and no data")

    # VALUES
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise OutputError(f"{path} line {number} has {len(row)} columns, expected {len(header)}")
    table = _values(lines[1:], rows, path, allow_nan)

    data = {"scale": table[:, 0]}
    for index, name in enumerate(names):
        if complex_:
            data[name] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
        else:
            data[name] = table[:, 1 + index]
    return data


# FIGURES

def figures(text):
    """Figures from the lines of text that hold exactly name = value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, token = match.groups()
        if not NUMBER.fullmatch(token):
            raise OutputError(f"cannot read the value of {name}: {line.strip()!r}")
        value = float(token)
        if name in found and found[name] != value:
            raise OutputError(f"{name} is reported as both {found[name]:g} and {value:g}")
        found[name] = value
    return found


def emit(name, value):
    """Print name = value with 6 significant digits."""
    if not name or name.split() != [name] or "=" in name:
        raise ValueError(f"figure name must be one word without '=', got {name!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def cpu_seconds():
    """CPU time of this process and of every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
