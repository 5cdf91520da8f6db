* Space clamp on 50% data
.include ../ip/instar_afe.sp
.include parts/pad.sp

* Baseband pattern at rfin
* A slow voltage at rfin reaches the detector gate through its DC block, so a square wave
* stands in for the detector's mark step. Levels are +-amp/2 about the operating point, so
* the gate's slow high-pass sees no mean. The 16-bit period 1101001011100100 has 8 marks.
.param amp=0.45m
vsup vdd 0 {vdd}
vdig vddd 0 {vdd}
vsig open 0 pwl(0 0 0.5u {amp/2} 10u {amp/2} 10.5u {amp/2} 20u {amp/2} 20.5u {-amp/2} 30u {-amp/2} 30.5u {amp/2}
+ 40u {amp/2} 40.5u {-amp/2} 50u {-amp/2} 50.5u {-amp/2} 60u {-amp/2} 60.5u {amp/2} 70u {amp/2} 70.5u {-amp/2}
+ 80u {-amp/2} 80.5u {amp/2} 90u {amp/2} 90.5u {amp/2} 100u {amp/2} 100.5u {amp/2} 110u {amp/2} 110.5u {-amp/2}
+ 120u {-amp/2} 120.5u {-amp/2} 130u {-amp/2} 130.5u {amp/2} 140u {amp/2} 140.5u {-amp/2} 150u {-amp/2}
+ 150.5u {-amp/2} 160u {-amp/2} 160.5u {amp/2}) r=0.5u
rsig open src 50
* Stand in for the coil at baseband
* Below 1 MHz the 84 nH coil is its 22.9 ohm series resistance (0.5 ohm of reactance at
* 1 MHz), and its inductance only slows these millisecond runs.
rcoil src rfin 22.9
xpad rfin 0 pad

* Receiver with its correlator input load
xdut rfin vdd 0 dout instar_afe
xload dbuf dout vddd 0 sg13g2_buf_1

* Guide the operating point
* The picoampere nodes of the pseudo-resistors let Newton stop on false points (the
* detector gates float when vpr sits high), and the comparator has a second, high state.
* Start from the quiet receiver's own solution with dout low.
.include nodesets.sp
.nodeset v(dout)=0


* Tighten charge and current tolerances
* The switched coupling nodes hold only femtocoulombs, below the default chgtol, and the
* source current at baseband is picoamperes, below the default abstol.
.options chgtol=1e-18 abstol=1e-14

.control
save v(xdut.outp) v(xdut.outn) v(xdut.vref) v(xdut.vthr) v(dout) v(xdut.xcore.xdet_gate)
op
let gate_v = v(xdut.xcore.xdet_gate)
let outp_mv = 1e3*(v(xdut.outp) - v(xdut.vref))
let outn_mv = 1e3*(v(xdut.outn) - v(xdut.vthr))
print gate_v outp_mv outn_mv

* Run to the settled state
* Keep the last 1.6 ms, ten pattern periods, on a 0.5 us grid.
let stop_time = 8m
tran 0.5u $&stop_time 6.4m 1u
linearize
let diff = 1e3*(v(xdut.outp) - v(xdut.outn) - v(xdut.vref) + v(xdut.vthr))
compose pattern values 1 1 0 1 0 0 1 0 1 1 1 0 0 1 0 0
let last = length(time) - 1
let window_start = time[last] - 160u
let window_points = length(time)
print window_start window_points

* Read every bit of the last period
* Levels are read just before the next edge, dout 2 us earlier. The same space bits one
* pattern period sooner and nine periods sooner show how far the level still moves.
let space_sum = 0
let mark_sum = 0
let space_sum_early = 0
let errors = 0
let k = 0
while k < 16
  let level_index = floor((window_start + k*10u + 9.5u - time[0])/0.5u + 0.5)
  let dout_index = floor((window_start + k*10u + 7.5u - time[0])/0.5u + 0.5)
  let early_index = level_index - 2880
  if pattern[k] gt 0.5
    let mark_sum = mark_sum + diff[level_index]
    let errors = errors + (v(dout)[dout_index] lt 0.6)
  else
    let space_sum = space_sum + diff[level_index]
    let space_sum_early = space_sum_early + diff[early_index]
    let errors = errors + (v(dout)[dout_index] gt 0.6)
  end
  let k = k + 1
end
let space_mv = space_sum/8
let mark_mv = mark_sum/8
let s_mv = mark_mv - space_mv
let space_drift_mv = space_mv - space_sum_early/8
let space_err_mv = abs(space_mv)
print space_mv mark_mv s_mv space_drift_mv space_err_mv errors
.endc
.end
