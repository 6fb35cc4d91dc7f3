import math
import re

import numpy as np
from scipy import optimize

BITS = 4

# The model's parameters, in the order of the .model card.
PARAMETERS = [
    "rin", "lin", "cin", "gm", "isat", "ibias",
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


def is_extracted(netlist_text, cell):
    """True when cell's subcircuit in the netlist is Magic's extraction rather than the schematic."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        if line.lower().split()[:2] == [".subckt", cell.lower()]:
            return index > 0 and bool(re.match(rf"\*\s*{re.escape(cell)}, extracted by magic", lines[index - 1], re.I))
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


def fit_isat(drive_a, measured_db):
    """Saturation current of the input stage that best gives the measured compression.

    drive_a is the small-signal current amplitude that each level would give, measured_db the
    path's gain at that level against its small-signal gain.
    """
    drive_a = np.asarray(drive_a, dtype=float)
    measured_db = np.asarray(measured_db, dtype=float)
    if drive_a.shape != measured_db.shape or drive_a.size < 2:
        raise FitError("the compression fit needs at least two levels")
    if np.any(drive_a <= 0):
        raise FitError("every drive must be positive")

    def error(log_isat):
        isat = math.exp(log_isat)
        return sum((compression_db(drive / isat) - value) ** 2 for drive, value in zip(drive_a, measured_db))

    low, high = math.log(drive_a.min() / 100), math.log(drive_a.max() * 100)
    found = optimize.minimize_scalar(error, bounds=(low, high), method="bounded", options={"xatol": 1e-6})
    if not found.success or min(abs(found.x - low), abs(found.x - high)) < 1e-3:
        raise FitError("the compression fit found no saturation current inside its bounds")
    return math.exp(found.x)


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
