v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib}
C {opin.sym} -400 120 0 0 {name=p4 lab=por}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {bias input, 0.1 uA} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=timer}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {about 10 nA into the timing capacitor} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=timer}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {about 0.9 pF, 100 us with M2} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l11 sig_type=std_logic lab=timer}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {empties C1 into vdd when the supply drops, long for low leakage} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Schmitt trigger} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1520 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {Schmitt trigger} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l24 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 1820 30 0 1 {name=l25 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1820 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {hysteresis} 1740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M7 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l28 sig_type=std_logic lab=timer}
C {lab_pin.sym} 2120 30 0 1 {name=l29 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 2120 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {Schmitt trigger} 2040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M8 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l31 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} -20 250 0 0 {name=l32 sig_type=std_logic lab=timer}
C {lab_pin.sym} 20 280 0 1 {name=l33 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 20 250 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {Schmitt trigger} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M9 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l35 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 280 250 0 0 {name=l36 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 320 280 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {hysteresis} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l39 sig_type=std_logic lab=drive}
C {lab_pin.sym} 580 250 0 0 {name=l40 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 620 280 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l42 sig_type=std_logic lab=vss}
T {first buffer inverter} 540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M11 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 250 0 0 {name=l44 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 920 280 0 1 {name=l45 sig_type=std_logic lab=drive}
C {lab_pin.sym} 920 250 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {first buffer inverter} 840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l47 sig_type=std_logic lab=por}
C {lab_pin.sym} 1180 250 0 0 {name=l48 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1220 280 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l50 sig_type=std_logic lab=vss}
T {output inverter for 200 fF} 1140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M13 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 250 0 0 {name=l52 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1520 280 0 1 {name=l53 sig_type=std_logic lab=por}
C {lab_pin.sym} 1520 250 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {output inverter for 200 fF} 1440 310 0 0 0.2 0.2 {}
