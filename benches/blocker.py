import math

from opal import deck, measure, ngspice, sweep

BLOCKER_HZ = 2.0e9
WANTED_DBM = -40.0
BLOCKER_DBM = -15.0
STEP_PS = 8
STOP_S = 61e-9
# A 2.5 ns span holds exactly 6 periods of the tone and 5 of the blocker. The fit at 2.4 GHz is
# blind to the blocker only over such whole spans, so the window and its halves are multiples of it.
WINDOW_S = (40e-9, 60e-9)
SOURCE_RTOL = 0.01
SETTLED_DB = 0.05
NAMES = ["v(outp)", "v(outn)", "v(src)", "v(rfin)"]


def source_peak_v(dbm):
    """Open-circuit peak of a 50 ohm source that makes dbm available."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def transient_deck(env, code):
    vdd = env["vdd"]
    lines = [
        deck.preamble("* opal gain under a blocker", env),

        "* SUPPLY AND REFERENCE",
        f"Vdd vdd 0 dc {vdd}",
        "Iref vdd iref 100u",

        "* WANTED TONE AND BLOCKER",
        f"Vs src blk sin(0 {source_peak_v(WANTED_DBM)} {deck.TONE_HZ})",
        f"Vblock blk 0 sin(0 0 {BLOCKER_HZ})",
        "Rs src rfin 50",

        "* CIRCUIT",
        f"Cmixp outp 0 {deck.LOAD_F}",
        f"Cmixn outn 0 {deck.LOAD_F}",
        "XTOP vdd 0 rfin iref outp outn c0 c1 c2 c3 sampa sampb strb cmp sense opal_top",
        sweep.code_sources(vdd),
        ".save v(vdd) " + " ".join(NAMES),

        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for bit in range(4):
        lines.append(f"alter vcode{bit} = {vdd if (code >> bit) & 1 else 0}")
    lines += [
        "op",
        "print v(vdd)",
        "echo deck_temperature $temp",
        f"tran {STEP_PS}p {STOP_S} 0 {STEP_PS}p",
        "wrdata clean.txt " + " ".join(NAMES),
        f"alter @vblock[sin] = [ 0 {source_peak_v(BLOCKER_DBM)} {BLOCKER_HZ} ]",
        f"tran {STEP_PS}p {STOP_S} 0 {STEP_PS}p",
        "wrdata blocked.txt " + " ".join(NAMES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def amplitudes(waves, window):
    """Tone amplitudes of one run over a window of whole periods of both tones."""
    start, stop = window
    for freq in (deck.TONE_HZ, BLOCKER_HZ):
        periods = (stop - start) * freq
        if periods < 0.5 or abs(periods - round(periods)) > 1e-6:
            raise ValueError(f"window {start:g} to {stop:g} s holds {periods:.3f} periods at {freq:g} Hz")
    t = waves["scale"]
    diff = waves["v(outp)"] - waves["v(outn)"]
    return {
        "source": measure.tone_amplitude(t, waves["v(src)"], deck.TONE_HZ, start, stop),
        "blocker": measure.tone_amplitude(t, waves["v(src)"], BLOCKER_HZ, start, stop),
        "pin": measure.tone_amplitude(t, waves["v(rfin)"], deck.TONE_HZ, start, stop),
        "out": measure.tone_amplitude(t, diff, deck.TONE_HZ, start, stop),
    }


def gain_loss_db(clean, blocked):
    """Drop of the gain from the source EMF to the output at 2.4 GHz, positive for a loss.

    The gain is referred to the source, not to the pin, so that a shift of the input match under
    the blocker counts as loss.
    """
    for levels in (clean, blocked):
        if not (levels["source"] > 0 and levels["out"] > 0):
            raise ValueError("no wanted tone at the source or at the output")
    return float(measure.db(clean["out"] / clean["source"]) - measure.db(blocked["out"] / blocked["source"]))


def check_run(waves, blocker_v, name):
    """The sources must be as asked, and the output settled over the window."""
    levels = amplitudes(waves, WINDOW_S)
    wanted_v = source_peak_v(WANTED_DBM)
    if abs(levels["source"] - wanted_v) > SOURCE_RTOL * wanted_v:
        raise deck.BenchError(f"{name} run has {levels['source'] * 1e3:.3f} mV of wanted tone, asked {wanted_v * 1e3:.3f} mV")
    if abs(levels["blocker"] - blocker_v) > SOURCE_RTOL * source_peak_v(BLOCKER_DBM):
        raise deck.BenchError(f"{name} run has {levels['blocker'] * 1e3:.3f} mV of blocker, asked {blocker_v * 1e3:.3f} mV")

    start, stop = WINDOW_S
    middle = (start + stop) / 2
    first = amplitudes(waves, (start, middle))["out"]
    second = amplitudes(waves, (middle, stop))["out"]
    if abs(measure.db(second / first)) > SETTLED_DB:
        raise deck.BenchError(f"{name} run is not settled, output tone moves {measure.db(second / first):.3f} dB across the window")
    return levels


def main():
    env = deck.corner()

    # TRIMMED CODE
    table, _ = sweep.run(env, noise=False)
    code = sweep.worst_codes(table)[0]

    # TRANSIENTS
    work = env["dir"]
    output = ngspice.run(transient_deck(env, code), work, "blocker")
    conditions = sweep.conditions_of(output)
    deck.check_conditions(conditions, env)
    clean = check_run(ngspice.read_wrdata(work / "clean.txt", NAMES, False), 0.0, "clean")
    blocked = check_run(ngspice.read_wrdata(work / "blocked.txt", NAMES, False), source_peak_v(BLOCKER_DBM), "blocked")

    # FIGURES
    ngspice.emit("gain_loss_db", gain_loss_db(clean, blocked))
    ngspice.emit("trimmed_code", code)
    ngspice.emit("gain_db", measure.db(clean["out"] / clean["pin"]))
    ngspice.emit("blocked_gain_db", measure.db(blocked["out"] / blocked["pin"]))
    deck.emit_run(conditions)


if __name__ == "__main__":
    deck.run_bench("blocker", main)
