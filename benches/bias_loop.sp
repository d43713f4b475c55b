* bias regulation loop, broken in place at R1

vsupply vdd 0 {vdd}
xdut vdd 0 iref ib_ota1 ib_ota2 ib_ota3 ib_ota4 ib_buf1 ib_buf2 ib_buf3 ib_vcm ib_pk iamp ib_ea ib_comp ib_por bias

* IBIAS source with its own impedance
iref 0 iref dc 1u
rref iref 0 10meg
cref iref 0 1p

* branch loads, a diode-connected lvt pfet each
.subckt load top out
xm out out top top sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire out 0 20f
.ends
vs1 vdd top1 0
xl1 top1 ib_ota1 load
vs2 vdd top2 0
xl2 top2 ib_ota2 load
vs3 vdd top3 0
xl3 top3 ib_ota3 load
vs4 vdd top4 0
xl4 top4 ib_ota4 load
vs5 vdd top5 0
xl5 top5 ib_buf1 load
vs6 vdd top6 0
xl6 top6 ib_buf2 load
vs7 vdd top7 0
xl7 top7 ib_buf3 load
vs8 vdd top8 0
xl8 top8 ib_vcm load
vs9 vdd top9 0
xl9 top9 ib_pk load
vs10 vdd top10 0
xl10 top10 iamp load
vs11 vdd top11 0
xl11 top11 ib_ea load
vs12 vdd top12 0
xl12 top12 ib_comp load
vs13 vdd top13 0
xl13 top13 ib_por load

* Tian injection across the break resistor
* A current across R1 stands in for a voltage source in series with it, so the
* resistor is measured first and the cell keeps no ideal source.
iseries xdut.regulate xdut.loop dc 0 ac 0
ishunt 0 xdut.loop dc 0 ac 0

.control
set num_threads=1
save v(xdut.loop) v(xdut.regulate) v(iref)

alter iseries dc=100n
op
let rbreak = (v(xdut.loop) - v(xdut.regulate)) / 100n
alter iseries dc=0

alter iseries acmag=1
ac dec 40 100 1g
alter iseries acmag=0
alter ishunt acmag=1
ac dec 40 100 1g

* voltage run in ac1, current run in ac2
let vreturn = ac1.v(xdut.loop)
let vforward = ac1.v(xdut.loop) - op1.rbreak
let iforward = (v(xdut.loop) - v(xdut.regulate)) / op1.rbreak
let ireturn = 1 - iforward
let tv = -vreturn / vforward
let ti = ireturn / iforward
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac ugf_hz when gain_db=0 fall=last
meas ac phase_at find phase at=ugf_hz
let pm_deg = 180 + phase_at
let dc_gain_db = gain_db[0]
let iref_v = op1.v(iref)
print pm_deg ugf_hz dc_gain_db iref_v
.endc
.end
