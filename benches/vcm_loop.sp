* vcm buffer loop margin, ripple and DC error

vsupply vdd 0 {vdd}
vcell vdd vdd_cell 0
xdut vdd_cell 0 ib vcm vcm_buf
ibias ib 0 dc 0.5u

* MI-OTA input capacitors, their far ends swing 200 mV at 50 kHz
cinput vcm far 4p
vfar far 0 dc 0 ac 0 sin(0 0.2 50k)
* Rset sense currents returned into vcm
isense 0 vcm dc 0 ac 0 sin(0 3u 50k)
* comparator reference input, sources and bodies
cmisc vcm 0 50f

* Tian injection across the break resistor
* A current across R3 stands in for a voltage source in series with it, so the
* resistor is measured first and the cell keeps no ideal source.
iseries xdut.feedback vcm dc 0 ac 0
ishunt 0 vcm dc 0 ac 0

.control
set num_threads=1
save v(vcm) v(vdd) v(xdut.feedback) i(vcell)

alter iseries dc=100n
op
let rbreak = (v(vcm) - v(xdut.feedback)) / 100n
alter iseries dc=0

alter iseries acmag=1
ac dec 40 100 1g
alter iseries acmag=0
alter ishunt acmag=1
ac dec 40 100 1g

* voltage run in ac1, current run in ac2
let vreturn = ac1.v(vcm)
let vforward = ac1.v(vcm) - op1.rbreak
let iforward = (v(vcm) - v(xdut.feedback)) / op1.rbreak
let ireturn = 1 - iforward
let tv = -vreturn / vforward
let ti = ireturn / iforward
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac ugf_hz when gain_db=0 fall=last
meas ac phase_at find phase at=ugf_hz
let pm_deg = 180 + phase_at
print pm_deg

* ripple and DC error under the 50 kHz load
alter ishunt acmag=0
tran 0.05u 300u
meas tran vmax max v(vcm) from=200u to=300u
meas tran vmin min v(vcm) from=200u to=300u
meas tran vmean avg v(vcm) from=200u to=300u
meas tran vsup avg v(vdd) from=200u to=300u
meas tran isupply avg i(vcell) from=200u to=300u
let ripple_mv = (vmax - vmin) / 2 * 1000
let dc_err_mv = (vmean - vsup / 2) * 1000
let load_current_ua = isupply * 1e6
let quiescent_ua = op1.i(vcell) * 1e6
print ripple_mv dc_err_mv quiescent_ua load_current_ua
.endc
.end
