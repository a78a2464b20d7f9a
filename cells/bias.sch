v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.6 V drop: QREF VCE 1.0 V} -285 -67.5 0 0 0.2 0.2 {}
T {200 uA reference} -302.5 17.5 0 1 0.2 0.2 {}
T {rsil, 0.18 V: the mixer tail follows
rsil's +3100 ppm/K against its rppd} -277.5 127.5 0 0 0.2 0.2 {}
T {beta helper, 52 uA} -97.5 -142.5 0 0 0.2 0.2 {}
T {Collector on vcm_in, not vcc: VCE stays
near 0.7 V at every corner. On vcc it
reached 1.76 V at 3.465 V, 100 C.} -80 -125 0 0 0.2 0.2 {}
T {47 uA bleed for QH} -77.5 107.5 0 0 0.2 0.2 {}
T {route, estimated} 75 117.5 0 0 0.2 0.2 {}
T {0.44 mA stack current} 362.5 -242.5 0 0 0.2 0.2 {}
T {0.97 V, vcm_lo over vcm_in} 362.5 -122.5 0 0 0.2 0.2 {}
T {Nx=1, 0.38 mA} 342.5 -2.5 0 0 0.2 0.2 {}
T {vcm_in = 2 VBE} 342.5 117.5 0 0 0.2 0.2 {}
T {route, estimated} 155 -142.5 0 0 0.2 0.2 {}
T {route, estimated} 215 -32.5 0 0 0.2 0.2 {}
T {0.61 mA to TIA mirror} 522.5 -222.5 0 0 0.2 0.2 {}
T {route, estimated} 595 -52.5 0 0 0.2 0.2 {}
N -480 -340 340 -340 {}
N 340 -340 500 -340 {}
N 500 -340 640 -340 {}
N -480 220 -300 220 {}
N -300 220 -100 220 {}
N -100 220 60 220 {}
N 60 220 140 220 {}
N 140 220 200 220 {}
N 200 220 340 220 {}
N 340 220 580 220 {}
N 580 220 640 220 {}
N -440 -170 -300 -170 {}
N -300 -170 -140 -170 {}
N -300 -170 -300 -140 {}
N -300 -80 -300 -60 {}
N -300 -60 -300 -40 {}
N -300 -10 -370 -10 {}
N -300 20 -300 40 {}
N -300 40 -300 70 {}
N -300 130 -300 220 {}
N -100 -220 -100 -200 {}
N -100 -170 -30 -170 {}
N -100 -140 -100 -10 {}
N -100 -10 -260 -10 {}
N -100 -10 -100 50 {}
N -100 110 -100 220 {}
N -100 -10 60 -10 {}
N 60 -10 60 50 {}
N 60 110 60 220 {}
N 60 -10 100 -10 {}
N 340 -340 340 -300 {}
N 340 -240 340 -210 {}
N 340 -210 340 -180 {}
N 340 -120 340 -100 {}
N 340 -100 340 -80 {}
N 340 -80 340 -60 {}
N 300 -30 300 -80 {}
N 300 -80 340 -80 {}
N 340 0 340 20 {}
N 340 20 340 40 {}
N 340 40 340 60 {}
N 300 90 300 40 {}
N 300 40 340 40 {}
N 340 120 340 220 {}
N 340 -30 390 -30 {}
N 340 90 390 90 {}
N 340 -210 140 -210 {}
N 140 -150 140 220 {}
N 340 -100 200 -100 {}
N 200 -40 200 220 {}
N 500 -340 500 -280 {}
N 500 -220 500 -150 {}
N 500 -150 580 -150 {}
N 580 -150 720 -150 {}
N 580 -150 580 -120 {}
N 580 -60 580 220 {}
C {devices/iopin.sym} -480 -340 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} -480 220 0 1 {name=p2 lab=vee}
C {devices/ipin.sym} -440 -170 0 0 {name=p3 lab=iref}
C {sg13g2_pr/rppd.sym} -300 -110 0 0 {name=RC w=1u l=11.4u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -280 -10 0 1 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -300 -60 0 0 {name=l4 lab=refc}
C {devices/lab_pin.sym} -370 -10 0 0 {name=l5 lab=vee}
C {sg13g2_pr/rsil.sym} -300 100 0 0 {name=RREF w=0.5u l=66u model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 40 0 0 {name=l6 lab=refe}
C {sg13g2_pr/npn13G2.sym} -120 -170 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -100 -220 0 0 {name=l7 lab=vcm_in}
C {devices/lab_pin.sym} -30 -170 0 1 {name=l8 lab=vee}
C {sg13g2_pr/rppd.sym} -100 80 0 0 {name=RBL w=0.5u l=40.6u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 60 80 0 0 {name=W1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 100 -10 0 1 {name=l9 lab=vbn}
C {sg13g2_pr/rppd.sym} 340 -270 0 0 {name=RTOP w=1u l=5.6u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 340 -150 0 0 {name=RMID w=1u l=8.5u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 320 -30 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 320 90 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 20 0 1 {name=l10 lab=s1}
C {devices/lab_pin.sym} 390 -30 0 1 {name=l11 lab=vee}
C {devices/lab_pin.sym} 390 90 0 1 {name=l12 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 140 -180 0 0 {name=W3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 140 -210 0 0 {name=l13 lab=vcm_lo}
C {sg13g2_pr/cap_cpara.sym} 200 -70 0 0 {name=W2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l14 lab=vcm_in}
C {sg13g2_pr/rppd.sym} 500 -250 0 0 {name=RIT w=1u l=14u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/opin.sym} 720 -150 0 0 {name=p15 lab=itia}
C {sg13g2_pr/cap_cpara.sym} 580 -90 0 0 {name=W4 model=cparasitic C=5f spiceprefix=X}
C {devices/opin.sym} 720 -40 0 0 {name=p16 lab=vbn}
C {devices/opin.sym} 720 0 0 0 {name=p17 lab=vcm_in}
C {devices/opin.sym} 720 40 0 0 {name=p18 lab=vcm_lo}
