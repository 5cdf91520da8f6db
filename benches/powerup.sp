* Coupling after power-up with dout held high
.include ../ip/instar_afe.sp
.include parts/pad.sp

* Schedule in us
* The supply ramps up in 20 us while a bench pMOS holds dout high, as a comparator that
* wakes high would. The hold lets go over 5 us from 100 us, since a sharper release stopped
* the slow run with too small a timestep, and a 10 us mark follows every 100 us.
.param ramp=20u release=100u first=200u period=100u marks=100 amp=1m
.param stop={first + marks*period} origin=0
.csparam origin={origin}
.csparam release={release}
.csparam first={first}
.csparam period={period}
.csparam marks={marks}
.csparam stop={stop}

* Supply ramp
vramp vdd 0 pwl(0 0 {ramp} {vdd})
vdig vddd 0 pwl(0 0 {ramp} {vdd})

* Hold dout high
vhold holdgate 0 pwl(0 0 {release} 0 {release + 5u} {vdd})
xhold dout holdgate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4

* Marks at baseband
* amp is peak to peak at rfin, about 0.8 mV at det, the weakest corner's -50 dBm step.
vsig open 0 pulse({-amp/2} {amp/2} {first} 0.2u 0.2u 10u {period})
rsig open src 50
rcoil src rfin 22.9
xpad rfin 0 pad

xdut rfin vdd 0 dout instar_afe
xload dbuf dout vddd 0 sg13g2_buf_1

.options chgtol=1e-18 abstol=1e-14 itl1=5000

.control
set num_threads=1
save v(dout) v(vdd) v(xdut.outp) v(xdut.outn) v(xdut.vref) v(xdut.vthr)
tran 0.5u $&stop 0 1u
let slicer = v(xdut.outp) - v(xdut.outn)
let outp_ret = v(xdut.outp) - v(xdut.vref)
let outn_ret = v(xdut.outn) - v(xdut.vthr)
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.txt v(dout) v(vdd) slicer outp_ret outn_ret
let origin_us = 1e6*origin
let release_us = 1e6*release
let first_us = 1e6*first
let period_us = 1e6*period
let mark_count = marks
print origin_us release_us first_us period_us mark_count
.endc
.end
