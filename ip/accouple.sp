* AC coupling with space clamp
.subckt accouple in inref outp outn vref vthr vpr vbn dout spaceon hold vdd vss

* Coupling capacitors
* Lower the corner with capacitance, not with fewer strong units. With fewer units the
* gainstage leakage lifts outp further above vref, and the weak path then droops a burst
* faster (ten units gave 5.1% at fast against 5.0% with twelve).
xcoupp outp in cap_cmim w=35u l=35u $ 1.84 pF, six times the gainstage Cgg, puts the corner at 177 Hz at ff, 1.08 V, 70 C (213 Hz at 1.5 pF); bottom plate on the driven side
xcoupn outn inref cap_cmim w=35u l=35u $ matched to xcoupp

* Switch drive
* spaceon is NAND(dout, holdb): high while dout reads a space, and also while hold is high
* after power-up or a dropout, so both strong paths return their nodes whatever dout reads.
* Without it a dropout to 0 V left outn 40 to 50 mV under vthr with dout high, and outn came
* back only through its weak unit, in over 10 ms.
xinvn spaceon dout spacen vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ L 0.5 um keeps leakage low
xgaten spacen holdb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ in series with xinvn, off while hold is high
xinvp spaceon dout vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 $ spaceon is high while dout reads a space
xgatep spaceon holdb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 $ parallel to xinvp, on while hold is high

* Power-on hold
* Like the detectors' hold network, slower: hold follows the supply up through xcp and
* falls through the inverter's flip about 1.5 ms (fast) to 5 ms (slow) after power-up.
* After a dropout outn starts about 40 mV under vthr, and its strong path (time constant
* 1 to 1.8 ms) needs 1.5 ms or more to bring the rest level under the trip, longer than the
* detectors' hold lasts at tt and fast. The offset loop's precharge also runs on hold.
xcp hold vdd cap_cmim w=36.5u l=36.5u $ 2 pF, twice the detectors' hold capacitor
xmp1 hold vbn hs1 vss sg13_lv_nmos w=0.5u l=20u ng=1 $ six in series at twice the detectors' length, about 0.28 nA at tt by W/L (not swept: L 20 um is outside the tables)
xmp2 hs1 vbn hs2 vss sg13_lv_nmos w=0.5u l=20u ng=1 $ second of six
xmp3 hs2 vbn hs3 vss sg13_lv_nmos w=0.5u l=20u ng=1 $ third of six
xmp4 hs3 vbn hs4 vss sg13_lv_nmos w=0.5u l=20u ng=1 $ fourth of six
xmp5 hs4 vbn hs5 vss sg13_lv_nmos w=0.5u l=20u ng=1 $ fifth of six
xmp6 hs5 vbn vss vss sg13_lv_nmos w=0.5u l=20u ng=1 $ last of six
xholdn holdb hold vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ thick oxide: a thin-oxide 0.3/10 um gate leaked 15 nA out of hold at ff, 70 C, and ended the hold in under 1 ms; crossing current 0.35 nA (slow) to 0.22 uA (fast) at the 0.54 to 0.61 V flip, once after power-up
xholdp holdb hold vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 $ thick oxide like xholdn; holdb at vdd once hold is at vss, so no static current

* Strong path, outp
* Place the switch at the coupling node, not at the return. At the return end the switch
* leaves the pseudo-resistor's 7 fF source node charging to the mark level, and that charge
* is lost from outp on every mark.
xswitchp outp spaceon strongp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ smallest device, 0.2 fF on outp and under 0.1 fC of injection
xstrongp strongp vpr vref vdd sg13_lv_pmos w=12u l=10u ng=12 $ twelve vpr units; coupling corner 88 Hz tt, 91 Hz slow, 158 Hz fast against 1.8 pA (tt) to 5.2 pA (fast) of gainstage leakage

* Strong path, outn
* Give this side a little more saturated current than outp. Far below their returns, after
* power-up or a brown-out, both strong paths saturate; were outp to charge faster, the slicer
* would rise each time dout fell, and dout stayed high for tens of ms that way.
xswitchn outn spaceon strongn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matched to xswitchp, so injection is common mode
xstrongn strongn vpr vthr vdd sg13_lv_pmos w=10u l=10u ng=10 $ ten units; the source at vthr adds exp(T/(n UT)), 1.32 at 70 C to 1.41 at 0 C, so outn outruns outp by 10 to 18% after power-up

* Weak paths
* One vpr unit a side stays on through marks, 1/12 of the strong path. It carries
* about the gainstage's gate leakage, so a long carrier or a missed mark cannot hold a
* node away from its return, at the cost of a space level about S/12 low in random data.
xweakp outp vpr vref vdd sg13_lv_pmos w=1u l=10u ng=1 $ one vpr unit, 2 pA at tt
xweakn outn vpr vthr vdd sg13_lv_pmos w=1u l=10u ng=1 $ matched to xweakp; exp(T/UT) is left to the strong-path ratio
.ends accouple
