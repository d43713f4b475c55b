nenquad testmode: serial count of the whole circuit against the frequency measured in ngspice

* The top cell brings the co-simulated logic in, and $ROOT in its path only works through an include.
.include ../spice/nenquad.spice
.include pin_loads.spice

.param tbit=250n
.param ton=2.5m
.param tload={ton-124n}
.param tedge=2n
.csparam tstop={ton+300u}
.csparam tsave={ton-10u}
.csparam done_level={0.8*vdd}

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

* CKOUT and the outputs: demodulator switches clocked from CKOUT
xloads VOUT1 VOUT2 VOUT3 CKOUT bench VSS pin_loads

xtop VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VOUT1 VOUT2 VOUT3 CKOUT TM_CLK TM_RSTN TM_LOAD TM_SDI TM_SDO TM_FLAG TM_DONE nenquad

.control
set num_threads=1
* the same run-time settings as the oscillator bench: analog trtol back for the XSPICE
* bridges, and a start from the unpowered chip
set xtrtol=7
option gmin=1e-15 klu abstol=1e-11 vntol=1e-5
save v(ckout) v(tm_clk) v(tm_load) v(tm_sdo) v(tm_flag) v(tm_done)
* Store only the measurement window, because a count takes under 300 us.
* The 4 MHz clock costs most of the run, so it ends once TM_DONE is up.
stop when v(tm_done) > $&done_level
tran 1u $&tstop $&tsave uic
set numdgt=15
wrdata testmode.txt v(ckout) v(tm_clk) v(tm_load) v(tm_sdo) v(tm_flag) v(tm_done)
.endc

.end
