trim_dec: every code selects exactly its own output

.param vdd=1.8

vvdd vdd 0 {vdd}
vvss vss 0 0

* trim pins through 1 kOhm, counting through the codes once, 1 us a code
vtrim0 trim0_drive 0 pulse(0 {vdd} 1u 2n 2n {1u-2n} 2u)
vtrim1 trim1_drive 0 pulse(0 {vdd} 2u 2n 2n {2u-2n} 4u)
vtrim2 trim2_drive 0 pulse(0 {vdd} 4u 2n 2n {4u-2n} 8u)
vtrim3 trim3_drive 0 pulse(0 {vdd} 8u 2n 2n {8u-2n} 16u)
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

xdec vdd vss trim0 trim1 trim2 trim3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ trim_dec

.control
set num_threads=1
tran 10n 16u
* a uniform 10 ns grid, so that a time is an index
linearize
let supply = v(vdd)[0]
let high = 0.9 * supply
let low = 0.1 * supply
let errors = 0
let code = 0
while code < 16
  let sample = (code + 0.8) * 100

  * selected output high and its complement low, every other one the reverse
  let index = 0
  while index < 16
    let selected = v(sel$&index)[$&sample]
    let complement = v(selb$&index)[$&sample]
    if index = code
      if selected < high
        let errors = errors + 1
      end
      if complement > low
        let errors = errors + 1
      end
    else
      if selected > low
        let errors = errors + 1
      end
      if complement < high
        let errors = errors + 1
      end
    end
    let index = index + 1
  end
  let code = code + 1
end
echo "decode_errors = $&errors"
.endc

.end
