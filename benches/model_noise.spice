* model_noise: output noise with the quad balanced or held switched

* The input sees its 100 ohm source without its noise, so the figure is the macro's own.
.include "{header}"
.include "{netlist}"
.include "{cells}"
.include "{benches}/model_chain.spice"

vdriver vdriver 0 {vdd}
rsourcep vdriver inp 50 noisy=0
rsourcen vdriver inn 50 noisy=0

* reference for .noise, unconnected to the macro
vreference reference 0 dc 0 ac 1
rreference reference 0 1k noisy=0

.control
set num_threads=1
noise v(outp, outn) vreference dec 20 10k 100g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
setplot noise2
print onoise_total
.endc
.end
