import re

import numpy as np

TERMINALS = ("d", "g", "s", "b")
PAIRS = [("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")]
MOS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
LOW_VOLTAGE = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$")
GROUND = "0"


# NETLIST

def logical_lines(text):
    """Lines of a SPICE text in lower case, continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def instance(line):
    """Name, nets and model of one instance line."""
    words = [word for word in line.split() if "=" not in word]
    name = words[0]
    if name[0] == "x":
        nets, model = words[1:-1], words[-1]
    elif name[0] == "m":
        nets, model = words[1:5], words[5] if len(words) > 5 else ""
    elif name[0] in "rclvid":
        nets, model = words[1:3], words[3] if len(words) > 3 else ""
    else:
        raise ValueError(f"unknown instance line {line!r}")
    if len(nets) < 2:
        raise ValueError(f"instance line with fewer than two nets: {line!r}")
    return {"name": name, "nets": nets, "model": model}


def subcircuit(text, name):
    """Ports and instances of one subcircuit of a netlist."""
    name = name.lower()
    found = None
    for line in logical_lines(text):
        words = line.split()
        if words[:2] == [".subckt", name]:
            if found is not None:
                raise ValueError(f"subcircuit {name} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            found = {"ports": ports, "devices": [], "open": True}
        elif found is not None and found["open"]:
            if words[0] == ".ends":
                found["open"] = False
            elif words[0].startswith("."):
                raise ValueError(f"{words[0]} inside subcircuit {name}")
            else:
                found["devices"].append(instance(line))
    if found is None:
        raise ValueError(f"no subcircuit {name} in the netlist")
    if found["open"]:
        raise ValueError(f"subcircuit {name} has no .ends")
    if not found["devices"]:
        raise ValueError(f"subcircuit {name} is empty")
    return found["ports"], found["devices"]


def connections(line, ports):
    """Map from a subcircuit's ports to the nets of its instance line."""
    device = instance(logical_lines(line)[0])
    if len(device["nets"]) != len(ports):
        raise ValueError(f"{device['name']} has {len(device['nets'])} nets for {len(ports)} ports")
    return dict(zip([port.lower() for port in ports], device["nets"]))


def mos_devices(devices):
    """The MOS instances, each with its d, g, s and b nets and its polarity."""
    found = []
    for device in devices:
        match = MOS.match(device["model"])
        if not match:
            continue
        if len(device["nets"]) != 4:
            raise ValueError(f"{device['name']} has {len(device['nets'])} nets, a MOS needs 4")
        found.append({**device, "polarity": match.group(1),
                      "terminals": dict(zip(TERMINALS, device["nets"])),
                      "low_voltage": bool(LOW_VOLTAGE.match(device["model"]))})
    return found


# BANK

def bank(devices, ports, bits):
    """Switches, MOS devices and nets of the bank.

    A switch is a MOS whose gate is one of the bit ports. The bank's nets are the internal nets
    reached from the switches' channels through MOS channels and resistor bodies, and a bank
    device is a MOS or resistor on one of them.
    """
    ports = {port.lower() for port in ports}
    bits = [bit.lower() for bit in bits]
    mos = mos_devices(devices)
    switches = {device["name"]: bits.index(device["terminals"]["g"]) for device in mos
                if device["terminals"]["g"] in bits}
    if not switches:
        raise ValueError("no MOS has its gate on a bit port, so there is no bank")

    def channel(device):
        if MOS.match(device["model"]):
            return device["nets"][0], device["nets"][2]
        if RESISTOR.match(device["model"]) or device["name"][0] == "r":
            return device["nets"][0], device["nets"][1]
        return ()

    nets = {net for device in mos if device["name"] in switches
            for net in channel(device) if net not in ports}
    members = set(switches)
    grown = True
    while grown:
        grown = False
        for device in devices:
            ends = channel(device)
            if not any(net in nets for net in ends):
                continue
            if device["name"] not in members:
                members.add(device["name"])
                grown = True
            for net in ends:
                if net not in ports and net not in nets:
                    nets.add(net)
                    grown = True
    return {
        "switches": switches,
        "mos": [device for device in mos if device["name"] in members],
        "nets": nets,
    }


def junctions(mos):
    """Each drain and source junction as (device, terminal, anode net, cathode net)."""
    found = []
    for device in mos:
        nets = device["terminals"]
        for terminal in ("d", "s"):
            if device["polarity"] == "n":
                found.append((device["name"], terminal, nets["b"], nets[terminal]))
            else:
                found.append((device["name"], terminal, nets[terminal], nets["b"]))
    return found


# WAVEFORMS

def _wave(volts, net, size=None):
    if net == GROUND:
        if size is None:
            raise ValueError("ground alone gives no waveform length")
        return np.zeros(size)
    if net not in volts:
        raise ValueError(f"no waveform for net {net}")
    wave = np.asarray(volts[net], dtype=float)
    if wave.ndim != 1 or wave.size == 0:
        raise ValueError(f"waveform of {net} is empty or not one-dimensional")
    if not np.isfinite(wave).all():
        raise ValueError(f"waveform of {net} holds nan or inf")
    if size is not None and wave.size != size:
        raise ValueError(f"waveform of {net} has {wave.size} points, expected {size}")
    return wave


def _length(volts):
    sizes = {np.asarray(wave).size for wave in volts.values()}
    if len(sizes) != 1:
        raise ValueError(f"waveforms differ in length: {sorted(sizes)}")
    return sizes.pop()


def difference(volts, high, low):
    """v(high) - v(low), where net 0 is ground."""
    size = _length(volts)
    return _wave(volts, high, size) - _wave(volts, low, size)


def forward_peak(volts, found):
    """Largest forward bias over the junctions, with the junction that sets it."""
    if not found:
        raise ValueError("no junction to judge")
    best = None
    for junction in found:
        value = float(difference(volts, junction[2], junction[3]).max())
        if best is None or value > best[0]:
            best = (value, junction)
    return best


def pair_peak(volts, device):
    """Largest |v(a) - v(b)| over the six terminal pairs of a MOS, with the pair."""
    nets = device["terminals"]
    best = None
    for first, second in PAIRS:
        value = float(np.abs(difference(volts, nets[first], nets[second])).max())
        if best is None or value > best[0]:
            best = (value, first + second)
    return best


def worst_device(volts, mos):
    """Largest pair voltage over the devices, as (value, device name, pair)."""
    if not mos:
        raise ValueError("no device to judge")
    best = None
    for device in mos:
        value, pair = pair_peak(volts, device)
        if best is None or value > best[0]:
            best = (value, device["name"], pair)
    return best


def largest_magnitude(currents):
    """Largest |i| over several current waveforms, with the key that sets it."""
    if not currents:
        raise ValueError("no current to judge")
    best = None
    for key, wave in currents.items():
        wave = np.asarray(wave, dtype=float)
        if wave.size == 0 or not np.isfinite(wave).all():
            raise ValueError(f"current of {key} is empty or holds nan or inf")
        value = float(np.abs(wave).max())
        if best is None or value > best[0]:
            best = (value, key)
    return best
