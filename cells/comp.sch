v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp: comparator with hysteresis} 0 -160 0 0 0.4 0.4 {}
T {Hysteresis follows the M6 to M4 width ratio: 1.17 gives about 10 mV and it grows steeply above that.} 0 -210 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 160 0 0 {name=p5 lab=inn}
C {opin.sym} -200 200 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M0 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 170 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode, 0.5 uA} 260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 200 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 170 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail 1 uA, twice M0} 620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 200 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 900 200 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 940 170 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 200 0 0 {name=l12 sig_type=std_logic lab=tail}
T {input pair, small for Cin} 980 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 200 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1260 200 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 170 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 200 0 0 {name=l16 sig_type=std_logic lab=tail}
T {input pair} 1340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1620 200 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1660 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {diode load} 1700 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1980 200 0 0 {name=l22 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2020 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {diode load} 2060 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 200 0 0 {name=M6 L=0.5 W=1.17 nf=1 mult=1 ad=0.3393 pd=2.92 as=0.3393 ps=2.92 nrd=0.2479 nrs=0.2479 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 170 0 0 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2340 200 0 0 {name=l26 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2380 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {cross pair, width ratio to the diode sets hysteresis} 2420 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 200 0 0 {name=M7 L=0.5 W=1.17 nf=1 mult=1 ad=0.3393 pd=2.92 as=0.3393 ps=2.92 nrd=0.2479 nrs=0.2479 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 170 0 0 {name=l29 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2700 200 0 0 {name=l30 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2740 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {cross pair} 2780 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M8 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l33 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 460 0 0 {name=l34 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 490 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=vss}
T {copies diode side current} 260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 460 0 0 {name=M9 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 430 0 0 {name=l37 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 460 0 0 {name=l38 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 490 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 460 0 0 {name=l40 sig_type=std_logic lab=vss}
T {copies diode side current} 620 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 460 0 0 {name=M10 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 490 0 0 {name=l41 sig_type=std_logic lab=a}
C {lab_pin.sym} 900 460 0 0 {name=l42 sig_type=std_logic lab=a}
C {lab_pin.sym} 940 430 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 460 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {mirror diode} 980 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 460 0 0 {name=M11 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l45 sig_type=std_logic lab=b}
C {lab_pin.sym} 1260 460 0 0 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 1300 430 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 460 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {mirror output, b swings rail to rail} 1340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 460 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 430 0 0 {name=l49 sig_type=std_logic lab=c}
C {lab_pin.sym} 1620 460 0 0 {name=l50 sig_type=std_logic lab=b}
C {lab_pin.sym} 1660 490 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 460 0 0 {name=l52 sig_type=std_logic lab=vss}
T {first inverter, long L limits crossing current} 1700 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 460 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l53 sig_type=std_logic lab=c}
C {lab_pin.sym} 1980 460 0 0 {name=l54 sig_type=std_logic lab=b}
C {lab_pin.sym} 2020 430 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 460 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {first inverter} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 460 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 430 0 0 {name=l57 sig_type=std_logic lab=d}
C {lab_pin.sym} 2340 460 0 0 {name=l58 sig_type=std_logic lab=c}
C {lab_pin.sym} 2380 490 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 460 0 0 {name=l60 sig_type=std_logic lab=vss}
T {second inverter} 2420 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 460 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 490 0 0 {name=l61 sig_type=std_logic lab=d}
C {lab_pin.sym} 2700 460 0 0 {name=l62 sig_type=std_logic lab=c}
C {lab_pin.sym} 2740 430 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 460 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {second inverter} 2780 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=M16 L=0.15 W=2 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 720 0 0 {name=l66 sig_type=std_logic lab=d}
C {lab_pin.sym} 220 750 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 720 0 0 {name=l68 sig_type=std_logic lab=vss}
T {driver for 1 pF, about 10 ns edges} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 720 0 0 {name=M17 L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 540 720 0 0 {name=l70 sig_type=std_logic lab=d}
C {lab_pin.sym} 580 690 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 720 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {driver, twice the nfet width for equal edges} 620 740 0 0 0.2 0.2 {}
C {capa.sym} 920 720 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 690 0 0 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 750 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire load estimate, out} 980 740 0 0 0.2 0.2 {}
