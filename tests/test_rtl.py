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

INVERTED_CMP = """
// Deliberate test bug: the comparator output is inverted.
module opal_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       samp_a,
    output logic       samp_b,
    output logic       strobe,
    output logic       done
);
    opal_cal_core core (.clk, .rst_n, .en, .cmp(~cmp), .code, .samp_a, .samp_b, .strobe, .done);
endmodule
"""

UNRESET_OUTPUTS = """
// Deliberate test bug: the outputs pass through flops that reset never reaches.
module opal_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       samp_a,
    output logic       samp_b,
    output logic       strobe,
    output logic       done
);
    logic [7:0] inner;
    opal_cal_core core (.clk, .rst_n, .en, .cmp, .code(inner[7:4]), .samp_a(inner[3]),
                        .samp_b(inner[2]), .strobe(inner[1]), .done(inner[0]));
    always_ff @(posedge clk) {code, samp_a, samp_b, strobe, done} <= inner;
endmodule
"""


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
    work = tmp_path / name
    result = subprocess.run(
        ["bash", str(ROOT / "benches" / name / "run.sh"), *map(str, designs)],
        cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(work)},
        capture_output=True, text=True, timeout=300,
    )
    return result


def wrapped(tmp_path, wrapper):
    core = tmp_path / "opal_cal_core.sv"
    text = RTL.read_text()
    assert "module opal_cal (" in text
    core.write_text(text.replace("module opal_cal (", "module opal_cal_core (", 1))
    top = tmp_path / "opal_cal_wrapper.sv"
    top.write_text(wrapper)
    return core, top


def last_count(result, name):
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.fullmatch(rf"{name} = (\d+)", result.stdout.strip().splitlines()[-1])
    assert match, result.stdout
    return int(match.group(1))


# LOGIC BENCH
def test_logic_bench_passes(tmp_path):
    assert last_count(run_bench("logic", tmp_path), "failures") == 0


def test_logic_bench_catches_inverted_cmp(tmp_path):
    result = run_bench("logic", tmp_path, *wrapped(tmp_path, INVERTED_CMP))
    assert last_count(result, "failures") > 0


# RESET TEST
def test_reset_outputs_known(tmp_path):
    assert last_count(run_bench("reset", tmp_path), "unknown_outputs") == 0


def test_reset_catches_unreset_outputs(tmp_path):
    # A still clock leaves all eight bits unknown in 54 cases, and a running clock
    # loads the reset values in the other 18.
    result = run_bench("reset", tmp_path, *wrapped(tmp_path, UNRESET_OUTPUTS))
    assert last_count(result, "unknown_outputs") == 54 * 8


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
    values = figures(run.stdout)
    for name in ("done_time_us", "cal_time_us", "final_code"):
        assert name in values, log

    # en rises at 200 ns and the first code starts on the third clock edge after it.
    assert 1.90 < values["done_time_us"] < 1.95
    assert values["cal_time_us"] < 2.0
    expected = SMOKE_AMPLITUDES_MV.index(min(SMOKE_AMPLITUDES_MV))
    assert values["final_code"] == expected
