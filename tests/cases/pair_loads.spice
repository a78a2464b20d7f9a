* a pair with stand-ins for the kit's devices, and its loads
.subckt npn13g2 c b e bn Nx=1
rbe b e 10k
gce c e b e 1m
.ends
.subckt rppd 1 2 bn w=1u l=1u m=1
r1 1 2 {1k*l/w/m}
.ends
.subckt cap_cmim 1 2 w=1u l=1u
c1 1 2 {1e-3*w*l}
.ends
.subckt loop inp inn mixp mixn vcc vee
X8 inp xmixer_bp cap_cmim l=14.5u w=14.5u
X1 inn xmixer_bn cap_cmim l=14.5u w=14.5u
X10 xmixer_bp vee vee rppd l=8u w=1u b=0
X11 vee xmixer_bn vee rppd l=8u w=1u b=0
Xmixer_XQ1a mixp xmixer_bp tail vee npn13g2 Nx=1
Xmixer_XQ1b mixp xmixer_bp tail vee npn13g2 Nx=1
Xmixer_XQ2a mixn xmixer_bn tail vee npn13g2 Nx=1
Xmixer_XQ2b mixn xmixer_bn tail vee npn13g2 Nx=1
X12 vcc mixp vee rppd l=3u w=2u b=0
X13 vcc mixn vee rppd l=3u w=2u m=1 b=0
rtail tail vee 1k
.ends
