* comp: hysteresis and delay on a 50 kHz sine

* supply, bias, reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iib ib 0 0.5u

* slow triangle of +-30 mV for the hysteresis, then a 200 mV sine from 200 us
binp inp 0 v = v(vcm) + (time < 200u ? 0.03*(1 - abs(time - 100u)/50u) : 0.2*sin(2*3.14159265*50k*(time - 200u)))

xcomp vdd 0 ib inp vcm out comp
cload out 0 1p

.control
set num_threads=1
tran 2n 300u 0 20n
let half = v(vdd)[0]/2

* hysteresis from the triangle
meas tran t_up when v(out)=$&half rise=1 from=0 to=200u
meas tran t_down when v(out)=$&half fall=1 from=0 to=200u
meas tran v_up find v(inp) at=t_up
meas tran v_down find v(inp) at=t_down
let hyst_mv = (v_up - v_down)*1000
let offset_mv = ((v_up + v_down)/2 - half)*1000

* delays from the vcm crossing of the sine, second cycle
* They include the time the sine takes to cross half the hysteresis (about 80 ns).
meas tran delay_rise trig v(inp) val=$&half rise=1 td=215u targ v(out) val=$&half rise=1 td=215u
meas tran delay_fall trig v(inp) val=$&half fall=1 td=215u targ v(out) val=$&half fall=1 td=215u
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9

meas tran ivdd avg i(vdd) from=250u to=290u
let supply_ua = -ivdd*1e6

echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
