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
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 0 -90 0 -70 {}
L 4 0 90 0 70 {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inp dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=inn dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=midp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=midn dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outp dir=out}
B 5 97.5 37.5 102.5 42.5 {name=outn dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vcc dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vee dir=inout}
T {inp} -75 -16 0 0 0.2 0.2 {}
T {inn} -75 4 0 0 0.2 0.2 {}
T {midp} 75 -46 0 1 0.2 0.2 {}
T {midn} 75 -26 0 1 0.2 0.2 {}
T {outp} 75 14 0 1 0.2 0.2 {}
T {outn} 75 34 0 1 0.2 0.2 {}
T {vcc} 0 -67 0 0 0.2 0.2 {hcenter=true}
T {vee} 0 55 0 0 0.2 0.2 {hcenter=true}
T {@symname} -75 -110 0 0 0.3 0.3 {}
T {@name} 75 -105 0 1 0.2 0.2 {}
