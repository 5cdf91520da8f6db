* RF bond pad
.subckt pad p vss
xpad p bondpad

* Add the pad capacitance
* The kit's bondpad is an empty placeholder, so the capacitance is an estimate: 80 um TopMetal2
* square over substrate (20 fF) plus fringe and the via stack down to Metal1 (20 fF).
cpad p vss 40f
.ends pad
