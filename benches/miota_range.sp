nenquad miota: input range of the gates against the largest swing they see

* every input on one level, so both gates sit at that level at DC and outR follows it while
* the pair works; the swing on inp1 alone gives the share of an input that reaches a gate.
* Rset is left out, so outR carries no current and only the input pair limits the range
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vlevel level 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
vswing inp1 level dc 0 ac 1
ib ib 0 0.5u
vpor por 0 0
xota vdd 0 ib vcm por inp1 level level outr outr sense sense out w1 w2 w3 w4 w5 w6 wr miota
xwells 0 w1 w2 w3 w4 w5 w6 wr well_junctions
.include $ROOT/spice/core.spice
* Every floating node is held at its capacitive level through 1e9 H, which is open at the
* signal, as the power-on pulse leaves it. A free operating point at -20 C rests on gmin and
* on wherever the start of ngspice's transient fallback leaves the leakage mirror, which in
* the circuit por holds off.
bhold1 hold1 0 v=(v(level) + v(outr))/2
lhold1 hold1 xota.g1 1e9
bhold2 hold2 0 v=(v(inp1) + v(level))/2
lhold2 hold2 xota.g2 1e9
bhold3 hold3 0 v=v(xota.vb12)
lhold3 hold3 xota.g12 1e9
bhold4 hold4 0 v=v(xota.vb12)
lhold4 hold4 xota.g12s 1e9
bhold5 hold5 0 v=(v(inp1) + v(xota.g2))/2
lhold5 hold5 w1 1e9
bhold6 hold6 0 v=(v(level) + v(xota.g2))/2
lhold6 hold6 w2 1e9
bhold7 hold7 0 v=(v(level) + v(xota.g1))/2
lhold7 hold7 w3 1e9
bhold8 hold8 0 v=(v(outr) + v(xota.g1))/2
lhold8 hold8 w4 1e9
bhold9 hold9 0 v=(v(xota.vb12) + v(xota.g12))/2
lhold9 hold9 w5 1e9
bhold10 hold10 0 v=(v(xota.vb12) + v(xota.g12s))/2
lhold10 hold10 w6 1e9
vout out vcm 0
.control
set num_threads=1
option gmin=1e-15

* operating point with every input at vcm
op
let offset = v(outr) - v(vcm)
let vcmv = v(vcm)
set start = $&vcmv
echo "op: outR - vcm = $&offset V, g2 = $&v(xota.g2) V"
if abs(offset) > 0.02
  echo "operating point off by more than 20 mV"
  quit 1
end

* share of inp1's swing on g2, at 50 kHz
ac lin 1 50k 50k
let share = mag(v(xota.g2))
echo "gate share of inp1 = $&share"

* outR = inp1 + inp2 - inn = level while the gates are in range. A DC sweep can't serve,
* because the gates' DC at -20 C rests on pseudo-resistors as high as gmin, so the level is
* ramped from vcm in 100 us, which the gates follow through their capacitors as in the core.
* Each excursion starts from the operating point above. At 85 C the pseudo-resistors move
* charge during the upward one, so a downward ramp that followed it in the same run began
* with the OTA still off its operating point.

* up to 1.7 V
alter @vlevel[pwl] = [ 0 $start 20u $start 120u 1.7 ]
tran 0.1u 120u
let limit = abs(v(outr) - v(level) - op1.offset)
let high = $start
let index = 0
let count = length(limit)
let tracking = 1
while index < count
  if time[index] > 20u
    if tracking
      if limit[index] > 0.01
        let tracking = 0
      else
        let high = v(xota.g2)[index]
      end
    end
  end
  let index = index + 1
end

* down to 0.1 V
alter @vlevel[pwl] = [ 0 $start 20u $start 120u 0.1 ]
tran 0.1u 120u
let limit = abs(v(outr) - v(level) - op1.offset)
let low = $start
let index = 0
let count = length(limit)
let tracking = 1
while index < count
  if time[index] > 20u
    if tracking
      if limit[index] > 0.01
        let tracking = 0
      else
        let low = v(xota.g2)[index]
      end
    end
  end
  let index = index + 1
end
let high = tran1.high

if high - low < 0.1
  echo "outR tracks its input over less than 100 mV"
  quit 1
end

* OTA2 has v1 on inp1 and vcm on inp2, so v1 at a rail moves g2 by share * vcm
let gate_low = op1.vcmv - mag(ac1.share) * op1.vcmv
let gate_high = op1.vcmv + mag(ac1.share) * op1.vcmv
let margin = 1000 * (gate_low - low)
if high - gate_high < gate_low - low
  let margin = 1000 * (high - gate_high)
end
echo "range_low_v = $&low"
echo "range_high_v = $&high"
echo "gate_low_v = $&gate_low"
echo "gate_high_v = $&gate_high"
echo "range_margin_mv = $&margin"
.endc
.end
