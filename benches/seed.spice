* A symmetric loop has nothing to grow from, and transient devices are silent. The TIA outputs
* are held 1 mV apart about their own operating point; C_lo carries the step to the quad when
* released. The levels come from the first operating point, since a mismatch sample's outputs sit
* apart (design report, Benches).
.ic v(xdut.xloop.tiap)={seed_positive} v(xdut.xloop.tian)={seed_negative}
