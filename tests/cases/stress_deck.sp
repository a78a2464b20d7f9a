stress test deck
.include stress_cells.spice
.global vcc
vcc vcc 0 dc 3.3
vin in 0 sin(1.0 0.2 1g)
xdut in out cell
rload out 0 1k
.tran 5p 2n
.control
run
write stress.raw
.endc
.end
