v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p4 lab=por}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ck}
C {ipin.sym} -400 200 0 0 {name=p7 lab=v1}
C {opin.sym} -400 240 0 0 {name=p6 lab=rst}
T {timers} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA1 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sa}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {stacked with MA2: L 32 off the por diode, about 2.5 nA} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MA2 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=sa}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=ta}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CA W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=ta}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {CKOUT low timer, 3.3 pF: 0.6 to 1.3 ms to the NOR threshold over the corners} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MB1 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=sb}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MB2 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=sb}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=tb}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CB W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=tb}
C {lab_pin.sym} 1500 30 0 0 {name=l20 lab=vss}
T {CKOUT high timer} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MRA1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l21 lab=ta}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MRA2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l25 lab=ta}
C {lab_pin.sym} 280 250 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 320 280 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MRB1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l29 lab=tb}
C {lab_pin.sym} 580 250 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 620 280 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MRB2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l33 lab=tb}
C {lab_pin.sym} 880 250 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 920 280 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l36 lab=vss}
T {L 1 keeps the off leakage far below the charging current at 85 C} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MC1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1220 280 0 1 {name=l39 lab=ckb}
C {lab_pin.sym} 1220 250 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MC2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l41 lab=ckb}
C {lab_pin.sym} 1480 250 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1520 280 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l44 lab=vss}
T {CKOUT inverter, L 0.5 like the rest of the logic to keep the leakage at ff and 85 C small} 1140 310 0 0 0.2 0.2 {}
T {any timer past the threshold} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MN1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=ta}
C {lab_pin.sym} 20 530 0 1 {name=l47 lab=nor_mid}
C {lab_pin.sym} 20 500 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MN2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l49 lab=nor_mid}
C {lab_pin.sym} 280 500 0 0 {name=l50 lab=tb}
C {lab_pin.sym} 320 530 0 1 {name=l51 lab=nor_low}
C {lab_pin.sym} 320 500 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MN3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l53 lab=idle}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=ta}
C {lab_pin.sym} 620 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MN4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l57 lab=idle}
C {lab_pin.sym} 880 500 0 0 {name=l58 lab=tb}
C {lab_pin.sym} 920 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l60 lab=vss}
T {three-input NOR at L 1, since its inputs ramp slowly} -60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MS1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l61 lab=stack_n}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=idle}
C {lab_pin.sym} 1220 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MS2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l65 lab=trip}
C {lab_pin.sym} 1480 500 0 0 {name=l66 lab=idle}
C {lab_pin.sym} 1520 530 0 1 {name=l67 lab=stack_n}
C {lab_pin.sym} 1520 500 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MS3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l70 lab=trip}
C {lab_pin.sym} 1820 530 0 1 {name=l71 lab=stack_n}
C {lab_pin.sym} 1820 500 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MS4 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2080 500 0 0 {name=l74 lab=idle}
C {lab_pin.sym} 2120 530 0 1 {name=l75 lab=stack_p}
C {lab_pin.sym} 2120 500 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=MS5 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l77 lab=stack_p}
C {lab_pin.sym} 2380 500 0 0 {name=l78 lab=idle}
C {lab_pin.sym} 2420 530 0 1 {name=l79 lab=trip}
C {lab_pin.sym} 2420 500 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 500 0 0 {name=MS6 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l81 lab=stack_p}
C {lab_pin.sym} 2680 500 0 0 {name=l82 lab=trip}
C {lab_pin.sym} 2720 530 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2720 500 0 1 {name=l84 lab=vdd}
T {Schmitt trigger, so that trip snaps although idle falls slowly} 1140 560 0 0 0.2 0.2 {}
T {restart pulse} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=MQ1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 20 780 0 1 {name=l87 lab=hold}
C {lab_pin.sym} 20 750 0 1 {name=l88 lab=vdd}
T {about 10 nA, as the por timer} -60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MQ2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l89 lab=hold}
C {lab_pin.sym} 280 750 0 0 {name=l90 lab=trip}
C {lab_pin.sym} 320 780 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l92 lab=vss}
T {empties CQ within tens of nanoseconds of a trip} 240 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 750 0 0 {name=CQ W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l93 lab=hold}
C {lab_pin.sym} 600 780 0 0 {name=l94 lab=vss}
T {about 0.5 pF, a pulse of 23 to 41 us} 540 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MP1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 880 750 0 0 {name=l96 lab=hold}
C {lab_pin.sym} 920 780 0 1 {name=l97 lab=pulse}
C {lab_pin.sym} 920 750 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MP2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l99 lab=pulse}
C {lab_pin.sym} 1180 750 0 0 {name=l100 lab=hold}
C {lab_pin.sym} 1220 780 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1220 750 0 1 {name=l102 lab=vss}
T {inverter at L 1 on the slow ramp of hold} 840 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=MO1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1480 750 0 0 {name=l104 lab=por}
C {lab_pin.sym} 1520 780 0 1 {name=l105 lab=or_mid}
C {lab_pin.sym} 1520 750 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=MO2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l107 lab=or_mid}
C {lab_pin.sym} 1780 750 0 0 {name=l108 lab=pulse}
C {lab_pin.sym} 1820 780 0 1 {name=l109 lab=rstb}
C {lab_pin.sym} 1820 750 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=MO3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l111 lab=rstb}
C {lab_pin.sym} 2080 750 0 0 {name=l112 lab=por}
C {lab_pin.sym} 2120 780 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2120 750 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 750 0 0 {name=MO4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 720 0 1 {name=l115 lab=rstb}
C {lab_pin.sym} 2380 750 0 0 {name=l116 lab=pulse}
C {lab_pin.sym} 2420 780 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2420 750 0 1 {name=l118 lab=vss}
T {por or pulse} 1440 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 750 0 0 {name=MO5 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 720 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2680 750 0 0 {name=l120 lab=rstb}
C {lab_pin.sym} 2720 780 0 1 {name=l121 lab=rst}
C {lab_pin.sym} 2720 750 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 750 0 0 {name=MO6 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l123 lab=rst}
C {lab_pin.sym} 2980 750 0 0 {name=l124 lab=rstb}
C {lab_pin.sym} 3020 780 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 3020 750 0 1 {name=l126 lab=vss}
T {drives the por inputs of the four OTAs and erramp} 2640 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=MN5 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l201 lab=nor_low}
C {lab_pin.sym} 1780 250 0 0 {name=l202 lab=tc}
C {lab_pin.sym} 1820 280 0 1 {name=l203 lab=idle}
C {lab_pin.sym} 1820 250 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=MN6 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l205 lab=idle}
C {lab_pin.sym} 2080 250 0 0 {name=l206 lab=tc}
C {lab_pin.sym} 2120 280 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2120 250 0 1 {name=l208 lab=vss}
T {third NOR input, the latched-state timer} 1740 310 0 0 0.2 0.2 {}
T {latched state: v1 held low with CKOUT low} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MF1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l209 lab=v1_low}
C {lab_pin.sym} -20 1000 0 0 {name=l210 lab=v1}
C {lab_pin.sym} 20 1030 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l212 lab=vss}
T {outsinks MF2 unless v1 is below about 0.5 V} -60 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=MF2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l214 lab=ib}
C {lab_pin.sym} 320 1030 0 1 {name=l215 lab=v1_low}
C {lab_pin.sym} 320 1000 0 1 {name=l216 lab=vdd}
T {about 10 nA} 240 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MF3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l218 lab=v1_low}
C {lab_pin.sym} 620 1030 0 1 {name=l219 lab=v1_ok}
C {lab_pin.sym} 620 1000 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MF4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l221 lab=v1_ok}
C {lab_pin.sym} 880 1000 0 0 {name=l222 lab=v1_low}
C {lab_pin.sym} 920 1030 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l224 lab=vss}
T {inverter} 540 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MF5 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l226 lab=ib}
C {lab_pin.sym} 1220 1030 0 1 {name=l227 lab=tc}
C {lab_pin.sym} 1220 1000 0 1 {name=l228 lab=vdd}
T {about 10 nA} 1140 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=CC W=19 L=19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l229 lab=tc}
C {lab_pin.sym} 1500 1030 0 0 {name=l230 lab=vss}
T {about 0.75 pF, 31 to 58 us, several times the 10 us half period} 1440 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MF6 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l231 lab=tc}
C {lab_pin.sym} 1780 1000 0 0 {name=l232 lab=ck}
C {lab_pin.sym} 1820 1030 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l234 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MF7 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l235 lab=tc}
C {lab_pin.sym} 2080 1000 0 0 {name=l236 lab=v1_ok}
C {lab_pin.sym} 2120 1030 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 2120 1000 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MF8 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l239 lab=tc}
C {lab_pin.sym} 2380 1000 0 0 {name=l240 lab=rst}
C {lab_pin.sym} 2420 1030 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 2420 1000 0 1 {name=l242 lab=vss}
T {cleared while CKOUT is high, v1 is above the threshold, or rst is high} 1740 1060 0 0 0.2 0.2 {}
