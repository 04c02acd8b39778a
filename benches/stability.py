import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.ormex import loop, spice

# run names of the deck's leakages for the vsd loop
LEAKAGES = ("0p1na", "5na")

# each cut: the device, the gate net it must have, and the port that takes its gate
CUTS = (("xmbb", "vg", "vgfb"), ("xmqa", "csa", "csafb"))


# the vg buffer's loop and the vsd loop close inside ormex_reset, so each probe needs a copy of the
# cell with its feedback gate on a port of its own; vg keeps every gate of Mf and Mpz as its load
def cut_reset(netlist):
    """ormex_reset as ormex_reset_cut, with the gate of each device in CUTS on a port of its own."""
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", "ormex_reset"]), None)
    if start is None:
        raise RuntimeError("no .subckt ormex_reset in the netlist")
    end = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == [".ends"])
    cell = lines[start:end + 1]
    cell[0] = cell[0].replace("ormex_reset", "ormex_reset_cut", 1) + "".join(f" {port}" for _, _, port in CUTS)
    for device, gate, port in CUTS:
        hits = [i for i, line in enumerate(cell) if line.split()[:1] == [device]]
        if len(hits) != 1:
            raise RuntimeError(f"{len(hits)} devices named {device} in ormex_reset, not one")
        words = cell[hits[0]].split()
        if words[2] != gate:
            raise RuntimeError(f"{device} does not have its gate on {gate}: {cell[hits[0]]}")
        words[2] = port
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

    # the vsd loop at both ends of the leakage: the pole of mf and cf is lowest at 0.1 na
    margins = {}
    for leakage in LEAKAGES:
        f, gain = loop.read_probe(work / f"vsd_{leakage}_vrun.txt", work / f"vsd_{leakage}_irun.txt")
        margins[leakage], crossover = loop.phase_margin(f, gain)
        print(f"vsd_pm_deg_{leakage} = {margins[leakage]:.2f}")
        print(f"vsd_crossover_hz_{leakage} = {crossover:.2f}")
    print(f"vsd_pm_deg = {min(margins.values()):.2f}")


if __name__ == "__main__":
    main()
