* Preamplifier

.subckt preamp inp inn out mir vbp vdd vss

* Tail from vbp
xm5 tail vbp vdd vdd sg13_lv_pmos w=10u l=4u ng=10 $ ten vbp units (1 um fingers like the unit), 1.0 uA at IC 2.0, VSD 0.39 V at slow

* Input pair, n-well on tail
xm1 mir inp tail tail sg13_lv_pmos w=8u l=7.5u ng=2 $ IC 2.3, gm/ID 15, VA 28 V; WL 60 um^2 for 0.40 mV pair sigma; well on tail keeps VSG 0.43 V
xm2 out inn tail tail sg13_lv_pmos w=8u l=7.5u ng=2 $ same as xm1; A_dm 35.3 dB tt, 34.0 dB fast, pole 103 kHz into 0.18 pF

* Stacked mirror, diode side
xm3a mir mir mid3 vss sg13_lv_nmos w=6.5u l=10u ng=1 $ stack W/L 6.5/20 at IC 1.9, gm3/gm1 1.2, mirror pole 0.97 MHz
xm3b mid3 mir vss vss sg13_lv_nmos w=6.5u l=10u ng=1 $ lower half of the stack, triode at VDS 35 mV

* Stacked mirror, output side
xm4a out mir mid4 vss sg13_lv_nmos w=6.5u l=10u ng=1 $ IC 1.9 lifts out to 0.26 V tt, 0.21 V fast; WL 130 um^2 a side, 0.48 mV pair sigma
xm4b mid4 mir vss vss sg13_lv_nmos w=6.5u l=10u ng=1 $ lower half of the stack; the stack sets ro4 at 8.8 MOhm against ro2 at 57 MOhm

* Noise-limiting pole
* Set the output pole near 110 kHz on purpose. The gainstage input seen through the
* coupling is only about 60 fF, which would leave the slicer's noise band open to
* several hundred kHz. The mir side gets the same capacitor so both nodes load vss alike.
xcpole out vss cap_cmim w=9u l=9u $ 0.12 pF with about 60 fF of coupled load, pole near 110 kHz at ro 7.6 MOhm
xcpolem mir vss cap_cmim w=9u l=9u $ matched to xcpole
.ends preamp
