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
* receiver. Steps of 29 ps give 40 points a carrier cycle, and the trapezoidal rule
* keeps the tank's amplitude where gear damps it by a few percent.
.control
option method=trap
save v(xdut.det) v(xdut.rep) v(xdut.out) v(xdut.mir) v(xdut.outp) v(xdut.outn) v(xdut.gout) v(xdut.gmir) v(dout) v(vdd)
tran 10n 23u 0 29p
meas tran space1_v find v(dout) at=2.5u
meas tran mark_v find v(dout) at=12.5u
meas tran space2_v find v(dout) at=22.5u
let detector = 1e3 * (v(xdut.det) - v(xdut.rep))
let slicer = 1e3 * (v(xdut.outp) - v(xdut.outn))
meas tran det_space_mv find detector at=2.5u
meas tran det_mark_mv find detector at=12.5u
meas tran slicer_space_mv find slicer at=2.5u
meas tran slicer_mark_mv find slicer at=12.5u
* Mark edges are at 3 us and 13 us
meas tran t_rise when v(dout)=0.6 rise=1
meas tran t_fall when v(dout)=0.6 fall=1
let half = mean(v(vdd)) / 2
let errors = (space1_v gt half) + (mark_v lt half) + (space2_v gt half)
let step_mv = det_mark_mv - det_space_mv
print step_mv slicer_space_mv slicer_mark_mv errors

* Keep a coarse copy for the plot
linearize v(xdut.det) v(xdut.rep) v(xdut.out) v(xdut.mir) v(xdut.outp) v(xdut.outn) v(dout)
wrdata rx_wave.txt v(xdut.det) v(xdut.rep) v(xdut.out) v(xdut.mir) v(xdut.outp) v(xdut.outn) v(dout)
.endc
.end
