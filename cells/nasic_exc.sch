v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=ER}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=EX}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=TR}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=TX}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=EA}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=EA_N}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=EB}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=EB_N}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=TA}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=TA_N}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=TB}
C {ipin.sym} -400 -40 0 0 {name=p15 lab=TB_N}
T {Sensor pair} 0 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPER l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=p16 lab=ER}
C {lab_pin.sym} 20 -630 0 1 {name=p17 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=p18 lab=EA_N}
C {lab_pin.sym} 20 -600 0 1 {name=p19 lab=VDD}
T {L=0.5 for low off leakage, 6.5 pF within 0.1 % in 2.1 us at ss 10 C} 150 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MNEX l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=p20 lab=EX}
C {lab_pin.sym} 20 -370 0 1 {name=p21 lab=VCM}
C {lab_pin.sym} -20 -400 0 0 {name=p22 lab=EA}
C {lab_pin.sym} 20 -400 0 1 {name=p23 lab=VSS}
T {long L for low Vt at VDD/2 of drive, Ron 43k at ss 10 C, 250k allowed} 150 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MPEX l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -570 0 1 {name=p24 lab=EX}
C {lab_pin.sym} 720 -630 0 1 {name=p25 lab=VDD}
C {lab_pin.sym} 680 -600 0 0 {name=p26 lab=EB_N}
C {lab_pin.sym} 720 -600 0 1 {name=p27 lab=VDD}
T {L=0.5 for low off leakage, 6.5 pF within 0.1 % in 2.1 us at ss 10 C} 850 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=MNER l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=p28 lab=ER}
C {lab_pin.sym} 720 -370 0 1 {name=p29 lab=VCM}
C {lab_pin.sym} 680 -400 0 0 {name=p30 lab=EB}
C {lab_pin.sym} 720 -400 0 1 {name=p31 lab=VSS}
T {long L for low Vt at VDD/2 of drive, Ron 43k at ss 10 C, 250k allowed} 850 -410 0 0 0.2 0.2 {}
T {Test pair} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPTR l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=p32 lab=TR}
C {lab_pin.sym} 20 -130 0 1 {name=p33 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=p34 lab=TA_N}
C {lab_pin.sym} 20 -100 0 1 {name=p35 lab=VDD}
T {L=0.5 for low off leakage, Ron 61k at ss 10 C} 150 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNTX l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p36 lab=TX}
C {lab_pin.sym} 20 130 0 1 {name=p37 lab=VCM}
C {lab_pin.sym} -20 100 0 0 {name=p38 lab=TA}
C {lab_pin.sym} 20 100 0 1 {name=p39 lab=VSS}
T {long L for low Vt at VDD/2 of drive, 1 pF within 0.1 % in 1.3 us at ss 10 C} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPTX l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=p40 lab=TX}
C {lab_pin.sym} 720 -130 0 1 {name=p41 lab=VDD}
C {lab_pin.sym} 680 -100 0 0 {name=p42 lab=TB_N}
C {lab_pin.sym} 720 -100 0 1 {name=p43 lab=VDD}
T {L=0.5 for low off leakage, Ron 61k at ss 10 C} 850 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNTR l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=p44 lab=TR}
C {lab_pin.sym} 720 130 0 1 {name=p45 lab=VCM}
C {lab_pin.sym} 680 100 0 0 {name=p46 lab=TB}
C {lab_pin.sym} 720 100 0 1 {name=p47 lab=VSS}
T {long L for low Vt at VDD/2 of drive, 1 pF within 0.1 % in 1.3 us at ss 10 C} 850 90 0 0 0.2 0.2 {}
