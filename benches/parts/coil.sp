* Matching coil
.subckt coil a b params: lcoil=84n qcoil=20 fcoil=868meg
lseries a mid {lcoil}
rseries mid b {6.2831853*fcoil*lcoil/qcoil}
.ends coil
