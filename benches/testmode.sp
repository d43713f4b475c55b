nenquad testmode: serial count of the whole circuit against the frequency measured in ngspice

* The top cell brings the co-simulated logic in, and $ROOT in its path only works through an include.
.include ../spice/nenquad.spice

.param tbit=250n
.param ton=2.5m
.param tload={ton-124n}
.param tedge=2n
.csparam tstop={ton+300u}
.csparam tsave={ton-10u}

* supply and bias
vvdd VDD 0 pwl(0 0 20u {vdd})
vvss VSS 0 0
vbench bench 0 {vdd}
iibias VDD IBIAS pwl(0 0 20u 1u)
ribias IBIAS VSS 10meg
cibias IBIAS VSS 1p

* trim at the middle code 8
rtrim0 TRIM0 VSS 1k
rtrim1 TRIM1 VSS 1k
rtrim2 TRIM2 VSS 1k
rtrim3 TRIM3 VDD 1k

* tester clock, stopped until the oscillator has settled
vclk clk_drive 0 pulse(0 {vdd} {ton} {tedge} {tedge} 123n {tbit})
rclk clk_drive TM_CLK 1k

vrstn rstn_drive 0 pwl(0 0 {ton-50u} 0 {ton-50u+tedge} {vdd})
rrstn rstn_drive TM_RSTN 1k

* window of 598 to 688 counts (50 kHz within 7%), low bound first and MSB first
* load and sdi change on falling clk edges
vload load_drive 0 pwl(0 0 {tload} 0 {tload+tedge} {vdd} {tload+24*tbit} {vdd} {tload+24*tbit+tedge} 0)
rload load_drive TM_LOAD 1k
vsdi sdi_drive 0 pwl(0 0
+ {tload+2*tbit} 0 {tload+2*tbit+tedge} {vdd} {tload+3*tbit} {vdd} {tload+3*tbit+tedge} 0
+ {tload+5*tbit} 0 {tload+5*tbit+tedge} {vdd} {tload+6*tbit} {vdd} {tload+6*tbit+tedge} 0
+ {tload+7*tbit} 0 {tload+7*tbit+tedge} {vdd} {tload+8*tbit} {vdd} {tload+8*tbit+tedge} 0
+ {tload+9*tbit} 0 {tload+9*tbit+tedge} {vdd} {tload+11*tbit} {vdd} {tload+11*tbit+tedge} 0
+ {tload+14*tbit} 0 {tload+14*tbit+tedge} {vdd} {tload+15*tbit} {vdd} {tload+15*tbit+tedge} 0
+ {tload+16*tbit} 0 {tload+16*tbit+tedge} {vdd} {tload+17*tbit} {vdd} {tload+17*tbit+tedge} 0
+ {tload+18*tbit} 0 {tload+18*tbit+tedge} {vdd} {tload+20*tbit} {vdd} {tload+20*tbit+tedge} 0)
rsdi sdi_drive TM_SDI 1k

* tester inputs on the outputs
ctm_sdo TM_SDO VSS 1p
ctm_flag TM_FLAG VSS 1p
ctm_done TM_DONE VSS 1p

* CKOUT load and the demodulator clock, on the bench supply
cckout CKOUT VSS 1p
xmn_ckb ckb CKOUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ckb ckb CKOUT bench bench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ck ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ck ck ckb bench bench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output loads: 2 pF and a demodulator switch onto 1 pF
* VOUT1 and VOUT3 sample while CKOUT is high. VOUT2 samples while it is low, so its switch
* closes on the falling edge, at the positive peak of VOUT2.
cout1 VOUT1 VSS 2p
xmn_s1 VOUT1 ck hold1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_s1 VOUT1 ckb hold1 bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
chold1 hold1 VSS 1p
cout2 VOUT2 VSS 2p
xmn_s2 VOUT2 ckb hold2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_s2 VOUT2 ck hold2 bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
chold2 hold2 VSS 1p
cout3 VOUT3 VSS 2p
xmn_s3 VOUT3 ck hold3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_s3 VOUT3 ckb hold3 bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
chold3 hold3 VSS 1p

xtop VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VOUT1 VOUT2 VOUT3 CKOUT TM_CLK TM_RSTN TM_LOAD TM_SDI TM_SDO TM_FLAG TM_DONE nenquad

.control
set num_threads=1
* the same run-time settings as the oscillator bench: analog trtol back for the XSPICE
* bridges, and a start from the unpowered chip
set xtrtol=7
option gmin=1e-15 klu abstol=1e-11 vntol=1e-5
save v(ckout) v(tm_clk) v(tm_load) v(tm_sdo) v(tm_flag) v(tm_done)
* Store only the measurement window, because a count takes under 300 us.
tran 1u $&tstop $&tsave uic
set numdgt=15
wrdata testmode.txt v(ckout) v(tm_clk) v(tm_load) v(tm_sdo) v(tm_flag) v(tm_done)
.endc

.end
