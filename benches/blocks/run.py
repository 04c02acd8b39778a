import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tools.ormex import channel, spice

# fet models, res and cap parameters, rescap file, temperature, supply: the sign-off corners
CORNERS = {
    "tt": ("tt", "nom", 27, 1.8),
    "ss_cold": ("ss", "high", 0, 1.62),
    "ff_hot": ("ff", "low", 70, 1.98),
}
LEAVES = ["ormex_bias", "ormex_csa", "ormex_reset", "ormex_inj", "ormex_shaper_net", "ormex_shaper_amp"]


def main(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] not in CORNERS):
        raise SystemExit(f"usage: {argv[0]} DECK [{'|'.join(CORNERS)}]")
    deck, corner = Path(argv[1]), argv[2] if len(argv) == 3 else "tt"
    if not deck.is_file():
        raise SystemExit(f"no deck: {deck}")
    text = channel.block_deck(deck, spice.kit_header(*CORNERS[corner]),
                              {leaf: ROOT / "ip" / f"{leaf}.spice" for leaf in LEAVES})

    work = ROOT / "build" / "blocks" / deck.stem / corner
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit", work / ".spiceinit")
    figures = spice.run(text, work, "run").figures
    if not figures:
        raise SystemExit(f"no figures in {work / 'run.log'}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
