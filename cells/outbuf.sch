v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: class AB unity buffer} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -200 120 0 0 {name=p4 lab=in}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M0 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 170 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode, 0.5 uA} 260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 200 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 170 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {about 0.15 uA to the nfet bias} 620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 200 0 0 {name=M2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} 900 200 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 940 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {nfet bias diode} 980 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 200 0 0 {name=M3 L=8 W=2 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1260 200 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1300 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {tail, about 0.3 uA, long because the tail node follows the input} 1340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 200 0 0 {name=M4 L=0.5 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l17 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1620 200 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 1660 230 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1660 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {input pair, wide for a low Vgs at 0.65 V input} 1700 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=M5 L=0.5 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l21 sig_type=std_logic lab=m}
C {lab_pin.sym} 1980 200 0 0 {name=l22 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2020 230 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {input pair, feedback side} 2060 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 200 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 230 0 0 {name=l25 sig_type=std_logic lab=m}
C {lab_pin.sym} 2340 200 0 0 {name=l26 sig_type=std_logic lab=m}
C {lab_pin.sym} 2380 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {mirror diode} 2420 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 200 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 230 0 0 {name=l29 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2700 200 0 0 {name=l30 sig_type=std_logic lab=m}
C {lab_pin.sym} 2740 170 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {mirror output} 2780 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 460 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l33 sig_type=std_logic lab=gp}
C {lab_pin.sym} 180 460 0 0 {name=l34 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {floating source current into gp, about 0.12 uA} 260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 460 0 0 {name=M9 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 430 0 0 {name=l37 sig_type=std_logic lab=gn}
C {lab_pin.sym} 540 460 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 490 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 460 0 0 {name=l40 sig_type=std_logic lab=vss}
T {floating source return from gn} 620 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 460 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 490 0 0 {name=l41 sig_type=std_logic lab=gn}
C {lab_pin.sym} 900 460 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 430 0 0 {name=l43 sig_type=std_logic lab=gp}
C {lab_pin.sym} 940 460 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {class AB pair, pfet half} 980 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 460 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l45 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1260 460 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 490 0 0 {name=l47 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1300 460 0 0 {name=l48 sig_type=std_logic lab=vss}
T {class AB pair, nfet half} 1340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 460 0 0 {name=M12 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 490 0 0 {name=l49 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1620 460 0 0 {name=l50 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1660 430 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 460 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {replica of one M14 finger} 1700 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 460 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980 460 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 430 0 0 {name=l55 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2020 460 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {replica of M10} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 460 0 0 {name=M15 L=8 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 430 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2340 460 0 0 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2380 490 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 460 0 0 {name=l60 sig_type=std_logic lab=vss}
T {pfet stack current} 2420 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 460 0 0 {name=M16 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 430 0 0 {name=l61 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2700 460 0 0 {name=l62 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2740 490 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 460 0 0 {name=l64 sig_type=std_logic lab=vss}
T {replica of one M17 finger} 2780 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 720 0 0 {name=M17b L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 720 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 750 0 0 {name=l67 sig_type=std_logic lab=y1}
C {lab_pin.sym} 220 720 0 0 {name=l68 sig_type=std_logic lab=vss}
T {replica of M11} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 720 0 0 {name=M18 L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 720 0 0 {name=l70 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 690 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 720 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {nfet stack current, about 50 nA} 620 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 720 0 0 {name=M14 L=1 W=40 nf=40 mult=1 ad=5.8 pd=51.6 as=6.09 ps=54.18 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 750 0 0 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 720 0 0 {name=l74 sig_type=std_logic lab=gp}
C {lab_pin.sym} 940 690 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 720 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {output pull-up, L of 1 um because short lvt leaks microamps at ff_hot} 980 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 720 0 0 {name=M17 L=1 W=20 nf=20 mult=1 ad=2.9 pd=25.8 as=3.19 ps=28.38 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 720 0 0 {name=l78 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1300 750 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 720 0 0 {name=l80 sig_type=std_logic lab=vss}
T {output pull-down, class AB} 1340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 720 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 690 0 0 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 1640 750 0 0 {name=l82 sig_type=std_logic lab=gp}
T {Miller, half of the compensation} 1700 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 720 0 0 {name=C2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 690 0 0 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} 2000 750 0 0 {name=l84 sig_type=std_logic lab=gn}
T {Miller, other half} 2060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2360 720 0 0 {name=R1 W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2360 690 0 0 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 2360 750 0 0 {name=l86 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2340 720 0 0 {name=l87 sig_type=std_logic lab=vss}
T {feedback link, gives the loop bench a series break} 2420 740 0 0 0.2 0.2 {}
C {capa.sym} 2720 720 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2720 690 0 0 {name=l88 sig_type=std_logic lab=out}
C {lab_pin.sym} 2720 750 0 0 {name=l89 sig_type=std_logic lab=vss}
T {wire load estimate, out} 2780 740 0 0 0.2 0.2 {}
