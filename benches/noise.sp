* Input-referred noise at the detector node
.include ../ip/instar_afe.sp
.include parts/coil.sp
.include parts/pad.sp

vsup vdd 0 {vdd}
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


* Integrate the slicer noise over the chain's whole band
* The slicer sees noise up to the chain's poles, so the gainstage inputs
* (outp - outn) are integrated from 100 Hz to 10 MHz.
.control
noise v(xdut.outp, xdut.outn) vsig dec 20 100 10meg
setplot noise2
let slicer_mv = onoise_total * 1e3
print slicer_mv

* Write the slicer density for the datasheet
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_slicer.txt onoise_spectrum

* Refer the slicer-side noise to det
* The density at the gainstage inputs is divided by the gain from det - rep to
* that point, on a 100 Hz grid from 1 to 100 kHz.
noise v(xdut.outp, xdut.outn) vsig lin 991 1k 100k
setplot noise3
let density = onoise_spectrum
ac lin 991 1k 100k
let gain = mag((v(xdut.outp) - v(xdut.outn)) / (v(xdut.det) - v(xdut.rep)))
let referred = noise3.density / gain
let vin_uvrms = sqrt(mean(referred * referred) * 99e3) * 1e6
let gain_1k_db = db(gain[0])
let gain_100k_db = db(gain[990])
let density_1k_nv = referred[0] * 1e9
let density_100k_nv = referred[990] * 1e9
print gain_1k_db gain_100k_db density_1k_nv density_100k_nv vin_uvrms

* Write the input-referred density for the datasheet
wrdata noise_input.txt referred gain
.endc
.end
