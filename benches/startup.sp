* Bias start-up on 1 us and 1 ms supply ramps
.include ../ip/envdet.sp

* Ramp the two supplies
vrampfast srcfast 0 pwl(0 0 1u {vdd})
rsupfast srcfast vddfast 2
vrampslow srcslow 0 pwl(0 0 1m {vdd})
rsupslow srcslow vddslow 2

* Bias on the 1 us ramp with its loads
xbfast vbnfast vbpfast vgbfast vreffast vthrfast vprfast vddfast 0 bias
xtailfast tailfast vbpfast vddfast vddfast sg13_lv_pmos w=23u l=4u ng=23
vsensefast tailfast tailloadfast 0
xloadfast tailloadfast tailloadfast 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdetfast 0 detfast vgbfast vbnfast vprfast holdfast vddfast 0 envdet
xrepfast 0 repfast vgbfast vbnfast vprfast holdfast vddfast 0 envdet
xcvprfast vprfast 0 cap_cmim w=8.2u l=8.2u
xcvreffast vreffast 0 cap_cmim w=5.8u l=5.8u
xcvthrfast vthrfast 0 cap_cmim w=5.8u l=5.8u

* Bias on the 1 ms ramp with its loads
xbslow vbnslow vbpslow vgbslow vrefslow vthrslow vprslow vddslow 0 bias
xtailslow tailslow vbpslow vddslow vddslow sg13_lv_pmos w=23u l=4u ng=23
vsenseslow tailslow tailloadslow 0
xloadslow tailloadslow tailloadslow 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdetslow 0 detslow vgbslow vbnslow vprslow holdslow vddslow 0 envdet
xrepslow 0 repslow vgbslow vbnslow vprslow holdslow vddslow 0 envdet
xcvprslow vprslow 0 cap_cmim w=8.2u l=8.2u
xcvrefslow vrefslow 0 cap_cmim w=5.8u l=5.8u
xcvthrslow vthrslow 0 cap_cmim w=5.8u l=5.8u

.control
set num_threads=1
save i(vsensefast) i(vsenseslow) v(vddfast) v(vddslow)
tran 20n 1.4m 0 0.5u

* Normalise the tail current to one vbp unit
let ifast = i(vsensefast)/23
let islow = i(vsenseslow)/23
let last = length(time) - 1
let iref_fast = ifast[last]
let iref_slow = islow[last]

* Find the last time outside the 5% band
let outfast = abs(ifast/iref_fast - 1) gt 0.05
let outslow = abs(islow/iref_slow - 1) gt 0.05
let tout_fast = vecmax(time*outfast)
let tout_slow = vecmax(time*outslow)

* Report times after each ramp ends
let t_fast_us = abs(1e6*(tout_fast - 1u)*((tout_fast - 1u) gt 0))
let t_slow_us = abs(1e6*(tout_slow - 1m)*((tout_slow - 1m) gt 0))
let t_start_us = t_fast_us*(t_fast_us ge t_slow_us) + t_slow_us*(t_slow_us gt t_fast_us)
let iref_fast_na = 1e9*iref_fast
let iref_slow_na = 1e9*iref_slow
let tout_fast_us = 1e6*tout_fast
let tout_slow_us = 1e6*tout_slow
print iref_fast_na iref_slow_na tout_fast_us tout_slow_us t_fast_us t_slow_us
print t_start_us
.endc
.end
