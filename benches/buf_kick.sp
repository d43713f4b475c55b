* outbuf: THD and offset with the demodulator switch kicking the output

.param clocked=1

* supply, bias, 200 mV sine at 50 kHz
vdd vdd 0 {vdd}
iib ib 0 0.5u
vin in 0 dc {vdd/2} sin({vdd/2} 0.2 50k)

* buffer, pin load and the switch onto 1 pF
xbuf vdd 0 ib in out outbuf
cpin out 0 2p
xsn out clk hold 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsp out clkb hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
chold hold 0 1p

* switch closes at the positive peak and opens at the negative one
vclk clk 0 pulse(0 {vdd*clocked} 5u 2n 2n 10u 20u)
vclkb clkb 0 pulse({vdd} {vdd*(1 - clocked)} 5u 2n 2n 10u 20u)

.control
set num_threads=1
save out in vdd#branch

* ten cycles after four settling ones
tran 2n 280u 80u 5n
meas tran ivdd avg i(vdd) from=80u to=280u
let supply = -1e6*ivdd
echo "supply_ua = $&supply"
linearize v(out) v(in)
let w = 2*pi*50k
let ac_part = v(out) - mean(v(out))
let k = 1
let h1 = 0
let hsum = 0
while k <= 10
  let cosine_part = 2*mean(ac_part*cos(k*w*time))
  let sine_part = 2*mean(ac_part*sin(k*w*time))
  if k = 1
    let h1 = sqrt(cosine_part^2 + sine_part^2)
  else
    let hsum = hsum + cosine_part^2 + sine_part^2
  end
  let k = k + 1
end
let thd = 100*sqrt(hsum)/h1
let offset = 1000*(mean(v(out)) - mean(v(in)))
echo "thd_pct = $&thd"
echo "offset_mv = $&offset"

* the same with the switch held open
alterparam clocked=0
reset
tran 2n 280u 80u 5n
linearize v(out) v(in)
let w = 2*pi*50k
let ac_part = v(out) - mean(v(out))
let k = 1
let h1 = 0
let hsum = 0
while k <= 10
  let cosine_part = 2*mean(ac_part*cos(k*w*time))
  let sine_part = 2*mean(ac_part*sin(k*w*time))
  if k = 1
    let h1 = sqrt(cosine_part^2 + sine_part^2)
  else
    let hsum = hsum + cosine_part^2 + sine_part^2
  end
  let k = k + 1
end
let thd = 100*sqrt(hsum)/h1
echo "thd_open_pct = $&thd"
.endc
.end
