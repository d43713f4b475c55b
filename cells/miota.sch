v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {miota: multiple-input OTA, outR = inp1 + inp2 - inn, out = -(outR - vcm)/Rset} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mb W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {bias diode, long L for mirror accuracy} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=M10 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=d1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {0.5 uA into the FVF node} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M11 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=d2}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {0.5 uA load of the gain node} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=Mb2 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=vb12}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {0.25 uA class AB reference} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Mnb W=0.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vb12}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=vb12}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {class AB reference, strong inversion like M12s} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M1 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l21 lab=d1}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=g1}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=x}
C {lab_pin.sym} 20 240 0 1 {name=l24 lab=vss}
T {FVF input, large area for offset} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 240 0 0 {name=M2 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l25 lab=d2}
C {lab_pin.sym} 300 240 0 0 {name=l26 lab=g2}
C {lab_pin.sym} 340 270 0 1 {name=l27 lab=x}
C {lab_pin.sym} 340 240 0 1 {name=l28 lab=vss}
T {matches M1} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=M5 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l29 lab=x}
C {lab_pin.sym} 620 240 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 660 270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 660 240 0 1 {name=l32 lab=vss}
T {FVF tail, narrow so its Vgs keeps M1 saturated at ff_hot} 680 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 240 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l33 lab=outr}
C {lab_pin.sym} 940 240 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 980 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 980 240 0 1 {name=l36 lab=vdd}
T {outR source, short L keeps the output pole high} 1000 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=M12 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l37 lab=outr}
C {lab_pin.sym} 1260 240 0 0 {name=l38 lab=g12}
C {lab_pin.sym} 1300 270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1300 240 0 1 {name=l40 lab=vss}
T {outR sink, twice Mnb, 0.5 uA quiescent} 1320 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=Cab W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 1 {name=l41 lab=g12}
C {lab_pin.sym} 0 510 0 1 {name=l42 lab=d2}
T {0.2 pF, three times the sink's gate} 20 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 480 0 0 {name=Cc W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l43 lab=outr}
C {lab_pin.sym} 320 510 0 1 {name=l44 lab=cz}
T {Miller, 3.8 MHz unity gain, 60 deg with 1.5 pF load} 340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 480 0 0 {name=Rz W=0.35 L=60 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 640 450 0 1 {name=l45 lab=cz}
C {lab_pin.sym} 640 510 0 1 {name=l46 lab=d2}
C {lab_pin.sym} 620 480 0 0 {name=l47 lab=vss}
T {nulling resistor, about 1/gm of the output pair} 660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=Ci1 W=15.8 L=15.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 1 {name=l48 lab=g2}
C {lab_pin.sym} 0 750 0 1 {name=l49 lab=inp1}
T {0.5 pF, all four inputs alike} 20 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 720 0 0 {name=Ci2 W=15.8 L=15.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l50 lab=g2}
C {lab_pin.sym} 320 750 0 1 {name=l51 lab=inp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 720 0 0 {name=Ci3 W=15.8 L=15.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l52 lab=g1}
C {lab_pin.sym} 640 750 0 1 {name=l53 lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 720 0 0 {name=Ci4 W=15.8 L=15.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=l54 lab=g1}
C {lab_pin.sym} 960 750 0 1 {name=l55 lab=fb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=Mpr1a W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l56 lab=inp1}
C {lab_pin.sym} -20 960 0 0 {name=l57 lab=w1}
C {lab_pin.sym} 20 990 0 1 {name=l58 lab=w1}
C {lab_pin.sym} 20 960 0 1 {name=l59 lab=w1}
T {pseudo-resistor pair, gates and well on the middle node, so it conducts alike both ways} 40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 960 0 0 {name=Mpr1b W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 930 0 1 {name=l60 lab=g2}
C {lab_pin.sym} 300 960 0 0 {name=l61 lab=w1}
C {lab_pin.sym} 340 990 0 1 {name=l62 lab=w1}
C {lab_pin.sym} 340 960 0 1 {name=l63 lab=w1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=Msw1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l64 lab=inp1}
C {lab_pin.sym} -20 1200 0 0 {name=l65 lab=porb}
C {lab_pin.sym} 20 1230 0 1 {name=l66 lab=g2}
C {lab_pin.sym} 20 1200 0 1 {name=l67 lab=w1}
T {por switch in the same well, off at Vgs = -VDD/2} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1200 0 0 {name=Cm1a W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l68 lab=w1}
C {lab_pin.sym} 320 1230 0 1 {name=l69 lab=inp1}
T {ties the well to the middle of the swing, so it cannot rectify} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1440 0 0 {name=Cm1b W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 1410 0 1 {name=l70 lab=g2}
C {lab_pin.sym} 320 1470 0 1 {name=l71 lab=w1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 960 0 0 {name=Mpr2a W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l72 lab=inp2}
C {lab_pin.sym} 620 960 0 0 {name=l73 lab=w2}
C {lab_pin.sym} 660 990 0 1 {name=l74 lab=w2}
C {lab_pin.sym} 660 960 0 1 {name=l75 lab=w2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 960 0 0 {name=Mpr2b W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l76 lab=g2}
C {lab_pin.sym} 940 960 0 0 {name=l77 lab=w2}
C {lab_pin.sym} 980 990 0 1 {name=l78 lab=w2}
C {lab_pin.sym} 980 960 0 1 {name=l79 lab=w2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1200 0 0 {name=Msw2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l80 lab=inp2}
C {lab_pin.sym} 620 1200 0 0 {name=l81 lab=porb}
C {lab_pin.sym} 660 1230 0 1 {name=l82 lab=g2}
C {lab_pin.sym} 660 1200 0 1 {name=l83 lab=w2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1200 0 0 {name=Cm2a W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 1170 0 1 {name=l84 lab=w2}
C {lab_pin.sym} 960 1230 0 1 {name=l85 lab=inp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1440 0 0 {name=Cm2b W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 1410 0 1 {name=l86 lab=g2}
C {lab_pin.sym} 960 1470 0 1 {name=l87 lab=w2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 960 0 0 {name=Mpr3a W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=l88 lab=inn}
C {lab_pin.sym} 1260 960 0 0 {name=l89 lab=w3}
C {lab_pin.sym} 1300 990 0 1 {name=l90 lab=w3}
C {lab_pin.sym} 1300 960 0 1 {name=l91 lab=w3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 960 0 0 {name=Mpr3b W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l92 lab=g1}
C {lab_pin.sym} 1580 960 0 0 {name=l93 lab=w3}
C {lab_pin.sym} 1620 990 0 1 {name=l94 lab=w3}
C {lab_pin.sym} 1620 960 0 1 {name=l95 lab=w3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1200 0 0 {name=Msw3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l96 lab=inn}
C {lab_pin.sym} 1260 1200 0 0 {name=l97 lab=porb}
C {lab_pin.sym} 1300 1230 0 1 {name=l98 lab=g1}
C {lab_pin.sym} 1300 1200 0 1 {name=l99 lab=w3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=Cm3a W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l100 lab=w3}
C {lab_pin.sym} 1600 1230 0 1 {name=l101 lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1440 0 0 {name=Cm3b W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 1410 0 1 {name=l102 lab=g1}
C {lab_pin.sym} 1600 1470 0 1 {name=l103 lab=w3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 960 0 0 {name=Mpr4a W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 930 0 1 {name=l104 lab=fb}
C {lab_pin.sym} 1900 960 0 0 {name=l105 lab=w4}
C {lab_pin.sym} 1940 990 0 1 {name=l106 lab=w4}
C {lab_pin.sym} 1940 960 0 1 {name=l107 lab=w4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 960 0 0 {name=Mpr4b W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 930 0 1 {name=l108 lab=g1}
C {lab_pin.sym} 2220 960 0 0 {name=l109 lab=w4}
C {lab_pin.sym} 2260 990 0 1 {name=l110 lab=w4}
C {lab_pin.sym} 2260 960 0 1 {name=l111 lab=w4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1200 0 0 {name=Msw4 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 1 {name=l112 lab=fb}
C {lab_pin.sym} 1900 1200 0 0 {name=l113 lab=porb}
C {lab_pin.sym} 1940 1230 0 1 {name=l114 lab=g1}
C {lab_pin.sym} 1940 1200 0 1 {name=l115 lab=w4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1200 0 0 {name=Cm4a W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2240 1170 0 1 {name=l116 lab=w4}
C {lab_pin.sym} 2240 1230 0 1 {name=l117 lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1440 0 0 {name=Cm4b W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2240 1410 0 1 {name=l118 lab=g1}
C {lab_pin.sym} 2240 1470 0 1 {name=l119 lab=w4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 960 0 0 {name=Mpr5a W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 930 0 1 {name=l120 lab=vb12}
C {lab_pin.sym} 2540 960 0 0 {name=l121 lab=w5}
C {lab_pin.sym} 2580 990 0 1 {name=l122 lab=w5}
C {lab_pin.sym} 2580 960 0 1 {name=l123 lab=w5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 960 0 0 {name=Mpr5b W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 930 0 1 {name=l124 lab=g12}
C {lab_pin.sym} 2860 960 0 0 {name=l125 lab=w5}
C {lab_pin.sym} 2900 990 0 1 {name=l126 lab=w5}
C {lab_pin.sym} 2900 960 0 1 {name=l127 lab=w5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 1200 0 0 {name=Msw5 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 1170 0 1 {name=l128 lab=vb12}
C {lab_pin.sym} 2540 1200 0 0 {name=l129 lab=porb}
C {lab_pin.sym} 2580 1230 0 1 {name=l130 lab=g12}
C {lab_pin.sym} 2580 1200 0 1 {name=l131 lab=w5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 1200 0 0 {name=Cm5a W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2880 1170 0 1 {name=l132 lab=w5}
C {lab_pin.sym} 2880 1230 0 1 {name=l133 lab=vb12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 1440 0 0 {name=Cm5b W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2880 1410 0 1 {name=l134 lab=g12}
C {lab_pin.sym} 2880 1470 0 1 {name=l135 lab=w5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 960 0 0 {name=Mpr6a W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 930 0 1 {name=l136 lab=vb12}
C {lab_pin.sym} 3180 960 0 0 {name=l137 lab=w6}
C {lab_pin.sym} 3220 990 0 1 {name=l138 lab=w6}
C {lab_pin.sym} 3220 960 0 1 {name=l139 lab=w6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 960 0 0 {name=Mpr6b W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3540 930 0 1 {name=l140 lab=g12s}
C {lab_pin.sym} 3500 960 0 0 {name=l141 lab=w6}
C {lab_pin.sym} 3540 990 0 1 {name=l142 lab=w6}
C {lab_pin.sym} 3540 960 0 1 {name=l143 lab=w6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1200 0 0 {name=Msw6 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l144 lab=vb12}
C {lab_pin.sym} 3180 1200 0 0 {name=l145 lab=porb}
C {lab_pin.sym} 3220 1230 0 1 {name=l146 lab=g12s}
C {lab_pin.sym} 3220 1200 0 1 {name=l147 lab=w6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 1200 0 0 {name=Cm6a W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 1 {name=l148 lab=w6}
C {lab_pin.sym} 3520 1230 0 1 {name=l149 lab=vb12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 1440 0 0 {name=Cm6b W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3520 1410 0 1 {name=l150 lab=g12s}
C {lab_pin.sym} 3520 1470 0 1 {name=l151 lab=w6}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=Ms1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l152 lab=ds1}
C {lab_pin.sym} -20 1680 0 0 {name=l153 lab=sensefb}
C {lab_pin.sym} 20 1710 0 1 {name=l154 lab=xs}
C {lab_pin.sym} 20 1680 0 1 {name=l155 lab=vss}
T {sense amplifier pair, sense on the diode side; sensefb is tied to sense a level up, so the loop can be broken} 40 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1680 0 0 {name=Ms2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1650 0 1 {name=l156 lab=ds2}
C {lab_pin.sym} 300 1680 0 0 {name=l157 lab=vcm}
C {lab_pin.sym} 340 1710 0 1 {name=l158 lab=xs}
C {lab_pin.sym} 340 1680 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1680 0 0 {name=Ms5 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1650 0 1 {name=l160 lab=xs}
C {lab_pin.sym} 620 1680 0 0 {name=l161 lab=vb12}
C {lab_pin.sym} 660 1710 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 660 1680 0 1 {name=l163 lab=vss}
T {0.5 uA tail, twice Mnb} 680 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1680 0 0 {name=Ms3 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1650 0 1 {name=l164 lab=ds1}
C {lab_pin.sym} 940 1680 0 0 {name=l165 lab=ds1}
C {lab_pin.sym} 980 1710 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 980 1680 0 1 {name=l167 lab=vdd}
T {load mirror, density of M6s for low offset} 1000 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1680 0 0 {name=Ms4 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1650 0 1 {name=l168 lab=ds2}
C {lab_pin.sym} 1260 1680 0 0 {name=l169 lab=ds1}
C {lab_pin.sym} 1300 1710 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 1300 1680 0 1 {name=l171 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1920 0 0 {name=M6s W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l172 lab=sense}
C {lab_pin.sym} -20 1920 0 0 {name=l173 lab=ds2}
C {lab_pin.sym} 20 1950 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l175 lab=vdd}
T {sense source, strong inversion so that M7s copies it within 1 %} 40 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1920 0 0 {name=M12s W=0.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1890 0 1 {name=l176 lab=sense}
C {lab_pin.sym} 300 1920 0 0 {name=l177 lab=g12s}
C {lab_pin.sym} 340 1950 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 340 1920 0 1 {name=l179 lab=vss}
T {sense sink, 0.25 uA quiescent, strong inversion} 360 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1920 0 0 {name=M7s W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1890 0 1 {name=l180 lab=out}
C {lab_pin.sym} 620 1920 0 0 {name=l181 lab=ds2}
C {lab_pin.sym} 660 1950 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 660 1920 0 1 {name=l183 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 1920 0 0 {name=M13s W=0.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1890 0 1 {name=l184 lab=out}
C {lab_pin.sym} 940 1920 0 0 {name=l185 lab=g12s}
C {lab_pin.sym} 980 1950 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 980 1920 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1920 0 0 {name=Cas W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l188 lab=g12s}
C {lab_pin.sym} 1280 1950 0 1 {name=l189 lab=ds2}
T {class AB coupling, as Cab} 1300 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1920 0 0 {name=Ccs W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 1890 0 1 {name=l190 lab=sense}
C {lab_pin.sym} 1600 1950 0 1 {name=l191 lab=czs}
T {sense loop Miller, 0.2 pF} 1620 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 1920 0 0 {name=Rzs W=0.35 L=100 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1920 1890 0 1 {name=l192 lab=czs}
C {lab_pin.sym} 1920 1950 0 1 {name=l193 lab=ds2}
C {lab_pin.sym} 1900 1920 0 0 {name=l194 lab=vss}
T {about 100 kOhm, moves the zero of Ccs into the left half plane} 1940 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2160 0 0 {name=Minvp W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l195 lab=porb}
C {lab_pin.sym} -20 2160 0 0 {name=l196 lab=por}
C {lab_pin.sym} 20 2190 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 20 2160 0 1 {name=l198 lab=vdd}
T {por inverter for the switches} 40 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2160 0 0 {name=Minvn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2130 0 1 {name=l199 lab=porb}
C {lab_pin.sym} 300 2160 0 0 {name=l200 lab=por}
C {lab_pin.sym} 340 2190 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 340 2160 0 1 {name=l202 lab=vss}
C {capa.sym} 0 2400 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 0 2370 0 1 {name=l203 lab=outr}
C {lab_pin.sym} 0 2430 0 1 {name=l204 lab=vss}
T {wire and plate estimates, replaced by extraction once drawn} 20 2440 0 0 0.2 0.2 {}
C {capa.sym} 320 2400 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 320 2370 0 1 {name=l205 lab=sense}
C {lab_pin.sym} 320 2430 0 1 {name=l206 lab=vss}
C {capa.sym} 640 2400 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 640 2370 0 1 {name=l207 lab=out}
C {lab_pin.sym} 640 2430 0 1 {name=l208 lab=vss}
C {capa.sym} 960 2400 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 960 2370 0 1 {name=l209 lab=g1}
C {lab_pin.sym} 960 2430 0 1 {name=l210 lab=vss}
C {capa.sym} 1280 2400 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 1280 2370 0 1 {name=l211 lab=g2}
C {lab_pin.sym} 1280 2430 0 1 {name=l212 lab=vss}
C {capa.sym} 1600 2400 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 1600 2370 0 1 {name=l213 lab=d2}
C {lab_pin.sym} 1600 2430 0 1 {name=l214 lab=vss}
C {capa.sym} 0 2640 0 0 {name=Cbp1 m=1 value=6f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 0 2610 0 1 {name=l215 lab=inp1}
C {lab_pin.sym} 0 2670 0 1 {name=l216 lab=vss}
T {bottom plates of Ci, 250 um2 and 63 um of metal3} 20 2680 0 0 0.2 0.2 {}
C {capa.sym} 320 2640 0 0 {name=Cbp2 m=1 value=6f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 320 2610 0 1 {name=l217 lab=inp2}
C {lab_pin.sym} 320 2670 0 1 {name=l218 lab=vss}
C {capa.sym} 640 2640 0 0 {name=Cbp3 m=1 value=6f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 640 2610 0 1 {name=l219 lab=inn}
C {lab_pin.sym} 640 2670 0 1 {name=l220 lab=vss}
C {capa.sym} 960 2640 0 0 {name=Cbp4 m=1 value=6f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 960 2610 0 1 {name=l221 lab=fb}
C {lab_pin.sym} 960 2670 0 1 {name=l222 lab=vss}
C {capa.sym} 1280 2640 0 0 {name=Cbp5 m=1 value=3f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 1280 2610 0 1 {name=l223 lab=d2}
C {lab_pin.sym} 1280 2670 0 1 {name=l224 lab=vss}
T {bottom plate of Cab} 1300 2680 0 0 0.2 0.2 {}
C {capa.sym} 1600 2640 0 0 {name=Cbp6 m=1 value=3f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 1600 2610 0 1 {name=l225 lab=ds2}
C {lab_pin.sym} 1600 2670 0 1 {name=l226 lab=vss}
T {bottom plate of Cas} 1620 2680 0 0 0.2 0.2 {}
C {capa.sym} 1920 2640 0 0 {name=Cbp7 m=1 value=3f footprint=1206 device="parasitic estimate"}
C {lab_pin.sym} 1920 2610 0 1 {name=l227 lab=cz}
C {lab_pin.sym} 1920 2670 0 1 {name=l228 lab=vss}
T {bottom plate of Cc} 1940 2680 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p3 lab=ib}
C {iopin.sym} -300 90 0 0 {name=p4 lab=vcm}
C {ipin.sym} -300 120 0 0 {name=p5 lab=por}
C {iopin.sym} -300 150 0 0 {name=p6 lab=inp1}
C {iopin.sym} -300 180 0 0 {name=p7 lab=inp2}
C {iopin.sym} -300 210 0 0 {name=p8 lab=inn}
C {iopin.sym} -300 240 0 0 {name=p9 lab=fb}
C {iopin.sym} -300 270 0 0 {name=p10 lab=outr}
C {iopin.sym} -300 300 0 0 {name=p11 lab=sense}
C {iopin.sym} -300 330 0 0 {name=p12 lab=sensefb}
C {iopin.sym} -300 360 0 0 {name=p13 lab=out}
C {iopin.sym} -300 390 0 0 {name=p14 lab=w1}
C {iopin.sym} -300 420 0 0 {name=p15 lab=w2}
C {iopin.sym} -300 450 0 0 {name=p16 lab=w3}
C {iopin.sym} -300 480 0 0 {name=p17 lab=w4}
C {iopin.sym} -300 510 0 0 {name=p18 lab=w5}
C {iopin.sym} -300 540 0 0 {name=p19 lab=w6}
