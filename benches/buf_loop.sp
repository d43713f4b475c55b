* outbuf: loop gain at the feedback link, input range and start-up

.param closed=0 ramp=0

* Supply and input ramp from 0 in 20 us when ramp=1. The bias tree is modelled
* as an nfet mirror, because an ideal sink would pull ib below ground while the
* supply is still low.
vdd vdd 0 pwl(0 {vdd*(1 - ramp)} 20u {vdd})
vin in 0 dc {vdd/2} pwl(0 {vdd/2*(1 - ramp)} 20u {vdd/2})
iref vdd nref 0.5u
xref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ib nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer, pin load and the demodulator switch onto 1 pF, as in pin_loads.spice
xbuf vdd 0 ib in out outbuf
cpin out 0 2p
xsn out clk hold 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp out clkb hold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
chold hold 0 1p
vclk clk 0 {vdd*closed}
vclkb clkb 0 {vdd*(1 - closed)}

* voltage injection in series with the feedback link
vinj xbuf.fb out dc 0 ac 1

.control
set num_threads=1
let errors = 0

* Operating point. The margins below mean nothing unless the output follows the
* input and each output gate sits 0.15 to 0.8 V from its own rail. Nets rather
* than device currents are checked, so that the test survives extraction.
op
let iq = -1e6*i(vdd) - 0.5
let offset = 1000*(v(out) - v(in))
let up_drive = v(vdd) - v(xbuf.gp)
let down_drive = v(xbuf.gn)
let i_sink = 1e6*@m.xsink.msky130_fd_pr__nfet_01v8[id]
print iq offset up_drive down_drive i_sink v(xbuf.dp) v(xbuf.tail)
if abs(offset) > 10
  echo "buf_loop: operating point has $&offset mV of offset"
  let errors = errors + 1
end
if up_drive < 0.15 | up_drive > 0.8 | down_drive < 0.15 | down_drive > 0.8
  echo "buf_loop: output gates off their class AB bias ($&up_drive, $&down_drive V)"
  let errors = errors + 1
end
if iq < 0.8 | iq > 2.5
  echo "buf_loop: quiescent current $&iq uA is far from the design"
  let errors = errors + 1
end
if abs(i_sink - 0.5) > 0.05
  echo "buf_loop: bias mirror gives $&i_sink uA, not 0.5"
  let errors = errors + 1
end
set iq_text = "$&iq"
let low = v(vdd)/2 - 0.3
let high = v(vdd)/2 + 0.3
set low_text = "$&low"
set high_text = "$&high"
set offset_text = "$&offset"

* Loop gain is minus out over fb, phase unwrapped, switch open then closed.
* The margin code first reads a two-pole loop (1000, poles at 1 kHz and 1 MHz)
* whose answer is 51.90 degrees at 0.786 MHz. A failed meas keeps its old value,
* so fu is cleared before each real crossing.
ac dec 40 1k 1g
let loop = 1000/((1 + j(frequency/1k))*(1 + j(frequency/1meg)))
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac fu when mag=0 fall=1
meas ac phase_fu find phase at=fu
let pm_test = 180 + phase_fu
if abs(pm_test - 51.90) > 0.2 | abs(fu - 786.15k) > 5k
  echo "buf_loop: margin self-test read $&pm_test degrees at $&fu Hz"
  let errors = errors + 1
end
let loop = -v(out)/v(xbuf.fb)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac dc_gain_db find mag at=1k
meas ac phase_low find phase at=1k
if phase_low > 10 | phase_low < -100
  echo "buf_loop: the loop is not negative at 1 kHz (phase $&phase_low degrees)"
  let errors = errors + 1
end
let fu = 0
meas ac fu when mag=0 fall=1
meas ac phase_fu find phase at=fu
if fu = 0
  echo "buf_loop: no unity-gain crossing with the switch open"
  let errors = errors + 1
end
let pm_open = 180 + phase_fu
let fu_open = fu/1e6
if dc_gain_db < 40
  echo "buf_loop: loop gain of $&dc_gain_db dB at 1 kHz"
  let errors = errors + 1
end
set gain_text = "$&dc_gain_db"
set pm_open_text = "$&pm_open"
set fu_open_text = "$&fu_open"

alterparam closed=1
reset
ac dec 40 1k 1g
let loop = -v(out)/v(xbuf.fb)
let mag = db(loop)
let phase = 180/pi*cph(loop)
let fu = 0
meas ac fu when mag=0 fall=1
meas ac phase_fu find phase at=fu
if fu = 0
  echo "buf_loop: no unity-gain crossing with the switch closed"
  let errors = errors + 1
end
let pm_closed = 180 + phase_fu
let fu_closed = fu/1e6
set pm_closed_text = "$&pm_closed"
set fu_closed_text = "$&fu_closed"

* input range: follower error over VDD/2 +- 0.3 V
alterparam closed=0
reset
dc vin $low_text $high_text 10m
let range_err = 1000*vecmax(abs(v(out) - v(in)))
if length(v(out)) <> 61
  echo "buf_loop: input sweep stopped early"
  let errors = errors + 1
end
set range_text = "$&range_err"

* start-up from the supply ramp with the input at VDD/2, no initial conditions
alterparam ramp=1
reset
tran 10n 80u 0 20n uic
let out_end = -1
meas tran out_end avg v(out) from=70u to=80u
meas tran in_end avg v(in) from=70u to=80u
if out_end = -1
  echo "buf_loop: start-up run ended early"
  let errors = errors + 1
end
let startup_err = 1000*(out_end - in_end)

echo "check_errors = $&errors"
if errors = 0
  echo "iq_ua = $iq_text"
  echo "offset_op_mv = $offset_text"
  echo "loop_gain_db = $gain_text"
  echo "pm_open_deg = $pm_open_text"
  echo "fu_open_mhz = $fu_open_text"
  echo "pm_closed_deg = $pm_closed_text"
  echo "fu_closed_mhz = $fu_closed_text"
  echo "range_err_mv = $range_text"
  echo "startup_err_mv = $&startup_err"
end
.endc
.end
