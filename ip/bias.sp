* Bias generator
.subckt bias vbn vbp vgb vref vthr vpr vdd vss

* Beta multiplier core
xm1 n1 n1 vss vss sg13_lv_nmos w=2u l=2u ng=1 $ IC 0.12 at 100 nA, gm/ID 28.6, deep enough for dVGS = n UT ln 4
xm2 vbp n1 rs vss sg13_lv_nmos w=8u l=2u ng=4 $ four fingers of xm1 (K = 4), same 2 um finger so the ratio holds in weak inversion
xr1 rs vss vss rppd w=0.5u l=1070u $ 0.56 MOhm sets 100 nA; rppd (+170 ppm/K) keeps the current close to PTAT
xm3 n1 vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ the vbp unit, IC 2.0 at 100 nA
xm4 vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ diode of the vbp unit, 100 nA at tt

* Start-up
* The ramp lifts node start through xcs and xms3 pulls vbp low. Once the core runs, xms2
* holds start at vss, so nothing flows but leakage.
xcs vdd start cap_cmim w=18u l=18u $ 0.49 pF, 0.5 nA of lift on a 1 ms ramp
xms2 start n1 vss vss sg13_lv_nmos w=1u l=1u ng=1 $ sinks about 100 nA once started, clears start in a few us
xms3 vbp start vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ kick device, 0.3 nA leakage against 100 nA in the core

* Detector sink bias
xm5a vbnsrc vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ two vbp units in series give 50 nA
xm5b vbn vbp vbnsrc vdd sg13_lv_pmos w=1u l=4u ng=1 $ lower half of the 50 nA stack
xm6 vbn vbn vss vss sg13_lv_nmos w=5u l=10u ng=1 $ one 5 um finger of the detector sink (8 fingers), 50 nA for 400 nA there

* Reference string
xm7 top vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 $ two vbp units, 200 nA into the string
xrs top vthr vss rppd w=0.5u l=1942u $ level shift for vpr, rppd so the shift stays PTAT like n UT ln(ratio)
xrt vthr vref vss rhigh w=0.5u l=19.5u $ T = 10.5 mV at 167 nA, centred in the weakest data eye; rhigh (-2300 ppm/K) against the PTAT current keeps T flat
xrb vref vgb vss rppd w=0.5u l=844u $ vref 72 mV above vgb, 0.417 V at tt
xm10 vgb vgb level vss sg13_lv_nmos w=10u l=1u ng=2 $ two 5 um fingers of the detector (six) at 167 nA, 1.25 times its density, det 0.19 V at tt
xra level vss vss rhigh w=0.5u l=340u $ 1.1 MOhm puts level, and so det, at 0.19 V

* Supply bypass of vbp
* vbp follows vdd to 0.98 at 10 kHz but lags above it, and every pMOS source on vbp then
* sees the ripple as VSG: 2.6% of it at 200 kHz moves the preamp tail, whose common-mode
* current the mirror (pole near 1 MHz) passes on to out. Tying vbp to vdd here holds VSG.
xcvbp vbp vdd cap_cmim w=63.2u l=63.2u $ 6 pF: the preamp tail carries twice the current it did at 4 pF; 4 pF left 46.4 dB at fast over 20 samples

* Pseudo-resistor gate bias
xm8 top vpr vpr vdd sg13_lv_pmos w=20u l=10u ng=20 $ twenty pseudo-resistor units at 31 nA, n-well at vdd like the users
xm9a vpr n1 n9a vss sg13_lv_nmos w=2u l=2u ng=1 $ three xm1 copies in series sink 31 nA
xm9b n9a n1 n9b vss sg13_lv_nmos w=2u l=2u ng=1 $ middle of the stack
xm9c n9b n1 vss vss sg13_lv_nmos w=2u l=2u ng=1 $ bottom of the stack
.ends bias
