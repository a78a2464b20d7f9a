* a pair with stand-ins for the kit's devices, and its loads
.subckt npn13g2 c b e bn Nx=1
rbe b e 10k
gce c e b e 1m
.ends
.subckt rppd 1 2 bn w=1u l=1u m=1
r1 1 2 {1k*l/w/m}
.ends
.subckt loop inp inn mixp mixn vcc vee
Xmixer_XQ1a mixp inp tail vee npn13g2 Nx=1
Xmixer_XQ1b mixp inp tail vee npn13g2 Nx=1
Xmixer_XQ2a mixn inn tail vee npn13g2 Nx=1
Xmixer_XQ2b mixn inn tail vee npn13g2 Nx=1
X12 vcc mixp vee rppd l=3u w=2u b=0
X13 vcc mixn vee rppd l=3u w=2u m=1 b=0
rtail tail vee 1k
.ends
