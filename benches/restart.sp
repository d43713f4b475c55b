* restart block: time-out with CKOUT stopped low or high, none while CKOUT runs

vsupply vdd 0 pwl(0 0 20u {vdd})

* bias and por as in the chip, the unused bias branches returned to vdd
xbias vdd 0 iref vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ib_por bias
iref 0 iref dc 1u
rref iref 0 10meg
cref iref 0 1p
xpor vdd 0 ib_por por por
cpor por 0 200f

* CKOUT stopped low, stopped high and running at 50 kHz, each through 1k
vlow low_drive 0 0
rlow low_drive ck_low 1k
vhigh high_drive 0 pwl(0 0 20u {vdd})
rhigh high_drive ck_high 1k
vrun run_drive 0 pulse(0 {vdd} 0 2n 2n 10u 20u)
rrun run_drive ck_run 1k

* each rst loads like the por inputs of four miota and erramp
xlow vdd 0 ib_por por ck_low rst_low restart
clow rst_low 0 50f
xhigh vdd 0 ib_por por ck_high rst_high restart
chigh rst_high 0 50f
vcell vdd vdd_run 0
xrun vdd_run 0 ib_por por ck_run rst_run restart
crun rst_run 0 50f

.control
set num_threads=1
option gmin=1e-15
save v(por) v(rst_low) v(rst_high) v(rst_run) i(vcell)
tran 0.2u 3m

meas tran por_end when v(por)=0.8 fall=1
meas tran low_rise when v(rst_low)=0.8 rise=2
meas tran low_fall when v(rst_low)=0.8 fall=2
meas tran high_rise when v(rst_high)=0.8 rise=2
meas tran run_max max v(rst_run) from=200u to=3m
meas tran idle avg i(vcell) from=1m to=3m
let timeout_low_ms = (low_rise - por_end) * 1e3
let timeout_high_ms = (high_rise - por_end) * 1e3
let pulse_us = (low_fall - low_rise) * 1e6
let false_restarts = run_max gt 0.8
let restart_idle_na = idle * 1e9
print timeout_low_ms timeout_high_ms pulse_us false_restarts restart_idle_na
.endc
.end
