import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import loop

work = Path(os.environ["SIGNOFF_DIR"])
f, gain = loop.read_probe(work / "loop_vrun.txt", work / "loop_irun.txt")
margin, crossover = loop.phase_margin(f, gain)
print(f"pm_deg = {margin:.2f}")
print(f"crossover_mhz = {crossover / 1e6:.3f}")
