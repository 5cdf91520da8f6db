* Envelope detector
.subckt envdet rf out vgb vbn vpr hold vdd vss

* DC block and follower
xcdc gate rf cap_cmim w=31.6u l=31.6u $ 1.5 pF, 24 times the gate load; top plate on the gate, so the bottom plate's 14 fF to substrate loads rf, not the gate
xmd rail gate out vss sg13_lv_nmos w=30u l=1u ng=6 $ IC 0.017 at 400 nA, gm/ID 31, WL 30 um^2 for 0.7 mV sigma at det, gate load 65 fF at 868 MHz

* Drain rail
* Keep the follower drain near 0.5 V. With the drain at vdd, gate-drain tunnelling puts 20 pA
* (tt) to 250 pA (fast) into the gate, which lifts it by up to 0.2 V through the pseudo-resistor.
xrail rail rail vdd vdd sg13_lv_pmos w=0.8u l=10u ng=1 $ diode at 400 nA, twice the old width so VSG stays 0.67 V at tt

* Gate bias
* The stack n-wells sit at vgb, not vdd, because a well at vdd leaks about 14 pA into the gate
* at the fast corner, several times the current that the stack carries.
xpr1 gate vpr prs1 vgb sg13_lv_pmos w=1u l=10u ng=1 $ eight units in series, 28 GOhm at tt, 20 to 34 GOhm at the corners
xpr2 prs1 vpr prs2 vgb sg13_lv_pmos w=1u l=10u ng=1 $ second of eight
xpr3 prs2 vpr prs3 vgb sg13_lv_pmos w=1u l=10u ng=1 $ third of eight
xpr4 prs3 vpr prs4 vgb sg13_lv_pmos w=1u l=10u ng=1 $ fourth of eight
xpr5 prs4 vpr prs5 vgb sg13_lv_pmos w=1u l=10u ng=1 $ fifth of eight
xpr6 prs5 vpr prs6 vgb sg13_lv_pmos w=1u l=10u ng=1 $ sixth of eight
xpr7 prs6 vpr prs7 vgb sg13_lv_pmos w=1u l=10u ng=1 $ seventh of eight
xpr8 prs7 vpr vgb vgb sg13_lv_pmos w=1u l=10u ng=1 $ last of eight

* Sink and hold capacitor
xms out vbn vss vss sg13_lv_nmos w=40u l=10u ng=8 $ 400 nA at IC 0.12 as eight vbn fingers; twice the old current halves the detector noise at det, WL 400 um^2
xch out vss cap_cmim w=25.8u l=25.8u $ 1 pF, pole at 2 MHz with gm 12.6 uS, carrier ripple about 8 uV

* Power-on hold
* hold rises with vdd through xcp, and once vbn runs the xmp stack pulls it below 0.3 V
* in 0.8 ms (fast) to 3.4 ms (slow). While hold is high, xsw ties the gate to vgb, which the
* pseudo-resistor stack alone reaches only about 0.2 s after power-up. Both detectors of
* the core share hold, so their switches let go together.
xsw gate hold vgb vss sg13_lv_nmos w=0.3u l=1u ng=1 $ off at VGS -0.35 V with VDS near 0, so only its drain junction and overlap touch the gate; narrowest finger without a dogbone, 1 um keeps its gate and drain risers apart
xcp hold vdd cap_cmim w=25.8u l=25.8u $ 1 pF: a 1 ms ramp drives 1.1 to 1.3 nA into it, at least the sink's current, so hold still rises; bottom plate on vdd
xmp1 hold vbn hs1 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ six in series sink 0.56 nA (tt), 0.25 to 1.3 nA at the corners; 0.5 um keeps the narrow-width spread small
xmp2 hs1 vbn hs2 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ second of six
xmp3 hs2 vbn hs3 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ third of six
xmp4 hs3 vbn hs4 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ fourth of six
xmp5 hs4 vbn hs5 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ fifth of six
xmp6 hs5 vbn vss vss sg13_lv_nmos w=0.5u l=10u ng=1 $ last of six
.ends envdet
