* restart block: time-outs with CKOUT stopped, none while the core oscillates

vsupply vdd 0 pwl(0 0 20u {vdd})

* bias and por as in the chip, the unused bias branches returned to vdd
xbias vdd 0 iref vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ib_por bias
iref 0 iref dc 1u
rref iref 0 10meg
cref iref 0 1p
xpor vdd 0 ib_por por por
cpor por 0 200f

* CKOUT stopped low or high with v1 at vcm, as in a start that has not grown yet; CKOUT
* stopped low with v1 at 0 V, as in the latched state; and CKOUT running at 50 kHz with v1
* swinging 580 mV, the largest start-up overshoot at ss_cold
vlow low_drive 0 0
rlow low_drive ck_low 1k
vhigh high_drive 0 pwl(0 0 20u {vdd})
rhigh high_drive ck_high 1k
vrun run_drive 0 pulse(0 {vdd} 0 2n 2n 10u 20u)
rrun run_drive ck_run 1k
vmid mid_drive 0 {vdd/2}
rmid mid_drive mid 1k
vswing swing_drive 0 sin({vdd/2} 0.58 50k)
rswing swing_drive swing 1k

* each rst loads like the por inputs of four miota and erramp
xlow vdd 0 ib_por por ck_low mid rst_low restart
clow rst_low 0 50f
xhigh vdd 0 ib_por por ck_high mid rst_high restart
chigh rst_high 0 50f
rlatched low_v1 0 1k
xlatched vdd 0 ib_por por ck_low low_v1 rst_latched restart
clatched rst_latched 0 50f
vcell vdd vdd_run 0
xrun vdd_run 0 ib_por por ck_run swing rst_run restart
crun rst_run 0 50f

.control
set num_threads=1
option gmin=1e-15
save v(por) v(rst_low) v(rst_high) v(rst_latched) v(rst_run) i(vcell)
tran 0.2u 3m

meas tran por_end when v(por)=0.8 fall=1
meas tran low_rise when v(rst_low)=0.8 rise=2
meas tran low_fall when v(rst_low)=0.8 fall=2
meas tran high_rise when v(rst_high)=0.8 rise=2
meas tran latched_rise when v(rst_latched)=0.8 rise=2
meas tran run_max max v(rst_run) from=200u to=3m
meas tran idle avg i(vcell) from=1m to=3m
let timeout_low_ms = (low_rise - por_end) * 1e3
let timeout_high_ms = (high_rise - por_end) * 1e3
let timeout_latched_us = (latched_rise - por_end) * 1e6
let pulse_us = (low_fall - low_rise) * 1e6
let false_restarts = run_max gt 0.8
let restart_idle_na = idle * 1e9
print timeout_low_ms timeout_high_ms timeout_latched_us pulse_us false_restarts restart_idle_na
.endc
.end
