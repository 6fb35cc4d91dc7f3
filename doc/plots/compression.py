import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import runs
from opal import model

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_lowrc_hot"]
P1DB_LIMIT_DBM = -20.0
CHECK_DB = 0.01  # the bench prints 6 significant digits


def compression_curve(folder):
    """Available input power and gain from the model bench's compression.txt, and its printed P1dB."""
    path = folder / "compression.txt"
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise runs.RunError(f"cannot read {path}: {error}") from error
    if lines[0].split() != ["available_dbm", "gain_db"]:
        raise runs.RunError(f"{path} does not begin with its header")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise runs.RunError(f"{path} holds a value that is no number: {error}") from error
    if len(rows) < 2 or any(len(row) != 2 for row in rows):
        raise runs.RunError(f"{path} needs two columns and at least two levels")
    power, gain = (np.array(column) for column in zip(*rows))
    printed = runs.figures(folder, ["p1db_dbm"])["p1db_dbm"]
    found = model.p1db(power, gain)
    if abs(found - printed) > CHECK_DB:
        raise runs.RunError(f"{path} gives a P1dB of {found:.3f} dBm, the bench printed {printed:.3f} dBm")
    return power, gain, printed


def draw(args):
    folders = runs.simulate("model", CORNERS, "compression", jobs=2, redraw=args.redraw)
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=100)
    for corner in CORNERS:
        power, gain, p1db = compression_curve(folders[corner])
        line, = ax.plot(power, gain - gain[0], marker=".", linewidth=1, label=f"{corner}, P1dB {p1db:.1f} dBm")
        ax.plot([p1db], [-1], marker="o", color=line.get_color())
    ax.axhline(-1, color="grey", linestyle=":", linewidth=1)
    ax.axvline(P1DB_LIMIT_DBM, color="tab:red", linestyle="--", linewidth=1.2)
    ax.text(P1DB_LIMIT_DBM + 0.3, -5.5, "min -20 dBm", color="tab:red", fontsize=8)
    ax.set_xlabel("available input power at 2.4 GHz (dBm)")
    ax.set_ylabel("gain against small-signal gain (dB)")
    ax.set_ylim(-6, 0.5)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(args.png, dpi=100)


if __name__ == "__main__":
    runs.main(lambda: draw(runs.arguments("Compression of the model at 2.4 GHz by corner")))
