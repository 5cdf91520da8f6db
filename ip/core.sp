* Detector core
.subckt core rfin det rep out mir vgb vbn vbp vpr vdd vss
xdet rfin det vgb vbn vpr hold vdd vss envdet
xrep vss rep vgb vbn vpr hold vdd vss envdet
xpre det rep out mir vbp vdd vss preamp
.ends core
