# Instar

Instar is an 868 MHz on-off-keyed wake-up receiver macro for a low-power microcontroller
on IHP SG13G2. Its analog front end listens on a few microwatts. A subthreshold envelope
detector and an identical replica drive a current-mirror-loaded preamplifier, so supply
ripple that reaches both detectors is rejected as common mode. The preamplifier output
is AC-coupled into a five-transistor gainstage and a continuous-time hysteretic
comparator, whose output dout goes to a 16-bit correlator that wakes the core. A slow
offset loop, which senses only while the receiver is idle, holds the preamplifier's
output at its balance point over mismatch.

Every analog block is transistors, and the receiver benches simulate the core (both
detectors and the preamplifier) from its extracted layout, with the other blocks as
schematics. A Verilog-A model of the front end, parameterised from block runs at each
corner, carries the long records: the bit error rate over 20,000 bits and ten milliseconds
of idle. The correlator is synthesisable SystemVerilog, checked around the model through
ngspice's d_cosim and taken through the stock OpenROAD flow. The user guide is
`doc/datasheet.md`. Rows that are not met stand in the open-items list `signoff/pending`
with their best figures and attempts.

## Block diagram

```
 50 ohm    off-chip coil  rfin  Cdc    det  +---------+ out  Cc   +-----------+   +------------+  dout
 source --[ 84 nH, Q 20 ]--+--||--[envdet]--| preamp  |---||--+->| gainstage |-->| comparator |--+--> correlator
 -50 dBm                Cm |               | pMOS    |       |  | 5T, pMOS  |   | CT, hyst.  |  |
                       vss |   vss --||--[envdet]---| pair,   |---||--+->| pair      |-->|            |  |
                                         rep  | nMOS    | mir  Cc'     +-----------+   +------------+  |
                                              | mirror  |       ^  space path closed while dout is low  |
                                              +---------+       +---------------------------------------+
 offset loop on out and mir: senses out - mir while idle, steers up to 100 nA into out or mir
 bias: beta multiplier with start-up -> vbn, vbp, vgb, vref, vthr = vref + T, vpr
```

| cell | file | ports | current at tt |
|---|---|---|---|
| envdet | ip/envdet.sp | rf out vgb vbn vpr hold vdd vss | 0.4 uA each |
| preamp | ip/preamp.sp | inp inn out mir vbp vdd vss | 2.0 uA |
| accouple | ip/accouple.sp | in inref outp outn vref vthr vpr vbn dout spaceon hold vdd vss | ~0 |
| offsetloop | ip/offsetloop.sp | out mir spaceon hold vgb vpr vbn vbp vdd vss | 0.1 uA |
| gainstage | ip/gainstage.sp | inp inn out mir vbp vdd vss | 0.5 uA |
| comparator | ip/comparator.sp | inp inn out vbp vdd vss | 0.4 uA at rest |
| bias | ip/bias.sp | vbn vbp vgb vref vthr vpr vdd vss | 0.45 uA |
| core | ip/core.sp | rfin det rep out mir vgb vbn vbp vpr vdd vss | level above envdet and preamp |
| top | ip/instar_afe.sp | rfin vdd vss dout | level above every block |
| correlator | rtl/correlator.sv | clk rst_n din pattern[15:0] wake | logic, 75 flip-flops |
| model | model/instar_afe.va | level noise vdd det slicer comp dout | Verilog-A model of the front end |

## Results

Figures come from `signoff run -j 8 signoff/instar.toml` of 2026-12-26 (74 min on this
machine's eight cores, beside a bit error rate sweep on four more) and the drawn core's own
checks from `signoff run -j 8 signoff/core.toml` of 2026-12-25; the core has not changed
since. In that run the four eye runs reached their 40-minute time-out, so the eye figures
are those of the run of the same design recorded before (`signoff run -j 5`, 2026-12-26),
and the eye bench now has 60 minutes and starts early (its rows come first in
`signoff/instar.toml`). The view column says what was simulated: "extracted" is the drawn
core's extracted netlist with the bias, coupling, offset loop, gainstage and comparator as
schematics, "schematic" is every block from its netlist, "model" is the Verilog-A model
with its parameters from block runs on that same netlist, and "logic" is the correlator in
Icarus or the flow. Each bench runs at tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, high
resistance and capacitance) and fast (ff, 1.32 V, 70 C), with 20 fixed-seed mismatch samples
where the row asks for them; the correlator's benches run once. Unmet rows stand in
`signoff/pending` with their best figures and attempts. One whole `bash .ci/run` on a clean clone of commit 223e25e took 65 min on this machine's 8 cores (2026-12-26: signoff/instar.toml SIGNOFF OPEN with 44 of 49 spec items met, every other on the pending list, and its three planted faults caught, signoff/core.toml SIGNOFF PASS); its figures equal those of the run above in every row that both ran, and it gives the eye figures.

Rows of the specification:

| row | limit | figure over corners and samples | worst at | bench | view | status |
|---|---|---|---|---|---|---|
| wake_tt | at most 0 bits | 0 bits | tt | rx | extracted | met |
| mark_space | at most 0 bits | 0 bits at every corner | tt | rx | extracted | met |
| noise | at most 50 uV rms | 33.0 to 34.1 uV rms | fast | noise | extracted | met |
| psrr | at least 45 dB | 50.7 to 55.9 dB (60 runs) | fast sample 15 | psrr | extracted | met |
| preamp_gain | at least 30 dB | 32.9 to 34.9 dB | fast | preamp | extracted | met |
| offset | at most 5 mV | 0.017 to 2.00 mV (60 runs) | fast sample 13 | offset | extracted | met |
| power | at most 6 uW | 5.07 uW | tt | power | extracted | met |
| ber | at most 0.001 | 0 in 20,000 bits at every corner, every clock phase and every ripple step | tt | ber | model | met |
| ber_bits | at least 20000 | 20,000 | tt | ber | model | met |
| startup | at most 100 us | 16.1 to 26.7 us | slow | startup | schematic | met |
| model_gain | at most 1.5 dB | 0.07 to 0.24 dB | slow | model | model against extracted | met |
| wake_logic | at most 0 | 0 failures in 20 cases, 64 checks | tt | wake | model and logic | met |
| reset_x | at most 0 | 0 | tt | reset | logic | met |
| flow_route | at most 0 | 0 | tt | flow | logic | met |
| flow_derate | at least 5 | 5.00 % | tt | flow | logic | met |
| flow_setup_slow | at least 0 ns | 1998.4 ns | tt | flow | logic | met |
| flow_hold_slow | at least 0 ns | 0.218 ns | tt | flow | logic | met |
| flow_setup_fast | at least 0 ns | 1999.2 ns | tt | flow | logic | met |
| flow_hold_fast | at least 0 ns | 0.062 ns | tt | flow | logic | met |

The specification puts offset on the schematic; with the core drawn, its bench takes the
extracted core like the others, which holds the same transistors.

Rows of the project's own configuration, from the design review (`doc/design_review.rst`)
and the operating-point guards:

| row | limit | figure over corners and samples | worst at | bench | view | status |
|---|---|---|---|---|---|---|
| det_rest | at least 0.15 and at most 0.25 V | 0.191 to 0.207 V | slow | preamp | extracted | met |
| rx_det_rest | at least 0.15 and at most 0.25 V | 0.191 to 0.207 V | slow | rx | extracted | met |
| offset_det_rest | at least 0.17 and at most 0.25 V | 0.183 to 0.228 V (60 runs) | slow sample 16 | offset | extracted | met |
| headroom_det_rest | at least 0.1 and at most 0.35 V | 0.181 to 0.232 V (60 runs) | slow sample 2 | headroom | schematic | met |
| envdet_det_rest | at least 0.15 and at most 0.25 V | 0.191 to 0.207 V | slow | envdet_rf | extracted | met |
| preamp_gain_slow_hot | at least 30 dB | 34.4 dB | slow temp=70 | preamp | extracted | met |
| mark_space_slow_hot | at most 0 bits | 0 bits | slow temp=70 | rx | extracted | met |
| coupling_ratio | at least 0.8 | 0.955 to 0.972 | fast | preamp | extracted | met |
| envdet_step | at least 0.5 mV | 0.727 to 0.911 mV | fast | envdet_rf | extracted | met |
| envdet_gate | at least 9 mV | 11.0 to 11.9 mV | slow | envdet_rf | extracted | met |
| match_resonance | at least 825 and at most 911 MHz | 844 to 894 MHz | fast | match_ac | extracted | met |
| match_det_rest | at least 0.15 and at most 0.25 V | 0.191 to 0.207 V | slow | match_ac | extracted | met |
| coupling_corner | at most 200 Hz | 88 to 158 Hz | fast | accouple_ac | extracted | met |
| coupling_det_rest | at least 0.15 and at most 0.25 V | 0.191 to 0.207 V | slow | accouple_ac | extracted | met |
| burst_droop | at most 2 % | 0.62 to 4.64 % | fast | burst | extracted | unmet, pending |
| clamp_space | at most 1 mV | 0.09 to 11.2 mV | slow | clamp | extracted | unmet, pending |
| clamp_errors | at most 0 bits | 8 bits at tt and slow, 0 at fast | tt | clamp | extracted | unmet, pending |
| preamp_headroom | at least 0 mV | 8.5 to 218 mV (60 runs) | fast sample 4 | headroom | schematic | met |
| slicer_noise | at most 1.4 mV rms | 2.08 to 2.16 mV rms | tt | noise | extracted | unmet, pending |
| ro_ratio | at least 0.8 and at most 1.25 | 5.80 | tt | preamp_ro | schematic | unmet, pending |
| loop_held_drift | at least -20 and at most 20 uV | -0.13 to 1.84 uV | tt | offsetloop | extracted | met |
| loop_idle_data | at most 0.1 V | 0.09 to 0.19 mV | fast | offsetloop | extracted | met |
| loop_idle_delay | at least 0.2 and at most 5 ms | 0.244 to 1.17 ms | fast | offsetloop | extracted | met |
| loop_held_gap | at most 50 mV | 0.38 to 21.3 mV (60 runs) | slow sample 19 | psrr | extracted | met |
| sample_gain | at least 32.2 dB | 33.2 to 34.8 dB (60 runs) | fast sample 8 | psrr | extracted | met |
| threshold_error | at most 3 mV | 0.043 to 1.86 mV (60 runs) | tt sample 1 | threshold | schematic | met |
| threshold_t | at least 9 and at most 12.5 mV | 9.43 to 12.1 mV (60 runs) | slow sample 7 | threshold | schematic | met |
| eye | at least 4 sigma | 6.42 to 8.51 sigma | fast | eye | extracted | met |
| eye_slow_hot | at least 4 sigma | 5.86 sigma | slow temp=70 | eye | extracted | met |
| model_threshold | at least 9 and at most 12.5 mV | 9.96 to 10.72 mV | fast | model | model | met |

The two stretch rows of the specification, which gate nothing, are met on the model:
ber_52dbm reads no error in 20,000 bits at -52 dBm without ripple at tt, and false_wake no
wake in 10 ms of ripple and noise at any corner. In that idle run dout rose 9 times at fast
(none at tt and slow), since the quiet slicer rests only about 6 mV under the trip there,
but no false mark made a pattern.

`signoff run -j 8 signoff/core.toml` of 2026-12-25 judges the drawn core alone and ends
SIGNOFF PASS: DRC clean in the kit's deck, LVS matched, core_gain 34.7 dB at tt, 35.3 dB
at slow and 34.1 dB at fast on the extracted netlist, and the planted missing-tie fault
caught.

![The drawn core: detector and replica as mirror images beside the preamplifier](doc/core_layout.png)

The rx bench took 4 min 53 s at tt on one core (one ngspice thread; `signoff sim
signoff/instar.toml rx --corner tt` of 2026-12-25, first cut on the schematic); on the
extracted core with the offset loop it took about 7.6 minutes a corner in the CI run of
commit 7e93979, beside seven other processes. Its waveforms at tt, from that run (extracted
core):

![det - rep, out - mir, outp - outn, the comparator inputs gout and gmir, and dout at tt](doc/rx_tt.png)

## Getting started

You need ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (ihp-sg13g2 with its compiled
OSDI models), OpenVAF for the Verilog-A model, Icarus Verilog for the correlator's benches
and ngspice's d_cosim, Yosys, OpenROAD and the OpenROAD flow scripts (`FLOW_HOME`, with the
ihp-sg13g2 platform) for the correlator's flow, Python 3.11 or newer, GNU make, and the
`signoff` command. `signoff` is the
project's sign-off tool and is installed on the design machines; it runs the benches at
the specification's corners and judges every row. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the verdict is
`SIGNOFF OPEN`.

Two commands do all the work on a fresh machine:

| command | what it does |
|---|---|
| `make rx` | the main job: sweeps the kit into gm/ID tables, writes the operating-point guesses, runs the receiver at tt (space, mark, space at -50 dBm with 10 mV of supply ripple) and plots det, out and dout into `doc/rx_tt.png` |
| `make test` | passes the tests: installs the Python packages of `requirements.txt`, rebuilds the tables, draws and extracts the core, solves the operating-point guesses, runs the unit tests and the kit rule script, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` |

`bash .ci/run` installs the apt and pip packages first (`requirements.txt`) and then calls
`make test`; CI runs exactly that. `make size` prints every key device's W, L, inversion
coefficient, gm/ID and Early voltage from the tables, and `signoff sim signoff/instar.toml
BENCH --corner tt` runs one bench at one corner while you design. `make model` compiles the
Verilog-A model into build/model, `make reset`, `make flow` and `make wake-stand-in` run the
correlator's reset test, its flow and its wake checks on a digital stand-in, and `make
datasheet` runs the datasheet's benches and draws its plots (`BER=doc/ber_sweep.csv` adds
the bit error rate curve).

## Design

### Sizing by inversion coefficient

Every device is sized from tables that `sizing/sweep.py` sweeps out of sg13_lv_nmos and
sg13_lv_pmos in ngspice at tt, slow, fast and the ss, 1.08 V, 70 C crossing: gm/ID,
ID/(W/L), gm/gds, the Early voltage and Cgg against inversion coefficient and L. The
slope factor n and the specific current per square are taken from the same data, so
IC = ID / (Ispec W/L) and gm/ID = 2/(n UT (1 + sqrt(1 + 4 IC))) describe the kit as it
is. Each block lists its key devices in `sizing/devices/BLOCK.toml`, and the reason for
each size stands beside the device in its netlist.

The detector, preamplifier and offset-loop devices, as `make size` prints them at tt
(2026-12-25, and 2026-12-26 for the offset loop; tables at VSB = 0 and the |VDS| of each
device file):

| block | device | W/L (um), ng | ID | IC | gm/ID (1/V) | VA (V) | why |
|---|---|---|---|---|---|---|---|
| envdet | xmd | 30/1, 6 | 400 nA | 0.017 | 31.1 | 0.90 | deep weak inversion for the Vp^2/(4 n^2 UT) step; WL 30 um^2 is the most the tank allows |
| envdet | xms | 40/10, 8 | 400 nA | 0.12 | 28.7 | 1.8 | eight fingers of the vbn unit; twice the first cut's current halves the detectors' noise at det, and WL 400 um^2 keeps its offset at det near 0.2 mV |
| envdet | xrail | 0.8/10, 1 | 400 nA | 25 | 5.2 | 2.5 | strong inversion on purpose: VSG 0.67 V holds the follower drain near 0.5 V against gate tunnelling |
| envdet | xpr1 to xpr8 | 1/10, 1 | 5 pA | 0.0002 | 31.8 | 16 | pseudo-resistor units biased from vpr |
| envdet | xsw | 0.3/1, 1 | 10 nA while charging | 0.042 | 30.2 | 0.52 | power-on switch from the gate to vgb; strong enough at 0.7 V of hold, and off at VGS about -0.35 V once hold falls |
| envdet | xmp1 to xmp6 | 0.5/10, 1 | 0.56 nA | 0.014 | 31.5 | 1.7 | six in series on vbn pull hold down over 0.8 to 3.4 ms; 0.5 um, since the narrowest finger's current spreads 20 times over the corners |
| preamp | xm5 | 20/4, 20 | 2.0 uA | 1.95 | 16.0 | 25 | twenty vbp units; the second microampere raises gm1 from 7.5 to 12.3 uS |
| preamp | xm1, xm2 | 10/7.5, 2 | 1.0 uA | 3.7 | 12.7 | 30 | gm/ID near 12 sets A_dm near 34.5 dB against ro4; WL 75 um^2 for 0.36 mV pair sigma |
| preamp | xm3a, xm4a | 3.5/10, 1 | 1.0 uA | 3.5 | 13.0 | 3.6 | VGS 0.31 V puts mir at 0.33 to 0.36 V, so xm4a rests above the nMOS knee near VDS 0.2 V |
| preamp | xm3b, xm4b | 8/10, 2 | 1.0 uA | 1.5 | 16.1 | 0.37 | triode at VDS 26 mV; 2.3 times the upper width, since a wider one costs supply rejection |
| offsetloop | xtail | 1/4, 1 | 100 nA | 1.95 | 16.0 | 30 | one vbp unit; the whole tail through the preamp's 4.4 MOhm moves out by 440 mV, three times the widest sample |
| offsetloop | xco, xcm | 2/1, 1 | 50 nA | 0.12 | 28.8 | 14 | gm 1.44 uS gives a loop gain near 6 with 4.4 MOhm; 2 um^2 keeps gate leakage into the held nodes low, and sVT 1.56 mV is small against the window |
| offsetloop | xpo1 to xpo8 | 1/10, 1 | 5 pA | 0.0002 | 31.8 | 16 | the detector gate's vpr stack, 28 GOhm at tt, into 2 pF: 56 ms open, about 8 ms closed |

The coupling's own hold sink repeats xmp1 to xmp6 at L 20 um, outside the swept range of
the tables, for about half their current (by W/L). The pair's n-wells are tied to vdd, not to the tail. The body effect lifts VSG to 0.54 V
and the tail to 0.73 V, about 0.09 V more room above mir for a sample whose offset drives
out up; the tables do not include it, and the operating point gives gm1 = 12.3 uS
(gm/ID 12.3). The output pole stays near 110 kHz with 0.27 pF on out and on mir.

The current-mirror-loaded differential amplifier notes (section on differential gain)
give the most gain for a given length when nMOS and pMOS output resistances are equal,
and then A_dm = (gm/ID)1 VA / 2. On this kit the two do not meet at a usable point.
`benches/preamp_ro.sp` reads ro2 = 30 MOhm and ro4 = 5.1 MOhm at tt (ratio 5.8, in the
sign-off run under Results). The nMOS Early voltage is 3.6 to 5 V at the mirror's VDS, so
ro2 = ro4 needs a pMOS Early voltage of that order, which the tables give only near
L 1 um and below. There the pair's area is small or its IC low, and at low IC the pMOS
Early voltage rises again: a pair of W 10 um, L 1 um still reads ro2 = 7.7 MOhm. Only
L 0.5 um (WL 5 um^2) meets ro2 = ro4, and it lifts the gain to 36.7 dB and moves one
offset sample beyond the offset bench's ramp. The ratio is therefore held open as the row
ro_ratio in `signoff/pending`, with its attempts in `doc/failures.md`.

The preamp's operating window decides how much of its gain survives mismatch. The
detector followers alone put about 1 mV sigma at det, which the preamp's gain of about
50 turns into tens of mV at out - mir. Without a loop, out sat as much as 136 mV under
mir in the worst of 20 samples, where the output-side mirror stack leaves saturation,
and the gain from det - rep to the slicer fell to 25.1 dB at fast (31.1 dB at tt). The
offset loop below holds out near mir, and the psrr bench prints each sample's out - mir
beside that gain (row sample_gain, 32.2 dB floor).

### Offset loop

`ip/offsetloop.sp` senses out and mir through two stacks of eight vpr units (28 GOhm at
tt) into 2 pF each, and a 2/1 um pMOS pair on one vbp unit (100 nA) steers current into
out or mir: if out rises, its held copy rises, less current flows into out and more into
mir, whose diode mirrors it out of out. The loop gain is near 6 (gm 1.44 uS times the
preamp's 4.4 MOhm), which closes the held nodes' 56 ms time constant at tt to about 8 ms.

The loop senses only while the receiver is idle. The held nodes sit behind 28 GOhm, so
the few aC that a switch or a stack carries in on each mark would pull them toward the
mark level. Node quiet (0.49 pF) is lifted to vdd by every mark (spaceon low) and
discharged by six vbn units; its thick-oxide inverter closes the sense switches once no
mark has come for 0.24 ms (fast), 0.54 ms (tt) or 1.2 ms (slow), which fifteen spaces in a
row cannot reach. Each switch sits after the second unit of its stack, so that in the
comparator's delay after a mark's first edge almost nothing reaches the held side. The
stacks' wells sit on vgb, as in the detectors. While the coupling's hold is high after
power-up or a dropout, two switches tie each held node to its sense node, since with both
held nodes at vss the pair would run in triode and shunt out to mir.

The loop costs 0.12 uW. Its pair adds 50 nA to each side of the preamp's mirror, which
lowers ro4 and the preamp's gain by about 5% (0.4 dB). In return the gain from det - rep
to the slicer spreads by at most 0.5 dB over the 20 samples of each corner, and out - mir
rests within -24 to +27 mV. While it senses, the loop is a high-pass at out whose corner
rises at fast, where the stacks conduct most: the preamp's gain at 1 kHz reads 32.9 dB there
(34.9 dB at slow). The slicer noise reads lower at fast (2.16 against 2.35 mV rms), and
part of that fall may come from .noise seeing the loop closed, which it is not in data. The offsetloop bench runs a 16-mark burst, three single marks
after eight spaces each, and then idle, and rows loop_held_drift, loop_idle_data and
loop_idle_delay hold the held difference, the switches' gate through the data and the time
until the loop senses again.

### Slicing and the decision-directed coupling

A mark raises det, so out rises and mir falls. The two couplings return outp to vref
and outn to vthr = vref + T, so the idle gainstage input outp - outn sits at -T and the
comparator rests low. A coupling whose conductance depends only on the sign of its
voltage cannot hold the space level on random data, because a subthreshold pMOS conducts
at most about twice as much one way as the other at 20 mV. Each coupling node therefore
returns through a strong path of twelve vpr units (ten on the vthr side) that an nMOS
switch closes only while dout reads a space, and through one always-on unit that keeps a
long carrier or a missed mark from holding the node.

On random data the spaces do not settle at -T. Through every mark the always-on unit on
outp has its source on the coupling node, so it conducts exponentially more as the mark
grows, while the strong path restores the node at no more than its saturated current in
the next space. On PRBS-9 at -50 dBm the spaces settle 7 to 18 mV below -T, and the
marks stand the full swing S above them. T is therefore placed from the data eye, not
from the quiet receiver: the eye bench runs 900 bits of PRBS-9 at baseband from the quiet
operating point with a stand-in step equal to the detector's step at -50 dBm (taken from an
RF run of the detector in the same bench) and 10 mV of supply ripple at 190 kHz, and
reads the last 500 bits. For each of the four phases of the free-running 400 kHz sample
clock it takes the middle three samples of every bit, after the delay from the source's
edge to dout's edge, and keeps the second-best distance from the trip (spaces against the
rising trip, marks against the falling trip). The eye is the least of these over the bits
at the worst phase, and the row divides it by the rms noise at the slicer from a .noise
run in the same deck. xrt sets T to 10.6 mV at tt, where the space and mark eyes of the
weakest corner (slow moved to 70 C) are nearly equal.

Eye bench at each corner, from the `signoff run` under Results (extracted core, no
mismatch). Levels are the mean slicer input (outp - outn) at the middle of the bits read,
and the eyes are those of the worst phase. The step comes from the bench's own RF run
with the settings of envdet_rf (trapezoidal rule, reltol 1e-6, 20 ps), and agrees with
envdet_rf to 0.05%.

| corner | step at det | T | space, mark level | rising, falling trip | space, mark eye | noise | eye |
|---|---|---|---|---|---|---|---|
| tt | 0.911 mV | 10.6 mV | -24.7, +21.5 mV | +0.73, -0.65 mV | 22.0, 18.4 mV | 2.16 mV rms | 8.51 sigma |
| slow | 0.857 mV | 10.8 mV | -25.0, +21.0 mV | +0.77, -0.78 mV | 21.1, 16.9 mV | 2.08 mV rms | 8.12 sigma |
| fast | 0.727 mV | 10.0 mV | -15.5, +18.4 mV | +0.41, -0.78 mV | 13.9, 17.5 mV | 2.16 mV rms | 6.42 sigma |
| slow at 70 C | 0.653 mV | 11.5 mV | -17.9, +15.3 mV | +0.75, -0.46 mV | 16.3, 12.9 mV | 2.19 mV rms | 5.86 sigma |

The eye bench on the lowest-gain of the psrr bench's 20 mismatch samples at each corner
(`make eye-sample` of 2026-12-26, `doc/eye_sample.txt`, extracted core) reads every bit.
That target runs 1000 bits of data before the 500 it reads, where the eye row runs 400:

| corner | sample gain | space, mark level | space, mark eye | noise | eye |
|---|---|---|---|---|---|
| tt | 33.94 dB | -26.0, +19.1 mV | 23.6, 17.0 mV | 2.20 mV rms | 7.72 sigma |
| slow | 34.46 dB | -25.5, +19.2 mV | 21.5, 15.3 mV | 2.10 mV rms | 7.30 sigma |
| fast | 33.25 dB | -16.0, +12.9 mV | 14.8, 11.3 mV | 2.18 mV rms | 5.19 sigma |

After the row's 400 bits the spaces of the fast sample were still rising by 3.1 mV across
the read window and sat 11.4 mV under -T, which gave 3.73 sigma; the 1000 bits bring them to
-16.0 mV, still rising by 1.4 mV. The nominal corners of the eye row drift by at most
1.0 mV over their read window, and 1000 bits there would lengthen CI by several minutes.
Without the offset loop the same target read 3.22 sigma at fast (25.1 dB, out - mir
-112 mV).

Every bit of every run is read at the worst phase.

The trips come from a slow ramp at the end of the same run, as the slicer input at which
dout rises and falls. The ripple is in the run, so the eye already contains it (10 mV
at the supply gives about 0.6 mV at the slicer at 190 kHz, from the psrr bench's supply
gain). The hysteresis is the difference of the two trips, 1.2 to 1.5 mV in the eye runs.

The threshold bench drives bias, coupling, gainstage and comparator from two sources with
the preamp's output resistance and pole capacitance, ramps out - mir slowly through both
trips, and prints the trips as slicer input next to vthr - vref. Over 20 mismatch samples
at each corner:

| corner | vthr - vref | rising trip | falling trip | trip centre error | hysteresis |
|---|---|---|---|---|---|
| tt | 9.75 to 11.83 mV | -1.31 to +2.83 mV | -2.46 to +2.07 mV | at most 2.45 mV | 0.71 to 1.26 mV |
| slow | 9.77 to 12.11 mV | -1.29 to +2.87 mV | -2.19 to +2.04 mV | at most 2.45 mV | 0.78 to 0.89 mV |
| fast | 9.43 to 11.15 mV | -1.36 to +2.78 mV | -2.09 to +2.07 mV | at most 2.43 mV | 0.64 to 1.11 mV |

These come from `signoff sim signoff/instar.toml threshold --corner C` of 2026-12-25
(schematic, 20 samples). The trip centre has a sigma of 1.15 to 1.2 mV, of which the
gainstage pair gives about 1.0 mV, and vthr - vref a sigma of 0.42 to 0.64 mV. At fast
the rest level is only -5.2 to -6.2 mV, because gate leakage lifts both coupling nodes
14 to 28 mV above their returns with the space path closed.

The gainstage pair is W 10 um, L 1 um in nine fingers (10 um^2). A larger pair would
match better, but at 90 um^2 its gate capacitance cuts the coupling ratio to 0.72 to 0.79
and its gate leakage grows to 16 to 47 pA against a few pA of vpr unit current, so the
pair stays small and its 3 mV at 3 sigma is budgeted. With the noise at 2.08 to 2.19 mV rms,
the eye rows ask for 4 sigma, and the threshold error of up to 2.5 mV over 60 samples
comes out of the margin above that.

The trip does not scale with the chain's gain. With the offset loop the gain spreads by
at most 0.5 dB over the samples of a corner, within the 1.5 dB that a fixed threshold
allows, so the threshold stays fixed (design review D2, E2 and G1).

### Power-up and brown-out

After power-up the detector gates start near 0 V, far below vgb, and their 28 GOhm
stacks would take about 0.2 s (tt) to 0.85 s (slow) to bring them up. Each detector
therefore has an nMOS switch (xsw, 0.3/1 um) from its gate to vgb, driven by a node hold
that both detectors share. hold follows the supply up through 1 pF a side and falls once
vbn runs, through six 0.5/10 um vbn units in series that sink 0.25 to 1.3 nA a side, so the
gates sit at vgb as soon as the bias has settled and the switches let go 0.8 ms (fast) to
3.4 ms (slow) later. The switch is then off at VGS about -0.35 V with VDS near 0, and its
junction and overlap are the same on detector and replica. A dropout to 0 V pushes hold
under vss, and it comes back up with the supply, so the gates are held again.

The coupling nodes also start far below their returns. If dout comes up high, the strong
paths are open, and after a dropout outn came back about 40 mV under vthr, which kept dout
high for over 10 ms. The coupling therefore has a hold of its own, slower than the
detectors' (2 pF and six 0.5/20 um units, with a thick-oxide inverter whose gate draws no
current from hold), and its switch drive spaceon is NAND(dout, holdb), so both strong
paths return their nodes while that hold is high, whatever dout reads. Marks are
read through the hold, because the strong paths' corner (88 to 158 Hz) hardly moves a
10 us mark. With dout held high outn's ten strong units, whose source at vthr gives each
exp(T/(n UT)) = 1.32 to 1.41 more current than outp's twelve, also bring the slicer down.

`make powerup` runs the receiver at baseband through a 20 us supply ramp, a dip to 0.5 V
and a dropout to 0 V for 200 us, with dout held high by a bench device until after the
supply is back and a -50 dBm mark every 100 us. In the run of 2026-12-26 (extracted core,
reltol 1e-5) the first mark from which every mark is read comes at 0.7 to 2.6 ms after
power-up, 0.2 to 1.8 ms after the brown-out and 1.1 to 1.8 ms after the dropout, against
the 5 ms of rows `powerup_first_mark`, `brownout_first_mark` and `dropout_first_mark`
(`signoff/long/powerup.toml`). The run takes about 20 minutes on three processes, too long
for CI, and its table is kept in `doc/design_review.rst` (finding D7). The offset loop's
held nodes are tied to out and mir while the coupling's hold is high, and from power-up on
a mismatch sample (seed 8 at fast, seed 19 at slow, one run each with the loop sensing)
out - mir settles at +7.4 mV within 60 ms and at +0.7 mV within 50 ms. A brown-out that
outlasts the bias (1 ms or more at 0.4 to 0.6 V) re-arms hold only weakly and was not run
(design review H2).

### Operating point

The pseudo-resistors carry picoamperes, and Newton can stop on false points where vpr sits
high and the detector gates float, or fall back to a transient operating point that
leaves the 47 ms gate networks unsettled. The receiver benches therefore include
`benches/nodesets.sp`, written by `scripts/nodesets.py` from Newton solutions of the
quiet receiver at tt and slow; the benches of the bias and core blocks alone include the
same solution under their own names (`nodesets_core.sp`, `nodesets_blocks.sp`). At slow
Newton finds the true point only by continuation: the script walks from the typical
solution through slow models at 27 C and 1.2 V, down in supply and then in temperature.
The rx, preamp, offset, headroom and envdet benches print det, and the rows det_rest, rx_det_rest, offset_det_rest,
headroom_det_rest and envdet_det_rest fail on a false point. The offset loop adds another
false point, with both held nodes about 0.3 V under out and mir; the script's first solve
starts from the designed bias levels and the loop's held nodes at out, and the psrr bench
prints each sample's larger gap between a held node and its sense node (row
loop_held_gap, 50 mV).

### Supply rejection

Detector and replica see the same ripple, and the preamplifier rejects it as common mode
only as far as its mirror copies the tail current. The share of common-mode current that
reaches out grows toward the mirror's pole, so the rejection is least at 200 kHz. The
tail is fed from vbp, which lagged vdd above 10 kHz; a 6 pF cap_cmim from vbp to vdd in
the bias block holds the tail's VSG, and with it the rejection at the top of the ripple
band. The rejection also falls with the mirror's output resistance and with any
systematic out - mir that unequal stack halves leave, which limits how far the lower
mirror devices can be widened (see `doc/failures.md`).

### Core layout

The core (two envelope detectors and the preamplifier, `ip/core.sp`) is drawn by
`layout/core.py`, a gdstk script that takes the kit's PCells for every device from KLayout
(`layout/pcells.py`) and places them in hand-made rows. Every device's W, L and ng stand in
the two tables at the top of the script, as in `ip/envdet.sp` and `ip/preamp.sp`, so a
resize is an edit of those tables and `make layout`, and the rows follow the new sizes.
`make layout` writes `build/gds/core.gds`, and `make layout-plot` redraws
`doc/core_layout.png`.

The detector is drawn once, as a compact group left of the axis, and the replica is its
mirror image on the right, so det and rep, and the two detector gates, run the same wires
on the same layers beside the same neighbours. The preamplifier is centred on the axis.

| place | devices | arrangement |
|---|---|---|
| group, foot | xcdc | DC block, top plate on the gate spine, bottom plate on rfin (vss for the replica) |
| group, rows 1 and 2 | the eight xpr units | two rows of four in one n-well on vgb, folded at the outer end, xpr1 at the channel end |
| group, row 3 | xmd | six fingers |
| group, row 4 | xrail | n-well on vdd |
| group, row 5 | xms | eight fingers |
| group, top | xch | hold capacitor, its inner edge at the channel |
| preamplifier, foot | xcpolem (left), xcpole (right) | mirror images, 13.4 um square |
| preamplifier, row 1 | xm3a and xm4a | one finger each, end dummies, turned on their side |
| preamplifier, row 2 | xm4b and xm3b | two fingers each, end dummies, turned on their side |
| preamplifier, rows 3 and 4 | xm1 (A) and xm2 (B) | ABBA over BAAB, end dummies, turned on their side |
| preamplifier, rows 5 and 6 | xm5 | ten fingers a row |

Rows 3 to 6 of the preamplifier share one n-well on vdd, because the pair's bulk is on
vdd. Each mirror stack sits on a diagonal of rows 1 and 2.

Each row has a routing band above it. A pin rises on Metal3 to its net's Metal4 trunk in
the band. Nets that leave a row meet on Metal5 spines in the channel between the group and
the preamplifier. The group's spines (xdet.gate and xdet.rail) lie left of det and the
preamplifier's mir spine right of it, so trunks coming from the two sides never share a
stretch of the channel. det enters the lower pair row from the channel and reaches the
upper one over a short spine beside the pair. A vss line runs down each channel between
the gate and rail spines and det, so the gates see nothing of out and mir. The group's bias
spines (vss, vdd, vgb, vpr, vbn) run down its outer side, and the preamplifier's vss, tail,
vdd, mid3, mid4 and vbp spines run over its own rows at x = 0, 2, -2, 4, -4 and 6 um.
Capacitor plates reach their spines on TopMetal1 stubs. The bias nets cross from one side
to the other on a Metal4 bus above everything. Two-pin inner nets of the pseudo-resistor
chain are joined on Metal3 between neighbouring units. Nothing is routed by a general
router.

A p+ guard ring on vss surrounds the core, and a substrate tie stripe runs under every row
that does not continue the well below it, which keeps every N+ area within 20 um of a tie.
Dummies have every terminal on one net (vss in the mirror rows, vdd in the pair rows), so
LVS drops them. The ports are labelled on Metal4 pins in the top cell.

The input pair is drawn as four fingers of 2.5 um a side, where `ip/preamp.sp` gives two
of 5 um (w=10u ng=2), because ABBA over BAAB needs four units a device. LVS compares the
total width and length and accepts it. det and rep do not share a row, so their devices
are matched by the mirror placement rather than by interdigitation.

The kit's LVS takes a MIM's top plate as its first terminal, so every capacitor keeps the
plate order of its netlist line. The hold and pole capacitors have their Metal5 bottom
plates on vss. The DC block (`xcdc gate rf`) has its top plate on the gate and its bottom
plate on rfin, or on vss for the replica.

`signoff/core.toml` judges the drawn core: DRC in the kit's KLayout deck, LVS against
`ip/core.sp` with its children, and the row core_gain on the extracted netlist.
`layout/rules.py` measures LU.b and the wide-line spacing on the same GDS, and
`make test` runs it after `make layout`. Results of `signoff run -j 2 signoff/core.toml`
of 2026-12-25 (SIGNOFF PASS), extracted layout:

| check | result |
|---|---|
| drc | no violation |
| lvs | match |
| core_gain (at least 30 dB) | 34.72 dB at tt, 35.26 dB at slow, 34.11 dB at fast |
| area | 38193 um^2 (about 265 um by 144 um), against 26844 um^2 before the resize |
| wiring | 642 fF in all, most of it on vss and the bias nets |
| planted fault `tests/faults/missing_tie.patch` | caught by LU.b in drc |
| `python3 layout/rules.py build/gds/core.gds` | pass, farthest N+ 14.35 um from a tie |

The core grew in width mostly with the sink, whose eight 10 um long fingers make xms the
widest row of the group, and with the 20-finger tail source.

### Wiring capacitance

The wiring of a net is the sum of the extracted coupling capacitors (`Cw`) on it in
`build/extracted/core.spice`, written by `signoff extract signoff/core.toml`. Both
columns are from the extracted layout of 2026-12-25, the first before the resize and the
second from this drawing.

| net | before the resize | this drawing | target |
|---|---|---|---|
| xdet.gate | 25.7 fF | 18.7 fF | at most 20 fF |
| xrep.gate | 25.7 fF | 18.7 fF | at most 20 fF |
| det | 39.0 fF | 48.8 fF | at most 30 fF |
| rep | 39.7 fF | 49.7 fF | at most 30 fF |
| out | 21.3 fF | 24.0 fF | at most 30 fF |
| mir | 57.2 fF | 62.1 fF | at most 30 fF |
| rfin | 9.7 fF | 19.7 fF | |
| vgb | 109.3 fF | 130.6 fF | |
| vbn | 88.6 fF | 158.5 fF | |
| vbp | 18.4 fF | 35.0 fF | |
| vpr | 102.4 fF | 124.0 fF | |
| vdd | 65.0 fF | 146.8 fF | |
| vss | 278.9 fF | 365.0 fF | |

With the gate on the DC block's top plate, the plate's 14 fF to substrate moved from the
gate to rfin, and the gates now meet their target. Each gate couples 11.6 fF to vss, 2.8 fF
to its rf plate (rfin, or vss for the replica), 1.7 fF to its rail, 1.4 fF to det or rep
and 1.0 fF to vgb, and nothing to out or mir. det and rep differ by 0.9 fF.

Two targets are still not met:

- det and rep grew with the wider pair units (2.5 by 7.5 um) and with the longer trunks
  across the pair rows, which ABBA over BAAB spreads over the full row.
- mir carries the gates of all four mirror devices and out carries none, so out and mir
  cannot match within 3 fF.

The bias nets and vdd carry more than before because the xms and xm5 rows are twice as
wide.

The receiver benches have not been run on this drawing. `signoff sim signoff/instar.toml
preamp --corner tt` of 2026-12-25 stops on the first `.nodeset` of `benches/nodesets.sp`,
which names the gate `xdet.gate` where the extraction writes `xdet_gate`, and
`make nodesets` finds no operating point at slow that it accepts, so the guesses cannot
be written again yet.

### Simulating the receiver

The detector gates hang on 28 GOhm and carry about 4 uA of carrier current through their
capacitance. Newton's current tolerance, reltol times that current, is left on the gate
at every step and adds up over the 10^5 steps of a mark: at reltol 1e-4 the gate climbed
0.07 mV/us and det - rep stayed 0.64 mV high after the mark. The rx bench therefore runs
Newton to reltol 1e-6 (with trtol 1000, so the truncation-error steps stay near those of
reltol 1e-4) and gives its operating point 5000 iterations, which it needs at slow.
det - rep carries about 0.27 mV peak to peak of carrier through a mark, so rx reads its
step as the mean over 1 us (2 to 3 us and 12 to 13 us), not at an instant.

envdet_rf and the eye bench's RF run use the same Newton tolerance with the trapezoidal
rule and a 20 ps step. At reltol 1e-4 the charge error on the gates grew when the step was
halved, and the trapezoidal rule detunes the match with the square of its step, most at
slow and fast, where the carrier sits on the tank's slope. `make halving` runs each RF
bench's step again with the step it took halved and with reltol tightened tenfold, and
`benches/envdet_twin.sp` puts one carrier on both detectors, where det - rep must not move. In
its run of 2026-12-26 (extracted core) envdet_rf and the eye's RF run hold their step
within 0.61% at every corner. rx keeps its own truncation-error steps (about 72 ps) to stay
within its run time, and its step moves 3.3% (tt), 13.3% (slow) and -7.8% (fast) when
halved, so rows `rf_halving` and `rf_spread` stand in `signoff/pending`. rx's rows count
bit errors and do not use its step.

### Verilog-A model

`model/instar_afe.va` models the front end from the RF level at rfin to dout, for the
records that are too long for transistors (the bit error rate over 20,000 bits, ten
milliseconds of idle, the correlator's sequences). OpenVAF compiles it, and every bench
that uses it compiles its own copy. It runs in continuous time only, so the comparator's
hysteresis comes from feedback, y = tanh(g (x - vth + h y)) behind a pole, and no event
function is used.

| port | direction | meaning |
|---|---|---|
| level | in | RF power at rfin in dBm (V = dBm); -150 or less is no carrier |
| noise | in | voltage added to det - rep (input-referred noise, or an AC probe) |
| vdd | in | supply; its deviation from vdd0 enters det - rep through the preamp's supply gain |
| det | out | det - rep |
| slicer | out | outp - outn, the gainstage inputs |
| comp | out | gout - gmir, the comparator inputs |
| dout | out | the comparator's decision, 0 to vdd |

The model follows the circuit block by block. The detector step is square-law in the
input power, scaled by the match's gain to the detector gate (gmatch) and the detector's
factor (kdet), with its own rise and fall time constants. The preamp is A1/(1 + s/w1)
with its supply gain, and a high-pass at the offset loop's corner that acts only while
the loop senses (instance parameter sensing; 0, the loop holding, as in data). The
coupling is decision-directed as in `ip/accouple.sp`: each node has its capacitor and the
gainstage input capacitance, one always-on vpr unit, and twelve (outp) or ten (outn)
strong units behind a switch that the model's own decision closes in spaces; the node
between switch and units is kept, since it charges toward the return through a mark and
takes charge from the coupling node when the switch closes. Each unit carries the fitted
exponential current of one vpr unit with its offset current, and each coupling node the
gainstage's gate leakage, which moves with the slicer. The gainstage has its slope, its
clamped transfer on both sides and its pole, and the comparator its hysteresis, trip and
delay.

`scripts/modelparams.py` takes every parameter from block runs that the bench itself makes
at its corner, through signoff's header and netlist: an RF run of the detector at -50 dBm
(carrier 0.5 us on and 0.25 us off at 20 ps and reltol 1e-6, the step taken from a fit of
the rise, since the detector still rises about 3% after 0.5 us), an AC run of the core
with the coupling, offset loop and gainstage as its load (gain, pole, loop corner, supply
gain), a DC sweep of one vpr unit against its return, the coupling capacitor and the
gainstage's input capacitance and leakage, the gainstage's DC transfer and AC pole, and a
slow ramp and a step through the comparator. Benches share no results: the model, ber,
idle and wake benches each run these blocks again.

The model bench compares the model with the whole transistor chain (bias, extracted core,
coupling, offset loop, gainstage, comparator and the correlator's input buffer). At rest
the gainstage is saturated, since its inputs sit T apart, so both are taken at the
gainstage's trip: a bench source on the outn return is swept down from vthr until gout
equals gmir, with dout held low so that the space paths are closed, and the model's
threshold is moved to its own trip. The gain from det - rep to gout - gmir then is, from
the model bench at 78baa94 (`signoff sim signoff/instar.toml model --corner tt,slow,fast`
of 2026-12-26, extracted core):

| corner | chain, 1 / 10 / 50 kHz | model, 1 / 10 / 50 kHz | largest difference | threshold at the slicer |
|---|---|---|---|---|
| tt | 74.92 / 74.85 / 73.29 dB | 74.91 / 74.87 / 73.36 dB | 0.07 dB | 10.58 mV |
| slow | 76.14 / 76.09 / 73.79 dB | 76.17 / 76.11 / 74.03 dB | 0.24 dB | 10.72 mV |
| fast | 69.96 / 70.81 / 69.84 dB | 70.06 / 70.71 / 69.83 dB | 0.10 dB | 9.96 mV |

The threshold at the slicer is T less the centre of the gainstage's and comparator's own
trips referred to the slicer. Row model_threshold holds it within 9 to 12.5 mV, the band in
which the eye rows centre the trip. A slip that moves the gainstage's trip moves the model
and the chain alike, so model_gain would not see it. This row does: with the lower
output-side mirror device of the gainstage at L 5 um (planted fault
gainstage_mirror_length) it reads 17.8 mV at tt, 15.5 mV at slow and 20.1 mV at fast, while
model_gain stays within 0.13 dB.

The model's settled space and mark levels on the eye bench's PRBS-9 at -50 dBm, which the
ber bench prints, are compared with the eye bench on transistors under Bit error rate. Known differences: the model's detector step reads 1.5 to 1.9% under the eye's
RF run (0.896 against 0.911 mV at tt), the slow tail of the detector's rise being cut off;
its trip at fast sits 0.58 mV above the chain's (0.01 to 0.03 mV at tt and slow), for a
reason not found; and its dout edges are slower than the transistors', so it widens an
isolated mark by 2.8 us at tt against 2.2 us in rx.

### Bit error rate

The ber bench (`scripts/ber.py`) runs the model on 20,400 bits of random data (seeded
numpy generator), reads the last 20,000 and counts errors. The carrier level comes from a
filesource at the row's input power with 0.2 us edges. The supply carries the row's ripple,
stepped through 10, 20, 50, 100 and 200 kHz, 4,000 read bits each, with its phase
continuous across the steps. Each bit is decided as the correlator decides it: the
majority of the middle three of its four samples at 400 kHz, after the delay from the
carrier's edge to dout's edge (the median of the rising and falling delays), at each of
the four phases of the free-running clock. ber is the error count of the worst phase over
the bits read.

The noise is an estimate from .noise, and the bench says so in its output. ngspice has no
periodic noise analysis and its devices are silent in a transient, so the bench runs
.noise of the receiver on transistors at its own corner. The input-referred density at
det - rep is not white (about 300 nV/sqrt(Hz) at 1 kHz, 94 nV/sqrt(Hz) at 100 kHz, and
rising again beyond the preamp pole, where the later stages' noise is referred back), so the
bench injects the white density that gives the slicer's .noise integral through the
chain's own gain: e_n = v_slicer / sqrt(integral of |H|^2 df), with H the AC gain from
det - rep to the slicer from 100 Hz to 10 MHz (109 nV/sqrt(Hz) at tt, against 105 nV/sqrt(Hz)
for the plain rms over 1 to 100 kHz, which the bench also prints). It enters the model's
input as trrandom, Gaussian samples held for 0.5 us with sigma = e_n / sqrt(2 x 0.5 us),
seeded by `.options seed` in the deck, so the model's own poles shape it. Before the data run
the bench runs the model with noise alone for 24 ms and compares its rms at the slicer with
the .noise integral there (100 Hz to 10 MHz); it fails when they differ by more than 10%.
The comparison therefore checks that the model's noise bandwidth is the chain's. With the
plain 1 to 100 kHz density the model read 8 to 10% low at tt and slow, and that first cut
also seeded trrandom from .control, where the seed comes after the sources have drawn, so
two runs of one deck differed by 2%.

Figures of the ber bench in the CI run under Results (model with parameters from the
extracted core's block runs; eye levels from the eye bench on transistors):

| corner | density at det - rep: 1 to 100 kHz rms, injected | slicer noise: .noise, model (ratio) | dout delay, rising and falling | model space, mark on PRBS-9 | eye bench space, mark | errors at -50 dBm with ripple |
|---|---|---|---|---|---|---|
| tt | 104.8, 109.3 nV/sqrt(Hz) | 2.16, 2.07 mV (0.955) | 2.76, 2.30 us | -24.3, +21.1 mV | -24.7, +21.5 mV | 0 in 20000 |
| slow | 104.9, 110.0 nV/sqrt(Hz) | 2.08, 2.00 mV (0.963) | 3.34, 2.55 us | -24.5, +20.5 mV | -25.0, +21.0 mV | 0 in 20000 |
| fast | 108.5, 105.1 nV/sqrt(Hz) | 2.16, 2.03 mV (0.943) | 1.63, 2.22 us | -14.5, +19.1 mV | -15.5, +18.4 mV | 0 in 20000 |

At -52 dBm without ripple (tt, row ber_52dbm) the model reads 2 errors in 20000 bits.

The model's 20,400-bit run takes 92 to 107 s and the whole bench 5 to 6 minutes a corner
on one core of the loaded machine, most of it the detector's RF run. `make ber-sweep`
(`doc/ber_sweep.csv`) gives the rate against input power: no error down to -52 dBm at tt
and fast and 8e-4 at slow, then a sharp floor near -54 dBm, where the marks of the fixed
threshold's receiver no longer reach the trip (0.48 at tt, 0.016 at fast). Its power points
ran before the noise sizing above was changed (about 4% less noise at tt), and its points at
-50 dBm with the threshold moved by the worst threshold_error sample (1.86 mV) each way,
after it, read no error at any corner. At -58 dBm dout never rose at tt and slow, so the
bench could not place its decisions; the file lists those runs as failed.

### Correlator

`rtl/correlator.sv` samples dout on every rising edge of the 400 kHz clock, four samples a
bit at 100 kb/s, and wakes the microcontroller on its 16-bit pattern.

| port | direction | meaning |
|---|---|---|
| clk | in | 400 kHz sample clock, free-running, no phase relation to the transmitter |
| rst_n | in | asynchronous reset, active low; clears every register |
| din | in | dout of the front end, asynchronous to clk |
| pattern[15:0] | in | the wake pattern, pattern[15] sent first |
| wake | out | high for one clock when the pattern has been received |

din passes two synchroniser flops into a 64-sample shift register. Bit j of the window is
the majority of its samples 4j+1 to 4j+3, the newest sample of each group being left out.
The match is tested on every clock, so the choice of the left-out sample moves a wake by
one clock at most. A match registered on one clock and absent on the one before raises
wake for one clock, and a hold-off of 64 clocks follows: a match that rises 63 or 64 clocks
after the wake's clock gives no wake, one at 65 clocks wakes again. A pattern of all zeros
or all ones never matches, so an idle line, a long carrier or the cleared register at
reset release cannot wake. Yosys maps it to 75 flip-flops and 4979 um^2 of sg13g2 cells.

The wake bench (`scripts/wake.py`) is self-checking and runs at tt. It builds the model
from block runs at tt in the same bench and runs the correlator through ngspice's d_cosim
with Icarus (`benches/correlator_cosim.sv` wraps it into one input and one output vector).
Its cases, each in two groups, one at the model's own threshold and one with the model's
threshold moved so that an isolated mark widens by the rx bench's figure at tt (2.16 us;
rx of 2026-12-26, extracted core), are: the pattern at each of the four sample phases, a
1% rate offset each way, and pattern 0 at reset release. Once, at the model's own
threshold, it sends a one-sample dropout inside the isolated mark (a wake is expected), a
pattern with one bit wrong, two patterns whose matches rise 63, 64 and 65 samples apart,
and a 160 us carrier against the pattern 0xFFFF. Each wake is checked against the clock
cycle that the correlator's rules give from din as sampled at the clock edges, exactly, and
within a window after the last bit; the repeat cases also check that the matches rose
the intended number of samples apart. Where ngspice cut a step back after Icarus passed
a clock edge (a co-simulation time reversal, 13 to 15 a run), that sample is tried both ways,
and a case that the two values decide differently fails. The planted fault
correlator_holdoff (hold-off loaded with 63) wakes twice in the 64-sample case, and the
bench fails on it. `make wake-stand-in` runs the same checks on a digital stand-in for the
front end.

The reset bench (`benches/reset_tb.sv`, Icarus) asserts reset on a running correlator,
releases it with pattern 0, 0xFFFF and 0xB2E6 and counts every x or z on wake from then on:
none in 1662 samples.

### Flow

`flow/run.py` runs the correlator through the stock OpenROAD flow for ihp-sg13g2
(`flow/config.mk`): slow and fast Liberty corners, a hold margin of 50 ps, the clock tree
clustered to the Liberty fanout of 8, repair after the tree with the SDC read again, tracks
on the cells' grid and fill without decap cells. The SDC sets 5% on-chip variation each
way on cells and nets, and declares din a false path, since it enters through the
synchroniser. After routing, `flow/sta.tcl` times the routed design at each corner alone
and times one register-to-register path with and without the derate, so derate_pct is
what the path's arrival shows (2.169 against 2.066 ns, 5.00%). `make flow` runs it into
build/flow; none of the flow's output is committed.

## Verification

Each bench in `benches/` is a plain ngspice deck that prints its figures as
`name = value`; `signoff/instar.toml` lists them with the specification's locked rows
(`signoff/instar.limits.toml`, an equal copy of the lock) and the project's own rows
from the design review (`doc/design_review.rst`). The receiver benches drive rfin from a
50 ohm source through the coil and the kit's bond pad, feed vdd from a 2 ohm source, and
load dout with a kit buffer in place of the correlator's input. Baseband benches replace
the coil by its 22.9 ohm series resistance. Design failures met on the way are kept in
`doc/failures.md`.

The core is drawn, and `signoff/instar.toml` lists it with its layout in place of envdet
and preamp, so every bench that instantiates core (rx, noise, psrr, preamp, offset, power,
envdet_rf, match_ac, accouple_ac, clamp, burst, offsetloop and eye) simulates its extracted netlist,
and fails if the layout is missing. These benches probe the core at its ports, and at the
detector gate under its extracted name. headroom and preamp_ro read the preamp's devices,
which the extraction renumbers, so they instantiate the detector and preamp schematics
on their own.

The model, ber, idle and wake benches are command benches (`scripts/model.py`,
`scripts/ber.py`, `scripts/idle.py`, `scripts/wake.py`): each lists the blocks it simulates,
runs its own block runs through signoff's header and netlist at its corner, compiles the
model into its run folder and prints its figures. The reset and flow benches are command
benches with no corner, since Icarus and the flow's own slow and fast library corners need
none. The planted faults are patches in `tests/faults/` that signoff applies to a copy:
vbp_bypass_to_vss (psrr), gainstage_mirror_length (model_threshold), correlator_holdoff
(wake_logic) and, in `signoff/core.toml`, missing_tie (DRC).

These runs are too long for CI and are kept as make targets whose results are recorded,
failures too:

| target | what it runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | `doc/crossings.md` |
| `make eye-sample` | the eye bench on the lowest-gain mismatch sample of the psrr bench at tt, slow and fast, with 1000 bits of data before the read | `doc/eye_sample.txt` |
| `make powerup` | power-up, brown-out to 0.5 V and dropout to 0 V with dout held high | `doc/design_review.rst`, D7 |
| `make halving` | the RF benches' detector step at a halved step and a tighter reltol, and the twin-carrier bench | `doc/design_review.rst`, G2 |
| `make ber-sweep` | the bit error rate on the model against input power (-58 to -50 dBm) at tt, slow and fast, and at -50 dBm with the threshold moved by the worst threshold_error sample each way | `doc/ber_sweep.csv` |

In `make crossings` of 2026-12-26 every row holds at the five crossings but det at rest,
which is 0.1444 V at ss, 1.08 V, 0 C with bcs passives and 0.2704 V at ff, 1.32 V, 70 C with
wcs passives, against 0.15 to 0.25 V. det follows the rhigh level resistor against the
rppd resistor that sets the bias current, and three other level networks did no better
(`doc/failures.md`, Crossings); the rows stand in `signoff/pending`. The coupling corner is
177 Hz at ff, 1.08 V, 70 C, the highest of the crossings. The run was repeated on 2026-12-26
with the offset loop and its own bench: the rows stand as before, the preamp's gain at
1 kHz is 32.8 dB at ff, 1.08 V, 70 C, and the loop starts sensing 0.205 ms after the last
mark there, the shortest of the crossings against the row's 0.2 ms.
