* Receiver: space, mark and space at -50 dBm
.include ../ip/instar_afe.sp
.include parts/supply.sp
.include parts/rfsource.sp
.include parts/coil.sp
.include parts/pad.sp

* Rippled supply, 10 mV at 100 kHz
xsupply vdd 0 supply ripple=10m fripple=100k
vdig vddd 0 {vdd}

* OOK source: 3 us of space, a 10 us mark, then a 10 us space
xsource src 0 rfsource prf_dbm=-50 tsettle=0 tspace=3u tmark=10u
xcoil src rfin coil
xpad rfin 0 pad

xdut rfin vdd 0 dout instar_afe
xload dbuf dout vddd 0 sg13g2_buf_1

* Guide the operating point
* The picoampere nodes of the pseudo-resistors let Newton stop on false points (the
* detector gates float when vpr sits high), and the comparator has a second, high state.
* Start from the quiet receiver's own solution with dout low.
.include nodesets.sp
.nodeset v(dout)=0


* Sample dout late in each bit
* The transient starts from the operating point, the settled state of a quiet
* receiver. The trapezoidal rule keeps the tank's amplitude where gear damps it by a
* few percent. The detector gates hang on 28 GOhm, so whatever charge Newton leaves
* behind stays there: its current tolerance is reltol times the gate's carrier current
* of about 4 uA. At reltol 1e-4 the gate climbed 0.07 mV/us through the mark and held
* det - rep 0.64 mV high after it; at 1e-5 it still held 0.09 mV, 5 mV at the slicer.
* Newton runs to reltol 1e-6. The truncation-error limit scales as reltol times trtol:
* trtol 700 would keep that of reltol 1e-4 and trtol 7, and 1000 takes 15% fewer steps
* to fit the run in 6 minutes on one core. On a 2 us mark the detector step then reads
* 0.91 mV against 0.93 mV at trtol 700 and 0.94 mV with chgtol 1e-16.
* At this reltol Newton converges slowly on the picoampere nodes: from the guesses the
* operating point took more than 1000 iterations at slow, and more than 5000 at tt once T
* was raised to 10.6 mV, so 20000 are allowed. At ss, 1.08 V, 70 C on the drawn core it
* did not converge at all until vntol was raised to 10 uV, far below the millivolt
* figures read here; the current tolerance, which sets the gate charge, is unchanged.
* Short of convergence it falls to gmin stepping, which lands on the false point with
* the detector gates at vss.
.control
set num_threads=1
option method=trap reltol=1e-6 vntol=1e-5 trtol=1000 itl1=20000
save v(xdut.det) v(xdut.rep) v(xdut.out) v(xdut.mir) v(xdut.outp) v(xdut.outn) v(xdut.gout) v(xdut.gmir) v(dout) v(vdd)
tran 10n 23u

* Read the detector step
* det - rep carries about 0.27 mV peak to peak of carrier, so the step is read as the mean
* over the last microsecond of the first space and of the mark, not at an instant.
let detector = 1e3 * (v(xdut.det) - v(xdut.rep))
meas tran det_space_mv avg detector from=2u to=3u
meas tran det_mark_mv avg detector from=12u to=13u
let step_mv = det_mark_mv - det_space_mv
print step_mv

* det at rest shows a false operating point (near 0 V instead of 0.19 V)
meas tran det_rest_v find v(xdut.det) at=1u
meas tran space1_v find v(dout) at=2.5u
meas tran mark_v find v(dout) at=12.5u
meas tran space2_v find v(dout) at=22.5u
let slicer = 1e3 * (v(xdut.outp) - v(xdut.outn))
meas tran slicer_space_mv find slicer at=2.5u
meas tran slicer_mark_mv find slicer at=12.5u
* Mark edges are at 3 us and 13 us
meas tran t_rise when v(dout)=0.6 rise=1
meas tran t_fall when v(dout)=0.6 fall=1
let half = mean(v(vdd)) / 2
let errors = (space1_v gt half) + (mark_v lt half) + (space2_v gt half)
print det_rest_v slicer_space_mv slicer_mark_mv errors

* Keep a coarse copy for the plot
linearize v(xdut.det) v(xdut.rep) v(xdut.out) v(xdut.mir) v(xdut.outp) v(xdut.outn) v(xdut.gout) v(xdut.gmir) v(dout)
wrdata rx_wave.txt v(xdut.det) v(xdut.rep) v(xdut.out) v(xdut.mir) v(xdut.outp) v(xdut.outn) v(xdut.gout) v(xdut.gmir) v(dout)
.endc
.end
