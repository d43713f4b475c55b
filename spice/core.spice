* nenquad oscillator core: four MI-OTAs, the Rset strings, C1 and C2
* Written by hand. Each OTA's out = -(outR - vcm)/Rset, so the inputs are
* placed to give OTA1 +v1 into C1, OTA2 (v2 - v1) and OTA3 +v1 into C2,
* and OTA4 outR = -v3 = v1.

* The kit models no n-well to substrate diode, so its deep n-well diode stands in, with the
* area and perimeter of one drawn pseudo-resistor well (33.5 um2, 26.8 um). wr is the replica
* well, whose junction current each miota mirrors back into w1 to w6.
.subckt well_junctions vss w1 w2 w3 w4 w5 w6 wr
xd1 vss w1 sky130_fd_pr__model__parasitic__diode_ps2dn area=33.5 perim=26.8
xd2 vss w2 sky130_fd_pr__model__parasitic__diode_ps2dn area=33.5 perim=26.8
xd3 vss w3 sky130_fd_pr__model__parasitic__diode_ps2dn area=33.5 perim=26.8
xd4 vss w4 sky130_fd_pr__model__parasitic__diode_ps2dn area=33.5 perim=26.8
xd5 vss w5 sky130_fd_pr__model__parasitic__diode_ps2dn area=33.5 perim=26.8
xd6 vss w6 sky130_fd_pr__model__parasitic__diode_ps2dn area=33.5 perim=26.8
xdr vss wr sky130_fd_pr__model__parasitic__diode_ps2dn area=33.5 perim=26.8
.ends well_junctions

.subckt core vdd vss vcm por ib1 ib2 ib3 ib4 ctrl
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 
+ v1 v2 v3

* OTA1, integrator into C1
xota1 vdd vss ib1 vcm por vcm vcm v1 outr1 outr1 sense1 sense1 v2
+ o1w1 o1w2 o1w3 o1w4 o1w5 o1w6 o1wr miota
xrset1 vdd vss outr1 sense1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15  rset_trim

* OTA2, v2 - v1 into C2
xota2 vdd vss ib2 vcm por v1 vcm v2 outr2 outr2 sense2 sense2 v3
+ o2w1 o2w2 o2w3 o2w4 o2w5 o2w6 o2wr miota
xrset2 vdd vss outr2 sense2
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15  rset_trim

* OTA3, damping into C2
xota3 vdd vss ib3 vcm por vcm vcm v1 outr3 outr3 sense3 sense3 v3
+ o3w1 o3w2 o3w3 o3w4 o3w5 o3w6 o3wr miota
xrset3 vdd vss outr3 sense3 ctrl vcm
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15  rset_damp

* OTA4, inverter from v3 to v1; its copied current returns to vcm
xota4 vdd vss ib4 vcm por vcm vcm v3 v1 v1 sense4 sense4 vcm
+ o4w1 o4w2 o4w3 o4w4 o4w5 o4w6 o4wr miota
xrset4 v1 sense4 vss sky130_fd_pr__res_high_po W=0.35 L=300.9

* n-well junctions of the pseudo-resistor wells
xj1 vss o1w1 o1w2 o1w3 o1w4 o1w5 o1w6 o1wr well_junctions
xj2 vss o2w1 o2w2 o2w3 o2w4 o2w5 o2w6 o2wr well_junctions
xj3 vss o3w1 o3w2 o3w3 o3w4 o3w5 o3w6 o3wr well_junctions
xj4 vss o4w1 o4w2 o4w3 o4w4 o4w5 o4w6 o4wr well_junctions

* integrating capacitors
xc1 v2 vss cint
xc2 v3 vss cint

* OTA2's inn capacitor ties C1 to a gate that moves with v1, and the current it draws from
* v1 acts on C1 as a loss, so v2 leads. The OTAs' own lag grows with temperature, from 89.6 deg
* at ff, -20 C to 92.3 deg at ss, 85 C with the earlier 50 fF from v3, so Cq from v1 adds a
* little more lead and centres the phase over the corners and points.
xcq v1 v2 sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1

.ends core
