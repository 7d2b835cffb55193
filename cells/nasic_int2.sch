v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=V1A}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=V1B}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=V2}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=VBN}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=VXB}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=CDS}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=CDS_N}
C {iopin.sym} -400 0 0 0 {name=p11 lab=INT}
C {iopin.sym} -400 20 0 0 {name=p12 lab=HOLD}
C {iopin.sym} -400 40 0 0 {name=p13 lab=PH3}
C {iopin.sym} -400 60 0 0 {name=p14 lab=PH3_N}
C {iopin.sym} -400 80 0 0 {name=p15 lab=PH4}
C {iopin.sym} -400 100 0 0 {name=p16 lab=P1A}
C {iopin.sym} -400 120 0 0 {name=p17 lab=P1A_N}
C {iopin.sym} -400 140 0 0 {name=p18 lab=C3BR}
C {iopin.sym} -400 160 0 0 {name=p19 lab=C4A0S}
C {iopin.sym} -400 180 0 0 {name=p20 lab=C4A0S_N}
C {iopin.sym} -400 200 0 0 {name=p21 lab=C4A1S}
C {iopin.sym} -400 220 0 0 {name=p22 lab=C4A1S_N}
C {iopin.sym} -400 240 0 0 {name=p23 lab=C4A0T}
C {iopin.sym} -400 260 0 0 {name=p24 lab=C4A1T}
C {iopin.sym} -400 280 0 0 {name=p25 lab=C4BP}
C {iopin.sym} -400 300 0 0 {name=p26 lab=C4BP_N}
C {iopin.sym} -400 320 0 0 {name=p27 lab=C4BN}
C {iopin.sym} -400 340 0 0 {name=p28 lab=C4BN_N}
C {nasic_int2_amp.sym} -100 0 0 0 {name=xamp}
C {lab_pin.sym} -180 -40 0 0 {name=p29 lab=VDD}
C {lab_pin.sym} -180 -20 0 0 {name=p30 lab=VSS}
C {lab_pin.sym} -180 0 0 0 {name=p31 lab=GN}
C {lab_pin.sym} -180 20 0 0 {name=p32 lab=GP}
C {lab_pin.sym} -180 40 0 0 {name=p33 lab=V2}
T {replica density, shares VXB} -40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cchn model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=p34 lab=SJ}
C {lab_pin.sym} 300 30 0 0 {name=p35 lab=GN}
T {Chn 10 fF} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cchp model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=p36 lab=SJ}
C {lab_pin.sym} 700 30 0 0 {name=p37 lab=GP}
T {Chp 10 fF} 760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=Ccint model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=p38 lab=P}
C {lab_pin.sym} 1100 30 0 0 {name=p39 lab=V2}
T {Cint2 200 fF} 1160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mssj w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p40 lab=SJ}
C {lab_pin.sym} 1480 0 0 0 {name=p41 lab=CDS}
C {lab_pin.sym} 1520 30 0 1 {name=p42 lab=VXB}
C {lab_pin.sym} 1520 0 0 1 {name=p43 lab=VSS}
T {CDS, short L for least channel charge} 1560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=Mssjp w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=p44 lab=SJ}
C {lab_pin.sym} 1880 0 0 0 {name=p45 lab=CDS_N}
C {lab_pin.sym} 1920 -30 0 1 {name=p46 lab=VXB}
C {lab_pin.sym} 1920 0 0 1 {name=p47 lab=VDD}
T {sized to cancel the NMOS injection} 1960 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=Msgn w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=p48 lab=GN}
C {lab_pin.sym} -120 200 0 0 {name=p49 lab=CDS}
C {lab_pin.sym} -80 230 0 1 {name=p50 lab=VBN}
C {lab_pin.sym} -80 200 0 1 {name=p51 lab=VSS}
T {NMOS gate refresh} -40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=Msgnp w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=p52 lab=GN}
C {lab_pin.sym} 280 200 0 0 {name=p53 lab=CDS_N}
C {lab_pin.sym} 320 170 0 1 {name=p54 lab=VBN}
C {lab_pin.sym} 320 200 0 1 {name=p55 lab=VDD}
T {injection cancel} 360 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Msgp w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=p56 lab=P}
C {lab_pin.sym} 680 200 0 0 {name=p57 lab=CDS}
C {lab_pin.sym} 720 230 0 1 {name=p58 lab=GP}
C {lab_pin.sym} 720 200 0 1 {name=p59 lab=VSS}
T {Cint plate onto PMOS gate} 760 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=Msgpp w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=p60 lab=P}
C {lab_pin.sym} 1080 200 0 0 {name=p61 lab=CDS_N}
C {lab_pin.sym} 1120 170 0 1 {name=p62 lab=GP}
C {lab_pin.sym} 1120 200 0 1 {name=p63 lab=VDD}
T {injection cancel} 1160 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=Msint w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=p64 lab=P}
C {lab_pin.sym} 1480 200 0 0 {name=p65 lab=INT}
C {lab_pin.sym} 1520 230 0 1 {name=p66 lab=SJ}
C {lab_pin.sym} 1520 200 0 1 {name=p67 lab=VSS}
T {Cint plate back on sj} 1560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=Msrst w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=p68 lab=V2}
C {lab_pin.sym} 1880 200 0 0 {name=p69 lab=HOLD}
C {lab_pin.sym} 1920 230 0 1 {name=p70 lab=P}
C {lab_pin.sym} 1920 200 0 1 {name=p71 lab=VSS}
T {Cint shorted in reset} 1960 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -100 400 0 0 {name=Cc3a model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} -100 370 0 0 {name=p72 lab=A1}
C {lab_pin.sym} -100 430 0 0 {name=p73 lab=A2}
T {C3A 100 fF} -40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=Ms3a1n w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=p74 lab=A1}
C {lab_pin.sym} 280 400 0 0 {name=p75 lab=PH3}
C {lab_pin.sym} 320 430 0 1 {name=p76 lab=V1A}
C {lab_pin.sym} 320 400 0 1 {name=p77 lab=VSS}
T {samples V1A in P3} 360 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=Ms3a1p w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=p78 lab=A1}
C {lab_pin.sym} 680 400 0 0 {name=p79 lab=PH3_N}
C {lab_pin.sym} 720 370 0 1 {name=p80 lab=V1A}
C {lab_pin.sym} 720 400 0 1 {name=p81 lab=VDD}
T {full swing} 760 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=Ms3a2 w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=p82 lab=A2}
C {lab_pin.sym} 1080 400 0 0 {name=p83 lab=PH3}
C {lab_pin.sym} 1120 430 0 1 {name=p84 lab=VXB}
C {lab_pin.sym} 1120 400 0 1 {name=p85 lab=VSS}
T {sj side parked} 1160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=Ms3a3 w=0.15u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=p86 lab=A1}
C {lab_pin.sym} 1480 400 0 0 {name=p87 lab=PH4}
C {lab_pin.sym} 1520 430 0 1 {name=p88 lab=VCM}
C {lab_pin.sym} 1520 400 0 1 {name=p89 lab=VSS}
T {to VCM in P4, non-inverting} 1560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=Ms3a4 w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=p90 lab=A2}
C {lab_pin.sym} 1880 400 0 0 {name=p91 lab=PH4}
C {lab_pin.sym} 1920 430 0 1 {name=p92 lab=SJ}
C {lab_pin.sym} 1920 400 0 1 {name=p93 lab=VSS}
T {delivers in P4} 1960 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -100 600 0 0 {name=Cc3b model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} -100 570 0 0 {name=p94 lab=B1}
C {lab_pin.sym} -100 630 0 0 {name=p95 lab=B2}
T {C3B 100 fF} -40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Ms3b1 w=0.15u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=p96 lab=B1}
C {lab_pin.sym} 280 600 0 0 {name=p97 lab=C3BR}
C {lab_pin.sym} 320 630 0 1 {name=p98 lab=VCM}
C {lab_pin.sym} 320 600 0 1 {name=p99 lab=VSS}
T {reset level} 360 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=Ms3b2 w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=p100 lab=B2}
C {lab_pin.sym} 680 600 0 0 {name=p101 lab=C3BR}
C {lab_pin.sym} 720 630 0 1 {name=p102 lab=VXB}
C {lab_pin.sym} 720 600 0 1 {name=p103 lab=VSS}
T {reset level} 760 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=Ms3b3n w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=p104 lab=B1}
C {lab_pin.sym} 1080 600 0 0 {name=p105 lab=P1A}
C {lab_pin.sym} 1120 630 0 1 {name=p106 lab=V1B}
C {lab_pin.sym} 1120 600 0 1 {name=p107 lab=VSS}
T {inverting, V1B in first half of P1} 1160 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Ms3b3p w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=p108 lab=B1}
C {lab_pin.sym} 1480 600 0 0 {name=p109 lab=P1A_N}
C {lab_pin.sym} 1520 570 0 1 {name=p110 lab=V1B}
C {lab_pin.sym} 1520 600 0 1 {name=p111 lab=VDD}
T {full swing} 1560 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=Ms3b4 w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=p112 lab=B2}
C {lab_pin.sym} 1880 600 0 0 {name=p113 lab=P1A}
C {lab_pin.sym} 1920 630 0 1 {name=p114 lab=SJ}
C {lab_pin.sym} 1920 600 0 1 {name=p115 lab=VSS}
T {delivers in first half of P1} 1960 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -100 800 0 0 {name=Cc4a0 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} -100 770 0 0 {name=p116 lab=E1}
C {lab_pin.sym} -100 830 0 0 {name=p117 lab=E2}
T {C4A even, 50 fF} -40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=Ms4a0n w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=p118 lab=E1}
C {lab_pin.sym} 280 800 0 0 {name=p119 lab=C4A0S}
C {lab_pin.sym} 320 830 0 1 {name=p120 lab=V1A}
C {lab_pin.sym} 320 800 0 1 {name=p121 lab=VSS}
T {samples V1A} 360 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=Ms4a0p w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=p122 lab=E1}
C {lab_pin.sym} 680 800 0 0 {name=p123 lab=C4A0S_N}
C {lab_pin.sym} 720 770 0 1 {name=p124 lab=V1A}
C {lab_pin.sym} 720 800 0 1 {name=p125 lab=VDD}
T {full swing} 760 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=Ms4a0v w=0.15u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=p126 lab=E2}
C {lab_pin.sym} 1080 800 0 0 {name=p127 lab=C4A0S}
C {lab_pin.sym} 1120 830 0 1 {name=p128 lab=VCM}
C {lab_pin.sym} 1120 800 0 1 {name=p129 lab=VSS}
T {far plate at VCM} 1160 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=Ms4a0s w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=p130 lab=E1}
C {lab_pin.sym} 1480 800 0 0 {name=p131 lab=C4A0T}
C {lab_pin.sym} 1520 830 0 1 {name=p132 lab=SJ}
C {lab_pin.sym} 1520 800 0 1 {name=p133 lab=VSS}
T {flipped onto sj next conversion} 1560 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=Ms4a0x w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=p134 lab=E2}
C {lab_pin.sym} 1880 800 0 0 {name=p135 lab=C4A0T}
C {lab_pin.sym} 1920 830 0 1 {name=p136 lab=VXB}
C {lab_pin.sym} 1920 800 0 1 {name=p137 lab=VSS}
T {far plate to VXB} 1960 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -100 1000 0 0 {name=Cc4a1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} -100 970 0 0 {name=p138 lab=F1}
C {lab_pin.sym} -100 1030 0 0 {name=p139 lab=F2}
T {C4A odd, 50 fF} -40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=Ms4a1n w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=p140 lab=F1}
C {lab_pin.sym} 280 1000 0 0 {name=p141 lab=C4A1S}
C {lab_pin.sym} 320 1030 0 1 {name=p142 lab=V1A}
C {lab_pin.sym} 320 1000 0 1 {name=p143 lab=VSS}
T {samples V1A} 360 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=Ms4a1p w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1030 0 1 {name=p144 lab=F1}
C {lab_pin.sym} 680 1000 0 0 {name=p145 lab=C4A1S_N}
C {lab_pin.sym} 720 970 0 1 {name=p146 lab=V1A}
C {lab_pin.sym} 720 1000 0 1 {name=p147 lab=VDD}
T {full swing} 760 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=Ms4a1v w=0.15u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=p148 lab=F2}
C {lab_pin.sym} 1080 1000 0 0 {name=p149 lab=C4A1S}
C {lab_pin.sym} 1120 1030 0 1 {name=p150 lab=VCM}
C {lab_pin.sym} 1120 1000 0 1 {name=p151 lab=VSS}
T {far plate at VCM} 1160 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=Ms4a1s w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=p152 lab=F1}
C {lab_pin.sym} 1480 1000 0 0 {name=p153 lab=C4A1T}
C {lab_pin.sym} 1520 1030 0 1 {name=p154 lab=SJ}
C {lab_pin.sym} 1520 1000 0 1 {name=p155 lab=VSS}
T {flipped onto sj next conversion} 1560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1000 0 0 {name=Ms4a1x w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 970 0 1 {name=p156 lab=F2}
C {lab_pin.sym} 1880 1000 0 0 {name=p157 lab=C4A1T}
C {lab_pin.sym} 1920 1030 0 1 {name=p158 lab=VXB}
C {lab_pin.sym} 1920 1000 0 1 {name=p159 lab=VSS}
T {far plate to VXB} 1960 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -100 1200 0 0 {name=Cc4b0 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} -100 1170 0 0 {name=p160 lab=G1}
C {lab_pin.sym} -100 1230 0 0 {name=p161 lab=G2}
T {C4B even, 50 fF} -40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=Ms4b0n w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=p162 lab=G1}
C {lab_pin.sym} 280 1200 0 0 {name=p163 lab=C4BP}
C {lab_pin.sym} 320 1230 0 1 {name=p164 lab=V1B}
C {lab_pin.sym} 320 1200 0 1 {name=p165 lab=VSS}
T {samples V1B} 360 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=Ms4b0p w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1230 0 1 {name=p166 lab=G1}
C {lab_pin.sym} 680 1200 0 0 {name=p167 lab=C4BP_N}
C {lab_pin.sym} 720 1170 0 1 {name=p168 lab=V1B}
C {lab_pin.sym} 720 1200 0 1 {name=p169 lab=VDD}
T {full swing} 760 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=Ms4b0x w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=p170 lab=G2}
C {lab_pin.sym} 1080 1200 0 0 {name=p171 lab=C4BP}
C {lab_pin.sym} 1120 1230 0 1 {name=p172 lab=VXB}
C {lab_pin.sym} 1120 1200 0 1 {name=p173 lab=VSS}
T {sj side parked} 1160 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=Ms4b0v w=0.15u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=p174 lab=G1}
C {lab_pin.sym} 1480 1200 0 0 {name=p175 lab=C4BN}
C {lab_pin.sym} 1520 1230 0 1 {name=p176 lab=VCM}
C {lab_pin.sym} 1520 1200 0 1 {name=p177 lab=VSS}
T {to VCM next conversion} 1560 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1200 0 0 {name=Ms4b0s w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=p178 lab=G2}
C {lab_pin.sym} 1880 1200 0 0 {name=p179 lab=C4BN}
C {lab_pin.sym} 1920 1230 0 1 {name=p180 lab=SJ}
C {lab_pin.sym} 1920 1200 0 1 {name=p181 lab=VSS}
T {delivers next conversion} 1960 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -100 1400 0 0 {name=Cc4b1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} -100 1370 0 0 {name=p182 lab=H1}
C {lab_pin.sym} -100 1430 0 0 {name=p183 lab=H2}
T {C4B odd, 50 fF} -40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=Ms4b1n w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=p184 lab=H1}
C {lab_pin.sym} 280 1400 0 0 {name=p185 lab=C4BN}
C {lab_pin.sym} 320 1430 0 1 {name=p186 lab=V1B}
C {lab_pin.sym} 320 1400 0 1 {name=p187 lab=VSS}
T {samples V1B} 360 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=Ms4b1p w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1430 0 1 {name=p188 lab=H1}
C {lab_pin.sym} 680 1400 0 0 {name=p189 lab=C4BN_N}
C {lab_pin.sym} 720 1370 0 1 {name=p190 lab=V1B}
C {lab_pin.sym} 720 1400 0 1 {name=p191 lab=VDD}
T {full swing} 760 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=Ms4b1x w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=p192 lab=H2}
C {lab_pin.sym} 1080 1400 0 0 {name=p193 lab=C4BN}
C {lab_pin.sym} 1120 1430 0 1 {name=p194 lab=VXB}
C {lab_pin.sym} 1120 1400 0 1 {name=p195 lab=VSS}
T {sj side parked} 1160 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=Ms4b1v w=0.15u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=p196 lab=H1}
C {lab_pin.sym} 1480 1400 0 0 {name=p197 lab=C4BP}
C {lab_pin.sym} 1520 1430 0 1 {name=p198 lab=VCM}
C {lab_pin.sym} 1520 1400 0 1 {name=p199 lab=VSS}
T {to VCM next conversion} 1560 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1400 0 0 {name=Ms4b1s w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1370 0 1 {name=p200 lab=H2}
C {lab_pin.sym} 1880 1400 0 0 {name=p201 lab=C4BP}
C {lab_pin.sym} 1920 1430 0 1 {name=p202 lab=SJ}
C {lab_pin.sym} 1920 1400 0 1 {name=p203 lab=VSS}
T {delivers next conversion} 1960 1440 0 0 0.15 0.15 {}
