v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nx=8, 5.0 mA} 2.5 -252.5 0 0 0.2 0.2 {}
T {One VBE below vcc: the followers see
1.0 V VCE, inside the 1.6 V limit.} 110 -330 0 0 0.2 0.2 {}
T {0.32 V drop} 15 -125 0 0 0.2 0.2 {}
T {Keeps QP and QN under 1.45 V VCE
at -40 C and 3.465 V.} 110 -190 0 0 0.2 0.2 {}
T {Nx=4, 2.5 mA each} -137.5 7.5 0 0 0.2 0.2 {}
T {2.5 mA pull-down} -117.5 167.5 0 0 0.2 0.2 {}
T {output route,
estimated} -225 157.5 0 0 0.2 0.2 {}
N -360 -360 0 -360 {}
N 0 -360 300 -360 {}
N -360 260 -240 260 {}
N -240 260 -140 260 {}
N -140 260 140 260 {}
N 140 260 240 260 {}
N 240 260 300 260 {}
N 0 -310 0 -330 {}
N 0 -330 0 -360 {}
N -40 -280 -40 -330 {}
N -40 -330 0 -330 {}
N 0 -280 70 -280 {}
N 0 -250 0 -225 {}
N 0 -225 0 -200 {}
N 0 -140 0 -100 {}
N -140 -100 -60 -100 {}
N -60 -100 0 -100 {}
N 0 -100 140 -100 {}
N -140 -50 -140 -100 {}
N 140 -50 140 -100 {}
N -140 -20 0 -20 {}
N 0 -20 140 -20 {}
N -320 -20 -180 -20 {}
N 180 -20 220 -20 {}
N -140 10 -140 60 {}
N -140 60 -140 100 {}
N 140 10 140 60 {}
N 140 60 140 100 {}
N -140 160 -140 260 {}
N 140 160 140 260 {}
N -140 60 -240 60 {}
N -240 60 -240 100 {}
N -240 60 -280 60 {}
N 140 60 240 60 {}
N 240 60 240 100 {}
N 240 60 360 60 {}
N -240 160 -240 260 {}
N 240 160 240 260 {}
C {devices/iopin.sym} -360 -360 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} -360 260 0 1 {name=p2 lab=vee}
C {sg13g2_pr/npn13G2.sym} -20 -280 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 70 -280 0 1 {name=l3 lab=vee}
C {devices/lab_pin.sym} 0 -225 0 0 {name=l4 lab=dc}
C {sg13g2_pr/rsil.sym} 0 -170 0 0 {name=RC w=8u l=72u model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} -60 -100 0 0 {name=l12 lab=cb}
C {sg13g2_pr/npn13G2.sym} -160 -20 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 160 -20 0 1 {name=QN model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_wire.sym} 0 -20 0 0 {name=l5 lab=vee}
C {devices/ipin.sym} -320 -20 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -320 20 0 0 {name=p7 lab=inn}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l8 lab=inn}
C {sg13g2_pr/rppd.sym} -140 130 0 0 {name=RP w=3u l=4.63u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 140 130 0 1 {name=RN w=3u l=4.63u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} -240 130 0 0 {name=W1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 130 0 1 {name=W2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -280 60 0 0 {name=l9 lab=outp}
C {devices/opin.sym} 360 60 0 0 {name=p10 lab=outn}
C {devices/opin.sym} 360 20 0 0 {name=p11 lab=outp}
