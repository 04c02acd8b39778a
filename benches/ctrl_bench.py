import os
import shutil
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from tools.ormex.ctrl import CtrlBenchError, read_summary

SOURCES = [root / "rtl/ormex_ctrl.sv", root / "benches/ctrl/ormex_ctrl_tb.sv"]
SEED = 1


def fail(message):
    print(f"ctrl_bench: {message}", file=sys.stderr)
    sys.exit(1)


work = Path(os.environ.get("SIGNOFF_DIR", root / "build/ctrl_bench"))
work.mkdir(parents=True, exist_ok=True)

for tool in ("iverilog", "vvp"):
    if shutil.which(tool) is None:
        fail(f"{tool} is not on the path (Icarus Verilog)")

# compile
compiled = subprocess.run(
    ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "ormex_ctrl_tb.vvp", *map(str, SOURCES)],
    cwd=work, capture_output=True, text=True)
(work / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
if compiled.returncode != 0:
    fail(f"iverilog failed:\n{compiled.stderr}")

# simulate
simulated = subprocess.run(
    ["vvp", "-n", "ormex_ctrl_tb.vvp", f"+seed={SEED}"],
    cwd=work, capture_output=True, text=True, timeout=600)
(work / "vvp.log").write_text(simulated.stdout + simulated.stderr)
if simulated.returncode != 0:
    fail(f"vvp exited with {simulated.returncode}:\n{simulated.stderr}")

try:
    summary = read_summary(simulated.stdout)
except CtrlBenchError as error:
    fail(str(error))

# the first misses go to stderr, so no line of them reads as a figure
misses = [line for line in simulated.stdout.splitlines() if line.startswith(("mismatch", "unknown"))]
for line in misses[:20]:
    print(line, file=sys.stderr)
print(f"checks = {summary.checks}")
print(f"failures = {summary.failures}")
print(f"unknown_outputs = {summary.unknown_outputs}")
