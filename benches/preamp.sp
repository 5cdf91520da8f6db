* Preamplifier differential gain
.include ../ip/instar_afe.sp
.include parts/coil.sp
.include parts/pad.sp

* Supply and RF port
vsup vdd 0 {vdd}
vdig vddd 0 {vdd}
vsig open 0 dc 0 ac 1
rsig open src 50
xcoil src rfin coil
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
* With mismatch, Newton from these guesses can need several hundred iterations; short
* of them ngspice falls to gmin stepping and the false point.
.options itl1=5000


* Read the gain from det - rep to out
* The drive enters at rfin, so the next stage (coupling and gainstage) loads out
* exactly as in the receiver.
.control
op
let out_v = v(xdut.out)
let mir_v = v(xdut.mir)
let det_v = v(xdut.det)
print out_v mir_v det_v
ac lin 3 1k 100k
* Points are 1 kHz, 50.5 kHz and 100 kHz
let gain = mag(v(xdut.out) / (v(xdut.det) - v(xdut.rep)))
let adm_db = db(gain[0])
let adm_100k_db = db(gain[2])
let rep_share_db = db(mag(v(xdut.rep) / v(xdut.det)))[0]
let coupling = mag((v(xdut.outp) - v(xdut.outn)) / (v(xdut.out) - v(xdut.mir)))
let coupling_k = coupling[0]
print rep_share_db coupling_k adm_100k_db adm_db

* Write the preamp and chain gains for the datasheet
ac dec 20 10 10meg
let preamp = mag(v(xdut.out) / (v(xdut.det) - v(xdut.rep)))
let chain = mag((v(xdut.outp) - v(xdut.outn)) / (v(xdut.det) - v(xdut.rep)))
set wr_singlescale
set wr_vecnames
wrdata gain_curve.txt preamp chain
.endc
.end
