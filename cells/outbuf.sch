v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: class AB unity buffer for a pin with 2 pF and a sampling switch} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -200 120 0 0 {name=p4 lab=in}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M12 L=1 W=11 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=x1}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=x1}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {reference diode, 0.5 uA from ib; sets the class AB loop and the 45 nA unit copies} 260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 200 0 0 {name=M13 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 600 200 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 640 230 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 640 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {second reference diode; its gate biases the cascodes and the floating pfet} 680 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=M19 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l10 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1060 230 0 0 {name=l11 sig_type=std_logic lab=c19}
C {lab_pin.sym} 1060 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {two unit copies for the nfet bias, two fingers so that the tail, and with it each buffer's phase lag, matches better} 1100 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 200 0 0 {name=M19c L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l13 sig_type=std_logic lab=c19}
C {lab_pin.sym} 1440 200 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1480 230 0 0 {name=l15 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1480 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {cascode, so the copy sees the diode Vds; W = 2 for the two units, so that M19 keeps its Vds at ff and 85 C} 1520 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 200 0 0 {name=M2 L=8 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1860 200 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1900 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {nfet bias diode at two units, long for low Vds sensitivity} 1940 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 200 0 0 {name=M3 L=8 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2280 200 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2320 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {tail, 8 units (0.36 uA), four times M2; L = 8 because the tail node follows the input} 2360 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=M4 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l25 sig_type=std_logic lab=dp}
C {lab_pin.sym} 180 460 0 0 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 490 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 460 0 0 {name=l28 sig_type=std_logic lab=vss}
T {input pair, wide for weak inversion at 0.55 V input; keeps the input capacitance} 260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 460 0 0 {name=M5 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 430 0 0 {name=l29 sig_type=std_logic lab=dm}
C {lab_pin.sym} 600 460 0 0 {name=l30 sig_type=std_logic lab=fb}
C {lab_pin.sym} 640 490 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 460 0 0 {name=l32 sig_type=std_logic lab=vss}
T {input pair, feedback side} 680 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=M4c L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l33 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 460 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 490 0 0 {name=l35 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1060 460 0 0 {name=l36 sig_type=std_logic lab=vss}
T {cascode and current buffer for the compensation through C4} 1100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 460 0 0 {name=M5c L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l37 sig_type=std_logic lab=m}
C {lab_pin.sym} 1440 460 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 490 0 0 {name=l39 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1480 460 0 0 {name=l40 sig_type=std_logic lab=vss}
T {matching cascode on the mirror side} 1520 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 460 0 0 {name=M6 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 430 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 460 0 0 {name=l42 sig_type=std_logic lab=m}
C {lab_pin.sym} 1900 490 0 0 {name=l43 sig_type=std_logic lab=m}
C {lab_pin.sym} 1900 460 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {mirror diode, L = 2 for matching} 1940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 460 0 0 {name=M7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 430 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 460 0 0 {name=l46 sig_type=std_logic lab=m}
C {lab_pin.sym} 2320 490 0 0 {name=l47 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2320 460 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {mirror output} 2360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 720 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 720 0 0 {name=l50 sig_type=std_logic lab=x1}
C {lab_pin.sym} 220 750 0 0 {name=l51 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 720 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {unit copy into the floating class AB pair} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 720 0 0 {name=M9 L=8 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 690 0 0 {name=l53 sig_type=std_logic lab=gn}
C {lab_pin.sym} 600 720 0 0 {name=l54 sig_type=std_logic lab=nb}
C {lab_pin.sym} 640 750 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 720 0 0 {name=l56 sig_type=std_logic lab=vss}
T {two units out of the floating pair, M8 and M21 return here} 680 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 720 0 0 {name=M10 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l57 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 720 0 0 {name=l58 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 750 0 0 {name=l59 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1060 720 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {floating class AB pair, pfet half, matches M13 in the translinear loop} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 720 0 0 {name=M11 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 690 0 0 {name=l61 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1440 720 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 750 0 0 {name=l63 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1480 720 0 0 {name=l64 sig_type=std_logic lab=vss}
T {floating class AB pair, nfet half, matches M17b} 1520 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 720 0 0 {name=M18 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 690 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 720 0 0 {name=l66 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1900 750 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1900 720 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {two units into the nfet class AB reference} 1940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 720 0 0 {name=M17b L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 690 0 0 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2280 720 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2320 750 0 0 {name=l71 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2320 720 0 0 {name=l72 sig_type=std_logic lab=vss}
T {replica of M11 at twice its width} 2360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 980 0 0 {name=M16 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l73 sig_type=std_logic lab=y1}
C {lab_pin.sym} 180 980 0 0 {name=l74 sig_type=std_logic lab=y1}
C {lab_pin.sym} 220 1010 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 980 0 0 {name=l76 sig_type=std_logic lab=vss}
T {replica of M17 at half its width} 260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 980 0 0 {name=M21 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 950 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 980 0 0 {name=l78 sig_type=std_logic lab=x1}
C {lab_pin.sym} 640 1010 0 0 {name=l79 sig_type=std_logic lab=sn}
C {lab_pin.sym} 640 980 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {unit copy into the gn current buffer} 680 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 980 0 0 {name=M20 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 950 0 0 {name=l81 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 980 0 0 {name=l82 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 1010 0 0 {name=l83 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1060 980 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {current buffer for the compensation through C5} 1100 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 980 0 0 {name=M14 L=1 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 950 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 980 0 0 {name=l86 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1480 1010 0 0 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 980 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {output pull-up, about 0.5 uA quiescent; L = 1 because short lvt devices leak at ff_hot} 1520 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 980 0 0 {name=M17 L=1 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 950 0 0 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 1860 980 0 0 {name=l90 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1900 1010 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 980 0 0 {name=l92 sig_type=std_logic lab=vss}
T {output pull-down, sized with M14 for equal quiescent current} 1940 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1240 0 0 {name=C4 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1210 0 0 {name=l93 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 1270 0 0 {name=l94 sig_type=std_logic lab=dp}
T {main compensation into the M4c source, no right-half-plane zero; 12 um holds 60 degrees at ff and -20 C} 260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1240 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1210 0 0 {name=l95 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 1270 0 0 {name=l96 sig_type=std_logic lab=gn}
T {Miller on the pull-down gate} 680 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1240 0 0 {name=C5 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1210 0 0 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 1040 1270 0 0 {name=l98 sig_type=std_logic lab=sn}
T {compensation into the M20 source, holds the margin with the switch closed} 1100 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1240 0 0 {name=R1 W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1210 0 0 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 1460 1270 0 0 {name=l100 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1440 1240 0 0 {name=l101 sig_type=std_logic lab=vss}
T {feedback link, a series break for the loop bench} 1520 1260 0 0 0.2 0.2 {}
C {capa.sym} 1880 1240 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1880 1210 0 0 {name=l102 sig_type=std_logic lab=out}
C {lab_pin.sym} 1880 1270 0 0 {name=l103 sig_type=std_logic lab=vss}
T {wire load estimate, out} 1940 1260 0 0 0.2 0.2 {}
