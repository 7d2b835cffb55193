v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=VXB}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VBN}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=R}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=RIN}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=Mpref w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 30 0 1 {name=p8 lab=VXB}
C {lab_pin.sym} -120 0 0 0 {name=p9 lab=VXB}
C {lab_pin.sym} -80 -30 0 1 {name=p10 lab=VDD}
C {lab_pin.sym} -80 0 0 1 {name=p11 lab=VDD}
T {IREF diode, gives VXB} -40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mprep w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=p12 lab=R}
C {lab_pin.sym} 280 0 0 0 {name=p13 lab=VXB}
C {lab_pin.sym} 320 -30 0 1 {name=p14 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=p15 lab=VDD}
T {replica, k = 1} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mnrep w=0.15u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=p16 lab=R}
C {lab_pin.sym} 680 0 0 0 {name=p17 lab=VBN}
C {lab_pin.sym} 720 30 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=p19 lab=VSS}
T {quarter of the amplifier NMOS} 760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Mptail w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=p20 lab=TB}
C {lab_pin.sym} 1080 0 0 0 {name=p21 lab=VXB}
C {lab_pin.sym} 1120 -30 0 1 {name=p22 lab=VDD}
C {lab_pin.sym} 1120 0 0 1 {name=p23 lab=VDD}
T {tail bias from VXB, starts without VBN} 1160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mntb w=0.3u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p24 lab=TB}
C {lab_pin.sym} 1480 0 0 0 {name=p25 lab=TB}
C {lab_pin.sym} 1520 30 0 1 {name=p26 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=p27 lab=VSS}
T {tail mirror diode} 1560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=Mnt w=0.3u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=p28 lab=TAIL}
C {lab_pin.sym} 1880 0 0 0 {name=p29 lab=TB}
C {lab_pin.sym} 1920 30 0 1 {name=p30 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=p31 lab=VSS}
T {tail} 1960 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=Mn1 w=1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=p32 lab=D1}
C {lab_pin.sym} -120 200 0 0 {name=p33 lab=VCM}
C {lab_pin.sym} -80 230 0 1 {name=p34 lab=TAIL}
C {lab_pin.sym} -80 200 0 1 {name=p35 lab=VSS}
T {low Vt pair for 0.5 V headroom} -40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mn2 w=1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=p36 lab=X}
C {lab_pin.sym} 280 200 0 0 {name=p37 lab=RIN}
C {lab_pin.sym} 320 230 0 1 {name=p38 lab=TAIL}
C {lab_pin.sym} 320 200 0 1 {name=p39 lab=VSS}
T {replica output input} 360 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=Mp1 w=0.3u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=p40 lab=D1}
C {lab_pin.sym} 680 200 0 0 {name=p41 lab=D1}
C {lab_pin.sym} 720 170 0 1 {name=p42 lab=VDD}
C {lab_pin.sym} 720 200 0 1 {name=p43 lab=VDD}
T {diode load, matches X side} 760 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=Mp2 w=0.3u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=p44 lab=X}
C {lab_pin.sym} 1080 200 0 0 {name=p45 lab=X}
C {lab_pin.sym} 1120 170 0 1 {name=p46 lab=VDD}
C {lab_pin.sym} 1120 200 0 1 {name=p47 lab=VDD}
T {diode load keeps X fast} 1160 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=Mpcs w=0.6u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=p48 lab=VBN}
C {lab_pin.sym} 1480 200 0 0 {name=p49 lab=X}
C {lab_pin.sym} 1520 170 0 1 {name=p50 lab=VDD}
C {lab_pin.sym} 1520 200 0 1 {name=p51 lab=VDD}
T {2x the X side, half the tail into VBN matches the replica} 1560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=Mndio w=0.15u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=p52 lab=VBN}
C {lab_pin.sym} 1880 200 0 0 {name=p53 lab=VBN}
C {lab_pin.sym} 1920 230 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 1920 200 0 1 {name=p55 lab=VSS}
T {VBN diode, same L as amplifiers} 1960 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -100 400 0 0 {name=Ccr model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} -100 370 0 0 {name=p56 lab=R}
C {lab_pin.sym} -100 430 0 0 {name=p57 lab=VSS}
T {1 pF, replica output is the one slow node} -40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=Ccxb model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=p58 lab=VXB}
C {lab_pin.sym} 300 430 0 0 {name=p59 lab=VSS}
T {2 pF against Cs preset kicks} 360 440 0 0 0.15 0.15 {}
