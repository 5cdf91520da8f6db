* Detector and replica on one carrier
.include ../ip/envdet.sp
.include ../ip/preamp.sp
.include parts/rfsource.sp
.include parts/coil.sp
.include parts/pad.sp

vdd vdd 0 {vdd}

* Equal sources, coils, pads and match capacitors on both DC blocks
xsourced srcd 0 rfsource prf_dbm=-50 tsettle=0.5u tspace=1.5u tmark=2.5u
xcoild srcd rfd coil
xpadd rfd 0 pad
xcmd rfd 0 cap_cmim w=12.7u l=12.7u
cwrfd rfd 0 15f
xsourcer srcr 0 rfsource prf_dbm=-50 tsettle=0.5u tspace=1.5u tmark=2.5u
xcoilr srcr rfr coil
xpadr rfr 0 pad
xcmr rfr 0 cap_cmim w=12.7u l=12.7u
cwrfr rfr 0 15f

* Bias, detectors and preamp
* The drawn core ties the replica's DC block to vss, so the blocks are instantiated from
* their schematics here, with the replica's DC block on its own source.
xbias vbn vbp vgb vref vthr vpr vdd 0 bias
xdet rfd det vgb vbn vpr hold vdd 0 envdet
xrep rfr rep vgb vbn vpr hold vdd 0 envdet
xpre det rep out mir vbp vdd 0 preamp

* Guide the operating point
.include nodesets_blocks.sp

* Run a space and a mark with the settings of envdet_rf
* Both halves carry the same carrier, so the detector's rectification and any drift of
* the gates are common, and det - rep must stay at its resting value through the mark.
.control
set num_threads=1
option method=trap reltol=1e-6 vntol=1e-5 trtol=1000 itl1=20000
save v(det) v(rep)
tran 20p 4.5u 0 20p
let diff = v(det) - v(rep)
meas tran space_diff avg diff from=1.5u to=2u
meas tran mark_diff avg diff from=4u to=4.5u
meas tran diff_hi max diff from=2u to=4.5u
meas tran diff_lo min diff from=2u to=4.5u
meas tran space_det avg v(det) from=1.5u to=2u
meas tran mark_det avg v(det) from=4u to=4.5u
let null_uv = 1e6*abs(mark_diff - space_diff)
let swing_uv = 1e6*(diff_hi - diff_lo)
let common_mv = 1e3*(mark_det - space_det)
print null_uv swing_uv common_mv
.endc
.end
