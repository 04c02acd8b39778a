import os
import shutil
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from tools.ormex.ctrl import CtrlBenchError, read_summary
from tools.ormex.flow import FlowReportError, route_violations, worst_of, worst_slack

DESIGN = "ormex_ctrl"
FLOW_DIR = root / "flow/ctrl"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def fail(message):
    print(f"ctrl_flow: {message}", file=sys.stderr)
    sys.exit(1)


def need_file(path):
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"missing {path}")
    return path


for variable in ("FLOW_HOME", "PDK_ROOT"):
    if not os.environ.get(variable):
        fail(f"{variable} is not set")
for tool in ("make", "yosys", "openroad", "klayout", "iverilog", "vvp"):
    if shutil.which(tool) is None:
        fail(f"{tool} is not on the path")

flow_home = Path(os.environ["FLOW_HOME"])
cell_dir = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
lib_dir = cell_dir / "lib"
for liberty in LIBERTY.values():
    need_file(lib_dir / liberty)
cell_models = [need_file(cell_dir / "verilog" / name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
work = Path(os.environ.get("SIGNOFF_DIR", root / "build/ctrl_flow"))
work_home = work / "orfs"
if work_home.exists():
    shutil.rmtree(work_home)
work_home.mkdir(parents=True)

# abc hangs with a long TMPDIR and no usable TERM
env = dict(os.environ, TMPDIR="/tmp", TERM="xterm", ORMEX_ROOT=str(root))
for variable in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
    env.pop(variable, None)

# stock flow, RTL to routed layout
with open(work / "flow.log", "w") as log:
    flow = subprocess.run(
        ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={work_home}", "NUM_CORES=1", "finish"],
        env=env, stdout=log, stderr=subprocess.STDOUT, timeout=1800)
if flow.returncode != 0:
    fail(f"the flow failed (exit {flow.returncode}), see {work / 'flow.log'}")

results = work_home / "results/sky130hd" / DESIGN / "base"
logs = work_home / "logs/sky130hd" / DESIGN / "base"
reports = work_home / "reports/sky130hd" / DESIGN / "base"
odb = need_file(results / "6_final.odb")
netlist = need_file(results / "6_final.v")
spef = need_file(results / "6_final.spef")
route_log = need_file(logs / "5_2_route.log")
drc_report = reports / "5_route_drc.rpt"
if not drc_report.is_file():
    fail(f"missing route DRC report {drc_report}")

# each corner timed alone, with its own Liberty and the derate of the SDC
setup, hold = {}, {}
for corner, liberty in LIBERTY.items():
    sta_env = dict(env, CTRL_ODB=str(odb), CTRL_SPEF=str(spef), CTRL_LIB=str(lib_dir / liberty),
                   CTRL_SDC=str(FLOW_DIR / "ormex_ctrl.sdc"))
    sta = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "sta.tcl")],
                         env=sta_env, capture_output=True, text=True, timeout=600)
    (work / f"sta_{corner}.log").write_text(sta.stdout + sta.stderr)
    if sta.returncode != 0:
        fail(f"timing at {corner} failed (exit {sta.returncode}), see {work / f'sta_{corner}.log'}")
    try:
        setup[corner] = worst_slack(sta.stdout, "max")
        hold[corner] = worst_slack(sta.stdout, "min")
    except FlowReportError as error:
        fail(f"{corner}: {error}")

try:
    violations = route_violations(route_log.read_text(), drc_report.read_text())
except FlowReportError as error:
    fail(str(error))

# the routed netlist in the same testbench, with the kit's functional cell models
gate = subprocess.run(
    ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "gate_tb.vvp",
     *map(str, cell_models), str(netlist), str(root / "benches/ctrl/ormex_ctrl_tb.sv")],
    cwd=work, capture_output=True, text=True)
(work / "gate_iverilog.log").write_text(gate.stdout + gate.stderr)
if gate.returncode != 0:
    fail(f"iverilog failed on the routed netlist, see {work / 'gate_iverilog.log'}")
gate = subprocess.run(["vvp", "-n", "gate_tb.vvp", "+seed=1"], cwd=work, capture_output=True, text=True,
                      timeout=600)
(work / "gate_vvp.log").write_text(gate.stdout + gate.stderr)
if gate.returncode != 0:
    fail(f"vvp failed on the routed netlist, see {work / 'gate_vvp.log'}")
try:
    gate_summary = read_summary(gate.stdout)
except CtrlBenchError as error:
    fail(f"routed netlist: {error}")

setup_corner, setup_slack = worst_of(setup)
hold_corner, hold_slack = worst_of(hold)
for corner in LIBERTY:
    print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
    print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
print(f"setup_slack_ns = {setup_slack:.4f}")
print(f"hold_slack_ns = {hold_slack:.4f}")
print(f"violations = {violations}")
print(f"gate_failures = {gate_summary.failures}")
print(f"gate_unknown_outputs = {gate_summary.unknown_outputs}")
print(f"worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
