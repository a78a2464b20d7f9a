* input pair's bias network, with resistor and capacitor stand-ins
.subckt rppd 1 2 bn r=1k
r1 1 2 {r}
.ends
.subckt cap_cmim plus minus c=1f
c1 plus minus {c}
.ends
.subckt mixer inp inn vcm_in vee
XCINP inp bp cap_cmim c=1p
XCINN inn bn cap_cmim c=1p
XRBP bp vcm_in vee rppd r=2k
XRBN vcm_in bn vee rppd r=2k
* base currents
ibp bp vee 2u
ibn bn vee 2u
.ends
