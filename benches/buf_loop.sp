* outbuf: loop gain broken at the feedback link, switch open and closed

.param closed=0

* supply, bias, input
vdd vdd 0 {vdd}
iib ib 0 0.5u
vin in 0 {vdd/2}

* buffer, pin load and the demodulator switch onto 1 pF
xbuf vdd 0 ib in out outbuf
cpin out 0 2p
xsn out clk hold 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsp out clkb hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
chold hold 0 1p
vclk clk 0 {vdd*closed}
vclkb clkb 0 {vdd*(1 - closed)}

* voltage injection in series with the feedback link
vinj xbuf.fb out dc 0 ac 1

.control
set num_threads=1

* quiescent current and offset
op
let iq = -1e6*i(vdd)
let offset = 1000*(v(out) - v(in))
echo "iq_ua = $&iq"
echo "offset_op_mv = $&offset"

* loop gain is minus out over fb, phase unwrapped
ac dec 40 1k 1g
let loop = -v(out)/v(xbuf.fb)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac fu when mag=0 fall=1
meas ac phase_fu find phase at=fu
meas ac dc_gain_db find mag at=1k
let pm = 180 + phase_fu
let fu_mhz = fu/1e6
echo "pm_open_deg = $&pm"
echo "fu_open_mhz = $&fu_mhz"
echo "loop_gain_db = $&dc_gain_db"

* switch closed: 3 pF through the gate
alterparam closed=1
reset
ac dec 40 1k 1g
let loop = -v(out)/v(xbuf.fb)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac fu when mag=0 fall=1
meas ac phase_fu find phase at=fu
let pm = 180 + phase_fu
let fu_mhz = fu/1e6
echo "pm_closed_deg = $&pm"
echo "fu_closed_mhz = $&fu_mhz"
.endc
.end
