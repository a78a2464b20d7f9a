* model_transfer: transfer of the quad and of the input pair, DC and against frequency

* Both mixer copies have their four coupling caps shorted, so both pairs take a DC drive about
* their own bias levels. Each sweep holds the other pair fully switched. The measured copy's
* collectors are held at the levels that the reference copy's TIA gives them: into the TIA
* itself, the quad's collector capacitance would add its own current at high frequency.
.include "{header}"
.include "{netlist}"
.include "{cells}"

vcc vcc 0 {vdd}
vireference irefsupply 0 {vdd}
ireference irefsupply ireference 200u
vimeasured imsupply 0 {vdd}
imeasured imsupply imeasured 200u

vquad quad 0 dc 0
vpair pair 0 dc 0
vquadac quadac quad dc 0 ac 1
vpairac pairac pair dc 0 ac 0

* reference
xbiasr ireference vbnr vcm_inr vcm_lor itiar vcc 0 bias
elopr lopr vcm_lor quad 0 0.5
elonr lonr vcm_lor quad 0 -0.5
einpr inpr vcm_inr pair 0 0.5
einnr innr vcm_inr pair 0 -0.5
xmixerr inpr innr lopr lonr mixpr mixnr vbnr vcm_inr vcm_lor vcc 0 model_mixer
xtiar mixpr mixnr tiapr tianr itiar vcc 0 model_tia

* measured
xbias imeasured vbn vcm_in vcm_lo itia vcc 0 bias
elop lop vcm_lo quadac 0 0.5
elon lon vcm_lo quadac 0 -0.5
einp inp vcm_in pairac 0 0.5
einn inn vcm_in pairac 0 -0.5
xmixer inp inn lop lon mixp mixn vbn vcm_in vcm_lo vcc 0 model_mixer
emixp mixp 0 mixpr 0 1
emixn mixn 0 mixnr 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vpair dc = {switched}
dc vquad -{span} {span} {step}
let output_current = i(v.xmixer.vsensep) - i(v.xmixer.vsensen)
wrdata quad.txt output_current
alter vquad dc = 0
ac dec 20 10meg 300g
let output_current = i(v.xmixer.vsensep) - i(v.xmixer.vsensen)
let real_part = real(output_current)
let imaginary_part = imag(output_current)
wrdata quad_ac.txt real_part imaginary_part
alter @vquadac[acmag] = 0
alter vpair dc = 0
alter vquad dc = {switched}
dc vpair -{span} {span} {step}
let output_current = i(v.xmixer.vsensep) - i(v.xmixer.vsensen)
wrdata pair.txt output_current
alter vpair dc = 0
alter @vpairac[acmag] = 1
ac dec 20 1g 300g
let output_current = i(v.xmixer.vpairp) - i(v.xmixer.vpairn)
let real_part = real(output_current)
let imaginary_part = imag(output_current)
wrdata pair_ac.txt real_part imaginary_part
.endc
.end
