* mixer of the flat loop with a tail source under each side of the input pair
.subckt loop inp inn vbn vee
X8 inp xmixer_bp cap_cmim l=14.5u w=14.5u
X1 inn xmixer_bn cap_cmim l=14.5u w=14.5u
Xmixer_XQ1 xmixer_ea xmixer_bp xmixer_tailp vee npn13g2 nx=4
Xmixer_XQ2 xmixer_eb xmixer_bn xmixer_tailn vee npn13g2 nx=4
Xmixer_XQTP xmixer_tailp vbn xmixer_tep vee npn13g2 nx=2
Xmixer_XQTN xmixer_tailn vbn xmixer_ten vee npn13g2 nx=2
X30 xmixer_tailp xmixer_tailn cap_cmim w=18u l=18u
.ends
