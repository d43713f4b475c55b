* outbuf: demodulator switch kick, supply, THD and offset

.param clocked=1

* supply, bias, 200 mV sine
vdd vdd 0 {vdd}
iib ib 0 0.5u
vin in 0 dc {vdd/2} sin({vdd/2} 0.2 50k)

* buffer, pin load and the switch onto 1 pF, as in pin_loads.spice
xbuf vdd 0 ib in out outbuf
cpin out 0 2p
xsn out clk hold 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp out clkb hold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
chold hold 0 1p

* switch closes at the positive peak and opens at the negative one
vclk clk 0 pulse(0 {vdd*clocked} 5u 2n 2n 10u 20u)
vclkb clkb 0 pulse({vdd} {vdd*(1 - clocked)} 5u 2n 2n 10u 20u)

.control
set num_threads=1
save out in vdd#branch
let errors = 0

* reference run with the switch held open, ten cycles after four
alterparam clocked=0
reset
tran 2n 280u 80u 5n
linearize v(out) v(in)
let out_open = v(out)
set open_plot = $curplot
let follow_mv = 1000*vecmax(abs(v(out) - v(in)))
if follow_mv > 50
  echo "buf_kick: the buffer does not follow its input with the switch open ($&follow_mv mV)"
  let errors = errors + 1
end

* the same with the switch clocked
alterparam clocked=1
reset
tran 2n 280u 80u 5n
meas tran ivdd avg i(vdd) from=80u to=280u
let supply = -1e6*ivdd
set supply_text = "$&supply"
linearize v(out) v(in)
let out_open = {$open_plot}.out_open
let npts = length(v(out))
if npts <> length(out_open)
  echo "buf_kick: the two runs are on different time grids"
  let errors = errors + 1
end
if npts <> 100001
  echo "buf_kick: the run stopped early"
  let errors = errors + 1
end

* Harmonics 2 to 10 over exactly ten cycles. Pass 0 is a made-up signal of
* 200 mV with 0.2 mV of second and 0.1 mV of fifth harmonic (0.1118 %);
* passes 1 and 2 are the open and the clocked run.
let w = 2*pi*50k
let pass = 0
while pass < 3
  if pass = 0
    let ac_part = 0.2*sin(w*time) + 0.2m*cos(2*w*time) - 0.1m*sin(5*w*time)
  end
  if pass = 1
    let ac_part = out_open - mean(out_open)
  end
  if pass = 2
    let ac_part = v(out) - mean(v(out))
  end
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
  let thd_now = 100*sqrt(hsum)/h1
  if pass = 0
    if abs(thd_now - 0.1118) > 0.002
      echo "buf_kick: THD self-test read $&thd_now, expected 0.1118"
      let errors = errors + 1
    end
  end
  if pass = 1
    let thd_open = thd_now
  end
  if pass = 2
    let thd = thd_now
  end
  let pass = pass + 1
end
let offset = 1000*(mean(v(out)) - mean(v(in)))

* Kick and settling of the pin against the open run, in the closed half-period
* after each closing edge. Passes 0 and 1 run the same code on made-up
* deviations with a known answer (the largest kick and the slowest settling in
* different windows, in both orders, and a larger step after each opening edge
* that must be ignored). Pass 2 is cut short by one cycle and must be refused.
* Pass 3 measures.
let dt = 2n
let elapsed = vector(npts)*dt
let window = 10u
let nwin = floor(window/dt + 0.5)
let pass = 0
while pass < 4
  if pass < 3
    let first = 3 + 4*pass
    let second = 7 - 4*pass
    let dev = 0*elapsed
    let k = 0
    while k < 10
      let edge = 5u + 20u*k
      let closed = (elapsed ge edge) * (elapsed lt edge + window)
      let opened = (elapsed ge edge + window) * (elapsed lt edge + 2*window)
      let amplitude = 5m
      let tau = 0.1u
      if k = first
        let amplitude = -30m
      end
      if k = second
        let amplitude = 10m
        let tau = 0.3u
      end
      let dev = dev + closed*amplitude*exp(-abs(elapsed - edge)/tau)
      let dev = dev + opened*60m*exp(-abs(elapsed - edge - window)/1u)
      let k = k + 1
    end
    if pass = 2
      let dev = dev[0, npts - 1 - floor(20u/dt)]
    end
  else
    let dev = v(out) - out_open
  end

  let kick = 0
  let settle = 0
  let complete = 1
  if length(dev) <> npts
    let complete = 0
  end
  if complete = 1
    let k = 0
    while k < 10
      let start = floor((5u + 20u*k)/dt + 0.5)
      let segment = dev[start, start + nwin - 1]
      let peak = vecmax(abs(segment))
      let outside = abs(segment) gt 1m
      let last = vecmax(outside*(vector(nwin) + 1))
      let kick = max(kick, peak)
      let settle = max(settle, last*dt)
      let k = k + 1
    end
  end

  if pass < 2
    let expected_settle = 0.3u*ln(10)
    if abs(kick - 30m) > 0.3m
      echo "buf_kick: kick self-test $&pass read $&kick, expected 30 mV"
      let errors = errors + 1
    end
    if abs(settle - expected_settle) > 10n
      echo "buf_kick: settling self-test $&pass read $&settle, expected $&expected_settle"
      let errors = errors + 1
    end
  end
  if pass = 2
    if complete = 1
      echo "buf_kick: a deviation one cycle short was measured instead of refused"
      let errors = errors + 1
    end
  end
  if pass = 3
    if complete = 0
      echo "buf_kick: the deviation does not cover the ten cycles"
      let errors = errors + 1
    end
  end
  let pass = pass + 1
end

let kick_mv = 1000*kick
let kick_settle_us = 1e6*settle
echo "measure_errors = $&errors"
if errors = 0
  echo "supply_ua = $supply_text"
  echo "thd_pct = $&thd"
  echo "thd_open_pct = $&thd_open"
  echo "offset_mv = $&offset"
  echo "kick_mv = $&kick_mv"
  echo "kick_settle_us = $&kick_settle_us"
end
.endc
.end
