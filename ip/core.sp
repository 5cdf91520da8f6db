* Detector core
.subckt core rfin det rep out mir vgb vbn vbp vpr vdd vss
xdet rfin det vgb vbn vpr vdd vss envdet
xrep vss rep vgb vbn vpr vdd vss envdet
xpre det rep out mir vbp vdd vss preamp

* Estimate wire loads
cwdet det vss 4f $ det and rep equal by construction, so ripple stays common mode
cwrep rep vss 4f
cwout out vss 3f
cwmir mir vss 3f
.ends core
