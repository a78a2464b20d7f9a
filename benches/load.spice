* next-stage load: the input stage of a second divider

* A schematic copy of the mixer with its wire loads, named apart from the cells of the loop.
.include ../build/cells/load_mixer.spice

* Own bias and supply, so the macro's supply carries only its own current.
.subckt load inp inn vcc vee
iref vcc iref 200u
xbias iref vbn vcm_in vcm_lo itia vcc vee bias
xmixer inp inn vcm_lo vcm_lo outp outn vbn vcm_in vcm_lo vcc vee load_mixer
.ends load
