import pathlib

from opal import deck, measure, ngspice, sweep

MID_CODE = 7
WIDE_START_HZ = 1.5e9
WIDE_STOP_HZ = 3.5e9
WIDE_POINTS = 201  # 10 MHz grid
WIDE_SAVED = ["v(outp)", "v(outn)", "v(rfin)", "v(src)"]
NOISE_SOURCES = {
    "rs": "source",
    "xtop.xcore.xm1a": "m1a",
    "xtop.xcore.xm1b": "m1b",
    "xtop.xcore.xm2a": "m2a",
    "xtop.xcore.xm2b": "m2b",
    "xtop.xcore.xm3a": "m3a",
    "xtop.xcore.xm3b": "m3b",
    "xtop.xcore.xrla": "rla",
    "xtop.xcore.xrlb": "rlb",
    "xtop.xlg.r1": "lg",
    "xtop.xlf.r1": "lf",
    "xtop.xlsa.r1": "lsa",
    "xtop.xlsb.r1": "lsb",
    "xtop.xbias.xrg": "rbig",
}


def core_devices(text):
    """Each instance of opal_core in a netlist, with the set of its first three nets."""
    devices = {}
    inside = False
    for line in text.lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "opal_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("x"):
            devices[words[0]] = frozenset(words[1:4])
    return devices


def schematic_names(env):
    """The schematic's name of each device in the simulated core.

    The extracted core numbers its devices, one for each finger, so they are matched to the schematic
    by the nets they touch.
    """
    schematic = core_devices((deck.ROOT / "spice" / "opal_core.spice").read_text())
    by_nets = {nets: name for name, nets in schematic.items()}
    simulated = core_devices(pathlib.Path(env["netlist"]).read_text())
    return {f"xtop.xcore.{name}": f"xtop.xcore.{by_nets[nets]}" for name, nets in simulated.items() if nets in by_nets}


def write_wide_sweep(env):
    """Each code's response from 1.5 to 3.5 GHz, left as wide_CODE.txt in the run folder for the datasheet."""
    vdd = env["vdd"]
    steps = ["set wr_singlescale", "set wr_vecnames", "echo deck_temperature $temp"]
    for code in sweep.CODES:
        steps += [f"alter vcode{bit} = {vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
        steps += [
            f"ac lin {WIDE_POINTS} {WIDE_START_HZ} {WIDE_STOP_HZ}",
            f"wrdata wide_{code}.txt " + " ".join(WIDE_SAVED),
            "destroy all",
        ]
    text = "\n".join([
        deck.preamble("* opal wide sweep", env),
        deck.harness(env),
        ".options sparse",  # the solver of the main sweep, so both agree where they overlap
        sweep.code_sources(vdd),
        ".control",
        *steps,
        ".endc",
        ".end",
    ])
    output = ngspice.run(text, env["dir"], "wide")
    deck.check_temperature(output, env)


def main():
    env = deck.corner()
    table, conditions = sweep.run(env)
    trimmed, best, codes = sweep.worst_codes(table)

    # ROWS
    # Calibration may keep any code within one LSB of the highest-gain code, so each row takes the
    # worst of those codes and of the code that the FSM's own criterion picks.
    rows = [table[code] for code in codes]
    ngspice.emit("gain_db", min(row["gain"] for row in rows))
    ngspice.emit("rej_2g0_db", min(row["rej_2g0"] for row in rows))
    ngspice.emit("rej_2g8_db", min(row["rej_2g8"] for row in rows))
    ngspice.emit("rej_src_2g0_db", min(row["rej_src_2g0"] for row in rows))
    ngspice.emit("rej_src_2g8_db", min(row["rej_src_2g8"] for row in rows))
    ngspice.emit("psrr_db", min(row["psrr"] for row in rows))
    ngspice.emit("nf_db", max(row["nf"] for row in rows))
    ngspice.emit("s11_db", max(row["s11"] for row in rows))

    # TRIM
    outn = [row["outn"] for row in table]
    gain = [row["gain"] for row in table]
    ngspice.emit("trimmed_code", trimmed)
    ngspice.emit("highest_gain_code", best)
    ngspice.emit("lowest_outn_position", measure.fractional_peak(outn, "min"))
    ngspice.emit("highest_gain_position", measure.fractional_peak(gain, "max"))
    ngspice.emit("criterion_gap_lsb", measure.fractional_peak(gain, "max") - measure.fractional_peak(outn, "min"))
    ngspice.emit("code_gap", abs(best - trimmed))
    ngspice.emit("contrast_one_pct", 100 * measure.contrast(outn, trimmed, 1))
    ngspice.emit("contrast_two_pct", 100 * measure.contrast(outn, trimmed, 2))
    ngspice.emit("trimmed_gain_db", table[trimmed]["gain"])
    ngspice.emit("trimmed_nf_db", table[trimmed]["nf"])

    # NOISE SHARES AT THE TRIMMED CODE
    names = schematic_names(env)
    shares = {}
    for name, share in table[trimmed]["noise_shares"].items():
        # a drawn poly resistor makes its noise one level down, in the kit's own subcircuit
        instance = next((names[head] for head in (name, name.rpartition(".")[0]) if head in names), name)
        shares[instance] = shares.get(instance, 0.0) + share
    for name, label in NOISE_SOURCES.items():
        ngspice.emit(f"noise_pct_{label}", 100 * shares.pop(name, 0.0))
    ngspice.emit("noise_pct_other", 100 * sum(shares.values()))

    # UNTRIMMED
    mid = table[MID_CODE]
    ngspice.emit("untrimmed_gain_db", mid["gain"])
    ngspice.emit("untrimmed_rej_2g0_db", mid["rej_2g0"])
    ngspice.emit("untrimmed_rej_2g8_db", mid["rej_2g8"])
    ngspice.emit("untrimmed_rej_src_2g0_db", mid["rej_src_2g0"])
    ngspice.emit("untrimmed_rej_src_2g8_db", mid["rej_src_2g8"])
    ngspice.emit("untrimmed_nf_db", mid["nf"])

    deck.emit_run(conditions)

    # WIDE SWEEP
    # It runs after the figures, so cpu_s keeps counting the sweep of the rows alone.
    write_wide_sweep(env)


if __name__ == "__main__":
    deck.run_bench("lna", main)
