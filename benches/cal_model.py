import argparse
import concurrent.futures

import numpy as np

from benches import blocker, cal
from opal import deck, fit, measure, model, ngspice

TONE_LEVELS_DBM = [-40, -35, -30, -25, -20, -15, -10, -5]
SWEEP_LEVELS_DBM = list(range(-40, 1))
SPECTRUM_STOP_S = 1.01e-6
SPECTRUM_WINDOW_S = (10e-9, 1.01e-6)  # 1 us, whole periods of both tones and a 1 MHz grid
TOP_LINE = "XTOP vdd 0 rfin iref outp outn c0 c1 c2 c3 sampa sampb strb cmp sense opal_top"


def with_model(text, env, osdi, values):
    """A whole-circuit deck with the model in place of the LNA's transistors."""
    if text.count(TOP_LINE) != 1:
        raise deck.BenchError("the deck has no single top-level instance to replace")
    top = fit.model_top(env, osdi, values)
    return text.replace(TOP_LINE, top + "\n" + TOP_LINE.replace("opal_top", "opal_top_model"))


# TONE LEVELS

def calibrate(env, osdi, values, tone_dbm):
    """One whole calibration with the FSM, at one tone level."""
    work = env["dir"] / f"tone_{tone_dbm:+g}dbm"
    text = with_model(cal.transient_deck(env, 8.0, 0.0, tone_dbm), env, osdi, values)
    output = ngspice.run(text, work, "calibration")
    deck.check_temperature(output, env)
    waves = ngspice.read_wrdata(work / "calibration.txt", cal.SAVED, False)
    verdict = cal.judge(env, waves)
    cal.write_decisions(work / "decisions.txt", verdict["decisions"])
    return verdict


def tone_levels(env, osdi, values, reference, workers):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        verdicts = list(pool.map(lambda level: calibrate(env, osdi, values, level), TONE_LEVELS_DBM))
    for level, verdict in zip(TONE_LEVELS_DBM, verdicts):
        tag = f"{abs(level)}dbm"
        ngspice.emit(f"code_{tag}", verdict["code"])
        ngspice.emit(f"code_error_lsb_{tag}", abs(verdict["code"] - reference))
        ngspice.emit(f"margin_mv_{tag}", verdict["margin_mv"])
        ngspice.emit(f"wrong_decisions_{tag}", verdict["wrong"])
        ngspice.emit(f"time_us_{tag}", verdict["time_us"])
        ngspice.emit(f"gain_db_{tag}", verdict["gain_db"])


# POWER SWEEP

def power_sweep(env, osdi, values, code):
    """Gain from the available input to OUTP minus OUTN at 2.4 GHz, 1 dB a step."""
    gains, rows = fit.model_tones(env, osdi, values, code, SWEEP_LEVELS_DBM, "sweep")
    (env["dir"] / "sweep" / "sweep.txt").write_text("available_dbm gain_db output_dbv\n" + "".join(
        f"{level} {gain:.4f} {measure.db(row['diff']):.4f}\n" for level, gain, row in zip(SWEEP_LEVELS_DBM, gains, rows)))
    ngspice.emit("small_signal_gain_db", gains[0])
    ngspice.emit("p1db_dbm", model.p1db(SWEEP_LEVELS_DBM, gains))
    for level, gain in zip(SWEEP_LEVELS_DBM, gains):
        if level % 5 == 0:
            ngspice.emit(f"gain_db_{abs(level)}dbm", gain)


# BLOCKER SPECTRUM

def spectrum(env, osdi, values, code):
    """A -15 dBm blocker at 2.0 GHz beside a -40 dBm tone, over 1 us of OUTP minus OUTN."""
    text = blocker.transient_deck(env, code)
    text = text.replace(f"tran {blocker.STEP_PS}p {blocker.STOP_S} 0 {blocker.STEP_PS}p",
                        f"tran {blocker.STEP_PS}p {SPECTRUM_STOP_S} 0 {blocker.STEP_PS}p")
    work = env["dir"] / "spectrum"
    output = ngspice.run(with_model(text, env, osdi, values), work, "spectrum")
    deck.check_temperature(output, env)
    clean = ngspice.read_wrdata(work / "clean.txt", blocker.NAMES, False)
    blocked = ngspice.read_wrdata(work / "blocked.txt", blocker.NAMES, False)
    levels = {name: blocker.amplitudes(waves, SPECTRUM_WINDOW_S) for name, waves in
              [("clean", clean), ("blocked", blocked)]}
    ngspice.emit("gain_loss_db", blocker.gain_loss_db(levels["clean"], levels["blocked"]))

    # LINES
    t = blocked["scale"]
    diff = blocked["v(outp)"] - blocked["v(outn)"]
    start, stop = SPECTRUM_WINDOW_S
    lines = {"tone": deck.TONE_HZ, "blocker": blocker.BLOCKER_HZ, "im3_low": 1.6e9, "im3_high": 2.8e9,
             "second_blocker": 4.0e9}
    found = {name: measure.tone_amplitude(t, diff, freq, start, stop) for name, freq in lines.items()}
    for name, amplitude in found.items():
        ngspice.emit(f"{name}_dbv", measure.db(amplitude))
    pin = measure.tone_amplitude(t, blocked["v(rfin)"], blocker.BLOCKER_HZ, start, stop)
    ngspice.emit("blocker_gain_db", measure.db(found["blocker"] / pin))

    # FULL SPECTRUM
    grid = np.linspace(start, stop, 2**17, endpoint=False)
    samples = np.interp(grid, t, diff)
    window = np.hanning(grid.size)
    amplitude = 2 * np.abs(np.fft.rfft(samples * window)) / window.sum()
    freq = np.fft.rfftfreq(grid.size, grid[1] - grid[0])
    keep = freq <= 6e9
    np.savetxt(work / "spectrum.txt", np.column_stack([freq[keep], measure.db(amplitude[keep] + 1e-30)]),
               header="freq_hz amplitude_dbv", comments="")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["tones", "sweep", "spectrum"])
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    env = deck.corner()
    if not cal.COSIM.is_file():
        raise deck.BenchError(f"{cal.COSIM} is missing, run make cosim")
    osdi, values, table, conditions = fit.fitted_model(env)
    code = measure.lowest_code([row["outn"] for row in table])
    reference = measure.highest_code([row["gain"] for row in table])
    ngspice.emit("reference_code", reference)
    ngspice.emit("trimmed_code", code)

    if args.record == "tones":
        tone_levels(env, osdi, values, reference, args.workers)
    elif args.record == "sweep":
        power_sweep(env, osdi, values, code)
    else:
        spectrum(env, osdi, values, code)
    deck.emit_run(conditions)


if __name__ == "__main__":
    deck.run_bench("cal_model", main)
