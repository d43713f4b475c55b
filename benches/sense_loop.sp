nenquad miota: sense amplifier loop, broken between sense and sensefb

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib ib 0 0.5u
vpor por 0 0
xota vdd 0 ib vcm por vcm vcm vcm outr outr sense sensefb out w1 w2 w3 w4 w5 w6 wr miota
xwells 0 w1 w2 w3 w4 w5 w6 wr well_junctions
.include $ROOT/spice/core.spice
* Every floating node is held at its capacitive level through 1e9 H, which is open at the
* signal, as the power-on pulse leaves it. A free operating point at -20 C rests on gmin and
* on wherever the start of ngspice's transient fallback leaves the leakage mirror, which in
* the circuit por holds off.
bhold1 hold1 0 v=(v(vcm) + v(outr))/2
lhold1 hold1 xota.g1 1e9
bhold2 hold2 0 v=v(vcm)
lhold2 hold2 xota.g2 1e9
bhold3 hold3 0 v=v(xota.vb12)
lhold3 hold3 xota.g12 1e9
bhold4 hold4 0 v=v(xota.vb12)
lhold4 hold4 xota.g12s 1e9
bhold5 hold5 0 v=(v(vcm) + v(xota.g2))/2
lhold5 hold5 w1 1e9
bhold6 hold6 0 v=(v(vcm) + v(xota.g2))/2
lhold6 hold6 w2 1e9
bhold7 hold7 0 v=(v(vcm) + v(xota.g1))/2
lhold7 hold7 w3 1e9
bhold8 hold8 0 v=(v(outr) + v(xota.g1))/2
lhold8 hold8 w4 1e9
bhold9 hold9 0 v=(v(xota.vb12) + v(xota.g12))/2
lhold9 hold9 w5 1e9
bhold10 hold10 0 v=(v(xota.vb12) + v(xota.g12s))/2
lhold10 hold10 w6 1e9
xrset outr sense 0 sky130_fd_pr__res_high_po W=0.35 L=300.9
* The strings' lead capacitor loads sense wherever outR holds still and costs OTA1 to OTA3
* 2.5 to 4.4 degrees of margin. OTA4's resistor has none, so this is the worse case.
xcff sense outr sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
vout out vcm 0
vinj sensefb sense dc 0 ac 0
iinj 0 sensefb dc 0 ac 0
.control
set num_threads=1
option gmin=1e-15
* the operating point that the AC runs linearise, printed so that rows can hold sense and outR
* at vcm (at ss_cold ngspice reaches it only through its transient fallback)
op
let sense_op_mv = 1000*(v(sense) - v(vcm))
let outr_op_mv = 1000*(v(outr) - v(vcm))
let out_op_ua = 1e6*i(vout)
print sense_op_mv outr_op_mv out_op_ua
alter vinj acmag=1
ac dec 20 1k 1g
let tv = -v(sense)/v(sensefb)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1k 1g
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac ugf when mag=0
meas ac phase find ph when mag=0
let pm_deg = 180 + phase
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz
.endc
.end
