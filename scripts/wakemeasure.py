"""Wake timing from the correlator's co-simulation"""

import re

CLOCK_PERIOD = 2.5e-6
SAMPLES_PER_BIT = 4
BITS = 16
WINDOW = BITS * SAMPLES_PER_BIT
HOLD_OFF = 64
# Clocks from the edge that samples the last din value of a window to the edge that
# raises wake: two synchroniser stages, the shift register and the wake register
LATENCY = 3


class MeasureError(Exception):
    pass


def read_vcd(text, names):
    """Value changes of one-bit signals as {name: [(time_s, value), ...]}"""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise MeasureError("the VCD has no $timescale")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    codes = {}
    for match in re.finditer(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", text):
        if match[1] != "1":
            raise MeasureError(f"signal {match[3]} is {match[1]} bits wide, not one")
        codes[match[2]] = match[3]
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise MeasureError(f"the VCD has no signal {', '.join(missing)}")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise MeasureError("the VCD has no $enddefinitions")
    changes = {name: [] for name in codes.values()}
    time = None
    for token in body[1].split("$end", 1)[1].split() if "$end" in body[1] else []:
        # ngspice writes the initial values without a time stamp
        if token == "$dumpvars" and time is None:
            time = 0.0
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            try:
                stamp = int(token[1:]) * unit
            except ValueError:
                raise MeasureError(f"garbled VCD time {token!r}") from None
            if time is not None and stamp < time:
                raise MeasureError(f"VCD time runs backwards at {token}")
            time = stamp
            continue
        value, code = token[0], token[1:]
        if value not in "01xXzZ" or code not in codes:
            raise MeasureError(f"garbled VCD change {token!r}")
        if time is None:
            raise MeasureError(f"VCD change {token!r} before any time")
        changes[codes[code]].append((time, value.lower()))
    for name in names:
        if not changes[name]:
            raise MeasureError(f"signal {name} has no value in the VCD")
    return {name: changes[name] for name in names}


def value_before(changes, time):
    """Value of a signal just before time; a change at exactly that time is undecided"""
    value = None
    for stamp, level in changes:
        if stamp < time:
            value = level
        elif stamp == time:
            raise MeasureError(f"a change at {time * 1e6:.6f} us falls on a clock edge")
        else:
            break
    if value is None:
        raise MeasureError(f"no value before {time * 1e6:.6f} us")
    return value


def rising_edges(changes):
    """Times at which a signal rises to 1"""
    edges = []
    previous = None
    for stamp, level in changes:
        if level == "1" and previous != "1":
            edges.append(stamp)
        previous = level
    return edges


def pulses(changes):
    """(rise, fall) times of every high pulse; fall is None if it is still high"""
    result = []
    start = None
    for stamp, level in changes:
        if level == "1" and start is None:
            start = stamp
        elif level != "1" and start is not None:
            result.append((start, stamp))
            start = None
    if start is not None:
        result.append((start, None))
    return result


def clock_edges(clock, first, period=CLOCK_PERIOD):
    """Rising clock edges from the first, checked to be evenly spaced"""
    edges = rising_edges(clock)
    if len(edges) < 2:
        raise MeasureError("the clock has fewer than two rising edges")
    for index, stamp in enumerate(edges):
        expected = first + index * period
        if abs(stamp - expected) > 1e-12 + 1e-6 * period:
            raise MeasureError(f"clock edge {index} at {stamp * 1e6:.6f} us, expected {expected * 1e6:.6f} us")
    return edges


def samples(din, edges):
    """din as 0 or 1 just before each clock edge"""
    values = []
    for stamp in edges:
        level = value_before(din, stamp)
        if level not in "01":
            raise MeasureError(f"din is {level} at the clock edge at {stamp * 1e6:.6f} us")
        values.append(int(level))
    return values


def majority(a, b, c):
    return int(a + b + c >= 2)


def window_bits(values, last):
    """Bits of the window whose newest sample is values[last], first sent bit first"""
    bits = []
    for j in range(BITS - 1, -1, -1):
        newest = last - SAMPLES_PER_BIT * j
        votes = [values[newest - k] if newest - k >= 0 else 0 for k in (1, 2, 3)]
        bits.append(majority(*votes))
    return bits


def pattern_bits(pattern):
    if not 0 <= pattern < 1 << BITS:
        raise MeasureError(f"pattern {pattern} is not a 16-bit value")
    return [(pattern >> j) & 1 for j in range(BITS - 1, -1, -1)]


def match_rises(values, pattern, start=0):
    """Sample indices from start on at which the window first matches pattern"""
    target = pattern_bits(pattern)
    if pattern in (0, (1 << BITS) - 1):
        return []
    rises = []
    previous = False
    for last in range(start, len(values)):
        now = window_bits(values, last) == target
        if now and not previous:
            rises.append(last)
        previous = now
    return rises


def expected_wakes(values, pattern, start=0):
    """Clock edges that raise wake: LATENCY after each match rise outside a hold-off"""
    wakes = []
    for rise in match_rises(values, pattern, start):
        if wakes and rise + LATENCY - wakes[-1] <= HOLD_OFF:
            continue
        wakes.append(rise + LATENCY)
    return wakes


def wake_edges(wake, edges, period=CLOCK_PERIOD, slack=0.1):
    """Clock edges at which wake rose, each checked to last exactly one clock"""
    found = []
    first = edges[0]
    for rise, fall in pulses(wake):
        index = round((rise - first) / period)
        if not 0 <= index < len(edges) or abs(rise - edges[index]) > slack * period:
            raise MeasureError(f"wake rose at {rise * 1e6:.6f} us, away from every clock edge")
        if fall is None or abs((fall - rise) - period) > slack * period:
            width = "to the end" if fall is None else f"{(fall - rise) * 1e6:.3f} us"
            raise MeasureError(f"wake at {rise * 1e6:.6f} us lasted {width}, not one clock")
        found.append(index)
    return found


def time_reversals(log):
    """(from, to) times of the co-simulator's time reversals that ngspice logged"""
    found = []
    for first, second in re.findall(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\)", log):
        found.append((float(first), float(second)))
    if log.count("time reversal") != len(found):
        raise MeasureError("a time reversal line in the ngspice log is garbled")
    return found


def undecided_edges(reversals, edges):
    """Clock edges that fall inside a time reversal, where Icarus and the event record can disagree on din"""
    indices = set()
    for later, earlier in reversals:
        for index, stamp in enumerate(edges):
            # The log gives the times to about a picosecond
            if earlier - 1e-12 <= stamp <= later + 1e-12:
                indices.add(index)
    return indices


def decided_wakes(values, pattern, start, high, undecided, most=4):
    """Expected wake edges below high whatever the undecided samples hold, or None if they decide it"""
    near = sorted(index for index in undecided if start - WINDOW - LATENCY <= index < high)
    if len(near) > most:
        return None
    results = set()
    for choice in range(1 << len(near)):
        trial = list(values[:high])
        for bit, index in enumerate(near):
            trial[index] = (choice >> bit) & 1
        results.add(tuple(edge for edge in expected_wakes(trial, pattern, start) if edge < high))
    if len(results) != 1:
        return None
    return list(results.pop())
