v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=COM}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=TCOM}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=V1A}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=V1B}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=VBN}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=VXB}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=COMA}
C {iopin.sym} -400 0 0 0 {name=p11 lab=COMB}
C {iopin.sym} -400 20 0 0 {name=p12 lab=TCOMA}
C {iopin.sym} -400 40 0 0 {name=p13 lab=TCOMB}
C {iopin.sym} -400 60 0 0 {name=p14 lab=HOLD}
C {iopin.sym} -400 80 0 0 {name=p15 lab=TCOMH}
C {iopin.sym} -400 100 0 0 {name=p16 lab=TOPA}
C {iopin.sym} -400 120 0 0 {name=p17 lab=TOPB}
C {iopin.sym} -400 140 0 0 {name=p18 lab=CDSA}
C {iopin.sym} -400 160 0 0 {name=p19 lab=CDSA_N}
C {iopin.sym} -400 180 0 0 {name=p20 lab=INTA}
C {iopin.sym} -400 200 0 0 {name=p21 lab=CDSB}
C {iopin.sym} -400 220 0 0 {name=p22 lab=CDSB_N}
C {iopin.sym} -400 240 0 0 {name=p23 lab=INTB}
C {iopin.sym} -400 260 0 0 {name=p24 lab=PH1}
C {iopin.sym} -400 280 0 0 {name=p25 lab=PH1_N}
C {iopin.sym} -400 300 0 0 {name=p26 lab=PH3}
C {iopin.sym} -400 320 0 0 {name=p27 lab=PH3_N}
C {iopin.sym} -400 340 0 0 {name=p28 lab=CSAH_N}
C {iopin.sym} -400 360 0 0 {name=p29 lab=CSAL}
C {iopin.sym} -400 380 0 0 {name=p30 lab=CSBH_N}
C {iopin.sym} -400 400 0 0 {name=p31 lab=CSBL}
C {nasic_bias.sym} -100 0 0 0 {name=xbias}
C {lab_pin.sym} -180 -60 0 0 {name=p32 lab=VDD}
C {lab_pin.sym} -180 -40 0 0 {name=p33 lab=VSS}
C {lab_pin.sym} -180 -20 0 0 {name=p34 lab=VCM}
C {lab_pin.sym} -180 0 0 0 {name=p35 lab=VXB}
C {lab_pin.sym} -180 20 0 0 {name=p36 lab=VBN}
C {lab_pin.sym} -180 40 0 0 {name=p37 lab=REP}
C {lab_pin.sym} -180 60 0 0 {name=p38 lab=REP}
T {replica loop, VXB is the IREF pin} -40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mcomh w=1u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p39 lab=COM}
C {lab_pin.sym} 280 0 0 0 {name=p40 lab=HOLD}
C {lab_pin.sym} 320 30 0 1 {name=p41 lab=VXB}
C {lab_pin.sym} 320 0 0 1 {name=p42 lab=VSS}
T {pair reset to VXB} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mtcomh w=0.3u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=p43 lab=TCOM}
C {lab_pin.sym} 680 0 0 0 {name=p44 lab=TCOMH}
C {lab_pin.sym} 720 30 0 1 {name=p45 lab=VXB}
C {lab_pin.sym} 720 0 0 1 {name=p46 lab=VSS}
T {test pair parked} 760 40 0 0 0.15 0.15 {}
C {nasic_int1_amp.sym} 1100 0 0 0 {name=xampa}
C {lab_pin.sym} 1020 -40 0 0 {name=p47 lab=VDD}
C {lab_pin.sym} 1020 -20 0 0 {name=p48 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=p49 lab=GNA}
C {lab_pin.sym} 1020 20 0 0 {name=p50 lab=GPA}
C {lab_pin.sym} 1020 40 0 0 {name=p51 lab=V1A}
T {amplifier A} 1160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Cchna model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=p52 lab=SJA}
C {lab_pin.sym} 1500 30 0 0 {name=p53 lab=GNA}
T {Chn 25 fF, Cint/20} 1560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=Cchpa model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=p54 lab=SJA}
C {lab_pin.sym} 1900 30 0 0 {name=p55 lab=GPA}
T {Chp 25 fF, Cint/20} 1960 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -100 200 0 0 {name=Ccinta model=cap_cmim w=18.205u l=18.205u m=1 spiceprefix=X}
C {lab_pin.sym} -100 170 0 0 {name=p56 lab=PA}
C {lab_pin.sym} -100 230 0 0 {name=p57 lab=V1A}
T {Cint1 500 fF, sj side on top plate} -40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=Ccsa model=cap_cmim w=12.855u l=12.855u m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=p58 lab=CTA}
C {lab_pin.sym} 300 230 0 0 {name=p59 lab=CBA}
T {Cs 250 fF} 360 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Mscoma w=2u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=p60 lab=COM}
C {lab_pin.sym} 680 200 0 0 {name=p61 lab=COMA}
C {lab_pin.sym} 720 230 0 1 {name=p62 lab=SJA}
C {lab_pin.sym} 720 200 0 1 {name=p63 lab=VSS}
T {inside INT1 loop, Ron x 12 pF under 1 us} 760 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=Mstcoma w=0.5u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=p64 lab=TCOM}
C {lab_pin.sym} 1080 200 0 0 {name=p65 lab=TCOMA}
C {lab_pin.sym} 1120 230 0 1 {name=p66 lab=SJA}
C {lab_pin.sym} 1120 200 0 1 {name=p67 lab=VSS}
T {2 pF test pair only} 1160 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=Mstopa w=0.3u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=p68 lab=CTA}
C {lab_pin.sym} 1480 200 0 0 {name=p69 lab=TOPA}
C {lab_pin.sym} 1520 230 0 1 {name=p70 lab=SJA}
C {lab_pin.sym} 1520 200 0 1 {name=p71 lab=VSS}
T {Cs top to sj in transfer} 1560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=Mstopxa w=0.3u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=p72 lab=CTA}
C {lab_pin.sym} 1880 200 0 0 {name=p73 lab=INTB}
C {lab_pin.sym} 1920 230 0 1 {name=p74 lab=VXB}
C {lab_pin.sym} 1920 200 0 1 {name=p75 lab=VSS}
T {Cs top parked at VXB} 1960 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 400 0 0 {name=Msbha w=0.3u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 430 0 1 {name=p76 lab=CBA}
C {lab_pin.sym} -120 400 0 0 {name=p77 lab=CSAH_N}
C {lab_pin.sym} -80 370 0 1 {name=p78 lab=VDD}
C {lab_pin.sym} -80 400 0 1 {name=p79 lab=VDD}
T {bottom plate to VDD} -40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=Msbla w=0.3u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=p80 lab=CBA}
C {lab_pin.sym} 280 400 0 0 {name=p81 lab=CSAL}
C {lab_pin.sym} 320 430 0 1 {name=p82 lab=VCM}
C {lab_pin.sym} 320 400 0 1 {name=p83 lab=VSS}
T {long L for drive at mid-rail} 360 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=Mssja w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=p84 lab=SJA}
C {lab_pin.sym} 680 400 0 0 {name=p85 lab=CDSA}
C {lab_pin.sym} 720 430 0 1 {name=p86 lab=VXB}
C {lab_pin.sym} 720 400 0 1 {name=p87 lab=VSS}
T {CDS, short L for least channel charge} 760 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=Mssjpa w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 1 {name=p88 lab=SJA}
C {lab_pin.sym} 1080 400 0 0 {name=p89 lab=CDSA_N}
C {lab_pin.sym} 1120 370 0 1 {name=p90 lab=VXB}
C {lab_pin.sym} 1120 400 0 1 {name=p91 lab=VDD}
T {sized to cancel the NMOS injection} 1160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=Msgna w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=p92 lab=GNA}
C {lab_pin.sym} 1480 400 0 0 {name=p93 lab=CDSA}
C {lab_pin.sym} 1520 430 0 1 {name=p94 lab=VBN}
C {lab_pin.sym} 1520 400 0 1 {name=p95 lab=VSS}
T {NMOS gate refresh} 1560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 400 0 0 {name=Msgnpa w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 430 0 1 {name=p96 lab=GNA}
C {lab_pin.sym} 1880 400 0 0 {name=p97 lab=CDSA_N}
C {lab_pin.sym} 1920 370 0 1 {name=p98 lab=VBN}
C {lab_pin.sym} 1920 400 0 1 {name=p99 lab=VDD}
T {injection cancel} 1960 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 600 0 0 {name=Msgpa w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 570 0 1 {name=p100 lab=PA}
C {lab_pin.sym} -120 600 0 0 {name=p101 lab=CDSA}
C {lab_pin.sym} -80 630 0 1 {name=p102 lab=GPA}
C {lab_pin.sym} -80 600 0 1 {name=p103 lab=VSS}
T {Cint plate onto PMOS gate} -40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=Msgppa w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=p104 lab=PA}
C {lab_pin.sym} 280 600 0 0 {name=p105 lab=CDSA_N}
C {lab_pin.sym} 320 570 0 1 {name=p106 lab=GPA}
C {lab_pin.sym} 320 600 0 1 {name=p107 lab=VDD}
T {injection cancel} 360 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=Msinta w=0.3u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=p108 lab=PA}
C {lab_pin.sym} 680 600 0 0 {name=p109 lab=INTA}
C {lab_pin.sym} 720 630 0 1 {name=p110 lab=SJA}
C {lab_pin.sym} 720 600 0 1 {name=p111 lab=VSS}
T {Cint plate back on sj} 760 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=Msrsta w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=p112 lab=V1A}
C {lab_pin.sym} 1080 600 0 0 {name=p113 lab=HOLD}
C {lab_pin.sym} 1120 630 0 1 {name=p114 lab=PA}
C {lab_pin.sym} 1120 600 0 1 {name=p115 lab=VSS}
T {Cint shorted in reset} 1160 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=Ccmaa model=cap_cmim w=4.23u l=4.23u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=p116 lab=CMAA}
C {lab_pin.sym} 1500 630 0 0 {name=p117 lab=CMMA}
T {Ccm1 half, 27.5 fF} 1560 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 600 0 0 {name=Ccmba model=cap_cmim w=4.23u l=4.23u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=p118 lab=CMBA}
C {lab_pin.sym} 1900 630 0 0 {name=p119 lab=CMMA}
T {Ccm1 half, 27.5 fF} 1960 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 800 0 0 {name=Mscaan w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 770 0 1 {name=p120 lab=CMAA}
C {lab_pin.sym} -120 800 0 0 {name=p121 lab=PH3}
C {lab_pin.sym} -80 830 0 1 {name=p122 lab=V1A}
C {lab_pin.sym} -80 800 0 1 {name=p123 lab=VSS}
T {samples V1A in P3} -40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=Mscaap w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=p124 lab=CMAA}
C {lab_pin.sym} 280 800 0 0 {name=p125 lab=PH3_N}
C {lab_pin.sym} 320 770 0 1 {name=p126 lab=V1A}
C {lab_pin.sym} 320 800 0 1 {name=p127 lab=VDD}
T {full swing} 360 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=Mscban w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=p128 lab=CMBA}
C {lab_pin.sym} 680 800 0 0 {name=p129 lab=PH3}
C {lab_pin.sym} 720 830 0 1 {name=p130 lab=V1B}
C {lab_pin.sym} 720 800 0 1 {name=p131 lab=VSS}
T {samples V1B in P3} 760 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=Mscbap w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 830 0 1 {name=p132 lab=CMBA}
C {lab_pin.sym} 1080 800 0 0 {name=p133 lab=PH3_N}
C {lab_pin.sym} 1120 770 0 1 {name=p134 lab=V1B}
C {lab_pin.sym} 1120 800 0 1 {name=p135 lab=VDD}
T {full swing} 1160 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=Mscmva w=0.15u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=p136 lab=CMMA}
C {lab_pin.sym} 1480 800 0 0 {name=p137 lab=PH3}
C {lab_pin.sym} 1520 830 0 1 {name=p138 lab=VCM}
C {lab_pin.sym} 1520 800 0 1 {name=p139 lab=VSS}
T {middle plate to VCM} 1560 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=Mscata w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=p140 lab=CMAA}
C {lab_pin.sym} 1880 800 0 0 {name=p141 lab=PH1}
C {lab_pin.sym} 1920 830 0 1 {name=p142 lab=SJA}
C {lab_pin.sym} 1920 800 0 1 {name=p143 lab=VSS}
T {delivers into A in P1} 1960 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1000 0 0 {name=Mscbta w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 970 0 1 {name=p144 lab=CMBA}
C {lab_pin.sym} -120 1000 0 0 {name=p145 lab=PH1}
C {lab_pin.sym} -80 1030 0 1 {name=p146 lab=SJA}
C {lab_pin.sym} -80 1000 0 1 {name=p147 lab=VSS}
T {delivers into A in P1} -40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=Mscmxa w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=p148 lab=CMMA}
C {lab_pin.sym} 280 1000 0 0 {name=p149 lab=PH1}
C {lab_pin.sym} 320 1030 0 1 {name=p150 lab=VXB}
C {lab_pin.sym} 320 1000 0 1 {name=p151 lab=VSS}
T {middle plate to VXB} 360 1040 0 0 0.15 0.15 {}
C {nasic_int1_amp.sym} 700 1000 0 0 {name=xampb}
C {lab_pin.sym} 620 960 0 0 {name=p152 lab=VDD}
C {lab_pin.sym} 620 980 0 0 {name=p153 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=p154 lab=GNB}
C {lab_pin.sym} 620 1020 0 0 {name=p155 lab=GPB}
C {lab_pin.sym} 620 1040 0 0 {name=p156 lab=V1B}
T {amplifier B, mirror of A} 760 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1000 0 0 {name=Cchnb model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=p157 lab=SJB}
C {lab_pin.sym} 1100 1030 0 0 {name=p158 lab=GNB}
T {Chn 25 fF} 1160 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=Cchpb model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=p159 lab=SJB}
C {lab_pin.sym} 1500 1030 0 0 {name=p160 lab=GPB}
T {Chp 25 fF} 1560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1000 0 0 {name=Ccintb model=cap_cmim w=18.205u l=18.205u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 970 0 0 {name=p161 lab=PB}
C {lab_pin.sym} 1900 1030 0 0 {name=p162 lab=V1B}
T {Cint1 500 fF} 1960 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -100 1200 0 0 {name=Ccsb model=cap_cmim w=12.855u l=12.855u m=1 spiceprefix=X}
C {lab_pin.sym} -100 1170 0 0 {name=p163 lab=CTB}
C {lab_pin.sym} -100 1230 0 0 {name=p164 lab=CBB}
T {Cs 250 fF} -40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=Mscomb w=2u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=p165 lab=COM}
C {lab_pin.sym} 280 1200 0 0 {name=p166 lab=COMB}
C {lab_pin.sym} 320 1230 0 1 {name=p167 lab=SJB}
C {lab_pin.sym} 320 1200 0 1 {name=p168 lab=VSS}
T {as in A} 360 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=Mstcomb w=0.5u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=p169 lab=TCOM}
C {lab_pin.sym} 680 1200 0 0 {name=p170 lab=TCOMB}
C {lab_pin.sym} 720 1230 0 1 {name=p171 lab=SJB}
C {lab_pin.sym} 720 1200 0 1 {name=p172 lab=VSS}
T {as in A} 760 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=Mstopb w=0.3u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=p173 lab=CTB}
C {lab_pin.sym} 1080 1200 0 0 {name=p174 lab=TOPB}
C {lab_pin.sym} 1120 1230 0 1 {name=p175 lab=SJB}
C {lab_pin.sym} 1120 1200 0 1 {name=p176 lab=VSS}
T {as in A} 1160 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=Mstopxb w=0.3u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=p177 lab=CTB}
C {lab_pin.sym} 1480 1200 0 0 {name=p178 lab=INTA}
C {lab_pin.sym} 1520 1230 0 1 {name=p179 lab=VXB}
C {lab_pin.sym} 1520 1200 0 1 {name=p180 lab=VSS}
T {as in A} 1560 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1200 0 0 {name=Msbhb w=0.3u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1230 0 1 {name=p181 lab=CBB}
C {lab_pin.sym} 1880 1200 0 0 {name=p182 lab=CSBH_N}
C {lab_pin.sym} 1920 1170 0 1 {name=p183 lab=VDD}
C {lab_pin.sym} 1920 1200 0 1 {name=p184 lab=VDD}
T {as in A} 1960 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1400 0 0 {name=Msblb w=0.3u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1370 0 1 {name=p185 lab=CBB}
C {lab_pin.sym} -120 1400 0 0 {name=p186 lab=CSBL}
C {lab_pin.sym} -80 1430 0 1 {name=p187 lab=VCM}
C {lab_pin.sym} -80 1400 0 1 {name=p188 lab=VSS}
T {as in A} -40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=Mssjb w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=p189 lab=SJB}
C {lab_pin.sym} 280 1400 0 0 {name=p190 lab=CDSB}
C {lab_pin.sym} 320 1430 0 1 {name=p191 lab=VXB}
C {lab_pin.sym} 320 1400 0 1 {name=p192 lab=VSS}
T {as in A} 360 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=Mssjpb w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1430 0 1 {name=p193 lab=SJB}
C {lab_pin.sym} 680 1400 0 0 {name=p194 lab=CDSB_N}
C {lab_pin.sym} 720 1370 0 1 {name=p195 lab=VXB}
C {lab_pin.sym} 720 1400 0 1 {name=p196 lab=VDD}
T {as in A} 760 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=Msgnb w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=p197 lab=GNB}
C {lab_pin.sym} 1080 1400 0 0 {name=p198 lab=CDSB}
C {lab_pin.sym} 1120 1430 0 1 {name=p199 lab=VBN}
C {lab_pin.sym} 1120 1400 0 1 {name=p200 lab=VSS}
T {as in A} 1160 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=Msgnpb w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1430 0 1 {name=p201 lab=GNB}
C {lab_pin.sym} 1480 1400 0 0 {name=p202 lab=CDSB_N}
C {lab_pin.sym} 1520 1370 0 1 {name=p203 lab=VBN}
C {lab_pin.sym} 1520 1400 0 1 {name=p204 lab=VDD}
T {as in A} 1560 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1400 0 0 {name=Msgpb w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1370 0 1 {name=p205 lab=PB}
C {lab_pin.sym} 1880 1400 0 0 {name=p206 lab=CDSB}
C {lab_pin.sym} 1920 1430 0 1 {name=p207 lab=GPB}
C {lab_pin.sym} 1920 1400 0 1 {name=p208 lab=VSS}
T {as in A} 1960 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1600 0 0 {name=Msgppb w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1630 0 1 {name=p209 lab=PB}
C {lab_pin.sym} -120 1600 0 0 {name=p210 lab=CDSB_N}
C {lab_pin.sym} -80 1570 0 1 {name=p211 lab=GPB}
C {lab_pin.sym} -80 1600 0 1 {name=p212 lab=VDD}
T {as in A} -40 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=Msintb w=0.3u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=p213 lab=PB}
C {lab_pin.sym} 280 1600 0 0 {name=p214 lab=INTB}
C {lab_pin.sym} 320 1630 0 1 {name=p215 lab=SJB}
C {lab_pin.sym} 320 1600 0 1 {name=p216 lab=VSS}
T {as in A} 360 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=Msrstb w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=p217 lab=V1B}
C {lab_pin.sym} 680 1600 0 0 {name=p218 lab=HOLD}
C {lab_pin.sym} 720 1630 0 1 {name=p219 lab=PB}
C {lab_pin.sym} 720 1600 0 1 {name=p220 lab=VSS}
T {as in A} 760 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1600 0 0 {name=Ccmab model=cap_cmim w=4.23u l=4.23u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1570 0 0 {name=p221 lab=CMAB}
C {lab_pin.sym} 1100 1630 0 0 {name=p222 lab=CMMB}
T {as in A} 1160 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=Ccmbb model=cap_cmim w=4.23u l=4.23u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=p223 lab=CMBB}
C {lab_pin.sym} 1500 1630 0 0 {name=p224 lab=CMMB}
T {as in A} 1560 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1600 0 0 {name=Mscabn w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1570 0 1 {name=p225 lab=CMAB}
C {lab_pin.sym} 1880 1600 0 0 {name=p226 lab=PH1}
C {lab_pin.sym} 1920 1630 0 1 {name=p227 lab=V1B}
C {lab_pin.sym} 1920 1600 0 1 {name=p228 lab=VSS}
T {samples V1B in P1} 1960 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1800 0 0 {name=Mscabp w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1830 0 1 {name=p229 lab=CMAB}
C {lab_pin.sym} -120 1800 0 0 {name=p230 lab=PH1_N}
C {lab_pin.sym} -80 1770 0 1 {name=p231 lab=V1B}
C {lab_pin.sym} -80 1800 0 1 {name=p232 lab=VDD}
T {full swing} -40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=Mscbbn w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=p233 lab=CMBB}
C {lab_pin.sym} 280 1800 0 0 {name=p234 lab=PH1}
C {lab_pin.sym} 320 1830 0 1 {name=p235 lab=V1A}
C {lab_pin.sym} 320 1800 0 1 {name=p236 lab=VSS}
T {samples V1A in P1} 360 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1800 0 0 {name=Mscbbp w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1830 0 1 {name=p237 lab=CMBB}
C {lab_pin.sym} 680 1800 0 0 {name=p238 lab=PH1_N}
C {lab_pin.sym} 720 1770 0 1 {name=p239 lab=V1A}
C {lab_pin.sym} 720 1800 0 1 {name=p240 lab=VDD}
T {full swing} 760 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=Mscmvb w=0.15u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 1 {name=p241 lab=CMMB}
C {lab_pin.sym} 1080 1800 0 0 {name=p242 lab=PH1}
C {lab_pin.sym} 1120 1830 0 1 {name=p243 lab=VCM}
C {lab_pin.sym} 1120 1800 0 1 {name=p244 lab=VSS}
T {as in A} 1160 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=Mscatb w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=p245 lab=CMAB}
C {lab_pin.sym} 1480 1800 0 0 {name=p246 lab=PH3}
C {lab_pin.sym} 1520 1830 0 1 {name=p247 lab=SJB}
C {lab_pin.sym} 1520 1800 0 1 {name=p248 lab=VSS}
T {delivers into B in P3} 1560 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1800 0 0 {name=Mscbtb w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1770 0 1 {name=p249 lab=CMBB}
C {lab_pin.sym} 1880 1800 0 0 {name=p250 lab=PH3}
C {lab_pin.sym} 1920 1830 0 1 {name=p251 lab=SJB}
C {lab_pin.sym} 1920 1800 0 1 {name=p252 lab=VSS}
T {delivers into B in P3} 1960 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 2000 0 0 {name=Mscmxb w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1970 0 1 {name=p253 lab=CMMB}
C {lab_pin.sym} -120 2000 0 0 {name=p254 lab=PH3}
C {lab_pin.sym} -80 2030 0 1 {name=p255 lab=VXB}
C {lab_pin.sym} -80 2000 0 1 {name=p256 lab=VSS}
T {as in A} -40 2040 0 0 0.15 0.15 {}
