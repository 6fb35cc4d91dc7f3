import math
import re

import numpy as np
from scipy import optimize

BITS = 4

# The model's parameters, in the order of the .model card.
PARAMETERS = [
    "rin", "lin", "cin", "gm", "isat", "ibias", "osat", "osharp",
    "gself", "cself", "gcross", "ccross", "gtrans", "ctrans", "gtcross", "ctcross",
    "rloadp", "cloadp", "rloadn", "cloadn",
    "rnotch", "lnotch", "cnotch", "cbit0", "cbit1", "cbit2", "cbit3", "rbit0", "rbit1", "rbit2", "rbit3",
]


class FitError(ValueError):
    """Block results that the model cannot be fitted to."""


# NETLIST

def subcircuit_body(text, name):
    """Port list and body lines of one subcircuit."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise FitError(f"expected one subcircuit {name}, found {len(starts)}")
    start = starts[0]
    for stop in range(start + 1, len(lines)):
        if lines[stop].lower().split()[:1] == [".ends"]:
            return lines[start].split()[2:], lines[start + 1:stop]
    raise FitError(f"subcircuit {name} has no .ends")


def remove_instance(body, name):
    """Body without the instance called name, and that instance's words."""
    found = [line for line in body if line.split()[:1] and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise FitError(f"expected one instance {name}, found {len(found)}")
    return [line for line in body if line is not found[0]], found[0].split()


def expose_nets(text, cell, nets, name):
    """A copy of cell's subcircuit, called name, with the internal nets appended to its ports."""
    ports, body = subcircuit_body(text, cell)
    words = {word.lower() for line in body if not line.lstrip().startswith("*") for word in line.split()[1:]}
    known = {port.lower() for port in ports}
    missing = [net for net in nets if net.lower() not in words]
    if missing:
        raise FitError(f"{cell} has no net " + " ".join(missing))
    added = [net for net in nets if net.lower() not in known]
    return "\n".join([f".subckt {name} " + " ".join(ports + added), *body, f".ends {name}"])


def rewire(body, instance, ports, changes, cell=None, extra=()):
    """Body with one subcircuit instance moved to other nets, and optionally to another cell.

    ports are the instance's subcircuit ports, changes maps some of them to new nets, and
    extra nets are appended for the ports that the other cell adds.
    """
    words = [line.split() for line in body]
    found = [index for index, line in enumerate(words) if line[:1] and line[0].lower() == instance.lower()]
    if len(found) != 1:
        raise FitError(f"expected one instance {instance}, found {len(found)}")
    line = words[found[0]]
    if len(line) != len(ports) + 2:
        raise FitError(f"{instance} has {len(line) - 2} nets, its subcircuit {len(ports)} ports")
    lowered = [port.lower() for port in ports]
    unknown = [port for port in changes if port.lower() not in lowered]
    if unknown:
        raise FitError(f"{instance} has no port " + " ".join(unknown))
    nets = line[1:-1]
    for port, net in changes.items():
        nets[lowered.index(port.lower())] = net
    moved = " ".join([line[0], *nets, *extra, cell or line[-1]])
    return body[:found[0]] + [moved] + body[found[0] + 1:]


def drop_orphans(body, ports, prefixes):
    """Body without the elements named by prefixes whose nets nothing else in the body reaches.

    Ground (0 or VSS) and the subcircuit's ports count as reached.
    """
    def nets_of(line):
        return {net.lower() for net in line.split()[1:3]}

    chosen = [line for line in body if line.split()[:1] and line.split()[0].upper().startswith(tuple(prefixes))]
    reached = {"0", "vss"} | {port.lower() for port in ports}
    for line in body:
        words = line.split()
        if words and not line.lstrip().startswith("*") and line not in chosen:
            reached |= {word.lower() for word in words[1:]}
    return [line for line in body if line not in chosen or nets_of(line) <= reached]


def is_extracted(netlist_text, cell):
    """True when cell's subcircuit in the netlist is an extraction rather than the schematic.

    signoff heads a cell with a block of comments, which names an extraction by Magic or, for a
    netlist that the project derives from Magic's, by the project.
    """
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        if line.lower().split()[:2] == [".subckt", cell.lower()]:
            comments = []
            for before in reversed(lines[:index]):
                if not before.startswith("*"):
                    break
                comments.append(before)
            pattern = rf"\*\s*{re.escape(cell)}, extracted by (magic|the project)"
            return any(re.match(pattern, comment, re.I) for comment in comments)
    return False


# SMALL-SIGNAL FITS

def series_rlc(freq, z):
    """Series R, L and C of an impedance over a band, by least squares on its reactance.

    The reactance times omega is omega^2 L - 1/C, which is linear in L and 1/C.
    """
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.size < 3 or freq.shape != z.shape:
        raise FitError("a series RLC needs at least three frequencies and one impedance at each")
    omega = 2 * math.pi * freq
    matrix = np.column_stack([omega**2, -np.ones_like(omega)])
    # columns scaled to one, or the solver drops the small one
    scale = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, z.imag * omega, rcond=None)
    inductance, elastance = solution / scale
    if inductance <= 0 or elastance <= 0:
        raise FitError(f"the impedance is no series RLC (L = {inductance:.3g} H, 1/C = {elastance:.3g} /F)")
    return float(np.mean(z.real)), float(inductance), float(1 / elastance)


def shunt_rc(freq, z, f0):
    """Parallel R and C of an impedance at f0."""
    admittance = 1 / _at(freq, z, f0)
    if admittance.real <= 0 or admittance.imag <= 0:
        raise FitError(f"the admittance {admittance:.3g} S at {f0:.3g} Hz is no parallel RC")
    return float(1 / admittance.real), float(admittance.imag / (2 * math.pi * f0))


def symmetric_pair(v_driven, v_other, out_driven, out_other):
    """Self and cross terms of two equal nodes, from a unit current into one of them.

    The node admittances Y and the output transfers T satisfy, with the driven node second,
    Ys v_other + Yc v_driven = 0 and Yc v_other + Ys v_driven = 1, and likewise for the
    output currents. Returns (Ys, Yc, Ts, Tc).
    """
    matrix = np.array([[v_other, v_driven], [v_driven, v_other]], dtype=complex)
    if abs(np.linalg.det(matrix)) < 1e-12 * abs(v_driven) ** 2:
        raise FitError("the two nodes swing alike, so self and cross terms cannot be told apart")
    y_self, y_cross = np.linalg.solve(matrix, [0, 1])
    t_self, t_cross = np.linalg.solve(matrix, [out_other, out_driven])
    return complex(y_self), complex(y_cross), complex(t_self), complex(t_cross)


def path_transfers(y_self, y_cross, t_self, t_cross, y_notch):
    """Output currents of paths A and B for a unit current drawn from each cascode source."""
    voltages = np.linalg.solve([[y_self, y_cross], [y_cross, y_self + y_notch]], [-1, -1])
    return (complex(t_self * voltages[0] + t_cross * voltages[1]),
            complex(t_cross * voltages[0] + t_self * voltages[1]))


def series_impedance(rin, lin, cin, omega):
    """The model's input match, rin, lin and cin in series."""
    return rin + 1j * (omega * lin - 1 / (omega * cin))


def pair_gm(freq, v_pin, i_sink, rin, lin, cin, f0):
    """Transconductance from the voltage on cin that gives the pair's current per pin voltage at f0.

    i_sink is the current that the pair draws from its held cascode source. The model draws
    gm / (j omega cin z_in) of it per pin volt, so that ratio must lie in the right half-plane.
    """
    omega = 2 * math.pi * f0
    freq = np.asarray(freq, dtype=float)
    v_pin = np.asarray(v_pin, dtype=complex)
    i_sink = np.asarray(i_sink, dtype=complex)
    if freq.shape != v_pin.shape or freq.shape != i_sink.shape:
        raise FitError("the pair's frequencies, pin voltages and currents differ in length")
    pin = _at(freq, v_pin, f0)
    if pin == 0:
        raise FitError(f"no pin voltage at {f0:.4g} Hz")
    found = _at(freq, i_sink, f0) / pin * 1j * omega * cin * series_impedance(rin, lin, cin, omega)
    if found.real <= 0:
        raise FitError(f"the pair draws {found:.3g} S from its cascode source for a rising gate, not a positive current")
    return float(abs(found))


def output_drive(y_self, y_cross, g_trans, g_tcross, y_notch):
    """Resistive output current of path A for a unit current drawn from its cascode source.

    This is the argument of the model's output limit, which leaves the reactive transfers out.
    """
    voltages = np.linalg.solve([[y_self, y_cross], [y_cross, y_self + y_notch]], [-1, 0])
    return float(abs(g_trans * voltages[0] + g_tcross * voltages[1]))


def bit_weights(values):
    """Base value and one weight per bit that fit a quantity over the 16 codes by least squares."""
    values = np.asarray(values, dtype=float)
    if values.shape != (2**BITS,):
        raise FitError(f"expected one value for each of the {2**BITS} codes, got {values.shape}")
    codes = np.arange(2**BITS)
    matrix = np.column_stack([np.ones(2**BITS)] + [(codes >> bit) & 1 for bit in range(BITS)])
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    return float(solution[0]), [float(weight) for weight in solution[1:]], float(np.max(np.abs(residual)))


def _at(freq, values, f0):
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(np.abs(freq - f0)))
    if abs(freq[index] - f0) > 1e-6 * f0:
        raise FitError(f"{f0:.4g} Hz is not on the frequency grid")
    return np.asarray(values)[index]


# COMPRESSION

def tanh_fundamental(drive):
    """Fundamental amplitude of tanh(drive sin(theta)), from a 256-point Fourier sum."""
    theta = 2 * math.pi * (np.arange(256) + 0.5) / 256
    return float(2 * np.mean(np.tanh(drive * np.sin(theta)) * np.sin(theta)))


def compression_db(drive):
    """Gain of tanh at a drive amplitude against its small-signal gain, in dB (zero or negative)."""
    if drive <= 0:
        raise FitError("the drive must be positive")
    return 20 * math.log10(tanh_fundamental(drive) / drive)


def fit_isat(drive_a, measured_db, reference_a=None):
    """Saturation current of the input stage that best gives the measured compression.

    drive_a is the small-signal current amplitude that each level would give, measured_db the
    path's gain at that level against its gain at the reference drive, or against its
    small-signal gain when there is none.
    """
    drive_a = np.asarray(drive_a, dtype=float)
    measured_db = np.asarray(measured_db, dtype=float)
    if drive_a.shape != measured_db.shape or drive_a.size < 2:
        raise FitError("the compression fit needs at least two levels")
    if np.any(drive_a <= 0) or reference_a is not None and reference_a <= 0:
        raise FitError("every drive must be positive")

    def error(log_isat):
        isat = math.exp(log_isat)
        offset = 0 if reference_a is None else compression_db(reference_a / isat)
        return sum((compression_db(drive / isat) - offset - value) ** 2 for drive, value in zip(drive_a, measured_db))

    low, high = math.log(drive_a.min() / 100), math.log(drive_a.max() * 100)
    found = optimize.minimize_scalar(error, bounds=(low, high), method="bounded", options={"xatol": 1e-6})
    if not found.success or min(abs(found.x - low), abs(found.x - high)) < 1e-3:
        raise FitError("the compression fit found no saturation current inside its bounds")
    return math.exp(found.x)


def compression_points(stimulus, response, gain, limit_db):
    """Reference drive, and drive and compression at each level above the first.

    stimulus and response are the fundamentals in and out at each level, and the first level
    is the reference. Each level's drive is the small-signal value that gain would give, and
    levels that compress more than limit_db are left out.
    """
    stimulus = np.asarray(stimulus, dtype=float)
    response = np.asarray(response, dtype=float)
    if stimulus.shape != response.shape or stimulus.size < 3:
        raise FitError("a compression fit needs a reference and two levels, each with a stimulus and a response")
    if np.any(stimulus <= 0) or np.any(response <= 0):
        raise FitError("every level needs a positive stimulus and response")
    if np.any(np.diff(stimulus) <= 0):
        raise FitError("the stimulus levels must rise")
    measured = 20 * np.log10(response[1:] / stimulus[1:] / (response[0] / stimulus[0]))
    keep = measured >= -limit_db
    drive = gain * stimulus
    return float(drive[0]), drive[1:][keep], measured[keep]


def falls(windows):
    """How far each window's waveform falls below the first's mean, the quiescent level.

    The first window must hold a small, symmetric swing, so that its mean is the quiescent level.
    """
    if len(windows) < 2:
        raise FitError("falls need a reference window and at least one more")
    arrays = [np.asarray(window, dtype=float) for window in windows]
    if any(array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)) for array in arrays):
        raise FitError("every window needs at least two finite samples")
    quiescent = float(np.mean(arrays[0]))
    found = [quiescent - float(array.min()) for array in arrays]
    if min(found) <= 0:
        raise FitError("a window never falls below the quiescent level")
    return found


def limit_peak_db(drive, sharpness):
    """Peak of x / (1 + x^p)^(1/p) at a drive x against the drive, in dB (zero or negative)."""
    if drive <= 0:
        raise FitError("the drive must be positive")
    return -20 / sharpness * math.log10(1 + drive**sharpness)


def fit_limit(drive_a, measured_db, reference_a):
    """Limit current and sharpness of the output stage that best give the measured peak compression.

    A cascode clips harder than tanh, so the sharpness p is fitted with the current, on a fixed
    grid from 1 to 12 that keeps the search deterministic.
    """
    drive_a = np.asarray(drive_a, dtype=float)
    measured_db = np.asarray(measured_db, dtype=float)
    if drive_a.shape != measured_db.shape or drive_a.size < 2:
        raise FitError("the limit fit needs at least two levels")
    if np.any(drive_a <= 0) or reference_a <= 0:
        raise FitError("every drive must be positive")

    def error(log_limit, sharpness):
        limit = math.exp(log_limit)
        offset = limit_peak_db(reference_a / limit, sharpness)
        return sum((limit_peak_db(drive / limit, sharpness) - offset - value) ** 2
                   for drive, value in zip(drive_a, measured_db))

    low, high = math.log(drive_a.min() / 100), math.log(drive_a.max() * 100)
    best = None
    for sharpness in np.arange(1.0, 12.01, 0.25):
        found = optimize.minimize_scalar(lambda value: error(value, sharpness), bounds=(low, high),
                                         method="bounded", options={"xatol": 1e-6})
        if found.success and min(abs(found.x - low), abs(found.x - high)) >= 1e-3:
            if best is None or found.fun < best[0]:
                best = (found.fun, math.exp(found.x), float(sharpness))
    if best is None:
        raise FitError("the limit fit found no current inside its bounds")
    return best[1], best[2]


def p1db(power_dbm, gain_db):
    """Input power at which the gain has fallen 1 dB below its value at the lowest power."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if power_dbm.shape != gain_db.shape or power_dbm.size < 2:
        raise FitError("a compression point needs at least two levels")
    if np.any(np.diff(power_dbm) <= 0):
        raise FitError("the power levels must rise")
    drop = gain_db[0] - gain_db
    for index in range(1, drop.size):
        if drop[index] >= 1:
            low, high = drop[index - 1], drop[index]
            return float(np.interp(1.0, [low, high], power_dbm[index - 1:index + 1]))
    raise FitError(f"the gain fell only {drop.max():.2f} dB up to {power_dbm[-1]:g} dBm")


def card(name, values):
    """A .model card of the compiled model."""
    missing = [key for key in PARAMETERS if key not in values]
    if missing:
        raise FitError("model parameters are missing: " + " ".join(missing))
    fields = " ".join(f"{key}={values[key]:.6g}" for key in PARAMETERS)
    return f".model {name} opal_lna {fields}"
