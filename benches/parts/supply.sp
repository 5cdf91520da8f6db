* Rippled supply
.subckt supply out ref params: ripple=10m fripple=100k rsource=2
vsource open ref dc {vdd} sin({vdd} {ripple} {fripple})
rsource open out {rsource}
.ends supply
