* L-match from the 50 ohm source to the detector gate
.include ../ip/core.sp

* Source, coil, pad and match capacitor
xsource source 0 rfsource
xcoil source rfin coil
xpad rfin 0 pad
xcm rfin 0 cap_cmim w=12.7u l=12.7u
cwrf rfin 0 15f

* Drawn core and bias
* The gate is probed under its extracted name (xcore.xdet_gate), since it is the
* tank's own node and no port of the core.
xbias vbn vbp vgb vref vthr vpr vdd 0 bias
xcore rfin det rep out mir vgb vbn vbp vpr vdd 0 core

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

* Read the rest point
* On the false point the gates sit at vss with another Cgg, and the resonance still lands
* in its band, so det is printed for a row of its own.
op
let det_v = v(det)
print det_v

save v(xcore.xdet_gate) v(rfin)
ac lin 401 700meg 1000meg

* Find the peak of the gate response
let gain = abs(v(xcore.xdet_gate))
let slope = deriv(gain)
meas ac f_peak when slope=0 fall=1
let f_res_mhz = f_peak/1e6
let peak_db = 20*log10(vecmax(gain))

* Read the gain at the carrier
meas ac gain_868 find gain at=868meg
let gain_db = 20*log10(gain_868)
print f_res_mhz peak_db gain_db
.endc
.end
