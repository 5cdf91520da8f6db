* Preamplifier offset loop

.subckt offsetloop out mir spaceon hold vgb vpr vbn vbp vdd vss

* Sense only while idle
* The held nodes sit behind 28 GOhm, so a few aC carried in on every mark would pull them
* toward the mark level. The loop therefore senses only once no mark has come for 0.24 ms
* (fast) to 1.2 ms (slow), and holds through data. Each mark (spaceon low) lifts quiet to
* vdd at once; fifteen spaces in a row lower it by about 0.45 V at fast, 0.26 V short of the flip.
* quiet starts at vss at power-up, so the loop senses from the start.
xpu quiet spaceon vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 $ pulls quiet to vdd within a microsecond of a mark; thick oxide, so its gate leaks nothing into quiet
xcq quiet vss cap_cmim w=18u l=18u $ 0.49 pF: the fall to the flip takes 0.54 ms at tt with the sink's 0.56 nA
xsq1 quiet vbn sq1 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ six vbn units in series sink 0.56 nA at tt, the detectors' hold sink
xsq2 sq1 vbn sq2 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ second of six
xsq3 sq2 vbn sq3 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ third of six
xsq4 sq3 vbn sq4 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ fourth of six
xsq5 sq4 vbn sq5 vss sg13_lv_nmos w=0.5u l=10u ng=1 $ fifth of six
xsq6 sq5 vbn vss vss sg13_lv_nmos w=0.5u l=10u ng=1 $ last of six
xidn idle quiet vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ thick oxide: a thin-oxide gate at vdd leaks 15 nA (0.3/10 um, ff, 70 C) out of quiet, ten times the sink
xidp idle quiet vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 $ thick oxide like xidn; flip at 0.54 (slow) to 0.61 V (fast)

* Sense stacks
* Place the switch after the second unit. It stays closed until the comparator has read
* a mark's first edge, and in those microseconds two units pass almost nothing; a switch at
* out let the stack's end charge to the mark level and lifted the held difference by 60 uV.
xpo1 out vpr po1 vgb sg13_lv_pmos w=1u l=10u ng=1 $ one vpr unit, first of eight, 28 GOhm for the stack at tt; wells on vgb as in the detectors, so each unit's gate-to-well leakage flows between two driven nets and not into the held node
xpo2 po1 vpr po2 vgb sg13_lv_pmos w=1u l=10u ng=1 $ second of eight
xswo po2 idle so vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ smallest device, so its injection and gate leakage are least
xpo3 so vpr po3 vgb sg13_lv_pmos w=1u l=10u ng=1 $ third of eight
xpo4 po3 vpr po4 vgb sg13_lv_pmos w=1u l=10u ng=1 $ fourth of eight
xpo5 po4 vpr po5 vgb sg13_lv_pmos w=1u l=10u ng=1 $ fifth of eight
xpo6 po5 vpr po6 vgb sg13_lv_pmos w=1u l=10u ng=1 $ sixth of eight
xpo7 po6 vpr po7 vgb sg13_lv_pmos w=1u l=10u ng=1 $ seventh of eight
xpo8 po7 vpr heldo vgb sg13_lv_pmos w=1u l=10u ng=1 $ last of eight
xpm1 mir vpr pm1 vgb sg13_lv_pmos w=1u l=10u ng=1 $ matched to xpo1
xpm2 pm1 vpr pm2 vgb sg13_lv_pmos w=1u l=10u ng=1 $ matched to xpo2
xswm pm2 idle sm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matched to xswo, so injection is common mode
xpm3 sm vpr pm3 vgb sg13_lv_pmos w=1u l=10u ng=1 $ matched to xpo3
xpm4 pm3 vpr pm4 vgb sg13_lv_pmos w=1u l=10u ng=1 $ matched to xpo4
xpm5 pm4 vpr pm5 vgb sg13_lv_pmos w=1u l=10u ng=1 $ matched to xpo5
xpm6 pm5 vpr pm6 vgb sg13_lv_pmos w=1u l=10u ng=1 $ matched to xpo6
xpm7 pm6 vpr pm7 vgb sg13_lv_pmos w=1u l=10u ng=1 $ matched to xpo7
xpm8 pm7 vpr heldm vgb sg13_lv_pmos w=1u l=10u ng=1 $ matched to xpo8

* Power-on precharge
* Both held nodes start at vss, where the pair runs in triode and shunts out to mir, and
* the end units of each stack are off, so the stacks alone would take tens of ms or more to
* lift them. While the coupling's hold is high after power-up or a dropout, these switches
* tie each held node to its sense node.
xpro out hold heldo vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ on at VGS near 0.8 V while hold is high; off at VGS -0.34 V once hold is at vss
xprm mir hold heldm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matched to xpro

* Hold capacitors
xcho heldo vss cap_cmim w=36.5u l=36.5u $ 2 pF: 56 ms with the stack at tt, about 8 ms once closed through a loop gain near 6
xchm heldm vss cap_cmim w=36.5u l=36.5u $ matched to xcho; both start at vss at power-up, so the pair starts balanced

* Correction pair
* Current into mir is mirrored out of out, so both halves move out the same way. The whole
* tail through the preamp's 4.4 MOhm is 440 mV, three times the widest sample's offset.
xtail tail vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ one vbp unit, 100 nA at tt, 0.12 uW
xco out heldo tail tail sg13_lv_pmos w=2u l=1u ng=1 $ IC 0.12, gm/ID 29, gm 1.44 uS, loop gain 6.3; 2 um^2 keeps gate leakage into the held node low (8 um^2 left out 56 mV off mir at slow); well on tail
xcm mir heldm tail tail sg13_lv_pmos w=2u l=1u ng=1 $ matched to xco; sVT 1.56 mV, small against the window
.ends offsetloop
