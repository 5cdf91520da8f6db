* Core gain from the drawn detectors
.include ../ip/bias.sp
.include ../ip/core.sp
.include parts/coil.sp
.include parts/pad.sp

vsup vdd 0 {vdd}

* RF port as in the receiver
vsig open 0 dc 0 ac 1
rsig open src 50
xcoil src rfin coil
xpad rfin 0 pad

* Bias and detector core
xbias vbn vbp vgb vref vthr vpr vdd 0 bias
xcore rfin det rep out mir vgb vbn vbp vpr vdd 0 core

* Guide the operating point
* Start from the receiver's own solution, under the drawn core's extracted names.
.include nodesets_core.sp
.options itl1=5000

* Read the rest point and the gain from det - rep to out
.control
op
let det_v = v(det)
let out_mir_mv = 1e3 * (v(out) - v(mir))
print det_v out_mir_mv
ac lin 3 1k 100k
let gain = mag(v(out) / (v(det) - v(rep)))
let adm_db = db(gain[0])
print adm_db
.endc
.end
