* one mixer below xdut, and a second one as its load
.subckt macro inp inn vcm vee
xmixer inp inn vcm vee mixer
.ends
vcm vcm 0 1.7
xdut 0 0 vcm 0 macro
xload 0 0 vcm 0 mixer
