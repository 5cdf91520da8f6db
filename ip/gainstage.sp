* Gainstage
.subckt gainstage inp inn out mir vbp vdd vss

* Tail
xtail tail vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=5 $ five vbp units as 1 um fingers, 0.5 uA

* Input pair, n-well on tail
* The well on tail lowers the gate-to-channel voltage, which cuts the gate leakage into the
* coupling nodes from 2.4 to 1.8 pA (tt) and from 8.1 to 5.2 pA (fast) at rest.
xinp casmir inp tail tail sg13_lv_pmos w=10u l=1u ng=9 $ IC 0.12, gm/ID 29, WL 10 um^2: 1.0 mV sigma, 3 mV at 3 sigma; 90 um^2 would cut the coupling ratio to 0.72 to 0.79 and raise leakage to 16 to 47 pA
xinn casout inn tail tail sg13_lv_pmos w=10u l=1u ng=9 $ matched to xinp

* Cascodes with grounded gates
* Hold both pair drains one VSG above vss, near the input level, so the pair's gate leakage stays equal whatever out does. The coupling nodes turn a leakage difference into a threshold error.
xcasmir mir vss casmir vdd sg13_lv_pmos w=2u l=1u ng=1 $ IC 0.6, VSG about 0.4 V with body effect
xcasout out vss casout vdd sg13_lv_pmos w=2u l=1u ng=1 $ matched to xcasmir

* Mirror load
xmirtop mir mir mirmid vss sg13_lv_nmos w=6u l=10u ng=1 $ two 10 um devices in series, IC 0.6, WL 120 um^2 each for 0.3 mV at the input
xmirbot mirmid mir vss vss sg13_lv_nmos w=6u l=10u ng=1 $ lower half of the diode stack
xouttop out mir outmid vss sg13_lv_nmos w=6u l=10u ng=1 $ matched to xmirtop
xoutbot outmid mir vss vss sg13_lv_nmos w=6u l=10u ng=1 $ matched to xmirbot

* Output clamp
* Stop out about 0.2 V above mir on a mark. Left free, out reaches the tail node, the out-side pair device loses its VSD, and its gate leakage doubles on outn while a mark lasts.
xclampa out out clampmid vss sg13_lv_nmos w=1u l=10u ng=1 $ two 10 um devices in series conduct a fifth of a W 1 L 4 diode at VGS 0; A2 35.2 dB fast, 40.8 tt, 41.7 slow
xclampb clampmid out mir vss sg13_lv_nmos w=1u l=10u ng=1 $ lower half; out stops 0.18 V (fast) to 0.32 V (slow) above mir
.ends gainstage
