* divider fixture: driver, macro and next-stage load

.include ../spice/espmiller.spice
.include driver.spice
.include load.spice

.param fin=56g vin_pp=0.2

* supplies
vcc vcc 0 {vdd}
vdriver vdriver 0 {vdd}
vload vccload 0 {vdd}
viref irefsupply 0 {vdd}
iref irefsupply iref 200u

xdriver inp inn vdriver 0 driver vin_pp={vin_pp} fin={fin}
xdut inp inn outp outn iref vcc 0 espmiller
xload outp outn vccload 0 load
