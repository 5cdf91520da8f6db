* Hysteretic comparator
.subckt comparator inp inn out vbp vdd vss

* Tail
xtail tail vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=4 $ four vbp units as 1 um fingers, 0.4 uA

* Input pair
xinp left inp tail vdd sg13_lv_pmos w=4u l=1u ng=1 $ WL 4 um^2, 2.2 mV sigma, under 0.05 mV at the gainstage input
xinn right inn tail vdd sg13_lv_pmos w=4u l=1u ng=1 $ matched to xinp

* Load with positive feedback
xdiodel left left vss vss sg13_lv_nmos w=1u l=2u ng=1 $ diode, IC about 0.8 at the full tail current
xdioder right right vss vss sg13_lv_nmos w=1u l=2u ng=1 $ matched to xdiodel
xcrossl left right vss vss sg13_lv_nmos w=2u l=2u ng=1 $ twice the diode, hysteresis 2 n UT ln 2 = 48 mV at this input
xcrossr right left vss vss sg13_lv_nmos w=2u l=2u ng=1 $ matched to xcrossl

* Current-mode output stage
xsinkr fold right vss vss sg13_lv_nmos w=1u l=2u ng=1 $ copies the right diode current, 0.4 uA when high
xfold fold fold vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ diode of the output mirror
xsource swing fold vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ pulls swing up with the right current
xsinkl swing left vss vss sg13_lv_nmos w=1u l=2u ng=1 $ pulls swing down with the left current

* Output inverters
xinvn1 swingb swing vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ small input load on swing
xinvp1 swingb swing vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 $ L 0.5 um keeps leakage low
xinvn2 out swingb vss vss sg13_lv_nmos w=0.6u l=0.3u ng=1 $ drives dout, the coupling switches and the correlator
xinvp2 out swingb vdd vdd sg13_lv_pmos w=1.2u l=0.3u ng=1 $ twice the nMOS for equal edges
.ends comparator
