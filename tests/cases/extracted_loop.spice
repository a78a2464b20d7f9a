* loop, extracted by Magic: a flat excerpt in the form that signoff writes
.subckt loop inp inn vcc vee
X0 lon vee vee rppd l=3u w=1u b=0
X1 inp xmixer_bp cap_cmim l=11.5u w=11.5u
Xmixer_XQ1 xmixer_ea xmixer_bp xmixer_tail vee npn13g2 nx=3
Xshifter_XQD vcc vcc xshifter_dc vee npn13g2 nx=4
Cw0 inn lon 2.6272e-16
Cw1 inp vee 1.26841e-15
Rfloat17 net_n46_05_65_m2 0 1e15
.ends loop
xdut inp inn vcc 0 loop
