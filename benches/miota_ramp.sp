nenquad miota: floating gates after a supply ramp, with the chip's power-on pulse

vdd vdd 0 pwl(0 0 20u {vdd})
vcm vcm 0 pwl(0 0 20u {vdd/2})
ib ib 0 pwl(0 0 20u 0.5u)
ibpor ibpor 0 pwl(0 0 20u 0.1u)
xpor vdd 0 ibpor por por
xota vdd 0 ib vcm por vcm vcm vcm outr outr sense sense out w1 w2 w3 w4 w5 w6 wr miota
xwells 0 w1 w2 w3 w4 w5 w6 wr well_junctions
.include $ROOT/spice/core.spice
xrset outr sense 0 sky130_fd_pr__res_high_po W=0.35 L=300.9
cout out 0 10p
rout out vcm 100meg
.control
set num_threads=1
option gmin=1e-15
save v(vcm) v(xota.g1) v(xota.g2) v(por) v(outr)
tran 0.2u 0.6m
meas tran g1_end find v(xota.g1) at=0.5m
meas tran g2_end find v(xota.g2) at=0.5m
meas tran vcm_end find v(vcm) at=0.5m
meas tran outr_end find v(outr) at=0.5m
let gate_err_mv = 1000*max(abs(g1_end - vcm_end), abs(g2_end - vcm_end))
let outr_offset_mv = 1000*(outr_end - vcm_end)
print gate_err_mv outr_offset_mv
.endc
.end
