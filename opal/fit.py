import math
import pathlib
import subprocess

import numpy as np

from opal import deck, measure, model, ngspice, sweep

MODEL_VA = deck.ROOT / "model" / "opal_lna.va"
CORE = "XCORE"
PAIR_CELL = "opal_core_pair"
MIXER_F = 300e-15
SOURCE_OHMS = 50.0
HOLD_F = "1u"  # holds XA and XB still at 2.4 GHz and leaves their operating point to the core

# Levels of the pair's power sweep, available at RFIN. The first is the small-signal reference.
PAIR_LEVELS_DBM = [-30, -24, -20, -17, -14, -11]
# Test current into XA at 2.4 GHz, in amplitude, for the output stage's compression. The first is the reference.
OUTPUT_LEVELS_A = [0.5e-3, 3e-3, 4e-3, 5e-3, 6e-3, 7e-3, 8e-3]
# Compression beyond this is left out of both fits, where the limits no longer follow the transistors.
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

def top_body(env):
    """opal_top's body, and the ports of the core that the corner's netlist holds."""
    _, body = model.subcircuit_body((deck.ROOT / "spice" / "opal_top.spice").read_text(), "opal_top")
    core_ports, _ = model.subcircuit_body(pathlib.Path(env["netlist"]).read_text(), "opal_core")
    return body, core_ports


def block_sources(env):
    """Supply, reference, mixer loads and the top level's digital inputs, all static."""
    return [
        "Vvss VSS 0 0",
        f"Vdd VDD 0 dc {env['vdd']}",
        "Iref VDD IREF 100u",
        f"Cmixp OUTP 0 {MIXER_F}",
        f"Cmixn OUTN 0 {MIXER_F}",
        *(f"Vcode{bit} CODE{bit} 0 0" for bit in range(4)),
        *(f"V{name} {name} 0 0" for name in ["SAMPA", "SAMPB", "STRB", "SENSE"]),
    ]


def operating_steps(printed="v(vdd)"):
    """The control block's opening: wrdata settings, the operating point and the echoed temperature."""
    return ["set wr_singlescale", "set wr_vecnames", "op", f"print {printed}", "echo deck_temperature $temp"]


def tone_steps(source, sin_values, name, saved):
    """One transient for each of the source's sine amplitudes, each written to NAME_INDEX.txt."""
    steps = []
    for index, amplitude in enumerate(sin_values):
        steps += [
            f"alter {source} sin = [ 0 {amplitude} {deck.TONE_HZ} ]",
            f"tran {TONE_STEP_PS}p {TONE_STOP_NS}n 0 {TONE_STEP_PS}p",
            f"wrdata {name}_{index}.txt {saved}",
            "destroy all",
        ]
    return steps


def check_block_supply(output, env, block):
    """The block run's echoed temperature and supply must be the corner's."""
    deck.check_temperature(output, env)
    vdd = ngspice.figures(output).get("v(vdd)")
    if vdd is None or abs(vdd - env["vdd"]) > 1e-6:
        raise deck.BenchError(f"the {block} ran at {vdd} V, corner is {env['vdd']} V")


def open_notch_deck(env):
    """The top level flattened, with the core's XB parted from the notch, and a test current into each probed net.

    The whole notch branch, with its inductor and routes, is then seen from XB for each code, and
    the cascode source alone from XBCORE.
    """
    body, core_ports = top_body(env)
    body = model.rewire(body, CORE, core_ports, {"XB": "XBCORE"})
    lines = [
        deck.preamble("* opal blocks of the model, notch opened", env, top=False),
        *body,
        *block_sources(env),
        "Rs RFIN 0 50",
        # the core was the notch branch's only DC path
        "Rnt NT 0 1G",
        *(f"Iprobe{net} 0 {net} dc 0 ac 0" for net in ["xb", "xbcore", "outp", "outn"]),
    ]
    steps = operating_steps("v(vdd) v(outp) v(outn)")
    for code in range(16):
        steps += [f"alter vcode{bit} = {env['vdd'] if (code >> bit) & 1 else 0}" for bit in range(4)]
        steps += [
            "alter iprobexb acmag=1",
            f"ac lin {sweep.POINTS} {sweep.F_START} {sweep.F_STOP}",
            f"wrdata notch_{code}.txt v(xb)",
            "alter iprobexb acmag=0",
            "destroy all",
        ]
    steps += [
        "alter iprobexbcore acmag=1",
        f"ac lin {sweep.POINTS} {sweep.F_START} {sweep.F_STOP}",
        "wrdata pair.txt v(xbcore) v(xcore.xa) v(outp) v(outn)",
        "alter iprobexbcore acmag=0",
        "destroy all",
    ]
    for net in ["outp", "outn"]:
        steps += [
            f"alter iprobe{net} acmag=1",
            f"ac lin {sweep.POINTS} {sweep.F_START} {sweep.F_STOP}",
            f"wrdata probe_{net}.txt v({net})",
            f"alter iprobe{net} acmag=0",
            "destroy all",
        ]
    return "\n".join(lines + [".control", *steps, ".endc", ".end"])


def run_blocks(env):
    """Impedances of the notch branch for each code, the cascode source and the loads."""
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
    notches = [ngspice.read_wrdata(work / f"notch_{code}.txt", ["v(xb)"], True) for code in range(16)]
    probes = {net: ngspice.read_wrdata(work / f"probe_{net}.txt", [f"v({net})"], True) for net in ["outp", "outn"]}
    pair = ngspice.read_wrdata(work / "pair.txt", ["v(xbcore)", "v(xcore.xa)", "v(outp)", "v(outn)"], True)
    return {
        "freq": notches[0]["scale"],
        "notch": [notch["v(xb)"] for notch in notches],
        "cascode": {"v(xb)": pair["v(xbcore)"], "v(xa)": pair["v(xcore.xa)"],
                    "v(outp)": pair["v(outp)"], "v(outn)": pair["v(outn)"]},
        "outp": probes["outp"]["v(outp)"],
        "outn": probes["outn"]["v(outn)"],
        "dc": dc,
    }


def pair_deck(env):
    """The top level flattened, with the core's XA and XB held by large capacitors through 0 V sensors.

    The input pair and its lower cascodes then drive a short at the upper cascodes' sources, from
    the top level's match, degeneration and bias at the corner's own operating point. An AC run
    from a 50 ohm source is followed by a 2.4 GHz transient at each level.
    """
    netlist = pathlib.Path(env["netlist"]).read_text()
    body, core_ports = top_body(env)
    body = model.rewire(body, CORE, core_ports, {"XB": "XBT"}, cell=PAIR_CELL, extra=["XAT"])
    lines = [
        deck.preamble("* opal input pair into held cascode sources", env, top=False),
        model.expose_nets(netlist, "opal_core", ["xa"], PAIR_CELL),
        *body,
        *block_sources(env),
        f"Vs src 0 dc 0 ac 1 sin(0 {source_peak_v(PAIR_LEVELS_DBM[0])} {deck.TONE_HZ})",
        "Rs src RFIN 50",
        "Vsensea XAT XAH 0",
        f"Cholda XAH 0 {HOLD_F}",
        "Vsenseb XBT XBH 0",
        f"Choldb XBH 0 {HOLD_F}",
        # the core no longer reaches the notch branch
        "Rnt NT 0 1G",
        ".save v(vdd) v(src) v(rfin) i(vsensea) i(vsenseb)",
    ]
    steps = [
        *operating_steps(),
        f"ac lin {sweep.POINTS} {sweep.F_START} {sweep.F_STOP}",
        "wrdata pair_ac.txt v(src) v(rfin) i(vsensea) i(vsenseb)",
        "destroy all",
        *tone_steps("vs", [source_peak_v(level) for level in PAIR_LEVELS_DBM], "pair_tone", "v(src) i(vsensea)"),
    ]
    return "\n".join(lines + [".control", *steps, ".endc", ".end"])


def run_pair(env):
    """The pair's input, its current into the held XA and XB, and its fundamentals at each level.

    The sensors' currents flow from XAT and XBT into the holds, so the pair's drawn current is their negative.
    """
    work = env["dir"] / "pair"
    output = ngspice.run(pair_deck(env), work, "pair")
    check_block_supply(output, env, "pair")
    small = ngspice.read_wrdata(work / "pair_ac.txt", ["v(src)", "v(rfin)", "i(vsensea)", "i(vsenseb)"], True)
    tones = []
    for index in range(len(PAIR_LEVELS_DBM)):
        data = ngspice.read_wrdata(work / f"pair_tone_{index}.txt", ["v(src)", "i(vsensea)"], False)
        t = data["scale"]
        start = t[-1] - WINDOW_PERIODS / deck.TONE_HZ
        tones.append({
            "source": measure.tone_amplitude(t, data["v(src)"], deck.TONE_HZ, start, t[-1]),
            "current": measure.tone_amplitude(t, data["i(vsensea)"], deck.TONE_HZ, start, t[-1]),
        })
    return {
        "freq": small["scale"],
        "v(src)": small["v(src)"],
        "v(rfin)": small["v(rfin)"],
        "sink_a": -small["i(vsensea)"],
        "sink_b": -small["i(vsenseb)"],
        "tones": tones,
    }


def output_deck(env):
    """The top level flattened, with the input quiet and a 2.4 GHz test current drawn from the core's XA.

    The lower cascode stays on XA, so its own limit is seen with the upper cascode's and the load's.
    OUTP's fall below its quiescent level is taken, because its rise ends where the test current
    cuts M2 off, which in the circuit is the pair's own cutoff.
    """
    netlist = pathlib.Path(env["netlist"]).read_text()
    body, core_ports = top_body(env)
    body = model.rewire(body, CORE, core_ports, {}, cell=PAIR_CELL, extra=["XAT"])
    lines = [
        deck.preamble("* opal output stage from a test current at XA", env, top=False),
        model.expose_nets(netlist, "opal_core", ["xa"], PAIR_CELL),
        *body,
        *block_sources(env),
        "Rs RFIN 0 50",
        f"Iinj XAT 0 dc 0 sin(0 {OUTPUT_LEVELS_A[0]} {deck.TONE_HZ})",
        ".save v(vdd) v(outp)",
    ]
    steps = [*operating_steps(), *tone_steps("iinj", OUTPUT_LEVELS_A, "output", "v(outp)")]
    return "\n".join(lines + [".control", *steps, ".endc", ".end"])


def run_output(env):
    """OUTP's fall from its quiescent level at each test current from XA, at code 0."""
    work = env["dir"] / "output"
    output = ngspice.run(output_deck(env), work, "output")
    check_block_supply(output, env, "output stage")
    windows = []
    for index in range(len(OUTPUT_LEVELS_A)):
        data = ngspice.read_wrdata(work / f"output_{index}.txt", ["v(outp)"], False)
        t = data["scale"]
        windows.append(data["v(outp)"][t >= t[-1] - WINDOW_PERIODS / deck.TONE_HZ])
    return {"current": list(OUTPUT_LEVELS_A), "fall": model.falls(windows), "code": 0}


def reference_sweep(env):
    """The transistors' own 16-code sweep from the input, as the lna bench makes it."""
    return sweep.run(env, noise=False)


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
        *tone_steps("vs", [source_peak_v(level) for level in levels_dbm], "tone", "v(outp) v(outn) v(src) v(rfin)"),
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


# FIT

def fit(blocks, pair, output):
    """The model's parameters from the block benches, none from the top level's own sweep."""
    freq = blocks["freq"]
    f0 = deck.TONE_HZ
    omega = 2 * math.pi * f0
    values = {}

    # INPUT MATCH
    if not np.array_equal(pair["freq"], freq):
        raise model.FitError("the pair and the blocks ran on different frequency grids")
    z_in = SOURCE_OHMS * pair["v(rfin)"] / (pair["v(src)"] - pair["v(rfin)"])
    values["rin"], values["lin"], values["cin"] = model.series_rlc(freq, z_in)
    z_model = model.series_impedance(values["rin"], values["lin"], values["cin"], omega)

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
    # Each code's whole branch from XB, as one series RLC near the tone.
    fits = [model.series_rlc(freq, branch) for branch in blocks["notch"]]
    inductance = float(np.mean([item[1] for item in fits]))
    at_tone = [measure.value_at(freq, branch, f0) for branch in blocks["notch"]]
    capacitance = [1 / (omega * (omega * inductance - z.imag)) for z in at_tone]
    values["lnotch"] = inductance
    values["cnotch"], weights, values["cnotch_residual"] = model.bit_weights(capacitance)
    values.update({f"cbit{bit}": weight for bit, weight in enumerate(weights)})
    values["rnotch"], weights, values["rnotch_residual"] = model.bit_weights([z.real for z in at_tone])
    values.update({f"rbit{bit}": weight for bit, weight in enumerate(weights)})

    # CASCODE PAIR
    # A unit current into XB, with the notch parted, moves both sources and both outputs.
    cascode = blocks["cascode"]
    current = {net: -measure.value_at(freq, cascode[f"v({net})"] / blocks[net], f0) for net in ["outp", "outn"]}
    y_self, y_cross, t_self, t_cross = model.symmetric_pair(
        measure.value_at(freq, cascode["v(xb)"], f0), measure.value_at(freq, cascode["v(xa)"], f0),
        current["outn"], current["outp"])
    for name, term in [("self", y_self), ("cross", y_cross), ("trans", t_self), ("tcross", t_cross)]:
        values[f"g{name}"], values[f"c{name}"] = term.real, term.imag / omega

    # INPUT PAIR
    # Path A's current into its held source per pin volt, referred to the voltage on cin. Path B's
    # is kept as a check on the pair's symmetry, which the model assumes.
    match = values["rin"], values["lin"], values["cin"]
    values["gm"] = model.pair_gm(freq, pair["v(rfin)"], pair["sink_a"], *match, f0)
    values["gm_b"] = model.pair_gm(freq, pair["v(rfin)"], pair["sink_b"], *match, f0)

    # COMPRESSION
    # Each level's small-signal current is the model's linear input network times gm.
    gate_per_source = abs(1 / (1j * omega * values["cin"] * (SOURCE_OHMS + z_model)))
    reference, drive, measured = model.compression_points(
        [row["source"] for row in pair["tones"]], [row["current"] for row in pair["tones"]],
        values["gm"] * gate_per_source, FIT_COMPRESSION_DB)
    values["isat"] = model.fit_isat(drive, measured, reference)

    # OUTPUT LIMIT
    # Each test current's drive is the resistive output current that the model's network gives it,
    # and its compression that of OUTP's fall.
    gain = model.output_drive(y_self, y_cross, values["gtrans"], values["gtcross"],
                              notch_admittance(values, output["code"], omega))
    reference, drive, measured = model.compression_points(output["current"], output["fall"], gain, FIT_COMPRESSION_DB)
    values["osat"], values["osharp"] = model.fit_limit(drive, measured, reference)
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
# parasitic estimates, which go with the modelled part unless both their nets remain
ESTIMATES = ["RPAR", "CPAR"]


def model_top(env, osdi, values):
    """opal_top_model: opal_top with the model in place of its match, inductors and core.

    The bias, detector, gain stage, comparator and buffers stay on transistors.
    """
    ports, body = model.subcircuit_body((deck.ROOT / "spice" / "opal_top.spice").read_text(), "opal_top")
    for name in MODELLED:
        body, *_ = model.remove_instance(body, name)
    body = model.drop_orphans(body, ports, ESTIMATES)
    return "\n".join([
        model_circuit(env, osdi, values).rsplit("\n", 1)[0],
        ".subckt opal_top_model " + " ".join(ports),
        "Nlna RFIN OUTP OUTN VDD VSS B0 B1 B2 B3 opal_lna_fit",
        *body,
        ".ends opal_top_model",
    ])


def fitted_model(env):
    """Compile the model and fit it at the corner from block runs, then run the transistors' sweep.

    The sweep is returned for the comparison only, and nothing of it reaches the fit.
    """
    require_extracted_core(env)
    osdi = compile_model(env["dir"])
    values = fit(run_blocks(env), run_pair(env), run_output(env))
    (env["dir"] / "opal_lna.model").write_text(model.card("opal_lna_fit", values) + "\n")
    table, conditions = reference_sweep(env)
    return osdi, values, table, conditions
