* offset mode: return of the divider's loop opened at the quad bases, by Tian's method

* espmiller.mode fills this template: the quad's bases on each side reach their bias and LO net
* {probe_a} or {probe_b} through a 0 V probe {source_a} or {source_b}, and the input pair carries a forced
* offset. With the pair steered, the quad passes its LO straight through, so this loop has gain.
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
ac dec 100 100meg 100g
let vreturn = v({probe_a}) - v({probe_b})
let vforward = v({input_a}) - v({input_b})
let voltage_ratio = -vreturn / vforward

* current injection, differential
alter @{source_a}[acmag] = 0
alter @{source_b}[acmag] = 0
alter @iinjecta[acmag] = 1
alter @iinjectb[acmag] = 1
alter @iinjectb[acphase] = 180
ac dec 100 100meg 100g
let iforward = i({source_a}) - i({source_b})
let current_ratio = (2 - iforward) / iforward

let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let gain_real = real(loop_gain)
let gain_imaginary = imag(loop_gain)
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_real gain_imaginary
.endc
.end
