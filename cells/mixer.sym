v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -220 -40 -200 -40 {}
L 4 -220 -20 -200 -20 {}
L 4 -220 20 -200 20 {}
L 4 -220 40 -200 40 {}
L 4 220 -10 200 -10 {}
L 4 220 10 200 10 {}
L 4 0 -90 0 -70 {}
L 4 -120 90 -120 70 {}
L 4 -60 90 -60 70 {}
L 4 0 90 0 70 {}
L 4 120 90 120 70 {}
L 4 -200 -70 200 -70 {}
L 4 200 -70 200 70 {}
L 4 200 70 -200 70 {}
L 4 -200 70 -200 -70 {}
B 5 -222.5 -42.5 -217.5 -37.5 {name=inp dir=in}
B 5 -222.5 -22.5 -217.5 -17.5 {name=inn dir=in}
B 5 -222.5 17.5 -217.5 22.5 {name=lop dir=in}
B 5 -222.5 37.5 -217.5 42.5 {name=lon dir=in}
B 5 217.5 -12.5 222.5 -7.5 {name=outp dir=out}
B 5 217.5 7.5 222.5 12.5 {name=outn dir=out}
B 5 -122.5 87.5 -117.5 92.5 {name=vbn dir=in}
B 5 -62.5 87.5 -57.5 92.5 {name=vcm_in dir=in}
B 5 -2.5 87.5 2.5 92.5 {name=vcm_lo dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=vcc dir=inout}
B 5 117.5 87.5 122.5 92.5 {name=vee dir=inout}
T {inp} -195 -46 0 0 0.2 0.2 {}
T {inn} -195 -26 0 0 0.2 0.2 {}
T {lop} -195 14 0 0 0.2 0.2 {}
T {lon} -195 34 0 0 0.2 0.2 {}
T {outp} 195 -16 0 1 0.2 0.2 {}
T {outn} 195 4 0 1 0.2 0.2 {}
T {vcc} 0 -67 0 0 0.2 0.2 {hcenter=true}
T {vbn} -120 55 0 0 0.2 0.2 {hcenter=true}
T {vcm_in} -60 55 0 0 0.2 0.2 {hcenter=true}
T {vcm_lo} 0 55 0 0 0.2 0.2 {hcenter=true}
T {vee} 120 55 0 0 0.2 0.2 {hcenter=true}
T {@symname} -195 -110 0 0 0.3 0.3 {}
T {@name} 195 -105 0 1 0.2 0.2 {}
