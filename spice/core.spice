* nenquad oscillator core: four MI-OTAs, the Rset strings, C1 and C2
* Written by hand. Each OTA's out = -(outR - vcm)/Rset, so the inputs are
* placed to give OTA1 +v1 into C1, OTA2 (v2 - v1) and OTA3 +v1 into C2,
* and OTA4 outR = -v3 = v1.

.subckt core vdd vss vcm por ib1 ib2 ib3 ib4 ctrl
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 
+ v1 v2 v3

* OTA1, integrator into C1
xota1 vdd vss ib1 vcm por vcm vcm v1 outr1 outr1 sense1 sense1 v2 miota
xrset1 vdd vss outr1 sense1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15  rset_trim

* OTA2, v2 - v1 into C2
xota2 vdd vss ib2 vcm por v1 vcm v2 outr2 outr2 sense2 sense2 v3 miota
xrset2 vdd vss outr2 sense2
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15  rset_trim

* OTA3, damping into C2
xota3 vdd vss ib3 vcm por vcm vcm v1 outr3 outr3 sense3 sense3 v3 miota
xrset3 vdd vss outr3 sense3 ctrl vcm
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15  rset_damp

* OTA4, inverter from v3 to v1; its copied current returns to vcm
xota4 vdd vss ib4 vcm por vcm vcm v3 v1 v1 sense4 sense4 vcm miota
xrset4 v1 sense4 vss sky130_fd_pr__res_high_po W=0.35 L=300.9

* integrating capacitors
xc1 v2 vss cint
xc2 v3 vss cint

* OTA2's inn capacitor ties C1 to a gate that moves with v1/2, and the current it draws
* from v1 acts on C1 as a loss of Gm Ci/(2 C1), so v2 leads by about 1.3 degrees. Half of
* Ci from v3 = -v1 cancels the v1 part; the share it puts on C2 is the amplitude loop's.
xcq v3 v2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1

.ends core
