* mixer of the flat loop with its input pair as units, each with its own emitter resistor
.subckt loop inp inn mixp mixn vcm_in vee
X8 inp xmixer_bp cap_cmim l=14.5u w=14.5u
X1 inn xmixer_bn cap_cmim l=14.5u w=14.5u
Xmixer_XQ1A xmixer_ea xmixer_bp xmixer_e1a vee npn13g2 nx=1
Xmixer_XQ1B xmixer_ea xmixer_bp xmixer_e1b vee npn13g2 nx=1
Xmixer_XQ2A xmixer_eb xmixer_bn xmixer_e2a vee npn13g2 nx=1
Xmixer_XQ2B xmixer_eb xmixer_bn xmixer_e2b vee npn13g2 nx=1
Xmixer_XQ3 mixp xmixer_qp xmixer_ea vee npn13g2 nx=4
.ends
