import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

from opal import ngspice

PLOTS = pathlib.Path(__file__).resolve().parents[1] / "doc" / "plots"
# The generators import runs by name, so the tests take that same module and its RunError.
sys.path.insert(0, str(PLOTS))
import runs


def load(name):
    spec = importlib.util.spec_from_file_location(f"plot_{name}", PLOTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gain_by_code = load("gain_by_code")
corners = load("corners")
calibration = load("calibration")
compression = load("compression")


def write_wrdata(path, scale, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames; complex values take two columns."""
    names, values = [], []
    complex_ = any(np.iscomplexobj(value) for value in columns.values())
    for name, value in columns.items():
        value = np.broadcast_to(value, scale.shape)
        if complex_:
            names += [name, name]
            values += [value.real, value.imag]
        else:
            names.append(name)
            values.append(value)
    lines = [" ".join(["frequency" if complex_ else "time"] + names)]
    for row in np.column_stack([scale] + values):
        lines.append(" ".join(f"{number:.10e}" for number in row))
    path.write_text("\n".join(lines) + "\n")


# RUN FOLDERS

def test_figures(tmp_path):
    (tmp_path / "command.log").write_text("trimmed_code = 8\nnf_db = 6.17128\nrej_db = -2.5e-1\n")
    found = runs.figures(tmp_path, ["trimmed_code", "rej_db"])
    assert found == {"trimmed_code": 8.0, "nf_db": 6.17128, "rej_db": -0.25}


def test_figures_missing(tmp_path):
    with pytest.raises(runs.RunError, match="cannot read"):
        runs.figures(tmp_path, ["trimmed_code"])
    (tmp_path / "command.log").write_text("nf_db = 6.17128\n")
    with pytest.raises(runs.RunError, match="lacks trimmed_code"):
        runs.figures(tmp_path, ["trimmed_code", "nf_db"])


def test_figures_garbled(tmp_path):
    (tmp_path / "command.log").write_text("trimmed_code = 8\nnf_db = 6.1x\n")
    with pytest.raises(ngspice.OutputError):
        runs.figures(tmp_path, ["trimmed_code"])


CELLS = "* opal_bias\n.subckt opal_bias VDD VSS\n.ends\n{comment}\n.subckt opal_core VDD VSS G\nX0 a b c d n\n.ends\n"


@pytest.mark.parametrize("comment", [
    "* opal_core, extracted by Magic",
    "* opal_core, extracted by the project\n* opal_core",
])
def test_check_extracted(tmp_path, comment):
    (tmp_path / "cells.spice").write_text(CELLS.format(comment=comment))
    runs.check_extracted(tmp_path)


@pytest.mark.parametrize("text, message", [
    (CELLS.format(comment="* opal_core"), "schematic"),
    (CELLS.replace("* opal_bias", "* opal_bias, extracted by Magic").format(comment="* opal_core"), "schematic"),
    ("* opal_bias, extracted by Magic\n.subckt opal_bias VDD VSS\n.ends\n", "no opal_core"),
])
def test_check_schematic(tmp_path, text, message):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(runs.RunError, match=message):
        runs.check_extracted(tmp_path)


def test_check_extracted_missing(tmp_path):
    with pytest.raises(runs.RunError, match="cannot read"):
        runs.check_extracted(tmp_path)


def test_code_of():
    assert runs.code_of(8.0) == 8
    assert runs.code_of(0.0) == 0
    assert runs.code_of(15.0) == 15
    for value in (7.5, 16.0, -1.0):
        with pytest.raises(runs.RunError):
            runs.code_of(value)


# GAIN BY CODE

WIDE = np.linspace(1.5e9, 3.5e9, 201)


def write_wide(folder, rfin=0.5, skip=None):
    for code in range(16):
        if code == skip:
            continue
        outp = (1.0 + 0.1 * code) * np.exp(1j * 2 * np.pi * WIDE / 1e10)
        outn = -0.5 * np.exp(1j * 2 * np.pi * WIDE / 1e10)
        columns = {"v(outp)": outp, "v(outn)": outn, "v(rfin)": np.full(WIDE.size, rfin + 0j),
                   "v(src)": np.full(WIDE.size, 1 + 0j)}
        write_wrdata(folder / f"wide_{code}.txt", WIDE, columns)


def test_read_gains(tmp_path):
    write_wide(tmp_path)
    freq, gains = gain_by_code.read_gains(tmp_path)
    np.testing.assert_allclose(freq, WIDE)
    assert gains.shape == (16, 201)
    # OUTP minus OUTN is 1.5 + 0.1 code against an available 0.5
    for code in range(16):
        np.testing.assert_allclose(gains[code], 20 * math.log10((1.5 + 0.1 * code) / 0.5), atol=1e-9)
    assert gains[0, 0] == pytest.approx(9.5424, abs=1e-4)


def test_check_trimmed(tmp_path):
    write_wide(tmp_path, rfin=0.4)
    # from the pin, 2.3 / 0.4 at code 8
    assert gain_by_code.check_trimmed(tmp_path, 8, 15.1934) == pytest.approx(15.1934, abs=1e-4)
    with pytest.raises(runs.RunError, match="printed"):
        gain_by_code.check_trimmed(tmp_path, 8, 15.2034)
    with pytest.raises(runs.RunError, match="printed"):
        gain_by_code.check_trimmed(tmp_path, 7, 15.1934)


def test_read_gains_missing_code(tmp_path):
    write_wide(tmp_path, skip=7)
    with pytest.raises(ngspice.OutputError, match="wide_7"):
        gain_by_code.read_gains(tmp_path)


def test_read_gains_garbled(tmp_path):
    write_wide(tmp_path)
    path = tmp_path / "wide_3.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(lines[10].split()[2], "garbage")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ngspice.OutputError, match="wide_3"):
        gain_by_code.read_gains(tmp_path)


def test_read_gains_other_grid(tmp_path):
    write_wide(tmp_path)
    columns = {name: np.ones(101, complex) for name in ["v(outp)", "v(outn)", "v(rfin)", "v(src)"]}
    write_wrdata(tmp_path / "wide_5.txt", np.linspace(1.5e9, 3.5e9, 101), columns)
    with pytest.raises(runs.RunError, match="code 5"):
        gain_by_code.read_gains(tmp_path)


# CORNERS

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_hot"
process = "ss"

[[spec]]
name = "gain"
figure = "lna.gain_db"
min = 6

[[spec]]
name = "nf"
figure = "lna.nf_db"
max = 9

[[spec]]
name = "gap"
figure = "lna.criterion_gap_lsb"
min = -0.6
max = 0.6
"""


def test_specification(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    names, limits = corners.specification(path)
    assert names == ["tt", "ss_hot"]
    assert limits == {"gain": ("min", 6), "nf": ("max", 9)}


def test_specification_of_the_project():
    names, limits = corners.specification(corners.LIMITS_FILE)
    assert names == ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_lowrc_hot"]
    assert [limits[row] for row in ("gain", "rej_2g0", "rej_2g8", "nf")] == [
        ("min", 6), ("min", 4), ("min", 4), ("max", 9)]


def test_specification_broken(tmp_path):
    path = tmp_path / "limits.toml"
    with pytest.raises(runs.RunError, match="cannot read"):
        corners.specification(path)
    path.write_text(LIMITS.replace('name = "nf"', 'name = nf'))
    with pytest.raises(runs.RunError, match="cannot read"):
        corners.specification(path)
    path.write_text(LIMITS.split("[[spec]]", 1)[0].replace("[[corner]]", "[[other]]"))
    with pytest.raises(runs.RunError, match="no corner"):
        corners.specification(path)


SWEEP = np.linspace(2.0e9, 2.8e9, 81)


def write_sweep(folder, code, at_tone, at_2g0, at_2g8):
    """Sweep files of one code whose gain from the pin is 2 elsewhere and the given values at three points."""
    gain = np.full(SWEEP.size, 2.0 + 0j)
    gain[0], gain[40], gain[80] = at_2g0, at_tone, at_2g8
    rfin = np.full(SWEEP.size, 0.4 + 0j)
    diff = gain * rfin
    write_wrdata(folder / f"input_{code}.txt", SWEEP, {
        "v(outp)": 0.3 + diff / 2, "v(outn)": 0.3 - diff / 2, "v(rfin)": rfin, "v(src)": np.full(SWEEP.size, 1 + 0j)})
    write_wrdata(folder / f"supply_{code}.txt", SWEEP, {
        "v(outp)": np.full(SWEEP.size, 0.01 + 0j), "v(outn)": np.full(SWEEP.size, 0j)})


def trimmed_run(folder, gain_db=12.0412):
    write_sweep(folder, 3, 4.0, 2.0, 1.0)
    write_sweep(folder, 4, 4.0, 1.0, 2.0)
    (folder / "command.log").write_text(
        f"gain_db = 11.5\ntrimmed_code = 3\ntrimmed_gain_db = {gain_db}\ntrimmed_nf_db = 6.25\n")


def test_at_trimmed_code(tmp_path):
    trimmed_run(tmp_path)
    result = corners.at_trimmed_code(tmp_path)
    assert result["code"] == 3
    assert result["gain"] == 12.0412
    assert result["nf"] == 6.25
    # code 3 halves the gain at 2.0 GHz and quarters it at 2.8 GHz, code 4 the other way round
    assert result["rej_2g0"] == pytest.approx(6.0206, abs=1e-4)
    assert result["rej_2g8"] == pytest.approx(12.0412, abs=1e-4)


def test_at_trimmed_code_other_code(tmp_path):
    trimmed_run(tmp_path)
    text = (tmp_path / "command.log").read_text().replace("trimmed_code = 3", "trimmed_code = 4")
    (tmp_path / "command.log").write_text(text)
    result = corners.at_trimmed_code(tmp_path)
    assert result["code"] == 4
    assert result["rej_2g0"] == pytest.approx(12.0412, abs=1e-4)
    assert result["rej_2g8"] == pytest.approx(6.0206, abs=1e-4)


def test_at_trimmed_code_disagrees(tmp_path):
    trimmed_run(tmp_path, gain_db=12.0512)
    with pytest.raises(runs.RunError, match="printed"):
        corners.at_trimmed_code(tmp_path)


def test_at_trimmed_code_missing(tmp_path):
    trimmed_run(tmp_path)
    (tmp_path / "input_3.txt").unlink()
    with pytest.raises(ngspice.OutputError, match="input_3"):
        corners.at_trimmed_code(tmp_path)
    trimmed_run(tmp_path)
    (tmp_path / "command.log").write_text("trimmed_code = 3\ntrimmed_gain_db = 12.0412\n")
    with pytest.raises(runs.RunError, match="trimmed_nf_db"):
        corners.at_trimmed_code(tmp_path)


def test_at_trimmed_code_garbled(tmp_path):
    trimmed_run(tmp_path)
    (tmp_path / "command.log").write_text("trimmed_code = 3.5\ntrimmed_gain_db = 12.0412\ntrimmed_nf_db = 6.25\n")
    with pytest.raises(runs.RunError, match="not a code"):
        corners.at_trimmed_code(tmp_path)


# CALIBRATION TRACE

VDD = 1.8
STEP_S = 8e-12
T = np.arange(0, 60e-9 + STEP_S / 2, STEP_S)


def write_trace(path, stop=None):
    """Code 5 with a 10 mV tone on OUTN up to 30 ns, then code 12 with 4 mV; en at 2 ns, done at 50 ns."""
    t = T if stop is None else T[T <= stop]
    late = t >= 30e-9
    amplitude = np.where(late, 4e-3, 10e-3)
    code = np.where(late, 12, 5)
    columns = {name: np.zeros(t.size) for name in calibration.cal.SAVED}
    columns["v(outn)"] = 0.9 + amplitude * np.sin(2 * np.pi * 2.4e9 * t + 0.4)
    columns["v(outp)"] = 0.9 - amplitude * np.sin(2 * np.pi * 2.4e9 * t + 0.4)
    columns["v(en_a)"] = np.where(t >= 2e-9, VDD, 0.0)
    columns["v(done)"] = np.where(t >= 50e-9, VDD, 0.0)
    columns["v(vdd)"] = np.full(t.size, VDD)
    for bit in range(4):
        columns[f"v(c{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    write_wrdata(path, t, columns)


def test_read_trace(tmp_path):
    write_trace(tmp_path / "calibration.txt")
    trace = calibration.read_trace(tmp_path / "calibration.txt", VDD)
    np.testing.assert_allclose(trace["window"], np.arange(2.5e-9, 60e-9, 5e-9), rtol=1e-9)
    early = trace["window"] < 30e-9
    np.testing.assert_allclose(trace["outn"][early], 10e-3, rtol=0.01)
    np.testing.assert_allclose(trace["outn"][~early], 4e-3, rtol=0.01)
    assert trace["code"][np.searchsorted(T, 10e-9)] == 5
    assert trace["code"][-1] == 12
    assert trace["done"][-1] == VDD


def test_read_trace_threshold(tmp_path):
    write_trace(tmp_path / "calibration.txt")
    trace = calibration.read_trace(tmp_path / "calibration.txt", 2 * VDD + 0.1)
    assert trace["code"].max() == 0


def test_check_printed(tmp_path):
    write_trace(tmp_path / "calibration.txt")
    trace = calibration.read_trace(tmp_path / "calibration.txt", VDD)
    en_at, done_at = calibration.check_printed(trace, VDD, 12, 0.048)
    assert en_at == pytest.approx(2e-9, abs=STEP_S)
    assert done_at == pytest.approx(50e-9, abs=STEP_S)
    with pytest.raises(runs.RunError, match="code 12"):
        calibration.check_printed(trace, VDD, 5, 0.048)
    with pytest.raises(runs.RunError, match="0.050"):
        calibration.check_printed(trace, VDD, 12, 0.050)


def test_read_trace_missing(tmp_path):
    with pytest.raises(ngspice.OutputError, match="cannot read"):
        calibration.read_trace(tmp_path / "calibration.txt", VDD)


def test_read_trace_garbled(tmp_path):
    path = tmp_path / "calibration.txt"
    write_trace(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(outn)", "v(out)")] + lines[1:]) + "\n")
    with pytest.raises(ngspice.OutputError, match="columns"):
        calibration.read_trace(path, VDD)
    write_trace(path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ngspice.OutputError, match="line 501"):
        calibration.read_trace(path, VDD)


def test_read_trace_short(tmp_path):
    write_trace(tmp_path / "calibration.txt", stop=4e-9)
    with pytest.raises(runs.RunError, match="less than one"):
        calibration.read_trace(tmp_path / "calibration.txt", VDD)


# COMPRESSION

def write_compression(folder, power, gain, printed):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "compression.txt").write_text(
        "available_dbm gain_db\n" + "".join(f"{level} {value}\n" for level, value in zip(power, gain)))
    (folder / "command.log").write_text(f"p1db_dbm = {printed}\n")


def test_compression_curve(tmp_path):
    power = np.arange(-40, 0, 2.0)
    gain = 8 - 0.1 * (power + 40)  # down 1 dB at -30 dBm
    write_compression(tmp_path, power, gain, -30.0)
    found_power, found_gain, p1db = compression.compression_curve(tmp_path)
    assert found_power == pytest.approx(power)
    assert found_gain == pytest.approx(gain)
    assert p1db == pytest.approx(-30.0)


def test_compression_curve_disagrees_with_the_bench(tmp_path):
    power = np.arange(-40, 0, 2.0)
    write_compression(tmp_path, power, 8 - 0.1 * (power + 40), -15.0)
    with pytest.raises(runs.RunError, match="printed"):
        compression.compression_curve(tmp_path)


def test_compression_curve_missing(tmp_path):
    with pytest.raises(runs.RunError, match="cannot read"):
        compression.compression_curve(tmp_path)


def test_compression_curve_garbled(tmp_path):
    write_compression(tmp_path, [-40, -38], [8.0, 7.9], -30.0)
    path = tmp_path / "compression.txt"
    path.write_text(path.read_text().replace("7.9", "7,9"))
    with pytest.raises(runs.RunError, match="no number"):
        compression.compression_curve(tmp_path)
    path.write_text("level gain\n-40 8\n")
    with pytest.raises(runs.RunError, match="header"):
        compression.compression_curve(tmp_path)


# A PENDING ROW STILL PLOTS

MISSED = "lna tt: gain_db=13.4\nrow gain, met on the schematic: 13.4 dB (at least 6) at tt\n" \
         "row rej_src_2g0, missed on the schematic: 2.89 dB (at least 4) at tt\nNot a sign-off.\n"


def test_only_rows_missed():
    assert runs.only_rows_missed(MISSED)


@pytest.mark.parametrize("output", [
    MISSED.replace("missed", "met"),
    MISSED + "error lna: 1 of 1 runs gave no value: the command of bench lna exited with 1\n",
    MISSED + "SIGNOFF ERROR: there is no corner nokit\n",
    "",
])
def test_rows_missed_with_a_broken_run(output):
    assert not runs.only_rows_missed(output)
