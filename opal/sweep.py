import re

import numpy as np

from opal import deck, measure, ngspice

CODES = range(16)
F_START = 2.0e9
F_STOP = 2.8e9
POINTS = 81  # 10 MHz grid, which holds 2.0, 2.3, 2.4, 2.5 and 2.8 GHz exactly


def code_sources(vdd):
    """Static code inputs through 100 ohm, with the sample, strobe and sense inputs low."""
    lines = []
    for bit in range(4):
        lines.append(f"Vcode{bit} code{bit} 0 0")
        lines.append(f"Rcode{bit} code{bit} c{bit} 100")
    for name in ["sampa", "sampb", "strb", "sense"]:
        lines.append(f"V{name} {name} 0 0")
    return "\n".join(lines)


def control(vdd, noise=True):
    """For each code: AC from the input, AC from VDD, and noise at the tone."""
    steps = [
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "print v(vdd)",
        "echo deck_temperature $temp",
    ]
    for code in CODES:
        for bit in range(4):
            steps.append(f"alter vcode{bit} = {vdd if (code >> bit) & 1 else 0}")
        steps += [
            "alter vs acmag=1",
            "alter vdd acmag=0",
            f"ac lin {POINTS} {F_START} {F_STOP}",
            f"wrdata input_{code}.txt v(outp) v(outn) v(rfin) v(src)",
            "alter vs acmag=0",
            "alter vdd acmag=1",
            f"ac lin {POINTS} {F_START} {F_STOP}",
            f"wrdata supply_{code}.txt v(outp) v(outn)",
            "alter vs acmag=1",
            "alter vdd acmag=0",
        ]
        if noise:
            steps += [
                f"noise v(outp,outn) vs lin 1 {deck.TONE_HZ} {deck.TONE_HZ} 1",
                f"print all > noise_{code}.txt",
            ]
        steps.append("destroy all")
    return "\n".join(steps)


def run(env, noise=True, circuit=None):
    """Run the sweep at the corner and return the per-code table.

    circuit holds the title, models and the netlist around the sources, by default the
    whole top level in its harness.
    """
    if circuit is None:
        circuit = "\n".join([deck.preamble("* opal small-signal sweep", env), deck.harness(env)])
    text = "\n".join([
        circuit,
        ".options sparse",  # KLU gives wrong .noise results
        code_sources(env["vdd"]),
        ".control",
        control(env["vdd"], noise),
        ".endc",
        ".end",
    ])
    work = env["dir"]
    output = ngspice.run(text, work, "sweep")
    conditions = conditions_of(output)
    deck.check_conditions(conditions, env)
    table = [read_code(work, code, noise) for code in CODES]
    return table, conditions


def conditions_of(output):
    """The operating supply and temperature that ngspice reports."""
    vdd = re.search(r"^v\(vdd\)\s*=\s*(\S+)", output, re.M)
    temp = re.search(r"^deck_temperature\s+(\S+)", output, re.M)
    if not vdd or not temp:
        raise deck.BenchError("ngspice did not report its supply and temperature")
    return {"vdd_v": float(vdd.group(1)), "temp_c": float(temp.group(1))}


def read_code(work, code, noise):
    """Figures of one code from its wrdata and noise files."""
    data = ngspice.read_wrdata(work / f"input_{code}.txt", ["v(outp)", "v(outn)", "v(rfin)", "v(src)"], True)
    supply = ngspice.read_wrdata(work / f"supply_{code}.txt", ["v(outp)", "v(outn)"], True)
    freq = data["scale"]
    diff = data["v(outp)"] - data["v(outn)"]
    h_in = diff / data["v(rfin)"]
    h_source = diff / data["v(src)"]
    h_vdd = supply["v(outp)"] - supply["v(outn)"]
    row = {
        "freq": freq,
        "gain": measure.db(measure.value_at(freq, h_in, deck.TONE_HZ)),
        "gain_2g0": measure.db(measure.value_at(freq, h_in, 2.0e9)),
        "gain_2g8": measure.db(measure.value_at(freq, h_in, 2.8e9)),
        "outn": abs(measure.value_at(freq, data["v(outn)"], deck.TONE_HZ)),
        "psrr": measure.psrr_margin_db(freq, h_in, h_vdd, 2.3e9, 2.5e9),
        "s11": measure.db(2 * measure.value_at(freq, data["v(rfin)"] / data["v(src)"], deck.TONE_HZ) - 1),
        "h_source": measure.value_at(freq, h_source, deck.TONE_HZ),
    }
    row["rej_2g0"] = row["gain"] - row["gain_2g0"]
    row["rej_2g8"] = row["gain"] - row["gain_2g8"]

    # a blocker arrives from the antenna, so rejection is also taken from the source, where the match's
    # tilt over frequency counts
    source_db = {f: measure.db(measure.value_at(freq, h_source, f)) for f in (2.0e9, deck.TONE_HZ, 2.8e9)}
    row["rej_src_2g0"] = source_db[deck.TONE_HZ] - source_db[2.0e9]
    row["rej_src_2g8"] = source_db[deck.TONE_HZ] - source_db[2.8e9]
    if noise:
        contributions = noise_contributions((work / f"noise_{code}.txt").read_text())
        total = contributions.pop("total")
        if "rs" not in contributions:
            raise deck.BenchError("the source resistor's noise is missing from the noise summary")
        row["nf"] = measure.noise_figure_db(total, contributions["rs"], row["h_source"])
        row["noise_shares"] = {name: value / total for name, value in contributions.items()}
    return row


NOISE_LINE = re.compile(r"^(onoise\S*)\s*=\s*(\S+)\s*$")


def noise_contributions(text):
    """Output noise power density by instance, from ngspice's noise summary.

    Each device's total line is kept and its parts (1overf, thermal, id, rd and the like) are skipped.
    Values are squared, because ngspice reports root densities in V/sqrt(Hz).
    """
    contributions = {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name == "onoise_spectrum":
            contributions["total"] = value**2
            continue
        instance = instance_of(name)
        if instance is None:
            continue
        contributions[instance] = contributions.get(instance, 0.0) + value**2
    if "total" not in contributions or len(contributions) < 2:
        raise deck.BenchError("noise summary is missing from the ngspice output")
    return contributions


def instance_of(name):
    """Instance path of a device total line, or None for a partial line."""
    if name.startswith("onoise.m."):
        path = name[len("onoise.m."):]
        head, _, model = path.rpartition(".")
        if not model.startswith("msky130"):
            return None
        return head
    if name.startswith("onoise_r."):
        path = name[len("onoise_r."):]
        if path.endswith(("_1overf", "_thermal")):
            return None
        head, _, leaf = path.rpartition(".")
        # the kit's poly resistor has a head and a body resistor, summed under its instance
        if leaf in ("rbody", "rhead"):
            return head
        return path
    if name in ("onoise_rs",):
        return "rs"
    return None


def worst_codes(table):
    """The trimmed code and every code within one LSB of the highest-gain code."""
    outn = np.array([row["outn"] for row in table])
    gain = np.array([row["gain"] for row in table])
    trimmed = measure.lowest_code(outn)
    best = measure.highest_code(gain)
    codes = {trimmed} | {code for code in (best - 1, best, best + 1) if 0 <= code <= 15}
    return trimmed, best, sorted(codes)
