v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 100 -10 80 -10 {}
L 4 100 10 80 10 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 40 {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inp dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=inn dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=outp dir=out}
B 5 97.5 7.5 102.5 12.5 {name=outn dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vcc dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vee dir=inout}
T {inp} -75 -16 0 0 0.2 0.2 {}
T {inn} -75 4 0 0 0.2 0.2 {}
T {outp} 75 -16 0 1 0.2 0.2 {}
T {outn} 75 4 0 1 0.2 0.2 {}
T {vcc} 0 -37 0 0 0.2 0.2 {hcenter=true}
T {vee} 0 25 0 0 0.2 0.2 {hcenter=true}
T {@symname} -75 -80 0 0 0.3 0.3 {}
T {@name} 75 -75 0 1 0.2 0.2 {}
