v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=GN}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=GP}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=Mmn w=0.15u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=p6 lab=OUT}
C {lab_pin.sym} -120 0 0 0 {name=p7 lab=GN}
C {lab_pin.sym} -80 30 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} -80 0 0 1 {name=p9 lab=VSS}
T {replica NMOS copy} -40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mmp w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=p10 lab=OUT}
C {lab_pin.sym} 280 0 0 0 {name=p11 lab=GP}
C {lab_pin.sym} 320 -30 0 1 {name=p12 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=p13 lab=VDD}
T {replica PMOS copy} 360 40 0 0 0.15 0.15 {}
