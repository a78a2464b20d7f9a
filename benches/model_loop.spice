* model_loop: transimpedance from the quad's collectors to its bases and to the output

* At the balanced point the quad passes no LO signal, so a differential current at its
* collectors returns through the TIA, both followers and C_lo without closing the loop.
.include "{header}"
.include "{netlist}"
.include "{cells}"
.include "{benches}/driver.spice"
.include "{benches}/model_chain.spice"

vdriver vdriver 0 {vdd}
xdriver inp inn vdriver 0 driver vin_pp=0.2 fin=56g

* current drawn from each side, as the quad draws it
iinjectp mixp 0 dc 0 ac 0.5
iinjectn mixn 0 dc 0 ac 0.5 180

.control
set num_threads=1
ac dec 40 10meg 300g
let quad = v(xmixer.qp) - v(xmixer.qn)
let output = v(outp) - v(outn)
let middle = v(midp) - v(midn)
let quad_real = real(quad)
let quad_imaginary = imag(quad)
let output_real = real(output)
let output_imaginary = imag(output)
let buffer_gain = mag(output / middle)
set wr_singlescale
set wr_vecnames
wrdata loop.txt quad_real quad_imaginary output_real output_imaginary buffer_gain
.endc
.end
