* model_input: the input pair's current at fin, from the driver, the quad held switched

* The mixer copy holds its quad's bases {hold} V apart, so the loop is open. The pair's current
* is read at its own collectors: at the quad's collectors it would carry their load's current.
.include "{header}"
.include "{netlist}"
.include "{cells}"
.include "{benches}/driver.spice"
.include "{benches}/model_chain.spice"

vdriver vdriver 0 {vdd}
xdriver inp inn vdriver 0 driver vin_pp={vin_pp} fin={fin}

.tran 0.25p {stop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let pair_current = i(v.xmixer.vpairp) - i(v.xmixer.vpairn)
wrdata input.txt pair_current v(inp) v(inn)
.endc
.end
