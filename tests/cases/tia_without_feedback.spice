* TIA cell whose R_F were left out
.subckt tia inp inn outp outn itia vcc vee
XQA outn inp te vee npn13G2 Nx=4
XQB outp inn te vee npn13G2 Nx=4
XRCA vcc outn vee rppd w=2u l=1.1u m=1 b=0
XRCB vcc outp vee rppd w=2u l=1.1u m=1 b=0
XCFA outn inp cap_cmim w=1.4u l=1.4u m=1
XCFB outp inn cap_cmim w=1.4u l=1.4u m=1
XQT te itia vee vee npn13G2 Nx=4
.ends
