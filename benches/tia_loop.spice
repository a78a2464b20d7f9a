* tia_loop: phase margin of the TIA's shunt-feedback loop by Tian's method

* At the operating point the input pair is balanced, so the divider's own loop has no gain
* and only the TIA's feedback loop is closed. The probes are the 0 V sources in the R_F paths.
.include fixture.spice

* current injection, off in the first run
iinjecta 0 xdut.xloop.xtia.fa dc 0 ac 0
iinjectb 0 xdut.xloop.xtia.fb dc 0 ac 0

.control
* voltage injection, differential
alter @v.xdut.xloop.xtia.vprobea[acmag] = 1
alter @v.xdut.xloop.xtia.vprobeb[acmag] = 1
alter @v.xdut.xloop.xtia.vprobeb[acphase] = 180
ac dec 50 1g 1t
let vreturn = v(xdut.xloop.xtia.fa) - v(xdut.xloop.xtia.fb)
let vforward = v(xdut.xloop.mixp) - v(xdut.xloop.mixn)
let voltage_ratio = -vreturn / vforward

* current injection, differential
alter @v.xdut.xloop.xtia.vprobea[acmag] = 0
alter @v.xdut.xloop.xtia.vprobeb[acmag] = 0
alter @iinjecta[acmag] = 1
alter @iinjectb[acmag] = 1
alter @iinjectb[acphase] = 180
ac dec 50 1g 1t
let iforward = i(v.xdut.xloop.xtia.vprobea) - i(v.xdut.xloop.xtia.vprobeb)
let current_ratio = (2 - iforward) / iforward

* Middlebrook's combination of both ratios
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let loop_gain_magnitude = mag(loop_gain)
let loop_phase_deg = cph(loop_gain) * 180 / pi
meas ac crossover_hz when loop_gain_magnitude = 1 fall = 1
meas ac crossover_phase_deg find loop_phase_deg at = crossover_hz
let phase_margin_deg = 180 + crossover_phase_deg
let low_frequency_gain = loop_gain_magnitude[0]
print phase_margin_deg low_frequency_gain
.endc
.end
