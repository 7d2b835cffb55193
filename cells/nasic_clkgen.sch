v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=VBN}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=CLK}
C {opin.sym} -300 -40 0 0 {name=p5 lab=CLKD1}
C {opin.sym} -300 0 0 0 {name=p6 lab=CLKD2}
C {ipin.sym} -700 -200 0 0 {name=p7 lab=SEQ_COMA_N}
C {ipin.sym} -700 -160 0 0 {name=p8 lab=SEQ_COMB_N}
C {ipin.sym} -700 -120 0 0 {name=p9 lab=SEQ_TCOMA_N}
C {ipin.sym} -700 -80 0 0 {name=p10 lab=SEQ_TCOMB_N}
C {ipin.sym} -700 -40 0 0 {name=p11 lab=SEQ_HOLD_N}
C {ipin.sym} -700 0 0 0 {name=p12 lab=SEQ_TCOMH_N}
C {ipin.sym} -700 40 0 0 {name=p13 lab=SEQ_CDSA_N}
C {ipin.sym} -700 80 0 0 {name=p14 lab=SEQ_INTA_N}
C {ipin.sym} -700 120 0 0 {name=p15 lab=SEQ_CDSB_N}
C {ipin.sym} -700 160 0 0 {name=p16 lab=SEQ_INTB_N}
C {ipin.sym} -700 200 0 0 {name=p17 lab=SEQ_TOPA_N}
C {ipin.sym} -700 240 0 0 {name=p18 lab=SEQ_PH4_N}
C {ipin.sym} -700 280 0 0 {name=p19 lab=SEQ_PH1_N}
C {ipin.sym} -700 320 0 0 {name=p20 lab=SEQ_PH3_N}
C {ipin.sym} -700 360 0 0 {name=p21 lab=SEQ_C4A0S_N}
C {ipin.sym} -700 400 0 0 {name=p22 lab=SEQ_C4A1S_N}
C {ipin.sym} -700 440 0 0 {name=p23 lab=SEQ_C4A0T_N}
C {ipin.sym} -700 480 0 0 {name=p24 lab=SEQ_C4A1T_N}
C {ipin.sym} -700 520 0 0 {name=p25 lab=SEQ_P1A_N}
C {ipin.sym} -700 560 0 0 {name=p26 lab=SEQ_C4BP_N}
C {ipin.sym} -700 600 0 0 {name=p27 lab=SEQ_C4BN_N}
C {ipin.sym} -700 640 0 0 {name=p28 lab=SEQ_C3BR_N}
C {ipin.sym} -700 680 0 0 {name=p29 lab=SEQ_STROBE_N}
C {ipin.sym} -700 720 0 0 {name=p30 lab=SEQ_CSAH}
C {ipin.sym} -700 760 0 0 {name=p31 lab=SEQ_CSAL_N}
C {ipin.sym} -700 800 0 0 {name=p32 lab=SEQ_CSBH}
C {ipin.sym} -700 840 0 0 {name=p33 lab=SEQ_CSBL_N}
C {ipin.sym} -700 880 0 0 {name=p34 lab=SEQ_EA_N}
C {ipin.sym} -700 920 0 0 {name=p35 lab=SEQ_EB_N}
C {ipin.sym} -700 960 0 0 {name=p36 lab=SEQ_TA_N}
C {ipin.sym} -700 1000 0 0 {name=p37 lab=SEQ_TB_N}
C {ipin.sym} -700 1040 0 0 {name=p38 lab=SEQ_Y_N}
C {opin.sym} -1000 -200 0 0 {name=p39 lab=COMA}
C {opin.sym} -1000 -160 0 0 {name=p40 lab=COMB}
C {opin.sym} -1000 -120 0 0 {name=p41 lab=TCOMA}
C {opin.sym} -1000 -80 0 0 {name=p42 lab=TCOMB}
C {opin.sym} -1000 -40 0 0 {name=p43 lab=HOLD}
C {opin.sym} -1000 0 0 0 {name=p44 lab=TCOMH}
C {opin.sym} -1000 40 0 0 {name=p45 lab=CDSA}
C {opin.sym} -1000 80 0 0 {name=p46 lab=CDSA_N}
C {opin.sym} -1000 120 0 0 {name=p47 lab=INTA}
C {opin.sym} -1000 160 0 0 {name=p48 lab=CDSB}
C {opin.sym} -1000 200 0 0 {name=p49 lab=CDSB_N}
C {opin.sym} -1000 240 0 0 {name=p50 lab=INTB}
C {opin.sym} -1000 280 0 0 {name=p51 lab=TOPA}
C {opin.sym} -1000 320 0 0 {name=p52 lab=PH4}
C {opin.sym} -1000 360 0 0 {name=p53 lab=PH1}
C {opin.sym} -1000 400 0 0 {name=p54 lab=PH1_N}
C {opin.sym} -1000 440 0 0 {name=p55 lab=PH3}
C {opin.sym} -1000 480 0 0 {name=p56 lab=PH3_N}
C {opin.sym} -1000 520 0 0 {name=p57 lab=C4A0S}
C {opin.sym} -1000 560 0 0 {name=p58 lab=C4A0S_N}
C {opin.sym} -1000 600 0 0 {name=p59 lab=C4A1S}
C {opin.sym} -1000 640 0 0 {name=p60 lab=C4A1S_N}
C {opin.sym} -1000 680 0 0 {name=p61 lab=C4A0T}
C {opin.sym} -1000 720 0 0 {name=p62 lab=C4A1T}
C {opin.sym} -1000 760 0 0 {name=p63 lab=P1A}
C {opin.sym} -1000 800 0 0 {name=p64 lab=P1A_N}
C {opin.sym} -1000 840 0 0 {name=p65 lab=C4BP}
C {opin.sym} -1000 880 0 0 {name=p66 lab=C4BP_N}
C {opin.sym} -1000 920 0 0 {name=p67 lab=C4BN}
C {opin.sym} -1000 960 0 0 {name=p68 lab=C4BN_N}
C {opin.sym} -1000 1000 0 0 {name=p69 lab=C3BR}
C {opin.sym} -1000 1040 0 0 {name=p70 lab=STROBE}
C {opin.sym} -1000 1080 0 0 {name=p71 lab=CSAH_N}
C {opin.sym} -1000 1120 0 0 {name=p72 lab=CSAL}
C {opin.sym} -1000 1160 0 0 {name=p73 lab=CSBH_N}
C {opin.sym} -1000 1200 0 0 {name=p74 lab=CSBL}
C {opin.sym} -1000 1240 0 0 {name=p75 lab=EA}
C {opin.sym} -1000 1280 0 0 {name=p76 lab=EA_N}
C {opin.sym} -1000 1320 0 0 {name=p77 lab=EB}
C {opin.sym} -1000 1360 0 0 {name=p78 lab=EB_N}
C {opin.sym} -1000 1400 0 0 {name=p79 lab=TA}
C {opin.sym} -1000 1440 0 0 {name=p80 lab=TA_N}
C {opin.sym} -1000 1480 0 0 {name=p81 lab=TB}
C {opin.sym} -1000 1520 0 0 {name=p82 lab=TB_N}
C {opin.sym} -1000 1560 0 0 {name=p83 lab=Y}
T {BIAS} -300 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 160 0 0 {name=M1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 190 0 0 {name=l101 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -320 160 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 130 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 160 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {long L diode, carries the M2 current for the PMOS starvers} -190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l105 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -320 300 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -280 330 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 300 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {unit starving current, a mirror of the replica at VBN} -190 290 0 0 0.2 0.2 {}
T {CLOCK INVERTER} -300 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 520 0 0 {name=M3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 550 0 0 {name=l109 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} -320 520 0 0 {name=l110 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -280 490 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 520 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {fast edge into both ramps} -190 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 640 0 0 {name=M4 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 610 0 0 {name=l113 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} -320 640 0 0 {name=l114 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -280 670 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 640 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {CLKD1 RAMP} 500 60 0 0 0.3 0.3 {}
T {CLKD1 is the starved ramp itself, with no restoring inverter. An inverter here flips within one time step, far from any breakpoint, and ngspice's Newton step on PSP then lands on NaN. The first gates of the sequencer restore the edge.} 500 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M12 l=2u w=0.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l117 sig_type=std_logic lab=PS1}
C {lab_pin.sym} 480 200 0 0 {name=l118 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 170 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 200 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {starver at the rail, three fingers of the M1 unit, so no stack node floats} 610 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=M11 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 350 0 0 {name=l121 sig_type=std_logic lab=CLKD1}
C {lab_pin.sym} 480 320 0 0 {name=l122 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 520 290 0 0 {name=l123 sig_type=std_logic lab=PS1}
C {lab_pin.sym} 520 320 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {switch next to the ramp} 610 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 440 0 0 {name=M14 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l125 sig_type=std_logic lab=CLKD1}
C {lab_pin.sym} 480 440 0 0 {name=l126 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 520 470 0 0 {name=l127 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 520 440 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {switch next to the ramp} 610 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 0 {name=M13 l=2u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l129 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 480 560 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 590 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 560 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {starver at the rail, three fingers of the M2 unit, since a narrow finger carries more per width} 610 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 700 0 0 {name=C1 model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l133 sig_type=std_logic lab=CLKD1}
C {lab_pin.sym} 520 730 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {10 fF MIM, with the sequencer inputs about 25 fF, so about 0.45 us to mid-rail} 630 690 0 0 0.2 0.2 {}
T {CLKD2 RAMP} 1400 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M22 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l135 sig_type=std_logic lab=PS2}
C {lab_pin.sym} 1380 200 0 0 {name=l136 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 170 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l138 sig_type=std_logic lab=VDD}
T {one unit, so CLKD2 trails CLKD1 at every corner} 1510 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=M21 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l139 sig_type=std_logic lab=CLKD2}
C {lab_pin.sym} 1380 320 0 0 {name=l140 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 1420 290 0 0 {name=l141 sig_type=std_logic lab=PS2}
C {lab_pin.sym} 1420 320 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {switch next to the ramp} 1510 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=M24 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 410 0 0 {name=l143 sig_type=std_logic lab=CLKD2}
C {lab_pin.sym} 1380 440 0 0 {name=l144 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 1420 470 0 0 {name=l145 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 1420 440 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {switch next to the ramp} 1510 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=M23 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l147 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 1380 560 0 0 {name=l148 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 590 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 560 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {one unit} 1510 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 700 0 0 {name=C2 model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l151 sig_type=std_logic lab=CLKD2}
C {lab_pin.sym} 1420 730 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {10 fF MIM, with one sequencer input about 14 fF, so about 0.8 us to mid-rail} 1530 690 0 0 0.2 0.2 {}
T {SMALL BUFFERS} -300 1000 0 0 0.3 0.3 {}
T {one to six switch gates, at most 0.5 um2 with the complement inverter} -300 1040 0 0 0.2 0.2 {}
C {nasic_swbuf_small.sym} -100 1160 0 0 {name=xtcoma}
C {lab_pin.sym} -180 1140 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 1160 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 1180 0 0 {name=l63 sig_type=std_logic lab=SEQ_TCOMA_N}
C {lab_pin.sym} -20 1160 0 1 {name=l64 sig_type=std_logic lab=TCOMA}
C {nasic_swbuf_small.sym} 300 1160 0 0 {name=xtcomb}
C {lab_pin.sym} 220 1140 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1160 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1180 0 0 {name=l67 sig_type=std_logic lab=SEQ_TCOMB_N}
C {lab_pin.sym} 380 1160 0 1 {name=l68 sig_type=std_logic lab=TCOMB}
C {nasic_swbuf_small.sym} 700 1160 0 0 {name=xtcomh}
C {lab_pin.sym} 620 1140 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1160 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1180 0 0 {name=l71 sig_type=std_logic lab=SEQ_TCOMH_N}
C {lab_pin.sym} 780 1160 0 1 {name=l72 sig_type=std_logic lab=TCOMH}
C {nasic_swbuf_small.sym} 1100 1160 0 0 {name=xcdsa}
C {lab_pin.sym} 1020 1140 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1160 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1180 0 0 {name=l75 sig_type=std_logic lab=SEQ_CDSA_N}
C {lab_pin.sym} 1180 1160 0 1 {name=l76 sig_type=std_logic lab=CDSA}
C {nasic_swbuf_small.sym} 1500 1160 0 0 {name=xinta}
C {lab_pin.sym} 1420 1140 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1160 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1180 0 0 {name=l79 sig_type=std_logic lab=SEQ_INTA_N}
C {lab_pin.sym} 1580 1160 0 1 {name=l80 sig_type=std_logic lab=INTA}
C {nasic_swbuf_small.sym} 1900 1160 0 0 {name=xcdsb}
C {lab_pin.sym} 1820 1140 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1160 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1180 0 0 {name=l83 sig_type=std_logic lab=SEQ_CDSB_N}
C {lab_pin.sym} 1980 1160 0 1 {name=l84 sig_type=std_logic lab=CDSB}
C {nasic_swbuf_small.sym} -100 1280 0 0 {name=xintb}
C {lab_pin.sym} -180 1260 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 1280 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 1300 0 0 {name=l87 sig_type=std_logic lab=SEQ_INTB_N}
C {lab_pin.sym} -20 1280 0 1 {name=l88 sig_type=std_logic lab=INTB}
C {nasic_swbuf_small.sym} 300 1280 0 0 {name=xtopa}
C {lab_pin.sym} 220 1260 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1280 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1300 0 0 {name=l91 sig_type=std_logic lab=SEQ_TOPA_N}
C {lab_pin.sym} 380 1280 0 1 {name=l92 sig_type=std_logic lab=TOPA}
C {nasic_swbuf_small.sym} 700 1280 0 0 {name=xph4}
C {lab_pin.sym} 620 1260 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1280 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1300 0 0 {name=l95 sig_type=std_logic lab=SEQ_PH4_N}
C {lab_pin.sym} 780 1280 0 1 {name=l96 sig_type=std_logic lab=PH4}
C {nasic_swbuf_small.sym} 1100 1280 0 0 {name=xc4a0s}
C {lab_pin.sym} 1020 1260 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1280 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1300 0 0 {name=l99 sig_type=std_logic lab=SEQ_C4A0S_N}
C {lab_pin.sym} 1180 1280 0 1 {name=l100 sig_type=std_logic lab=C4A0S}
C {nasic_swbuf_small.sym} 1500 1280 0 0 {name=xc4a1s}
C {lab_pin.sym} 1420 1260 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1280 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1300 0 0 {name=l103 sig_type=std_logic lab=SEQ_C4A1S_N}
C {lab_pin.sym} 1580 1280 0 1 {name=l104 sig_type=std_logic lab=C4A1S}
C {nasic_swbuf_small.sym} 1900 1280 0 0 {name=xc4a0t}
C {lab_pin.sym} 1820 1260 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1280 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1300 0 0 {name=l107 sig_type=std_logic lab=SEQ_C4A0T_N}
C {lab_pin.sym} 1980 1280 0 1 {name=l108 sig_type=std_logic lab=C4A0T}
C {nasic_swbuf_small.sym} -100 1400 0 0 {name=xc4a1t}
C {lab_pin.sym} -180 1380 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 1400 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 1420 0 0 {name=l111 sig_type=std_logic lab=SEQ_C4A1T_N}
C {lab_pin.sym} -20 1400 0 1 {name=l112 sig_type=std_logic lab=C4A1T}
C {nasic_swbuf_small.sym} 300 1400 0 0 {name=xp1a}
C {lab_pin.sym} 220 1380 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1400 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1420 0 0 {name=l115 sig_type=std_logic lab=SEQ_P1A_N}
C {lab_pin.sym} 380 1400 0 1 {name=l116 sig_type=std_logic lab=P1A}
C {nasic_swbuf_small.sym} 700 1400 0 0 {name=xc4bp}
C {lab_pin.sym} 620 1380 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1400 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1420 0 0 {name=l119 sig_type=std_logic lab=SEQ_C4BP_N}
C {lab_pin.sym} 780 1400 0 1 {name=l120 sig_type=std_logic lab=C4BP}
C {nasic_swbuf_small.sym} 1100 1400 0 0 {name=xc4bn}
C {lab_pin.sym} 1020 1380 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1400 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1420 0 0 {name=l123 sig_type=std_logic lab=SEQ_C4BN_N}
C {lab_pin.sym} 1180 1400 0 1 {name=l124 sig_type=std_logic lab=C4BN}
C {nasic_swbuf_small.sym} 1500 1400 0 0 {name=xc3br}
C {lab_pin.sym} 1420 1380 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1400 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1420 0 0 {name=l127 sig_type=std_logic lab=SEQ_C3BR_N}
C {lab_pin.sym} 1580 1400 0 1 {name=l128 sig_type=std_logic lab=C3BR}
C {nasic_swbuf_small.sym} 1900 1400 0 0 {name=xstrobe}
C {lab_pin.sym} 1820 1380 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1400 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1420 0 0 {name=l131 sig_type=std_logic lab=SEQ_STROBE_N}
C {lab_pin.sym} 1980 1400 0 1 {name=l132 sig_type=std_logic lab=STROBE}
C {nasic_swbuf_small.sym} -100 1520 0 0 {name=xcsah_n}
C {lab_pin.sym} -180 1500 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 1520 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 1540 0 0 {name=l135 sig_type=std_logic lab=SEQ_CSAH}
C {lab_pin.sym} -20 1520 0 1 {name=l136 sig_type=std_logic lab=CSAH_N}
C {nasic_swbuf_small.sym} 300 1520 0 0 {name=xcsal}
C {lab_pin.sym} 220 1500 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1520 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1540 0 0 {name=l139 sig_type=std_logic lab=SEQ_CSAL_N}
C {lab_pin.sym} 380 1520 0 1 {name=l140 sig_type=std_logic lab=CSAL}
C {nasic_swbuf_small.sym} 700 1520 0 0 {name=xcsbh_n}
C {lab_pin.sym} 620 1500 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1520 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1540 0 0 {name=l143 sig_type=std_logic lab=SEQ_CSBH}
C {lab_pin.sym} 780 1520 0 1 {name=l144 sig_type=std_logic lab=CSBH_N}
C {nasic_swbuf_small.sym} 1100 1520 0 0 {name=xcsbl}
C {lab_pin.sym} 1020 1500 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1520 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1540 0 0 {name=l147 sig_type=std_logic lab=SEQ_CSBL_N}
C {lab_pin.sym} 1180 1520 0 1 {name=l148 sig_type=std_logic lab=CSBL}
T {MEDIUM BUFFERS} -300 1760 0 0 0.3 0.3 {}
T {2u COM switches, HOLD, PH1 and PH3 with their fan-out, and Y with about 20 fF of pad} -300 1800 0 0 0.2 0.2 {}
C {nasic_swbuf_medium.sym} -100 1920 0 0 {name=xcoma}
C {lab_pin.sym} -180 1900 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 1920 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 1940 0 0 {name=l151 sig_type=std_logic lab=SEQ_COMA_N}
C {lab_pin.sym} -20 1920 0 1 {name=l152 sig_type=std_logic lab=COMA}
C {nasic_swbuf_medium.sym} 300 1920 0 0 {name=xcomb}
C {lab_pin.sym} 220 1900 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1920 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1940 0 0 {name=l155 sig_type=std_logic lab=SEQ_COMB_N}
C {lab_pin.sym} 380 1920 0 1 {name=l156 sig_type=std_logic lab=COMB}
C {nasic_swbuf_medium.sym} 700 1920 0 0 {name=xhold}
C {lab_pin.sym} 620 1900 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1920 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1940 0 0 {name=l159 sig_type=std_logic lab=SEQ_HOLD_N}
C {lab_pin.sym} 780 1920 0 1 {name=l160 sig_type=std_logic lab=HOLD}
C {nasic_swbuf_medium.sym} 1100 1920 0 0 {name=xph1}
C {lab_pin.sym} 1020 1900 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1920 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1940 0 0 {name=l163 sig_type=std_logic lab=SEQ_PH1_N}
C {lab_pin.sym} 1180 1920 0 1 {name=l164 sig_type=std_logic lab=PH1}
C {nasic_swbuf_medium.sym} 1500 1920 0 0 {name=xph3}
C {lab_pin.sym} 1420 1900 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1920 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1940 0 0 {name=l167 sig_type=std_logic lab=SEQ_PH3_N}
C {lab_pin.sym} 1580 1920 0 1 {name=l168 sig_type=std_logic lab=PH3}
C {nasic_swbuf_medium.sym} 1900 1920 0 0 {name=xy}
C {lab_pin.sym} 1820 1900 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1920 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1940 0 0 {name=l171 sig_type=std_logic lab=SEQ_Y_N}
C {lab_pin.sym} 1980 1920 0 1 {name=l172 sig_type=std_logic lab=Y}
T {LARGE BUFFERS} -300 2160 0 0 0.3 0.3 {}
T {12u and 8u excitation and test NMOS} -300 2200 0 0 0.2 0.2 {}
C {nasic_swbuf_large.sym} -100 2320 0 0 {name=xea}
C {lab_pin.sym} -180 2300 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 2320 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 2340 0 0 {name=l175 sig_type=std_logic lab=SEQ_EA_N}
C {lab_pin.sym} -20 2320 0 1 {name=l176 sig_type=std_logic lab=EA}
C {nasic_swbuf_large.sym} 300 2320 0 0 {name=xeb}
C {lab_pin.sym} 220 2300 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2320 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2340 0 0 {name=l179 sig_type=std_logic lab=SEQ_EB_N}
C {lab_pin.sym} 380 2320 0 1 {name=l180 sig_type=std_logic lab=EB}
C {nasic_swbuf_large.sym} 700 2320 0 0 {name=xta}
C {lab_pin.sym} 620 2300 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2320 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2340 0 0 {name=l183 sig_type=std_logic lab=SEQ_TA_N}
C {lab_pin.sym} 780 2320 0 1 {name=l184 sig_type=std_logic lab=TA}
C {nasic_swbuf_large.sym} 1100 2320 0 0 {name=xtb}
C {lab_pin.sym} 1020 2300 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2320 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2340 0 0 {name=l187 sig_type=std_logic lab=SEQ_TB_N}
C {lab_pin.sym} 1180 2320 0 1 {name=l188 sig_type=std_logic lab=TB}
T {COMPLEMENTS} -300 2560 0 0 0.3 0.3 {}
T {Each is driven from the true net, so it trails that net by one inverter (up to 12 ns at ss_cold). The excitation and test PMOS take the medium size.} -300 2600 0 0 0.2 0.2 {}
C {nasic_swbuf_small.sym} -100 2720 0 0 {name=xcdsa_n}
C {lab_pin.sym} -180 2700 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 2720 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 2740 0 0 {name=l191 sig_type=std_logic lab=CDSA}
C {lab_pin.sym} -20 2720 0 1 {name=l192 sig_type=std_logic lab=CDSA_N}
C {nasic_swbuf_small.sym} 300 2720 0 0 {name=xcdsb_n}
C {lab_pin.sym} 220 2700 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2720 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2740 0 0 {name=l195 sig_type=std_logic lab=CDSB}
C {lab_pin.sym} 380 2720 0 1 {name=l196 sig_type=std_logic lab=CDSB_N}
C {nasic_swbuf_small.sym} 700 2720 0 0 {name=xph1_n}
C {lab_pin.sym} 620 2700 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2720 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2740 0 0 {name=l199 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 780 2720 0 1 {name=l200 sig_type=std_logic lab=PH1_N}
C {nasic_swbuf_small.sym} 1100 2720 0 0 {name=xph3_n}
C {lab_pin.sym} 1020 2700 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2720 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2740 0 0 {name=l203 sig_type=std_logic lab=PH3}
C {lab_pin.sym} 1180 2720 0 1 {name=l204 sig_type=std_logic lab=PH3_N}
C {nasic_swbuf_small.sym} 1500 2720 0 0 {name=xc4a0s_n}
C {lab_pin.sym} 1420 2700 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2720 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2740 0 0 {name=l207 sig_type=std_logic lab=C4A0S}
C {lab_pin.sym} 1580 2720 0 1 {name=l208 sig_type=std_logic lab=C4A0S_N}
C {nasic_swbuf_small.sym} 1900 2720 0 0 {name=xc4a1s_n}
C {lab_pin.sym} 1820 2700 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2720 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2740 0 0 {name=l211 sig_type=std_logic lab=C4A1S}
C {lab_pin.sym} 1980 2720 0 1 {name=l212 sig_type=std_logic lab=C4A1S_N}
C {nasic_swbuf_small.sym} -100 2840 0 0 {name=xp1a_n}
C {lab_pin.sym} -180 2820 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 2840 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 2860 0 0 {name=l215 sig_type=std_logic lab=P1A}
C {lab_pin.sym} -20 2840 0 1 {name=l216 sig_type=std_logic lab=P1A_N}
C {nasic_swbuf_small.sym} 300 2840 0 0 {name=xc4bp_n}
C {lab_pin.sym} 220 2820 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2840 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2860 0 0 {name=l219 sig_type=std_logic lab=C4BP}
C {lab_pin.sym} 380 2840 0 1 {name=l220 sig_type=std_logic lab=C4BP_N}
C {nasic_swbuf_small.sym} 700 2840 0 0 {name=xc4bn_n}
C {lab_pin.sym} 620 2820 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2840 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2860 0 0 {name=l223 sig_type=std_logic lab=C4BN}
C {lab_pin.sym} 780 2840 0 1 {name=l224 sig_type=std_logic lab=C4BN_N}
C {nasic_swbuf_medium.sym} 1100 2840 0 0 {name=xea_n}
C {lab_pin.sym} 1020 2820 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2840 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2860 0 0 {name=l227 sig_type=std_logic lab=EA}
C {lab_pin.sym} 1180 2840 0 1 {name=l228 sig_type=std_logic lab=EA_N}
C {nasic_swbuf_medium.sym} 1500 2840 0 0 {name=xeb_n}
C {lab_pin.sym} 1420 2820 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2840 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2860 0 0 {name=l231 sig_type=std_logic lab=EB}
C {lab_pin.sym} 1580 2840 0 1 {name=l232 sig_type=std_logic lab=EB_N}
C {nasic_swbuf_medium.sym} 1900 2840 0 0 {name=xta_n}
C {lab_pin.sym} 1820 2820 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2840 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2860 0 0 {name=l235 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1980 2840 0 1 {name=l236 sig_type=std_logic lab=TA_N}
C {nasic_swbuf_medium.sym} -100 2960 0 0 {name=xtb_n}
C {lab_pin.sym} -180 2940 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 2960 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 2980 0 0 {name=l239 sig_type=std_logic lab=TB}
C {lab_pin.sym} -20 2960 0 1 {name=l240 sig_type=std_logic lab=TB_N}
