import importlib.util
import pathlib

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "blocker.py"
spec = importlib.util.spec_from_file_location("blocker_bench", BENCH)
blocker = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocker)

T = np.arange(0, 61e-9, 4e-12)
WINDOW = (40e-9, 60e-9)


def waves(wanted_v, gain, blocker_v=0.1125, blocker_gain=0.8):
    """A run with the tone and the blocker at the source, their sum at the pin and a differential output."""
    wanted = np.sin(2 * np.pi * 2.4e9 * T + 0.3)
    interferer = np.sin(2 * np.pi * 2.0e9 * T - 1.1)
    diff = gain * wanted_v * np.cos(2 * np.pi * 2.4e9 * T) + blocker_gain * blocker_v * interferer
    return {
        "scale": T,
        "v(src)": wanted_v * wanted + blocker_v * interferer,
        "v(rfin)": 0.5 * (wanted_v * wanted + blocker_v * interferer),
        "v(outp)": 1.2 + diff / 2,
        "v(outn)": 1.2 - diff / 2,
    }


# SOURCE LEVELS

def test_source_peak():
    assert blocker.source_peak_v(0) == pytest.approx(0.63246, rel=1e-4)
    assert blocker.source_peak_v(-40) == pytest.approx(6.3246e-3, rel=1e-4)
    assert blocker.source_peak_v(-15) == pytest.approx(0.11247, rel=1e-4)


# TONE FITS

def test_amplitudes():
    levels = blocker.amplitudes(waves(6.3e-3, 4.0), WINDOW)
    assert levels["source"] == pytest.approx(6.3e-3, rel=2e-3)
    assert levels["blocker"] == pytest.approx(0.1125, rel=2e-3)
    assert levels["pin"] == pytest.approx(3.15e-3, rel=2e-3)
    assert levels["out"] == pytest.approx(25.2e-3, rel=2e-3)


def test_blocker_alone():
    levels = blocker.amplitudes(waves(0.0, 4.0), WINDOW)
    assert levels["source"] < 1e-6
    assert levels["out"] < 1e-6


@pytest.mark.parametrize("window", [(40e-9, 42e-9), (40e-9, 59.5e-9), (40e-9, 40e-9)])
def test_partial_periods_refused(window):
    with pytest.raises(ValueError, match="periods"):
        blocker.amplitudes(waves(6.3e-3, 4.0), window)


# GAIN LOSS

def test_gain_loss():
    clean = blocker.amplitudes(waves(6.3e-3, 4.0, blocker_v=0.0), WINDOW)
    blocked = blocker.amplitudes(waves(6.3e-3, 2.8), WINDOW)
    assert blocker.gain_loss_db(clean, blocked) == pytest.approx(3.098, abs=0.01)
    assert blocker.gain_loss_db(blocked, clean) == pytest.approx(-3.098, abs=0.01)


def test_gain_loss_refused():
    clean = blocker.amplitudes(waves(6.3e-3, 4.0), WINDOW)
    with pytest.raises(ValueError, match="no wanted tone"):
        blocker.gain_loss_db(clean, dict(clean, out=0.0))
    with pytest.raises(ValueError, match="no wanted tone"):
        blocker.gain_loss_db(dict(clean, source=0.0), clean)
    with pytest.raises(KeyError):
        blocker.gain_loss_db(clean, {"source": 6.3e-3})


# RUN CHECKS

WANTED_V = blocker.source_peak_v(blocker.WANTED_DBM)
BLOCKER_V = blocker.source_peak_v(blocker.BLOCKER_DBM)


def test_check_run():
    levels = blocker.check_run(waves(WANTED_V, 4.0, BLOCKER_V), BLOCKER_V, "blocked")
    assert levels["out"] == pytest.approx(4.0 * WANTED_V, rel=2e-3)
    levels = blocker.check_run(waves(WANTED_V, 4.0, 0.0), 0.0, "clean")
    assert levels["out"] == pytest.approx(4.0 * WANTED_V, rel=2e-3)


def test_check_run_sources_refused():
    with pytest.raises(blocker.deck.BenchError, match="blocker"):
        blocker.check_run(waves(WANTED_V, 4.0, 0.0), BLOCKER_V, "blocked")
    with pytest.raises(blocker.deck.BenchError, match="blocker"):
        blocker.check_run(waves(WANTED_V, 4.0, BLOCKER_V), 0.0, "clean")
    with pytest.raises(blocker.deck.BenchError, match="wanted"):
        blocker.check_run(waves(0.5 * WANTED_V, 4.0, BLOCKER_V), BLOCKER_V, "blocked")


def test_check_run_unsettled_refused():
    # 2 % of gain drift across the window moves the halves by about 0.09 dB
    drifting = 4.0 * (1 + 0.02 * (T - WINDOW[0]) / (WINDOW[1] - WINDOW[0]))
    with pytest.raises(blocker.deck.BenchError, match="not settled"):
        blocker.check_run(waves(WANTED_V, drifting, BLOCKER_V), BLOCKER_V, "blocked")


# GARBLED RUNS

def test_garbled_run_refused():
    run = waves(6.3e-3, 4.0)
    run["v(outp)"][9000] = np.nan
    with pytest.raises(ValueError, match="nan"):
        blocker.amplitudes(run, WINDOW)

    short = {name: values[:12000] for name, values in waves(6.3e-3, 4.0).items()}
    with pytest.raises(ValueError, match="not inside"):
        blocker.amplitudes(short, WINDOW)

    missing = waves(6.3e-3, 4.0)
    del missing["v(rfin)"]
    with pytest.raises(KeyError):
        blocker.amplitudes(missing, WINDOW)
