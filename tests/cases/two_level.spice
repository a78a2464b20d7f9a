* two levels, a port-mapped node, a global node, continuation lines and parameters
.global vcc

.subckt pair inp inn outp outn tail
XQ1 outp inp tail vee npn13G2 Nx=1
xq2 outn inn tail
+ vee npn13g2 nx = 2 $ spaced parameter on a continuation line
xcasc vcc outp emit vee npn13G2 Nx=1 ; collector on the global supply
r1 outp vcc 300
r2 outn vcc 300
.ends pair

.SUBCKT Stage in out bias W=1u
xpair in ref out mid node_t pair
Xtail node_t bias 0 gnd NPN13G2 Nx=4
+ le=0.9u
xres mid vcc rppd w=0.5u l=1u
Rload out 0 1k
.ends

xdut a b xbias stage params: W=2u
xq0 vcc a b 0 npn13G2
.control
xdut_ignored = 1
.endc
