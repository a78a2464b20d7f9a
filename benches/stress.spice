* stress: largest VCE and VBC of every npn13G2 in the macro

.include "{header}"
.include "{netlist}"
.include "{benches}/fixture.spice"
.param fin={fin} vin_pp={vin_pp}
.include "{operating}"
.include "{benches}/seed.spice"

.tran 0.25p 1.7n

.control
run
write stress.raw
.endc
.end
