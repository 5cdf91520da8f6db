"""Detector step against time step and tolerance"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import halving as hv
from eyemeasure import MeasureError

DECK = """* Step bench
.include ../ip/core.sp
.include parts/pad.sp
xcore rfin det rep out mir vgb vbn vbp vpr vdd 0 core
.control
option method=trap reltol=1e-6
tran 10n 23u
let detector = 1e3 * (v(det) - v(rep))
meas tran det_space_mv avg detector from=2u to=3u
meas tran det_mark_mv avg detector from=12u to=13u
let step_mv = det_mark_mv - det_space_mv
print step_mv
meas tran space2_v find v(dout) at=22.5u
print space2_v
.endc
.end
"""


def test_seconds_reads_suffixes():
    print("SPICE numbers with scale suffixes")
    assert hv.seconds("40p") == pytest.approx(4e-11)
    assert hv.seconds("4.5u") == pytest.approx(4.5e-6)
    assert hv.seconds("1meg") == pytest.approx(1e6)
    assert hv.seconds("1m") == pytest.approx(1e-3)
    assert hv.seconds("10ns") == pytest.approx(1e-8)
    assert hv.seconds("2e-11") == pytest.approx(2e-11)


def test_seconds_refuses_garbage():
    with pytest.raises(MeasureError):
        hv.seconds("4x5u")
    with pytest.raises(MeasureError):
        hv.seconds("")


def test_parse_tran_default_max_step():
    print("tran lines: ngspice's default max step is the smaller of tstep and a fiftieth of the span")
    assert hv.parse_tran("tran 10n 23u") == pytest.approx((1e-8, 23e-6, 0, 1e-8))
    assert hv.parse_tran("tran 1n 20n")[3] == pytest.approx(0.4e-9)
    assert hv.parse_tran("tran 20p 4.5u 0 40p")[3] == pytest.approx(40e-12)
    assert hv.parse_tran("tran 20p 4.5u 1u")[3] == pytest.approx(20e-12)


def test_parse_tran_refuses_bad_lines():
    for line in ["tran 10n", "op", "tran 10n 5n 10n", ""]:
        with pytest.raises(MeasureError):
            hv.parse_tran(line)


def test_reltol_takes_the_last_setting():
    print("reltol in force: the last one set wins, in either order")
    header = ".option seed=1 method=gear reltol=1e-4"
    control = "option method=trap reltol=1e-6 vntol=1e-5"
    assert hv.reltol([header, control]) == pytest.approx(1e-6)
    assert hv.reltol([control, header]) == pytest.approx(1e-4)
    assert hv.reltol([".options itl1=5000"]) == pytest.approx(1e-3)


def test_change_pct_keeps_sign():
    assert hv.change_pct(1.0, 1.05) == pytest.approx(5.0)
    assert hv.change_pct(1.05, 1.0) == pytest.approx(-4.7619, rel=1e-4)
    with pytest.raises(MeasureError):
        hv.change_pct(0.0, 1.0)


def test_spread_pct_in_either_order():
    assert hv.spread_pct([0.9, 1.0]) == pytest.approx(11.111, rel=1e-4)
    assert hv.spread_pct([1.0, 0.9, 0.95]) == pytest.approx(11.111, rel=1e-4)
    for bad in [[], [0.0, 1.0], [-0.5, 1.0]]:
        with pytest.raises(MeasureError):
            hv.spread_pct(bad)


def test_worst_picks_largest_magnitude():
    assert hv.worst({"rx_half": 2.0, "rx_tight": -3.0}) == ("rx_tight", -3.0)
    assert hv.worst({"rx_tight": -3.0, "rx_half": 2.0}) == ("rx_tight", -3.0)
    assert hv.worst({"eye_half": 0.5, "envdet_rf_tight": 0.1}) == ("eye_half", 0.5)
    with pytest.raises(MeasureError):
        hv.worst({})


def test_step_deck_cuts_after_the_step():
    print("step deck: cut after print step_mv, stopped at its last measure, default max step kept")
    parts = hv.step_deck(DECK, lambda path: "/abs/" + path, ("ip/core.sp",))
    assert parts["stop"] == pytest.approx(13e-6)
    assert parts["tmax"] == pytest.approx(1e-8)
    assert parts["window"] == pytest.approx((12e-6, 13e-6))
    assert ".include /abs/parts/pad.sp" in parts["circuit"]
    assert not any("core.sp" in line for line in parts["circuit"])
    assert parts["after"][-1] == "print step_mv"
    assert not any("space2_v" in line for line in parts["after"])


def test_render_sets_step_and_reltol():
    parts = hv.step_deck(DECK)
    deck = hv.render(parts, 36e-12, 1e-7)
    lines = deck.splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran] == "tran 1e-08 1.3e-05 0 3.6e-11"
    assert lines[tran - 1] == "option reltol=1e-07"
    assert "print halving_points" in lines
    assert hv.reltol([deck]) == pytest.approx(1e-7)
    assert "option reltol" not in hv.render(parts, 1e-8)


def test_step_deck_refuses_broken_decks():
    for broken in [DECK.replace("print step_mv\n", ""),
                   DECK.replace("tran 10n 23u\n", "tran 10n 23u\ntran 10n 23u\n"),
                   DECK.replace("tran 10n 23u\n", ""),
                   DECK.replace("det_mark_mv avg", "det_peak_mv avg")]:
        with pytest.raises(MeasureError):
            hv.step_deck(broken)


def test_figures_reads_printed_values():
    text = "step_mv = 9.1991696400e-01\nmark_v = 9.1e-04 from= 4e-06 to= 4.5e-06\nhalving_points = 2.7648e+04\n"
    assert hv.figures(text) == {"step_mv": pytest.approx(0.919917), "halving_points": pytest.approx(27648)}
