v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cint: integrating capacitor, four equal MIM units} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=bot}
T {2.47 pF a unit, 9.9 pF in all, with about 0.4 pF of loads the node is 10.3 pF} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=top}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=top}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C4 W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=top}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=bot}
C {iopin.sym} -300 0 0 0 {name=p1 lab=top}
C {iopin.sym} -300 30 0 0 {name=p2 lab=bot}
