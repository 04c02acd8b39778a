import pytest

from tools.ormex import spice

DIVIDER = """resistor divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
set num_threads=1
op
let vb = v(b)
echo "div_v = $&vb"
.endc
.end
"""


def test_divider_known_answer(tmp_path):
    result = spice.run(DIVIDER, tmp_path, "divider", expect=["div_v"])
    assert result.figures["div_v"] == pytest.approx(0.75, rel=1e-9)
    assert result.log == tmp_path / "divider.log" and (tmp_path / "divider.sp").is_file()


def test_deck_files_land_in_workdir(tmp_path):
    spice.run(DIVIDER.replace("op\n", "op\nwrdata div.txt v(b)\n"), tmp_path, "divider")
    assert float((tmp_path / "div.txt").read_text().split()[-1]) == pytest.approx(0.75)


def test_syntax_error_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(DIVIDER.replace("r2 b 0 3k", "q2 b 0"), tmp_path, "bad")


def test_missing_figure_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="not printed"):
        spice.run(DIVIDER, tmp_path, "divider", expect=["div_v", "div_i"])


def test_failed_measure_raises(tmp_path):
    deck = DIVIDER.replace("op\n", "tran 1n 10n\nmeas tran tx when v(b)=3\n")
    with pytest.raises(spice.SpiceError, match="measure"):
        spice.run(deck, tmp_path, "meas")


def test_figure_lines():
    text = "div_v = 7.5e-01\nd = 1.0E-09 targ= 2e-09 trig= 1e-09\nv(b) = 1\ntx = \nx = nan\n"
    assert spice.figures(text) == {"div_v": 0.75, "d": 1e-9}


def test_header_lines(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert spice.header_lines() == [f".include {header}", f".include {netlist}"]


def test_header_lines_unset_or_missing(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(spice.SpiceError, match="not set"):
        spice.header_lines()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nowhere.spice"))
    with pytest.raises(spice.SpiceError, match="not a file"):
        spice.header_lines()


def test_kit_header_loads_the_corner_files(tmp_path):
    from tools.ormex.spice import kit_header
    lines = kit_header("ss", "high", 0, 1.62, kit=tmp_path)
    text = "\n".join(lines)
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text and "corners/ss.spice" in text
    assert lines[-2:] == [".temp 0", ".param vdd=1.62"]
    assert "res_typical__cap_typical.spice" in "\n".join(kit_header("tt", "nom", 27, 1.8, kit=tmp_path))


@pytest.mark.parametrize("process, passives", [("nokit", "nom"), ("tt", "typical"), ("ff", "")])
def test_kit_header_with_an_unknown_corner_fails(tmp_path, process, passives):
    from tools.ormex.spice import SpiceError, kit_header
    with pytest.raises(SpiceError, match="no kit corner"):
        kit_header(process, passives, 27, 1.8, kit=tmp_path)


def test_kit_header_without_the_kit_fails(tmp_path):
    from tools.ormex.spice import SpiceError, kit_header
    with pytest.raises(SpiceError, match="no kit models"):
        kit_header("tt", "nom", 27, 1.8, kit=tmp_path / "missing")


def test_block_deck_includes_only_the_leaves_the_bench_does_not(tmp_path):
    from tools.ormex.channel import ROOT, block_deck
    bench = tmp_path / "b.sp"
    bench.write_text("a bench\n.include ip/ormex_inj.spice\n.include /abs/x.spice\nv1 a 0 1\n")
    text = block_deck(bench, [".temp 27"], {"ormex_inj": "/l/inj.spice", "ormex_csa": "/l/csa.spice"}).splitlines()
    assert text == ["a bench", ".temp 27", ".include /l/csa.spice", f".include {ROOT / 'ip/ormex_inj.spice'}",
                    ".include /abs/x.spice", "v1 a 0 1"]
