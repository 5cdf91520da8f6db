# Design failures

Each entry is a failure met while designing Instar, with its cause and the fix that
went in. Figures are from ngspice runs on the schematic.

## Sizing tables

**pMOS sweep folded back on itself.** The first tables took |VGS|, so the pMOS sweep
doubled back through zero. Cause: the sign was dropped before sorting. Fix: the sweep
keeps the sign of VGS.

**Slope factor of 0.02 for pMOS.** At pA currents the kit's leakage terms give
meaningless gm/ID, and the fit took them as weak inversion. Fix: the weak-inversion
plateau is found by walking down from strong inversion, and rows more than 10% below
the peak gm/ID are dropped.

**Cgg constant over a DC sweep.** The model's cgg operating-point value does not update
during a DC sweep. Fix: Cgg comes from a gate-ramp transient.

## Preamplifier

**Tail at 0.87 uA instead of 1.0 uA.** Two 5 um fingers were set against the 1 um vbp
unit, and the narrow-width effect made them carry less per micron. Fix: the tail uses
ten 1 um fingers (ng=10). Every ratioed pair now keeps its finger width.

**Gain collapse at fast.** The first cut (pair 12/5, mirror stack 9.5/10) gave 36.5 dB
at tt but 32.8 dB at fast, with the output resting at 0.17 V and the top of the mirror
stack near triode. Fix: mirror IC raised to 1.9 (W 6.5 um), which lifts the output, and
pair IC to 2.3 (8/7.5) to trim the gain.

**Gain lost in mismatch samples.** Over the psrr bench's 20 samples the gain from
det - rep to the slicer fell to 22.5 dB (tt), 24.9 dB (slow) and 21.0 dB (fast) against
34 to 35 dB nominal. Cause: offset times gain put out - mir anywhere from -101 to +121 mV,
while the mirror rested at 0.26 V (0.23 V at fast), so a sample whose out fell pushed the
upper mirror device below the nMOS knee near VDS 0.2 V, where its Early voltage collapses.
Fix, in part: the upper mirror devices run at IC 3.5 (mir 0.33 to 0.36 V), the pair's
n-wells go to vdd, which lifts the tail by about 0.09 V for the upward side, and the pair
carries twice the current. The least sample gain is now 28.5 dB (tt), 32.8 dB (slow) and
24.8 dB (fast). The fast corner stays short because its knee sits highest and its mirror
lowest, and the detector followers alone give about 1 mV of offset sigma at det.

**Equal output resistances and the offset row pull apart.** With ro2 = ro4 the gain is
(gm/ID)1 VA/2, so 33 dB needs (gm/ID)1 VA near 90, and the mirror's Early voltage is
only 3.6 to 5 V. A pMOS pair reaches that only near L 1 um and below, where a usable area
puts it at low IC and its Early voltage rises again: W 10 um, L 1 um read ro2 = 7.7 MOhm
against ro4 = 5.1 MOhm at a gain of 37 dB. A pair at L 0.5 um (WL 5 um^2) reached
ro2/ro4 = 1.04 at tt, but one offset sample lost its balance point and the least sample
gain fell to 22.5 dB. A pair at L 1 um with its wells on tail reached 1.06 with its VSD
at 0.21 V, and the least sample gain fell to 20.3 dB at fast. Fix: none yet. The pair
keeps L 7.5 um and ro2/ro4 is 5.8 at tt (row ro_ratio, pending).

**Supply rejection fell with a wide lower mirror device.** A lower stack device four
times the width of the upper one (12 um against 3 um) left 44.3 dB at fast in one
sample. Cause: supply rejection fell with ro4 and with the systematic out - mir that the
unequal stack leaves (2 to 4 mV against 0.3 to 1.6 mV for equal stacks). Fix: the lower
device is 8 um (2.3 times), and the vbp bypass to vdd is 6 pF instead of 4 pF for the
doubled tail. The least figure over 20 samples is 47.6 dB at fast.

**Centring the window with an unequal stack.** Making xm4b 8% narrower than xm3b, so
that out rests above mir, moved out - mir to -80 to +229 mV and dropped supply rejection
to 41.1 dB at tt. Fix: taken out. The stacks stay equal.

## Envelope detector and bias

**Weak-inversion current does not scale with finger width.** At equal VGS an nMOS of
w=19u ng=1 carried 9.6 times one of w=4.75u, and ng=2 carried 6 times, instead of 4.
Fix: every ratioed pair in the detector and bias uses equal finger widths and scales by
ng.

**Gate-drain tunnelling into the follower gate.** With the follower drain at vdd, 20 pA
(tt) to 255 pA (fast) flowed into the gate, which then sat 74 mV above vgb at tt through
the pseudo-resistor. Fix: a pMOS diode holds the follower drain near 0.5 V, and the
follower is L 1 um, W 30 um (the same 30 um^2). The leak is now at most 9.5 pA, at fast.

**Pseudo-resistor n-well leakage.** With the detector stack's n-wells at vdd, the
junction leaked 14 pA into the gate at fast against a few pA of channel current. Fix:
the stack's n-wells go to vgb.

**vpr drifted 12 times over PVT.** The level shift in the vpr generator was rhigh,
which does not follow n UT. Fix: the shift is rppd, and the generator's n-well is at
vdd like the users'. Both the unit and the detector stack now stay within about 2 times.

**Detector gate 0.1 V below the vpr reference level.** vpr is defined at vref, but the
detector gate bias sits near 0.31 V. Fix: eight units in series with wells at vgb, and
vref held 0.1 V above vgb by the resistor string.

**Tank read low with gear at 40 ps.** Gear damped the 868 MHz tank and read the gate 4%
low and the step 8% low at tt. Fix: envdet_rf steps at 20 ps.

**Doubling the detector current moved vref.** With the sinks at 400 nA and the vgb
replica xm10 left at five fingers, det fell and vref and vthr rose by 24 to 28 mV. Fix:
xm10 is two fingers (1.25 times the follower's current density), which puts det at
0.19 V again, and xrb is 844 um instead of 1157 um, which brings vref and vthr back within
5 mV of their old levels at tt, slow and fast.

## AC coupling, gainstage and comparator

**The planned space clamp does not hold the space level.** A pMOS pseudo-resistor
gated from vpr, with no switch, settled spaces 12.3 mV below the return and marks
10.8 mV above it on 50%-density data at tt (S about 23 mV), so marks stood only about
3 mV above T. Cause: a subthreshold pMOS conducts at most exp(S/UT), about 2 times, more
one way than the other, and with the gate at vpr it conducts more on the mark side.
Fix: the coupling takes the comparator's decision, with a strong path closed only during
spaces and a weak path always on.

**Gate leakage of the gainstage pair as large as the pseudo-resistor current.** The
W 90 um, L 1 um thin-oxide pair leaks 1.6 pA (tt) to 4.8 pA (fast) per input, against
2 pA in one vpr unit, and the leakage differs between the inputs and with the output
state. With one unit as the strong path the space level sat 11.8 mV low. Fix, in part:
the strong path is twelve units (25 pA at tt), grounded-gate cascodes hold both pair
drains near the input level, the pair's n-well is on the tail (25 to 35% less leakage),
and a clamp from out to mir keeps the out-side device's VSD during a mark. The residue
at fast is about 2.6 mV of differential shift (see the coupling rows).

**Out clamp cost 4 dB of gain at fast.** A W 1 um, L 4 um clamp leaked at VGS = 0 at
ff and 70 C, and A2 fell to 25 dB. Fix: two W 1 um, L 10 um devices in series; A2 is
35.2 dB at fast.

**Narrow pseudo-resistors do not scale.** Widths of 0.15 to 0.74 um were set against a
1 um vpr unit, but weak-inversion current does not scale with W at that size. Fix:
every pseudo-resistor is built of whole 1 um-wide units, and the tails of the gainstage
and comparator use 1 um fingers (ng=5, ng=4) like the vbp unit.

**Weak path too weak.** An always-on path of eight units in series (0.26 pA) could not
hold a node against the gainstage leakage while dout was high, which leaves a DC state
with dout stuck high. Fix: one unit a side, 1/12 of the strong path.

**dout held high after power-up.** With dout held high through a 20 us supply ramp and
released at 100 us, dout stayed high to the end of the run at tt (7.3 ms), with the slicer
pinned at -0.2 mV, inside the comparator's hysteresis, and both coupling nodes rising
from about 150 mV below their returns at 6.6 mV/ms through their always-on units. dout
dipped low for a few hundred ns about once a millisecond, and ngspice stopped on one of
these dips (timestep too small at dout). Cause: far below their returns every unit
saturates. The outp strong path had twelve units and the outn path nine, which carry
exp(T/(n UT)) = 1.27 times more each at T = 8 mV, so each time dout fell and closed both
paths outp charged about 5% faster, the slicer rose and dout was set again. Fix: the outn
strong path has ten units and T is 10.6 mV, so outn charges 10 to 18% faster once dout
falls. At tt dout now falls 2.6 ms after power-up.

**Gainstage pair sized on paper at 90 um^2, built at 10 um^2.** The netlist had
w=10u ng=9 while the sizing file and the device comment gave W 90 um and 1.0 mV at
3 sigma. Cause: the file and comment kept an earlier size. Fix: 10 um^2 is kept on
purpose, since 90 um^2 lowers the coupling ratio to 0.72 to 0.79 and raises the gate
leakage to 16 to 47 pA; the sizing file and comment now say 10 um^2 and 3 mV at 3 sigma.

## Receiver integration

**The correlator load drove dout.** The kit buffer standing in for the correlator's input
was wired with its output (first port, X) on dout, so it fought the comparator, and
the operating point failed at every corner. Fix: the buffer's input A is on dout.

**False operating points.** Newton often stopped on points where the bias block's vpr
sat near 0.4 V, the pseudo-resistors were off and the detector gates floated near 0 V,
or fell back to ngspice's transient operating point, which leaves the 47 ms gate
networks unsettled (det read 0.002 to 0.14 V instead of 0.19 V). Gmin stepping leads
there most often. Fix: the receiver benches start from nodesets written by
scripts/nodesets.py from Newton solutions of the quiet receiver at tt and slow, and
print det so a false point shows.

**Slicer noise band open to several hundred kHz.** The gainstage input reached through
the coupling is only about 60 fF, so the preamp pole sat far above the planned 120 kHz
and the noise at the gainstage inputs was 4.3 mV rms from 100 Hz to 10 MHz. Fix: a
0.12 pF cap_cmim on out and on mir puts the pole near 110 kHz; the noise is 2.9 mV rms,
still above the 1.4 mV of the slicing budget.

**Slicer noise still above the slicing budget.** Doubling the preamp tail (gm1 from
7.5 to 12.3 uS with the pole held near 110 kHz by 0.27 pF) and the detector current
brought the noise at the gainstage inputs from 2.79 to 2.18 mV rms at tt (2.38 mV at
fast). The pair is 39% of what remains, the detector sinks and followers 26%, the mirror
19%. The detectors and the rest alone come to 1.41 mV, so 1.4 mV needs both more
detector current and several times the pair current (whose share goes as
(1 + gm3/gm1)/gm1 at a fixed gain and pole), past the 6 uW row, or a narrower band.
Fix: none within the power; the row stays pending.

**Timestep too small at baseband.** Millisecond runs stopped at dout edges on the source
and coil nodes. Fix: baseband benches replace the coil by its 22.9 ohm series
resistance and set chgtol=1e-18 and abstol=1e-14.

**Coarse tolerance misreads the detector.** With reltol 1e-3 the detector step read
2.2 to 2.8 mV against 0.96 mV at 1e-4. Fix: reltol is 1e-4 or tighter in every run.

**Slow operating point lost.** At slow (ss, 1.08 V, 0 C) Newton from zero, or from the
typical solution, always stopped on the false point with the detector gates at vss:
there the pseudo-resistor units see no VSG and the follower's gate tunnelling holds
the gates down, so the point is self-consistent. Fix: scripts/nodesets.py walks from
the typical solution with slow models at 27 C and 1.2 V, down in supply and then in
temperature, each step seeded by the last; every step lands on the true point.

**Numerical charge on the detector gates.** The rx bench failed at tt (one error): after
the mark det - rep stayed 0.64 mV high and dout never fell. The gate climbed 0.07 mV/us
through the mark. The envdet bench, with fewer nodes, showed about a quarter of that,
and tighter reltol cut it in both, so the cause is Newton's tolerance, not the circuit:
the gate carries about 4 uA of carrier current through its capacitance, a current
tolerance of reltol times that is left on a node that hangs on 28 GOhm, and it adds
up over 10^5 steps. At reltol 1e-5 det - rep still stayed 0.09 mV high. Fix: the rx
transient runs Newton to reltol 1e-6, and det - rep returns to 0.003 mV. trtol 1000
keeps the truncation limit near that of reltol 1e-4 and fits the run in 6 minutes on
one core, at the cost of a detector step about 3% low. At reltol 1e-6 the operating
point took more than 1000 iterations at slow, so itl1 is 5000; short of that it falls
to gmin stepping and the false point.

**Supply rejection 39 to 43 dB.** The supply reached out at -13 dB at 200 kHz and mir at
-31 dB. vbp followed vdd to 0.98 at 10 kHz but lagged above it, so the preamp tail
saw ripple as VSG, and the mirror (pole near 1 MHz) passed a growing share of that
common-mode current to out: 1% at 10 kHz, 20% at 200 kHz. With an ideal vbp the
supply gain at out fell to -34 dB. Fix: a 4 pF cap_cmim from vbp to vdd in the bias
block holds VSG; the least rejection over 20 samples is 53.2 dB at tt, 52.9 dB at slow
and 49.4 dB at fast (2 pF left 45.5 dB at fast).

**Reference node held clamped, then restored.** Tying the outn switch on, so that the
reference node keeps its strong return through marks, cut the space error on 50% data
from 7.4 to 2.0 mV at tt and from 8.3 to 4.2 mV at slow. It was taken out again. With
dout high and no carrier, outp then rests on its one weak unit and outn on ten. From the
unit's I-V law, the gainstage leakage then holds outp - outn about 12 mV above the trip
at fast and 2 to 5 mV above it at tt, so dout cannot fall after a power-up or brown-out
that leaves it high (hand estimate of the design review, B1). With both switches driven
by dout the same estimate puts that state 4 to 5 mV below the trip, so it recovers.
At fast the spaces also moved from 2.4 mV below their return to 4.2 mV above it.

**Typical operating point lost after the threshold change.** With T raised to 10.6 mV
the rx bench at tt fell to gmin stepping and the false point (det 1.8 mV, one error),
although Newton from the same guesses converges at reltol 1e-4. Cause: at reltol 1e-6
Newton needed more than the 5000 iterations allowed. Fix: itl1 is 20000 in the rx bench;
tt then converges in 1.7 s and every bit is read.

**False point at the hot crossing on the drawn core.** With the extracted core the rx
run at ss, 1.08 V, 70 C fell to gmin stepping and the false point (det 1.2 mV, one
error), although Newton at reltol 1e-4 found the true point from the same guesses. At
reltol 1e-6 Newton did not converge at all, with 200000 iterations, smaller gmin or
larger abstol. A temperature-dependent guess was tried first, but ngspice cannot read
temper in a .nodeset expression ("Cannot compute substitute"). Fix: vntol is 10 uV in the
rx run, and Newton converges at every corner and the crossing.

**Guesses solved on the schematic core.** Once the receiver benches took the drawn core,
the rx run at tt fell to the false point: the guesses came from the schematic, whose
inner nets have other names and no wiring. Fix: scripts/nodesets.py solves the receiver
with the netlist that `signoff extract` writes for the core.

**L-match detuned by the drawn gate.** The gate's wiring (26 fF, later 19 fF) and the
follower's larger current moved the resonance to 829 MHz at tt and 804 MHz at slow, and
the rx step fell to 0.51 mV at tt. Fix: Cm is 12.7 um square (0.24 pF) instead of
13.7 um, which puts the resonance at 846, 871 and 897 MHz at slow, tt and fast on the
drawn core.

**A bench that crashed under a pending row.** After the core was drawn, envdet and preamp
were no longer listed cells, and preamp_ro stopped with "unknown subckt". Its row was
pending for an unmet ratio, so the crash showed only as "not measured". Fix: the bench
includes the two schematics, like headroom; after every change the run's log is read
for errors under pending rows as well.

## Core layout

**Metal2 and Metal4 areas below the minimum, and Metal4 notches.** The first drawing had
drain bars of 0.4 by 0.3 um on single-finger devices, a one-pin trunk of 0.4 um, and
0.4 um via landings that stood out of the 0.3 um trunks. Fix: bars reach 0.3 um past the
outer strips, a trunk is at least 1 um long, and the Metal4 landings are as high as the
trunk.

**LU.a in the long n-wells.** One n+ tap at the end of a row left pMOS more than 20 um
from it. Fix: an n+ tap stripe runs under every pMOS row.

**Guard ring short of the top row.** The pin loop reused the row loop's y, so the ring's
top side was drawn at the last pin's height and the top capacitor row and its band stood
outside the ring. Neither DRC nor LVS flags this. Fix: the ring height is taken when the
rows are placed, and the picture in `doc/core_layout.png` is checked after each change.

**Wiring capacitance far above the estimates.** The first extraction gave 131 fF on det,
163 fF on rep, 117 fF on out, 145 fF on mir and 118 fF on the detector gate, against the
3 to 4 fF that `ip/core.sp` had assumed. Cause: every trunk ran to a Metal5 spine beyond
the widest row. Wider pitches brought it to 82 fF on det, 99 fF on rep, 52 fF on out,
87 fF on mir and 72 and 78 fF on the gates, still with det and rep 17 fF apart. Fix: the
detector is drawn as one compact group and the replica as its mirror image, with the
preamplifier on the axis, and nets meet on short spines in the channel between them. This
gave 39.0 and 39.7 fF on det and rep, 25.7 fF on each gate, 21.3 fF on out and 57.2 fF on
mir. What is left is mostly the devices' own share (see Core layout in `README.md`).

**Detector gate on the DC block's bottom plate.** The kit's LVS takes a MIM's top plate as
the first terminal, and `ip/envdet.sp` listed `xcdc rf gate`, so the gate had to be drawn
on the Metal5 bottom plate, which alone put 13.7 fF on it (25.7 fF in all). A drawing with
the plates swapped was refused by LVS. Fix: the netlist now lists `xcdc gate rf`, and the
DC block's top plate goes to the gate spine and its bottom plate to rfin (vss for the
replica). The gates came to 18.7 fF each.

**Replica pair gate left floating.** det and rep mirror each other in x but not in the
band order, where det is the lowest trunk and rep the highest. The jog that brings rep
from the channel to the pair was drawn at det's height, so it met no rep trunk. LVS
reported one pMOS gate of rep unmatched. Fix: each side's jog takes its own net's trunk
height, and both channel spines reach both heights so they stay equal.

**Replica gate coupled to out.** Moving the bias spines out of the channel brought the gate
spines within 7 um of the out and mir spines, and the replica gate picked up 0.36 fF from
out. The gate hangs on 1.5 pF and 28 GOhm, and out carries the preamplifier's gain, so
rep_share_db in the preamp bench rose from -56.1 dB to -38.8 dB (tt, extracted core) while
the wiring totals hardly moved. Fix: a vss line down each channel between the gate and rail
spines and det, which brought it back to -56.1 dB. Coupling from out or mir into either
gate must be read from the extraction after every change of the channel.

**Well tap pin on a device pin.** The well tap pin sat at the first device's edge. In the
pair rows it landed 0.15 um from a dummy's source pin, and the two Via3 merged into one
oversized via (V3.a). In the pseudo-resistor rows it came 0.16 um from xpr1's drain riser
(M3.b). Fix: the tap stripe runs 1 um past the row's end and the pin sits there.

**Planted tie fault no longer caught.** Once the pair's wells moved from tail to vdd, the
pair rows and the tail source share one well, so the preamplifier has one tie stripe fewer.
The fault that kept only the top stripe left the mirror rows 29 um from a tie by
`layout/rules.py`, but the kit's DRC deck passed it, so the fault check failed. Fix: the
fault keeps only the bottom stripe, which leaves the pair rows over 20 um from any tie,
and the kit's LU.b catches it. The two measurements of LU.b disagree on that mirror row,
so a fault must be checked against the kit's deck and not only against `layout/rules.py`.

## Power-on hold

**Hold node never rose on a slow ramp at fast.** The first sink on the hold node was three
0.15 um by 10 um units in series. Their current per side spread from 0.14 nA (slow) to
2.7 nA (fast) against 50 nA in the vbn unit, because the narrow-width effect moves with the
corner. At fast the bias also starts when vdd is near 0.3 V, so on a 1 ms ramp the sink
outran the 1.3 nA that the ramp drives through the 1 pF coupling capacitor, hold stayed
below 0.2 V and the gates reached only 0.13 V (schematic, bias and core alone). Fix: six
0.5 um units in series, 0.25 to 1.3 nA per side, and hold then rises to 0.4 V on that ramp
and brings the gates to vgb.

**Offset sample at a false point.** With the hold switch in the extracted core, Newton
failed at slow sample 20 of the offset bench and ngspice fell back to the transient
operating point, with vpr at 0.33 V and det at 0.140 V. The same sample converges with the
switch gates tied to vss, and with vntol at 10 uV as in the rx bench. Fix: the offset bench
runs with vntol=1e-5, and every sample's det now rests between 0.183 and 0.228 V.

## Crossings

**False operating point at ss, 1.32 V, 0 C.** The guesses took the typical solution at
every supply above 1.1 V, and from it Newton stopped with the detector gates at vss in the
preamp and accouple_ac benches (det -0.2 mV). The coupling corner then read 0.75 Hz and
passed its row. Fix: `scripts/nodesets.py` walks the slow solution up the supply to
1.32 V and writes it as a third set of guesses, taken above 1.26 V. The ff crossings at
1.32 V and the fast corner converge from it to the same point as before. det reads
0.2155 V there in `make crossings` of 2026-12-25 (extracted core). The accouple_ac and
match_ac benches now print det as well, with rows coupling_det_rest and match_det_rest,
so a false point fails in every crossing bench that starts from the guesses.

**Coupling corner at 213 Hz at ff, 1.08 V, 70 C, bcs passives.** The corner rises as the
supply falls (213 Hz at 1.08 V against 190 Hz at 1.32 V, ff, 70 C, bcs). The following
figures are from ngspice on the accouple_ac deck that `signoff sim` writes, edited by hand
(2026-12-25, extracted core). Moving only the coupling's n-wells between 1.08 and 1.32 V
while the bias stays put gives 213 and 153 Hz, and moving only the bias supply gives 153
and 190 Hz, so vpr follows the users' body effect, but not fully. A test with the vpr
replica's n-well on an ideal source at exactly the users' source-to-well voltage made the
supply dependence worse (a ratio of 1.20 between the two supplies, against 1.12), because
the replica's own steeper body effect was already making up part of the difference. What remains comes from the bias current, which rises
6.4% from 1.08 to 1.32 V (drain-induced barrier lowering in xm2 of the beta multiplier)
and widens the vpr level shift with it. A cascode on xm2 removes that (240 and 243 Hz at
the two supplies with the shift left short), but it moves every bias current and widens
the det spread, so it was not taken. Ten and nine strong units instead of twelve and ten
gave 188 Hz, but the gainstage leakage then lifts outp further above vref, and burst_droop
rose from 5.0% to 5.1% at fast. Fix: 1.84 pF coupling capacitors (35 um square) in place of
1.5 pF, which leave the space-path balance alone. The corner is 177 Hz at ff, 1.08 V,
70 C and 158 Hz at fast, and burst_droop falls to 4.5% at fast and 1.76% at tt
(`signoff sim signoff/instar.toml accouple_ac burst --corner tt,slow,fast` of 2026-12-25,
extracted core). The coupling settles more slowly after power-up in proportion. With dout held
high through power-up, dout falls 1.42, 0.63 and 2.42 ms after power-up at tt, slow and
fast (1.22, 0.53 and 2.12 ms before), and the first mark is read at 29.8 ms at tt and
2.5 ms at fast, with none at slow within the 60 ms run, as before (`signoff sim
signoff/long/powerup.toml powerup --corner tt,slow,fast` of 2026-12-25, extracted core).

**det at rest outside 0.15 to 0.25 V at two crossings.** With the level resistor xra in
rhigh, det is 0.1445 V at ss, 1.08 V, 0 C with bcs passives and 0.2708 V at ff, 1.32 V,
70 C with wcs passives, because level is the bias current times an rhigh resistance while
the current follows the rppd resistor xr1. A level made of rppd like xr1 tracks the
resistor, but then follows the voltage across xr1, which spreads 1.49 times from ss,
1.08 V, 0 C (44.5 mV) to ff, 1.32 V, 70 C (66.3 mV) against 1.26 times for a pure PTAT
voltage. On top of that the detector gate sits 14 to 23 mV above vgb at ff and 70 C from
gate leakage through the pseudo-resistor stack. The two together fill the band. The
attempts below were run on 2026-12-25 with the extracted core. The first three rows are
from `signoff sim` of the preamp bench at tt, slow, fast and the five crossings, in a copy
of the tree with the resistor changed and the guesses written again. The last row is from
the accouple_ac deck edited by hand, as above.

| level resistor | slow | fast | ss, 1.08 V, 0 C, bcs | ff, 1.32 V, 70 C, wcs | worst miss |
|---|---|---|---|---|---|
| rhigh, 1.1 MOhm (kept) | 0.1906 V | 0.2081 V | 0.1445 V | 0.2708 V | 20.8 mV |
| two rppd units of 1070 um, like xr1 | 0.1588 V | 0.2542 V | 0.1582 V | 0.2645 V | 14.5 mV |
| two rppd units of 1000 um | 0.1496 V | 0.2419 V | 0.1490 V | 0.2521 V | 2.1 mV |
| cascoded xm2, xr1 800 um, two rppd units of 1070 um | 0.1659 V | 0.2741 V | 0.1662 V | 0.2858 V | 35.8 mV |

Series mixes of rppd and rhigh, interpolated from the first three rows, leave no mix with
every point inside the band. The rppd level misses by less, but it takes the slow corner
just outside the band and fast from 42 to 8 mV of margin, so the rhigh level stays. A
level with a temperature term of the opposite sign that follows the process, or less
gate leakage shift in the detector at ff and 70 C, is still needed.
## RF simulation settings

**rx read its detector step at an instant.** The rx bench took det - rep at 2.5 us and at
12.5 us, but det - rep carries about 0.27 mV peak to peak of carrier during a mark (0.78
to 1.05 mV over one cycle at tt). The instant at 12.5 us fell near the bottom of that
ripple, so rx printed 0.779 mV while the mean over the last microsecond of the mark was
0.91 mV in the same run (`signoff sim signoff/instar.toml rx --corner tt` of 2026-12-25,
extracted core). Fix: rx reads the step as the mean over 2 to 3 us and over 12 to 13 us,
and prints 0.910 mV in the same command after the change.

**Newton's charge on the detector gates at reltol 1e-4.** envdet_rf and the eye bench's
RF run shared gear, reltol 1e-4 and 20 ps steps, yet read 0.920 and 1.01 mV at tt from the
same circuit. The gates hang on 28 GOhm, so the charge error that Newton accepts at each
step stays on them and adds up with the number of steps, and it depends on the history
of the run (envdet_rf solves an operating point and an AC point before its transient, and
the eye's RF run does not). In ngspice runs of envdet_rf's circuit with a 2 us mark at tt
(extracted core, 2026-12-25), det - rep climbed 0.059 mV/us at gear and 20 ps, 0.080 mV/us
at 10 ps and 0.050 mV/us with the trapezoidal rule at 20 ps, and 0.011, 0.0096 and
0.0095 mV/us at reltol 1e-5, 1e-6 and 1e-7. The figure that stays at the tighter
tolerances is the detector's own settling (its drain rail and the first pseudo-resistor
node) and falls to about 0.001 mV/us late in a 10 us mark. A smaller step therefore made
the old figures worse, not better. Fix: envdet_rf and the eye's RF run use the
trapezoidal rule at reltol 1e-6 with trtol 1000, as rx does.

**Truncation-error steps at reltol 1e-6.** With the default trtol of 7, the
truncation-error limit at reltol 1e-6 cut envdet_rf's steps well below its 40 ps maximum,
and the run at tt took about 7.5 minutes against 2 minutes with trtol 1000 (runs of
`signoff sim signoff/instar.toml envdet_rf` of 2026-12-25). Fix: trtol 1000 in every RF
bench, so the maximum step sets the step.

**The trapezoidal rule moves the tank.** The trapezoidal rule shifts the resonance of the
coil and match by a share that grows with the square of the step. At tt the carrier sits
near the resonance and the step hardly moves, but at slow and fast it sits on the tank's
slope: envdet_rf at slow read 0.862 mV at 40 ps against 0.886 mV with the finer steps of
trtol 7 (`signoff sim signoff/instar.toml envdet_rf --corner slow` of 2026-12-25,
extracted core). Fix: envdet_rf and the eye's RF run step at 20 ps, which reads 0.883 mV
at slow in the same command. rx keeps its truncation-error steps of about 72 ps to stay
within its run time, which reads the step 2% low at tt against 36 ps (`make halving`).

## Dropout

**Coupling locked high after a dropout to 0 V.** With the detectors' hold in place, a
dropout to 0 V for 200 us still read none of 100 marks in 10 ms at tt and slow and only
from 7.9 ms at fast (`signoff sim signoff/long/powerup.toml dropout`, extracted core, 1.84 pF
coupling). When the supply returns, the preamp's out settles faster than mir, so outp comes
back to vref within 0.1 ms while outn stays about 40 mV under vthr. outp - outn then sits
above the trip, dout stays high, the outn strong path stays open, and outn returns only
through its always-on unit. Fix: the coupling got a hold of its own and spaceon became
NAND(dout, holdb), so both strong paths stay closed while the hold is high. With the
detectors' hold copied as it is (1 pF, 0.5/10 um sink) the hold let go before the strong
path (time constant 1 to 1.8 ms) had brought outn within T of its return, and the first
correct mark came at 7.6 ms (tt) and 6.2 ms (fast). With 2 pF and a 0.5/20 um sink it comes
at 1.5, 2.1 and 2.3 ms.

**Offset sample from the transient fallback.** After the coupling's hold was added, the
mismatch draws moved again, and tt sample 8 of the offset bench failed Newton (5000
iterations), gmin stepping and source stepping. ngspice then took its transient operating
point, in which the detector gates had not settled on their 28 GOhm stacks: det read 0.140 V
at the start and 0.153 V at 40 us, still rising, and the row on det at rest (then 0.1 to
0.35 V) passed it. Fix: the offset bench gives Newton 20000 iterations, as rx does, and
that sample rests at 0.194 V; the row's band is now 0.17 to 0.25 V, which the 60 samples
fill from 0.183 to 0.228 V (`signoff sim signoff/instar.toml offset --corner tt,slow,fast
--samples 20` of 2026-12-26, extracted core).

**Hold inverter current misjudged.** The coupling's hold inverter (xholdn, xholdp, 0.3/10 um)
was commented as drawing tens of nA while hold falls. A dc sweep of the pair at 1.2 V puts
its crossing current at 0.29 uA (tt), 0.20 uA (ss) and 0.40 uA (ff), with the flip at 0.42
to 0.44 V. It flows only for the few ms in which hold falls after power-up or a dropout, so
the power row, taken at rest, does not see it. Fix: the comments give the swept figures.

## Eye on the weakest sample

**Eye under 4 sigma on the lowest-gain sample at fast.** `make eye-sample` of 2026-12-26
(extracted core) reads every bit on fast sample 8 (25.1 dB from det - rep to the slicer,
out - mir -112 mV), but its eye is 3.22 sigma: the spaces sit 9.2 mV under the rising trip
and the marks only 3.8 mV over the falling trip. The decision-directed coupling holds the
spaces at their return whatever the gain, so the whole loss falls on the mark side, where
S at the slicer (about 13 mV) is little more than T (9.6 mV). The first run of the target
read 7.7 sigma on that corner's weakest sample only because the eye's RF step then read
25% high. Fix: the offset loop (section Offset loop below) keeps the preamp in its window,
and the least sample gain at fast is now 33.2 dB.

**Weakest sample read before its coupling had settled.** With the offset loop in place,
`make eye-sample` read 3.73 sigma on fast sample 8 (33.2 dB), every bit right. Its spaces
sat 11.4 mV under -T and were still rising by 3.1 mV across the 500 bits read, because the
decision-directed coupling settles in data at about half its corner, and 400 bits of data
before the read were not enough for this sample. Fix: the target runs 1000 bits before the
read (EYE_SETTLE_BITS, read by scripts/eye.py), and reads 5.19 sigma there, with the spaces
at -16.0 mV and still rising by 1.4 mV. The eye row keeps 400 bits, over which the nominal
corners drift by at most 1.0 mV, to stay within the CI time.

## Offset loop

**Held nodes pumped in every space.** The first cut of the offset loop (ip/offsetloop.sp)
sensed out and mir through a switch at out, closed whenever spaceon was high. The switch
opens only once the comparator has read a mark, so in those microseconds the end of the
stack charged to the mark level, and that charge then went to the held node. In the burst
bench at fast the held difference rose by 60 uV during one 16-mark burst, and the droop
went from 1.08 to 1.18 mV (`signoff sim signoff/instar.toml burst clamp accouple_ac
--corner fast` of 2026-12-26, extracted core). In random data the same charge, a few aC a
mark against 28 GOhm, would carry the held nodes toward the mark level. Fix: the loop
senses only after about 0.24 to 1.2 ms without a mark (node quiet and its inverter), and the
switch sits after the second unit of each stack. The burst droop at fast is then 1.05 mV
against 1.08 mV without the loop, and the held difference moves by at most 1.8 uV through
the offsetloop bench's data (`signoff run -j 5 signoff/instar.toml` of 2026-12-26).

**Thin-oxide gate leakage into the idle timer.** With a 0.3/10 um sg13_lv_nmos as the
idle inverter's input, quiet fell from 1.32 to 0.69 V within the eight spaces of PRBS-9
data at fast, and the switches' gate rose to 0.19 V mid-burst (offsetloop bench at fast of
2026-12-26). A dc run of that device at ff, 70 C and VGS 1.32 V gives 15.5 nA of gate
current, ten times the timer's sink. Fix: the inverter and the pull-up are sg13_hv devices,
whose thick oxide leaks nothing; the gate then stays under 0.2 mV through the data. The
coupling's own hold inverter (xholdn, sg13_lv_nmos 0.3/10 um) has the same leak into its
hold node, so its hold time at fast is set by that leakage rather than by its sink; the
power-up, brown-out and dropout rows hold with it as it is.

**Stack wells moved off vgb.** A run from power-up on fast sample 8 with dout held high
showed heldo - out falling by about 3 mV/ms, which was read as the held-side p+ junctions,
70 mV above their wells on vgb at fast (vgb 0.262 V, out 0.335 V), leaking into vgb. The
wells were moved to out and mir, and then to the held nodes. Both were worse: on out, every
mark coupled into the stack through the well junctions and the held difference moved by
68 uV over the offsetloop bench's data at fast; on the held nodes, each unit's gate-to-well
current (gate on vpr 86 mV under the well) drained the held nodes at about 0.8 mV/ms, and
the difference by 34 uV (`signoff sim signoff/instar.toml offsetloop --corner tt,slow,fast`
of 2026-12-26). The 3 mV/ms of the first run had been out moving, not the held node: det -
rep was still settling on the detector gates' 45 ms stacks, and heldo - out followed out.
Fix: the wells are back on vgb, where that gate-to-well current flows between two driven
nets; the held difference moves by 0.3 to 3.8 uV over the bench's data.

**Pair gate leakage through the stack at slow.** With a 4/2 um correction pair the held
out node of slow sample 19 sat 80 mV above out and the held mir node 30 mV above mir, so
out - mir rested at -56 mV over the 20 psrr samples at slow (-25 to +27 mV at tt and fast).
The pair's gate current flows through the stack, whose resistance rises about e-fold for
every 30 mV that its node falls against vpr, so the low side drops more. Fix: a 2/1 um pair,
a quarter of the gate area at the same IC; slow then spans -23 to +26 mV (`signoff sim
signoff/instar.toml psrr --samples 20` of 2026-12-26, extracted core).

**Power-up with the held nodes at vss.** Both held nodes start at vss, where the pair's
gates sit 0.34 V under its drains and the pair runs in triode from tail to out and mir,
shunting out to mir; the end units of each stack are then off, so only their leakage lifts
the held nodes. A fresh reading of the loop found the gain from det - rep to out - mir at
3 to 14 dB at power-up and 25 ms (fast) to 0.4 s (slow) before the held nodes pass 0.1 V.
Fix: two switches tie each held node to its sense node while the coupling's hold is high
after power-up or a dropout.

**First operating point lost with the loop in place.** Once the loop had its idle gate,
`scripts/nodesets.py` found no sane operating point at tt from zero: every option set fell
to ngspice's transient fallback with vpr near 0.68 V, where the bias has not started and
the detector gates and held nodes float. Fix: the first solve starts from the designed
levels of the bias nets, det, rep, out and mir, the held nodes at out and the idle gate
open; from there Newton finds the true point at tt, and the walk to slow and 1.32 V is as
before.

**Newton at the comparator's flip after a brown-out.** With the coupling's hold inverter
thick-oxide, its hold lasts its designed time at fast, and the comparator then flips while
the hold still closes both space paths. In `make powerup` of 2026-12-26 the brown-out and
dropout runs at fast stopped there at reltol 1e-4 (timestep too small on dout, at 0.52 and
1.35 ms). The same brown-out deck ran through at reltol 1e-5, and also at 1e-4 with either
the coupling's or the loop's thick-oxide inverter put back to thin oxide, so the stop is
Newton's, not the circuit's. Fix: signoff/long/powerup.toml runs at reltol 1e-5.

## Correlator and its benches

**Unknown registers after reset.** The first reset test started with rst_n low, so the
asynchronous reset saw no falling edge and every register stayed x until the first clock.
Fix: the testbench starts released and then asserts rst_n, and the test counts x or z on
wake from there on (bench reset).

**d_source refused its control file.** The reset release and the pattern changes, computed
in floating point, fell within a rounding error of clock edges, and ngspice's d_source
stopped on the out-of-order lines. Fix: the wake bench writes whole picoseconds and releases
reset at 8.25 clocks, away from any edge.

**d_cosim ran with no image and ngspice exited 0.** A relative path to the Icarus image was
not found from ngspice's folder, the co-simulation never started, and ngspice still
returned 0. Fix: the path is absolute, and the bench fails on "mismatched", "Unable to
open" and "not read successfully" in the log.

**Co-simulation time reversals.** When dout crosses inside the analog step that ends at a
clock edge, ngspice cuts the step back after Icarus has already passed the edge, and logs
a time reversal; that edge's sample of din is then not known. Fix: the wake bench checks
each case with both values of such a sample and fails the case if they give different
wakes. Each run of the bench had 13 reversals at tt and none decided a wake.

**Derate printed at the limit.** A derate of exactly 5% printed as 4.9999 would miss row
flow_derate. Fix: derate_pct is the ratio of one register-to-register path timed with and
without the derate (2.169 against 2.066 ns), printed to 0.01%.

**Widening search past the model's range.** With the model's threshold moved by -10 mV,
dout never returned low after a mark. Fix: the wake bench brackets its threshold shift
within +-8 mV and searches from the model's own widening toward the target either way.

## Model and bit error rate

**Detector run too long for CI.** The first parameter run of the detector took the eye
bench's settings (6 us at 20 ps, reltol 1e-6) and ran 15 to 23 minutes on the loaded
machine, so the ber and wake benches reached their time-outs. Fix: the carrier is on for
0.5 us and off for 0.25 us, and the step is the level to which a fit of the rise's
carrier-period means settles. It reads 1.5 to 1.9% under the eye's RF step (0.896 against
0.911 mV at tt), because the detector still has a slow tail after 0.5 us. The model bench,
which needs no carrier, leaves the run out.

**force is a Verilog keyword.** OpenVAF refuses a parameter named force, the escaped form
compiled under another name, and ngspice accepted force=0 silently with no effect. Fix:
the parameter is forced, and `scripts/modelparams.py` maps the bench's name and rejects
any name that the model does not declare.

**Chain sweep on false points.** The comparator flips about 0.2 mV past the gainstage
trip; Newton then fell to gmin and source stepping, about a minute a point, and once
landed on a false point (slicer -27 mV). Fix: the model bench sweeps the outn return down
from vthr to just past the model's predicted trip, continues from the last point's whole
solution, reads only points before the flip, and starts the AC operating point from a full
nodeset taken at the trip.

**Leakage taken at rest.** The gainstage's gate leakage moves with the slicer (1.51 to
2.03 pA over +-20 mV at tt); taken at the rest point only, it put the model's trip 0.33 mV
off. Fix: a tanh fit of the leakage from the block sweep.

**Spaces too high without the switch node.** Without the node between each switch and its
strong units the model's spaces settled at -17.7 mV against -24.7 mV on transistors. That
node charges toward the return through each mark and takes charge from the coupling node
when the switch closes. Fix: the node, with the unit capacitance (0.8 fF) from the block run.

**Offset loop in the gain comparison.** With dout held low the loop senses, and it
high-passes the preamp at up to 383 Hz at fast, so the chain's 1 kHz gain read 0.59 dB
under the model's. Fix: the loop's corner is fitted from the preamp run, and the model has
it while parameter sensing is 1.

**Preamp fit read 4% high.** A single-pole fit from the mean of Re(1/H) took in the second
pole. Fix: a fit of magnitude and phase over 1 to 120 kHz.

**Unit offset current changes sign.** It is +0.058 pA at tt and -1.36 pA at fast, 70 C,
and a sign check rejected fast. Fix: the check asks that the current rise with voltage.

**Missing vectors only warned.** ngspice prints "not available" for a vector that does not
exist and goes on. Fix: the model's decks fail on that line and on "Please check line".

**trrandom seeded from .control.** `set rndseed` in the control block comes after the
sources have drawn their samples, so two runs of one ber deck gave 1.958 and 1.994 mV of
slicer noise. Fix: `.options seed` in the netlist; two runs now agree exactly.

**Model noise low against .noise.** Injected at the rms over 1 to 100 kHz of the
input-referred density, the model's slicer noise read 0.905 (tt) and 0.933 (slow) of the
.noise integral, close to the 10% bound, because the real density rises beyond the preamp
pole. Fix: the white density that gives the .noise integral through the chain's own gain
(109 against 105 nV/sqrt(Hz) at tt); the model then reads 0.955 of it at tt.

**Model bench cut by its planted fault.** With the gainstage's lower output-side mirror
device at L 1 um the model's trip at fast lay beyond the reach of the outn return, the bench
gave no figure there, and signoff counts a run with no figure as an error, not as the row's
failure. Fix: the planted fault draws it at L 5 um, which moves the threshold at the slicer
to 15.5 to 20.1 mV at every corner with every measurement made.
