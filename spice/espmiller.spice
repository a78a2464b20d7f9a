* espmiller macro

.include loop.spice

.subckt espmiller inp inn outp outn iref vcc vee
xbias iref vbn vcm_in vcm_lo itia vcc vee bias
xloop inp inn midp midn vbn vcm_in vcm_lo itia vcc vee loop
xbuffer midp midn outp outn vcc vee buffer
.ends espmiller
