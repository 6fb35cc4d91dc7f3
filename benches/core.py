from opal import deck, measure, ngspice, sweep


# The bench's own blocks. They stay schematics here, so the row judges the core alone.
FIXTURES = ["opal_bias", "opal_det", "opal_ind"]


def circuit(env):
    """The drawn core alone, with the input match, inductors, bias and the detector as its load."""
    return "\n".join([
        deck.preamble("* opal core alone", env, top=False),
        *[f".include {deck.ROOT / 'spice' / (name + '.spice')}" for name in FIXTURES],
        f"Vdd vdd 0 dc {env['vdd']} ac 0",
        "Iref vdd iref 100u",
        "Vs src 0 dc 0 ac 1",
        "Rs src rfin 50 temp=16.85",
        *[f"XCDC{unit} rfin gl sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2" for unit in range(4)],
        "XLG gl g opal_ind l=17n q=10",
        "XLSA sa 0 opal_ind l=0.4n q=10",
        "XLSB sb 0 opal_ind l=0.4n q=10",
        "XLF xb nt opal_ind l=27n q=10",
        "XCORE vdd 0 g sa sb xb nt vcas outp outn c0 c1 c2 c3 opal_core",
        "XBIAS vdd 0 iref g vcas vbd opal_bias",
        # the samplers stay open, so the detector is only the load that OUTN sees in the whole circuit
        "XDET vdd 0 outn vbd sampa sampb va vb opal_det",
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
