v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -10 -140 -10 {}
L 4 -160 10 -140 10 {}
L 4 160 -10 140 -10 {}
L 4 160 10 140 10 {}
L 4 0 -60 0 -40 {}
L 4 -60 60 -60 40 {}
L 4 60 60 60 40 {}
L 4 -140 -40 140 -40 {}
L 4 140 -40 140 40 {}
L 4 140 40 -140 40 {}
L 4 -140 40 -140 -40 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=inp dir=in}
B 5 -162.5 7.5 -157.5 12.5 {name=inn dir=in}
B 5 157.5 -12.5 162.5 -7.5 {name=outp dir=out}
B 5 157.5 7.5 162.5 12.5 {name=outn dir=out}
B 5 -62.5 57.5 -57.5 62.5 {name=itia dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vcc dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=vee dir=inout}
T {inp} -135 -16 0 0 0.2 0.2 {}
T {inn} -135 4 0 0 0.2 0.2 {}
T {outp} 135 -16 0 1 0.2 0.2 {}
T {outn} 135 4 0 1 0.2 0.2 {}
T {vcc} 0 -37 0 0 0.2 0.2 {hcenter=true}
T {itia} -60 25 0 0 0.2 0.2 {hcenter=true}
T {vee} 60 25 0 0 0.2 0.2 {hcenter=true}
T {@symname} -135 -80 0 0 0.3 0.3 {}
T {@name} 135 -75 0 1 0.2 0.2 {}
