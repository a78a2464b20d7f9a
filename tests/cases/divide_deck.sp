divide post check: ideal sources in place of the macro
voutp outp 0 sin(1.3 0.1 28g)
voutn outn 0 sin(1.3 -0.1 28g)
vinp inp 0 sin(0.9 0.05 56g 10p)
vinn inn 0 sin(0.9 -0.05 56g 10p)
vcc vcc 0 dc 3.3
rcc vcc 0 165
viref iref 0 dc 1
riref iref 0 5k
.tran 0.1p 1.7n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(outp) v(outn) v(inp) v(inn) i(vcc) i(viref)
.endc
.end
