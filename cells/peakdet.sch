v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peakdet: full-wave peak detector and replica} 0 -160 0 0 0.4 0.4 {}
T {The two detectors share one unit of hold current and conduct only near their own peaks, at about 5.7 times their average,} 0 -270 0 0 0.25 0.25 {}
T {so each detector finger peaks near 2.85 units. The replica matches that density with 6 units in two fingers.} 0 -240 0 0 0.25 0.25 {}
T {R1 is sized from the peakdet bench so that vpk equals vrep at 200 mV peak at tt.} 0 -210 0 0 0.25 0.25 {}
T {The outputs' own centre: RA1 and RA3 average v1 and v3, whose signals cancel, and M12 follows it to cenf, M13 follows vcm to cmf.} 0 -330 0 0 0.25 0.25 {}
T {erramp weighs cenf - cmf against vpk - vrep, so the replica stands on the outputs' centre, not on vcm, whatever the floating-gate offsets.} 0 -300 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ib}
C {iopin.sym} -200 120 0 0 {name=p4 lab=iamp}
C {ipin.sym} -200 160 0 0 {name=p5 lab=v1}
C {ipin.sym} -200 200 0 0 {name=p6 lab=v3}
C {ipin.sym} -200 240 0 0 {name=p7 lab=vcm}
C {opin.sym} -200 280 0 0 {name=p8 lab=vpk}
C {opin.sym} -200 320 0 0 {name=p9 lab=vrep}
C {opin.sym} -200 360 0 0 {name=p10 lab=cenf}
C {opin.sym} -200 400 0 0 {name=p11 lab=cmf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M0 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 170 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode, 0.5 uA} 260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 200 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l5 sig_type=std_logic lab=nd}
C {lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 170 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {about 0.1 uA for the sinks} 620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=M2 L=4 W=8 nf=8 mult=1 ad=1.16 pd=10.32 as=1.45 ps=12.9 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l9 sig_type=std_logic lab=nd}
C {lab_pin.sym} 900 200 0 0 {name=l10 sig_type=std_logic lab=nd}
C {lab_pin.sym} 940 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {eight unit fingers, 13 nA each} 980 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=M3 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l13 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1260 200 0 0 {name=l14 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1300 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {one unit, hold node discharge} 1340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 0 0 {name=M4 L=4 W=3 nf=3 mult=1 ad=0.58 pd=5.16 as=0.58 ps=5.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l17 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1620 200 0 0 {name=l18 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1660 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {three units for the replica} 1700 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M11 L=4 W=3 nf=3 mult=1 ad=0.58 pd=5.16 as=0.58 ps=5.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l21 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1980 200 0 0 {name=l22 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2020 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {three more, not nf=6, which trips a negative Pclm} 2060 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 200 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 200 0 0 {name=l26 sig_type=std_logic lab=v1}
C {lab_pin.sym} 2380 230 0 0 {name=l27 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 2380 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {detector on v1, gate only on the node, L = 2 W = 4 for matching with the replica} 2420 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 200 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 200 0 0 {name=l30 sig_type=std_logic lab=v3}
C {lab_pin.sym} 2740 230 0 0 {name=l31 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 2740 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {detector on v3, matches M5} 2780 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 460 0 0 {name=l34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 490 0 0 {name=l35 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=vss}
T {replica, copy of M5} 260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 460 0 0 {name=M10 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 430 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 460 0 0 {name=l38 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 490 0 0 {name=l39 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 580 460 0 0 {name=l40 sig_type=std_logic lab=vss}
T {second replica copy, not nf=2: that instance trips a negative Pclm in the lvt model} 620 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 460 0 0 {name=M8 L=1 W=32 nf=8 mult=1 ad=4.64 pd=34.32 as=5.8 ps=42.9 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 490 0 0 {name=l41 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 900 460 0 0 {name=l42 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 940 430 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 460 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {diode for the sunk Iamp, wide for matching with M9, whose Vt mismatch sets the amplitude; L = 1 kept, since at L = 8 peakdet's error read 24 mV at ff_hot} 980 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 460 0 0 {name=M9 L=1 W=32 nf=8 mult=1 ad=4.64 pd=34.32 as=5.8 ps=42.9 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l45 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1260 460 0 0 {name=l46 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 1300 430 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 460 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {sources Iamp into Ramp, sized as M8} 1340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 460 0 0 {name=R1 W=1 L=1068 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 430 0 0 {name=l49 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1640 490 0 0 {name=l50 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1620 460 0 0 {name=l51 sig_type=std_logic lab=vss}
T {Ramp, 1 um wide, length sets 200 mV at tt} 1700 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 460 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 430 0 0 {name=l52 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 2000 490 0 0 {name=l53 sig_type=std_logic lab=vss}
T {hold, 5 pF, about 25 mV of ripple} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 720 0 0 {name=RA1 W=0.35 L=1356 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 690 0 0 {name=l54 sig_type=std_logic lab=v1}
C {lab_pin.sym} 200 750 0 0 {name=l55 sig_type=std_logic lab=cen}
C {lab_pin.sym} 180 720 0 0 {name=l56 sig_type=std_logic lab=vss}
T {about 10 MOhm from v1 to the centre node; v1 is OTA4's driven outR} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 560 720 0 0 {name=RA3 W=0.35 L=1356 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 690 0 0 {name=l57 sig_type=std_logic lab=v3}
C {lab_pin.sym} 560 750 0 0 {name=l58 sig_type=std_logic lab=cen}
C {lab_pin.sym} 540 720 0 0 {name=l59 sig_type=std_logic lab=vss}
T {matches RA1; loads C2 with about 0.1 uS, some 3% of an OTA's Gm, which the loop takes up} 620 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 720 0 0 {name=M12 L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 690 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 720 0 0 {name=l61 sig_type=std_logic lab=cen}
C {lab_pin.sym} 940 750 0 0 {name=l62 sig_type=std_logic lab=cenf}
C {lab_pin.sym} 940 720 0 0 {name=l63 sig_type=std_logic lab=vss}
T {centre follower, L = 4 W = 8 for matching with M13, whose difference sets the amplitude} 980 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 720 0 0 {name=M13 L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 720 0 0 {name=l65 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1300 750 0 0 {name=l66 sig_type=std_logic lab=cmf}
C {lab_pin.sym} 1300 720 0 0 {name=l67 sig_type=std_logic lab=vss}
T {vcm follower, copy of M12} 1340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 720 0 0 {name=M14 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 690 0 0 {name=l68 sig_type=std_logic lab=cenf}
C {lab_pin.sym} 1620 720 0 0 {name=l69 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1660 750 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 720 0 0 {name=l71 sig_type=std_logic lab=vss}
T {one unit for M12} 1700 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 720 0 0 {name=M15 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l72 sig_type=std_logic lab=cmf}
C {lab_pin.sym} 1980 720 0 0 {name=l73 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2020 750 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 720 0 0 {name=l75 sig_type=std_logic lab=vss}
T {one unit for M13} 2060 740 0 0 0.2 0.2 {}
