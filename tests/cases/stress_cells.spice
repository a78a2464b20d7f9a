* leaf cells: npn13G2 as plain resistors, sources set every terminal
.subckt npn13g2 c b e bn nx=1
rce c e 1g
rbe b e 1g
rsub bn e 1g
.ends

.subckt inner a y
xq2 y a tailnode vcc npn13g2 nx=1
vtail tailnode 0 dc 0.1
vout y 0 dc 0.5
.ends

.subckt cell in out
xq1 vcc in emit 0 npn13G2 Nx=2
vemit emit 0 dc 0.3
xinner in out inner
.ends
