v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=2100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=reference}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {upper half of the divider, 2 MOhm} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=0.35 L=2100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=reference}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {lower half, matched to R1} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=reference}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {filters divider noise} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 30 0 1 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {bias input, 0.5 uA} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {tail half, same device as M11} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M19 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1520 30 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {tail half} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M3 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {input pair, weak inversion for gm} 1740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M4 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 0 0 0 {name=l26 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 2120 30 0 1 {name=l27 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2120 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {input pair, feedback side} 2040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R3 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 280 0 0 {name=l30 sig_type=std_logic lab=feedback}
C {lab_pin.sym} -20 250 0 0 {name=l31 sig_type=std_logic lab=vss}
T {loop break point for the vcm_loop bench} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 250 0 0 {name=M5 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l32 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 280 250 0 0 {name=l33 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 280 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l35 sig_type=std_logic lab=vss}
T {mirror diode} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=M6 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l36 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 580 250 0 0 {name=l37 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 280 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l39 sig_type=std_logic lab=vss}
T {pair half, matched to M5} 540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=M12 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l40 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 880 250 0 0 {name=l41 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 280 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l43 sig_type=std_logic lab=vss}
T {returns the control current} 840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 250 0 0 {name=M7 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l44 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 250 0 0 {name=l45 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1220 280 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l47 sig_type=std_logic lab=vss}
T {sinking output, 0.5 uA idle} 1140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 250 0 0 {name=M8 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 250 0 0 {name=l49 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1520 280 0 1 {name=l50 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1520 250 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {sourcing output, 0.5 uA idle} 1440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 250 0 0 {name=M9 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l52 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1780 250 0 0 {name=l53 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1820 280 0 1 {name=l54 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1820 250 0 1 {name=l55 sig_type=std_logic lab=vss}
T {class AB control, n side} 1740 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 250 0 0 {name=M10 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l56 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2080 250 0 0 {name=l57 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 2120 280 0 1 {name=l58 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2120 250 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {class AB control, p side} 2040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M11 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l61 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 530 0 1 {name=l62 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 500 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {control current 0.25 uA, same L as the tail} -60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=M13 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l64 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 280 500 0 0 {name=l65 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 320 530 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l67 sig_type=std_logic lab=vss}
T {replica of M7 at one quarter} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=M14 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l68 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 580 500 0 0 {name=l69 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 620 530 0 1 {name=l70 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 620 500 0 1 {name=l71 sig_type=std_logic lab=vss}
T {replica of M9} 540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=M15 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l73 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 530 0 1 {name=l74 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 920 500 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {n stack current 0.125 uA} 840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=M16 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l77 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1220 530 0 1 {name=l78 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1220 500 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {replica of M8 at one quarter} 1140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=M17 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l80 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1480 500 0 0 {name=l81 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1520 530 0 1 {name=l82 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1520 500 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {replica of M10} 1440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=M18 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l84 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1780 500 0 0 {name=l85 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1820 530 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=l87 sig_type=std_logic lab=vss}
T {p stack current 0.125 uA} 1740 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 500 0 0 {name=R4 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 470 0 0 {name=l88 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2100 530 0 0 {name=l89 sig_type=std_logic lab=damp}
C {lab_pin.sym} 2080 500 0 0 {name=l90 sig_type=std_logic lab=vss}
T {series resistor sets the zero with C2} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=C2 model=cap_mim_m3_1 W=180 L=180 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l91 sig_type=std_logic lab=damp}
C {lab_pin.sym} 0 780 0 0 {name=l92 sig_type=std_logic lab=vss}
T {decoupling, 65 pF} -60 810 0 0 0.2 0.2 {}
