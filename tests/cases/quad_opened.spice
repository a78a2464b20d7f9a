* mixer of the flat loop, as extraction names it
.subckt loop inp inn lop lon mixp mixn vbn vcm_in vcm_lo vcc vee
X2 lop xmixer_qp cap_cmim l=12.5u w=12.5u
X6 lon xmixer_qn cap_cmim l=12.5u w=12.5u
X8 inp xmixer_bp cap_cmim l=14.5u w=14.5u
X1 inn xmixer_bn cap_cmim l=14.5u w=14.5u
X9 vcm_lo xmixer_qp vee rppd l=2u w=1u b=0
X14 xmixer_qn vcm_lo vee rppd l=2u w=1u b=0
X10 xmixer_bp vcm_in vee rppd l=8u w=1u b=0
X11 vcm_in xmixer_bn vee rppd l=8u w=1u b=0
Xmixer_XQ3 mixp xmixer_qp xmixer_ea vee npn13g2 nx=4
Xmixer_XQ4 mixn xmixer_qn xmixer_ea vee npn13g2 nx=4
Xmixer_XQ5 mixn xmixer_qp xmixer_eb vee npn13g2 nx=4
Xmixer_XQ6 mixp xmixer_qn xmixer_eb vee npn13g2 nx=4
Xmixer_XQ1 xmixer_ea xmixer_bp xmixer_tail vee npn13g2 nx=4
Xmixer_XQ2 xmixer_eb xmixer_bn xmixer_tail vee npn13g2 nx=4
Xmixer_XQT xmixer_tail vbn xmixer_te vee npn13g2 nx=4
.ends
