import numpy as np
import pytest

from opal import stress

SCHEMATIC = """\
* bank
.subckt opal_core VDD VSS NT B0 B1
XC0_0 NT N0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS0 N0 B0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XRB0 N0 VBANK VSS sky130_fd_pr__res_high_po w=0.35 l=218
XC1_0 NT N1 sky130_fd_pr__cap_mim_m3_1 w = 2 l = 2
XS1 N1 B1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XRB1 N1 VBANK VSS sky130_fd_pr__res_high_po w=0.35 l=218
XRBH VDD VBANK VSS sky130_fd_pr__res_high_po w=0.35 l=64.7
XRBL VBANK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42.8
XM2 VDD VDD NT VSS sky130_fd_pr__nfet_01v8 l=0.25 w=10 ad=1 as=1 pd=1 ps=1
XCF NT VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
.ends opal_core
"""

EXTRACTED = """\
* opal_core, extracted by Magic
.subckt opal_core VDD VSS NT B0 B1
X0 n0 B0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 VSS B0 n0 VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 NT n0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 n0 vbank VSS sky130_fd_pr__res_high_po_0p35 l=218
X4 vbank VSS VSS sky130_fd_pr__res_high_po_0p35 l=42.8
Cw0 B0 n0 2.7e-16
.ends
"""


# NETLIST

def test_subcircuit_schematic():
    ports, devices = stress.subcircuit(SCHEMATIC, "opal_core")
    assert ports == ["vdd", "vss", "nt", "b0", "b1"]
    assert len(devices) == 10
    switch = next(device for device in devices if device["name"] == "xs0")
    assert switch["nets"] == ["n0", "b0", "vss", "vss"]
    assert switch["model"] == "sky130_fd_pr__nfet_01v8"
    unit = next(device for device in devices if device["name"] == "xc1_0")
    assert unit["nets"] == ["nt", "n1"]


def test_subcircuit_extracted():
    ports, devices = stress.subcircuit(EXTRACTED, "OPAL_CORE")
    assert ports == ["vdd", "vss", "nt", "b0", "b1"]
    assert [device["name"] for device in devices] == ["x0", "x1", "x2", "x3", "x4", "cw0"]
    assert devices[5]["nets"] == ["b0", "n0"]


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit"),
    (".subckt opal_core A B\nR1 A B 1k\n", "no .ends"),
    (".subckt opal_core A B\n.ends\n", "empty"),
    (".subckt opal_core A\nR1 A 0 1\n.ends\n.subckt opal_core A\nR1 A 0 1\n.ends\n", "twice"),
    (".subckt opal_core A B\nQ1 A B 0 npn\n.ends\n", "unknown instance"),
    (".subckt opal_core A B\n.include x\n.ends\n", "inside subcircuit"),
])
def test_subcircuit_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        stress.subcircuit(text, "opal_core")


def test_mos_with_three_nets():
    _, devices = stress.subcircuit(".subckt opal_core A B\nX1 A B 0 sky130_fd_pr__nfet_01v8 w=1\n.ends\n", "opal_core")
    with pytest.raises(ValueError, match="a MOS needs 4"):
        stress.mos_devices(devices)


def test_mos_devices():
    _, devices = stress.subcircuit(SCHEMATIC, "opal_core")
    mos = stress.mos_devices(devices)
    assert [device["name"] for device in mos] == ["xs0", "xs1", "xm2"]
    assert mos[2]["terminals"] == {"d": "vdd", "g": "vdd", "s": "nt", "b": "vss"}
    assert all(device["low_voltage"] and device["polarity"] == "n" for device in mos)
    _, thick = stress.subcircuit(".subckt c A\nX1 A A 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1\n.ends\n", "c")
    assert not stress.mos_devices(thick)[0]["low_voltage"]


def test_connections():
    mapping = stress.connections("XTOP vdd 0 rfin opal_top", ["VDD", "VSS", "RFIN"])
    assert mapping == {"vdd": "vdd", "vss": "0", "rfin": "rfin"}
    with pytest.raises(ValueError, match="2 nets for 3 ports"):
        stress.connections("XTOP vdd 0 opal_top", ["VDD", "VSS", "RFIN"])


# BANK

def test_bank_schematic():
    ports, devices = stress.subcircuit(SCHEMATIC, "opal_core")
    found = stress.bank(devices, ports, ["B0", "B1", "B2", "B3"])
    assert found["switches"] == {"xs0": 0, "xs1": 1}
    assert found["nets"] == {"n0", "n1", "vbank"}
    assert [device["name"] for device in found["mos"]] == ["xs0", "xs1"]


def test_bank_extracted():
    ports, devices = stress.subcircuit(EXTRACTED, "opal_core")
    found = stress.bank(devices, ports, ["b0", "b1", "b2", "b3"])
    assert found["switches"] == {"x0": 0, "x1": 0}
    assert found["nets"] == {"n0", "vbank"}


def test_no_bank():
    ports, devices = stress.subcircuit(SCHEMATIC, "opal_core")
    with pytest.raises(ValueError, match="no bank"):
        stress.bank(devices, ports, ["b7"])


def test_junctions():
    nfet = {"name": "xn", "polarity": "n", "terminals": {"d": "a", "g": "g", "s": "c", "b": "vss"}}
    pfet = {"name": "xp", "polarity": "p", "terminals": {"d": "a", "g": "g", "s": "c", "b": "vdd"}}
    assert stress.junctions([nfet, pfet]) == [
        ("xn", "d", "vss", "a"), ("xn", "s", "vss", "c"),
        ("xp", "d", "a", "vdd"), ("xp", "s", "c", "vdd"),
    ]


# WAVEFORMS

T = np.linspace(0, 2e-9, 401)
TONE = np.sin(2 * np.pi * 2.4e9 * T)


def test_forward_peak():
    volts = {"vss": 0 * T, "n0": 0.2 + 0.6 * TONE, "n1": 0.7 + 0.9 * TONE}
    found = [("xs0", "d", "vss", "n0"), ("xs1", "d", "vss", "n1")]
    assert stress.forward_peak(volts, found) == (pytest.approx(0.4, abs=1e-3), found[0])
    assert stress.forward_peak(volts, found[::-1]) == (pytest.approx(0.4, abs=1e-3), found[0])
    # a pfet's drain above its well
    assert stress.forward_peak({"a": 1.0 + 0 * T, "vdd": 0.8 + 0 * T}, [("xp", "d", "a", "vdd")])[0] == pytest.approx(0.2)


def test_forward_peak_reverse_biased():
    volts = {"vss": 0 * T, "n0": 0.7 + 0.3 * TONE}
    assert stress.forward_peak(volts, [("xs0", "d", "vss", "n0")])[0] == pytest.approx(-0.4, abs=1e-3)


def test_difference_with_ground():
    volts = {"n0": 0.5 + 0 * T}
    np.testing.assert_allclose(stress.difference(volts, "0", "n0"), -0.5)
    np.testing.assert_allclose(stress.difference(volts, "n0", "0"), 0.5)


def device(name, d, g, s, b):
    return {"name": name, "terminals": {"d": d, "g": g, "s": s, "b": b}}


def test_pair_peak():
    volts = {"d": 1.2 + 0.3 * TONE, "g": 1.8 + 0 * T, "s": 0.7 - 0.2 * TONE, "b": 0 * T}
    # g to s reaches 1.8 - 0.5 = 1.3, under g to b at 1.8
    assert stress.pair_peak(volts, device("x", "d", "g", "s", "b")) == (pytest.approx(1.8), "gb")
    volts["s"] = -0.4 - 0.2 * TONE
    assert stress.pair_peak(volts, device("x", "d", "g", "s", "b")) == (pytest.approx(2.4, abs=1e-3), "gs")
    volts["d"] = -0.9 + 0 * T
    assert stress.pair_peak(volts, device("x", "d", "g", "s", "b")) == (pytest.approx(2.7), "dg")


def test_worst_device():
    volts = {"vdd": 1.98 + 0 * T, "n0": -0.03 * TONE, "n1": 0.8 + 1.1 * TONE, "vss": 0 * T}
    on = device("xs0", "n0", "vdd", "vss", "vss")
    off = device("xs1", "n1", "vss", "vss", "vss")
    assert stress.worst_device(volts, [on, off]) == (pytest.approx(2.01, abs=1e-3), "xs0", "dg")
    assert stress.worst_device(volts, [off, on]) == (pytest.approx(2.01, abs=1e-3), "xs0", "dg")
    volts["n1"] = 0.8 + 1.3 * TONE
    assert stress.worst_device(volts, [on, off]) == (pytest.approx(2.1, abs=1e-3), "xs1", "dg")
    assert stress.worst_device(volts, [off, on]) == (pytest.approx(2.1, abs=1e-3), "xs1", "dg")


def test_largest_magnitude():
    currents = {"xs0": 2e-6 * TONE, "xs1": -3e-6 + 0 * T}
    assert stress.largest_magnitude(currents) == (pytest.approx(3e-6), "xs1")
    assert stress.largest_magnitude(dict(reversed(list(currents.items())))) == (pytest.approx(3e-6), "xs1")


@pytest.mark.parametrize("volts", [
    {"d": 0 * T, "g": 0 * T, "s": 0 * T},
    {"d": 0 * T, "g": 0 * T, "s": 0 * T, "b": np.full(T.size, np.nan)},
    {"d": 0 * T, "g": 0 * T, "s": 0 * T, "b": np.zeros(T.size - 1)},
])
def test_waveforms_garbled(volts):
    with pytest.raises(ValueError):
        stress.pair_peak(volts, device("x", "d", "g", "s", "b"))


def test_nothing_to_judge():
    with pytest.raises(ValueError):
        stress.forward_peak({"a": T}, [])
    with pytest.raises(ValueError):
        stress.worst_device({"a": T}, [])
    with pytest.raises(ValueError):
        stress.largest_magnitude({})
    with pytest.raises(ValueError):
        stress.largest_magnitude({"xs0": np.array([np.inf])})
