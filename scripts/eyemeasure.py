"""Slicing eye measurement"""

import numpy as np

BIT_TIME = 10e-6
CLOCK_PERIOD = 2.5e-6

# First of the middle three samples, after the delayed bit edge, at each clock phase.
# The three samples are centred within half a clock period of the bit's middle.
PHASE_OFFSETS = [1.25e-6 + (phase + 0.5) * CLOCK_PERIOD / 4 for phase in range(4)]


class MeasureError(Exception):
    pass


def prbs9(count, state=0x1FF):
    """Bits of x^9 + x^5 + 1 from a fixed nonzero state"""
    if not 0 < state < 512:
        raise MeasureError(f"PRBS-9 state {state} is not a nonzero 9-bit value")
    bits = []
    for _ in range(count):
        new = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | new) & 0x1FF
        bits.append(new)
    return bits


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames"""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (header {header})")
    if len(rows) < 10:
        raise MeasureError(f"{path} holds only {len(rows)} rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a garbled row: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} rows do not match its {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    # Keep the last of repeated time points, which ngspice writes at some breakpoints
    scale = table[:, header.index(names[0])]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: {names[0]} runs backwards")
    keep = np.append(np.diff(scale) > 0, True)
    return {name: table[keep, header.index(name)] for name in names}


def crossings(time, values, level, rising):
    """Interpolated times where values cross level in one direction"""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_delay(time, dout, bits, start, half, first_bit, last_bit):
    """Median delay from the source's bit edges to dout's edges, rising and falling"""
    delays = {True: [], False: []}
    rises = crossings(time, dout, half, True)
    falls = crossings(time, dout, half, False)
    for index in range(max(first_bit, 1), last_bit):
        if bits[index] == bits[index - 1]:
            continue
        rising = bits[index] == 1
        edge = start + index * BIT_TIME
        found = rises if rising else falls
        after = found[(found > edge) & (found < edge + BIT_TIME)]
        if len(after):
            delays[rising].append(after[0] - edge)
    if not delays[True] or not delays[False]:
        raise MeasureError("dout has no rising or no falling edge after the source's edges")
    return float(np.median(delays[True])), float(np.median(delays[False]))


def ramp_trips(time, slicer, dout, half, ramp_start, ramp_peak, ramp_end):
    """Slicer input at dout's first rise on the slow up-ramp and first fall on the down-ramp"""
    rises = crossings(time, dout, half, True)
    falls = crossings(time, dout, half, False)
    rises = rises[(rises > ramp_start) & (rises < ramp_peak)]
    falls = falls[(falls > ramp_peak) & (falls < ramp_end)]
    if not len(rises) or not len(falls):
        raise MeasureError("dout did not rise and fall on the slow ramp")
    return float(np.interp(rises[0], time, slicer)), float(np.interp(falls[0], time, slicer))


def eye_classes(time, slicer, bits, start, delay, trip_rise, trip_fall, first_bit, last_bit):
    """Spaces and marks apart at each clock phase: the least, over bits, of the second-best
    of the middle three samples.

    A space is measured below the rising trip, a mark above the falling trip, so a
    sample on the wrong side counts negative.
    """
    if trip_rise < trip_fall:
        raise MeasureError(f"rising trip {trip_rise} lies below falling trip {trip_fall}")
    if not 0 <= first_bit < last_bit <= len(bits):
        raise MeasureError(f"bits {first_bit} to {last_bit} are outside the pattern of {len(bits)}")
    if time[0] > start + first_bit * BIT_TIME or time[-1] < start + last_bit * BIT_TIME + delay:
        raise MeasureError("the waveform does not cover the bits to be read")
    result = []
    for offset in PHASE_OFFSETS:
        worst = {0: np.inf, 1: np.inf}
        for index in range(first_bit, last_bit):
            moments = start + index * BIT_TIME + delay + offset + CLOCK_PERIOD * np.arange(3)
            levels = np.interp(moments, time, slicer)
            distance = levels - trip_fall if bits[index] else trip_rise - levels
            worst[bits[index]] = min(worst[bits[index]], float(np.sort(distance)[1]))
        result.append((worst[0], worst[1]))
    return result


def eye(time, slicer, bits, start, delay, trip_rise, trip_fall, first_bit, last_bit):
    """Eye at each clock phase, the smaller of the space and mark eyes"""
    return [min(pair) for pair in eye_classes(time, slicer, bits, start, delay, trip_rise, trip_fall,
                                              first_bit, last_bit)]


def worst_phase(eyes):
    """Index and value of the smallest eye"""
    if not eyes:
        raise MeasureError("no phase to choose from")
    index = int(np.argmin(eyes))
    return index, eyes[index]


def levels(time, slicer, bits, start, delay, first_bit, last_bit):
    """Mean space and mark levels at the middle of each bit"""
    middle = start + np.arange(first_bit, last_bit) * BIT_TIME + delay + BIT_TIME / 2
    values = np.interp(middle, time, slicer)
    chosen = np.array(bits[first_bit:last_bit])
    if not np.any(chosen) or np.all(chosen):
        raise MeasureError("the bits read hold no space or no mark")
    return float(np.mean(values[chosen == 0])), float(np.mean(values[chosen == 1]))


def decision_errors(time, dout, half, bits, start, delay, offset, first_bit, last_bit):
    """Bits whose majority of the middle three dout samples is wrong at one phase"""
    errors = 0
    for index in range(first_bit, last_bit):
        moments = start + index * BIT_TIME + delay + offset + CLOCK_PERIOD * np.arange(3)
        votes = int(np.sum(np.interp(moments, time, dout) > half))
        errors += int((votes >= 2) != bool(bits[index]))
    return errors
