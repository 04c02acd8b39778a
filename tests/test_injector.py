import pytest

from tools.ormex import channel


def test_injector_low_follows_the_chain_level():
    assert channel.injector_low(10.0) == pytest.approx(1.041)
    assert channel.injector_low(20.0) == pytest.approx(0.882)
    assert channel.injector_low(1.0) == pytest.approx(1.1841)


def test_chain_deck_uses_the_10_fc_level():
    deck = (channel.ROOT / "benches" / "chain.sp").read_text()
    assert f"vinj_lo_v={channel.injector_low(10.0):.5g}" in deck


@pytest.mark.parametrize("charge", [0.0, -5.0, 20.5, 25.0, float("nan"), "10", None])
def test_injector_low_rejects_charges_out_of_reach(charge):
    with pytest.raises(ValueError):
        channel.injector_low(charge)


def test_tp_source_rises_once_in_one_edge():
    assert channel.tp_source(None) == "vtp tps 0 0"
    assert channel.tp_source(2e-6) == "vtp tps 0 pwl(0 0 2e-06 0 2.002e-06 {vdd})"


@pytest.mark.parametrize("rise", [0.0, -1e-6, float("nan")])
def test_tp_source_rejects_a_rise_at_or_before_the_operating_point(rise):
    with pytest.raises(ValueError):
        channel.tp_source(rise)


def test_deck_enables_the_injector_at_its_level(monkeypatch):
    monkeypatch.setattr(channel.spice, "header_lines", lambda: [])
    text = channel.deck("ormex inj", [], 8, reset_code=3, inj_en=1, vinj_lo=channel.injector_low(20.0),
                        tp_rise=2e-6)
    lines = text.splitlines()
    assert ".param gcode=8 rcode=3 pcode=1 inj_enable=1 vinj_lo_v=0.882" in lines
    assert "vtp tps 0 pwl(0 0 2e-06 0 2.002e-06 {vdd})" in lines


def test_chain_deck_fires_the_second_pulse_after_the_minimum_low_time():
    deck = (channel.ROOT / "benches" / "chain.sp").read_text().splitlines()
    tp = next(line for line in deck if line.startswith("vtp "))
    points = tp[tp.index("pwl(") + 4:tp.rindex(")")].split()
    times = [float(value.replace("m", "e-3").replace("u", "e-6")) for value in points[0::2]]
    levels = points[1::2]
    # each edge timed from the point where its ramp starts
    falls = [t for t, before, after in zip(times, levels, levels[1:]) if before != "0" and after == "0"]
    rises = [t for t, before, after in zip(times, levels, levels[1:]) if before == "0" and after != "0"]
    assert len(rises) == 2 and len(falls) == 1
    assert rises[1] - falls[0] == pytest.approx(channel.INJECTOR_LOW_TIME, abs=1e-8)
    stop = next(line for line in deck if line.startswith("tran ")).split()[2]
    assert 0 < float(stop.replace("m", "e-3")) - rises[1] <= 20e-6
