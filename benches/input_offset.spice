* input offset: the input pair's offset at the operating point

.include "{header}"
.include "{netlist}"
.include "{benches}/fixture.spice"
.param fin={fin} vin_pp={vin_pp}
.include "{operating}"
.include "{benches}/seed.spice"

* circuit temperature for the thermal voltage
btemperature temperature 0 v = temper
rtemperature temperature 0 1meg

.control
* at the operating point
let thermal_voltage = 8.617333e-5 * (v(temperature) + 273.15)
let current_one = {current_one}
let current_two = {current_two}
let input_offset = thermal_voltage * ln(current_one / current_two)
print input_offset
.endc
.end
