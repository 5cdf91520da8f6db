* Droop of a 16-mark burst
.include ../ip/instar_afe.sp
.include parts/pad.sp

* Baseband burst at rfin
* The operating point is taken at the space level, and 200 us of spaces precede 16 marks.
* Over the 160 us burst the detector gate's own high-pass droops by about 0.4%.
.param amp=0.6m
vsup vdd 0 {vdd}
vdig vddd 0 {vdd}
vsig open 0 pwl(0 {-amp/2} 200u {-amp/2} 200.5u {amp/2} 360u {amp/2} 360.5u {-amp/2})
rsig open src 50
* Stand in for the coil at baseband
* Below 1 MHz the 84 nH coil is its 22.9 ohm series resistance (0.5 ohm of reactance at
* 1 MHz), and its inductance only slows these millisecond runs.
rcoil src rfin 22.9
xpad rfin 0 pad

* Receiver with its correlator input load
xdut rfin vdd 0 dout instar_afe
xload dbuf dout vddd 0 sg13g2_buf_1

* Guide the operating point
* The picoampere nodes of the pseudo-resistors let Newton stop on false points (the
* detector gates float when vpr sits high), and the comparator has a second, high state.
* Start from the quiet receiver's own solution with dout low.
.include nodesets.sp
.nodeset v(dout)=0


* Tighten charge and current tolerances
* The switched coupling nodes hold only femtocoulombs, below the default chgtol, and the
* source current at baseband is picoamperes, below the default abstol.
.options chgtol=1e-18 abstol=1e-14

.control
save v(xdut.outp) v(xdut.outn) v(dout)
tran 0.5u 400u 0 1u

* Compare the first and last marks with the space before
let diff = v(xdut.outp) - v(xdut.outn)
meas tran space_level find diff at=199u
meas tran first_mark find diff at=209.5u
meas tran last_mark find diff at=359.5u
meas tran dout_burst_min min v(dout) from=210u to=359u
meas tran dout_space_max max v(dout) from=100u to=199u
let s_mv = 1e3*(first_mark - space_level)
let droop_pct = 100*(first_mark - last_mark)/(first_mark - space_level)
print s_mv droop_pct dout_burst_min dout_space_max
.endc
.end
