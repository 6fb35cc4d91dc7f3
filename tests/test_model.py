import math

import numpy as np
import pytest
from scipy import integrate

from opal import model

FREQ = np.linspace(2.0e9, 2.8e9, 81)
OMEGA = 2 * math.pi * FREQ


# NETLIST

TOP = """* top
.subckt top A B
XL1 A N opal_ind l=27n q=10
XC1 N B cap
.ends top
"""


def test_subcircuit_body_and_removed_instance():
    ports, body = model.subcircuit_body(TOP, "top")
    assert ports == ["A", "B"]
    rest, words = model.remove_instance(body, "xl1")
    assert rest == ["XC1 N B cap"]
    assert words == ["XL1", "A", "N", "opal_ind", "l=27n", "q=10"]


def test_missing_subcircuit_or_instance_fails():
    with pytest.raises(model.FitError):
        model.subcircuit_body(TOP, "other")
    with pytest.raises(model.FitError):
        model.subcircuit_body(".subckt top A\nR1 A 0 1\n", "top")
    _, body = model.subcircuit_body(TOP, "top")
    with pytest.raises(model.FitError):
        model.remove_instance(body, "XLF")


def test_extracted_core_is_told_from_the_schematic():
    extracted = "* opal_core, extracted by Magic\n.subckt opal_core A\n.ends\n"
    schematic = "* OPAL core: two cascoded paths\n.subckt opal_core A\n.ends\n"
    assert model.is_extracted(extracted, "opal_core")
    assert not model.is_extracted(schematic, "opal_core")
    assert not model.is_extracted("", "opal_core")


# SMALL-SIGNAL FITS

def test_series_rlc_known_answer():
    z = 40 + 1j * (OMEGA * 27e-9 - 1 / (OMEGA * 160e-15))
    r, l, c = model.series_rlc(FREQ, z)
    assert r == pytest.approx(40)
    assert l == pytest.approx(27e-9, rel=1e-6)
    assert c == pytest.approx(160e-15, rel=1e-6)


def test_series_rlc_refuses_a_parallel_circuit_and_short_input():
    z = 1 / (1 / 100 + 1j * OMEGA * 1e-12)
    with pytest.raises(model.FitError):
        model.series_rlc(FREQ, z)
    with pytest.raises(model.FitError):
        model.series_rlc(FREQ[:2], z[:2])


def test_shunt_rc_known_answer():
    z = 1 / (1 / 110 + 1j * OMEGA * 400e-15)
    r, c = model.shunt_rc(FREQ, z, 2.4e9)
    assert r == pytest.approx(110)
    assert c == pytest.approx(400e-15)
    with pytest.raises(model.FitError):
        model.shunt_rc(FREQ, z, 2.405e9)
    with pytest.raises(model.FitError):
        model.shunt_rc(FREQ, -z, 2.4e9)


def test_bit_weights_known_answer():
    codes = np.arange(16)
    values = 100 + 7 * (codes & 1) + 13 * (codes >> 1 & 1) + 29 * (codes >> 2 & 1) + 55 * (codes >> 3 & 1)
    base, weights, residual = model.bit_weights(values)
    assert base == pytest.approx(100)
    assert weights == pytest.approx([7, 13, 29, 55])
    assert residual == pytest.approx(0, abs=1e-9)
    with pytest.raises(model.FitError):
        model.bit_weights(values[:15])


def test_symmetric_pair_recovers_its_terms():
    y_self, y_cross = 0.028 + 0.008j, -0.0034 + 0.0003j
    t_self, t_cross = -0.028 - 0.0013j, 0.0035 - 0.0005j
    admittance = np.array([[y_self, y_cross], [y_cross, y_self]])
    v_a, v_b = np.linalg.solve(admittance, [0, 1])
    out_a = t_self * v_a + t_cross * v_b
    out_b = t_cross * v_a + t_self * v_b
    found = model.symmetric_pair(v_b, v_a, out_b, out_a)
    assert found == pytest.approx((y_self, y_cross, t_self, t_cross))
    # the two outputs swapped give the transfers swapped, not the same answer
    swapped = model.symmetric_pair(v_b, v_a, out_a, out_b)
    assert swapped[2] == pytest.approx(t_cross)
    assert swapped[3] == pytest.approx(t_self)


def test_symmetric_pair_refuses_nodes_that_swing_alike():
    with pytest.raises(model.FitError):
        model.symmetric_pair(1.0, 1.0, 0.5, 0.5)


def test_path_transfers_notch_takes_path_b():
    # Without a cross term a unit current gives -t_self / y_self on path A.
    path_a, path_b = model.path_transfers(0.03, 0.0, -0.03, 0.0, 0.0)
    assert path_a == pytest.approx(1)
    assert path_b == pytest.approx(1)
    # A notch of equal admittance halves path B and leaves path A.
    path_a, path_b = model.path_transfers(0.03, 0.0, -0.03, 0.0, 0.03)
    assert path_a == pytest.approx(1)
    assert path_b == pytest.approx(0.5)


# COMPRESSION

def fundamental_by_quadrature(drive):
    value, _ = integrate.quad(lambda theta: math.tanh(drive * math.sin(theta)) * math.sin(theta), 0, 2 * math.pi)
    return value / math.pi


@pytest.mark.parametrize("drive", [0.01, 0.5, 1.0, 2.0, 5.0])
def test_tanh_fundamental_against_quadrature(drive):
    assert model.tanh_fundamental(drive) == pytest.approx(fundamental_by_quadrature(drive), rel=1e-6)


def test_compression_known_answers():
    assert model.compression_db(1e-3) == pytest.approx(0, abs=1e-5)
    # a hard limiter's fundamental is 4/pi of its level
    assert model.compression_db(1000.0) == pytest.approx(20 * math.log10(4 / math.pi / 1000), abs=0.01)
    with pytest.raises(model.FitError):
        model.compression_db(0)


def test_fit_isat_recovers_a_known_saturation():
    isat = 6e-3
    drive = np.array([2e-3, 4e-3, 6e-3, 8e-3])
    measured = [model.compression_db(value / isat) for value in drive]
    assert model.fit_isat(drive, measured) == pytest.approx(isat, rel=1e-4)
    # twice the drive at the same compression means twice the saturation current
    assert model.fit_isat(2 * drive, measured) == pytest.approx(2 * isat, rel=1e-4)


def test_fit_isat_refuses_bad_input():
    with pytest.raises(model.FitError):
        model.fit_isat([1e-3], [-0.5])
    with pytest.raises(model.FitError):
        model.fit_isat([1e-3, -1e-3], [-0.5, -1.0])


def test_p1db_known_answer_and_refusals():
    power = np.arange(-40, 0, 2.0)
    gain = 10 - 0.1 * (power + 40)  # falls 1 dB every 20 dB: down 1 dB at -30 dBm
    assert model.p1db(power, gain) == pytest.approx(-30)
    # a gain that rises before it falls is still measured from its small-signal value
    assert model.p1db([-40, -30, -20, -10], [10, 10.2, 9.5, 8.0]) == pytest.approx(-20 + 10 * 0.5 / 1.5)
    with pytest.raises(model.FitError):
        model.p1db(power, np.full_like(power, 10))
    with pytest.raises(model.FitError):
        model.p1db(power[::-1], gain[::-1])
    with pytest.raises(model.FitError):
        model.p1db([-40], [10])


def test_card_needs_every_parameter():
    values = {key: 1.0 for key in model.PARAMETERS}
    assert model.card("fit", values).startswith(".model fit opal_lna rin=1 ")
    del values["isat"]
    with pytest.raises(model.FitError):
        model.card("fit", values)


def test_notch_admittance_follows_the_code_bits():
    from opal import fit
    values = {"rnotch": 40.0, "lnotch": 27e-9, "cnotch": 100e-15, "cbit0": 5e-15, "cbit1": 10e-15,
              "cbit2": 20e-15, "cbit3": 40e-15, "rbit0": 0.0, "rbit1": 1.0, "rbit2": 0.0, "rbit3": 2.0}
    # code 10 sets bits 1 and 3: 150 fF and 43 ohm, resonant with 27 nH at 2.5 GHz
    omega = 1 / math.sqrt(27e-9 * 150e-15)
    assert fit.notch_admittance(values, 10, omega) == pytest.approx(1 / 43.0)
    # code 5 sets bits 0 and 2, which is another capacitance and off resonance there
    assert abs(fit.notch_admittance(values, 5, omega)) < 1 / 43.0
