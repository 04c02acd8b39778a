import pytest

from tools.ormex.netlist import NetlistError, cell_lines, find_mos, finger_owners, fingers, merged_shares

SCHEMATIC = """\
.subckt ormex_csa in csa vdd vss vbn
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=25 $ input
xm2 fold vbn sink vss sky130_fd_pr__nfet_01v8 w=186 l=4 nf=62
xrs sink vss vss sky130_fd_pr__res_high_po w=2 l=2.74
.ends ormex_csa
"""

EXTRACTED = """\
* ormex_csa, extracted by Magic
.subckt ormex_csa in csa vdd vss vbn
X0 sink vbn fold vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=2.45 as=0.45 ps=2.45 w=3 l=4
X1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.25 pd=10.45
+ as=2.25 ps=10.45 w=10 l=1
X2 fold vbn sink vss sky130_fd_pr__nfet_01v8 w=3 l=4
X19 fold fold fold vss sky130_fd_pr__nfet_01v8 w=3 l=4
X20 vss sink vss sky130_fd_pr__res_high_po w=2 l=2.74
X21 sink a vss sky130_fd_pr__res_high_po w=2 l=1
C0 fold vss 1.2e-15
.ends
"""


def test_schematic_device_by_its_terminals():
    assert find_mos(SCHEMATIC, "ormex_csa", "sky130_fd_pr__nfet_01v8", "vbn", "fold", "sink") == "xm2"
    assert find_mos(SCHEMATIC, "ormex_csa", "sky130_fd_pr__pfet_01v8_lvt", "in", "fold", "vdd") == "xm1"


def test_extracted_finger_with_drain_and_source_swapped():
    # X0 has sink as its drain; the first finger found is returned, the dummy X19 is not a match
    assert find_mos(EXTRACTED, "ormex_csa", "sky130_fd_pr__nfet_01v8", "vbn", "fold", "sink") == "x0"
    assert find_mos(EXTRACTED, "ORMEX_CSA", "sky130_fd_pr__nfet_01v8", "vbn", "sink", "fold") == "x0"


def test_continuation_lines_are_joined():
    assert find_mos(EXTRACTED, "ormex_csa", "sky130_fd_pr__pfet_01v8_lvt", "in", "vdd", "fold") == "x1"
    assert cell_lines(EXTRACTED, "ormex_csa")[1].endswith("w=10 l=1")


@pytest.mark.parametrize("cell, model, gate, message", [
    ("ormex_bias", "sky130_fd_pr__nfet_01v8", "vbn", "no .subckt"),
    ("ormex_csa", "sky130_fd_pr__nfet_01v8", "vcn", "no sky130_fd_pr__nfet_01v8"),
    ("ormex_csa", "sky130_fd_pr__pfet_01v8", "vbn", "no sky130_fd_pr__pfet_01v8"),
])
def test_missing_device_fails(cell, model, gate, message):
    with pytest.raises(NetlistError, match=message):
        find_mos(EXTRACTED, cell, model, gate, "fold", "sink")


def test_unequal_matches_fail():
    text = EXTRACTED.replace("X2 fold vbn sink vss sky130_fd_pr__nfet_01v8 w=3 l=4",
                             "X2 fold vbn sink vss sky130_fd_pr__nfet_01v8 w=3 l=2")
    with pytest.raises(NetlistError, match="unequal length"):
        find_mos(text, "ormex_csa", "sky130_fd_pr__nfet_01v8", "vbn", "fold", "sink")


def test_fingers_fold_into_their_schematic_devices():
    owners = finger_owners(EXTRACTED, SCHEMATIC, "ormex_csa")
    assert owners == {"x0": "xm2", "x1": "xm1", "x2": "xm2", "x19": "unmatched", "x20": "xrs", "x21": "unmatched"}


def test_schematic_devices_that_cannot_be_told_apart_fail():
    twin = SCHEMATIC.replace(".ends", "xm4 sink vbn fold vss sky130_fd_pr__nfet_01v8 w=2 l=4\n.ends")
    with pytest.raises(NetlistError, match="share model and terminals"):
        finger_owners(EXTRACTED, twin, "ormex_csa")


def test_fingers_of_a_drawn_device():
    lines = fingers(EXTRACTED, SCHEMATIC, "ormex_csa", "xm2")
    assert [line.split()[0] for line in lines] == ["x0", "x2"]
    assert [line.split()[0] for line in fingers(EXTRACTED, SCHEMATIC, "ormex_csa", "xm1")] == ["x1"]
    assert fingers(SCHEMATIC, SCHEMATIC, "ormex_csa", "xm1")[0].startswith("xm1 fold in vdd vdd")


def test_fingers_of_an_unknown_device_fail():
    with pytest.raises(NetlistError, match="xm9"):
        fingers(EXTRACTED, SCHEMATIC, "ormex_csa", "xm9")


def test_fingers_add_up_under_their_schematic_device():
    shares = {"xch.xcsa.x0": 3.0, "xch.xcsa.x2": 5.0, "xch.xcsa.x1": 20.0, "xdet.dleak": 30.0,
              "xch.xamp.x0": 1.0}
    merged = merged_shares(shares, EXTRACTED, SCHEMATIC)
    assert merged["xch.xcsa.xm2"] == pytest.approx(8.0)
    assert merged["xch.xcsa.xm1"] == pytest.approx(20.0)
    # another cell's device of the same name stays as it is
    assert merged["xch.xamp.x0"] == 1.0 and merged["xdet.dleak"] == 30.0
    assert sum(merged.values()) == pytest.approx(sum(shares.values()))
