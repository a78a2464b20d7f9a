* loop as a flat extracted netlist: devices renumbered, inner nets flattened
.subckt loop inp inn midp midn vbn vcm_in vcm_lo itia vcc vee
X0 mixn xmixer_qp xmixer_ea vee npn13G2 Nx=2
X1 tian mixp xtia_te vee npn13G2 Nx=4
X2 tiap mixn xtia_te vee npn13G2 Nx=4
X3 mixp tian xtia_rfa_body rppd w=2u l=4.4u
X4 tiap mixn xtia_rfb_body rppd w=2u l=4.4u
X5 tian mixp cap_cmim w=1.4u l=1.4u
X6 mixn tiap cap_cmim w=1.4u l=1.4u
X7 vcc tian xtia_rca_body rppd w=2u l=1.1u
X8 vcc tiap xtia_rcb_body rppd w=2u l=1.1u
X9 inp xmixer_bp cap_cmim w=11.5u l=11.5u
X10 xmixer_bp vcm_in xmixer_rbp_body rppd w=1u l=8u
X11 inn xmixer_bn cap_cmim w=11.5u l=11.5u
X12 vcm_in xmixer_bn xmixer_rbn_body rppd w=1u l=8u
C0 tian mixp 0.3f
C1 tiap vee 2.1f
.ends
