* model_return: the loop's return at f_out against the quad's output current

* With no input the quad passes no LO signal, so a large differential sine current into its
* collectors returns through the TIA, both followers and C_lo without closing the loop, and the
* followers show how far they can drive the quad's bases and the buffer.
.include "{header}"
.include "{netlist}"
.include "{cells}"
.include "{benches}/driver.spice"
.include "{benches}/model_chain.spice"

vdriver vdriver 0 {vdd}
xdriver inp inn vdriver 0 driver vin_pp=0 fin={fin}

* current drawn from each side, as the quad draws it
iinjectp mixp 0 dc 0 sin(0 {half} {fout} {turn_on})
iinjectn mixn 0 dc 0 sin(0 -{half} {fout} {turn_on})

.tran 0.25p {stop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let quad = v(xmixer.qp) - v(xmixer.qn)
let output = v(outp) - v(outn)
wrdata return.txt quad output
.endc
.end
