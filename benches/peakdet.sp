* peakdet: transfer from amplitude to vpk against the replica

.param amp=0.2 shift=0

* supply, bias, reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iib ib 0 0.5u
iamp iamp 0 0.5u

* oscillator nodes in antiphase; shift moves v1's centre below vcm, as a floating-gate offset
* of OTA1 does in the whole circuit
v1 v1 0 dc {vdd/2 - shift} sin({vdd/2 - shift} {amp} 50k)
v3 v3 0 dc {vdd/2} sin({vdd/2} {-amp} 50k)

xpk vdd 0 ib iamp v1 v3 vcm vpk vrep cenf cmf peakdet
* error amplifier inputs, estimated
cin1 vpk 0 10f
cin2 vrep 0 10f
cin3 cenf 0 10f
cin4 cmf 0 10f

.control
set num_threads=1
save vpk vrep cenf cmf vdd#branch

* amplitude sweep, then 200 mV again with v1's centre 20 mV below vcm: only v3 reaches the
* hold node's top, and the centre node moves by half the offset; each settled over its last two cycles
compose amps values 0.15 0.2 0.25 0.2
let k = 0
while k < 4
  let a = amps[k]
  alterparam amp=$&a
  if k = 3
    alterparam shift=0.02
  end
  reset
  tran 20n 300u 0 50n
  meas tran vpk_avg avg v(vpk) from=260u to=300u
  meas tran vrep_avg avg v(vrep) from=260u to=300u
  meas tran cenf_avg avg v(cenf) from=260u to=300u
  meas tran cmf_avg avg v(cmf) from=260u to=300u
  meas tran vpk_max max v(vpk) from=260u to=300u
  meas tran vpk_min min v(vpk) from=260u to=300u
  * erramp settles where vpk - vrep equals cenf - cmf
  let err = (vpk_avg - vrep_avg - cenf_avg + cmf_avg)*1000
  let ripple = (vpk_max - vpk_min)*1000
  meas tran ivdd avg i(vdd) from=260u to=300u
  let supply = -1e6*ivdd
  if k = 0
    set vpk_low = "$&vpk_avg"
    echo "pk_err_150_mv = $&err"
  end
  if k = 1
    echo "pk_err_mv = $&err"
    echo "ripple_mv = $&ripple"
    echo "supply_ua = $&supply"
  end
  if k = 2
    set vpk_high = "$&vpk_avg"
    echo "pk_err_250_mv = $&err"
  end
  if k = 3
    echo "pk_err_shift_mv = $&err"
  end
  let k = k + 1
end
let slope = ($vpk_high - $vpk_low)/0.1
echo "dvpk_da = $&slope"


.endc
.end
