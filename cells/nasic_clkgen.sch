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
T {BIAS} -300 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 160 0 0 {name=M1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 190 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -320 160 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 130 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 160 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {long L mirror, copies the M2 current to the PMOS starvers} -190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -320 300 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -280 330 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {reference size, about 5 nA at VBN at every corner} -190 290 0 0 0.2 0.2 {}
T {STAGE 1} 500 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 160 0 0 {name=M11 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l9 sig_type=std_logic lab=PS1}
C {lab_pin.sym} 480 160 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 520 130 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 160 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {switch at the rail, L=0.5u for a lower threshold at 0.5 V} 610 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 280 0 0 {name=M12 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 310 0 0 {name=l13 sig_type=std_logic lab=RAMP1}
C {lab_pin.sym} 480 280 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 250 0 0 {name=l15 sig_type=std_logic lab=PS1}
C {lab_pin.sym} 520 280 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {same as M1, starves the rising ramp} 610 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M13 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l17 sig_type=std_logic lab=RAMP1}
C {lab_pin.sym} 480 400 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 430 0 0 {name=l19 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 520 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {same as M2, starves the falling ramp} 610 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=M14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 0 {name=l21 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 480 520 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 520 550 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 520 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {switch at the rail, L=0.5u for a lower threshold at 0.5 V} 610 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 680 0 0 {name=C1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 650 0 0 {name=l25 sig_type=std_logic lab=RAMP1}
C {lab_pin.sym} 520 710 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {minimum MIM, with the gate load about 0.35 us at 5 nA} 630 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 280 0 0 {name=M15 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 310 0 0 {name=l27 sig_type=std_logic lab=CLKD1}
C {lab_pin.sym} 980 280 0 0 {name=l28 sig_type=std_logic lab=RAMP1}
C {lab_pin.sym} 1020 250 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 280 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {4x the M16 width, raises the trip point toward mid-rail} 1110 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M16 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l31 sig_type=std_logic lab=CLKD1}
C {lab_pin.sym} 980 400 0 0 {name=l32 sig_type=std_logic lab=RAMP1}
C {lab_pin.sym} 1020 430 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {L=0.5u, short L is too slow to restore the edge at ss} 1110 390 0 0 0.2 0.2 {}
T {STAGE 2} 1400 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=M21 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l35 sig_type=std_logic lab=PS2}
C {lab_pin.sym} 1380 160 0 0 {name=l36 sig_type=std_logic lab=CLKD1}
C {lab_pin.sym} 1420 130 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 160 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {switch at the rail, L=0.5u for a lower threshold at 0.5 V} 1510 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 280 0 0 {name=M22 l=2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 310 0 0 {name=l39 sig_type=std_logic lab=RAMP2}
C {lab_pin.sym} 1380 280 0 0 {name=l40 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 250 0 0 {name=l41 sig_type=std_logic lab=PS2}
C {lab_pin.sym} 1420 280 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {wider than M12, so stage 2 is shorter than stage 1} 1510 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M23 l=2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l43 sig_type=std_logic lab=RAMP2}
C {lab_pin.sym} 1380 400 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 430 0 0 {name=l45 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 1420 400 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {wider than M13, keeps CLKD2 within 1 us at ss_cold} 1510 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l47 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 1380 520 0 0 {name=l48 sig_type=std_logic lab=CLKD1}
C {lab_pin.sym} 1420 550 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 520 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {switch at the rail, L=0.5u for a lower threshold at 0.5 V} 1510 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 680 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 650 0 0 {name=l51 sig_type=std_logic lab=RAMP2}
C {lab_pin.sym} 1420 710 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {minimum MIM, with the gate load about 0.35 us at 5 nA} 1530 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 280 0 0 {name=M25 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 310 0 0 {name=l53 sig_type=std_logic lab=CLKD2}
C {lab_pin.sym} 1880 280 0 0 {name=l54 sig_type=std_logic lab=RAMP2}
C {lab_pin.sym} 1920 250 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 280 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {4x the M26 width, raises the trip point toward mid-rail} 2010 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=M26 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l57 sig_type=std_logic lab=CLKD2}
C {lab_pin.sym} 1880 400 0 0 {name=l58 sig_type=std_logic lab=RAMP2}
C {lab_pin.sym} 1920 430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {L=0.5u, short L is too slow to restore the edge at ss} 2010 390 0 0 0.2 0.2 {}
