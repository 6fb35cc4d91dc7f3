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


CORE = """* opal_core, extracted by Magic
.subckt opal_core VDD VSS G XB OUTP
X0 xa VCAS ya VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
X1 OUTP G2 xa VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
X2 XB G2 yb VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
.ends opal_core
"""


def test_expose_nets_adds_internal_nets_as_ports():
    text = model.expose_nets(CORE, "opal_core", ["xa", "XB"], "opal_core_pair")
    lines = text.splitlines()
    # XB is a port already, so only xa is added
    assert lines[0] == ".subckt opal_core_pair VDD VSS G XB OUTP xa"
    assert lines[1:4] == CORE.splitlines()[2:5]
    assert lines[-1] == ".ends opal_core_pair"


def test_expose_nets_refuses_an_unknown_net_or_cell():
    with pytest.raises(model.FitError):
        model.expose_nets(CORE, "opal_core", ["xc"], "pair")
    with pytest.raises(model.FitError):
        model.expose_nets(CORE, "opal_other", ["xa"], "pair")


def test_rewire_moves_named_ports_only():
    body = ["R1 A 0 1", "XCORE VDD 0 G XB OUTP opal_core", "C1 XB 0 1f"]
    ports = ["VDD", "VSS", "G", "XB", "OUTP"]
    moved = model.rewire(body, "xcore", ports, {"xb": "XBT"}, cell="opal_core_pair", extra=["XAT"])
    assert moved == ["R1 A 0 1", "XCORE VDD 0 G XBT OUTP XAT opal_core_pair", "C1 XB 0 1f"]
    # without a cell the instance keeps its own
    assert model.rewire(body, "XCORE", ports, {"G": "GT"})[1] == "XCORE VDD 0 GT XB OUTP opal_core"


def test_rewire_refuses_a_wrong_port_list_or_instance():
    body = ["XCORE VDD 0 G XB OUTP opal_core"]
    with pytest.raises(model.FitError):
        model.rewire(body, "XCORE", ["VDD", "VSS", "G", "XB"], {"XB": "XBT"})
    with pytest.raises(model.FitError):
        model.rewire(body, "XCORE", ["VDD", "VSS", "G", "XB", "OUTP"], {"XA": "XAT"})
    with pytest.raises(model.FitError):
        model.rewire(body, "XTOP", ["VDD", "VSS", "G", "XB", "OUTP"], {"XB": "XBT"})


def test_drop_orphans_keeps_estimates_between_remaining_nets():
    body = [
        "RPARSA SA SAI 0.84",
        "RPARGM1 GR G 2.44",
        "CPARGR GR VSS 3.85f",
        "RPAROUTN OUTN OUTND 2.8",
        "CPAROUTN OUTND VSS 2.65f",
        "* the detector",
        "XDET VDD VSS OUTND VBD SEN DRAIN opal_det",
        "XBIAS VDD VSS IREF G VCAS VBD opal_bias",
    ]
    kept = model.drop_orphans(body, ["VDD", "VSS", "OUTN"], ["RPAR", "CPAR"])
    assert kept == body[3:]
    # with the detector gone, its route goes too
    assert model.drop_orphans(body[:5] + body[7:], ["VDD", "VSS", "OUTN"], ["RPAR", "CPAR"]) == body[7:]


def test_extracted_core_is_told_from_the_schematic():
    extracted = "* opal_core, extracted by Magic\n.subckt opal_core A\n.ends\n"
    merged = "* opal_bias\n.ends\n* opal_core, extracted by the project\n* opal_core\n.subckt opal_core A\n.ends\n"
    schematic = "* OPAL core: two cascoded paths\n.subckt opal_core A\n.ends\n"
    assert model.is_extracted(extracted, "opal_core")
    assert model.is_extracted(merged, "opal_core")
    assert not model.is_extracted(schematic, "opal_core")
    # another cell's extraction says nothing of this one
    assert not model.is_extracted("* opal_bias, extracted by Magic\n* opal_core\n.subckt opal_core A\n.ends\n", "opal_core")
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


def pair_current(gm, rin, lin, cin, v_pin):
    """Current that the model's pair draws per pin voltage, from its own equations."""
    z = model.series_impedance(rin, lin, cin, OMEGA)
    return gm * v_pin / (1j * OMEGA * cin * z)


def test_pair_gm_known_answer():
    match = 53.0, 15.4e-9, 280e-15
    v_pin = 0.4 * np.exp(1j * OMEGA * 1e-10)
    sink = pair_current(0.025, *match, v_pin)
    assert model.pair_gm(FREQ, v_pin, sink, *match, 2.4e9) == pytest.approx(0.025, rel=1e-9)
    assert model.pair_gm(FREQ, v_pin, 2 * sink, *match, 2.4e9) == pytest.approx(0.05, rel=1e-9)


def test_pair_gm_refuses_a_swapped_sign_and_bad_input():
    match = 53.0, 15.4e-9, 280e-15
    v_pin = np.full(FREQ.shape, 0.4 + 0j)
    sink = pair_current(0.025, *match, v_pin)
    with pytest.raises(model.FitError):
        model.pair_gm(FREQ, v_pin, -sink, *match, 2.4e9)
    with pytest.raises(model.FitError):
        model.pair_gm(FREQ, v_pin, sink, *match, 2.405e9)
    with pytest.raises(model.FitError):
        model.pair_gm(FREQ, v_pin[:-1], sink, *match, 2.4e9)
    with pytest.raises(model.FitError):
        model.pair_gm(FREQ, np.zeros(FREQ.shape), sink, *match, 2.4e9)


def test_output_drive_known_answer():
    # Without cross terms or notch a unit current gives gtrans / gself.
    assert model.output_drive(0.03, 0.0, -0.027, 0.0, 0.0) == pytest.approx(0.9)
    # A cross term moves XB by a tenth of XA, against gtcross of the other sign.
    y_self, y_cross = 0.03, -0.003
    v_a, v_b = np.linalg.solve([[y_self, y_cross], [y_cross, y_self]], [-1, 0])
    assert v_b == pytest.approx(0.1 * v_a)
    assert model.output_drive(y_self, y_cross, -0.03, 0.003, 0.0) == pytest.approx(abs(-0.03 * v_a + 0.003 * v_b))
    # the other sign of gtcross is another answer
    assert model.output_drive(y_self, y_cross, -0.03, -0.003, 0.0) != pytest.approx(
        model.output_drive(y_self, y_cross, -0.03, 0.003, 0.0), rel=1e-3)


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


def test_fit_isat_from_a_compressed_reference():
    isat, reference = 6e-3, 1.5e-3
    drive = np.array([3e-3, 6e-3, 9e-3])
    measured = [model.compression_db(value / isat) - model.compression_db(reference / isat) for value in drive]
    assert model.fit_isat(drive, measured, reference) == pytest.approx(isat, rel=1e-4)
    # taken as small-signal, the reference's own compression would put isat too high
    assert model.fit_isat(drive, measured) > 1.02 * isat
    with pytest.raises(model.FitError):
        model.fit_isat(drive, measured, -reference)


def test_compression_points_known_answer():
    isat, gm, gate_per_source = 6e-3, 0.025, 0.5
    source = np.array([0.02, 0.2, 0.4, 0.6, 0.8])
    # the pair's fundamental, in any scale, since only ratios are taken
    current = [3.0 * isat * model.tanh_fundamental(gm * gate_per_source * value / isat) for value in source]
    reference, drive, measured = model.compression_points(source, current, gm * gate_per_source, 3.0)
    assert reference == pytest.approx(gm * gate_per_source * 0.02)
    expected = [model.compression_db(value / isat) - model.compression_db(reference / isat)
                for value in gm * gate_per_source * source[1:]]
    keep = [value >= -3.0 for value in expected]
    assert keep == [True, True, True, False]
    assert drive == pytest.approx(gm * gate_per_source * source[1:4])
    assert measured == pytest.approx(expected[:3], abs=1e-9)
    assert model.fit_isat(drive, measured, reference) == pytest.approx(isat, rel=1e-4)


def test_compression_points_refuse_bad_input():
    with pytest.raises(model.FitError):
        model.compression_points([0.02, 0.2], [1e-3, 9e-3], 0.0125, 3.0)
    with pytest.raises(model.FitError):
        model.compression_points([0.02, 0.4, 0.2], [1e-3, 18e-3, 9e-3], 0.0125, 3.0)
    with pytest.raises(model.FitError):
        model.compression_points([0.02, 0.2, 0.4], [1e-3, 0, 18e-3], 0.0125, 3.0)
    with pytest.raises(model.FitError):
        model.compression_points([0.02, 0.2, 0.4], [1e-3, 9e-3], 0.0125, 3.0)


def test_fit_isat_refuses_bad_input():
    with pytest.raises(model.FitError):
        model.fit_isat([1e-3], [-0.5])
    with pytest.raises(model.FitError):
        model.fit_isat([1e-3, -1e-3], [-0.5, -1.0])


def test_limit_peak_known_answers():
    assert model.limit_peak_db(1e-3, 6.0) == pytest.approx(0, abs=1e-12)
    # at the limit current the peak is down by the p-th root of 2
    assert model.limit_peak_db(1.0, 6.0) == pytest.approx(-20 * math.log10(2) / 6)
    assert model.limit_peak_db(1.0, 2.0) == pytest.approx(-20 * math.log10(2) / 2)
    # far overdriven, a sharp limit holds the peak at 1
    assert model.limit_peak_db(100.0, 12.0) == pytest.approx(-40, abs=1e-9)
    with pytest.raises(model.FitError):
        model.limit_peak_db(0, 6.0)


def output_compression(drive, limit, sharpness, reference):
    return [model.limit_peak_db(value / limit, sharpness) - model.limit_peak_db(reference / limit, sharpness)
            for value in drive]


def test_fit_limit_recovers_current_and_sharpness():
    drive, reference = np.array([3e-3, 4e-3, 5e-3, 6e-3, 7e-3]), 0.5e-3
    limit, sharpness = model.fit_limit(drive, output_compression(drive, 5.5e-3, 6.0, reference), reference)
    assert limit == pytest.approx(5.5e-3, rel=1e-3)
    assert sharpness == 6.0
    # a soft limit is told from a hard one at the same current
    limit, sharpness = model.fit_limit(drive, output_compression(drive, 5.5e-3, 2.0, reference), reference)
    assert limit == pytest.approx(5.5e-3, rel=1e-3)
    assert sharpness == 2.0
    # twice the drive at the same compression means twice the current
    limit, _ = model.fit_limit(2 * drive, output_compression(drive, 5.5e-3, 6.0, reference), 2 * reference)
    assert limit == pytest.approx(11e-3, rel=1e-3)


def test_falls_known_answer():
    theta = 2 * math.pi * np.arange(400) / 100
    quiet = 1.32 + 0.045 * np.sin(theta)
    # a larger swing whose rise is clipped at 1.78 V, as at M2's cutoff, with its mean pulled down
    clipped = np.minimum(1.32 + 0.6 * np.sin(theta), 1.78)
    found = model.falls([quiet, clipped])
    assert found == pytest.approx([0.045, 0.6], rel=1e-6)
    # swapped, the clipped wave's lower mean is taken as quiescent, so the answer differs
    assert model.falls([clipped, quiet])[1] != pytest.approx(0.045, rel=1e-2)


def test_falls_refuse_bad_input():
    with pytest.raises(model.FitError):
        model.falls([np.ones(10)])
    with pytest.raises(model.FitError):
        model.falls([np.array([1.0, 1.1, 0.9]), np.array([1.0])])
    with pytest.raises(model.FitError):
        model.falls([np.array([1.0, 1.1, 0.9]), np.array([1.0, np.nan])])
    with pytest.raises(model.FitError):
        model.falls([np.array([1.0, 1.1, 0.9]), np.array([1.2, 1.3])])


def test_fit_limit_refuses_bad_input():
    with pytest.raises(model.FitError):
        model.fit_limit([3e-3], [-0.1], 0.5e-3)
    with pytest.raises(model.FitError):
        model.fit_limit([3e-3, -4e-3], [-0.1, -0.3], 0.5e-3)
    with pytest.raises(model.FitError):
        model.fit_limit([3e-3, 4e-3], [-0.1, -0.3], 0)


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


# WHOLE FIT

def synthetic_blocks(truth):
    """Block and pair results made from the model's own equations at the given parameters."""
    from opal import fit
    omega = OMEGA
    codes = range(16)
    notch = []
    for code in codes:
        bits = [bit for bit in range(4) if (code >> bit) & 1]
        resistance = truth["rnotch"] + sum(truth[f"rbit{bit}"] for bit in bits)
        capacitance = truth["cnotch"] + sum(truth[f"cbit{bit}"] for bit in bits)
        notch.append(resistance + 1j * omega * truth["lnotch"] + 1 / (1j * omega * capacitance))
    term = {name: truth[f"g{name}"] + 1j * omega * truth[f"c{name}"] for name in ["self", "cross", "trans", "tcross"]}
    determinant = term["self"] ** 2 - term["cross"] ** 2
    v_a, v_b = -term["cross"] / determinant, term["self"] / determinant
    z_outp = 1 / (1 / truth["rloadp"] + 1j * omega * (truth["cloadp"] + fit.MIXER_F))
    z_outn = 1 / (1 / truth["rloadn"] + 1j * omega * (truth["cloadn"] + fit.MIXER_F))
    blocks = {
        "freq": FREQ,
        "notch": notch,
        "cascode": {"v(xb)": v_b, "v(xa)": v_a,
                    "v(outp)": -(term["trans"] * v_a + term["tcross"] * v_b) * z_outp,
                    "v(outn)": -(term["tcross"] * v_a + term["trans"] * v_b) * z_outn},
        "outp": z_outp,
        "outn": z_outn,
        "dc": {"vdd": 1.8, "outp": 1.8 - truth["ibias"] * truth["rloadp"], "outn": 1.8 - truth["ibias"] * truth["rloadn"]},
    }
    z_in = model.series_impedance(truth["rin"], truth["lin"], truth["cin"], OMEGA)
    v_rfin = z_in / (fit.SOURCE_OHMS + z_in)
    sink = pair_current(truth["gm"], truth["rin"], truth["lin"], truth["cin"], v_rfin)
    omega0 = 2 * math.pi * 2.4e9
    z0 = model.series_impedance(truth["rin"], truth["lin"], truth["cin"], omega0)
    gate_per_source = abs(1 / (1j * omega0 * truth["cin"] * (fit.SOURCE_OHMS + z0)))
    sources = [fit.source_peak_v(level) for level in fit.PAIR_LEVELS_DBM]
    tones = [{"source": value, "current": truth["isat"] * model.tanh_fundamental(
        truth["gm"] * gate_per_source * value / truth["isat"])} for value in sources]
    pair = {"freq": FREQ, "v(src)": np.ones_like(v_rfin), "v(rfin)": v_rfin, "sink_a": sink, "sink_b": sink,
            "tones": tones}
    term0 = {name: truth[f"g{name}"] + 1j * omega0 * truth[f"c{name}"] for name in ["self", "cross"]}
    gain = model.output_drive(term0["self"], term0["cross"], truth["gtrans"], truth["gtcross"],
                              fit.notch_admittance(truth, 0, omega0))
    currents = list(fit.OUTPUT_LEVELS_A)
    # OUTP's fall in any scale, since only ratios are taken
    fall = [90.0 * value * 10 ** (model.limit_peak_db(gain * value / truth["osat"], truth["osharp"]) / 20)
            for value in currents]
    return blocks, pair, {"current": currents, "fall": fall, "code": 0}


TRUTH = {
    "rin": 53.0, "lin": 15.4e-9, "cin": 280e-15, "gm": 0.025, "isat": 7.5e-3, "ibias": 4.3e-3, "osat": 5.5e-3, "osharp": 6.0,
    "gself": 0.028, "cself": 530e-15, "gcross": -0.0034, "ccross": 21e-15,
    "gtrans": -0.028, "ctrans": -89e-15, "gtcross": 0.0035, "ctcross": -35e-15,
    "rloadp": 111.0, "cloadp": 91e-15, "rloadn": 110.5, "cloadn": 96e-15,
    "rnotch": 44.0, "lnotch": 27e-9, "cnotch": 107e-15, "cbit0": 6.4e-15, "cbit1": 13.4e-15, "cbit2": 27e-15,
    "cbit3": 55e-15, "rbit0": 0.4, "rbit1": 0.7, "rbit2": 1.2, "rbit3": 1.7,
}


def test_fit_recovers_the_model_from_its_own_blocks():
    from opal import fit
    values = fit.fit(*synthetic_blocks(TRUTH))
    for key in model.PARAMETERS:
        tolerance = 2e-3 if key in ["isat", "osat", "osharp"] else 1e-6
        assert values[key] == pytest.approx(TRUTH[key], rel=tolerance, abs=1e-18), key
    assert values["gm_b"] == pytest.approx(TRUTH["gm"], rel=1e-6)


def test_fit_refuses_a_wrong_pair_or_output_run():
    from opal import fit
    blocks, pair, output = synthetic_blocks(TRUTH)
    with pytest.raises(model.FitError):
        fit.fit(blocks, dict(pair, sink_a=-pair["sink_a"]), output)
    with pytest.raises(model.FitError):
        fit.fit(blocks, dict(pair, freq=FREQ[::-1]), output)
    with pytest.raises(KeyError):
        fit.fit(blocks, {key: value for key, value in pair.items() if key != "tones"}, output)
    with pytest.raises(model.FitError):
        fit.fit(blocks, pair, dict(output, fall=output["fall"][:-1]))


def test_fit_scales_osat_with_the_output_limit():
    from opal import fit
    values = fit.fit(*synthetic_blocks(dict(TRUTH, osat=4e-3)))
    assert values["osat"] == pytest.approx(4e-3, rel=2e-3)
    assert values["isat"] == pytest.approx(TRUTH["isat"], rel=2e-3)
