import importlib.util

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import runs
from opal import deck, measure, ngspice

spec = importlib.util.spec_from_file_location("cal_bench", deck.ROOT / "benches" / "cal.py")
cal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cal)

CORNER = "tt"
WINDOW_S = 5e-9  # 12 periods of the tone
CHECK_US = 1e-3


def read_trace(path, vdd):
    """Code, done and OUTN's amplitude at the tone against time, from the waveforms of a calibration run.

    The amplitude is fitted in consecutive windows of WINDOW_S and given at each window's middle.
    """
    waves = ngspice.read_wrdata(path, cal.SAVED, False)
    t = waves["scale"]
    code = np.zeros(t.size, dtype=int)
    for bit in range(4):
        code |= (waves[f"v(c{bit})"] > vdd / 2).astype(int) << bit

    # ENVELOPE
    count = int((t[-1] - t[0]) / WINDOW_S + 1e-6)
    if count < 1:
        raise runs.RunError(f"{path} spans less than one {WINDOW_S * 1e9:g} ns window")
    starts = t[0] + WINDOW_S * np.arange(count)
    outn = [measure.tone_amplitude(t, waves["v(outn)"], deck.TONE_HZ, start, min(start + WINDOW_S, t[-1]))
            for start in starts]
    return {"time": t, "code": code, "done": waves["v(done)"], "en": waves["v(en_a)"],
            "window": starts + WINDOW_S / 2, "outn": np.array(outn)}


def check_printed(trace, vdd, code, time_us):
    """The trace must end on the printed code, and done must follow en by the printed time."""
    if trace["code"][-1] != code:
        raise runs.RunError(f"the waveforms end on code {trace['code'][-1]}, the bench printed {code}")
    en_at = measure.rise_time(trace["time"], trace["en"], vdd / 2)
    done_at = measure.rise_time(trace["time"], trace["done"], vdd / 2, after=en_at)
    if abs((done_at - en_at) * 1e6 - time_us) > CHECK_US:
        raise runs.RunError(f"done follows en by {(done_at - en_at) * 1e6:.3f} us in the waveforms, "
                            f"the bench printed {time_us:.3f} us")
    return en_at, done_at


def draw(args):
    folder = runs.simulate("cal", [CORNER], "calibration", redraw=args.redraw)[CORNER]
    printed = runs.figures(folder, ["code_0mhz", "time_us_0mhz", "deck_vdd_v"])
    vdd = printed["deck_vdd_v"]
    code = runs.code_of(printed["code_0mhz"])
    trace = read_trace(folder / "ripple_0" / "calibration.txt", vdd)
    en_at, done_at = check_printed(trace, vdd, code, printed["time_us_0mhz"])
    us = trace["time"] * 1e6

    # TRACES
    fig, axes = plt.subplots(3, 1, figsize=(7, 4.5), dpi=100, sharex=True, gridspec_kw={"height_ratios": [2, 2, 1]})
    axes[0].step(us, trace["code"], where="post", color="tab:blue", linewidth=1.2)
    axes[0].set_ylim(-0.8, 15.8)
    axes[0].set_yticks([0, 4, 8, 12, 15])
    axes[0].set_ylabel("code")
    axes[1].plot(trace["window"] * 1e6, trace["outn"] * 1e3, color="tab:green", linewidth=1.2)
    axes[1].set_ylim(bottom=0)
    axes[1].set_ylabel("OUTN at 2.4 GHz\n(mV)")
    axes[2].plot(us, trace["done"], color="tab:purple", linewidth=1.2)
    axes[2].set_yticks([0, vdd])
    axes[2].set_ylabel("done (V)")
    axes[2].set_xlabel("time (us)")
    axes[2].set_xlim(us[0], us[-1])

    # EVENTS
    for ax in axes:
        ax.grid(alpha=0.3)
        for moment in (en_at, done_at):
            ax.axvline(moment * 1e6, color="0.5", linewidth=0.8, linestyle=":")
    axes[0].text(en_at * 1e6, 15.8, " en", fontsize=8, va="top")
    axes[0].text(done_at * 1e6, 15.8, f" code {code}", fontsize=8, va="top")
    fig.align_ylabels(axes)
    fig.tight_layout()
    fig.savefig(args.png, dpi=100)

    kept = trace["window"] > done_at
    print(f"code {code} kept {(done_at - en_at) * 1e6:.3f} us after en, "
          f"OUTN amplitude {np.median(trace['outn'][kept]) * 1e3:.2f} mV after done")


if __name__ == "__main__":
    runs.main(lambda: draw(runs.arguments("Calibration trace at tt: code, OUTN amplitude and done")))
