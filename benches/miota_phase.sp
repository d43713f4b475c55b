nenquad miota: phase of the copied current against the input and against the Rset current

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib ib 0 0.5u
vpor por 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
vin inn vcm sin(0 0.2 50k 40u)
xota vdd 0 ib vcm por vcm vcm inn outr outr sense sense out w1 w2 w3 w4 w5 w6 wr miota
xwells 0 w1 w2 w3 w4 w5 w6 wr well_junctions
.include $ROOT/spice/core.spice
xrset vdd 0 outr sense
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15  rset_trim
vsel0 sel0 0 0
vselb0 selb0 0 {vdd}
vsel1 sel1 0 0
vselb1 selb1 0 {vdd}
vsel2 sel2 0 0
vselb2 selb2 0 {vdd}
vsel3 sel3 0 0
vselb3 selb3 0 {vdd}
vsel4 sel4 0 0
vselb4 selb4 0 {vdd}
vsel5 sel5 0 0
vselb5 selb5 0 {vdd}
vsel6 sel6 0 0
vselb6 selb6 0 {vdd}
vsel7 sel7 0 0
vselb7 selb7 0 {vdd}
vsel8 sel8 0 {vdd}
vselb8 selb8 0 0
vsel9 sel9 0 0
vselb9 selb9 0 {vdd}
vsel10 sel10 0 0
vselb10 selb10 0 {vdd}
vsel11 sel11 0 0
vselb11 selb11 0 {vdd}
vsel12 sel12 0 0
vselb12 selb12 0 {vdd}
vsel13 sel13 0 0
vselb13 selb13 0 {vdd}
vsel14 sel14 0 0
vselb14 selb14 0 {vdd}
vsel15 sel15 0 0
vselb15 selb15 0 {vdd}
* the C1 node held at vcm, its current read by vout; about 10 pF as in the core
vout out vcm 0
.control
set num_threads=1
option gmin=1e-15
save v(vcm) v(inn) v(outr) v(sense) i(vout)
tran 20n 300u
linearize
* ten whole cycles from 100 us, at 20 ns a point
let w = 2*pi*50k
let t = time[5000,14999]
let vin = v(inn)[5000,14999] - v(vcm)[5000,14999]
let iset = v(outr)[5000,14999] - v(sense)[5000,14999]
let iout = i(vout)[5000,14999]
let ph_vin = 180/pi*atan(mean(vin*cos(w*t))/mean(vin*sin(w*t)))
let ph_set = 180/pi*atan(mean(-iset*cos(w*t))/mean(-iset*sin(w*t)))
let ph_out = 180/pi*atan(mean(iout*cos(w*t))/mean(iout*sin(w*t)))
let total_phase_deg = ph_out - ph_vin
let copy_phase_deg = ph_out - ph_set
print total_phase_deg copy_phase_deg
.endc
.end
