v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {erramp: PI integrator for the amplitude loop} 0 -160 0 0 0.4 0.4 {}
T {A second pair of the same size and tail, M30 and M31, adds inn2 - inp2 to inp - inn at the same gain: the loop settles where vpk - vrep equals cenf - cmf.} 0 -300 0 0 0.25 0.25 {}
T {Integrator gain is gm / (N C) and the zero sits at 1 / (2 pi N Rp C), where gm is the input pair, N the current ratio} 0 -270 0 0 0.25 0.25 {}
T {of M8 to M10 (and M13 to M17, about 3.5 at W = 12, L = 10) and C is C1. Retune the gain with N (the W and L of M10 and M17)} 0 -240 0 0 0.25 0.25 {}
T {and the zero with R2. Rp carries the whole pair current and C1 only 1/N of it, so Rp acts like N Rp in series with C1.} 0 -210 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vcm}
C {ipin.sym} -200 160 0 0 {name=p5 lab=por}
C {ipin.sym} -200 200 0 0 {name=p6 lab=inp}
C {ipin.sym} -200 240 0 0 {name=p7 lab=inn}
C {opin.sym} -200 280 0 0 {name=p8 lab=out}
C {ipin.sym} -200 320 0 0 {name=p9 lab=inp2}
C {ipin.sym} -200 360 0 0 {name=p10 lab=inn2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M0 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 170 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode, 0.5 uA} 260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 200 0 0 {name=M1 L=5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 170 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail, about 20 nA} 620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 200 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} 900 200 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 940 170 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {0.1 uA to the nfet bias} 980 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=M3 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 200 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1300 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {nfet bias diode} 1340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 200 0 0 {name=M6 L=4 W=32 nf=16 mult=1 ad=4.64 pd=36.64 as=5.22 ps=41.22 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 230 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 1620 200 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1660 170 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1660 200 0 0 {name=l20 sig_type=std_logic lab=tail}
T {input pair, pfet for the 0.5 V input level, L = 4 W = 32 for its offset, which sets the amplitude} 1700 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=M7 L=4 W=32 nf=16 mult=1 ad=4.64 pd=36.64 as=5.22 ps=41.22 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 1980 200 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 170 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 200 0 0 {name=l24 sig_type=std_logic lab=tail}
T {input pair} 2060 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 200 0 0 {name=M8 L=4 W=32 nf=32 mult=1 ad=4.64 pd=41.28 as=4.93 ps=43.86 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 170 0 0 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 2340 200 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 2380 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {left diode, 32 unit fingers: the two pairs share it, so its mismatch counts twice at the input} 2420 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 200 0 0 {name=M9 L=4 W=32 nf=32 mult=1 ad=4.64 pd=41.28 as=4.93 ps=43.86 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 170 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 2700 200 0 0 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} 2740 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {proportional path, 1:1} 2780 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M10 L=10 W=12 nf=4 mult=1 ad=1.74 pd=13.16 as=2.61 ps=19.74 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l33 sig_type=std_logic lab=c}
C {lab_pin.sym} 180 460 0 0 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 490 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=vss}
T {integral path, about 1/3.5 of the left current, this W/L for a 1.2 ms start-up at ss_cold, L = 10 W = 12 for matching with M17} 260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 460 0 0 {name=M11 L=20 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 490 0 0 {name=l37 sig_type=std_logic lab=c}
C {lab_pin.sym} 540 460 0 0 {name=l38 sig_type=std_logic lab=c}
C {lab_pin.sym} 580 430 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 460 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {mirror diode, long so it saturates at sub-nA, W = 4 for matching with M12} 620 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 460 0 0 {name=M12 L=20 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 490 0 0 {name=l41 sig_type=std_logic lab=vm}
C {lab_pin.sym} 900 460 0 0 {name=l42 sig_type=std_logic lab=c}
C {lab_pin.sym} 940 430 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 460 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {sources the left share into vm} 980 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 460 0 0 {name=M13 L=4 W=32 nf=32 mult=1 ad=4.64 pd=41.28 as=4.93 ps=43.86 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l45 sig_type=std_logic lab=b}
C {lab_pin.sym} 1260 460 0 0 {name=l46 sig_type=std_logic lab=b}
C {lab_pin.sym} 1300 490 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 460 0 0 {name=l48 sig_type=std_logic lab=vss}
T {right diode, 32 unit fingers, as M8} 1340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 460 0 0 {name=M14 L=4 W=32 nf=32 mult=1 ad=4.64 pd=41.28 as=4.93 ps=43.86 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 430 0 0 {name=l49 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 460 0 0 {name=l50 sig_type=std_logic lab=b}
C {lab_pin.sym} 1660 490 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 460 0 0 {name=l52 sig_type=std_logic lab=vss}
T {proportional path, 1:1} 1700 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 460 0 0 {name=M15 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l53 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1980 460 0 0 {name=l54 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 430 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 460 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {mirror diode} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 460 0 0 {name=M16 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 490 0 0 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 2340 460 0 0 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2380 430 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 460 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {sources the right current into out} 2420 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 460 0 0 {name=M17 L=10 W=12 nf=4 mult=1 ad=1.74 pd=13.16 as=2.61 ps=19.74 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 430 0 0 {name=l61 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2700 460 0 0 {name=l62 sig_type=std_logic lab=b}
C {lab_pin.sym} 2740 490 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 460 0 0 {name=l64 sig_type=std_logic lab=vss}
T {integral path, about 1/3.5 of the right current} 2780 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 720 0 0 {name=M18 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l65 sig_type=std_logic lab=oi}
C {lab_pin.sym} 180 720 0 0 {name=l66 sig_type=std_logic lab=vm}
C {lab_pin.sym} 220 690 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {second stage, 0.21 uA} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 720 0 0 {name=M4 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 690 0 0 {name=l69 sig_type=std_logic lab=oi}
C {lab_pin.sym} 540 720 0 0 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 750 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 720 0 0 {name=l72 sig_type=std_logic lab=vss}
T {second stage load, 0.21 uA} 620 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 720 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l73 sig_type=std_logic lab=oi}
C {lab_pin.sym} 920 750 0 0 {name=l74 sig_type=std_logic lab=cz}
T {integrator C, 9.8 pF} 980 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 720 0 0 {name=R1 W=0.35 L=183 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 690 0 0 {name=l75 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1280 750 0 0 {name=l76 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1260 720 0 0 {name=l77 sig_type=std_logic lab=vss}
T {nulling, about 1/gm of M18} 1340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 720 0 0 {name=R2 W=0.35 L=1615 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 690 0 0 {name=l78 sig_type=std_logic lab=oi}
C {lab_pin.sym} 1640 750 0 0 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 720 0 0 {name=l80 sig_type=std_logic lab=vss}
T {Rp, about 1.5 MOhm} 1700 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 720 0 0 {name=M19 L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l81 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1980 720 0 0 {name=l82 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2020 690 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 720 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {clamp chain, two in series for 2.6 nA} 2060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 720 0 0 {name=M27 L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 750 0 0 {name=l85 sig_type=std_logic lab=vk}
C {lab_pin.sym} 2340 720 0 0 {name=l86 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2380 690 0 0 {name=l87 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2380 720 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {clamp chain, lower half} 2420 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 720 0 0 {name=M20 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 690 0 0 {name=l89 sig_type=std_logic lab=vk}
C {lab_pin.sym} 2700 720 0 0 {name=l90 sig_type=std_logic lab=vk}
C {lab_pin.sym} 2740 750 0 0 {name=l91 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 2740 720 0 0 {name=l92 sig_type=std_logic lab=vcl}
T {level shift in its own p-well for headroom at ss_cold, L = 16 to lift the clamp and preset toward the settled ctrl} 2780 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 980 0 0 {name=M21 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l93 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 180 980 0 0 {name=l94 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 220 1010 0 0 {name=l95 sig_type=std_logic lab=vclm}
C {lab_pin.sym} 220 980 0 0 {name=l96 sig_type=std_logic lab=vcm}
T {triode replica, the same series pair as in rset_damp, at 2.6 nA} 260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1240 0 0 {name=M28 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1210 0 0 {name=l123 sig_type=std_logic lab=vclm}
C {lab_pin.sym} 180 1240 0 0 {name=l124 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 220 1270 0 0 {name=l125 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 1240 0 0 {name=l126 sig_type=std_logic lab=vcm}
T {lower half of the replica} 260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 980 0 0 {name=M22 L=1 W=32 nf=8 mult=1 ad=4.64 pd=34.32 as=5.8 ps=42.9 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 950 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 980 0 0 {name=l98 sig_type=std_logic lab=vk}
C {lab_pin.sym} 580 1010 0 0 {name=l99 sig_type=std_logic lab=oi}
C {lab_pin.sym} 580 980 0 0 {name=l100 sig_type=std_logic lab=oi}
T {clamp follower, own p-well like M20} 620 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 980 0 0 {name=M23 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1010 0 0 {name=l101 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 900 980 0 0 {name=l102 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 940 950 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 980 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {copy of M18 at 0.6 of its load, margin for DIBL at ff_hot} 980 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 980 0 0 {name=M5 L=1 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 950 0 0 {name=l105 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 1260 980 0 0 {name=l106 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1300 1010 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 980 0 0 {name=l108 sig_type=std_logic lab=vss}
T {preset level current, 0.13 uA} 1340 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 980 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 950 0 0 {name=l109 sig_type=std_logic lab=porb}
C {lab_pin.sym} 1620 980 0 0 {name=l110 sig_type=std_logic lab=por}
C {lab_pin.sym} 1660 1010 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 980 0 0 {name=l112 sig_type=std_logic lab=vss}
T {por inverter} 1700 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 980 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 0 {name=l113 sig_type=std_logic lab=porb}
C {lab_pin.sym} 1980 980 0 0 {name=l114 sig_type=std_logic lab=por}
C {lab_pin.sym} 2020 950 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 980 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {por inverter} 2060 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 980 0 0 {name=M26 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1010 0 0 {name=l117 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2340 980 0 0 {name=l118 sig_type=std_logic lab=porb}
C {lab_pin.sym} 2380 950 0 0 {name=l119 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 2380 980 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {preset switch, standard Vt for low leakage} 2420 1000 0 0 0.2 0.2 {}
C {capa.sym} 2720 980 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2720 950 0 0 {name=l121 sig_type=std_logic lab=out}
C {lab_pin.sym} 2720 1010 0 0 {name=l122 sig_type=std_logic lab=vss}
T {wire load estimate, out} 2780 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=M29 L=5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l127 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 180 1500 0 0 {name=l128 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 1470 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {second tail, copy of M1, so that the second pair has the first pair's gm} 260 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1500 0 0 {name=M30 L=4 W=32 nf=16 mult=1 ad=4.64 pd=36.64 as=5.22 ps=41.22 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1530 0 0 {name=l131 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 1500 0 0 {name=l132 sig_type=std_logic lab=inp2}
C {lab_pin.sym} 580 1470 0 0 {name=l133 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 580 1500 0 0 {name=l134 sig_type=std_logic lab=tail2}
T {second pair, copy of M6, into the left diode} 620 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1500 0 0 {name=M31 L=4 W=32 nf=16 mult=1 ad=4.64 pd=36.64 as=5.22 ps=41.22 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1530 0 0 {name=l135 sig_type=std_logic lab=b}
C {lab_pin.sym} 900 1500 0 0 {name=l136 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 940 1470 0 0 {name=l137 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 940 1500 0 0 {name=l138 sig_type=std_logic lab=tail2}
T {second pair, copy of M7, into the right diode} 980 1520 0 0 0.2 0.2 {}
