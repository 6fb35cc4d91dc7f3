import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "opal_cal.sv"

# Sampled amplitudes behind the comparator pattern in tests/cases/cosim_smoke.sp
SMOKE_AMPLITUDES_MV = [60, 52, 45, 41, 40, 43, 47, 44, 39, 33, 28, 25, 27, 31, 36, 42]

BENCHES = {
    "logic": ("opal_cal_tb", "failures"),
    "reset": ("opal_cal_reset_tb", "unknown_outputs"),
}


def require(*tools):
    for tool in tools:
        assert shutil.which(tool), f"{tool} is not installed"


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_bench(name, tmp_path, *designs):
    require("iverilog", "vvp")
    top, figure = BENCHES[name]
    work = tmp_path / name
    result = subprocess.run(
        ["bash", str(ROOT / "benches" / "icarus.sh"), name, top, figure, *map(str, designs)],
        cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(work)},
        capture_output=True, text=True, timeout=300,
    )
    return result


def patched(tmp_path, patch):
    """A copy of the FSM with one of the deliberate test bugs of tests/faults applied."""
    require("patch")
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl" / RTL.name)
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "rtl" / RTL.name


def last_count(result, name):
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.fullmatch(rf"{name} = (\d+)", result.stdout.strip().splitlines()[-1])
    assert match, result.stdout
    return int(match.group(1))


# LOGIC BENCH
def test_logic_bench_passes(tmp_path):
    result = run_bench("logic", tmp_path)
    assert last_count(result, "failures") == 0
    values = figures(result.stdout)
    for name in ("scan_drops", "done_drops", "resets", "restarts"):
        assert values.get(name, 0) > 0, result.stdout


def test_logic_bench_catches_swapped_sense(tmp_path):
    result = run_bench("logic", tmp_path, patched(tmp_path, "swapped_sense.patch"))
    assert last_count(result, "failures") > 0


def test_logic_bench_catches_a_kept_scan_code(tmp_path):
    result = run_bench("logic", tmp_path, patched(tmp_path, "scan_code_kept.patch"))
    assert last_count(result, "failures") > 0


# RESET TEST
def test_reset_outputs_known(tmp_path):
    assert last_count(run_bench("reset", tmp_path), "unknown_outputs") == 0


def test_reset_catches_sync_reset(tmp_path):
    # A still clock leaves code, samp_a, samp_b and done unknown in 54 cases, and a running
    # clock loads the reset values in the other 18. The strobe flop keeps its own reset.
    # sense follows the unknown done in the 18 still-clock cases with en at 1.
    result = run_bench("reset", tmp_path, patched(tmp_path, "sync_reset.patch"))
    assert last_count(result, "unknown_outputs") == 54 * 7 + 18


@pytest.mark.parametrize("bench", ["logic", "reset"])
def test_missing_design_fails(tmp_path, bench):
    result = run_bench(bench, tmp_path, tmp_path / "absent.sv")
    assert result.returncode != 0


# D_COSIM
def test_cosim_smoke():
    require("make", "ngspice", "verilator")
    build = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    assert (ROOT / "build" / "cosim" / "opal_cal_cosim.so").is_file()

    run = subprocess.run(["ngspice", "-b", "tests/cases/cosim_smoke.sp"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "failed to load" not in log and "Cannot open" not in log, log
    # d_cosim only warns when the deck's vectors are narrower than the wrapper's.
    assert "mismatched XSPICE/co-simulator" not in log, log
    values = figures(run.stdout)
    for name in ("done_time_us", "cal_time_us", "final_code"):
        assert name in values, log

    # en rises at 200 ns, and the first code starts on the fifth clock edge after it, after the
    # lead-in clock and the dummy strobe.
    assert 2.0 < values["done_time_us"] < 2.05
    assert values["cal_time_us"] < 2.0
    expected = SMOKE_AMPLITUDES_MV.index(min(SMOKE_AMPLITUDES_MV))
    assert values["final_code"] == expected
