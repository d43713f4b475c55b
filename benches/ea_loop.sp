* erramp: Miller loop margin, preset, clamp and integration slope

.param loopgain=0.1 stepon=0 porv=0 slopestep=0 park=0.55

* supply, bias, reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iib ib 0 0.5u
vpor por 0 pwl(0 0 50u 0 50.01u {porv} 200u {porv} 200.01u 0)

* vrep stand-in, and the centre follower and vcm follower of peakdet at one level, as when
* the outputs' centres sit at vcm
vinn inn 0 0.55
vcmf cmf 0 0.55

* A very slow bench loop (more gate drive, less amplitude) parks out near vcm + park in
* the operating point. Its filter holds still in a transient, so the loop is open there.
rlp out outlp 1g
clp outlp 0 1
binp inp 0 v = v(inn) - {loopgain}*(v(outlp) - v(vcm) - {park}) + {stepon}*0.02 + (time > 100u ? {slopestep} : 0)

* error amplifier with the triode gate load
xea vdd 0 ib vcm por inp inn out cmf cmf erramp
cgate out 0 100f

* triode device as drawn in the core, 10 mV across it, to read its conductance
xtriode drain out vcm vcm sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdrain drain vcm 10m

* voltage injection in series with the nulling resistor
vinj xea.vm xea.cz dc 0 ac 1

.control
set num_threads=1
option gmin=1e-15

* Miller loop gain is minus cz over vm
op
let out_op = v(out) - v(vcm)
let g_op = -1e6*i(vdrain)/10m
let supply = -1e6*i(vdd)
echo "out_op_above_vcm = $&out_op"
echo "g_op_us = $&g_op"
echo "supply_ua = $&supply"
ac dec 20 1 100meg
let loop = -v(xea.cz)/v(xea.vm)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac fu when mag=0 fall=1
meas ac phase_fu find phase at=fu
let pm = 180 + phase_fu
let fu_khz = fu/1e3
echo "pm_deg = $&pm"
echo "fu_khz = $&fu_khz"

* highest output, input 40 mV high
alterparam loopgain=0
alterparam stepon=2
reset
op
let out_max = v(out)
let supply_level = v(vdd)
set supply_text = "$&supply_level"
echo "out_max_v = $&out_max"

* clamp level, input 40 mV low
alterparam stepon=-2
reset
op
let clamp_v = v(out)
let clamp_above_vcm = v(out) - v(vcm)
let clamp_margin_mv = 1000*min(v(out), v(vdd) - v(out))
let g_clamp = -1e6*i(vdrain)/10m
echo "clamp_v = $&clamp_v"
echo "clamp_above_vcm = $&clamp_above_vcm"
echo "clamp_margin_mv = $&clamp_margin_mv"
echo "g_clamp_us = $&g_clamp"

* por preset from the operating point, asserted from 50 to 200 us
alterparam loopgain=0.1
alterparam stepon=0
alterparam porv=$supply_text
reset
tran 1u 300u 0 1u
meas tran clamp_preset find v(out) at=190u
meas tran i_preset find i(vdrain) at=190u
let g_preset = -1e6*i_preset/10m
echo "clamp_preset_v = $&clamp_preset"
echo "g_preset_us = $&g_preset"

* integration slope for a 10 mV step at 100 us
alterparam porv=0
alterparam slopestep=0.01
reset
tran 1u 1.6m 0 1u
meas tran out_before find v(out) at=99u
meas tran out_after find v(out) at=110u
meas tran out_a find v(out) at=0.5m
meas tran out_b find v(out) at=1.5m
let slope = (out_b - out_a)/1m
let integrator_gain = slope/0.01
let proportional_gain = (out_after - out_before)/0.01
let zero_hz = integrator_gain/(2*pi*proportional_gain)
echo "slope_v_per_s = $&slope"
echo "integrator_gain_per_s = $&integrator_gain"
echo "proportional_gain = $&proportional_gain"
echo "zero_hz = $&zero_hz"

* slew for a 200 mV error either way, which the peak detector gives at start-up: the pair
* then steers its whole tail, so the integral path runs at a fixed rate. Read 100 to 200 us
* after the step, past the proportional jump; the fall starts from a park near the top.
alterparam slopestep=0.2
reset
tran 1u 300u 0 1u
meas tran up_a find v(out) at=200u
meas tran up_b find v(out) at=300u
let slew_up = (up_b - up_a)/100u
echo "slew_up_v_per_s = $&slew_up"
alterparam slopestep=-0.2
alterparam park=0.75
reset
tran 1u 300u 0 1u
meas tran down_start find v(out) at=99u
meas tran down_a find v(out) at=200u
meas tran down_b find v(out) at=300u
let slew_down = (down_a - down_b)/100u
echo "slew_down_v_per_s = $&slew_down"
echo "slew_down_start_v = $&down_start"
.endc
.end
