* A symmetric loop has nothing to grow from, and transient devices are silent. The TIA outputs
* are held 1 mV apart about their own operating point; C_lo carries the step to the quad when
* released. The levels come from a first op, since a mismatch sample's outputs sit apart.
.param seed_positive={vdd-0.35} seed_negative={vdd-0.35}
.ic v(xdut.xloop.tiap)={seed_positive} v(xdut.xloop.tian)={seed_negative}

.control
op
let seed_positive = v(xdut.xloop.tiap) + 0.5m
let seed_negative = v(xdut.xloop.tian) - 0.5m
alterparam seed_positive = $&seed_positive
alterparam seed_negative = $&seed_negative
* reset reads the deck again with the new levels; the mismatch draw is the same
reset
.endc
