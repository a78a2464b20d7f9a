* the ideal pair one level below xdut
.subckt macro a b c d
xtia a b c d tia
.ends
xdut n1 n2 n3 n4 macro
