* tia_loop: phase margin of the TIA's shunt-feedback loop by Tian's method

* At the operating point the input pair is balanced, so the divider's own loop has no gain
* and only the TIA's feedback loop is closed. espmiller.probes fills this template: each R_F
* and its cap_cmim reach the TIA input through a 0 V probe {source_a} or {source_b}, plus end
* on node {probe_a} or {probe_b}, in a copy of the netlist.
.include "{header}"
.include "{netlist}"
.include "{benches}/fixture.spice"

* current injection, off in the first run
iinjecta 0 {probe_a} dc 0 ac 0
iinjectb 0 {probe_b} dc 0 ac 0

.control
set num_threads=1

* voltage injection, differential
alter @{source_a}[acmag] = 1
alter @{source_b}[acmag] = 1
alter @{source_b}[acphase] = 180
ac dec 50 1g 1t
let vreturn = v({probe_a}) - v({probe_b})
let vforward = v({input_a}) - v({input_b})
let voltage_ratio = -vreturn / vforward

* current injection, differential
alter @{source_a}[acmag] = 0
alter @{source_b}[acmag] = 0
alter @iinjecta[acmag] = 1
alter @iinjectb[acmag] = 1
alter @iinjectb[acphase] = 180
ac dec 50 1g 1t
let iforward = i({source_a}) - i({source_b})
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
