* shunt-feedback pair of ideal transconductors, with resistor and capacitor stand-ins
.subckt rppd 1 2 bn r=1k
r1 1 2 {r}
.ends
.subckt cap_cmim plus minus c=1f
c1 plus minus {c}
.ends
.subckt tia inp inn outp outn
ga outn 0 inp 0 50m
gb outp 0 inn 0 50m
rla outn 0 200
rlb outp 0 200
cla outn 0 100f
clb outp 0 100f
cia inp 0 100f
cib inn 0 100f
xrfa outn inp 0 rppd r=600
xrfb outp inn 0 rppd r=600
xcfa outn inp cap_cmim c=3f
xcfb outp inn cap_cmim c=3f
.ends
