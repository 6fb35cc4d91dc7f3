import pathlib
import subprocess
import time

import numpy as np
import pytest

from opal import ngspice

CASES = pathlib.Path(__file__).parent / "cases"
TAU_S = 0.5e-9  # 1 pF on 1k || 1k

# The files tests/cases/ngspice_ac.txt and ngspice_tran.txt were written by ngspice 45
# running this deck, and test_run_rc_divider checks that a fresh run still writes them.
RC_DECK = """* rc divider
Vin in 0 dc 1 ac 1 pulse(0 1 1n 10p 10p 10n 20n)
R1 in out 1k
R2 out 0 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
op
print v(out)
ac dec 2 1e6 1e9
wrdata ngspice_ac.txt v(out) v(in)
tran 0.1n 4n 0 0.1n
wrdata ngspice_tran.txt v(out) v(in)
.endc
.end
"""


def divider_response(freq):
    return 0.5 / (1 + 2j * np.pi * freq * TAU_S)


def step_response(t):
    start = 1e-9 + 5e-12  # middle of the 10 ps edge
    return np.where(t > start, 0.5 * (1 - np.exp(-(t - start) / TAU_S)), 0.0)


# RUN

def test_run_rc_divider(tmp_path):
    output = ngspice.run(RC_DECK, tmp_path, "rc")

    assert (tmp_path / "rc.sp").read_text() == RC_DECK
    assert (tmp_path / "rc.log").read_text() == output
    assert (tmp_path / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
    assert ngspice.figures(output) == {"v(out)": 0.5}

    for case, complex_ in [("ngspice_ac.txt", True), ("ngspice_tran.txt", False)]:
        fresh = ngspice.read_wrdata(tmp_path / case, ["v(out)", "v(in)"], complex_)
        stored = ngspice.read_wrdata(CASES / case, ["v(out)", "v(in)"], complex_)
        for name in ["scale", "v(out)", "v(in)"]:
            np.testing.assert_array_equal(fresh[name], stored[name])


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ngspice.SimulationError, match="cannot start ngspice"):
        ngspice.run(RC_DECK, tmp_path, "rc")


def test_nonzero_exit(tmp_path):
    deck = "* exit code\nV1 in 0 1\nR1 in 0 1k\n.control\nop\nquit 3\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="exited with 3"):
        ngspice.run(deck, tmp_path, "quit")


def test_timeout(tmp_path):
    deck = "* endless\nV1 in 0 sin(0 1 1g)\nR1 in out 1k\nC1 out 0 1p\n.control\ntran 1f 1m 0 1f\n.endc\n.end\n"
    start = time.monotonic()
    with pytest.raises(ngspice.SimulationError, match="longer than"):
        ngspice.run(deck, tmp_path, "endless", timeout_s=1.0)
    assert time.monotonic() - start < 10
    assert (tmp_path / "endless.log").exists()


def test_bad_deck_name(tmp_path):
    with pytest.raises(ValueError):
        ngspice.run(RC_DECK, tmp_path, "sub/rc")


# BROKEN DECKS
# Each deck makes ngspice 45 print the wording beside it. Failure lines are checked
# before the exit code, so the message shows that the wording itself was caught.

BROKEN = {
    "failed_meas": ("Error: measure", """* failed meas
V1 in 0 pulse(0 1 1n 1n 1n 10n 20n)
R1 in out 1k
C1 out 0 1p
.control
tran 0.1n 5n
meas tran late when v(out)=2
.endc
.end
"""),
    "dropped_device": ("is not a valid resistor instance line", """* dropped device
V1 in 0 1
R1 in out
R2 in 0 1k
.control
op
.endc
.end
"""),
    "unknown_command": ("no such command available", """* unknown command
V1 in 0 1
R1 in 0 1k
.control
op
frobnicate 3
.endc
.end
"""),
    "missing_vector": ("is not available or has zero length", """* missing vector
V1 in 0 1
R1 in 0 1k
.control
op
print v(nosuch)
.endc
.end
"""),
    "unknown_subckt": ("Simulation interrupted due to error", """* unknown subckt
V1 in 0 1
X1 in 0 nosuchcell
.control
op
.endc
.end
"""),
    "missing_include": ("Could not find include file", """* missing include
.include nosuchfile.spice
V1 in 0 1
R1 in 0 1k
.control
op
.endc
.end
"""),
    "parallel_sources": ("singular matrix", """* parallel sources
V1 in 0 1
V2 in 0 2
R1 in 0 1k
.control
op
.endc
.end
"""),
    "floating_node": ("singular matrix", """* floating node
V1 in 0 1
C1 in out 1p
C2 out x 1p
R1 x 0 1k
.control
op
print v(out)
.endc
.end
"""),
    "timestep": ("doAnalyses: TRAN:  Timestep too small", """* switch that keeps toggling
V1 in 0 dc 1
R1 in out 1k
C1 out 0 1p
S1 out 0 out 0 toggle
.model toggle sw(vt=0.5 vh=0 ron=1 roff=1e9)
.control
tran 10p 10n uic
.endc
.end
"""),
    "no_operating_point": ("The operating point could not be simulated", """* no operating point
V1 in 0 dc 1
R1 in a 1k
B1 a 0 i = v(a) > 0.5 ? 1 : -1
.control
op
.endc
.end
"""),
    "transient_op_rescue": ("source stepping failed", """* operating point found only by the transient op
V1 in 0 dc 1
R1 in a 1k
C1 a 0 1p
B1 a 0 i = tanh(1e3*(v(a)-0.5))
.control
op
print v(a)
.endc
.end
"""),
    "transient_op_direct": ("Transient op started", """* stepping turned off
V1 in 0 dc 1
R1 in a 1k
C1 a 0 1p
B1 a 0 i = tanh(1e3*(v(a)-0.5))
.options gminsteps=0 srcsteps=0
.control
op
print v(a)
.endc
.end
"""),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_deck_raises(tmp_path, case):
    wording, deck = BROKEN[case]
    with pytest.raises(ngspice.SimulationError) as caught:
        ngspice.run(deck, tmp_path, case)
    assert wording.lower() in str(caught.value).lower()
    assert wording.lower() in (tmp_path / f"{case}.log").read_text().lower()


def test_gmin_failure_recovered_by_source_stepping(tmp_path):
    deck = """* gmin stepping fails, source stepping succeeds
V1 in 0 dc 1
R1 in a 1k
C1 a 0 1p
B1 a 0 i = tanh(1e3*(v(a)-0.5))
.control
tran 1n 10n
print v(a)[0]
.endc
.end
"""
    output = ngspice.run(deck, tmp_path, "recovered")
    assert "gmin stepping failed" in output
    assert "Source stepping completed" in output
    assert ngspice.figures(output)["v(a)[0]"] == pytest.approx(0.5, abs=1e-3)


FAILURE_LINES = [
    "Error: measure  tr  when(WHEN) : out of interval",
    "ERROR: fatal error in ngspice, exit(1)",
    "Error on line 3 or its substitute:",
    "doAnalyses: OP:  Timestep too small; cause unrecorded.",
    "tran simulation(s) aborted",
    "Error: Transient op failed, timestep too small",
    "Warning: singular matrix:  check node v1#branch",
    "    Simulation interrupted due to error!",
    "Warning: 'r1 in out' is not a valid resistor instance line, ignored!",
    "frobnicate: no such command available in ngspice",
    "Warning from checkvalid: vector nosuch is not available or has zero length.",
    "Warning: source stepping failed",
    "Note: Transient op started",
]

CLEAN_LINES = [
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Note: Source stepping completed",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Circuit: * error amplifier",
    "error_db = 3",
    "Note: Simulation executed from .control section",
]


@pytest.mark.parametrize("line", FAILURE_LINES)
def test_failure_wording(line):
    assert ngspice.failure_lines("Note: first\n" + line + "\nNote: last\n") == [line.strip()]


@pytest.mark.parametrize("line", CLEAN_LINES)
def test_clean_wording(line):
    assert ngspice.failure_lines(line) == []


# WRDATA FILES

def test_stored_ac_case():
    data = ngspice.read_wrdata(CASES / "ngspice_ac.txt", ["v(out)", "v(in)"], True)
    np.testing.assert_allclose(data["scale"], np.logspace(6, 9, 7), rtol=1e-8)
    assert data["v(out)"].dtype == complex
    np.testing.assert_allclose(data["v(out)"], divider_response(data["scale"]), atol=1e-8)
    np.testing.assert_array_equal(data["v(in)"], np.ones(7))


def test_stored_tran_case():
    data = ngspice.read_wrdata(CASES / "ngspice_tran.txt", ["v(out)", "v(in)"], False)
    t = data["scale"]
    assert t[0] == 0 and t[-1] == pytest.approx(4e-9) and (np.diff(t) > 0).all()
    assert data["v(out)"].dtype == float
    np.testing.assert_allclose(data["v(out)"], step_response(t), atol=2e-3)
    assert data["v(in)"].max() == 1.0


def test_wrong_kind_of_file():
    with pytest.raises(ngspice.OutputError):
        ngspice.read_wrdata(CASES / "ngspice_ac.txt", ["v(out)", "v(in)"], False)
    with pytest.raises(ngspice.OutputError):
        ngspice.read_wrdata(CASES / "ngspice_tran.txt", ["v(out)", "v(in)"], True)


def test_names_must_match_header():
    for names in (["v(in)", "v(out)"], ["v(out)"], ["v(out)", "v(in)", "v(x)"]):
        with pytest.raises(ngspice.OutputError, match="columns"):
            ngspice.read_wrdata(CASES / "ngspice_tran.txt", names, False)


TRAN_LINES = (CASES / "ngspice_tran.txt").read_text().splitlines()
HEADER, FIRST, SECOND = TRAN_LINES[:3]
GARBLED = {
    "empty": [],
    "blank": ["   ", ""],
    "header_only": [HEADER],
    "no_header": TRAN_LINES[1:],
    "short_row": [HEADER, FIRST, " ".join(SECOND.split()[:2])],
    "long_row": [HEADER, FIRST, SECOND + " 1.0"],
    "blank_row": [HEADER, FIRST, "", SECOND],
    "word": [HEADER, FIRST, SECOND.replace("0.00000000e+00", "abc", 1)],
    "two_points": [HEADER, FIRST, SECOND.replace("0.00000000e+00", "1.2.3", 1)],
    "underscore": [HEADER, FIRST, SECOND.replace("0.00000000e+00", "1_0", 1)],
    "nan": [HEADER, FIRST, SECOND.replace("0.00000000e+00", "nan", 1)],
    "inf": [HEADER, FIRST, SECOND.replace("0.00000000e+00", "inf", 1)],
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_wrdata(tmp_path, case):
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(GARBLED[case]) + "\n")
    with pytest.raises(ngspice.OutputError):
        ngspice.read_wrdata(path, ["v(out)", "v(in)"], False)


def test_missing_wrdata(tmp_path):
    with pytest.raises(ngspice.OutputError, match="cannot read"):
        ngspice.read_wrdata(tmp_path / "absent.txt", ["v(out)"], False)


def test_nan_only_when_allowed(tmp_path):
    lines = list(TRAN_LINES)
    lines[3] = " 8.00000000e-13  nan  -nan"
    path = tmp_path / "nan.txt"
    path.write_text("\n".join(lines) + "\n")
    data = ngspice.read_wrdata(path, ["v(out)", "v(in)"], False, allow_nan=True)
    assert np.isnan(data["v(out)"][2]) and np.isnan(data["v(in)"][2])
    assert np.isfinite(data["v(out)"][3:]).all()
    with pytest.raises(ngspice.OutputError, match="line 4"):
        ngspice.read_wrdata(path, ["v(out)", "v(in)"], False)

    lines[3] = " 8.00000000e-13  inf  0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ngspice.OutputError, match="line 4"):
        ngspice.read_wrdata(path, ["v(out)", "v(in)"], False, allow_nan=True)


def test_bad_names():
    for names in ([], ["v(out)", "v(out)"], ["v(out) v(in)"], ["scale"]):
        with pytest.raises(ValueError):
            ngspice.read_wrdata(CASES / "ngspice_tran.txt", names, False)


# FIGURES

def test_figures():
    text = """
No. of Data Rows : 65
vmax                =  4.994738e-01 at=  5.000000e-09
vmax = 4.994738e-01
x = 1.500000e+06
a = 1.5E+06
gain_db = -12.5
code = 7
v(out)[3] = 0.000000e+00
vmax = 4.994738e-01
"""
    assert ngspice.figures(text) == {
        "vmax": 0.4994738, "x": 1.5e6, "a": 1.5e6, "gain_db": -12.5, "code": 7.0, "v(out)[3]": 0.0}


@pytest.mark.parametrize("text", [
    "gain = 1.0\ngain = 1.1\n",
    "gain = failed\n",
    "gain = nan\n",
    "gain = 1.2u\n",
    "gain = 0x10\n",
    "gain = 3=4\n",
])
def test_figures_refused(text):
    with pytest.raises(ngspice.OutputError):
        ngspice.figures(text)


def test_emit(capsys):
    ngspice.emit("gain_db", 12.3456789)
    ngspice.emit("code", np.int64(7))
    ngspice.emit("noise", 1.23456789e-17)
    ngspice.emit("psrr_db", -41)
    printed = capsys.readouterr().out
    assert printed.splitlines() == ["gain_db = 12.3457", "code = 7", "noise = 1.23457e-17", "psrr_db = -41"]
    assert ngspice.figures(printed) == {"gain_db": 12.3457, "code": 7.0, "noise": 1.23457e-17, "psrr_db": -41.0}


@pytest.mark.parametrize("name, value", [
    ("gain_db", float("nan")),
    ("gain_db", float("inf")),
    ("gain_db", -float("inf")),
    ("gain db", 1.0),
    ("", 1.0),
    ("a=b", 1.0),
])
def test_emit_refused(name, value, capsys):
    with pytest.raises(ValueError):
        ngspice.emit(name, value)
    assert capsys.readouterr().out == ""


def test_cpu_seconds_counts_waited_children():
    before = ngspice.cpu_seconds()
    subprocess.run(["python3", "-c", "sum(range(3000000))"], check=True)
    after = ngspice.cpu_seconds()
    assert after - before > 0.01
