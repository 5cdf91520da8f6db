#!/usr/bin/env python3
"""Slicing eye on random data"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eyemeasure import (BIT_TIME, PHASE_OFFSETS, MeasureError, decision_errors, edge_delay, eye_classes,
                        levels, prbs9, ramp_trips, read_columns, worst_phase)

ROOT = Path(__file__).resolve().parent.parent

# Pattern and run lengths
SETTLE_BITS = 400
LONGEST_SETTLE = 5000
READ_BITS = 500
EDGE = 0.2e-6
RIPPLE_HZ = 190e3
RAMP_QUIET = 100e-6
RAMP_TIME = 400e-6
RAMP_HOLD = 50e-6

RF_DECK = """* Detector step at -50 dBm
.include {header}
.include {netlist}
.include {root}/benches/parts/rfsource.sp
.include {root}/benches/parts/coil.sp
.include {root}/benches/parts/pad.sp

xsource source 0 rfsource prf_dbm=-50 tsettle=0.5u tspace=1.5u tmark=2.5u
xcoil source rfin coil
xpad rfin 0 pad
xcm rfin 0 cap_cmim w=12.7u l=12.7u
cwrf rfin 0 15f
vdd vdd 0 {{vdd}}
xcore rfin det rep out mir vgb vbn vbp vpr vdd 0 core
xbias vbn vbp vgb vref vthr vpr vdd 0 bias
.include {root}/benches/nodesets_core.sp
.options itl1=5000

.control
set num_threads=1
save v(det) v(rep)
* Settings of envdet_rf, so that both benches read the same step
option method=trap reltol=1e-6 vntol=1e-5 trtol=1000 itl1=20000
tran 20p 4.5u 0 20p
let diff = v(det) - v(rep)
meas tran space_v avg diff from=1.5u to=2u
meas tran mark_v avg diff from=4u to=4.5u
let step_mv = 1000*(mark_v - space_v)
print step_mv
.endc
.end
"""

BASEBAND_DECK = """* Receiver on random data at baseband
.include {header}
.include {netlist}
.include instar_afe.sp
.include {root}/benches/parts/supply.sp
.include {root}/benches/parts/pad.sp

* Supply with 10 mV of ripple
xsupply vdd 0 supply ripple=10m fripple={ripple}
vdig vddd 0 {{vdd}}

* Baseband pattern at rfin
* vbits carries the pattern as +-0.5, and esig scales it to the stand-in step once the
* gain from the source to det - rep is known. The coil is its series resistance here.
vbits bits 0 dc -0.5 ac 1 pwl({pattern})
esig open 0 bits 0 1
rsig open src 50
rcoil src rfin 22.9
xpad rfin 0 pad

* Receiver with its correlator input load
xdut rfin vdd 0 dout instar_afe
xload dbuf dout vddd 0 sg13g2_buf_1

* Start from the quiet receiver with dout low
.include {root}/benches/nodesets.sp
.nodeset v(dout)=0
.options chgtol=1e-18 abstol=1e-14 itl1=5000

.control
set num_threads=1
op
let det_rest_v = v(xdut.det)
let rest_mv = 1e3*(v(xdut.outp) - v(xdut.outn))
let t_mv = 1e3*(v(xdut.vthr) - v(xdut.vref))
print det_rest_v rest_mv t_mv

* Noise at the slicer over the chain's whole band
noise v(xdut.outp, xdut.outn) vbits dec 20 100 10meg
setplot noise2
let noise_mv = onoise_total*1e3
print noise_mv

* Gain from the source to the detector output and to the slicer
ac lin 1 10k 10k
let source_gain = mag(v(xdut.det) - v(xdut.rep))
let signal_gain_db = db(mag((v(xdut.outp) - v(xdut.outn))/(v(xdut.det) - v(xdut.rep))))
print source_gain signal_gain_db

* Size the source from the detector step
let amplitude = {step_mv}e-3/source_gain
alter esig gain = $&amplitude
print amplitude

* Run the pattern and the slow ramp
save v(xdut.outp) v(xdut.outn) v(dout) v(vdd)
tran 0.25u {stop} 0 0.5u
let slicer = v(xdut.outp) - v(xdut.outn)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata eye_wave.txt slicer v(dout) supply
.endc
.end
"""


def pattern(bits, start):
    """PWL points of the pattern at +-0.5, then a quiet space, a slow ramp up and back down"""
    points = [(0.0, -0.5)]
    level = -0.5
    for index, bit in enumerate(bits):
        target = 0.5 if bit else -0.5
        if target != level:
            edge = start + index * BIT_TIME
            points += [(edge, level), (edge + EDGE, target)]
            level = target
    end = start + len(bits) * BIT_TIME
    if level != -0.5:
        points += [(end, level), (end + EDGE, -0.5)]
    ramp_start = end + RAMP_QUIET
    ramp_peak = ramp_start + RAMP_TIME
    ramp_end = ramp_peak + RAMP_HOLD + RAMP_TIME
    points += [(ramp_start, -0.5), (ramp_peak, 0.5), (ramp_peak + RAMP_HOLD, 0.5), (ramp_end, -0.5)]
    text = " ".join(f"{time:.9g} {value:g}" for time, value in points)
    return text, ramp_start, ramp_peak, ramp_end


def run(deck, name, folder):
    path = folder / name
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / (path.stem + ".log")).write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error|simulation interrupted|Transient op started", log, re.I):
        raise MeasureError(f"ngspice failed on {name}; see {path.stem}.log")
    values = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout)
              if re.fullmatch(r"[-+0-9.eE]+", match[2])}
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def settle_bits(text):
    """Bits run before the read window: SETTLE_BITS, or the count that EYE_SETTLE_BITS gives"""
    if text is None:
        return SETTLE_BITS
    try:
        count = int(text)
    except ValueError:
        raise MeasureError(f"EYE_SETTLE_BITS {text!r} is not a whole number") from None
    if not SETTLE_BITS <= count <= LONGEST_SETTLE:
        raise MeasureError(f"EYE_SETTLE_BITS {count} is outside {SETTLE_BITS} to {LONGEST_SETTLE}")
    return count


def main():
    settle = settle_bits(os.environ.get("EYE_SETTLE_BITS"))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as error:
        sys.exit(f"eye: {error.args[0]} is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # Take the receiver without its schematic core, which the netlist holds as drawn
    receiver = (ROOT / "ip" / "instar_afe.sp").read_text().splitlines(keepends=True)
    (folder / "instar_afe.sp").write_text("".join(line for line in receiver
                                                  if not line.lower().startswith(".include core.sp")))

    # Detector step at this corner
    print(f"eye: RF run of the detector at {corner}", file=sys.stderr)
    rf = run(RF_DECK.format(header=header, netlist=netlist, root=ROOT), "eye_rf.sp", folder)
    (step_mv,) = need(rf, ["step_mv"], "eye_rf.sp")
    if not 0.05 < step_mv < 10:
        raise MeasureError(f"detector step {step_mv} mV is not plausible")

    # Receiver on the pattern
    bits = prbs9(settle + READ_BITS)
    start = 20e-6
    text, ramp_start, ramp_peak, ramp_end = pattern(bits, start)
    stop = ramp_end + 20e-6
    print(f"eye: baseband run of {len(bits)} bits with a {step_mv:.3f} mV step", file=sys.stderr)
    deck = BASEBAND_DECK.format(header=header, netlist=netlist, root=ROOT, ripple=f"{RIPPLE_HZ:g}",
                                pattern=text, step_mv=f"{step_mv:.6g}", stop=f"{stop:.9g}")
    baseband = run(deck, "eye_baseband.sp", folder)
    noise_mv, det_rest_v, t_mv, signal_gain_db = need(
        baseband, ["noise_mv", "det_rest_v", "t_mv", "signal_gain_db"], "eye_baseband.sp")
    if not noise_mv > 0:
        raise MeasureError(f"slicer noise {noise_mv} mV is not positive")
    for name, value in [("step_mv", step_mv), ("det_rest_v", det_rest_v), ("t_mv", t_mv),
                        ("signal_gain_db", signal_gain_db), ("noise_mv", noise_mv)]:
        print(f"{name} = {value:.6g}", flush=True)

    # Read the waveform
    print("eye: reading the slicer and dout", file=sys.stderr)
    wave = read_columns(folder / "eye_wave.txt", ["time", "slicer", "v(dout)", "supply"])
    time, slicer, dout = wave["time"], wave["slicer"] * 1e3, wave["v(dout)"]
    half = float(wave["supply"].mean()) / 2
    first, last = settle, len(bits)
    delay_rise, delay_fall = edge_delay(time, dout, bits, start, half, first, last)
    delay = (delay_rise + delay_fall) / 2
    trip_rise, trip_fall = ramp_trips(time, slicer, dout, half, ramp_start, ramp_peak, ramp_end)
    classes = eye_classes(time, slicer, bits, start, delay, trip_rise, trip_fall, first, last)
    eyes = [min(pair) for pair in classes]
    phase, eye_mv = worst_phase(eyes)
    space_mv, mark_mv = levels(time, slicer, bits, start, delay, first, last)
    early_space, _ = levels(time, slicer, bits, start, delay, first, first + READ_BITS // 2)
    late_space, _ = levels(time, slicer, bits, start, delay, first + READ_BITS // 2, last)
    errors = decision_errors(time, dout, half, bits, start, delay, PHASE_OFFSETS[phase], first, last)

    figures = {
        "delay_rise_us": delay_rise * 1e6,
        "delay_fall_us": delay_fall * 1e6,
        "trip_rise_mv": trip_rise,
        "trip_fall_mv": trip_fall,
        "space_mv": space_mv,
        "mark_mv": mark_mv,
        "space_drift_mv": late_space - early_space,
        "phase": phase,
        "eye_mv": eye_mv,
        "eye_space_mv": classes[phase][0],
        "eye_mark_mv": classes[phase][1],
        "eye_sigma": eye_mv / noise_mv,
        "errors": errors,
        "bits_read": last - first,
        "settle_bits": settle,
    }
    for index, value in enumerate(eyes):
        figures[f"eye_phase{index}_mv"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"eye: {error}")
