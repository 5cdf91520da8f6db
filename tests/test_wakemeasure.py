"""Wake timing from the correlator's co-simulation"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wakemeasure as wm

PATTERN = 0xB2E6
PERIOD = wm.CLOCK_PERIOD


def stream(words, start, lengths=None):
    """Samples of idle spaces, then each word at four samples a bit from start"""
    values = [0] * start
    for word in words:
        for index, bit in enumerate(wm.pattern_bits(word)):
            values += [bit] * (lengths[index] if lengths and index in lengths else 4)
    return values + [0] * 100


VCD = """$timescale 1 ps $end
$var wire 1 ! clk $end
$var wire 1 " din $end
$var wire 1 # wake $end
$enddefinitions $end
$dumpvars
0!
0"
0#
$end
#1250000
1!
#2000000
1"
#2500000
0!
#3750000
1!
#3751000
1#
#5000000
0!
#6250000
1!
#6251000
0#
"""


def test_vcd_known_answer():
    print("VCD: clk, din and wake changes with their times")
    signals = wm.read_vcd(VCD, ["clk", "din", "wake"])
    assert signals["din"] == [(0.0, "0"), (pytest.approx(2e-6), "1")]
    assert [time for time, _ in signals["clk"]] == pytest.approx([0, 1.25e-6, 2.5e-6, 3.75e-6, 5e-6, 6.25e-6])
    edges = wm.clock_edges(signals["clk"], 1.25e-6)
    assert wm.samples(signals["din"], edges) == [0, 1, 1]
    assert wm.wake_edges(signals["wake"], edges) == [1]


def test_vcd_garbled_or_missing_fails():
    with pytest.raises(wm.MeasureError):
        wm.read_vcd(VCD.replace("1\"", "7\""), ["clk", "din", "wake"])
    with pytest.raises(wm.MeasureError):
        wm.read_vcd(VCD, ["clk", "din", "wake", "rst_n"])
    with pytest.raises(wm.MeasureError):
        wm.read_vcd(VCD.replace("#2500000", "#1000000"), ["clk", "din", "wake"])
    with pytest.raises(wm.MeasureError):
        wm.read_vcd(VCD.replace("$timescale 1 ps $end", ""), ["clk", "din", "wake"])


def test_change_on_a_clock_edge_is_undecided():
    with pytest.raises(wm.MeasureError):
        wm.samples([(0.0, "0"), (2.5e-6, "1")], [1.25e-6, 2.5e-6])
    with pytest.raises(wm.MeasureError):
        wm.samples([(0.0, "x")], [1.25e-6])


def test_uneven_clock_fails():
    clock = [(0.0, "0"), (1.25e-6, "1"), (2.5e-6, "0"), (3.8e-6, "1")]
    with pytest.raises(wm.MeasureError):
        wm.clock_edges(clock, 1.25e-6)


def test_wake_must_last_one_clock_on_an_edge():
    edges = [1.25e-6 + index * PERIOD for index in range(10)]
    assert wm.wake_edges([(0.0, "0"), (edges[3] + 1e-9, "1"), (edges[4] + 1e-9, "0")], edges) == [3]
    with pytest.raises(wm.MeasureError):
        wm.wake_edges([(0.0, "0"), (edges[3] + 1e-9, "1"), (edges[5] + 1e-9, "0")], edges)
    with pytest.raises(wm.MeasureError):
        wm.wake_edges([(0.0, "0"), (edges[3] + PERIOD / 2, "1"), (edges[4] + PERIOD / 2, "0")], edges)
    with pytest.raises(wm.MeasureError):
        wm.wake_edges([(0.0, "0"), (edges[3] + 1e-9, "1")], edges)


def test_expected_wake_clock_known_answer():
    print("Expected wake: window matches two samples into the last bit, wake three clocks later")
    start = 10
    # The earliest window holds two samples of every bit and one of the bit before it,
    # so its newest sample is start + 62, and the wake register rises LATENCY later.
    assert wm.match_rises(stream([PATTERN], start), PATTERN) == [start + 62]
    assert wm.expected_wakes(stream([PATTERN], start), PATTERN) == [start + 62 + 3]
    assert wm.expected_wakes(stream([PATTERN], start + 1), PATTERN) == [start + 66]


def test_hold_off_boundary():
    print("Hold-off: a match 63 or 64 samples after a wake is ignored, 65 wakes again")
    start = 10
    for spacing, count in ((63, 1), (64, 1), (65, 2)):
        values = stream([PATTERN, PATTERN], start, {15: 4 + spacing - 64})
        rises = wm.match_rises(values, PATTERN)
        assert rises == [start + 62, start + 62 + spacing]
        wakes = wm.expected_wakes(values, PATTERN)
        assert wakes == [start + 65, start + 65 + spacing][:count]


def test_constant_and_wrong_patterns_never_wake():
    assert wm.expected_wakes([0] * 200, 0) == []
    assert wm.expected_wakes([1] * 200, 0xFFFF) == []
    assert wm.expected_wakes(stream([PATTERN ^ 0x100], 10), PATTERN) == []


def test_one_wrong_sample_is_outvoted():
    values = stream([PATTERN], 10)
    # A wrong second sample of a bit spoils the earliest window, so the wake is one clock later
    values[10 + 4 * 6 + 1] ^= 1
    assert wm.expected_wakes(values, PATTERN) == [76]
    values[10 + 4 * 6 + 2] ^= 1
    assert wm.expected_wakes(values, PATTERN) == []


def test_pattern_out_of_range_fails():
    with pytest.raises(wm.MeasureError):
        wm.pattern_bits(1 << 16)


def test_time_reversals_known_answer():
    log = ("Reference value : 4.1e-03Error: time reversal (0.00422375->0.004223739217) in Icarus Shim VPI!\n"
           "Error: time reversal (0.00422375->0.004223743603) in Icarus Shim VPI!\n")
    reversals = wm.time_reversals(log)
    assert reversals == [(0.00422375, 0.004223739217), (0.00422375, 0.004223743603)]
    edges = [1.25e-6 + index * PERIOD for index in range(1700)]
    assert wm.undecided_edges(reversals, edges) == {1689}
    with pytest.raises(wm.MeasureError):
        wm.time_reversals(log + "Error: time reversal (0.0042->) in Icarus Shim VPI!\n")


def test_undecided_sample_that_moves_the_wake_is_refused():
    values = stream([PATTERN], 10)
    high = len(values)
    # Inside a bit the majority outvotes either value, so the wake stands
    assert wm.decided_wakes(values, PATTERN, 0, high, {10 + 4 * 3 + 2}) == [75]
    # The second sample of a bit decides whether the earliest window matches
    assert wm.decided_wakes(values, PATTERN, 0, high, {10 + 4 * 6 + 1}) is None
    assert wm.decided_wakes(values, PATTERN, 0, high, set()) == [75]
