* Preamplifier output headroom
.include ../ip/envdet.sp
.include ../ip/preamp.sp
.include parts/coil.sp
.include parts/pad.sp

vsup vdd 0 {vdd}
rsig src 0 50
xcoil src rfin coil
xpad rfin 0 pad
xcm rfin 0 cap_cmim w=12.7u l=12.7u

* Bias, detectors and preamp
* The coupling capacitors that follow out and mir draw no DC current, so the
* operating point needs only the bias and the core's blocks. They are instantiated
* from their schematics here, because the drawn core's inner devices are renumbered.
xbias vbn vbp vgb vref vthr vpr vdd 0 bias
xdet rfin det vgb vbn vpr hold vdd 0 envdet
xrep 0 rep vgb vbn vpr hold vdd 0 envdet
xpre det rep out mir vbp vdd 0 preamp

* Guide the operating point
* The picoampere nodes of the pseudo-resistors let Newton stop on false points, or fall
* back to a transient operating point that leaves the detector gates unsettled. Start
* from the receiver's own solution.
.include nodesets_blocks.sp
* With mismatch at slow, Newton from these guesses can need several hundred iterations;
* short of them ngspice falls to gmin stepping and the false point.
.options itl1=5000

* Read VSD - VSDsat of the output-side devices
* xm4b is the lower half of the mirror stack and runs in triode by design.
.control
op
let margin_pair_mv = 1e3 * (abs(@n.xpre.xm2.nsg13_lv_pmos[vds]) - abs(@n.xpre.xm2.nsg13_lv_pmos[vdss]))
let margin_mirror_mv = 1e3 * (abs(@n.xpre.xm4a.nsg13_lv_nmos[vds]) - abs(@n.xpre.xm4a.nsg13_lv_nmos[vdss]))
let margin_tail_mv = 1e3 * (abs(@n.xpre.xm5.nsg13_lv_pmos[vds]) - abs(@n.xpre.xm5.nsg13_lv_pmos[vdss]))
let out_v = v(out)
let mir_v = v(mir)
let det_v = v(det)
let least = vecmin(margin_pair_mv)
if margin_mirror_mv < least
  let least = margin_mirror_mv
end
if margin_tail_mv < least
  let least = margin_tail_mv
end
let headroom_mv = least
print det_v out_v mir_v margin_pair_mv margin_mirror_mv margin_tail_mv headroom_mv
.endc
.end
