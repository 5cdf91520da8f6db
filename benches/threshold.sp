* Slicer trips against the threshold resistor

* Preamp stand-in
* Two sources swing out and mir in opposite directions about their rest level, each
* through the preamp's output resistance and its 0.27 pF pole capacitor. The ramp
* climbs 60 mV in 600 us, then falls back, slow enough that the comparator's delay
* moves the read trip by well under 0.1 mV.
.param vcm=0.34 rout=4.4meg
vsup vdd 0 {vdd}
vdig vddd 0 {vdd}
vdrive drive 0 pwl(0 0 50u 0 650u 60m 1250u -20m 1400u -20m)
bout srcout 0 v={vcm} + v(drive)/2
bmir srcmir 0 v={vcm} - v(drive)/2
rout srcout out {rout}
rmir srcmir mir {rout}
cout out 0 0.27p
cmir mir 0 0.27p

* Bias, coupling, gainstage and comparator as in the receiver
xbias vbn vbp vgb vref vthr vpr vdd 0 bias
xacc out mir outp outn vref vthr vpr vbn dout spaceon hold vdd 0 accouple
xgain outp outn gout gmir vbp vdd 0 gainstage
xcmp gout gmir dout vbp vdd 0 comparator
xload dbuf dout vddd 0 sg13g2_buf_1
cwoutp outp 0 3f
cwoutn outn 0 3f
cwgout gout 0 3f
cwgmir gmir 0 3f
cwdout dout 0 20f
cwvref vref 0 10f
cwvthr vthr 0 10f
cwvpr vpr 0 10f

* Guide the operating point
* Start from the receiver's own solution with dout low. From zero Newton can land on
* a bias point with the coupling nodes far from their returns.
.include nodesets_slicer.sp
.nodeset v(dout)=0
.options itl1=5000 chgtol=1e-18 abstol=1e-14

.control
set num_threads=1

* Rest point with the space path closed
op
let t_mv = 1e3*(v(vthr) - v(vref))
let rest_mv = 1e3*(v(outp) - v(outn))
let outp_mv = 1e3*(v(outp) - v(vref))
let outn_mv = 1e3*(v(outn) - v(vthr))
let dout_rest_v = v(dout)
let vref_v = v(vref)
let vpr_v = v(vpr)
print t_mv rest_mv outp_mv outn_mv dout_rest_v vref_v vpr_v

* Ramp through both trips
save v(outp) v(outn) v(dout) v(vdd)
tran 0.2u 1400u 0 0.5u
let slicer = 1e3*(v(outp) - v(outn))
let half = v(vdd)[0]/2
meas tran t_rise when v(dout)=half rise=1
meas tran t_fall when v(dout)=half fall=1
meas tran trip_rise_mv find slicer at=t_rise
meas tran trip_fall_mv find slicer at=t_fall
let trip_centre_mv = (trip_rise_mv + trip_fall_mv)/2
let hysteresis_mv = trip_rise_mv - trip_fall_mv
let error_mv = abs(trip_centre_mv)
let edge_rise_us = 1e6*t_rise
let edge_fall_us = 1e6*t_fall
print edge_rise_us edge_fall_us trip_rise_mv trip_fall_mv trip_centre_mv hysteresis_mv error_mv
.endc
.end
