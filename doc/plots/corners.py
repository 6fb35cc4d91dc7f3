import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import runs
from opal import deck, sweep

LIMITS_FILE = deck.ROOT / "signoff" / "opal.limits.toml"
CHECK_DB = 1e-3  # the bench prints 6 significant digits
PANELS = [  # quantity, its row in the limits file, axis label
    ("gain", "gain", "gain (dB)"),
    ("nf", "nf", "noise figure (dB)"),
    ("rej_2g0", "rej_2g0", "rejection at 2.0 GHz (dB)"),
    ("rej_2g8", "rej_2g8", "rejection at 2.8 GHz (dB)"),
]


def specification(path):
    """Corner names, and the bound of each row as (min or max, value), from a limits file."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise runs.RunError(f"cannot read {path}: {error}") from error
    corners = [corner["name"] for corner in table.get("corner", [])]
    if not corners:
        raise runs.RunError(f"{path} names no corner")
    limits = {}
    for row in table.get("spec", []):
        bounds = [(kind, row[kind]) for kind in ("min", "max") if kind in row]
        if len(bounds) == 1:
            limits[row["name"]] = bounds[0]
    return corners, limits


def at_trimmed_code(folder):
    """Trimmed code, gain, rejections and noise figure at that code, from one lna run folder.

    Gain and noise figure are the bench's printed figures. It prints the rejections only as the worst
    over several codes, so those at the trimmed code are read back from its sweep files.
    """
    printed = runs.figures(folder, ["trimmed_code", "trimmed_gain_db", "trimmed_nf_db"])
    code = runs.code_of(printed["trimmed_code"])
    row = sweep.read_code(folder, code, noise=False)
    if abs(row["gain"] - printed["trimmed_gain_db"]) > CHECK_DB:
        raise runs.RunError(f"the sweep files of {folder} give {row['gain']:.4f} dB at code {code}, "
                            f"the bench printed {printed['trimmed_gain_db']:.4f} dB")
    return {"code": code, "gain": printed["trimmed_gain_db"], "nf": printed["trimmed_nf_db"],
            "rej_2g0": row["rej_2g0"], "rej_2g8": row["rej_2g8"]}


def draw(args):
    corners, limits = specification(LIMITS_FILE)
    missing = [row for _, row, _ in PANELS if row not in limits]
    if missing:
        raise runs.RunError(f"{LIMITS_FILE} has no single bound for " + " ".join(missing))
    folders = runs.simulate("lna", corners, "corners", jobs=2, redraw=args.redraw)
    results = [at_trimmed_code(folders[corner]) for corner in corners]

    # PANELS
    fig, axes = plt.subplots(2, 2, figsize=(7, 4.5), dpi=100, sharex=True)
    places = range(len(corners))
    for ax, (quantity, row, label) in zip(axes.flat, PANELS):
        values = [result[quantity] for result in results]
        kind, bound = limits[row]
        ax.plot(places, values, marker="o", color="tab:blue", linewidth=1)
        ax.axhline(bound, color="tab:red", linestyle="--", linewidth=1.2)
        ax.text(len(corners) - 0.6, bound, f"{kind} {bound:g}", color="tab:red", fontsize=8,
                ha="right", va="bottom" if kind == "min" else "top")
        low, high = min(values + [bound]), max(values + [bound])
        ax.set_ylim(low - 0.15 * (high - low) - 0.2, high + 0.15 * (high - low) + 0.2)
        ax.set_ylabel(label, fontsize=9)
        ax.grid(alpha=0.3)
    for place, result in zip(places, results):
        axes[0, 0].annotate(f"code {result['code']}", (place, result["gain"]), textcoords="offset points",
                            xytext=(0, -13), ha="center", fontsize=8)
    for ax in axes[1]:
        ax.set_xticks(list(places), corners, rotation=20, ha="right")
        ax.set_xlim(-0.5, len(corners) - 0.5)
    fig.tight_layout()
    fig.savefig(args.png, dpi=100)

    for corner, result in zip(corners, results):
        print(f"{corner}: code {result['code']}, gain {result['gain']:.2f} dB, rejection {result['rej_2g0']:.2f} "
              f"and {result['rej_2g8']:.2f} dB, noise figure {result['nf']:.2f} dB")


if __name__ == "__main__":
    runs.main(lambda: draw(runs.arguments("Gain, rejection and noise figure at the trimmed code by corner")))
