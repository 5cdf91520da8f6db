* Preamplifier

.subckt preamp inp inn out mir vbp vdd vss

* Tail from vbp
xm5 tail vbp vdd vdd sg13_lv_pmos w=20u l=4u ng=20 $ twenty vbp units (1 um fingers like the unit), 2.0 uA at IC 2.0; the second microampere halves the pair's noise

* Input pair, n-well at vdd
* The wells go to vdd, not tail. Body effect lifts VSG to 0.54 V and the tail to 0.73 V,
* which gives out about 0.1 V more room above mir for a sample whose offset drives it up.
xm1 mir inp tail vdd sg13_lv_pmos w=10u l=7.5u ng=2 $ IC 3.7, gm/ID 12.7, VA 30 V; WL 75 um^2 for 0.36 mV pair sigma
xm2 out inn tail vdd sg13_lv_pmos w=10u l=7.5u ng=2 $ same as xm1; ro2 30 MOhm at tt

* Stacked mirror, diode side
* The narrow upper device runs at IC 3.5 so that mir, and with it the resting VDS of xm4a,
* sits near 0.34 V, above the nMOS knee with room for a sample's offset below it.
* The wider lower device stays in triode (VDS 26 mV) and sets less of ro4.
xm3a mir mir mid3 vss sg13_lv_nmos w=3.5u l=10u ng=1 $ IC 3.5, gm/ID 13, VA 3.6 V; mir 0.34 V tt, 0.33 V fast
xm3b mid3 mir vss vss sg13_lv_nmos w=8u l=10u ng=2 $ lower half of the stack, triode at VDS 26 mV

* Stacked mirror, output side
xm4a out mir mid4 vss sg13_lv_nmos w=3.5u l=10u ng=1 $ same as xm3a; WL 35 um^2, largest share of the preamp offset
xm4b mid4 mir vss vss sg13_lv_nmos w=8u l=10u ng=2 $ same as xm3b; the stack sets ro4 at 5.1 MOhm against ro2 at 30 MOhm

* Noise-limiting pole
* Set the output pole near 110 kHz on purpose. The gainstage input seen through the
* coupling is only about 60 fF, which would leave the slicer's noise band open to
* several hundred kHz. The mir side gets the same capacitor so both nodes load vss alike.
xcpole out vss cap_cmim w=13.4u l=13.4u $ 0.27 pF with about 60 fF of coupled load, pole near 110 kHz at 4.4 MOhm
xcpolem mir vss cap_cmim w=13.4u l=13.4u $ matched to xcpole
.ends preamp
