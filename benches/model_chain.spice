* model block benches: the loop's cells wired as in the macro

.include load.spice

* supplies
vcc vcc 0 {vdd}
vload vccload 0 {vdd}
viref irefsupply 0 {vdd}
iref irefsupply iref 200u

xbias iref vbn vcm_in vcm_lo itia vcc 0 bias
xmixer inp inn lop lon mixp mixn vbn vcm_in vcm_lo vcc 0 model_mixer
xtia mixp mixn tiap tian itia vcc 0 model_tia
xshifter tiap tian midp midn lop lon vcc 0 model_shifter
xbuffer midp midn outp outn vcc 0 buffer
xload outp outn vccload 0 load
