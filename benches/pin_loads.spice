* Pin loads of the whole-circuit benches, shared by osc and testmode
* Each output drives 2 pF and a user's demodulator switch onto 1 pF. The switches are
* clocked from CKOUT through inverters on the bench supply: VOUT1 and VOUT3 sample while
* CKOUT is high, VOUT2 while it is low, so its switch closes at the positive peak of VOUT2.

.subckt pin_loads vout1 vout2 vout3 ckout bench vss

* demodulator clock
cckout ckout vss 1p
xckbn ckb ckout vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckbp ckb ckout bench bench sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckn ck ckb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp ck ckb bench bench sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs
cout1 vout1 vss 2p
xs1n vout1 ck hold1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p vout1 ckb hold1 bench sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
chold1 hold1 vss 1p
cout2 vout2 vss 2p
xs2n vout2 ckb hold2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p vout2 ck hold2 bench sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
chold2 hold2 vss 1p
cout3 vout3 vss 2p
xs3n vout3 ck hold3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p vout3 ckb hold3 bench sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
chold3 hold3 vss 1p
.ends pin_loads
