import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("stability", Path(__file__).parents[1] / "benches" / "stability.py")
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

NETLIST = """\
.subckt ormex_bias vdd vss
xmbb a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends
.subckt ormex_reset in csa vg vdd vss
xmqa vt csa lt vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 nf=3
xmba da vt tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xmbb vg vg tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends
"""


def test_cut_brings_out_the_feedback_gates_only():
    cut = stability.cut_reset(NETLIST).splitlines()
    assert cut[0] == ".subckt ormex_reset_cut in csa vg vdd vss vgfb csafb"
    assert cut[1] == "xmqa vt csafb lt vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 nf=3"
    assert cut[2] == "xmba da vt tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1"
    assert cut[3] == "xmbb vg vgfb tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1"
    assert cut[4] == ".ends ormex_reset_cut"
    assert len(cut) == 5   # the other cell's xmbb is left alone


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("ormex_reset", "ormex_other"), "no .subckt ormex_reset"),
    (NETLIST.replace("xmbb vg vg", "xmbc vg vg"), "0 devices"),
    (NETLIST.replace("xmbb vg vg", "xmbb vg vrep"), "xmbb does not have its gate on vg"),
    (NETLIST.replace("xmqa vt csa", "xmqa vt sc"), "xmqa does not have its gate on csa"),
    (NETLIST.replace("xmqa vt csa", "xmqb vt csa"), "0 devices named xmqa"),
])
def test_cut_of_a_changed_cell_fails(netlist, message):
    with pytest.raises(RuntimeError, match=message):
        stability.cut_reset(netlist)
