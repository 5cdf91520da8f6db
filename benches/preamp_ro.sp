* Preamplifier output resistances
.include ../ip/envdet.sp
.include ../ip/preamp.sp

* Detector, replica, bias and preamp
* The detectors are driven at their rf ports, so det and rep carry their real DC
* levels and the preamp sees them as in the receiver. They are the schematics, because
* the drawn core's inner devices are renumbered.
vsig rfdet 0 dc 0 ac 1
xdet rfdet det vgb vbn vpr hold vdd 0 envdet
xrep 0 rep vgb vbn vpr hold vdd 0 envdet
xbias vbn vbp vgb vref vthr vpr vdd 0 bias
xpre det rep out mir vbp vdd 0 preamp
cwdet det 0 4f
cwrep rep 0 4f
cwout out 0 3f
cwmir mir 0 3f

* Probe current into out
iprobe 0 out dc 0 ac 0

* Guide the operating point
* The picoampere nodes of the pseudo-resistors let Newton stop on false points, or fall
* back to a transient operating point that leaves the detector gates unsettled. Start
* from the receiver's own solution.
.include nodesets_blocks.sp
.options itl1=5000
vdd vdd 0 {vdd}

.control
set num_threads=1

* Read the resting levels
op
let det_v = v(det)
let out_v = v(out)
let mir_v = v(mir)
let tail_v = v(xpre.tail)
let vref_v = v(vref)
let vthr_v = v(vthr)
print det_v out_v mir_v tail_v vref_v vthr_v

* Combine the device conductances
* ro2 is 1/gds of the output-side pair device. ro4 is the output-side mirror stack
* seen at out: the upper device with the lower one as its source degeneration,
* ro4 = ra (1 + (gma + gmba) rb) + rb with ra, rb = 1/gds.
let ra = 1 / @n.xpre.xm4a.nsg13_lv_nmos[gds]
let rb = 1 / @n.xpre.xm4b.nsg13_lv_nmos[gds]
let gma = @n.xpre.xm4a.nsg13_lv_nmos[gm] + @n.xpre.xm4a.nsg13_lv_nmos[gmb]
let ro2_meg = 1e-6 / @n.xpre.xm2.nsg13_lv_pmos[gds]
let ro4_meg = 1e-6 * (ra * (1 + gma * rb) + rb)
let ro_ratio = ro2_meg / ro4_meg
let gm1_us = 1e6 * @n.xpre.xm2.nsg13_lv_pmos[gm]
let gm3_us = 1e6 * @n.xpre.xm3a.nsg13_lv_nmos[gm]
let vds4_v = v(out) - v(xpre.mid4)
let vsd2_v = v(xpre.tail) - v(out)
let rout_sum_meg = ro2_meg * ro4_meg / (ro2_meg + ro4_meg)
print gm1_us gm3_us vds4_v vsd2_v ro2_meg ro4_meg ro_ratio rout_sum_meg

* Read the gain at 1 kHz
ac lin 1 1k 1k
let adm_1k_db = db(mag(v(out) / (v(det) - v(rep))))
print adm_1k_db

* Check the sum against a current injected at out
* With the detectors quiet, out sees ro2 in parallel with ro4.
alter vsig acmag = 0
alter iprobe acmag = 1
ac lin 1 1k 1k
let rout_meg = 1e-6 * mag(v(out))
print rout_meg
.endc
.end
