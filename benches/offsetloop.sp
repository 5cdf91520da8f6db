* Offset loop gate and hold through data
.include ../ip/instar_afe.sp
.include parts/pad.sp

* Baseband data at rfin
* 200 us of spaces, a 16-mark burst, three single marks each after eight spaces (the longest
* run of spaces in PRBS-9 data), then idle. The loop must hold through all of it, and sense
* again once the receiver has been idle for a while.
.param amp=0.6m
vsup vdd 0 {vdd}
vdig vddd 0 {vdd}
vsig open 0 pwl(0 {-amp/2} 200u {-amp/2} 200.5u {amp/2} 360u {amp/2} 360.5u {-amp/2}
+ 440u {-amp/2} 440.5u {amp/2} 450u {amp/2} 450.5u {-amp/2}
+ 530u {-amp/2} 530.5u {amp/2} 540u {amp/2} 540.5u {-amp/2}
+ 620u {-amp/2} 620.5u {amp/2} 630u {amp/2} 630.5u {-amp/2})
rsig open src 50
* Stand in for the coil at baseband
* Below 1 MHz the 84 nH coil is its 22.9 ohm series resistance.
rcoil src rfin 22.9
xpad rfin 0 pad

* Receiver with its correlator input load
xdut rfin vdd 0 dout instar_afe
xload dbuf dout vddd 0 sg13g2_buf_1

* Guide the operating point
.include nodesets.sp
.nodeset v(dout)=0

* Tighten charge and current tolerances
* The held nodes move by microvolts on 2 pF, below the default chgtol.
.options chgtol=1e-18 abstol=1e-14

.control
save v(xdut.xloop.heldo) v(xdut.xloop.heldm) v(xdut.xloop.idle) v(vdd)
tran 0.5u 4m 0 2u

* Compare the held difference before the data and after it
let held = v(xdut.xloop.heldo) - v(xdut.xloop.heldm)
meas tran held_before find held at=199u
meas tran held_after find held at=700u
let held_drift_uv = 1e6*(held_after - held_before)

* Check that the loop stays open through the data, and when it closes again
let half = v(vdd)[0]/2
meas tran idle_data_max max v(xdut.xloop.idle) from=210u to=640u
meas tran t_idle when v(xdut.xloop.idle)=$&half rise=1 from=640u
let idle_delay_ms = 1e3*(t_idle - 630.5u)
print held_drift_uv idle_data_max idle_delay_ms
.endc
.end
