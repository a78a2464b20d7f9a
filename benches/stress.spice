* stress: largest VCE and VBC of every npn13G2 in the macro

.include fixture.spice
.include seed.spice

.tran 0.25p 1.7n

.control
run
write stress.raw
.endc
.end
