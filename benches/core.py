from opal import deck, measure, ngspice, sweep


# schematic fixtures, so the row judges the core alone
FIXTURES = ["opal_bias", "opal_det", "opal_ind"]
# input match, notch inductor and parasitic estimates, read from the top level so they are set once
TOP_PARTS = ("XCDC", "XLG", "XLSA", "XLSB", "XLF", "RPAR", "CPAR")


def top_parts():
    """The top level's match, notch inductor and estimate lines, with VSS as the bench's ground."""
    lines = []
    for line in (deck.ROOT / "spice" / "opal_top.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith(TOP_PARTS):
            lines.append(" ".join("0" if word.upper() == "VSS" else word for word in words))
    missing = [part for part in TOP_PARTS if not any(line.upper().startswith(part) for line in lines)]
    if missing:
        raise deck.BenchError("opal_top.spice has no " + ", ".join(missing))
    return lines


def circuit(env):
    """The drawn core alone, with the input match, inductors, bias and the detector as its load."""
    return "\n".join([
        deck.preamble("* opal core alone", env, top=False),
        *[f".include {deck.ROOT / 'spice' / (name + '.spice')}" for name in FIXTURES],
        f"Vdd vdd 0 dc {env['vdd']} ac 0",
        "Iref vdd iref 100u",
        "Vs src 0 dc 0 ac 1",
        "Rs src rfin 50",
        *top_parts(),
        "XCORE vdd 0 g sa sb xb nt vcas g3 vg2 g2 outp outn c0 c1 c2 c3 opal_core",
        "XBIAS vdd 0 iref g vcas vbd vdrv opal_bias",
        # DRAIN returns to VDD in place of the gain stage, and SENSE is low as after calibration, so the
        # detector is only the load that OUTN sees
        "XDET vdd 0 outnd vbd 0 vdd opal_det",
        f"Cmixp outp 0 {deck.LOAD_F}",
        f"Cmixn outn 0 {deck.LOAD_F}",
    ])


def main():
    env = deck.corner()
    table, conditions = sweep.run(env, noise=False, circuit=circuit(env))

    # the FSM keeps the code of lowest OUTN
    trimmed = measure.lowest_code([row["outn"] for row in table])
    ngspice.emit("gain_db", table[trimmed]["gain"])
    ngspice.emit("trimmed_code", trimmed)
    ngspice.emit("highest_gain_code", measure.highest_code([row["gain"] for row in table]))
    ngspice.emit("rej_2g0_db", table[trimmed]["rej_2g0"])
    ngspice.emit("rej_2g8_db", table[trimmed]["rej_2g8"])
    deck.emit_run(conditions)


if __name__ == "__main__":
    deck.run_bench("core", main)
