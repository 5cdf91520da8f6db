* Corner of the AC coupling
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

* The comparator rests low, so the strong space path is on during this sweep.
.control
op
let vref_v = v(xdut.vref)
let vthr_v = v(xdut.vthr)
let outp_mv = 1e3*(v(xdut.outp) - v(xdut.vref))
let outn_mv = 1e3*(v(xdut.outn) - v(xdut.vthr))
let gate_v = v(xdut.xcore.xdet_gate)
let det_v = v(xdut.det)
print vref_v vthr_v outp_mv outn_mv gate_v det_v

* Sweep the coupling ratio
ac dec 20 0.1 100k
let ratio = mag((v(xdut.outp) - v(xdut.outn)) / (v(xdut.out) - v(xdut.mir)))
meas ac k_1k find ratio at=1k
let corner_level = k_1k/sqrt(2)
meas ac corner_hz when ratio=corner_level rise=1
meas ac k_10 find ratio at=10
print k_1k k_10 corner_hz
.endc
.end
