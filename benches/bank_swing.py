import pathlib
import re

from opal import deck, fit, measure, ngspice, stress, sweep

LOCKED_DBM = -20.0
STRONG_DBM = -10.0
MID_CODE = 7
STEP_PS = 4
STOP_NS = 40
BITS = ["b0", "b1", "b2", "b3"]
SAVABLE = re.compile(r"^[a-z0-9_]+(\.[a-z0-9_]+)*$")


# NETS AND DEVICES

def core_of(env):
    """Ports and devices of the simulated opal_core, schematic or extracted."""
    return stress.subcircuit(pathlib.Path(env["netlist"]).read_text(), "opal_core")


def bench_nets(env, core_ports):
    """Map from each net of the core to its name in the bench."""
    top_ports, top_devices = stress.subcircuit((deck.ROOT / "spice" / "opal_top.spice").read_text(), "opal_top")
    xcore = [device for device in top_devices if device["name"] == "xcore"]
    if len(xcore) != 1:
        raise deck.BenchError("opal_top.spice must hold exactly one XCORE")
    if len(xcore[0]["nets"]) != len(core_ports):
        raise deck.BenchError(f"XCORE has {len(xcore[0]['nets'])} nets, the simulated opal_core {len(core_ports)} ports")
    core_to_top = dict(zip(core_ports, xcore[0]["nets"]))
    xtop = [line for line in deck.harness(env).splitlines() if line.upper().startswith("XTOP ")]
    if len(xtop) != 1:
        raise deck.BenchError("the harness must hold exactly one XTOP")
    top_to_bench = stress.connections(xtop[0], top_ports)

    def name(net):
        if net in core_to_top:
            top = core_to_top[net]
            return top_to_bench.get(top, f"xtop.{top}")
        return f"xtop.xcore.{net}"
    return name


def probes(names, nets):
    """The saved vector of each net, None for ground."""
    found = {}
    for net in sorted(nets):
        path = names(net)
        if path == stress.GROUND:
            found[net] = None
            continue
        if not SAVABLE.match(path):
            raise deck.BenchError(f"net {net} of opal_core becomes {path}, which cannot be saved")
        found[net] = f"v({path})"
    return found


def current_probe(device):
    """The channel current of a kit MOS, read inside the kit's own subcircuit."""
    path = f"xtop.xcore.{device['name']}.m{device['model']}"
    if not SAVABLE.match(path):
        raise deck.BenchError(f"device {device['name']} gives {path}, which cannot be saved")
    return f"@m.{path}[id]"


# TRANSIENT

def transient_deck(env, dbm, code, saved):
    harness = deck.harness(env).splitlines()
    source = [index for index, line in enumerate(harness) if line.split()[:3] == ["Vs", "src", "0"]]
    if len(source) != 1:
        raise deck.BenchError("the harness must hold exactly one source Vs")
    # the tone starts from the operating point at t = 0, so the first periods are seen
    harness[source[0]] = f"Vs src 0 dc 0 sin(0 {fit.source_peak_v(dbm)} {deck.TONE_HZ})"
    vdd = env["vdd"]
    return "\n".join([
        deck.preamble(f"* opal bank swing, {dbm:g} dBm, code {code}", env),
        *harness,
        sweep.code_sources(vdd),
        ".save " + " ".join(saved),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "echo deck_temperature $temp",
        *[f"alter vcode{bit} = {vdd if (code >> bit) & 1 else 0}" for bit in range(4)],
        f"tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p",
        "wrdata swing.txt " + " ".join(saved),
        ".endc",
        ".end",
    ])


def run(env, dbm, code, voltages, currents):
    """Waveforms of one level and code, by core net and by switch."""
    name = f"swing_{-dbm:g}dbm_code{code}"
    work = env["dir"] / name
    saved = [vector for vector in voltages.values() if vector] + list(currents.values())
    output = ngspice.run(transient_deck(env, dbm, code, saved), work, "swing")
    deck.check_temperature(output, env)
    waves = ngspice.read_wrdata(work / "swing.txt", saved, False)
    if waves["scale"][-1] < STOP_NS * 1e-9 * (1 - 1e-6):
        raise deck.BenchError(f"{name} stopped at {waves['scale'][-1]:g} s")
    volts = {net: waves[vector] if vector else 0 * waves["scale"] for net, vector in voltages.items()}
    amps = {switch: waves[vector] for switch, vector in currents.items()}
    return volts, amps


def judge(volts, amps, bank, devices, code):
    """Forward bias, off-switch current and the worst pairs of one run."""
    off = {switch: amps[switch] for switch, bit in bank["switches"].items() if not (code >> bit) & 1}
    return {
        "forward": stress.forward_peak(volts, stress.junctions(bank["mos"])),
        "off": stress.largest_magnitude(off) if off else None,
        "device": stress.worst_device(volts, devices),
        "bank": stress.worst_device(volts, bank["mos"]),
        "pairs": {device["name"]: stress.pair_peak(volts, device) for device in devices},
    }


def worst(results, key):
    """The largest figure of one level over its codes, with the code that sets it."""
    found = [result[key] + (code,) for code, result in results.items() if result[key]]
    if not found:
        raise deck.BenchError(f"no run gave a {key} figure")
    return max(found, key=lambda item: item[0])


def main():
    env = deck.corner()

    # TRIMMED CODE
    table, conditions = sweep.run(env, noise=False)
    trimmed = measure.lowest_code([row["outn"] for row in table])
    codes = sorted({trimmed, MID_CODE})

    # DEVICES
    ports, devices = core_of(env)
    try:
        bank = stress.bank(devices, ports, BITS)
    except ValueError as error:
        raise deck.BenchError(str(error)) from error
    low_voltage = [device for device in stress.mos_devices(devices) if device["low_voltage"]]
    if not low_voltage:
        raise deck.BenchError("opal_core holds no 1.8 V MOS device")
    nets = {net for device in low_voltage + bank["mos"] for net in device["nets"]}
    voltages = probes(bench_nets(env, ports), nets)
    switches = {device["name"]: device for device in bank["mos"] if device["name"] in bank["switches"]}
    currents = {name: current_probe(device) for name, device in switches.items()}

    # TRANSIENTS
    levels = {}
    for dbm in (LOCKED_DBM, STRONG_DBM):
        results = {}
        for code in codes:
            volts, amps = run(env, dbm, code, voltages, currents)
            results[code] = judge(volts, amps, bank, low_voltage, code)
        levels[dbm] = results

    # ROWS
    locked, strong = levels[LOCKED_DBM], levels[STRONG_DBM]
    ngspice.emit("forward_v", worst(locked, "forward")[0])
    ngspice.emit("off_switch_ua", 1e6 * worst(locked, "off")[0])
    ngspice.emit("device_v", worst(strong, "device")[0])

    # OTHER LEVEL AND TRIM
    ngspice.emit("forward_v_strong", worst(strong, "forward")[0])
    ngspice.emit("off_switch_ua_strong", 1e6 * worst(strong, "off")[0])
    ngspice.emit("device_v_locked", worst(locked, "device")[0])
    ngspice.emit("bank_device_v", worst(strong, "bank")[0])
    ngspice.emit("trimmed_code", trimmed)
    ngspice.emit("bank_mos", len(bank["mos"]))
    deck.emit_run(conditions)

    # WHERE THE PEAKS ARE
    # Printed without an equals sign, because each name = number line is a figure.
    for dbm, results in ((LOCKED_DBM, locked), (STRONG_DBM, strong)):
        value, junction, code = worst(results, "forward")
        print(f"forward at {dbm:g} dBm: {value:.4f} V, {junction[0]} {junction[1]} junction, code {code}")
        value, switch, code = worst(results, "off")
        print(f"off switch at {dbm:g} dBm: {1e6 * value:.4g} uA, {switch}, code {code}")
        for key in ("device", "bank"):
            value, name, pair, code = worst(results, key)
            print(f"{key} at {dbm:g} dBm: {value:.4f} V, {name} {pair}, code {code}")
    seen = set()
    for device in low_voltage:
        key = (device["model"], tuple(device["nets"]))
        if key in seen:
            continue
        seen.add(key)
        value, pair, code = max((strong[code]["pairs"][device["name"]] + (code,) for code in codes),
                                key=lambda item: item[0])
        terminals = " ".join(f"{terminal}:{net}" for terminal, net in device["terminals"].items())
        print(f"peak at {STRONG_DBM:g} dBm: {device['name']} ({terminals}) {pair} {value:.4f} V, code {code}")


if __name__ == "__main__":
    deck.run_bench("bank_swing", main)
