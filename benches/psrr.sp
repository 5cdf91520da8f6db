* Supply rejection referred to the detector node
.include ../ip/instar_afe.sp
.include parts/coil.sp
.include parts/pad.sp

* Supply with its source resistance
vsup vsupply 0 dc {vdd} ac 0
rsup vsupply vdd 2
vdig vddd 0 {vdd}
vsig open 0 dc 0 ac 1
rsig open src 50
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


* Compare signal and supply gains to the slicer
* Both are taken at the gainstage inputs (outp - outn), so the rejection of the
* coupling and its returns counts too.
.control
op
let out_mir_mv = 1e3 * (v(xdut.out) - v(xdut.mir))
print out_mir_mv

* Check that the offset loop's held nodes sit at their sense nodes
* On the false operating point they rest about 0.3 V under out and mir, where the loop's
* pair runs in triode and shunts out to mir, so out - mir reads small.
let gap_out = abs(v(xdut.xloop.heldo) - v(xdut.out))
let gap_mir = abs(v(xdut.xloop.heldm) - v(xdut.mir))
let held_gap_mv = 1e3 * (gap_out + gap_mir + abs(gap_out - gap_mir)) / 2
print held_gap_mv

ac dec 20 10k 200k
let signal_gain = mag((v(xdut.outp) - v(xdut.outn)) / (v(xdut.det) - v(xdut.rep)))
alter vsig acmag = 0
alter vsup acmag = 1
ac dec 20 10k 200k
let supply_gain = mag(v(xdut.outp) - v(xdut.outn))
let rejection = db(ac1.signal_gain) - db(supply_gain)
let psrr_db = vecmin(rejection)
let signal_gain_db = db(ac1.signal_gain[0])
let supply_gain_10k_db = db(supply_gain[0])
let supply_gain_200k_db = db(supply_gain[length(supply_gain) - 1])
print signal_gain_db supply_gain_10k_db supply_gain_200k_db psrr_db

* Write the rejection for the datasheet
set wr_singlescale
set wr_vecnames
let signal = ac1.signal_gain
wrdata psrr_curve.txt rejection signal supply_gain
.endc
.end
