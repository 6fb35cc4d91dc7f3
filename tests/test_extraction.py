import pytest

from opal import extraction

NETLIST = """* opal_core, extracted by Magic
.subckt opal_core VDD VSS G SA YA
X0 YA G SA VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=1.5 l=0.15
X1 SA G YA VSS sky130_fd_pr__nfet_01v8 ad=3 pd=30 as=4 ps=40 w=1.5 l=0.15
X2 YA G SA VSS sky130_fd_pr__nfet_01v8 ad=5 pd=50 as=6 ps=60 w=2 l=0.15
X3 YA VSS SA VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X4 YA G SA VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.25
X5 NT n0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 G VSS 1e-15
.ends opal_core
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "nfet" in line:
            found[words[0]] = {"nets": words[1:5], **{k: float(v) for k, v in (w.split("=") for w in words[6:])}}
    return found


# MERGE

def test_merge_sums_fingers_by_net():
    merged = devices(extraction.merge_fingers(NETLIST))
    assert set(merged) == {"X0", "X3", "X4"}
    pair = merged["X0"]
    assert pair["nets"] == ["YA", "G", "SA", "VSS"]
    assert pair["nf"] == 3
    assert pair["w"] == pytest.approx(5.0)
    # X1 is drawn the other way round, so its drain area (3) lands on SA, the merged device's source
    assert pair["ad"] == pytest.approx(1 + 4 + 5)
    assert pair["as"] == pytest.approx(2 + 3 + 6)
    assert pair["pd"] == pytest.approx(10 + 40 + 50)
    assert pair["ps"] == pytest.approx(20 + 30 + 60)


def test_merge_keeps_other_gates_lengths_and_lines():
    text = extraction.merge_fingers(NETLIST)
    merged = devices(text)
    assert merged["X3"]["nf"] == 1 and merged["X3"]["nets"][1] == "VSS"
    assert merged["X4"]["nf"] == 1 and merged["X4"]["l"] == pytest.approx(0.25)
    assert "X5 NT n0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in text
    assert "Cw0 G VSS 1e-15" in text
    assert text.splitlines()[1] == ".subckt opal_core VDD VSS G SA YA"


def test_merge_order_of_fingers_does_not_matter():
    lines = NETLIST.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    first = devices(extraction.merge_fingers(NETLIST))["X0"]
    second = devices(extraction.merge_fingers(swapped))["X1"]
    # the first finger met sets the orientation, so the areas follow it
    assert second["nets"] == ["SA", "G", "YA", "VSS"]
    assert second["ad"] == pytest.approx(first["as"])
    assert second["as"] == pytest.approx(first["ad"])
    assert second["w"] == pytest.approx(first["w"])


def test_mark_names_the_merge():
    marked = extraction.mark(extraction.merge_fingers(NETLIST))
    assert marked.splitlines()[0] == "* opal_core, extracted by Magic, parallel fingers merged by opal/extraction.py"


# BAD INPUT

@pytest.mark.parametrize("broken, message", [
    (NETLIST.replace("w=2 l=0.15", "w=two l=0.15"), "unreadable value"),
    (NETLIST.replace("ad=5 pd=50 ", ""), "no ad"),
    (NETLIST.replace("as=6 ps=60", "as=6 ps60"), "unreadable parameter"),
    (NETLIST.replace(".subckt", "*subckt"), "no subcircuit"),
])
def test_merge_refuses_garbled_netlists(broken, message):
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.merge_fingers(broken)


def test_mark_needs_magic_comment():
    with pytest.raises(extraction.ExtractionError, match="Magic"):
        extraction.mark(NETLIST.replace("extracted by Magic", "hand-written"))
