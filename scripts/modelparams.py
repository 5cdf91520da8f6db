"""Front-end model parameters from block runs"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eyemeasure import MeasureError, read_columns

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "instar_afe.va"
BENCHES = ROOT / "benches"

# Names of the bench controls as the benches give them, and as the model takes them.
# force is a Verilog keyword, so the model calls that parameter forced.
CONTROLS = {"tshift": "tshift", "force": "forced", "forced": "forced", "vdd0": "vdd0"}

# Pseudo-resistor units of the coupling, as in ip/accouple.sp
STRONG_P = 12
STRONG_N = 10

# Comparator loop gain g h of the model
LOOP = 20.0

# Sweep of one pseudo-resistor unit against its return
UNIT_SPAN = 0.06
UNIT_STEP = 0.002

# Gainstage sweep about its trip, at the slicer
STAGE_SPAN = 0.03
STAGE_STEP = 5e-5

# Comparator ramp and step about its trip
RAMP_SPAN = 0.08
RAMP_TIME = 600e-6
STEP_SIZE = 0.1

# Detector run: the carrier is on from 50 ns to 550 ns and off to 800 ns. The step is the
# level that a fit of the rise's carrier-period means settles to, since the detector
# still rises by about 3% after half a microsecond, and every microsecond of this run
# costs minutes at 20 ps.
CARRIER_ON = 50e-9
CARRIER_OFF = 550e-9
RF_STOP = 800e-9
CARRIER_PERIOD = 1 / 868e6
WINDOW = 10 * CARRIER_PERIOD
RISE_WINDOWS = 40
FALL_WINDOWS = 24
EDGE = 30e-9

RF_DECK = """* Detector step, gate amplitude, rise and fall at -50 dBm
.include {header}
.include {netlist}
.include {root}/benches/parts/rfsource.sp
.include {root}/benches/parts/coil.sp
.include {root}/benches/parts/pad.sp

xsource source 0 rfsource prf_dbm=-50 tsettle={on} tspace=0 tmark={mark} tedge={edge}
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
save v(det) v(rep) v(xcore.xdet_gate)

* Settings of envdet_rf and the eye's RF run
option method=trap reltol=1e-6 vntol=1e-5 trtol=1000 itl1=20000
tran 20p {stop} 0 20p
let diff = v(det) - v(rep)
meas tran space_v avg diff from=0 to={on}
meas tran mark_v avg diff from={mark_from} to={fall}
meas tran gate_hi max v(xcore.xdet_gate) from={gate_from} to={fall}
meas tran gate_lo min v(xcore.xdet_gate) from={gate_from} to={fall}
let step_mv = 1000*(mark_v - space_v)
let gate_mv = 500*(gate_hi - gate_lo)
print step_mv gate_mv

* Average whole carrier periods after each edge
let index = 0
while index < {rise_windows}
  let window_from = {on} + index*{window}
  let window_to = window_from + {window}
  meas tran window_avg avg diff from=$&window_from to=$&window_to
  let window_mv = 1000*(window_avg - space_v)
  echo rise_window_$&index = $&window_mv
  let index = index + 1
end
let index = 0
while index < {fall_windows}
  let window_from = {fall} + index*{window}
  let window_to = window_from + {window}
  meas tran window_avg avg diff from=$&window_from to=$&window_to
  let window_mv = 1000*(window_avg - space_v)
  echo fall_window_$&index = $&window_mv
  let index = index + 1
end
.endc
.end
"""

PREAMP_DECK = """* Preamplifier gain and supply gain with its loads in place
.include {header}
.include {netlist}
.include chain.sp
.include {root}/benches/parts/pad.sp

* Baseband drive at rfin through the source and the coil's series resistance
vsup vdd 0 dc {{vdd}} ac 0
vsig open 0 dc 0 ac 1
rsig open src 50
rcoil src rfin 22.9
xpad rfin 0 pad

* Receiver with dout held low, so the strong space paths are closed
vdig vddd 0 {{vdd}}
vdout dout 0 0
xdut rfin vdd 0 dout cmpout vthr vref vthr instar_chain
xload cmpbuf cmpout vddd 0 sg13g2_buf_1
cwcmp cmpout 0 20f
.include guesses.sp
.nodeset v(cmpout)=0
.options itl1=5000

.control
set num_threads=1
op
let vdd_v = v(vdd)
let det_v = v(xdut.det)
let out_mv = 1000*(v(xdut.out) - v(xdut.mir))
print vdd_v det_v out_mv

* Gain from det - rep to out - mir
ac dec 10 1k 300k
let gain = (v(xdut.out) - v(xdut.mir))/(v(xdut.det) - v(xdut.rep))
let share = v(xdut.out)/(v(xdut.out) - v(xdut.mir))
let gain_re = real(gain)
let gain_im = imag(gain)
let share_re = real(share)
set wr_singlescale
set wr_vecnames
wrdata preamp_gain.txt gain_re gain_im share_re

* Supply to out - mir
alter vsig ac = 0
alter vsup ac = 1
ac dec 10 10k 200k
let supply = mag(v(xdut.out) - v(xdut.mir))
wrdata preamp_supply.txt supply
.endc
.end
"""

SLICER_DECK = """* Pseudo-resistor unit, coupling capacitor, gainstage and comparator
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}
vdig vddd 0 {{vdd}}
xbias vbn vbp vgb vref vthr vpr vdd 0 bias
cwvref vref 0 10f
cwvthr vthr 0 10f
cwvpr vpr 0 10f

* One vpr unit against each return
vunit sweep 0 dc 0 ac 1
bunitp unitp 0 v=v(vref)+v(sweep)
bunitn unitn 0 v=v(vthr)+v(sweep)
vsensep unitp drainp 0
vsensen unitn drainn 0
xunitp drainp vpr vref vdd sg13_lv_pmos w=1u l=10u ng=1
xunitn drainn vpr vthr vdd sg13_lv_pmos w=1u l=10u ng=1

* Coupling capacitor alone
vcap plate 0 dc 0 ac 1
xcap plate 0 cap_cmim w=35u l=35u

* Gainstage with the comparator and the correlator input as its load
* The inputs rest at vref and vthr as the coupling holds them in a space; vstage adds
* the slicer offset, and the AC drive is split between the two inputs.
einp inpref 0 vref 0 1
einn innref 0 vthr 0 1
vstage inpsrc inpref dc 0 ac 0.5
vstagen innsrc innref dc 0 ac 0.5 180
vleakp inpsrc inp 0
vleakn innsrc inn 0
xgain inp inn gout gmir vbp vdd 0 gainstage
xcmp gout gmir dout vbp vdd 0 comparator
xload dbuf dout vddd 0 sg13g2_buf_1
cwoutp inp 0 3f
cwoutn inn 0 3f
cwgout gout 0 3f
cwgmir gmir 0 3f
cwdout dout 0 20f

* Comparator alone, its inn at the gainstage's gmir
emirror cmpinn 0 gmir 0 1
bdrive cmpinp 0 v=v(gmir)+v(ramp)
vramp ramp 0 pwl({ramp})
xcmpalone cmpinp cmpinn cmpout vbp vdd 0 comparator
xloadalone cmpbuf cmpout vddd 0 sg13g2_buf_1
cwcmp cmpout 0 20f

.include guesses_slicer.sp
.nodeset v(dout)=0 v(cmpout)=0
.options itl1=5000 chgtol=1e-18 abstol=1e-14

.control
set num_threads=1

* Rest in a space
op
let vdd_v = v(vdd)
let t_mv = 1000*(v(vthr) - v(vref))
print vdd_v t_mv
let from_v = v(vthr) - v(vref) - {stage_span}
let to_v = v(vthr) - v(vref) + {stage_span}
set stage_from = "$&from_v"
set stage_to = "$&to_v"
set wr_singlescale
set wr_vecnames

* Sweep one unit
dc vunit -{unit_span} {unit_span} {unit_step}
let unitp = i(vsensep)
let unitn = i(vsensen)
wrdata slicer_unit.txt unitp unitn

* Capacitor at 10 kHz
ac lin 1 10k 10k
let cap_pf = 1e12*abs(imag(i(vcap)))/(2*pi*10e3)
print cap_pf

* Unit's capacitance at its node, where its conductance is negligible
ac lin 1 10meg 10meg
let unit_ff = 1e15*abs(imag(i(vsensep)))/(2*pi*10e6)
print unit_ff

* Gainstage transfer about its trip
dc vstage $stage_from $stage_to {stage_step}
let slicer = v(inp) - v(inn)
let stage = v(gout) - v(gmir)
let leakp = -1e12*i(vleakp)
let leakn = -1e12*i(vleakn)
wrdata slicer_stage.txt slicer stage leakp leakn
meas dc stage_trip_v when stage=0 cross=1
alter vstage dc = $&stage_trip_v
op
let stage_trip_mv = 1000*(v(inp) - v(inn))
let stage_mv = 1000*(v(gout) - v(gmir))
print stage_trip_mv stage_mv

* Gain, pole and input capacitance at the trip
ac dec 10 100 10meg
let stage_re = real(v(gout) - v(gmir))
let stage_im = imag(v(gout) - v(gmir))
let input_p = imag(i(vleakp))
let input_n = imag(i(vleakn))
wrdata slicer_stage_ac.txt stage_re stage_im input_p input_n

* Comparator trips on a slow ramp and its delay on steps
save v(cmpinp) v(cmpinn) v(cmpout) v(vdd)
tran 0.2u {ramp_stop} 0 0.2u
let input = v(cmpinp) - v(cmpinn)
let output = v(cmpout)
let supply = v(vdd)
wrdata slicer_comparator.txt input output supply
.endc
.end
"""


CHAIN_SWEEP_DECK = """* Transistor chain: outn return swept through the gainstage trip
.include {header}
.include {netlist}
.include chain.sp
.include {root}/benches/parts/pad.sp

vsup vdd 0 {{vdd}}
vdig vddd 0 {{vdd}}
rsig rfin 0 72.9
xpad rfin 0 pad

* dout held low by vdout, so the strong space paths are closed; vreturn moves the outn
* return about vref
vdout dout 0 0
ereturn returnref 0 vref 0 1
vreturn vret returnref dc {start}
xdut rfin vdd 0 dout cmpout vret vref vthr instar_chain
xload cmpbuf cmpout vddd 0 sg13g2_buf_1
cwcmp cmpout 0 20f
.include {guesses}
.nodeset v(cmpout)=0
.options itl1=5000

* Sweep down from vthr, where the guesses hold, toward the trip
* The comparator flips a fraction of a millivolt past the trip, where Newton needs
* gmin or source stepping, or the transient fallback, to reach its other state, and
* can stop on a false point on the way. Only the points before the flip are read.
.control
set num_threads=1
dc vreturn {start} {stop} -{step}
set filetype=ascii
write chain_sweep.raw
let t_mv = 1000*(v(vthr)[0] - v(vref)[0])
print t_mv
let stage = v(xdut.gout) - v(xdut.gmir)
set wr_singlescale
set wr_vecnames
wrdata chain_sweep.txt stage
.endc
.end
"""

CHAIN_AC_DECK = """* Transistor chain: gain from det - rep to the comparator inputs at the gainstage trip
.include {header}
.include {netlist}
.include chain.sp
.include {root}/benches/parts/pad.sp

vsup vdd 0 {{vdd}}
vdig vddd 0 {{vdd}}

* Baseband drive at rfin through the source and the coil's series resistance
vsig open 0 dc 0 ac 1
rsig open src 50
rcoil src rfin 22.9
xpad rfin 0 pad

vdout dout 0 0
ereturn returnref 0 vref 0 1
vreturn vret returnref dc {shift}
xdut rfin vdd 0 dout cmpout vret vref vthr instar_chain
xload cmpbuf cmpout vddd 0 sg13g2_buf_1
cwcmp cmpout 0 20f
.include guesses_trip.sp
.nodeset v(cmpout)=0
.options itl1=5000

.control
set num_threads=1
op
let t_mv = 1000*(v(vthr) - v(vref))
let stage_mv = 1000*(v(xdut.gout) - v(xdut.gmir))
let slicer_mv = 1000*(v(xdut.outp) - v(xdut.outn))
print t_mv stage_mv slicer_mv
ac lin 1 1k 1k
let chain_1k = mag((v(xdut.gout) - v(xdut.gmir))/(v(xdut.det) - v(xdut.rep)))
print chain_1k
ac lin 1 10k 10k
let chain_10k = mag((v(xdut.gout) - v(xdut.gmir))/(v(xdut.det) - v(xdut.rep)))
print chain_10k
ac lin 1 50k 50k
let chain_50k = mag((v(xdut.gout) - v(xdut.gmir))/(v(xdut.det) - v(xdut.rep)))
print chain_50k
.endc
.end
"""


def run_deck(deck, name, folder, fallback=False):
    """Run one deck in folder and return its `name = value` figures

    fallback allows ngspice's transient operating point, which a DC sweep needs where a
    latch flips.
    """
    path = Path(folder) / name
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"ngspice did not run {name}: {error}") from error
    log = done.stdout + done.stderr
    (Path(folder) / (path.stem + ".log")).write_text(log)
    if done.returncode != 0 or ngspice_failed(log, fallback):
        raise MeasureError(f"ngspice failed on {name}; see {path.stem}.log")
    return figures(done.stdout)


def ngspice_failed(log, fallback=False):
    if not fallback and "Transient op started" in log:
        return True
    return bool(re.search(r"(?m)^\s*Error|simulation interrupted|timestep too small|no such vector|"
                          r"measure.*failed|can't find|not found|is not available|Please check line", log, re.I))


def figures(text):
    """Numeric `name = value` lines of ngspice output"""
    values = {}
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            continue
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"{deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, in any order of its scale"""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (header {header})")
    if len(rows) < 3:
        raise MeasureError(f"{path} holds only {len(rows)} rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a garbled row: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} rows do not match its {len(header)} columns or are not finite")
    return {name: table[:, header.index(name)] for name in names}


def plausible(name, value, low, high):
    if not low <= value <= high:
        raise MeasureError(f"{name} = {value:.6g} is outside {low:g} to {high:g}")
    return value


def guesses(names, prefixes=("xbias.",)):
    """Receiver guesses for the bias and core nets that a block deck holds"""
    lines = []
    for line in (BENCHES / "nodesets_core.sp").read_text().splitlines():
        match = re.match(r"\.nodeset v\(([^)]+)\)", line)
        if match and (match[1] in names or match[1].startswith(prefixes)):
            lines.append(line)
    return "\n".join(lines) + "\n"


# Edits that turn the receiver into the chain of the gain runs: vref and vthr become
# ports, the coupling's outn return becomes port vret, and the comparator drives cmpout,
# so that a bench source can hold dout and with it the strong paths.
CHAIN_EDITS = [
    (".subckt instar_afe rfin vdd vss dout", ".subckt instar_chain rfin vdd vss dout cmpout vret vref vthr"),
    ("xacc out mir outp outn vref vthr vpr vbn dout spaceon hold vdd vss accouple",
     "xacc out mir outp outn vref vret vpr vbn dout spaceon hold vdd vss accouple"),
    ("xcmp gout gmir dout vbp vdd vss comparator", "xcmp gout gmir cmpout vbp vdd vss comparator"),
    (".ends instar_afe", ".ends instar_chain"),
]


def chain_netlist(text):
    """The receiver's netlist as the chain subcircuit"""
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    text = "\n".join(lines) + "\n"
    for old, new in CHAIN_EDITS:
        if text.count(old) != 1:
            raise MeasureError(f"ip/instar_afe.sp holds {text.count(old)} lines {old!r}, not one")
        text = text.replace(old, new)
    return text


def chain_guesses(text):
    """Receiver guesses with vref and vthr at the top level, where the chain brings them out"""
    text = text.replace("v(xdut.vref)", "v(vref)").replace("v(xdut.vthr)", "v(vthr)")
    return text


def read_raw(path):
    """Vectors of a real ASCII raw file that ngspice wrote"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = lines.index("Values:") + 1
        numbers = [float(line.split()[-1]) for line in lines[values:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path} is no real ASCII raw file: {error}") from error
    if len(numbers) != count * points or points < 1:
        raise MeasureError(f"{path} holds {len(numbers)} values, not {count} by {points}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def solution_guesses(vectors, sweep, at):
    """.nodeset lines for every node voltage of a sweep, interpolated at one sweep value"""
    if sweep not in vectors:
        raise MeasureError(f"the sweep holds no vector {sweep}")
    order = np.argsort(vectors[sweep])
    lines = []
    for name, values in vectors.items():
        if name == sweep or "#" in name or not name.startswith("v("):
            continue
        node = name[2:-1]
        value = float(np.interp(at, vectors[sweep][order], values[order]))
        lines.append(f".nodeset v({node})={value:.9g}")
    return "\n".join(lines) + "\n"


def write_chain(folder, guesses_text=None):
    """Chain netlist and guesses, those of the receiver at rest or those given"""
    folder = Path(folder)
    (folder / "chain.sp").write_text(chain_netlist((ROOT / "ip" / "instar_afe.sp").read_text()))
    (folder / "guesses.sp").write_text(chain_guesses((BENCHES / "nodesets.sp").read_text()))
    if guesses_text is not None:
        (folder / "guesses_trip.sp").write_text(guesses_text)


# ---- Detector -------------------------------------------------------------------

def window_means(tau, starts, window, edge):
    """Mean over each window of 1 - exp(-(t - edge)/tau), zero before edge"""
    result = []
    for start in starts:
        begin = max(start, edge)
        end = start + window
        if end <= begin:
            result.append(0.0)
            continue
        integral = (end - begin) - tau * (math.exp(-(begin - edge) / tau) - math.exp(-(end - edge) / tau))
        result.append(integral / window)
    return np.array(result)


def settle_fit(starts, means, window, level=None):
    """Final level, time constant and start of an exponential settling, from window means

    level fixes the final level where it is known.
    """
    starts = np.asarray(starts, dtype=float)
    means = np.asarray(means, dtype=float)
    if len(starts) != len(means) or len(means) < 8 or not np.all(np.isfinite(means)):
        raise MeasureError("detector windows are missing or not finite")
    last = float(np.mean(means[-3:]))
    if not last > 0:
        raise MeasureError(f"detector windows do not settle to a positive level (last {last:.4g})")
    span = starts[-1] + window

    def residual(parameters):
        final = level if level is not None else parameters[2]
        return (final * window_means(parameters[0], starts, window, parameters[1]) - means) / last

    start = [span / 5, 0.0] + ([] if level is not None else [last])
    low = [span / 200, -window] + ([] if level is not None else [0.5 * last])
    high = [2 * span, span / 4] + ([] if level is not None else [2 * last])
    fit = least_squares(residual, start, bounds=(low, high))
    if not fit.success:
        raise MeasureError(f"detector settling fit failed: {fit.message}")
    tau, edge = float(fit.x[0]), float(fit.x[1])
    final = level if level is not None else float(fit.x[2])
    if tau > (span if level is not None else span / 2):
        raise MeasureError(f"detector time constant {tau:.3g} s is too long for its run")
    return final, tau, edge


def detector(header, netlist, folder):
    """Match gain, square-law factor and time constants from one RF run"""
    fall = CARRIER_OFF - EDGE
    deck = RF_DECK.format(header=header, netlist=netlist, root=ROOT, on=f"{CARRIER_ON:.9g}",
                          mark=f"{CARRIER_OFF - CARRIER_ON:.9g}", off=f"{CARRIER_OFF:.9g}",
                          edge=f"{EDGE:.9g}", stop=f"{RF_STOP:.9g}", mark_from=f"{fall - 100e-9:.9g}",
                          gate_from=f"{fall - 50e-9:.9g}", fall=f"{fall:.9g}",
                          rise_windows=RISE_WINDOWS, fall_windows=FALL_WINDOWS, window=f"{WINDOW:.9g}")
    values = run_deck(deck, "model_rf.sp", folder)
    gate_mv, end_mv = need(values, ["gate_mv", "step_mv"], "model_rf.sp")
    plausible("gate amplitude (mV)", gate_mv, 1, 100)
    rise = np.array(need(values, [f"rise_window_{index}" for index in range(RISE_WINDOWS)], "model_rf.sp"))
    fall_levels = np.array(need(values, [f"fall_window_{index}" for index in range(FALL_WINDOWS)], "model_rf.sp"))
    step_mv, tau_rise, _ = settle_fit(np.arange(RISE_WINDOWS) * WINDOW, rise, WINDOW)
    plausible("detector step (mV)", step_mv, 0.05, 10)
    plausible("detector step over the level at the carrier's end", step_mv / end_mv, 0.98, 1.2)
    _, tau_fall, _ = settle_fit(np.arange(FALL_WINDOWS) * WINDOW, fall_levels[0] - fall_levels, WINDOW,
                                fall_levels[0])
    print(f"modelparams: detector step {step_mv:.4g} mV ({end_mv:.4g} mV at the carrier's end), "
          f"gate {gate_mv:.4g} mV, rise {tau_rise * 1e9:.3g} ns, fall {tau_fall * 1e9:.3g} ns",
          file=sys.stderr, flush=True)
    source_mv = 1e3 * math.sqrt(8 * 50 * 1e-3 * 10 ** (-50 / 10))
    return {
        "gmatch": gate_mv / source_mv,
        "kdet": (step_mv * 1e-3) / (gate_mv * 1e-3) ** 2,
        "tau_rise": tau_rise,
        "tau_fall": tau_fall,
    }


# ---- Preamplifier ---------------------------------------------------------------

def preamp_fit(frequency, response):
    """Gain, pole and loop corner of a (j f/fl) / ((1 + j f/fl)(1 + j f/fp)), fitted in log magnitude and phase"""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 4 or len(frequency) != len(response) or not np.all(np.isfinite(response)) \
            or np.any(response == 0):
        raise MeasureError("too few or broken points for the preamplifier fit")
    if not -2.0 < float(np.angle(response[-1])) < 0 or abs(float(np.angle(response[0]))) > 0.8:
        raise MeasureError("preamplifier response is no low-pass")

    def model(parameters, points):
        gain, pole, loop = (math.exp(value) for value in parameters)
        high = 1j * points / loop
        return gain * high / (1 + high) / (1 + 1j * points / pole)

    def residual(parameters):
        error = np.log(model(parameters, frequency) / response)
        return np.concatenate([error.real, error.imag])

    start = [math.log(float(np.max(np.abs(response)))), math.log(frequency[-1]), math.log(frequency[0] / 10)]
    fit = least_squares(residual, start)
    if not fit.success:
        raise MeasureError(f"preamplifier fit failed: {fit.message}")
    return tuple(math.exp(value) for value in fit.x)


def preamp(header, netlist, folder):
    write_chain(folder)
    deck = PREAMP_DECK.format(header=header, netlist=netlist, root=ROOT)
    values = run_deck(deck, "model_preamp.sp", folder)
    vdd, det_v, out_mv = need(values, ["vdd_v", "det_v", "out_mv"], "model_preamp.sp")
    plausible("det at rest (V)", det_v, 0.1, 0.35)
    plausible("out - mir at rest (mV)", out_mv, -100, 100)
    gain = read_columns(Path(folder) / "preamp_gain.txt", ["frequency", "gain_re", "gain_im", "share_re"])
    response = gain["gain_re"] + 1j * gain["gain_im"]
    band = gain["frequency"] <= 120e3
    a1, f1, floop = preamp_fit(gain["frequency"][band], response[band])
    plausible("preamp gain", a1, 10, 300)
    plausible("preamp pole (Hz)", f1, 10e3, 2e6)
    plausible("offset loop corner (Hz)", floop, 0, 2e3)

    # Raise a loop corner that the fit cannot see to 0.01 Hz, where it is just as invisible
    floop = max(floop, 0.01)
    low = gain["frequency"] <= 2e3
    share = float(np.mean(gain["share_re"][low]))
    plausible("share of out - mir on out", share, 0.5, 1.2)
    supply = read_columns(Path(folder) / "preamp_supply.txt", ["frequency", "supply"])
    high = 1j * supply["frequency"] / floop
    model = np.abs(a1 * high / (1 + high) / (1 + 1j * supply["frequency"] / f1))
    psr = float(np.max(supply["supply"] / model))
    plausible("supply gain referred to det - rep", psr, 0, 0.1)
    return {"a1": a1, "f1": f1, "floop": floop, "share": share, "psr": psr, "vdd0": vdd}


# ---- Coupling, gainstage and comparator ------------------------------------------

def unit_fit(voltage, current, offset=0.0):
    """Fit i0 (exp((v + offset)/vt) - exp(offset/vt)) + ioff to one unit's sweep

    v is the node against its return and offset the return against vref. ioff is the
    current that the unit draws from the node at v = 0, mostly through its gate.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(voltage) < 5 or len(voltage) != len(current) or not np.all(np.isfinite(current)):
        raise MeasureError("unit sweep is missing or not finite")
    if not np.any(voltage < -0.02) or not np.any(voltage > 0.02):
        raise MeasureError("unit sweep does not reach 20 mV on both sides of its return")
    if np.any(np.diff(voltage) <= 0) or np.any(np.diff(current) <= 0):
        raise MeasureError("unit current does not rise with its voltage")
    scale = float(np.max(np.abs(current)))

    def model(parameters):
        level, slope, leak = math.exp(parameters[0]), parameters[1], parameters[2]
        return level * (np.exp((voltage + offset) / slope) - math.exp(offset / slope)) + leak

    def residual(parameters):
        return (model(parameters) - current) / (np.abs(current) + 0.01 * scale)

    negative = -float(np.min(current))
    start = [math.log(negative * math.exp(-offset / 0.026)), 0.026, 0.0]
    fit = least_squares(residual, start, bounds=([start[0] - 15, 0.005, -0.5 * scale], [start[0] + 15, 0.2, 0.5 * scale]))
    if not fit.success:
        raise MeasureError(f"unit fit failed: {fit.message}")
    return math.exp(fit.x[0]), float(fit.x[1]), float(fit.x[2]), float(np.max(np.abs(fit.fun)))


def stage_shape(u, shape):
    """Gainstage output for u = a2 (x - x0): slope 1 at 0, a bend to each limit and a logarithmic tail"""
    u = np.asarray(u, dtype=float)
    high = u > 0
    bend = np.where(high, shape["lhi"], shape["llo"])
    sharp = np.where(high, shape["qhi"], shape["qlo"])
    tail = np.where(high, shape["khi"], shape["klo"])
    z = np.abs(u) / bend
    return np.sign(u) * bend * (z / (1 + z ** sharp) ** (1 / sharp) + tail * np.log1p(z)) / (1 + tail)


def stage_inverse(y, shape):
    """u at which stage_shape reaches y"""
    low, high = -1e3, 1e3
    if not float(stage_shape(low, shape)) < y < float(stage_shape(high, shape)):
        raise MeasureError(f"level {y:.4g} V lies beyond the gainstage's range")
    for _ in range(200):
        middle = (low + high) / 2
        if float(stage_shape(middle, shape)) < y:
            low = middle
        else:
            high = middle
    return (low + high) / 2


SHAPE = ["x0", "lhi", "llo", "qhi", "qlo", "khi", "klo"]


def stage_fit(slicer, stage, gain):
    """Offset, bends and tails of the gainstage transfer, at the AC gain"""
    slicer = np.asarray(slicer, dtype=float)
    stage = np.asarray(stage, dtype=float)
    if len(slicer) < 20 or len(slicer) != len(stage) or not np.all(np.isfinite(stage)):
        raise MeasureError("gainstage sweep is missing or not finite")
    high, low = float(np.max(stage)), -float(np.min(stage))
    if not high > 0 or not low > 0:
        raise MeasureError("gainstage output does not cross gout = gmir in its sweep")
    offset = crossing(slicer, stage)

    def residual(parameters):
        shape = dict(zip(SHAPE, parameters))
        return stage_shape(gain * (slicer - shape["x0"]), shape) - stage

    start = [offset, high / 1.5, low / 1.5, 3.0, 3.0, 0.5, 0.5]
    fit = least_squares(residual, start,
                        bounds=([offset - 0.002, high / 10, low / 10, 0.3, 0.3, 0, 0],
                                [offset + 0.002, high * 2, low * 2, 20, 20, 10, 10]))
    if not fit.success:
        raise MeasureError(f"gainstage fit failed: {fit.message}")
    return dict(zip(SHAPE, (float(value) for value in fit.x))), float(np.max(np.abs(fit.fun)))


def leak_fit(slicer, leak):
    """Gate leakage into one input against the slicer: base + swing tanh(slicer / width)"""
    slicer = np.asarray(slicer, dtype=float)
    leak = np.asarray(leak, dtype=float)
    if len(slicer) < 10 or len(slicer) != len(leak) or not np.all(np.isfinite(leak)):
        raise MeasureError("gainstage leakage sweep is missing or not finite")
    scale = float(np.max(np.abs(leak)))

    def residual(parameters):
        return parameters[0] + parameters[1] * np.tanh(slicer / parameters[2]) - leak

    slope = float(np.polyfit(slicer, leak, 1)[0])
    start = [float(np.interp(0.0, slicer, leak)), slope * 0.05, 0.05]
    fit = least_squares(residual, start, bounds=([-10 * scale, -10 * scale, 0.005], [10 * scale, 10 * scale, 1.0]))
    if not fit.success:
        raise MeasureError(f"gainstage leakage fit failed: {fit.message}")
    return float(fit.x[0]), float(fit.x[1]), float(fit.x[2]), float(np.max(np.abs(fit.fun)))


def crossing(sweep, values, level=0.0):
    """Sweep value where values cross level, interpolated; exactly one crossing is allowed"""
    sweep = np.asarray(sweep, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if len(sweep) != len(values) or len(sweep) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("sweep is missing or not finite")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("sweep does not rise")
    exact = np.nonzero(values == 0)[0]
    signs = np.sign(values)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    found = len(changes) + len(exact)
    if found != 1:
        raise MeasureError(f"sweep crosses {level:g} {found} times, not once")
    if len(exact):
        return float(sweep[exact[0]])
    index = changes[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return float(sweep[index] + fraction * (sweep[index + 1] - sweep[index]))


def corner_frequency(frequency, magnitude):
    """Frequency where magnitude falls to 1/sqrt(2) of its first point"""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if not len(below) or below[0] == 0:
        raise MeasureError("gain does not fall 3 dB within the sweep")
    index = below[0]
    span = np.log(frequency[index - 1:index + 1])
    fraction = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    return float(math.exp(span[0] + fraction * (span[1] - span[0])))


def comparator_ramp(ramp_span, ramp_time, step, step_time, settle):
    """PWL points of the comparator drive: slow ramp up and down, then a step up and down"""
    points = [(0, -ramp_span), (settle, -ramp_span), (settle + ramp_time, ramp_span),
              (settle + 2 * ramp_time, -ramp_span), (settle + 2 * ramp_time + step_time, -step),
              (settle + 2 * ramp_time + 2 * step_time, -step),
              (settle + 2 * ramp_time + 2 * step_time + 10e-9, step),
              (settle + 2 * ramp_time + 3 * step_time, step),
              (settle + 2 * ramp_time + 3 * step_time + 10e-9, -step),
              (settle + 2 * ramp_time + 4 * step_time, -step)]
    return points


def edge_times(time, values, level):
    """Rising and falling crossings of level, interpolated"""
    above = values > level
    result = {}
    for rising in (True, False):
        index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        result[rising] = time[index] + fraction * (time[index + 1] - time[index])
    return result[True], result[False]


def comparator_figures(time, drive, output, supply, points):
    """Trips on the ramp and delays on the steps of the comparator drive"""
    half = float(np.mean(supply)) / 2
    rises, falls = edge_times(time, output, half)
    ramp_end = points[3][0]
    step_up, step_down = points[6][0], points[8][0]
    ramp_rises = rises[rises < ramp_end]
    ramp_falls = falls[falls < ramp_end]
    if len(ramp_rises) != 1 or len(ramp_falls) != 1:
        raise MeasureError(f"comparator output crossed {len(ramp_rises)} and {len(ramp_falls)} times on the ramp")
    trip_rise = float(np.interp(ramp_rises[0], time, drive))
    trip_fall = float(np.interp(ramp_falls[0], time, drive))
    after_up = rises[rises > step_up]
    after_down = falls[falls > step_down]
    if not len(after_up) or not len(after_down):
        raise MeasureError("comparator output did not follow the steps")
    return trip_rise, trip_fall, float(after_up[0] - step_up), float(after_down[0] - step_down)


def decision_delay(hyst, step, loop=LOOP, tau=1.0, steps=20000):
    """Time from a step of the model comparator's input to its output crossing zero"""
    fold = math.sqrt(1 - 1 / loop)
    feedback = 0.5 * hyst / (fold - math.atanh(fold) / loop)
    gain = loop / feedback
    state = -1.0
    for _ in range(200):
        state = math.tanh(gain * (-step + feedback * state))
    dt = 10 * tau / steps
    time = 0.0
    for _ in range(steps):
        def slope(value):
            return (math.tanh(gain * (step + feedback * value)) - value) / tau
        k1 = slope(state)
        k2 = slope(state + dt * k1 / 2)
        k3 = slope(state + dt * k2 / 2)
        k4 = slope(state + dt * k3)
        new = state + dt * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        if new >= 0:
            return time + dt * (-state) / (new - state)
        state = new
        time += dt
    raise MeasureError("model comparator did not switch")


def slicer_blocks(header, netlist, folder):
    folder = Path(folder)
    names = ["vbn", "vbp", "vgb", "vref", "vthr", "vpr"]
    (folder / "guesses_slicer.sp").write_text(guesses(names))
    settle = 50e-6
    step_time = 20e-6
    points = comparator_ramp(RAMP_SPAN, RAMP_TIME, STEP_SIZE, step_time, settle)
    ramp = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    deck = SLICER_DECK.format(header=header, netlist=netlist, ramp=ramp, unit_span=UNIT_SPAN,
                              unit_step=UNIT_STEP, stage_span=STAGE_SPAN, stage_step=STAGE_STEP,
                              ramp_stop=f"{points[-1][0]:.9g}")
    values = run_deck(deck, "model_slicer.sp", folder)
    vdd, t_mv, cap_pf, unit_ff, stage_trip_mv, stage_mv = need(
        values, ["vdd_v", "t_mv", "cap_pf", "unit_ff", "stage_trip_mv", "stage_mv"], "model_slicer.sp")
    plausible("unit capacitance at its node (fF)", unit_ff, 0.05, 10)
    plausible("threshold T (mV)", t_mv, 2, 30)
    plausible("coupling capacitor (pF)", cap_pf, 1.2, 2.5)

    # Fit the unit against both returns
    unit = read_columns(folder / "slicer_unit.txt", ["v-sweep", "unitp", "unitn"])
    i0, vt, ioff, _ = unit_fit(unit["v-sweep"], unit["unitp"] * 1e12)
    i0n, vtn, ioffn, _ = unit_fit(unit["v-sweep"], unit["unitn"] * 1e12, t_mv * 1e-3)
    plausible("unit current at vref (pA)", i0, 1e-4, 100)
    plausible("unit slope (V)", vt, 0.01, 0.1)

    # Gain, pole and input capacitance at the gainstage trip
    ac = read_columns(folder / "slicer_stage_ac.txt", ["frequency", "stage_re", "stage_im", "input_p", "input_n"])
    magnitude = np.abs(ac["stage_re"] + 1j * ac["stage_im"])
    a2 = float(magnitude[0])
    f2 = corner_frequency(ac["frequency"], magnitude)
    plausible("gainstage gain", a2, 10, 2000)
    plausible("gainstage pole (Hz)", f2, 1e3, 1e8)
    at = int(np.argmin(np.abs(ac["frequency"] - 10e3)))
    cin = float(np.mean(np.abs([ac["input_p"][at], ac["input_n"][at]]))) / (2 * math.pi * ac["frequency"][at] * 0.5)
    cin_pf = plausible("gainstage input capacitance (pF)", cin * 1e12 + 0.003, 0.01, 2)

    # Transfer about the trip
    stage = read_columns(folder / "slicer_stage.txt", ["v-sweep", "slicer", "stage", "leakp", "leakn"])
    shape, _ = stage_fit(stage["slicer"], stage["stage"], a2)

    # Gate leakage into each input against the slicer
    leakp, swingp, widthp, _ = leak_fit(stage["slicer"], stage["leakp"])
    leakn, swingn, widthn, _ = leak_fit(stage["slicer"], stage["leakn"])
    plausible("gainstage leakage into inp (pA)", leakp, -100, 100)
    plausible("gainstage leakage into inn (pA)", leakn, -100, 100)

    # Comparator trips and delay
    wave = read_columns(folder / "slicer_comparator.txt", ["time", "input", "output", "supply"])
    trip_rise, trip_fall, delay_up, delay_down = comparator_figures(
        wave["time"], wave["input"], wave["output"], wave["supply"], points)
    hyst = plausible("comparator hysteresis (V)", trip_rise - trip_fall, 0.002, 0.2)
    vth = (trip_rise + trip_fall) / 2
    delay = (delay_up + delay_down) / 2
    plausible("comparator delay (s)", delay, 1e-9, 50e-6)
    tau_cmp = delay / decision_delay(hyst, STEP_SIZE - abs(vth))

    params = {
        "cc": cap_pf, "cin": cin_pf, "cunit": unit_ff * 1e-3, "t": t_mv * 1e-3, "i0": i0, "vt": vt, "ioff": ioff,
        "i0n": i0n, "vtn": vtn, "ioffn": ioffn,
        "nstrongp": STRONG_P, "nstrongn": STRONG_N,
        "ileakp": leakp, "ileakn": leakn, "dleakp": swingp, "dleakn": swingn, "wleakp": widthp, "wleakn": widthn,
        "a2": a2, "f2": f2, "vth": vth, "hyst": hyst, "loop": LOOP, "tau_cmp": tau_cmp, "vdd0": vdd,
    }
    params.update(shape)
    return params


def slicer_threshold(params):
    """Threshold above the space return at the slicer: T plus the centre of the slicer's trips"""
    trips = []
    for level in (params["vth"] + params["hyst"] / 2, params["vth"] - params["hyst"] / 2):
        trips.append(params["x0"] + stage_inverse(level, params) / params["a2"])
    return params["t"] + sum(trips) / 2


def block_params(header, netlist, folder, corner, carrier=True):
    """Model parameters from the block runs at this corner; without a carrier the detector's
    RF run is left out and its parameters keep the model's defaults"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = {}
    if carrier:
        print(f"modelparams: detector RF run at {corner}", file=sys.stderr, flush=True)
        params.update(detector(header, netlist, folder))
    print(f"modelparams: preamplifier at {corner}", file=sys.stderr, flush=True)
    params.update(preamp(header, netlist, folder))
    print(f"modelparams: coupling unit, gainstage and comparator at {corner}", file=sys.stderr, flush=True)
    slicer = slicer_blocks(header, netlist, folder)
    params.update(slicer)
    return params


# ---- Model in a deck --------------------------------------------------------------

def model_parameters():
    """Parameter names that model/instar_afe.va declares"""
    text = SOURCE.read_text()
    return set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", text))


def compile_model(folder):
    """Compile the model into folder with OpenVAF and return the .osdi path"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "instar_afe.osdi"
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True,
                              timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"openvaf did not run: {error}") from error
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on {SOURCE.name}; see {folder / 'openvaf.log'}")
    return target.resolve()


def osdi_line(path):
    """The .control line that loads the compiled model"""
    return f"pre_osdi {Path(path).resolve()}"


def model_lines(params, name="xmodel", nodes="level noise vdd det slicer comp dout", **overrides):
    """ngspice lines for one model instance: its .model card, a subcircuit and the instance"""
    known = model_parameters()
    values = {}
    for key, value in list(params.items()) + list(overrides.items()):
        key = CONTROLS.get(key, key)
        if key not in known:
            raise MeasureError(f"the model has no parameter {key}")
        values[key] = value
    if len(nodes.split()) != 7:
        raise MeasureError(f"the model has seven ports, not {nodes!r}")
    if not re.fullmatch(r"x\w*", name, re.I):
        raise MeasureError(f"instance name {name!r} must start with x")
    card = f"{name}_card"
    text = " ".join(f"{key}={format_value(value)}" for key, value in sorted(values.items()))
    return (f".model {card} instar_afe {text}\n"
            f".subckt {name}_wrap level noise vdd det slicer comp dout\n"
            f"n{name} level noise vdd det slicer comp dout {card}\n"
            f".ends {name}_wrap\n"
            f"{name} {nodes} {name}_wrap\n")


def format_value(value):
    if isinstance(value, (bool, np.bool_)):
        raise MeasureError("a model parameter cannot be a truth value")
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not math.isfinite(float(value)):
        raise MeasureError(f"model parameter value {value} is not finite")
    return f"{float(value):.9g}"
