import numpy as np
import pytest

from opal import ngspice, sweep
from tests.test_plots import SWEEP, write_wrdata


def write_code(folder, code, rfin, gain):
    """Sweep files of one code, with RFIN over the source and the pin gain given at 2.0, 2.4 and 2.8 GHz."""
    points = [0, 40, 80]
    at_rfin = np.full(SWEEP.size, 0.5 + 0j)
    at_gain = np.full(SWEEP.size, 1.0 + 0j)
    for index, value_rfin, value_gain in zip(points, rfin, gain):
        at_rfin[index], at_gain[index] = value_rfin, value_gain
    diff = at_gain * at_rfin
    write_wrdata(folder / f"input_{code}.txt", SWEEP, {
        "v(outp)": 0.2 + diff / 2, "v(outn)": 0.2 - diff / 2, "v(rfin)": at_rfin,
        "v(src)": np.full(SWEEP.size, 1 + 0j)})
    write_wrdata(folder / f"supply_{code}.txt", SWEEP, {
        "v(outp)": np.full(SWEEP.size, 0.01 + 0j), "v(outn)": np.full(SWEEP.size, 0j)})


# REJECTION FROM THE PIN AND FROM THE SOURCE

def test_rejection_from_source_counts_the_match(tmp_path):
    # the match passes 0.75 of the source at 2.0 GHz, 0.5 at 2.4 GHz and 0.6 at 2.8 GHz
    write_code(tmp_path, 0, rfin=[0.75, 0.5, 0.6], gain=[1.0, 4.0, 2.0])
    row = sweep.read_code(tmp_path, 0, noise=False)
    assert row["rej_2g0"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert row["rej_2g8"] == pytest.approx(20 * np.log10(2.0), abs=1e-6)
    assert row["rej_src_2g0"] == pytest.approx(20 * np.log10(2.0 / 0.75), abs=1e-6)
    assert row["rej_src_2g8"] == pytest.approx(20 * np.log10(2.0 / 1.2), abs=1e-6)


def test_rejection_from_source_below_the_tone(tmp_path):
    # more gain away from the tone than at it gives negative rejection, not its magnitude
    write_code(tmp_path, 1, rfin=[0.5, 0.5, 0.5], gain=[4.0, 1.0, 2.0])
    row = sweep.read_code(tmp_path, 1, noise=False)
    assert row["rej_src_2g0"] == pytest.approx(-20 * np.log10(4.0), abs=1e-6)
    assert row["rej_src_2g8"] == pytest.approx(-20 * np.log10(2.0), abs=1e-6)


def test_rejection_missing_sweep(tmp_path):
    write_code(tmp_path, 0, rfin=[0.75, 0.5, 0.6], gain=[1.0, 4.0, 2.0])
    with pytest.raises(ngspice.OutputError):
        sweep.read_code(tmp_path, 1, noise=False)


def test_rejection_garbled_sweep(tmp_path):
    write_code(tmp_path, 0, rfin=[0.75, 0.5, 0.6], gain=[1.0, 4.0, 2.0])
    path = tmp_path / "input_0.txt"
    path.write_text(path.read_text().replace("v(src)", "v(sink)"))
    with pytest.raises(ngspice.OutputError):
        sweep.read_code(tmp_path, 0, noise=False)
