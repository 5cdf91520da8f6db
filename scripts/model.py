#!/usr/bin/env python3
"""Model against the transistor chain"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eyemeasure import BIT_TIME, MeasureError, edge_delay, levels, prbs9, read_columns
from modelparams import (CHAIN_AC_DECK, CHAIN_SWEEP_DECK, ROOT, block_params, compile_model, crossing,
                         model_lines, need, osdi_line, plausible, read_raw, read_table, run_deck, slicer_threshold,
                         solution_guesses, write_chain)

FREQUENCIES = [1e3, 10e3, 50e3]

# Sweeps of the outn return. The chain steps down from vthr toward the trip that the
# model predicts; the model sweeps coarse and then fine.
RETURN_STEP = 1e-4
NEAR_END = 1.5e-4
FAR_END = 3e-3
SATURATED = 0.075
SATURATED_STEP = 1e-3
SWEEPS = 8
FLIP_GUARD = 0.015
RETURN_SPAN = 0.06
MODEL_STEP = 5e-4
FINE_SPAN = 1e-3
FINE_STEP = 2e-5

# Data run of the model
SETTLE_BITS = 400
READ_BITS = 300
START = 20e-6
EDGE = 30e-9
SPACE_DBM = -150.0
MARK_DBM = -50.0

MODEL_DECK = """* Front-end model
vlevel level 0 {level}
vnoise noise 0 {noise}
vdd vdd 0 {vdd}
{lines}
.control
set num_threads=1
{osdi}
{body}
.endc
.end
"""


def worst_difference_db(first, second):
    """Largest absolute difference in dB between two lists of gains"""
    if len(first) != len(second) or not first:
        raise MeasureError("gain lists differ in length or are empty")
    for value in list(first) + list(second):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"gain {value} is not a positive number")
    return max(abs(20 * math.log10(a / b)) for a, b in zip(first, second))


def level_pattern(bits, start, edge=EDGE, space=SPACE_DBM, mark=MARK_DBM):
    """PWL points of the input power in dBm; the carrier's amplitude ramps over each edge"""
    def power(fraction):
        if fraction <= 0:
            return space
        return max(space, mark + 20 * math.log10(fraction))

    points = [(0.0, space)]
    previous = 0
    for index, bit in enumerate(bits + [0]):
        if bit == previous:
            continue
        edge_time = start + index * BIT_TIME
        for fraction in (0, 0.25, 0.5, 0.75, 1):
            share = fraction if bit else 1 - fraction
            points.append((edge_time + fraction * edge, power(share)))
        previous = bit
    return " ".join(f"{moment:.9g} {value:.6g}" for moment, value in points)


def run_model(osdi, params, body, name, folder, level="dc -150", noise="dc 0 ac 1", vdd=None, **overrides):
    deck = MODEL_DECK.format(level=level, noise=noise, vdd=f"{vdd or params['vdd0']:.6g}",
                             lines=model_lines(params, **overrides), osdi=osdi_line(osdi), body=body)
    return run_deck(deck, name, folder)


def before_flip(sweep, stage, limit=FLIP_GUARD):
    """Points of a downward sweep up to the first that passes limit, in rising order of sweep"""
    sweep = np.asarray(sweep, dtype=float)
    stage = np.asarray(stage, dtype=float)
    if len(sweep) < 2 or np.any(np.diff(sweep) >= 0):
        raise MeasureError("chain sweep does not run downward")
    past = np.nonzero(stage > limit)[0]
    end = past[0] + 1 if len(past) else len(stage)
    return sweep[:end][::-1], stage[:end][::-1], end


def next_stop(sweep, stage, predicted):
    """Where the next chain sweep ends: just short of the trip that the last two points point to"""
    if len(sweep) < 2:
        return predicted - FAR_END
    slope = (stage[1] - stage[0]) / (sweep[1] - sweep[0])
    if slope >= 0 or stage[0] < -SATURATED:
        return sweep[0] - SATURATED_STEP
    target = sweep[0] - stage[0] / slope
    return max(target - NEAR_END, sweep[0] - FAR_END)


def chain_trip(header, netlist, folder, t, predicted):
    """Return offset from vref at which the chain's gainstage sits at gout = gmir, its guesses there and T

    The sweep steps down from vthr to just past the trip that the model predicts. Where
    it finds none, the next sweep starts from the last point with its whole solution as
    guesses, and ends short of the trip that the last points point to, so that the
    comparator flips, if at all, only after the trip.
    """
    write_chain(folder)
    start, stop, guesses = t + RETURN_STEP, predicted - NEAR_END, "guesses.sp"
    for attempt in range(SWEEPS):
        deck = CHAIN_SWEEP_DECK.format(header=header, netlist=netlist, root=ROOT, start=f"{start:.9g}",
                                       stop=f"{stop:.9g}", step=f"{RETURN_STEP:.9g}", guesses=guesses)
        values = run_deck(deck, "model_chain_sweep.sp", folder, fallback=True)
        (t_mv,) = need(values, ["t_mv"], "model_chain_sweep.sp")
        wave = read_table(Path(folder) / "chain_sweep.txt", ["v-sweep", "stage"])
        sweep, stage, end = before_flip(wave["v-sweep"], wave["stage"])
        vectors = {name: values[:end] for name, values in read_raw(Path(folder) / "chain_sweep.raw").items()}
        if np.max(stage) > 0:
            shift = crossing(sweep, stage)
            return shift, solution_guesses(vectors, "v(v-sweep)", shift), t_mv * 1e-3
        print(f"model: no trip above {stop * 1e3:.3f} mV, sweeping on", file=sys.stderr, flush=True)
        (Path(folder) / f"guesses_sweep{attempt}.sp").write_text(solution_guesses(vectors, "v(v-sweep)", sweep[0]))
        start, stop, guesses = sweep[0], next_stop(sweep, stage, predicted), f"guesses_sweep{attempt}.sp"
    raise MeasureError(f"the chain's gainstage does not reach gout = gmir in {SWEEPS} sweeps")


def chain_gains(header, netlist, folder, shift, trip):
    write_chain(folder, trip)
    deck = CHAIN_AC_DECK.format(header=header, netlist=netlist, root=ROOT, shift=f"{shift:.9g}")
    values = run_deck(deck, "model_chain_ac.sp", folder)
    stage_mv, slicer_mv, *gains = need(values, ["stage_mv", "slicer_mv", "chain_1k", "chain_10k", "chain_50k"],
                                       "model_chain_ac.sp")
    plausible("chain gout - gmir at its trip (mV)", stage_mv, -20, 20)
    return gains, slicer_mv


def model_trip(osdi, params, folder, t):
    """tshift at which the model's gainstage sits at gout = gmir, from a coarse and a fine sweep"""
    def sweep(shifts, name):
        body = []
        for index, shift in enumerate(shifts):
            body += [f"altermod xmodel_card tshift={shift:.9g}", "op", f"let stage_{index} = v(comp)",
                     f"print stage_{index}"]
        values = run_model(osdi, params, "\n".join(body), name, folder, force=0)
        stage = need(values, [f"stage_{index}" for index in range(len(shifts))], name)
        return crossing(shifts, stage)

    coarse = np.arange(-RETURN_SPAN, RETURN_SPAN + MODEL_STEP / 2, MODEL_STEP) - t
    first = sweep(coarse, "model_sweep.sp")
    fine = np.arange(first - FINE_SPAN, first + FINE_SPAN + FINE_STEP / 2, FINE_STEP)
    return sweep(fine, "model_sweep_fine.sp")


def model_gains(osdi, params, folder, shift):
    body = ["op", "let stage_mv = 1000*v(comp)", "let slicer_mv = 1000*v(slicer)", "print stage_mv slicer_mv"]
    for frequency in FREQUENCIES:
        label = f"{frequency / 1e3:g}k"
        body += [f"ac lin 1 {frequency:g} {frequency:g}", f"let model_{label} = mag(v(comp)/v(det))",
                 f"print model_{label}"]
    values = run_model(osdi, params, "\n".join(body), "model_ac.sp", folder, force=0, tshift=shift, sensing=1)
    stage_mv, slicer_mv, *gains = need(values, ["stage_mv", "slicer_mv", "model_1k", "model_10k", "model_50k"],
                                       "model_ac.sp")
    plausible("model gout - gmir at its trip (mV)", stage_mv, -20, 20)
    return gains, slicer_mv


def read_levels(time, slicer, output, supply, bits, start, first, last):
    """Mean slicer level of the spaces and of the marks read, and dout's mean delay"""
    half = float(np.mean(supply)) / 2
    delay_rise, delay_fall = edge_delay(time, output, bits, start, half, first, last)
    delay = (delay_rise + delay_fall) / 2
    space, mark = levels(time, slicer, bits, start, delay, first, last)
    if not mark > space:
        raise MeasureError(f"marks ({mark:.4g}) do not sit above spaces ({space:.4g}) at the slicer")
    return space, mark, delay


def model_levels(osdi, params, folder):
    """Settled space and mark levels at the model's slicer on PRBS-9 at -50 dBm"""
    bits = prbs9(SETTLE_BITS + READ_BITS)
    stop = START + len(bits) * BIT_TIME + 20e-6
    body = ["save v(slicer) v(dout) v(vdd)", f"tran 0.1u {stop:.9g} 0 0.1u", "let slicer = v(slicer)",
            "let output = v(dout)", "let supply = v(vdd)", "set wr_singlescale", "set wr_vecnames",
            "wrdata model_wave.txt slicer output supply"]
    run_model(osdi, params, "\n".join(body), "model_data.sp", folder, level=f"pwl({level_pattern(bits, START)})")
    wave = read_columns(Path(folder) / "model_wave.txt", ["time", "slicer", "output", "supply"])
    return read_levels(wave["time"], wave["slicer"] * 1e3, wave["output"], wave["supply"], bits, START,
                       SETTLE_BITS, len(bits))


def main():
    began = time.monotonic()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as error:
        sys.exit(f"model: {error.args[0]} is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # Parameters from the block runs
    # Both runs below take the chain from det - rep on, so the detector's RF run is left out.
    # The ber bench prints the model's levels on data, with its detector.
    params = block_params(header, netlist, folder, corner, carrier=False)
    print(f"thr_slicer_mv = {slicer_threshold(params) * 1e3:.6g}", flush=True)
    osdi = compile_model(folder)

    # Model at its own trip
    # With dout held low for good the offset loop senses, in the chain and in the model alike.
    print("model: model at its gainstage trip", file=sys.stderr, flush=True)
    t = params["t"]
    tshift = model_trip(osdi, params, folder, t)
    model, model_slicer_mv = model_gains(osdi, params, folder, tshift)

    # Transistor chain at its gainstage trip
    print(f"model: transistor chain at {corner}, dout held low (strong paths closed, offset loop sensing)",
          file=sys.stderr, flush=True)
    shift, trip, chain_t = chain_trip(header, netlist, folder, t, t + tshift)
    chain, chain_slicer_mv = chain_gains(header, netlist, folder, shift, trip)

    result = {
        "gain_err_db": worst_difference_db(chain, model),
        "chain_tshift_mv": (shift - chain_t) * 1e3,
        "model_tshift_mv": tshift * 1e3,
        "chain_slicer_mv": chain_slicer_mv,
        "model_slicer_mv": model_slicer_mv,
    }
    for frequency, chain_gain, model_gain in zip(FREQUENCIES, chain, model):
        label = f"{frequency / 1e3:g}k"
        result[f"chain_gain_{label}_db"] = 20 * math.log10(chain_gain)
        result[f"model_gain_{label}_db"] = 20 * math.log10(model_gain)
    for name, value in params.items():
        result[f"param_{name}"] = value
    result["run_s"] = time.monotonic() - began
    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
