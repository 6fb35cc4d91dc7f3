import importlib.util

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import runs
from opal import deck, measure, ngspice, sweep

spec = importlib.util.spec_from_file_location("lna_bench", deck.ROOT / "benches" / "lna.py")
lna = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lna)

CORNER = "tt"
CHECK_DB = 1e-3  # the bench prints 6 significant digits


def read_gains(folder):
    """Frequencies, and each code's gain from the available input to OUTP minus OUTN in dB.

    The available input of the 50 ohm source is half its open-circuit voltage.
    """
    freq = None
    gains = []
    for code in sweep.CODES:
        data = ngspice.read_wrdata(folder / f"wide_{code}.txt", lna.WIDE_SAVED, True)
        if freq is None:
            freq = data["scale"]
        elif data["scale"].shape != freq.shape or not np.allclose(data["scale"], freq, rtol=1e-9, atol=0):
            raise runs.RunError(f"code {code} was swept on another frequency grid")
        gains.append(measure.db((data["v(outp)"] - data["v(outn)"]) / (data["v(src)"] / 2)))
    return freq, np.array(gains)


def check_trimmed(folder, code, printed_gain_db):
    """The wide sweep must give the printed gain from the input pin at the trimmed code and 2.4 GHz."""
    data = ngspice.read_wrdata(folder / f"wide_{code}.txt", lna.WIDE_SAVED, True)
    gain = measure.db(measure.value_at(data["scale"], (data["v(outp)"] - data["v(outn)"]) / data["v(rfin)"],
                                       deck.TONE_HZ))
    if abs(gain - printed_gain_db) > CHECK_DB:
        raise runs.RunError(f"the wide sweep gives {gain:.4f} dB at code {code}, the bench printed {printed_gain_db:.4f} dB")
    return gain


def draw(args):
    folder = runs.simulate("lna", [CORNER], "gain_by_code", redraw=args.redraw)[CORNER]
    printed = runs.figures(folder, ["trimmed_code", "trimmed_gain_db"])
    trimmed = runs.code_of(printed["trimmed_code"])
    check_trimmed(folder, trimmed, printed["trimmed_gain_db"])
    freq, gains = read_gains(folder)
    ghz = freq / 1e9

    # CURVES
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=100)
    colours = plt.get_cmap("viridis", len(gains))
    for code, gain in enumerate(gains):
        ax.plot(ghz, gain, color=colours(code), linewidth=0.9)
    ax.plot(ghz, gains[trimmed], color="black", linewidth=2.6, label=f"code {trimmed}, trimmed")
    for mark in (2.0, 2.4, 2.8):
        ax.axvline(mark, color="0.6", linewidth=0.8, linestyle=":")

    # AXES
    scale = plt.cm.ScalarMappable(cmap=colours, norm=matplotlib.colors.Normalize(-0.5, len(gains) - 0.5))
    bar = fig.colorbar(scale, ax=ax, ticks=range(0, len(gains), 3), pad=0.02)
    bar.set_label("code")
    ax.set_xlim(ghz[0], ghz[-1])
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("gain from the available input (dB)")
    ax.grid(alpha=0.3)
    ax.legend(loc="lower left")
    fig.tight_layout()
    fig.savefig(args.png, dpi=100)

    peak = int(np.argmax(gains[trimmed]))
    print(f"trimmed code {trimmed}: {gains[trimmed][peak]:.2f} dB peak at {ghz[peak]:.2f} GHz, "
          f"{measure.value_at(freq, gains[trimmed], deck.TONE_HZ).real:.2f} dB at 2.4 GHz")


if __name__ == "__main__":
    runs.main(lambda: draw(runs.arguments("Gain against frequency for every code at tt")))
