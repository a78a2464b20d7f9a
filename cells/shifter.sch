v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.28 V drop} -245 -125 0 0 0.2 0.2 {}
T {Keeps Q1P and Q1N under 1.45 V VCE
at -40 C and 3.465 V.} -160 -190 0 0 0.2 0.2 {}
T {Nx=2, 1.0 mA each} -377.5 7.5 0 0 0.2 0.2 {}
T {1.0 mA pull-down. At fast corners the
falling edge slews on it, which trims the
3 fout content that made ff at -40 C and
3.465 V lock wrongly at 44 GHz.} -357.5 137.5 0 0 0.2 0.2 {}
T {Nx=4, 3.6 mA} 462.5 -252.5 0 0 0.2 0.2 {}
T {Without QD, Q2P and Q2N would see
1.9 V VCE, over the 1.6 V limit.} 550 -330 0 0 0.2 0.2 {}
T {0.24 V drop} 475 -125 0 0 0.2 0.2 {}
T {Keeps Q2P and Q2N under 1.45 V VCE
at -40 C and 3.465 V.} 550 -190 0 0 0.2 0.2 {}
T {Nx=2, 1.8 mA each: drives
the LO caps and the quad} 342.5 7.5 0 0 0.2 0.2 {}
T {1.8 mA pull-down} 362.5 137.5 0 0 0.2 0.2 {}
T {wire loads, from the extraction
of the drawn loop} -40 55 0 0 0.2 0.2 {}
N -600 -360 -260 -360 {}
N -260 -360 460 -360 {}
N 460 -360 700 -360 {}
N -600 220 -380 220 {}
N -380 220 -140 220 {}
N -140 220 -20 220 {}
N -20 220 70 220 {}
N 70 220 160 220 {}
N 160 220 250 220 {}
N 250 220 340 220 {}
N 340 220 580 220 {}
N 580 220 700 220 {}
N -260 -360 -260 -200 {}
N -260 -140 -260 -100 {}
N -380 -100 -320 -100 {}
N -320 -100 -260 -100 {}
N -260 -100 -140 -100 {}
N -380 -50 -380 -100 {}
N -140 -50 -140 -100 {}
N -380 -20 -260 -20 {}
N -260 -20 -140 -20 {}
N -560 -20 -420 -20 {}
N -100 -20 -60 -20 {}
N -380 10 -380 40 {}
N -380 40 -380 80 {}
N -140 10 -140 40 {}
N -140 40 -140 80 {}
N -380 140 -380 220 {}
N -140 140 -140 220 {}
N -380 40 -460 40 {}
N -140 40 -60 40 {}
N 460 -310 460 -330 {}
N 460 -330 460 -360 {}
N 420 -280 420 -330 {}
N 420 -330 460 -330 {}
N 460 -280 530 -280 {}
N 460 -250 460 -225 {}
N 460 -225 460 -200 {}
N 460 -140 460 -100 {}
N 340 -100 400 -100 {}
N 400 -100 460 -100 {}
N 460 -100 580 -100 {}
N 340 -50 340 -100 {}
N 580 -50 580 -100 {}
N 340 -20 460 -20 {}
N 460 -20 580 -20 {}
N 340 10 340 40 {}
N 340 40 340 80 {}
N 580 10 580 40 {}
N 580 40 580 80 {}
N 340 140 340 220 {}
N 580 140 580 220 {}
N 340 40 260 40 {}
N 580 40 760 40 {}
N -20 180 -20 220 {}
N 70 180 70 220 {}
N 160 180 160 220 {}
N 250 180 250 220 {}
C {devices/iopin.sym} -600 -360 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} -600 220 0 1 {name=p2 lab=vee}
C {sg13g2_pr/rsil.sym} -260 -170 0 0 {name=RCONE w=3.5u l=73u model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} -320 -100 0 0 {name=l23 lab=cone}
C {sg13g2_pr/npn13G2.sym} -400 -20 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} -120 -20 0 1 {name=Q1N model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_wire.sym} -260 -20 0 0 {name=l3 lab=vee}
C {devices/ipin.sym} -560 -20 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -560 20 0 0 {name=p5 lab=inn}
C {devices/lab_pin.sym} -60 -20 0 1 {name=l6 lab=inn}
C {sg13g2_pr/rppd.sym} -380 110 0 0 {name=R1P w=1.3u l=9.95u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -140 110 0 1 {name=R1N w=1.3u l=9.95u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -460 40 0 0 {name=l7 lab=midp}
C {devices/lab_pin.sym} -60 40 0 1 {name=l8 lab=midn}
C {sg13g2_pr/npn13G2.sym} 440 -280 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 530 -280 0 1 {name=l9 lab=vee}
C {devices/lab_pin.sym} 460 -225 0 0 {name=l10 lab=dc}
C {sg13g2_pr/rsil.sym} 460 -170 0 0 {name=RCTWO w=6.2u l=58u model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 400 -100 0 0 {name=l24 lab=ctwo}
C {sg13g2_pr/npn13G2.sym} 320 -20 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 600 -20 0 1 {name=Q2N model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_wire.sym} 460 -20 0 0 {name=l11 lab=vee}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l12 lab=midp}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l13 lab=midn}
C {sg13g2_pr/rppd.sym} 340 110 0 0 {name=R2P w=2.5u l=5.39u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 110 0 1 {name=R2N w=2.5u l=5.39u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 40 0 0 {name=l14 lab=outp}
C {devices/opin.sym} 760 40 0 0 {name=p15 lab=outn}
C {devices/opin.sym} 760 0 0 0 {name=p16 lab=outp}
C {devices/opin.sym} 760 80 0 0 {name=p17 lab=midp}
C {devices/opin.sym} 760 120 0 0 {name=p18 lab=midn}
C {sg13g2_pr/cap_cpara.sym} -20 150 0 0 {name=W1 model=cparasitic C=4.3f spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=l19 lab=midp}
C {sg13g2_pr/cap_cpara.sym} 70 150 0 0 {name=W2 model=cparasitic C=4.3f spiceprefix=X}
C {devices/lab_pin.sym} 70 120 0 0 {name=l20 lab=midn}
C {sg13g2_pr/cap_cpara.sym} 160 150 0 0 {name=W3 model=cparasitic C=6.6f spiceprefix=X}
C {devices/lab_pin.sym} 160 120 0 0 {name=l21 lab=outp}
C {sg13g2_pr/cap_cpara.sym} 250 150 0 0 {name=W4 model=cparasitic C=6.6f spiceprefix=X}
C {devices/lab_pin.sym} 250 120 0 0 {name=l22 lab=outn}
