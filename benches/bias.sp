* bias start-up from the supply ramp

vsupply vdd 0 pwl(0 0 20u {vdd})
vcell vdd vdd_cell 0
xdut vdd_cell 0 iref ib_ota1 ib_ota2 ib_ota3 ib_ota4 ib_buf1 ib_buf2 ib_buf3 ib_vcm ib_pk iamp ib_ea ib_comp ib_por bias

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

.control
set num_threads=1
save v(iref) i(vcell) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vs9) i(vs10) i(vs11) i(vs12) i(vs13)
tran 0.1u 400u

* last sample outside the 5% band, over every branch
let n = length(time)
let last = n - 1
let index = vector(n)
let late = 0 * time
let delivered = 1u - v(iref)[last] / 10meg
let worst = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13
  let branch = i(vs$k)
  let final = branch[last]
  let late = late + (abs(branch - final) gt 0.05 * abs(final))
  if $k < 13
    let error = abs(final / (0.5 * delivered) - 1)
    if error > worst
      let worst = error
    end
  end
end
let supply = i(vcell)
let late = (late gt 0) * index
let first_good = vecmax(late) + 1
let settle_us = time[first_good] * 1e6
let ib_err_pct = worst * 100
let iref_v = v(iref)[last]
let current_ua = (supply[last] + delivered) * 1e6
let por_ua = i(vs13)[last] * 1e6
print settle_us ib_err_pct iref_v current_ua por_ua
.endc
.end
