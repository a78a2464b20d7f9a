v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.54 V drop, sets gain} -317.5 -332.5 0 0 0.2 0.2 {}
T {Nx=4, 0.63 mA each: low re;
its collector capacitance is
part of the loop's low-pass} -337.5 -152.5 0 0 0.2 0.2 {}
T {234 fF, LO coupling} -655 -165 0 1 0.2 0.2 {}
T {1.2 GHz corner with CLOP. At 2 kohm
slow_hot slipped lock at 200 mVpp.} -497.5 -122.5 0 0 0.2 0.2 {}
T {Nx=4, 1.3 mA each} -237.5 67.5 0 0 0.2 0.2 {}
T {315 fF, RF coupling} -655 55 0 1 0.2 0.2 {}
T {0.24 GHz corner with CINP} -497.5 97.5 0 0 0.2 0.2 {}
T {0.49 pF joins the emitters
at RF, 7 ohm at 44 GHz} 22.5 82.5 0 0 0.2 0.2 {}
T {wire loads, from the extraction
of the drawn loop} -620 210 0 0 0.2 0.2 {}
T {tail unit, one area draw each; four a half.
0.32 mA each at 27 C, rising with
QREF's rsil: +23% at 100 C} -720 375 0 0 0.2 0.2 {}
T {keeps the unit apart for LVS. 1.75 um, not 1.6:
four emitters drop less VBE than two} -720 655 0 0 0.2 0.2 {}
T {tail unit, one area draw each; four a half} 720 375 0 1 0.2 0.2 {}
T {keeps the unit apart for LVS} 720 655 0 1 0.2 0.2 {}
N -780 -460 -340 -460 {}
N -340 -460 0 -460 {}
N 0 -460 720 -460 {}
N -780 360 -600 360 {}
N -600 360 -510 360 {}
N -510 360 -420 360 {}
N -420 360 -330 360 {}
N -330 360 -240 360 {}
N -240 360 240 360 {}
N 240 360 280 360 {}
N 280 360 370 360 {}
N 370 360 460 360 {}
N 460 360 550 360 {}
N 550 360 640 360 {}
N 640 360 720 360 {}
N 640 310 640 360 {}
N -340 -460 -340 -390 {}
N 0 -460 0 -400 {}
N -340 -330 -340 -300 {}
N 0 -340 0 -260 {}
N -340 -300 340 -300 {}
N 340 -300 780 -300 {}
N -340 -210 -340 -300 {}
N 340 -210 340 -300 {}
N -140 -260 0 -260 {}
N 0 -260 100 -260 {}
N 100 -260 140 -260 {}
N -140 -210 -140 -260 {}
N 140 -210 140 -260 {}
N -340 -180 -240 -180 {}
N -240 -180 -140 -180 {}
N 140 -180 240 -180 {}
N 240 -180 340 -180 {}
N -340 -150 -340 -90 {}
N -340 -90 -280 -90 {}
N -280 -90 -240 -90 {}
N -240 -90 -140 -90 {}
N -140 -90 -140 -150 {}
N 140 -150 140 -90 {}
N 140 -90 240 -90 {}
N 240 -90 300 -90 {}
N 300 -90 340 -90 {}
N 340 -90 340 -150 {}
N -740 -240 -640 -240 {}
N -640 -180 -520 -180 {}
N -520 -180 -420 -180 {}
N -420 -180 -380 -180 {}
N 640 -240 680 -240 {}
N 640 -180 520 -180 {}
N 520 -180 460 -180 {}
N 460 -180 380 -180 {}
N -240 -90 -240 10 {}
N 240 -90 240 10 {}
N -240 40 -170 40 {}
N 240 40 170 40 {}
N -740 -20 -640 -20 {}
N 640 -20 680 -20 {}
N -640 40 -520 40 {}
N -520 40 -340 40 {}
N -340 40 -280 40 {}
N 640 40 520 40 {}
N 520 40 400 40 {}
N 400 40 280 40 {}
N -240 70 -240 140 {}
N 240 70 240 140 {}
N 720 310 720 360 {}
N -600 310 -600 360 {}
N -510 310 -510 360 {}
N -420 310 -420 360 {}
N -330 310 -330 360 {}
N 280 310 280 360 {}
N 370 310 370 360 {}
N 460 310 460 360 {}
N 550 310 550 360 {}
N -680 420 -680 450 {}
N -680 510 -680 540 {}
N -680 600 -680 640 {}
N -680 480 -650 480 {}
N -560 420 -560 450 {}
N -560 510 -560 540 {}
N -560 600 -560 640 {}
N -560 480 -530 480 {}
N -440 420 -440 450 {}
N -440 510 -440 540 {}
N -440 600 -440 640 {}
N -440 480 -410 480 {}
N -320 420 -320 450 {}
N -320 510 -320 540 {}
N -320 600 -320 640 {}
N -320 480 -290 480 {}
N -680 420 -320 420 {}
N -680 640 -320 640 {}
N 320 420 320 450 {}
N 320 510 320 540 {}
N 320 600 320 640 {}
N 320 480 290 480 {}
N 440 420 440 450 {}
N 440 510 440 540 {}
N 440 600 440 640 {}
N 440 480 410 480 {}
N 560 420 560 450 {}
N 560 510 560 540 {}
N 560 600 560 640 {}
N 560 480 530 480 {}
N 680 420 680 450 {}
N 680 510 680 540 {}
N 680 600 680 640 {}
N 680 480 650 480 {}
N 320 420 680 420 {}
N 320 640 680 640 {}
C {devices/iopin.sym} -780 -460 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} -780 360 0 1 {name=p2 lab=vee}
C {sg13g2_pr/rppd.sym} -340 -360 0 0 {name=RLP w=2u l=3.0u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -370 0 0 {name=RLN w=2u l=3.0u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -360 -180 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} -120 -180 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 120 -180 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 360 -180 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
C {devices/opin.sym} 780 -300 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 780 -260 0 0 {name=p4 lab=outn}
C {devices/lab_wire.sym} 100 -260 0 0 {name=l5 lab=outn}
C {devices/lab_wire.sym} -240 -180 0 0 {name=l6 lab=vee}
C {devices/lab_wire.sym} 240 -180 0 0 {name=l7 lab=vee}
C {devices/lab_wire.sym} -280 -90 0 0 {name=l8 lab=ea}
C {devices/lab_wire.sym} 300 -90 0 0 {name=l9 lab=eb}
C {devices/lab_pin.sym} -100 -180 0 1 {name=l10 lab=qn}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l11 lab=qp}
C {sg13g2_pr/cap_cmim.sym} -640 -210 0 0 {name=CLOP model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {devices/ipin.sym} -740 -240 0 0 {name=p12 lab=lop}
C {devices/lab_wire.sym} -420 -180 0 0 {name=l13 lab=qp}
C {sg13g2_pr/rppd.sym} -520 -150 0 0 {name=RQP w=1u l=2u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -520 -120 0 0 {name=l14 lab=vcm_lo}
C {sg13g2_pr/cap_cmim.sym} 640 -210 0 1 {name=CLON model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -240 0 1 {name=l15 lab=lon}
C {devices/lab_wire.sym} 460 -180 0 0 {name=l16 lab=qn}
C {sg13g2_pr/rppd.sym} 520 -150 0 1 {name=RQN w=1u l=2u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l17 lab=vcm_lo}
C {sg13g2_pr/npn13G2.sym} -260 40 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 260 40 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} -170 40 0 1 {name=l18 lab=vee}
C {devices/lab_pin.sym} 170 40 0 0 {name=l19 lab=vee}
C {sg13g2_pr/cap_cmim.sym} -640 10 0 0 {name=CINP model=cap_cmim w=14.5u l=14.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 10 0 1 {name=CINN model=cap_cmim w=14.5u l=14.5u m=1 spiceprefix=X}
C {devices/ipin.sym} -740 -20 0 0 {name=p20 lab=inp}
C {devices/ipin.sym} -740 20 0 0 {name=p21 lab=inn}
C {devices/ipin.sym} -740 -200 0 0 {name=p22 lab=lon}
C {devices/ipin.sym} -740 100 0 0 {name=p23 lab=vbn}
C {devices/ipin.sym} -740 140 0 0 {name=p24 lab=vcm_in}
C {devices/ipin.sym} -740 180 0 0 {name=p25 lab=vcm_lo}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l26 lab=inn}
C {devices/lab_wire.sym} -340 40 0 0 {name=l27 lab=bp}
C {devices/lab_wire.sym} 400 40 0 0 {name=l28 lab=bn}
C {sg13g2_pr/rppd.sym} -520 70 0 0 {name=RBP w=1u l=8u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 70 0 1 {name=RBN w=1u l=8u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -520 100 0 0 {name=l29 lab=vcm_in}
C {devices/lab_pin.sym} 520 100 0 1 {name=l30 lab=vcm_in}
C {devices/lab_wire.sym} -240 110 0 0 {name=l31 lab=tailp}
C {devices/lab_wire.sym} 240 110 0 0 {name=l44 lab=tailn}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CE model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l48 lab=tailp}
C {devices/lab_pin.sym} 0 130 0 0 {name=l49 lab=tailn}
C {sg13g2_pr/cap_cpara.sym} -600 280 0 0 {name=W1 model=cparasitic C=7.1f spiceprefix=X}
C {devices/lab_pin.sym} -600 250 0 0 {name=l35 lab=outp}
C {sg13g2_pr/cap_cpara.sym} -510 280 0 0 {name=W3 model=cparasitic C=9.8f spiceprefix=X}
C {devices/lab_pin.sym} -510 250 0 0 {name=l36 lab=ea}
C {sg13g2_pr/cap_cpara.sym} -420 280 0 0 {name=W5 model=cparasitic C=11.1f spiceprefix=X}
C {devices/lab_pin.sym} -420 250 0 0 {name=l37 lab=qp}
C {sg13g2_pr/cap_cpara.sym} -330 280 0 0 {name=W7 model=cparasitic C=9.9f spiceprefix=X}
C {devices/lab_pin.sym} -330 250 0 0 {name=l38 lab=bp}
C {sg13g2_pr/cap_cpara.sym} 280 280 0 0 {name=W2 model=cparasitic C=7.1f spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l39 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 370 280 0 0 {name=W4 model=cparasitic C=9.8f spiceprefix=X}
C {devices/lab_pin.sym} 370 250 0 0 {name=l40 lab=eb}
C {sg13g2_pr/cap_cpara.sym} 460 280 0 0 {name=W6 model=cparasitic C=11.1f spiceprefix=X}
C {devices/lab_pin.sym} 460 250 0 0 {name=l41 lab=qn}
C {sg13g2_pr/cap_cpara.sym} 550 280 0 0 {name=W8 model=cparasitic C=9.9f spiceprefix=X}
C {devices/lab_pin.sym} 550 250 0 0 {name=l42 lab=bn}
C {sg13g2_pr/cap_cpara.sym} 640 280 0 0 {name=W9 model=cparasitic C=20.1f spiceprefix=X}
C {devices/lab_pin.sym} 640 250 0 0 {name=l43 lab=tailp}
C {sg13g2_pr/cap_cpara.sym} 720 280 0 0 {name=W10 model=cparasitic C=26.9f spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 0 {name=l50 lab=tailn}
C {sg13g2_pr/npn13G2.sym} -700 480 0 0 {name=QTPA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -680 570 0 0 {name=RETPA w=1u l=1.75u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} -680 525 0 0 {name=l100 lab=tepa}
C {devices/lab_pin.sym} -720 480 0 0 {name=l101 lab=vbn}
C {devices/lab_pin.sym} -650 480 0 1 {name=l102 lab=vee}
C {sg13g2_pr/npn13G2.sym} -580 480 0 0 {name=QTPB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -560 570 0 0 {name=RETPB w=1u l=1.75u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} -560 525 0 0 {name=l103 lab=tepb}
C {devices/lab_pin.sym} -600 480 0 0 {name=l104 lab=vbn}
C {devices/lab_pin.sym} -530 480 0 1 {name=l105 lab=vee}
C {sg13g2_pr/npn13G2.sym} -460 480 0 0 {name=QTPC model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -440 570 0 0 {name=RETPC w=1u l=1.75u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} -440 525 0 0 {name=l106 lab=tepc}
C {devices/lab_pin.sym} -480 480 0 0 {name=l107 lab=vbn}
C {devices/lab_pin.sym} -410 480 0 1 {name=l108 lab=vee}
C {sg13g2_pr/npn13G2.sym} -340 480 0 0 {name=QTPD model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -320 570 0 0 {name=RETPD w=1u l=1.75u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} -320 525 0 0 {name=l109 lab=tepd}
C {devices/lab_pin.sym} -360 480 0 0 {name=l110 lab=vbn}
C {devices/lab_pin.sym} -290 480 0 1 {name=l111 lab=vee}
C {devices/lab_pin.sym} -680 420 0 0 {name=l112 lab=tailp}
C {devices/lab_pin.sym} -680 640 0 0 {name=l113 lab=vee}
C {sg13g2_pr/npn13G2.sym} 340 480 0 1 {name=QTNA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 320 570 0 1 {name=RETNA w=1u l=1.75u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 320 525 0 0 {name=l114 lab=tena}
C {devices/lab_pin.sym} 360 480 0 1 {name=l115 lab=vbn}
C {devices/lab_pin.sym} 290 480 0 0 {name=l116 lab=vee}
C {sg13g2_pr/npn13G2.sym} 460 480 0 1 {name=QTNB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 440 570 0 1 {name=RETNB w=1u l=1.75u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 440 525 0 0 {name=l117 lab=tenb}
C {devices/lab_pin.sym} 480 480 0 1 {name=l118 lab=vbn}
C {devices/lab_pin.sym} 410 480 0 0 {name=l119 lab=vee}
C {sg13g2_pr/npn13G2.sym} 580 480 0 1 {name=QTNC model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 560 570 0 1 {name=RETNC w=1u l=1.75u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 560 525 0 0 {name=l120 lab=tenc}
C {devices/lab_pin.sym} 600 480 0 1 {name=l121 lab=vbn}
C {devices/lab_pin.sym} 530 480 0 0 {name=l122 lab=vee}
C {sg13g2_pr/npn13G2.sym} 700 480 0 1 {name=QTND model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 680 570 0 1 {name=RETND w=1u l=1.75u model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 680 525 0 0 {name=l123 lab=tend}
C {devices/lab_pin.sym} 720 480 0 1 {name=l124 lab=vbn}
C {devices/lab_pin.sym} 650 480 0 0 {name=l125 lab=vee}
C {devices/lab_pin.sym} 680 420 0 1 {name=l126 lab=tailn}
C {devices/lab_pin.sym} 680 640 0 1 {name=l127 lab=vee}
