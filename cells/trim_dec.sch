v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static 4-to-16 trim decoder of kit standard cells. Code k = trim3..trim0 drives sel(k) high and selb(k) low.} -900 -400 0 0 0.3 0.3 {}
T {Every pin is buffered once, so a pin driven through 1 kOhm sees one inverter input.} -900 -360 0 0 0.25 0.25 {}
C {iopin.sym} -900 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -260 0 0 {name=p3 lab=trim0}
C {ipin.sym} -900 -240 0 0 {name=p4 lab=trim1}
C {ipin.sym} -900 -220 0 0 {name=p5 lab=trim2}
C {ipin.sym} -900 -200 0 0 {name=p6 lab=trim3}
C {opin.sym} -820 -300 0 0 {name=p7 lab=sel0}
C {opin.sym} -820 -280 0 0 {name=p8 lab=sel1}
C {opin.sym} -820 -260 0 0 {name=p9 lab=sel2}
C {opin.sym} -820 -240 0 0 {name=p10 lab=sel3}
C {opin.sym} -820 -220 0 0 {name=p11 lab=sel4}
C {opin.sym} -820 -200 0 0 {name=p12 lab=sel5}
C {opin.sym} -820 -180 0 0 {name=p13 lab=sel6}
C {opin.sym} -820 -160 0 0 {name=p14 lab=sel7}
C {opin.sym} -820 -140 0 0 {name=p15 lab=sel8}
C {opin.sym} -820 -120 0 0 {name=p16 lab=sel9}
C {opin.sym} -820 -100 0 0 {name=p17 lab=sel10}
C {opin.sym} -820 -80 0 0 {name=p18 lab=sel11}
C {opin.sym} -820 -60 0 0 {name=p19 lab=sel12}
C {opin.sym} -820 -40 0 0 {name=p20 lab=sel13}
C {opin.sym} -820 -20 0 0 {name=p21 lab=sel14}
C {opin.sym} -820 0 0 0 {name=p22 lab=sel15}
C {opin.sym} -720 -300 0 0 {name=p23 lab=selb0}
C {opin.sym} -720 -280 0 0 {name=p24 lab=selb1}
C {opin.sym} -720 -260 0 0 {name=p25 lab=selb2}
C {opin.sym} -720 -240 0 0 {name=p26 lab=selb3}
C {opin.sym} -720 -220 0 0 {name=p27 lab=selb4}
C {opin.sym} -720 -200 0 0 {name=p28 lab=selb5}
C {opin.sym} -720 -180 0 0 {name=p29 lab=selb6}
C {opin.sym} -720 -160 0 0 {name=p30 lab=selb7}
C {opin.sym} -720 -140 0 0 {name=p31 lab=selb8}
C {opin.sym} -720 -120 0 0 {name=p32 lab=selb9}
C {opin.sym} -720 -100 0 0 {name=p33 lab=selb10}
C {opin.sym} -720 -80 0 0 {name=p34 lab=selb11}
C {opin.sym} -720 -60 0 0 {name=p35 lab=selb12}
C {opin.sym} -720 -40 0 0 {name=p36 lab=selb13}
C {opin.sym} -720 -20 0 0 {name=p37 lab=selb14}
C {opin.sym} -720 0 0 0 {name=p38 lab=selb15}
T {pin buffers: inv_1, the smallest, because the pins are static} -660 100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -600 200 0 0 {name=xinv0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -640 200 0 0 {name=lin0a lab=trim0}
C {lab_pin.sym} -560 200 0 1 {name=lin0b lab=trim0_inv}
C {sky130_stdcells/inv_1.sym} -400 200 0 0 {name=xbuf0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 200 0 0 {name=lin0c lab=trim0_inv}
C {lab_pin.sym} -360 200 0 1 {name=lin0d lab=trim0_buf}
C {sky130_stdcells/inv_1.sym} -600 400 0 0 {name=xinv1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -640 400 0 0 {name=lin1a lab=trim1}
C {lab_pin.sym} -560 400 0 1 {name=lin1b lab=trim1_inv}
C {sky130_stdcells/inv_1.sym} -400 400 0 0 {name=xbuf1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 400 0 0 {name=lin1c lab=trim1_inv}
C {lab_pin.sym} -360 400 0 1 {name=lin1d lab=trim1_buf}
C {sky130_stdcells/inv_1.sym} -600 600 0 0 {name=xinv2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -640 600 0 0 {name=lin2a lab=trim2}
C {lab_pin.sym} -560 600 0 1 {name=lin2b lab=trim2_inv}
C {sky130_stdcells/inv_1.sym} -400 600 0 0 {name=xbuf2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 600 0 0 {name=lin2c lab=trim2_inv}
C {lab_pin.sym} -360 600 0 1 {name=lin2d lab=trim2_buf}
C {sky130_stdcells/inv_1.sym} -600 800 0 0 {name=xinv3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -640 800 0 0 {name=lin3a lab=trim3}
C {lab_pin.sym} -560 800 0 1 {name=lin3b lab=trim3_inv}
C {sky130_stdcells/inv_1.sym} -400 800 0 0 {name=xbuf3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 800 0 0 {name=lin3c lab=trim3_inv}
C {lab_pin.sym} -360 800 0 1 {name=lin3d lab=trim3_buf}
T {each code: nand4_1 and inv_1, smallest size for static outputs, and 10 fF of estimated wire load on sel and selb} 0 -150 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 0 0 0 0 {name=xnand0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -60 0 0 {name=l0a lab=trim0_inv}
C {lab_pin.sym} -60 -20 0 0 {name=l0b lab=trim1_inv}
C {lab_pin.sym} -60 20 0 0 {name=l0c lab=trim2_inv}
C {lab_pin.sym} -60 60 0 0 {name=l0d lab=trim3_inv}
C {lab_pin.sym} 60 0 0 1 {name=l0y lab=selb0}
C {sky130_stdcells/inv_1.sym} 200 0 0 0 {name=xsel0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 0 0 0 {name=l0i lab=selb0}
C {lab_pin.sym} 240 0 0 1 {name=l0o lab=sel0}
C {capa.sym} 100 60 0 0 {name=Cwire_selb0 m=1 value=10f}
C {lab_pin.sym} 100 30 0 0 {name=l0p lab=selb0}
C {lab_pin.sym} 100 90 0 0 {name=l0q lab=vss}
C {capa.sym} 300 60 0 0 {name=Cwire_sel0 m=1 value=10f}
C {lab_pin.sym} 300 30 0 0 {name=l0r lab=sel0}
C {lab_pin.sym} 300 90 0 0 {name=l0s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 200 0 0 {name=xnand1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 140 0 0 {name=l1a lab=trim0_buf}
C {lab_pin.sym} -60 180 0 0 {name=l1b lab=trim1_inv}
C {lab_pin.sym} -60 220 0 0 {name=l1c lab=trim2_inv}
C {lab_pin.sym} -60 260 0 0 {name=l1d lab=trim3_inv}
C {lab_pin.sym} 60 200 0 1 {name=l1y lab=selb1}
C {sky130_stdcells/inv_1.sym} 200 200 0 0 {name=xsel1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 200 0 0 {name=l1i lab=selb1}
C {lab_pin.sym} 240 200 0 1 {name=l1o lab=sel1}
C {capa.sym} 100 260 0 0 {name=Cwire_selb1 m=1 value=10f}
C {lab_pin.sym} 100 230 0 0 {name=l1p lab=selb1}
C {lab_pin.sym} 100 290 0 0 {name=l1q lab=vss}
C {capa.sym} 300 260 0 0 {name=Cwire_sel1 m=1 value=10f}
C {lab_pin.sym} 300 230 0 0 {name=l1r lab=sel1}
C {lab_pin.sym} 300 290 0 0 {name=l1s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 400 0 0 {name=xnand2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 340 0 0 {name=l2a lab=trim0_inv}
C {lab_pin.sym} -60 380 0 0 {name=l2b lab=trim1_buf}
C {lab_pin.sym} -60 420 0 0 {name=l2c lab=trim2_inv}
C {lab_pin.sym} -60 460 0 0 {name=l2d lab=trim3_inv}
C {lab_pin.sym} 60 400 0 1 {name=l2y lab=selb2}
C {sky130_stdcells/inv_1.sym} 200 400 0 0 {name=xsel2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 400 0 0 {name=l2i lab=selb2}
C {lab_pin.sym} 240 400 0 1 {name=l2o lab=sel2}
C {capa.sym} 100 460 0 0 {name=Cwire_selb2 m=1 value=10f}
C {lab_pin.sym} 100 430 0 0 {name=l2p lab=selb2}
C {lab_pin.sym} 100 490 0 0 {name=l2q lab=vss}
C {capa.sym} 300 460 0 0 {name=Cwire_sel2 m=1 value=10f}
C {lab_pin.sym} 300 430 0 0 {name=l2r lab=sel2}
C {lab_pin.sym} 300 490 0 0 {name=l2s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 600 0 0 {name=xnand3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 540 0 0 {name=l3a lab=trim0_buf}
C {lab_pin.sym} -60 580 0 0 {name=l3b lab=trim1_buf}
C {lab_pin.sym} -60 620 0 0 {name=l3c lab=trim2_inv}
C {lab_pin.sym} -60 660 0 0 {name=l3d lab=trim3_inv}
C {lab_pin.sym} 60 600 0 1 {name=l3y lab=selb3}
C {sky130_stdcells/inv_1.sym} 200 600 0 0 {name=xsel3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 600 0 0 {name=l3i lab=selb3}
C {lab_pin.sym} 240 600 0 1 {name=l3o lab=sel3}
C {capa.sym} 100 660 0 0 {name=Cwire_selb3 m=1 value=10f}
C {lab_pin.sym} 100 630 0 0 {name=l3p lab=selb3}
C {lab_pin.sym} 100 690 0 0 {name=l3q lab=vss}
C {capa.sym} 300 660 0 0 {name=Cwire_sel3 m=1 value=10f}
C {lab_pin.sym} 300 630 0 0 {name=l3r lab=sel3}
C {lab_pin.sym} 300 690 0 0 {name=l3s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 800 0 0 {name=xnand4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 740 0 0 {name=l4a lab=trim0_inv}
C {lab_pin.sym} -60 780 0 0 {name=l4b lab=trim1_inv}
C {lab_pin.sym} -60 820 0 0 {name=l4c lab=trim2_buf}
C {lab_pin.sym} -60 860 0 0 {name=l4d lab=trim3_inv}
C {lab_pin.sym} 60 800 0 1 {name=l4y lab=selb4}
C {sky130_stdcells/inv_1.sym} 200 800 0 0 {name=xsel4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 800 0 0 {name=l4i lab=selb4}
C {lab_pin.sym} 240 800 0 1 {name=l4o lab=sel4}
C {capa.sym} 100 860 0 0 {name=Cwire_selb4 m=1 value=10f}
C {lab_pin.sym} 100 830 0 0 {name=l4p lab=selb4}
C {lab_pin.sym} 100 890 0 0 {name=l4q lab=vss}
C {capa.sym} 300 860 0 0 {name=Cwire_sel4 m=1 value=10f}
C {lab_pin.sym} 300 830 0 0 {name=l4r lab=sel4}
C {lab_pin.sym} 300 890 0 0 {name=l4s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 1000 0 0 {name=xnand5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 940 0 0 {name=l5a lab=trim0_buf}
C {lab_pin.sym} -60 980 0 0 {name=l5b lab=trim1_inv}
C {lab_pin.sym} -60 1020 0 0 {name=l5c lab=trim2_buf}
C {lab_pin.sym} -60 1060 0 0 {name=l5d lab=trim3_inv}
C {lab_pin.sym} 60 1000 0 1 {name=l5y lab=selb5}
C {sky130_stdcells/inv_1.sym} 200 1000 0 0 {name=xsel5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 1000 0 0 {name=l5i lab=selb5}
C {lab_pin.sym} 240 1000 0 1 {name=l5o lab=sel5}
C {capa.sym} 100 1060 0 0 {name=Cwire_selb5 m=1 value=10f}
C {lab_pin.sym} 100 1030 0 0 {name=l5p lab=selb5}
C {lab_pin.sym} 100 1090 0 0 {name=l5q lab=vss}
C {capa.sym} 300 1060 0 0 {name=Cwire_sel5 m=1 value=10f}
C {lab_pin.sym} 300 1030 0 0 {name=l5r lab=sel5}
C {lab_pin.sym} 300 1090 0 0 {name=l5s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 1200 0 0 {name=xnand6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 1140 0 0 {name=l6a lab=trim0_inv}
C {lab_pin.sym} -60 1180 0 0 {name=l6b lab=trim1_buf}
C {lab_pin.sym} -60 1220 0 0 {name=l6c lab=trim2_buf}
C {lab_pin.sym} -60 1260 0 0 {name=l6d lab=trim3_inv}
C {lab_pin.sym} 60 1200 0 1 {name=l6y lab=selb6}
C {sky130_stdcells/inv_1.sym} 200 1200 0 0 {name=xsel6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 1200 0 0 {name=l6i lab=selb6}
C {lab_pin.sym} 240 1200 0 1 {name=l6o lab=sel6}
C {capa.sym} 100 1260 0 0 {name=Cwire_selb6 m=1 value=10f}
C {lab_pin.sym} 100 1230 0 0 {name=l6p lab=selb6}
C {lab_pin.sym} 100 1290 0 0 {name=l6q lab=vss}
C {capa.sym} 300 1260 0 0 {name=Cwire_sel6 m=1 value=10f}
C {lab_pin.sym} 300 1230 0 0 {name=l6r lab=sel6}
C {lab_pin.sym} 300 1290 0 0 {name=l6s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 1400 0 0 {name=xnand7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 1340 0 0 {name=l7a lab=trim0_buf}
C {lab_pin.sym} -60 1380 0 0 {name=l7b lab=trim1_buf}
C {lab_pin.sym} -60 1420 0 0 {name=l7c lab=trim2_buf}
C {lab_pin.sym} -60 1460 0 0 {name=l7d lab=trim3_inv}
C {lab_pin.sym} 60 1400 0 1 {name=l7y lab=selb7}
C {sky130_stdcells/inv_1.sym} 200 1400 0 0 {name=xsel7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 1400 0 0 {name=l7i lab=selb7}
C {lab_pin.sym} 240 1400 0 1 {name=l7o lab=sel7}
C {capa.sym} 100 1460 0 0 {name=Cwire_selb7 m=1 value=10f}
C {lab_pin.sym} 100 1430 0 0 {name=l7p lab=selb7}
C {lab_pin.sym} 100 1490 0 0 {name=l7q lab=vss}
C {capa.sym} 300 1460 0 0 {name=Cwire_sel7 m=1 value=10f}
C {lab_pin.sym} 300 1430 0 0 {name=l7r lab=sel7}
C {lab_pin.sym} 300 1490 0 0 {name=l7s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 1600 0 0 {name=xnand8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 1540 0 0 {name=l8a lab=trim0_inv}
C {lab_pin.sym} -60 1580 0 0 {name=l8b lab=trim1_inv}
C {lab_pin.sym} -60 1620 0 0 {name=l8c lab=trim2_inv}
C {lab_pin.sym} -60 1660 0 0 {name=l8d lab=trim3_buf}
C {lab_pin.sym} 60 1600 0 1 {name=l8y lab=selb8}
C {sky130_stdcells/inv_1.sym} 200 1600 0 0 {name=xsel8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 1600 0 0 {name=l8i lab=selb8}
C {lab_pin.sym} 240 1600 0 1 {name=l8o lab=sel8}
C {capa.sym} 100 1660 0 0 {name=Cwire_selb8 m=1 value=10f}
C {lab_pin.sym} 100 1630 0 0 {name=l8p lab=selb8}
C {lab_pin.sym} 100 1690 0 0 {name=l8q lab=vss}
C {capa.sym} 300 1660 0 0 {name=Cwire_sel8 m=1 value=10f}
C {lab_pin.sym} 300 1630 0 0 {name=l8r lab=sel8}
C {lab_pin.sym} 300 1690 0 0 {name=l8s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 1800 0 0 {name=xnand9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 1740 0 0 {name=l9a lab=trim0_buf}
C {lab_pin.sym} -60 1780 0 0 {name=l9b lab=trim1_inv}
C {lab_pin.sym} -60 1820 0 0 {name=l9c lab=trim2_inv}
C {lab_pin.sym} -60 1860 0 0 {name=l9d lab=trim3_buf}
C {lab_pin.sym} 60 1800 0 1 {name=l9y lab=selb9}
C {sky130_stdcells/inv_1.sym} 200 1800 0 0 {name=xsel9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 1800 0 0 {name=l9i lab=selb9}
C {lab_pin.sym} 240 1800 0 1 {name=l9o lab=sel9}
C {capa.sym} 100 1860 0 0 {name=Cwire_selb9 m=1 value=10f}
C {lab_pin.sym} 100 1830 0 0 {name=l9p lab=selb9}
C {lab_pin.sym} 100 1890 0 0 {name=l9q lab=vss}
C {capa.sym} 300 1860 0 0 {name=Cwire_sel9 m=1 value=10f}
C {lab_pin.sym} 300 1830 0 0 {name=l9r lab=sel9}
C {lab_pin.sym} 300 1890 0 0 {name=l9s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 2000 0 0 {name=xnand10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 1940 0 0 {name=l10a lab=trim0_inv}
C {lab_pin.sym} -60 1980 0 0 {name=l10b lab=trim1_buf}
C {lab_pin.sym} -60 2020 0 0 {name=l10c lab=trim2_inv}
C {lab_pin.sym} -60 2060 0 0 {name=l10d lab=trim3_buf}
C {lab_pin.sym} 60 2000 0 1 {name=l10y lab=selb10}
C {sky130_stdcells/inv_1.sym} 200 2000 0 0 {name=xsel10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 2000 0 0 {name=l10i lab=selb10}
C {lab_pin.sym} 240 2000 0 1 {name=l10o lab=sel10}
C {capa.sym} 100 2060 0 0 {name=Cwire_selb10 m=1 value=10f}
C {lab_pin.sym} 100 2030 0 0 {name=l10p lab=selb10}
C {lab_pin.sym} 100 2090 0 0 {name=l10q lab=vss}
C {capa.sym} 300 2060 0 0 {name=Cwire_sel10 m=1 value=10f}
C {lab_pin.sym} 300 2030 0 0 {name=l10r lab=sel10}
C {lab_pin.sym} 300 2090 0 0 {name=l10s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 2200 0 0 {name=xnand11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 2140 0 0 {name=l11a lab=trim0_buf}
C {lab_pin.sym} -60 2180 0 0 {name=l11b lab=trim1_buf}
C {lab_pin.sym} -60 2220 0 0 {name=l11c lab=trim2_inv}
C {lab_pin.sym} -60 2260 0 0 {name=l11d lab=trim3_buf}
C {lab_pin.sym} 60 2200 0 1 {name=l11y lab=selb11}
C {sky130_stdcells/inv_1.sym} 200 2200 0 0 {name=xsel11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 2200 0 0 {name=l11i lab=selb11}
C {lab_pin.sym} 240 2200 0 1 {name=l11o lab=sel11}
C {capa.sym} 100 2260 0 0 {name=Cwire_selb11 m=1 value=10f}
C {lab_pin.sym} 100 2230 0 0 {name=l11p lab=selb11}
C {lab_pin.sym} 100 2290 0 0 {name=l11q lab=vss}
C {capa.sym} 300 2260 0 0 {name=Cwire_sel11 m=1 value=10f}
C {lab_pin.sym} 300 2230 0 0 {name=l11r lab=sel11}
C {lab_pin.sym} 300 2290 0 0 {name=l11s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 2400 0 0 {name=xnand12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 2340 0 0 {name=l12a lab=trim0_inv}
C {lab_pin.sym} -60 2380 0 0 {name=l12b lab=trim1_inv}
C {lab_pin.sym} -60 2420 0 0 {name=l12c lab=trim2_buf}
C {lab_pin.sym} -60 2460 0 0 {name=l12d lab=trim3_buf}
C {lab_pin.sym} 60 2400 0 1 {name=l12y lab=selb12}
C {sky130_stdcells/inv_1.sym} 200 2400 0 0 {name=xsel12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 2400 0 0 {name=l12i lab=selb12}
C {lab_pin.sym} 240 2400 0 1 {name=l12o lab=sel12}
C {capa.sym} 100 2460 0 0 {name=Cwire_selb12 m=1 value=10f}
C {lab_pin.sym} 100 2430 0 0 {name=l12p lab=selb12}
C {lab_pin.sym} 100 2490 0 0 {name=l12q lab=vss}
C {capa.sym} 300 2460 0 0 {name=Cwire_sel12 m=1 value=10f}
C {lab_pin.sym} 300 2430 0 0 {name=l12r lab=sel12}
C {lab_pin.sym} 300 2490 0 0 {name=l12s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 2600 0 0 {name=xnand13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 2540 0 0 {name=l13a lab=trim0_buf}
C {lab_pin.sym} -60 2580 0 0 {name=l13b lab=trim1_inv}
C {lab_pin.sym} -60 2620 0 0 {name=l13c lab=trim2_buf}
C {lab_pin.sym} -60 2660 0 0 {name=l13d lab=trim3_buf}
C {lab_pin.sym} 60 2600 0 1 {name=l13y lab=selb13}
C {sky130_stdcells/inv_1.sym} 200 2600 0 0 {name=xsel13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 2600 0 0 {name=l13i lab=selb13}
C {lab_pin.sym} 240 2600 0 1 {name=l13o lab=sel13}
C {capa.sym} 100 2660 0 0 {name=Cwire_selb13 m=1 value=10f}
C {lab_pin.sym} 100 2630 0 0 {name=l13p lab=selb13}
C {lab_pin.sym} 100 2690 0 0 {name=l13q lab=vss}
C {capa.sym} 300 2660 0 0 {name=Cwire_sel13 m=1 value=10f}
C {lab_pin.sym} 300 2630 0 0 {name=l13r lab=sel13}
C {lab_pin.sym} 300 2690 0 0 {name=l13s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 2800 0 0 {name=xnand14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 2740 0 0 {name=l14a lab=trim0_inv}
C {lab_pin.sym} -60 2780 0 0 {name=l14b lab=trim1_buf}
C {lab_pin.sym} -60 2820 0 0 {name=l14c lab=trim2_buf}
C {lab_pin.sym} -60 2860 0 0 {name=l14d lab=trim3_buf}
C {lab_pin.sym} 60 2800 0 1 {name=l14y lab=selb14}
C {sky130_stdcells/inv_1.sym} 200 2800 0 0 {name=xsel14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 2800 0 0 {name=l14i lab=selb14}
C {lab_pin.sym} 240 2800 0 1 {name=l14o lab=sel14}
C {capa.sym} 100 2860 0 0 {name=Cwire_selb14 m=1 value=10f}
C {lab_pin.sym} 100 2830 0 0 {name=l14p lab=selb14}
C {lab_pin.sym} 100 2890 0 0 {name=l14q lab=vss}
C {capa.sym} 300 2860 0 0 {name=Cwire_sel14 m=1 value=10f}
C {lab_pin.sym} 300 2830 0 0 {name=l14r lab=sel14}
C {lab_pin.sym} 300 2890 0 0 {name=l14s lab=vss}
C {sky130_stdcells/nand4_1.sym} 0 3000 0 0 {name=xnand15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 2940 0 0 {name=l15a lab=trim0_buf}
C {lab_pin.sym} -60 2980 0 0 {name=l15b lab=trim1_buf}
C {lab_pin.sym} -60 3020 0 0 {name=l15c lab=trim2_buf}
C {lab_pin.sym} -60 3060 0 0 {name=l15d lab=trim3_buf}
C {lab_pin.sym} 60 3000 0 1 {name=l15y lab=selb15}
C {sky130_stdcells/inv_1.sym} 200 3000 0 0 {name=xsel15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 3000 0 0 {name=l15i lab=selb15}
C {lab_pin.sym} 240 3000 0 1 {name=l15o lab=sel15}
C {capa.sym} 100 3060 0 0 {name=Cwire_selb15 m=1 value=10f}
C {lab_pin.sym} 100 3030 0 0 {name=l15p lab=selb15}
C {lab_pin.sym} 100 3090 0 0 {name=l15q lab=vss}
C {capa.sym} 300 3060 0 0 {name=Cwire_sel15 m=1 value=10f}
C {lab_pin.sym} 300 3030 0 0 {name=l15r lab=sel15}
C {lab_pin.sym} 300 3090 0 0 {name=l15s lab=vss}
