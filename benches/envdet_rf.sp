* Envelope detector on an OOK carrier at -50 dBm
.include ../ip/core.sp

* Source, coil, pad and match capacitor
xsource source 0 rfsource prf_dbm=-50 tsettle=0.5u tspace=1.5u tmark=2.5u
xcoil source rfin coil
xpad rfin 0 pad
xcm rfin 0 cap_cmim w=12.7u l=12.7u
cwrf rfin 0 15f

* Drawn core and bias
* The gate is probed under its extracted name (xcore.xdet_gate), since it is the
* tank's own node and no port of the core.
vsense rfin rfdet 0
xcore rfdet det rep out mir vgb vbn vbp vpr vdd 0 core
xbias vbn vbp vgb vref vthr vpr vdd 0 bias

* Guide the operating point
* The picoampere nodes of the pseudo-resistors let Newton stop on false points, or fall
* back to a transient operating point that leaves the detector gates unsettled. Start
* from the receiver's own solution.
.include nodesets_core.sp
* With mismatch at slow, Newton from these guesses can need several hundred iterations;
* short of them ngspice falls to gmin stepping and the false point.
.options itl1=5000
vdd vdd 0 {vdd}

.include benches/parts/rfsource.sp
.include benches/parts/coil.sp
.include benches/parts/pad.sp

.control
set num_threads=1

* Print the resting levels
op
let det_v = v(det)
let rep_v = v(rep)
let vgb_v = v(vgb)
let gate_shift_mv = 1000*(v(xcore.xdet_gate) - v(vgb))
print det_v rep_v vgb_v gate_shift_mv

* Take the gate load from the current through the DC block
ac lin 1 868meg 868meg
let cgg_ff = 1e15*abs(i(vsense))/(2*pi*868e6*abs(v(xcore.xdet_gate)))
print cgg_ff

* Run a space and a mark
* The detector gates hang on 28 GOhm, so the charge that Newton leaves on them at each step
* stays there and adds up. At gear, reltol 1e-4 and 20 ps the gate climbed about 0.06 mV/us
* with the carrier, and faster at 10 ps. Newton therefore runs to reltol 1e-6 as in rx.
* The trapezoidal rule shifts the tank's resonance by a share that grows with the square of
* the step, which moves the step most at slow and fast, where the carrier sits on the
* tank's slope: at slow it read 2.7% lower at 40 ps than with the finer steps of the
* default trtol, so the step is held at 20 ps. trtol 1000 keeps it there, because at the
* default of 7 the truncation-error limit at this reltol cuts it several times over.
save v(det) v(rep) v(xcore.xdet_gate)
option method=trap reltol=1e-6 vntol=1e-5 trtol=1000 itl1=20000
tran 20p 4.5u 0 20p
let diff = v(det) - v(rep)
meas tran space_v avg diff from=1.5u to=2u
meas tran mark_v avg diff from=4u to=4.5u
meas tran gate_hi max v(xcore.xdet_gate) from=4.3u to=4.5u
meas tran gate_lo min v(xcore.xdet_gate) from=4.3u to=4.5u
let step_mv = 1000*(mark_v - space_v)
let gate_mv = 500*(gate_hi - gate_lo)
print gate_mv step_mv
.endc
.end
