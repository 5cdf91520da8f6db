#!/usr/bin/env python3
"""Bit error rate on the model"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eye import run, need
from eyemeasure import BIT_TIME, PHASE_OFFSETS, MeasureError, decision_errors, edge_delay, read_columns
import modelparams
from model import model_levels

ROOT = Path(__file__).resolve().parent.parent

# Record lengths and seeds
COUNTED_BITS = 20000
SETTLE_BITS = 400
START = 20e-6
EDGE = 0.2e-6
RIPPLE_STEPS = [10e3, 20e3, 50e3, 100e3, 200e3]
DATA_SEED = 868
NOISE_SEED = 50
NOISE_STEP = 0.5e-6
NOISE_CHECK_SETTLE = 4e-3
NOISE_CHECK_TIME = 20e-3
NOISE_TOLERANCE = 0.10
NO_CARRIER_DBM = -200

NOISE_DECK = """* Noise of the receiver at the slicer and referred to the detector node
.include {header}
.include {netlist}
.include instar_afe.sp
.include {root}/benches/parts/pad.sp

vsup vdd 0 {{vdd}}
vdig vddd 0 {{vdd}}
vsig open 0 dc 0 ac 1
rsig open src 50
rcoil src rfin 22.9
xpad rfin 0 pad
xdut rfin vdd 0 dout instar_afe
xload dbuf dout vddd 0 sg13g2_buf_1

* Start from the quiet receiver with dout low
.include {root}/benches/nodesets.sp
.nodeset v(dout)=0
.options itl1=5000

.control
set num_threads=1
op
let det_rest_v = v(xdut.det)
print det_rest_v

* Whole band at the slicer
noise v(xdut.outp, xdut.outn) vsig dec 20 100 10meg
setplot noise2
let noise_mv = onoise_total*1e3
print noise_mv

* Gain from det - rep to the slicer over the same band
ac dec 20 100 10meg
let gain_squared = mag((v(xdut.outp) - v(xdut.outn)) / (v(xdut.det) - v(xdut.rep)))^2
set wr_singlescale
set wr_vecnames
wrdata ber_gain.txt gain_squared

* Density at det - rep, 1 to 100 kHz
noise v(xdut.outp, xdut.outn) vsig lin 991 1k 100k
setplot noise3
let slicer_density = onoise_spectrum
ac lin 991 1k 100k
let referred = noise3.slicer_density / mag((v(xdut.outp) - v(xdut.outn)) / (v(xdut.det) - v(xdut.rep)))
let density_nv = sqrt(mean(referred * referred)) * 1e9
print density_nv
.endc
.end
"""

MODEL_NOISE_DECK = """* Model noise at the slicer with no carrier
{model}
vlevel level 0 {no_carrier}
vnoise noise 0 dc 0 trrandom(2 {step} 0 {sigma} 0)
vsup vdd 0 {vdd}

* Seed trrandom here: set rndseed in .control comes after the sources have drawn
.options seed={seed}

.control
set num_threads=1
tran {step} {stop} 0 {step}
let slicer = v(slicer)
meas tran slicer_mean avg slicer from={settle} to={stop}
let deviation = slicer - slicer_mean
meas tran slicer_rms rms deviation from={settle} to={stop}
let model_noise_mv = slicer_rms*1e3
print model_noise_mv
.endc
.end
"""

BER_DECK = """* Model on random data with ripple and noise
{model}
alevel %v([level]) bitsource
.model bitsource filesource(file="ber_level.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
vnoise noise 0 dc 0 trrandom(2 {step} 0 {sigma} 0)
bsup vdd 0 v = {vdd} + {ripple}*sin(2*pi*({phase}))
.options seed={seed}

.control
set num_threads=1
save v(dout) v(vdd)
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata ber_wave.txt v(dout) v(vdd)
.endc
.end
"""


def osdi_lines(path):
    """A control block that loads the compiled model before the netlist is read"""
    return f".control\npre_osdi {path}\n.endc\n"


def data_bits(count, seed):
    """Random bits from a seeded generator"""
    if count <= 0:
        raise MeasureError(f"bit count {count} is not positive")
    return [int(bit) for bit in np.random.default_rng(seed).integers(0, 2, count)]


def level_points(bits, start, mark_dbm, space_dbm=NO_CARRIER_DBM, edge=EDGE):
    """Time and level pairs of the carrier in dBm, a space before and after the bits"""
    if mark_dbm <= space_dbm:
        raise MeasureError(f"mark level {mark_dbm} dBm is not above the space level {space_dbm} dBm")
    points = [(0.0, space_dbm)]
    level = space_dbm
    for index, bit in enumerate(list(bits) + [0]):
        target = mark_dbm if bit else space_dbm
        if target != level:
            time = start + index * BIT_TIME
            points += [(time, level), (time + edge, target)]
            level = target
    return points


def ripple_phase(frequencies, starts):
    """Phase in cycles of a ripple stepped through frequencies at the given start times,
    continuous across the steps, as an ngspice expression of time"""
    if len(frequencies) != len(starts) or not frequencies:
        raise MeasureError("each ripple step needs one start time")
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasureError(f"ripple step starts {starts} do not rise")
    terms = []
    for index, (frequency, begin) in enumerate(zip(frequencies, starts)):
        held = f"max(time-{begin:.9g},0)"
        if index + 1 < len(starts):
            held = f"min({held},{starts[index + 1] - begin:.9g})"
        terms.append(f"{frequency:.9g}*{held}")
    return "+".join(terms)


def phase_cycles(time, frequencies, starts):
    """The same phase evaluated in Python"""
    total = 0.0
    for index, (frequency, begin) in enumerate(zip(frequencies, starts)):
        held = max(time - begin, 0.0)
        if index + 1 < len(starts):
            held = min(held, starts[index + 1] - begin)
        total += frequency * held
    return total


def equivalent_density(noise_v, frequency, gain_squared):
    """White density at det - rep that gives the slicer's integrated noise through the
    chain's own gain: the density weighted by |H|^2 over the band of the integral"""
    frequency = np.asarray(frequency, dtype=float)
    gain_squared = np.asarray(gain_squared, dtype=float)
    if len(frequency) < 10 or len(frequency) != len(gain_squared) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the gain curve is too short or its frequencies do not rise")
    if not np.all(np.isfinite(gain_squared)) or np.any(gain_squared < 0) or not noise_v > 0:
        raise MeasureError("the gain curve or the slicer noise is not usable")
    bandwidth = float(np.sum(np.diff(frequency) * (gain_squared[1:] + gain_squared[:-1]) / 2))
    if not bandwidth > 0:
        raise MeasureError("the chain has no gain over the band")
    return noise_v / math.sqrt(bandwidth)


def noise_sigma(density, step):
    """Standard deviation of held Gaussian samples whose one-sided density at low
    frequency is density (V/sqrt(Hz)): S = 2 sigma^2 step"""
    if not density > 0 or not step > 0:
        raise MeasureError(f"density {density} and step {step} must be positive")
    return density / math.sqrt(2 * step)


def noise_agrees(model_mv, circuit_mv, tolerance=NOISE_TOLERANCE):
    """Whether the model's slicer noise lies within tolerance of the circuit's"""
    if not model_mv > 0 or not circuit_mv > 0:
        raise MeasureError(f"slicer noise {model_mv} mV (model) or {circuit_mv} mV (.noise) is not positive")
    return abs(model_mv / circuit_mv - 1) <= tolerance


def step_errors(time, dout, half, bits, start, delay, first, last, steps):
    """Errors at each clock phase, and at each phase within each ripple step"""
    if not 0 <= first < last <= len(bits) or steps <= 0 or (last - first) % steps:
        raise MeasureError(f"bits {first} to {last} do not split into {steps} equal steps")
    size = (last - first) // steps
    table = []
    for offset in PHASE_OFFSETS:
        table.append([decision_errors(time, dout, half, bits, start, delay, offset,
                                      first + step * size, first + (step + 1) * size)
                      for step in range(steps)])
    return table


def worst_errors(totals):
    """Index of the clock phase with the most errors"""
    if not totals:
        raise MeasureError("no phase to choose from")
    return int(np.argmax(totals))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        mark_dbm = float(os.environ["SIGNOFF_PRF_DBM"])
        ripple = float(os.environ["SIGNOFF_RIPPLE_MV"]) * 1e-3
        vdd = float(os.environ["SIGNOFF_VDD"])
        tshift = float(os.environ.get("SIGNOFF_TSHIFT_MV", "0")) * 1e-3
    except KeyError as error:
        sys.exit(f"ber: {error.args[0]} is not set")
    except ValueError as error:
        sys.exit(f"ber: {error}")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print("ber: the noise is an estimate from .noise of the transistors at this corner, injected "
          "at the model's input as seeded trrandom", file=sys.stderr)

    # Noise of the transistors
    receiver = (ROOT / "ip" / "instar_afe.sp").read_text().splitlines(keepends=True)
    (folder / "instar_afe.sp").write_text("".join(line for line in receiver
                                                  if not line.lower().startswith(".include core.sp")))
    print(f"ber: .noise of the receiver at {corner}", file=sys.stderr)
    values = run(NOISE_DECK.format(header=header, netlist=netlist, root=ROOT), "ber_noise.sp", folder)
    det_rest_v, noise_mv, density_nv = need(values, ["det_rest_v", "noise_mv", "density_nv"], "ber_noise.sp")
    if not 0.1 < det_rest_v < 0.35:
        raise MeasureError(f"detector at rest {det_rest_v} V: a false operating point")
    gain = read_columns(folder / "ber_gain.txt", ["frequency", "gain_squared"])
    injected_nv = equivalent_density(noise_mv * 1e-3, gain["frequency"], gain["gain_squared"]) * 1e9
    sigma = noise_sigma(injected_nv * 1e-9, NOISE_STEP)

    # Model at this corner
    print(f"ber: block runs of the model at {corner}", file=sys.stderr)
    params = modelparams.block_params(header, netlist, folder, corner)
    osdi = modelparams.compile_model(folder)
    model = osdi_lines(osdi) + modelparams.model_lines(params, vdd0=vdd, tshift=tshift)

    # Model noise against .noise
    print(f"ber: model noise with {injected_nv:.4g} nV/sqrt(Hz) at its input", file=sys.stderr)
    stop = NOISE_CHECK_SETTLE + NOISE_CHECK_TIME
    deck = MODEL_NOISE_DECK.format(model=model, no_carrier=NO_CARRIER_DBM, step=f"{NOISE_STEP:.9g}",
                                   sigma=f"{sigma:.6g}", vdd=vdd, seed=NOISE_SEED, stop=f"{stop:.9g}",
                                   settle=f"{NOISE_CHECK_SETTLE:.9g}")
    (model_noise_mv,) = need(run(deck, "ber_model_noise.sp", folder), ["model_noise_mv"], "ber_model_noise.sp")
    agrees = noise_agrees(model_noise_mv, noise_mv)

    # Settled levels on the eye bench's PRBS-9, without noise or ripple
    print("ber: model on PRBS-9 at -50 dBm for its settled levels", file=sys.stderr)
    space_mv, mark_mv, _ = model_levels(osdi, params, folder)

    # Random data with the ripple stepped
    bits = data_bits(SETTLE_BITS + COUNTED_BITS, DATA_SEED)
    points = level_points(bits, START, mark_dbm)
    (folder / "ber_level.txt").write_text("".join(f"{time:.9g} {level:g}\n" for time, level in points))
    first, last = SETTLE_BITS, len(bits)
    step_bits = COUNTED_BITS // len(RIPPLE_STEPS)
    starts = [0.0] + [START + (first + step * step_bits) * BIT_TIME for step in range(1, len(RIPPLE_STEPS))]
    stop = START + (last + 2) * BIT_TIME
    print(f"ber: model on {len(bits)} bits at {mark_dbm:g} dBm, {ripple * 1e3:g} mV ripple", file=sys.stderr)
    deck = BER_DECK.format(model=model, step=f"{NOISE_STEP:.9g}", sigma=f"{sigma:.6g}", vdd=vdd,
                           ripple=f"{ripple:.6g}", phase=ripple_phase(RIPPLE_STEPS, starts),
                           seed=NOISE_SEED + 1, stop=f"{stop:.9g}")
    run(deck, "ber_model.sp", folder)

    # Decide each bit as the correlator does
    print("ber: deciding the bits", file=sys.stderr)
    wave = read_columns(folder / "ber_wave.txt", ["time", "v(dout)", "v(vdd)"])
    time, dout = wave["time"], wave["v(dout)"]
    half = vdd / 2
    delay_rise, delay_fall = edge_delay(time, dout, bits, START, half, first, last)
    delay = (delay_rise + delay_fall) / 2
    table = step_errors(time, dout, half, bits, START, delay, first, last, len(RIPPLE_STEPS))
    totals = [sum(row) for row in table]
    worst = worst_errors(totals)

    figures = {
        "prf_dbm": mark_dbm,
        "ripple_mv": ripple * 1e3,
        "tshift_mv": tshift * 1e3,
        "density_nv": density_nv,
        "injected_nv": injected_nv,
        "noise_mv": noise_mv,
        "model_noise_mv": model_noise_mv,
        "noise_ratio": model_noise_mv / noise_mv,
        "sigma_uv": sigma * 1e6,
        "delay_rise_us": delay_rise * 1e6,
        "delay_fall_us": delay_fall * 1e6,
        "model_space_mv": space_mv,
        "model_mark_mv": mark_mv,
        "phase": worst,
        "errors": totals[worst],
        "bits": last - first,
        "ber": totals[worst] / (last - first),
    }
    for index, total in enumerate(totals):
        figures[f"errors_phase{index}"] = total
    for frequency, count in zip(RIPPLE_STEPS, table[worst]):
        figures[f"errors_{frequency / 1e3:g}k"] = count
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not agrees:
        raise MeasureError(f"model noise {model_noise_mv:.4g} mV differs from .noise {noise_mv:.4g} mV "
                           f"by more than {NOISE_TOLERANCE:.0%}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ber: {error}")
