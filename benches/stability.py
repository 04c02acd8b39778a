import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.ormex import loop, spice

FEEDBACK = "xmbb"


# the vg buffer's loop closes inside ormex_reset, so the probe needs a copy of the cell with the
# feedback gate on a port of its own; vg keeps every gate of Mf and Mpz as its load
def cut_reset(netlist):
    """ormex_reset as ormex_reset_cut, with the gate of the vg buffer's feedback device on port vgfb."""
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", "ormex_reset"]), None)
    if start is None:
        raise RuntimeError("no .subckt ormex_reset in the netlist")
    end = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == [".ends"])
    cell = lines[start:end + 1]
    cell[0] = cell[0].replace("ormex_reset", "ormex_reset_cut", 1) + " vgfb"
    hits = [i for i, line in enumerate(cell) if line.split()[:1] == [FEEDBACK]]
    if len(hits) != 1:
        raise RuntimeError(f"{len(hits)} devices named {FEEDBACK} in ormex_reset, not one")
    words = cell[hits[0]].split()
    if words[1:3] != ["vg", "vg"]:
        raise RuntimeError(f"{FEEDBACK} is not the buffer's diode on vg: {cell[hits[0]]}")
    words[2] = "vgfb"
    cell[hits[0]] = " ".join(words)
    cell[-1] = ".ends ormex_reset_cut"
    return "\n".join(cell) + "\n"


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (work / "ormex_reset_cut.spice").write_text(cut_reset(netlist))

    title, *body = (ROOT / "benches" / "stability.sp").read_text().splitlines()
    body = [re.sub(r"^\.include (?!/)(\S+)", lambda m: f".include {ROOT / m.group(1)}", line) for line in body]
    deck = [title, *spice.header_lines(), f".include {work / 'ormex_reset_cut.spice'}", *body]
    spice.run("\n".join(deck) + "\n", work, "stability")

    for name, figure in (("csa", "csa"), ("amp", "shaper"), ("vgbuf", "vgbuf")):
        f, gain = loop.read_probe(work / f"{name}_vrun.txt", work / f"{name}_irun.txt")
        margin, crossover = loop.phase_margin(f, gain)
        print(f"{figure}_pm_deg = {margin:.2f}")
        print(f"{figure}_crossover_mhz = {crossover / 1e6:.3f}")


if __name__ == "__main__":
    main()
