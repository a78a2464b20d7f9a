* seed case: a loop whose two outputs sit 90 mV apart at their operating point

.param vdd=3.3

.subckt loop vcc
* outputs at 2.90 and 2.81 V, each released over about 90 ps
rap vcc tiap 1k
rag tiap 0 {1k * 2.90 / (3.3 - 2.90)}
can tiap 0 0.1p
rnp vcc tian 1k
rng tian 0 {1k * 2.81 / (3.3 - 2.81)}
cbn tian 0 0.1p
.ends

.subckt dut vcc
xloop vcc loop
.ends

vcc vcc 0 {vdd}
xdut vcc dut

.include "{operating}"
.include {benches}/seed.spice

.tran 1p 50p

.control
run
let released = v(xdut.xloop.tiap)[0] - v(xdut.xloop.tian)[0]
let common = v(xdut.xloop.tian)[0]
echo "released = $&released"
echo "common = $&common"
.endc
.end
