v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ib_ota1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib_ota2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ib_ota3}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib_ota4}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ib_buf1}
C {iopin.sym} -400 320 0 0 {name=p9 lab=ib_buf2}
C {iopin.sym} -400 360 0 0 {name=p10 lab=ib_buf3}
C {iopin.sym} -400 400 0 0 {name=p11 lab=ib_vcm}
C {iopin.sym} -400 440 0 0 {name=p12 lab=ib_pk}
C {iopin.sym} -400 480 0 0 {name=p13 lab=iamp}
C {iopin.sym} -400 520 0 0 {name=p14 lab=ib_ea}
C {iopin.sym} -400 560 0 0 {name=p15 lab=ib_comp}
C {iopin.sym} -400 600 0 0 {name=p16 lab=ib_por}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input, one of three units for IBIAS plus the loop current} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M14 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input unit} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M15 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input unit} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=loop}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {common gate at the same density as the output cascodes} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=loop}
C {lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {loop break point for the bias_loop bench} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l20 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 1500 30 0 0 {name=l21 sig_type=std_logic lab=vss}
T {sets the loop crossover below the pin pole} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l23 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1820 30 0 1 {name=l24 sig_type=std_logic lab=split3}
C {lab_pin.sym} 1820 0 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {self-cascode top, in triode} 1740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M4 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l26 sig_type=std_logic lab=split3}
C {lab_pin.sym} 2080 0 0 0 {name=l27 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2120 30 0 1 {name=l28 sig_type=std_logic lab=loop}
C {lab_pin.sym} 2120 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {loop current 0.5 uA} 2040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=M5 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l31 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 280 0 1 {name=l32 sig_type=std_logic lab=split5}
C {lab_pin.sym} 20 250 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {self-cascode top, in triode} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=M6 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l34 sig_type=std_logic lab=split5}
C {lab_pin.sym} 280 250 0 0 {name=l35 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 280 0 1 {name=l36 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 320 250 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {cascode bias current 0.5 uA} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=M7 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l38 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 580 250 0 0 {name=l39 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 620 280 0 1 {name=l40 sig_type=std_logic lab=shift}
C {lab_pin.sym} 620 250 0 1 {name=l41 sig_type=std_logic lab=vss}
T {cascode bias diode} 540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=R2 W=0.35 L=320 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 0 {name=l42 sig_type=std_logic lab=shift}
C {lab_pin.sym} 900 280 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 250 0 0 {name=l44 sig_type=std_logic lab=vss}
T {300k puts the pin near 0.15 V} 840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=M8 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l46 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 280 0 1 {name=l47 sig_type=std_logic lab=split8}
C {lab_pin.sym} 1220 250 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {self-cascode top, in triode} 1140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 250 0 0 {name=M9 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l49 sig_type=std_logic lab=split8}
C {lab_pin.sym} 1480 250 0 0 {name=l50 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1520 280 0 1 {name=l51 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1520 250 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {p mirror diode} 1440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M10 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l53 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 1780 250 0 0 {name=l54 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 1820 280 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 250 0 1 {name=l56 sig_type=std_logic lab=vss}
T {unit 0.5 uA} 1740 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 250 0 0 {name=M11 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l57 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2080 250 0 0 {name=l58 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 2120 280 0 1 {name=l59 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 2120 250 0 1 {name=l60 sig_type=std_logic lab=vss}
T {unit cascode} 2040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l61 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 500 0 0 {name=l62 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 530 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l64 sig_type=std_logic lab=vss}
T {start-up, off once the pin is regulated} -60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M13 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l65 sig_type=std_logic lab=iref}
C {lab_pin.sym} 280 500 0 0 {name=l66 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 530 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l68 sig_type=std_logic lab=vss}
T {pin clamp while the supply is low} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M21 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l69 sig_type=std_logic lab=tap21}
C {lab_pin.sym} 580 500 0 0 {name=l70 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 620 530 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {unit 0.5 uA} 540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 500 0 0 {name=M22 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l73 sig_type=std_logic lab=ib_ota1}
C {lab_pin.sym} 880 500 0 0 {name=l74 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 920 530 0 1 {name=l75 sig_type=std_logic lab=tap21}
C {lab_pin.sym} 920 500 0 1 {name=l76 sig_type=std_logic lab=vss}
T {unit cascode} 840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M23 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l77 sig_type=std_logic lab=tap23}
C {lab_pin.sym} 1180 500 0 0 {name=l78 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 1220 530 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l80 sig_type=std_logic lab=vss}
T {unit 0.5 uA} 1140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 500 0 0 {name=M24 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l81 sig_type=std_logic lab=ib_ota2}
C {lab_pin.sym} 1480 500 0 0 {name=l82 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1520 530 0 1 {name=l83 sig_type=std_logic lab=tap23}
C {lab_pin.sym} 1520 500 0 1 {name=l84 sig_type=std_logic lab=vss}
T {unit cascode} 1440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M25 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l85 sig_type=std_logic lab=tap25}
C {lab_pin.sym} 1780 500 0 0 {name=l86 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 1820 530 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=l88 sig_type=std_logic lab=vss}
T {unit 0.5 uA} 1740 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 500 0 0 {name=M26 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l89 sig_type=std_logic lab=ib_ota3}
C {lab_pin.sym} 2080 500 0 0 {name=l90 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 2120 530 0 1 {name=l91 sig_type=std_logic lab=tap25}
C {lab_pin.sym} 2120 500 0 1 {name=l92 sig_type=std_logic lab=vss}
T {unit cascode} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M27 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l93 sig_type=std_logic lab=tap27}
C {lab_pin.sym} -20 750 0 0 {name=l94 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 20 780 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l96 sig_type=std_logic lab=vss}
T {unit 0.5 uA} -60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 750 0 0 {name=M28 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l97 sig_type=std_logic lab=ib_ota4}
C {lab_pin.sym} 280 750 0 0 {name=l98 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 320 780 0 1 {name=l99 sig_type=std_logic lab=tap27}
C {lab_pin.sym} 320 750 0 1 {name=l100 sig_type=std_logic lab=vss}
T {unit cascode} 240 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M29 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l101 sig_type=std_logic lab=tap29}
C {lab_pin.sym} 580 750 0 0 {name=l102 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 620 780 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 750 0 1 {name=l104 sig_type=std_logic lab=vss}
T {unit 0.5 uA} 540 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 750 0 0 {name=M30 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l105 sig_type=std_logic lab=ib_buf1}
C {lab_pin.sym} 880 750 0 0 {name=l106 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 920 780 0 1 {name=l107 sig_type=std_logic lab=tap29}
C {lab_pin.sym} 920 750 0 1 {name=l108 sig_type=std_logic lab=vss}
T {unit cascode} 840 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M31 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l109 sig_type=std_logic lab=tap31}
C {lab_pin.sym} 1180 750 0 0 {name=l110 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 1220 780 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 750 0 1 {name=l112 sig_type=std_logic lab=vss}
T {unit 0.5 uA} 1140 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 750 0 0 {name=M32 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l113 sig_type=std_logic lab=ib_buf2}
C {lab_pin.sym} 1480 750 0 0 {name=l114 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1520 780 0 1 {name=l115 sig_type=std_logic lab=tap31}
C {lab_pin.sym} 1520 750 0 1 {name=l116 sig_type=std_logic lab=vss}
T {unit cascode} 1440 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=M33 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l117 sig_type=std_logic lab=tap33}
C {lab_pin.sym} 1780 750 0 0 {name=l118 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 1820 780 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 750 0 1 {name=l120 sig_type=std_logic lab=vss}
T {unit 0.5 uA} 1740 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 750 0 0 {name=M34 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l121 sig_type=std_logic lab=ib_buf3}
C {lab_pin.sym} 2080 750 0 0 {name=l122 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 2120 780 0 1 {name=l123 sig_type=std_logic lab=tap33}
C {lab_pin.sym} 2120 750 0 1 {name=l124 sig_type=std_logic lab=vss}
T {unit cascode} 2040 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M35 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l125 sig_type=std_logic lab=tap35}
C {lab_pin.sym} -20 1000 0 0 {name=l126 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 20 1030 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
T {unit 0.5 uA} -60 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=M36 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l129 sig_type=std_logic lab=ib_vcm}
C {lab_pin.sym} 280 1000 0 0 {name=l130 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 320 1030 0 1 {name=l131 sig_type=std_logic lab=tap35}
C {lab_pin.sym} 320 1000 0 1 {name=l132 sig_type=std_logic lab=vss}
T {unit cascode} 240 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M37 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l133 sig_type=std_logic lab=tap37}
C {lab_pin.sym} 580 1000 0 0 {name=l134 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 620 1030 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
T {unit 0.5 uA} 540 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=M38 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l137 sig_type=std_logic lab=ib_pk}
C {lab_pin.sym} 880 1000 0 0 {name=l138 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 920 1030 0 1 {name=l139 sig_type=std_logic lab=tap37}
C {lab_pin.sym} 920 1000 0 1 {name=l140 sig_type=std_logic lab=vss}
T {unit cascode} 840 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M39 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l141 sig_type=std_logic lab=tap39}
C {lab_pin.sym} 1180 1000 0 0 {name=l142 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 1220 1030 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l144 sig_type=std_logic lab=vss}
T {unit 0.5 uA} 1140 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=M40 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l145 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 1480 1000 0 0 {name=l146 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1520 1030 0 1 {name=l147 sig_type=std_logic lab=tap39}
C {lab_pin.sym} 1520 1000 0 1 {name=l148 sig_type=std_logic lab=vss}
T {unit cascode} 1440 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M41 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l149 sig_type=std_logic lab=tap41}
C {lab_pin.sym} 1780 1000 0 0 {name=l150 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 1820 1030 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l152 sig_type=std_logic lab=vss}
T {unit 0.5 uA} 1740 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1000 0 0 {name=M42 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l153 sig_type=std_logic lab=ib_ea}
C {lab_pin.sym} 2080 1000 0 0 {name=l154 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 2120 1030 0 1 {name=l155 sig_type=std_logic lab=tap41}
C {lab_pin.sym} 2120 1000 0 1 {name=l156 sig_type=std_logic lab=vss}
T {unit cascode} 2040 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M43 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l157 sig_type=std_logic lab=tap43}
C {lab_pin.sym} -20 1250 0 0 {name=l158 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 20 1280 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1250 0 1 {name=l160 sig_type=std_logic lab=vss}
T {unit 0.5 uA} -60 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1250 0 0 {name=M44 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l161 sig_type=std_logic lab=ib_comp}
C {lab_pin.sym} 280 1250 0 0 {name=l162 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 320 1280 0 1 {name=l163 sig_type=std_logic lab=tap43}
C {lab_pin.sym} 320 1250 0 1 {name=l164 sig_type=std_logic lab=vss}
T {unit cascode} 240 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=M45 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l165 sig_type=std_logic lab=tap45}
C {lab_pin.sym} 580 1250 0 0 {name=l166 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 620 1280 0 1 {name=l167 sig_type=std_logic lab=stack}
C {lab_pin.sym} 620 1250 0 1 {name=l168 sig_type=std_logic lab=vss}
T {two in series make one fifth of a unit} 540 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=M46 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l169 sig_type=std_logic lab=stack}
C {lab_pin.sym} 880 1250 0 0 {name=l170 sig_type=std_logic lab=regulate}
C {lab_pin.sym} 920 1280 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1250 0 1 {name=l172 sig_type=std_logic lab=vss}
T {lower half of the por branch} 840 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1250 0 0 {name=M47 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l173 sig_type=std_logic lab=ib_por}
C {lab_pin.sym} 1180 1250 0 0 {name=l174 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1220 1280 0 1 {name=l175 sig_type=std_logic lab=tap45}
C {lab_pin.sym} 1220 1250 0 1 {name=l176 sig_type=std_logic lab=vss}
T {unit cascode} 1140 1310 0 0 0.2 0.2 {}
