* TIA cell as xschem writes it, one R_F written backwards over two lines
.subckt tia inp inn outp outn itia vcc vee
XQA outn inp te vee npn13G2 Nx=4
XQB outp inn te vee npn13G2 Nx=4
XRCA vcc outn vee rppd w=2u l=1.1u m=1 b=0
XRCB vcc outp vee rppd w=2u l=1.1u m=1 b=0
XRFA outn inp vee rppd w=2u l=4.4u m=1 b=0
XRFB inn outp vee rppd
+ w=2u l=4.4u m=1 b=0
XCFA outn inp cap_cmim w=1.4u l=1.4u m=1
XCFB outp inn cap_cmim w=1.4u l=1.4u m=1
C1 outp inn 0.2f
XQT te itia vee vee npn13G2 Nx=4
.ends
