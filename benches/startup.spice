* startup: output cycles from input turn-on to 90% of final swing

.include "{header}"
.include "{netlist}"
.include "{benches}/fixture.spice"
.param fin={fin} vin_pp={vin_pp}
.include "{operating}"
.include "{benches}/seed.spice"

.tran 0.25p 3n

.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) v(inp) v(inn) i(vcc) i(viref)
.endc
.end
