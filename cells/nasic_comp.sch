v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=STROBE}
C {opin.sym} -400 -400 0 0 {name=p6 lab=Q}
C {opin.sym} -400 -360 0 0 {name=p7 lab=QB}
C {opin.sym} -400 -320 0 0 {name=p92 lab=SP}
C {opin.sym} -400 -280 0 0 {name=p93 lab=SN}
T {StrongARM} 0 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MRP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=p8 lab=XP}
C {lab_pin.sym} 20 -630 0 1 {name=p9 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=p10 lab=STROBE}
C {lab_pin.sym} 20 -600 0 1 {name=p11 lab=VDD}
T {precharge XP in reset, L=0.3 leaks less than 0.13} 150 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MRN l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=p12 lab=XN}
C {lab_pin.sym} 620 -630 0 1 {name=p13 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=p14 lab=STROBE}
C {lab_pin.sym} 620 -600 0 1 {name=p15 lab=VDD}
T {precharge XN in reset, L=0.3 leaks less than 0.13} 750 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MLPP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=p16 lab=XP}
C {lab_pin.sym} 20 -430 0 1 {name=p17 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=p18 lab=XN}
C {lab_pin.sym} 20 -400 0 1 {name=p19 lab=VDD}
T {L=0.3 is the strongest lv PMOS at ss 10 C} 150 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MLPN l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=p20 lab=XN}
C {lab_pin.sym} 620 -430 0 1 {name=p21 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=p22 lab=XP}
C {lab_pin.sym} 620 -400 0 1 {name=p23 lab=VDD}
T {L=0.3 is the strongest lv PMOS at ss 10 C} 750 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MLNP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p24 lab=XP}
C {lab_pin.sym} 20 -170 0 1 {name=p25 lab=FP}
C {lab_pin.sym} -20 -200 0 0 {name=p26 lab=XN}
C {lab_pin.sym} 20 -200 0 1 {name=p27 lab=VSS}
T {L=0.5 lowers Vt, regenerates near mid-rail at 0.5 V} 150 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MLNN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p28 lab=XN}
C {lab_pin.sym} 620 -170 0 1 {name=p29 lab=FN}
C {lab_pin.sym} 580 -200 0 0 {name=p30 lab=XP}
C {lab_pin.sym} 620 -200 0 1 {name=p31 lab=VSS}
T {L=0.5 lowers Vt, regenerates near mid-rail at 0.5 V} 750 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINP l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p32 lab=FP}
C {lab_pin.sym} 20 30 0 1 {name=p33 lab=T}
C {lab_pin.sym} -20 0 0 0 {name=p34 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=p35 lab=VSS}
T {long L, low Vt at Vgs = VDD/2, small for low kickback} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MINN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p36 lab=FN}
C {lab_pin.sym} 620 30 0 1 {name=p37 lab=T}
C {lab_pin.sym} 580 0 0 0 {name=p38 lab=INN}
C {lab_pin.sym} 620 0 0 1 {name=p39 lab=VSS}
T {long L, low Vt at Vgs = VDD/2, small for low kickback} 750 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MTAIL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=p40 lab=T}
C {lab_pin.sym} 320 230 0 1 {name=p41 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=p42 lab=STROBE}
C {lab_pin.sym} 320 200 0 1 {name=p43 lab=VSS}
T {short L for low reset leakage, wide to hold T near VSS} 450 190 0 0 0.2 0.2 {}
T {Buffers keep the SR latch from kicking XP and XN before they resolve} 1300 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MBPP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -570 0 1 {name=p44 lab=SP}
C {lab_pin.sym} 1320 -630 0 1 {name=p45 lab=VDD}
C {lab_pin.sym} 1280 -600 0 0 {name=p46 lab=XP}
C {lab_pin.sym} 1320 -600 0 1 {name=p47 lab=VDD}
T {L=0.3 for drive and low leakage} 1450 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=MBNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=p48 lab=SP}
C {lab_pin.sym} 1320 -370 0 1 {name=p49 lab=VSS}
C {lab_pin.sym} 1280 -400 0 0 {name=p50 lab=XP}
C {lab_pin.sym} 1320 -400 0 1 {name=p51 lab=VSS}
T {short L, lowest NMOS leakage} 1450 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -600 0 0 {name=MBPN l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -570 0 1 {name=p52 lab=SN}
C {lab_pin.sym} 1920 -630 0 1 {name=p53 lab=VDD}
C {lab_pin.sym} 1880 -600 0 0 {name=p54 lab=XN}
C {lab_pin.sym} 1920 -600 0 1 {name=p55 lab=VDD}
T {L=0.3 for drive and low leakage} 2050 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -400 0 0 {name=MBNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=p56 lab=SN}
C {lab_pin.sym} 1920 -370 0 1 {name=p57 lab=VSS}
C {lab_pin.sym} 1880 -400 0 0 {name=p58 lab=XN}
C {lab_pin.sym} 1920 -400 0 1 {name=p59 lab=VSS}
T {short L, lowest NMOS leakage} 2050 -410 0 0 0.2 0.2 {}
T {SR latch, NOR pair} 1300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MQP1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=p60 lab=QS}
C {lab_pin.sym} 1320 -30 0 1 {name=p61 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=p62 lab=SN}
C {lab_pin.sym} 1320 0 0 1 {name=p63 lab=VDD}
T {logic PMOS, L=0.3 for drive and low leakage} 1450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MQP2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=p64 lab=Q}
C {lab_pin.sym} 1320 170 0 1 {name=p65 lab=QS}
C {lab_pin.sym} 1280 200 0 0 {name=p66 lab=QB}
C {lab_pin.sym} 1320 200 0 1 {name=p67 lab=VDD}
T {logic PMOS, L=0.3 for drive and low leakage} 1450 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=p68 lab=Q}
C {lab_pin.sym} 1320 430 0 1 {name=p69 lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=p70 lab=SN}
C {lab_pin.sym} 1320 400 0 1 {name=p71 lab=VSS}
T {logic NMOS, short L for low leakage} 1450 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=p72 lab=Q}
C {lab_pin.sym} 1320 630 0 1 {name=p73 lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=p74 lab=QB}
C {lab_pin.sym} 1320 600 0 1 {name=p75 lab=VSS}
T {logic NMOS, short L for low leakage} 1450 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MQBP1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=p76 lab=QBS}
C {lab_pin.sym} 1920 -30 0 1 {name=p77 lab=VDD}
C {lab_pin.sym} 1880 0 0 0 {name=p78 lab=SP}
C {lab_pin.sym} 1920 0 0 1 {name=p79 lab=VDD}
T {logic PMOS, L=0.3 for drive and low leakage} 2050 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=MQBP2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 230 0 1 {name=p80 lab=QB}
C {lab_pin.sym} 1920 170 0 1 {name=p81 lab=QBS}
C {lab_pin.sym} 1880 200 0 0 {name=p82 lab=Q}
C {lab_pin.sym} 1920 200 0 1 {name=p83 lab=VDD}
T {logic PMOS, L=0.3 for drive and low leakage} 2050 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MQBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=p84 lab=QB}
C {lab_pin.sym} 1920 430 0 1 {name=p85 lab=VSS}
C {lab_pin.sym} 1880 400 0 0 {name=p86 lab=SP}
C {lab_pin.sym} 1920 400 0 1 {name=p87 lab=VSS}
T {logic NMOS, short L for low leakage} 2050 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MQBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=p88 lab=QB}
C {lab_pin.sym} 1920 630 0 1 {name=p89 lab=VSS}
C {lab_pin.sym} 1880 600 0 0 {name=p90 lab=Q}
C {lab_pin.sym} 1920 600 0 1 {name=p91 lab=VSS}
T {logic NMOS, short L for low leakage} 2050 590 0 0 0.2 0.2 {}
