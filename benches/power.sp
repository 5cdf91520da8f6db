* Idle analog power
.include ../ip/instar_afe.sp
.include parts/coil.sp
.include parts/pad.sp

* Analog supply apart from the correlator load
vsup vdd 0 {vdd}
vdig vddd 0 {vdd}

* Quiet RF port
rsig src 0 50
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
* With mismatch, Newton from these guesses can need several hundred iterations; short
* of them ngspice falls to gmin stepping and the false point.
.options itl1=5000


* Average over 40 us after 10 us
.tran 20n 50u
.meas tran isup avg i(vsup) from=10u to=50u
.meas tran p_uw param='-isup*vdd*1e6'
.meas tran i_ua param='-isup*1e6'
.meas tran dout_idle max v(dout) from=10u to=50u
.end
