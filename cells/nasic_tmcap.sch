v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=TCOM}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=TR}
C {iopin.sym} -400 -20 0 0 {name=p3 lab=TX}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=25.635e-6 l=25.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p4 lab=TCOM}
C {lab_pin.sym} 0 30 0 0 {name=p5 lab=TR}
T {Ctr 1000.08 fF at typ 37 C} 120 -10 0 0 0.2 0.2 {}
T {w shared with C2 so that only l sets the 21 fF step} 120 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=25.635e-6 l=26.445e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=p6 lab=TCOM}
C {lab_pin.sym} 600 30 0 0 {name=p7 lab=TX}
T {Ctx 1021.08 fF at typ 37 C, 21.00 fF above Ctr} 720 -10 0 0 0.2 0.2 {}
