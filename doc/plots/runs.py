import argparse
import pathlib
import re
import subprocess
import sys

from opal import deck, ngspice

CONFIG = "signoff/opal.toml"
RUNS = deck.ROOT / "build" / "plots"


class RunError(RuntimeError):
    """A run that cannot give a plot its data."""


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--redraw", action="store_true",
                        help="draw again from the runs left in build/plots, without simulating")
    return parser.parse_args()


def simulate(bench, corners, name, jobs=1, redraw=False):
    """Run bench at the corners through signoff sim, and return each corner's run folder.

    Mismatch samples are left out, and the runs go to their own folder under build/plots, which
    signoff empties first, so two plots never share one.
    """
    out = RUNS / name
    if not redraw:
        command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
                   "-j", str(jobs), "--out", str(out)]
        print("$ " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=deck.ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        print(result.stdout + result.stderr, end="", flush=True)
        if result.returncode != 0 and not only_rows_missed(result.stdout + result.stderr):
            raise RunError(f"signoff sim exited with {result.returncode}")
    folders = {corner: out / "spec" / bench / corner for corner in corners}
    for folder in folders.values():
        check_extracted(folder)
    return folders


def only_rows_missed(output):
    """True when signoff sim failed only because a row missed its limit, so every run gave its figures.

    A plot still draws a design whose row is pending, but never a run that crashed or gave no value.
    """
    lines = output.splitlines()
    missed = any(re.match(r"row \S+, missed\b", line) for line in lines)
    broken = any(re.search(r"^(error|SIGNOFF)\b|exited with|gave no value|no value", line) for line in lines)
    return missed and not broken


def check_extracted(folder):
    """The run must have simulated opal_core as extracted from its layout, not its schematic."""
    cells = pathlib.Path(folder) / "cells.spice"
    try:
        lines = cells.read_text().lower().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {cells}: {error}") from error
    for index, line in enumerate(lines):
        if line.split()[:2] == [".subckt", "opal_core"]:
            # signoff heads the cell with a comment block, which names an extraction by Magic or the project
            comments = []
            for before in reversed(lines[:index]):
                if not before.startswith("*"):
                    break
                comments.append(before)
            if not any(re.match(r"\*\s*opal_core, extracted by", comment) for comment in comments):
                raise RunError(f"{cells} holds the schematic of opal_core")
            return
    raise RunError(f"{cells} holds no opal_core")


def figures(folder, names):
    """What the bench printed in its run folder, which must hold every one of names."""
    log = pathlib.Path(folder) / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise RunError(f"cannot read {log}: {error}") from error
    found = ngspice.figures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{log} lacks " + " ".join(missing))
    return found


def code_of(value):
    """A printed code, which must be a whole number from 0 to 15."""
    if value != int(value) or not 0 <= value <= 15:
        raise RunError(f"{value:g} is not a code of the bank")
    return int(value)


def main(draw):
    """Run draw, and exit non-zero with one line when it cannot make its plot."""
    try:
        draw()
    except (RunError, deck.BenchError, ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"{pathlib.Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
