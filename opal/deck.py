import os
import re
import pathlib
import sys

from opal import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
TONE_HZ = 2.4e9
LOAD_F = "300f"


class BenchError(RuntimeError):
    """The bench could not produce its figures."""


def corner():
    """The corner that signoff passes in the environment."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff, missing " + " ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "name": os.environ["SIGNOFF_CORNER"],
    }


def preamble(title, env, top=True):
    """Title, models, cells and, unless top is false, the top level."""
    lines = [title, f".include {env['header']}", f".include {env['netlist']}"]
    if top:
        lines.append(f".include {ROOT / 'spice' / 'opal_top.spice'}")
    return "\n".join(lines)


def harness(env, vdd_ac=0, source_ac=1):
    """Supply, reference, 50 ohm source, mixer loads and the top instance."""
    return "\n".join([
        f"Vdd vdd 0 dc {env['vdd']} ac {vdd_ac}",
        "Iref vdd iref 100u",
        f"Vs src 0 dc 0 ac {source_ac}",
        # the noise figure replaces this resistor's own noise by that of 290 K
        "Rs src rfin 50",
        f"Cmixp outp 0 {LOAD_F}",
        f"Cmixn outn 0 {LOAD_F}",
        "XTOP vdd 0 rfin iref outp outn c0 c1 c2 c3 sampa sampb strb cmp sense opal_top",
    ])


def check_temperature(output, env):
    """The deck's own temperature, which ngspice echoes, must be the corner's."""
    match = re.search(r"^deck_temperature\s+(\S+)", output, re.M)
    if not match:
        raise BenchError("ngspice did not report its temperature")
    if abs(float(match.group(1)) - env["temp"]) > 1e-6:
        raise BenchError(f"deck ran at {match.group(1)} C, corner is {env['temp']} C")
    return float(match.group(1))


def check_conditions(figures, env):
    """The deck's own temperature and supply must be the corner's."""
    if abs(figures["temp_c"] - env["temp"]) > 1e-6:
        raise BenchError(f"deck ran at {figures['temp_c']} C, corner is {env['temp']} C")
    if abs(figures["vdd_v"] - env["vdd"]) > 1e-6:
        raise BenchError(f"deck ran at {figures['vdd_v']} V, corner is {env['vdd']} V")


def emit_run(conditions):
    """The deck's own temperature and supply, and the CPU time of the bench."""
    ngspice.emit("deck_temp_c", conditions["temp_c"])
    ngspice.emit("deck_vdd_v", conditions["vdd_v"])
    ngspice.emit("cpu_s", ngspice.cpu_seconds())


def run_bench(name, main):
    """Run a bench's main, and exit non-zero with one line when it cannot give its figures."""
    try:
        main()
    except (BenchError, ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
