* Coupling after a brown-out with dout held high
.include ../ip/instar_afe.sp
.include parts/pad.sp

* Schedule
* From the quiet operating point the supply falls to 0.5 V at 100 us, stays there for
* 200 us and is back at 310 us, the origin of the reported times. A bench pMOS holds dout
* high from the start of the dip until 50 us after the supply is back, and a 10 us mark
* follows every 100 us from 100 us after it.
.param dip=100u low=0.5 hold=200u edge=5u
.param origin={dip + 2*edge + hold} release={origin + 50u} first={origin + 100u} period=100u marks=100 amp=1m
.param stop={first + marks*period}
.csparam origin={origin}
.csparam release={release}
.csparam first={first}
.csparam period={period}
.csparam marks={marks}
.csparam stop={stop}

* Supply with the dip
vdip vdd 0 pwl(0 {vdd} {dip} {vdd} {dip + edge} {low} {dip + edge + hold} {low} {origin} {vdd})
vdig vddd 0 pwl(0 {vdd} {dip} {vdd} {dip + edge} {low} {dip + edge + hold} {low} {origin} {vdd})

* Hold dout high
vhold holdgate 0 pwl(0 {vdd} {dip} {vdd} {dip + 0.1u} 0 {release} 0 {release + 5u} {vdd})
xhold dout holdgate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4

* Marks at baseband
* amp is peak to peak at rfin, about 0.8 mV at det, the weakest corner's -50 dBm step.
vsig open 0 pulse({-amp/2} {amp/2} {first} 0.2u 0.2u 10u {period})
rsig open src 50
rcoil src rfin 22.9
xpad rfin 0 pad

xdut rfin vdd 0 dout instar_afe
xload dbuf dout vddd 0 sg13g2_buf_1

* Start from the quiet receiver with dout low
.include nodesets.sp
.nodeset v(dout)=0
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
