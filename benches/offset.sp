* Detector and preamplifier offset
.include ../ip/core.sp
.include parts/coil.sp
.include parts/pad.sp

vsup vdd 0 {vdd}

* Baseband ramp at rfin
* A slow ramp passes the DC block to the detector gate (the gate network's time
* constant is tens of ms), so det sweeps about 15 mV either side of its rest
* while rep stays put.
vsig open 0 pwl(0 0 50u 0 550u -25m 1550u 25m)
rsig open src 50
xcoil src rfin coil
xpad rfin 0 pad
xcm rfin 0 cap_cmim w=12.7u l=12.7u

* Bias and detector core
* The coupling capacitors that follow out and mir draw no DC current, and the
* ramp is far below the preamp pole, so the core alone sets the balance point.
xbias vbn vbp vgb vref vthr vpr vdd 0 bias
xcore rfin det rep out mir vgb vbn vbp vpr vdd 0 core

* Guide the operating point
* The picoampere nodes of the pseudo-resistors let Newton stop on false points, or fall
* back to a transient operating point that leaves the detector gates unsettled. Start
* from the receiver's own solution.
.include nodesets_core.sp
* With mismatch at slow, Newton from these guesses can need several hundred iterations;
* short of them ngspice falls to gmin stepping and the false point. One slow sample
* converges only with vntol at 10 uV, far below the millivolt offsets read here, and one tt
* sample only with 20000 iterations.
.options itl1=20000 vntol=1e-5

.tran 1u 1550u

* Find the balance point
* Untrimmed offset at det is the signal det - rep must carry, from its rest, to
* bring out level with mir, as a matched circuit rests.
.meas tran det_rest_v find v(det) at=40u
.meas tran rest_mv find par('1e3*(v(det)-v(rep))') at=40u
.meas tran out_mir_rest_mv find par('1e3*(v(out)-v(mir))') at=40u
.meas tran t_balance when v(out)=v(mir) td=560u
.meas tran balance_mv find par('1e3*(v(det)-v(rep))') when v(out)=v(mir) td=560u
.meas tran vos_mv param='abs(balance_mv-rest_mv)'
.end
