* power-on pulse from the supply ramp, then a supply drop and restart

* ramp at 0, drop to 0 at 400 us for 50 us, ramp again at 450 us
vsupply vdd 0 pwl(0 0 20u {vdd} 400u {vdd} 401u 0 450u 0 470u {vdd})
vcell vdd vdd_cell 0
xdut vdd_cell 0 ib_por por por
cload por 0 200f

* bias block as in the chip, its unused branches returned to vdd
xbias vdd 0 iref vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ib_por bias
iref 0 iref dc 1u
rref iref 0 10meg
cref iref 0 1p

.control
set num_threads=1
save v(por) v(vdd) v(xdut.timer) i(vcell)
tran 0.05u 900u

meas tran first_fall when v(por)=0.9 fall=1
meas tran second_fall when v(por)=0.9 fall=2
meas tran por_high_v find v(por) at=25u
meas tran ramp_v find v(por) at=10u
meas tran idle avg i(vcell) from=300u to=400u
meas tran timer_left find v(xdut.timer) at=450u
let por_width_us = first_fall * 1e6
let restart_width_us = (second_fall - 450u) * 1e6
let por_idle_ua = idle * 1e6
print por_width_us restart_width_us por_high_v ramp_v por_idle_ua timer_left
.endc
.end
