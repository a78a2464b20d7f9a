* espmiller loop: mixer, TIA and level shifter

.subckt loop inp inn midp midn vbn vcm_in vcm_lo itia vcc vee
xmixer inp inn lop lon mixp mixn vbn vcm_in vcm_lo vcc vee mixer
xtia mixp mixn tiap tian itia vcc vee tia
xshifter tiap tian midp midn lop lon vcc vee shifter
.ends loop
