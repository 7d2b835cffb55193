v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=IN}
C {opin.sym} -300 -80 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {twice the small PMOS for about 20 fF (2u COM switches, PH1 and PH3 fan-out, excitation PMOS, Y pad)} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 190 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum W, matches the PMOS drive at ss_cold} 110 150 0 0 0.2 0.2 {}
