import math
import pathlib
import subprocess

import numpy as np

from opal import deck, measure, model, ngspice, sweep

MODEL_VA = deck.ROOT / "model" / "opal_lna.va"
NOTCH_INDUCTOR = "XLF"
MIXER_F = 300e-15
SOURCE_OHMS = 50.0

# Levels of the transistor power sweep, available at RFIN. The first is the small-signal reference.
CIRCUIT_LEVELS_DBM = [-30, -24, -20, -17, -14, -11, -8]
# Compression beyond this is left out of the fit, where the output stage clips rather than compresses.
FIT_COMPRESSION_DB = 3.0
TONE_STEP_PS = 2
TONE_STOP_NS = 6.0
WINDOW_PERIODS = 5  # at the end of each run


def source_peak_v(dbm):
    """Open-circuit peak of a 50 ohm source that makes dbm available."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def require_extracted_core(env):
    """The model is judged against the drawn core, so its extraction must be in the netlist."""
    text = pathlib.Path(env["netlist"]).read_text()
    if not model.is_extracted(text, "opal_core"):
        raise deck.BenchError("the extracted opal_core netlist is absent, so there is no reference gain")


# BLOCK BENCHES

def open_notch_deck(env):
    """The top level flattened, with the notch inductor out, and a test current into each probed net.

    The bank is then seen alone from NT, the cascode source alone from XB, and the inductor is
    simulated by itself with the parameters that the top level gives it.
    """
    _, body = model.subcircuit_body((deck.ROOT / "spice" / "opal_top.spice").read_text(), "opal_top")
    body, words = model.remove_instance(body, NOTCH_INDUCTOR)
    # a two-terminal instance, so its subcircuit and parameters follow two nets
    inductor = "XLFALONE lf 0 " + " ".join(words[3:])
    lines = [
        deck.preamble("* opal blocks of the model, notch opened", env, top=False),
        *body,
        inductor,
        "Vvss VSS 0 0",
        f"Vdd VDD 0 dc {env['vdd']}",
        "Iref VDD IREF 100u",
        "Rs RFIN 0 50",
        f"Cmixp OUTP 0 {MIXER_F}",
        f"Cmixn OUTN 0 {MIXER_F}",
        *(f"Vcode{bit} CODE{bit} 0 0" for bit in range(4)),
        *(f"V{name} {name} 0 0" for name in ["SAMPA", "SAMPB", "STRB"]),
        # the inductor was NT's only DC path
        "Rnt NT 0 1G",
        *(f"Iprobe{net} 0 {net} dc 0 ac 0" for net in ["nt", "xb", "outp", "outn", "lf"]),
    ]
    steps = [
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "print v(vdd) v(outp) v(outn)",
        "echo deck_temperature $temp",
    ]
    for code in range(16):
        steps += [f"alter vcode{bit} = {env['vdd'] if (code >> bit) & 1 else 0}" for bit in range(4)]
        steps += [
            "alter iprobent acmag=1",
            f"ac lin {sweep.POINTS} {sweep.F_START} {sweep.F_STOP}",
            f"wrdata bank_{code}.txt v(nt)",
            "alter iprobent acmag=0",
            "destroy all",
        ]
    steps += [
        "alter iprobexb acmag=1",
        f"ac lin {sweep.POINTS} {sweep.F_START} {sweep.F_STOP}",
        "wrdata pair.txt v(xb) v(xcore.xa) v(outp) v(outn)",
        "alter iprobexb acmag=0",
        "destroy all",
    ]
    for net in ["outp", "outn", "lf"]:
        steps += [
            f"alter iprobe{net} acmag=1",
            f"ac lin {sweep.POINTS} {sweep.F_START} {sweep.F_STOP}",
            f"wrdata probe_{net}.txt v({net})",
            f"alter iprobe{net} acmag=0",
            "destroy all",
        ]
    return "\n".join(lines + [".control", *steps, ".endc", ".end"])


def run_blocks(env):
    """Impedances of the bank for each code, the cascode source, the loads and the notch inductor."""
    text = open_notch_deck(env)
    work = env["dir"] / "blocks"
    output = ngspice.run(text, work, "blocks")
    deck.check_temperature(output, env)
    found = ngspice.figures(output)
    try:
        dc = {"vdd": found["v(vdd)"], "outp": found["v(outp)"], "outn": found["v(outn)"]}
    except KeyError as error:
        raise deck.BenchError(f"the blocks' operating point lacks {error}") from None
    if abs(dc["vdd"] - env["vdd"]) > 1e-6:
        raise deck.BenchError(f"the blocks ran at {dc['vdd']} V, corner is {env['vdd']} V")
    banks = [ngspice.read_wrdata(work / f"bank_{code}.txt", ["v(nt)"], True) for code in range(16)]
    probes = {net: ngspice.read_wrdata(work / f"probe_{net}.txt", [f"v({net})"], True)
              for net in ["outp", "outn", "lf"]}
    pair = ngspice.read_wrdata(work / "pair.txt", ["v(xb)", "v(xcore.xa)", "v(outp)", "v(outn)"], True)
    return {
        "freq": banks[0]["scale"],
        "bank": [bank["v(nt)"] for bank in banks],
        "pair": pair,
        "outp": probes["outp"]["v(outp)"],
        "outn": probes["outn"]["v(outn)"],
        "inductor": probes["lf"]["v(lf)"],
        "dc": dc,
    }


def reference_sweep(env):
    """The transistors' own 16-code sweep from the input, as the lna bench makes it."""
    table, conditions = sweep.run(env, noise=False)
    waves = [ngspice.read_wrdata(env["dir"] / f"input_{code}.txt", ["v(outp)", "v(outn)", "v(rfin)", "v(src)"], True)
             for code in range(16)]
    return table, waves, conditions


def tone_deck(env, code, levels_dbm, title, circuit):
    """A transient at each level of a 2.4 GHz tone from a 50 ohm source, one file each."""
    lines = [
        title,
        circuit,
        f"Vs src 0 dc 0 sin(0 {source_peak_v(levels_dbm[0])} {deck.TONE_HZ})",
        "Rs src rfin 50",
        f"Cmixp outp 0 {MIXER_F}",
        f"Cmixn outn 0 {MIXER_F}",
        *(f"Vcode{bit} c{bit} 0 {env['vdd'] if (code >> bit) & 1 else 0}" for bit in range(4)),
        ".save v(outp) v(outn) v(src) v(rfin)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "echo deck_temperature $temp",
    ]
    for index, level in enumerate(levels_dbm):
        lines += [
            f"alter vs sin = [ 0 {source_peak_v(level)} {deck.TONE_HZ} ]",
            f"tran {TONE_STEP_PS}p {TONE_STOP_NS}n 0 {TONE_STEP_PS}p",
            f"wrdata tone_{index}.txt v(outp) v(outn) v(src) v(rfin)",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end"])


def read_tones(work, count):
    """Fundamental of OUTP, of OUTP minus OUTN and of the source at each level."""
    rows = []
    for index in range(count):
        data = ngspice.read_wrdata(work / f"tone_{index}.txt", ["v(outp)", "v(outn)", "v(src)", "v(rfin)"], False)
        t = data["scale"]
        stop = t[-1]
        start = stop - WINDOW_PERIODS / deck.TONE_HZ
        rows.append({
            "outp": measure.tone_amplitude(t, data["v(outp)"], deck.TONE_HZ, start, stop),
            "diff": measure.tone_amplitude(t, data["v(outp)"] - data["v(outn)"], deck.TONE_HZ, start, stop),
            "source": measure.tone_amplitude(t, data["v(src)"], deck.TONE_HZ, start, stop),
        })
    return rows


def circuit_tones(env, code):
    """Path A's compression on transistors at the trimmed code."""
    circuit = "\n".join([
        f".include {deck.ROOT / 'spice' / 'opal_top.spice'}",
        f"Vdd vdd 0 {env['vdd']}",
        "Iref vdd iref 100u",
        "Vsampa sampa 0 0",
        "Vsampb sampb 0 0",
        "Vstrb strb 0 0",
        "XTOP vdd 0 rfin iref outp outn c0 c1 c2 c3 sampa sampb strb cmp opal_top",
    ])
    title = "\n".join([f"* opal power sweep on transistors", f".include {env['header']}", f".include {env['netlist']}"])
    work = env["dir"] / "tones"
    output = ngspice.run(tone_deck(env, code, CIRCUIT_LEVELS_DBM, title, circuit), work, "tones")
    deck.check_temperature(output, env)
    return read_tones(work, len(CIRCUIT_LEVELS_DBM))


# FIT

def fit(env, blocks, waves, code, tones):
    """The model's parameters from the block benches and the path A gain at the trimmed code."""
    freq = blocks["freq"]
    f0 = deck.TONE_HZ
    omega = 2 * math.pi * f0
    values = {}

    # INPUT MATCH
    data = waves[code]
    z_in = SOURCE_OHMS * data["v(rfin)"] / (data["v(src)"] - data["v(rfin)"])
    values["rin"], values["lin"], values["cin"] = model.series_rlc(freq, z_in)

    # LOADS
    # The mixer's 300 fF is the bench's, so it is taken off the load.
    values["rloadp"], cload = model.shunt_rc(freq, blocks["outp"], f0)
    values["cloadp"] = cload - MIXER_F
    values["rloadn"], cload = model.shunt_rc(freq, blocks["outn"], f0)
    values["cloadn"] = cload - MIXER_F
    if min(values["cloadp"], values["cloadn"]) <= 0:
        raise model.FitError("a load has less capacitance than the mixer alone")
    dc = blocks["dc"]
    values["ibias"] = ((dc["vdd"] - dc["outp"]) / values["rloadp"] + (dc["vdd"] - dc["outn"]) / values["rloadn"]) / 2

    # NOTCH
    # Each code's bank in series with the inductor, as one series RLC near the tone.
    fits = [model.series_rlc(freq, blocks["inductor"] + bank) for bank in blocks["bank"]]
    inductance = float(np.mean([item[1] for item in fits]))
    reactance = [measure.value_at(freq, blocks["inductor"] + bank, f0).imag for bank in blocks["bank"]]
    capacitance = [1 / (omega * (omega * inductance - x)) for x in reactance]
    loss = [measure.value_at(freq, blocks["inductor"] + bank, f0).real for bank in blocks["bank"]]
    values["lnotch"] = inductance
    values["cnotch"], weights, values["cnotch_residual"] = model.bit_weights(capacitance)
    values.update({f"cbit{bit}": weight for bit, weight in enumerate(weights)})
    values["rnotch"], weights, values["rnotch_residual"] = model.bit_weights(loss)
    values.update({f"rbit{bit}": weight for bit, weight in enumerate(weights)})

    # CASCODE PAIR
    # A unit current into XB, with the notch opened, moves both sources and both outputs.
    pair = blocks["pair"]
    current = {net: -measure.value_at(freq, pair[f"v({net})"] / blocks[net], f0) for net in ["outp", "outn"]}
    y_self, y_cross, t_self, t_cross = model.symmetric_pair(
        measure.value_at(freq, pair["v(xb)"], f0), measure.value_at(freq, pair["v(xcore.xa)"], f0),
        current["outn"], current["outp"])
    for name, term in [("self", y_self), ("cross", y_cross), ("trans", t_self), ("tcross", t_cross)]:
        values[f"g{name}"], values[f"c{name}"] = term.real, term.imag / omega

    # PATH TRANSCONDUCTANCE
    # Path A's output current over the pin voltage, referred back to the voltage on cin through
    # the model's own network at the trimmed code.
    path_a, _ = model.path_transfers(y_self, y_cross, t_self, t_cross, notch_admittance(values, code, omega))
    y_out = 1 / measure.value_at(freq, blocks["outp"], f0)
    current_gain = abs(measure.value_at(freq, data["v(outp)"] / data["v(rfin)"], f0) * y_out)
    z_model = values["rin"] + 1j * (omega * values["lin"] - 1 / (omega * values["cin"]))
    values["gm"] = current_gain * abs(1j * omega * values["cin"] * z_model) / abs(path_a)

    # COMPRESSION
    # Each level's small-signal current is the model's linear input network times gm.
    gate_per_source = abs(1 / (1j * omega * values["cin"] * (SOURCE_OHMS + z_model)))
    reference = tones[0]["outp"] / tones[0]["source"]
    drive, measured = [], []
    for row in tones[1:]:
        compression = measure.db(row["outp"] / row["source"] / reference)
        if compression >= -FIT_COMPRESSION_DB:
            drive.append(values["gm"] * gate_per_source * row["source"])
            measured.append(compression)
    if len(drive) < 2:
        raise model.FitError(f"fewer than two levels compress less than {FIT_COMPRESSION_DB} dB")
    values["isat"] = model.fit_isat(drive, measured)
    return values


def model_tones(env, osdi, values, code, levels_dbm, name):
    """The model's power sweep at 2.4 GHz, with the gain from the available input to OUTP minus OUTN."""
    circuit = "\n".join([model_circuit(env, osdi, values), f"Vdd vdd 0 {env['vdd']}"])
    work = env["dir"] / name
    output = ngspice.run(tone_deck(env, code, levels_dbm, "* opal model power sweep", circuit), work, "tones")
    deck.check_temperature(output, env)
    rows = read_tones(work, len(levels_dbm))
    # a matched pin carries half the source's open-circuit voltage
    return [measure.db(2 * row["diff"] / row["source"]) for row in rows], rows


def notch_admittance(values, code, omega):
    """The model's notch at one code, as its equations give it."""
    bits = [bit for bit in range(4) if (code >> bit) & 1]
    resistance = values["rnotch"] + sum(values[f"rbit{bit}"] for bit in bits)
    capacitance = values["cnotch"] + sum(values[f"cbit{bit}"] for bit in bits)
    return 1 / (resistance + 1j * omega * values["lnotch"] + 1 / (1j * omega * capacitance))


def compile_model(work):
    """The model compiled with OpenVAF into the run folder."""
    target = pathlib.Path(work) / "opal_lna.osdi"
    try:
        result = subprocess.run(["openvaf", str(MODEL_VA), "-o", str(target)], capture_output=True, text=True)
    except OSError as error:
        raise deck.BenchError(f"cannot start openvaf: {error}") from error
    if result.returncode != 0 or not target.is_file():
        raise deck.BenchError("openvaf failed: " + (result.stdout + result.stderr).strip()[-400:])
    return target


def model_circuit(env, osdi, values):
    """The compiled model between the bench's nets, as one instance, at the corner's temperature.

    The model has no temperature of its own, and is set to the corner's only so that each run
    shows which corner its parameters came from.
    """
    return "\n".join([
        f".temp {env['temp']}",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        model.card("opal_lna_fit", values),
        "Nlna rfin outp outn vdd 0 c0 c1 c2 c3 opal_lna_fit",
    ])


# THE MODEL IN THE TOP LEVEL

# Everything of opal_top from RFIN to OUTP and OUTN, which the model stands for.
MODELLED = ["XCDC0", "XCDC1", "XCDC2", "XCDC3", "XLG", "XLSA", "XLSB", "XLF", "XCORE"]


def model_top(env, osdi, values):
    """opal_top_model: opal_top with the model in place of its match, inductors and core.

    The bias, detector, gain stage, comparator and buffers stay on transistors.
    """
    ports, body = model.subcircuit_body((deck.ROOT / "spice" / "opal_top.spice").read_text(), "opal_top")
    for name in MODELLED:
        body, *_ = model.remove_instance(body, name)
    return "\n".join([
        model_circuit(env, osdi, values).rsplit("\n", 1)[0],
        ".subckt opal_top_model " + " ".join(ports),
        "Nlna RFIN OUTP OUTN VDD VSS B0 B1 B2 B3 opal_lna_fit",
        *body,
        ".ends opal_top_model",
    ])


def fitted_model(env):
    """Compile the model and fit it at the corner, as the model bench does."""
    require_extracted_core(env)
    osdi = compile_model(env["dir"])
    table, waves, conditions = reference_sweep(env)
    trimmed = measure.lowest_code([row["outn"] for row in table])
    blocks = run_blocks(env)
    tones = circuit_tones(env, trimmed)
    values = fit(env, blocks, waves, trimmed, tones)
    (env["dir"] / "opal_lna.model").write_text(model.card("opal_lna_fit", values) + "\n")
    return osdi, values, table, conditions
