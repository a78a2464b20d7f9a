v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nx=3, 2.4 mA each} -137.5 127.5 0 0 0.2 0.2 {}
T {0.52 V drop} -117.5 -82.5 0 0 0.2 0.2 {}
T {sets the transimpedance} -257.5 15 0 0 0.2 0.2 {}
T {0.93 V drop: QT VCE 0.85 V} 22.5 245 0 0 0.2 0.2 {}
T {4.8 mA, 8x QR} 2.5 327.5 0 0 0.2 0.2 {}
T {0.14 V degeneration} 22.5 435 0 0 0.2 0.2 {}
T {0.61 mA reference} -222.5 327.5 0 1 0.2 0.2 {}
T {rsil, 0.20 V: the tail follows
rsil's +3100 ppm/K, so gm holds
over temperature} -242.5 435 0 1 0.2 0.2 {}
T {wire loads, from the extraction
of the drawn loop} 180 330 0 0 0.2 0.2 {}
T {7.9 fF, second pole. Without it
ff at -40 C locks to fin at 44 GHz.} 575 50 0 0 0.2 0.2 {}
N -480 -200 -140 -200 {}
N -140 -200 140 -200 {}
N 140 -200 420 -200 {}
N -480 480 -220 480 {}
N -220 480 0 480 {}
N 0 480 200 480 {}
N 200 480 290 480 {}
N 290 480 380 480 {}
N 380 480 420 480 {}
N -140 100 0 100 {}
N 0 100 140 100 {}
N -140 -200 -140 -140 {}
N 140 -200 140 -140 {}
N -140 -80 -140 -50 {}
N -140 -50 -140 70 {}
N 140 -80 140 -50 {}
N 140 -50 140 70 {}
N -140 -50 -280 -50 {}
N -280 -50 -340 -50 {}
N 140 -50 280 -50 {}
N 280 -50 400 -50 {}
N 400 -50 560 -50 {}
N 560 -50 680 -50 {}
N 560 10 560 30 {}
N 560 30 680 30 {}
N -280 10 -280 20 {}
N -280 20 -280 90 {}
N 280 10 280 20 {}
N 280 20 280 90 {}
N -280 90 -280 100 {}
N 280 90 280 100 {}
N -440 100 -280 100 {}
N -280 100 -180 100 {}
N 180 100 280 100 {}
N 280 100 320 100 {}
N -140 130 -140 160 {}
N -140 160 -80 160 {}
N -80 160 0 160 {}
N 0 160 140 160 {}
N 140 160 140 130 {}
N 0 160 0 180 {}
N 0 240 0 260 {}
N 0 260 0 270 {}
N 0 300 70 300 {}
N 0 330 0 350 {}
N 0 350 0 370 {}
N 0 430 0 480 {}
N -180 300 -160 300 {}
N -160 300 -40 300 {}
N -440 240 -220 240 {}
N -220 240 -220 270 {}
N -220 240 -160 240 {}
N -160 240 -160 300 {}
N -220 300 -290 300 {}
N -220 330 -220 350 {}
N -220 350 -220 370 {}
N -220 430 -220 480 {}
N 200 430 200 480 {}
N 290 430 290 480 {}
N 380 430 380 480 {}
C {devices/iopin.sym} -480 -200 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} -480 480 0 1 {name=p2 lab=vee}
C {sg13g2_pr/npn13G2.sym} -160 100 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 160 100 0 1 {name=QB model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_wire.sym} 0 100 0 0 {name=l3 lab=vee}
C {sg13g2_pr/rppd.sym} -140 -110 0 0 {name=RCA w=3.5u l=2.65u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 140 -110 0 1 {name=RCB w=3.5u l=2.65u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -280 -20 0 0 {name=RFA w=2u l=6.0u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 280 -20 0 1 {name=RFB w=2u l=6.0u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} -340 -50 0 0 {name=l4 lab=outn}
C {devices/opin.sym} 680 -50 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 680 30 0 0 {name=p6 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 560 -20 0 0 {name=COUT model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {devices/ipin.sym} -440 100 0 0 {name=p9 lab=inp}
C {devices/lab_pin.sym} 320 100 0 1 {name=l10 lab=inn}
C {devices/ipin.sym} -440 140 0 0 {name=p11 lab=inn}
C {devices/lab_wire.sym} -80 160 0 0 {name=l12 lab=te}
C {sg13g2_pr/rppd.sym} 0 210 0 0 {name=RS w=6u l=4.18u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -20 300 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 0 260 0 0 {name=l13 lab=tc}
C {devices/lab_pin.sym} 70 300 0 1 {name=l14 lab=vee}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RET w=8u l=0.75u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l15 lab=tee}
C {sg13g2_pr/npn13G2.sym} -200 300 0 1 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/ipin.sym} -440 240 0 0 {name=p16 lab=itia}
C {devices/lab_pin.sym} -290 300 0 0 {name=l17 lab=vee}
C {sg13g2_pr/rsil.sym} -220 400 0 1 {name=RER w=1.5u l=69u model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -220 350 0 1 {name=l18 lab=tre}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=W1 model=cparasitic C=7.2f spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l19 lab=outp}
C {sg13g2_pr/cap_cpara.sym} 290 400 0 0 {name=W2 model=cparasitic C=7.2f spiceprefix=X}
C {devices/lab_pin.sym} 290 370 0 0 {name=l20 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 380 400 0 0 {name=W3 model=cparasitic C=14.6f spiceprefix=X}
C {devices/lab_pin.sym} 380 370 0 0 {name=l21 lab=te}
