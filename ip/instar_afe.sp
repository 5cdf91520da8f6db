* Instar analog front end
.include core.sp

.subckt instar_afe rfin vdd vss dout
xbias vbn vbp vgb vref vthr vpr vdd vss bias
xcore rfin det rep out mir vgb vbn vbp vpr vdd vss core
xcm rfin vss cap_cmim w=12.7u l=12.7u $ L-match shunt, 0.24 pF with the 84 nH coil and the drawn detector path, whose gate carries 20.7 fF of wiring; resonance 844 MHz slow, 868 tt, 894 fast in match_ac
xacc out mir outp outn vref vthr vpr vbn dout spaceon hold vdd vss accouple
xloop out mir spaceon hold vgb vpr vbn vbp vdd vss offsetloop
xgain outp outn gout gmir vbp vdd vss gainstage
xcmp gout gmir dout vbp vdd vss comparator

* Estimate wire loads
cwrf rfin vss 15f $ pad to the match capacitor and the detector's DC block
cwout out vss 3f $ preamp output to the coupling and the offset loop
cwmir mir vss 3f
cwoutp outp vss 3f
cwoutn outn vss 3f
cwgout gout vss 3f
cwgmir gmir vss 3f
cwdout dout vss 20f $ runs to the correlator and back to the coupling switches
cwvbn vbn vss 10f $ bias lines cross the macro
cwvbp vbp vss 10f
cwvgb vgb vss 10f
cwvref vref vss 10f
cwvthr vthr vss 10f
cwvpr vpr vss 10f
.ends instar_afe
