v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 -80 0 {}
L 4 100 -30 80 -30 {}
L 4 100 -10 80 -10 {}
L 4 100 10 80 10 {}
L 4 100 30 80 30 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=vbn dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=vcm_in dir=out}
B 5 97.5 7.5 102.5 12.5 {name=vcm_lo dir=out}
B 5 97.5 27.5 102.5 32.5 {name=itia dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vee dir=inout}
T {iref} -75 -6 0 0 0.2 0.2 {}
T {vbn} 75 -36 0 1 0.2 0.2 {}
T {vcm_in} 75 -16 0 1 0.2 0.2 {}
T {vcm_lo} 75 4 0 1 0.2 0.2 {}
T {itia} 75 24 0 1 0.2 0.2 {}
T {vcc} 0 -57 0 0 0.2 0.2 {hcenter=true}
T {vee} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@symname} -75 -100 0 0 0.3 0.3 {}
T {@name} 75 -95 0 1 0.2 0.2 {}
