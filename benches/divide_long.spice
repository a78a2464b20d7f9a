* divide_long: ratio and spurs over the settled part of a 5 ns run

.include "{header}"
.include "{netlist}"
.include "{benches}/fixture.spice"
.param fin={fin} vin_pp={vin_pp}
.include "{operating}"
.include "{benches}/seed.spice"

.tran 0.25p 5n

.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
