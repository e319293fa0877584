* akimbo-gauge model: input-referred threshold of each flash comparator on the ladder's own taps

* supply and reference
vdd vdd 0 {vdd}
vref vref_source 0 0.5
rref vref_source vref 100

* preamp bias from the core's reference, 20 uA; the converter idles with UP and CLK low
ibias vbp 0 20u
rbias vbp 0 10meg

* hold cap held near the reference's level, so vbuf drives the flash input as in a conversion
vhold vcap 0 0.2

* ladder at window 4
xcore 0 vdd 0 rstcap vcap vin vbp vbpc vref 0 0 0 0 vdd 0 0 0
+ ltap1 ltap2 ltap3 ltap4 ltap5 ltap6 ltap7 ltap8 ltap9 ltap10 ltap11 ltap12 ltap13 ltap14 ltap15 vdd 0 core

* Each comparator sees its own tap through a series source s(j) = VIN - TAP(j), both at rest,
* less x(j), so one bisection step moves all fifteen at once while the kickback still meets
* the ladder's and vbuf's own impedances.
vshift1 ftap1 ltap1 dc 0
vshift2 ftap2 ltap2 dc 0
vshift3 ftap3 ltap3 dc 0
vshift4 ftap4 ltap4 dc 0
vshift5 ftap5 ltap5 dc 0
vshift6 ftap6 ltap6 dc 0
vshift7 ftap7 ltap7 dc 0
vshift8 ftap8 ltap8 dc 0
vshift9 ftap9 ltap9 dc 0
vshift10 ftap10 ltap10 dc 0
vshift11 ftap11 ltap11 dc 0
vshift12 ftap12 ltap12 dc 0
vshift13 ftap13 ltap13 dc 0
vshift14 ftap14 ltap14 dc 0
vshift15 ftap15 ltap15 dc 0

* clock, 20 MHz, first rise at 5 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclk clk_source clk_in 50
xclkbuf clk clk_in vdd 0 sg13g2_buf_4

xflash vin ftap1 ftap2 ftap3 ftap4 ftap5 ftap6 ftap7 ftap8 ftap9 ftap10 ftap11 ftap12 ftap13 ftap14 ftap15
+ clk vbp t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 flash

.control
set num_threads=1

* taps at rest
op
set rest = ( )
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tap = v(ltap$j)
  set rest = ( $rest $&tap )
end
let input = v(vin)
set input_level = "$&input"
destroy all

* Bounds and estimates live in the constant plot, since every analysis opens a plot of its own.
setplot const
let input = $input_level
let rest_taps = vector(15)
let index = 0
foreach tap $rest
  let rest_taps[index] = $tap
  let index = index + 1
end

* First estimate: the x(j) = VIN - TAP(j) that balances each preamp, from its outputs at
* x = 0 and x = 1 mV in two operating points. The latch's own offset moved a threshold
* up to 1.3 mV from this in a seeded sample at tt, and the search below finds it.
let balance = vector(15)
let preamp_gain = vector(15)
foreach probe 0 1
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let index = $j - 1
    let shift = input - rest_taps[index] - $probe * 1e-3
    alter vshift$j dc = $&shift
  end
  op
  set outputs = ( )
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let output = v(xflash.xcmp{$j}.po_p) - v(xflash.xcmp{$j}.po_n)
    set outputs = ( $outputs $&output )
  end
  setplot const
  let index = 0
  foreach output $outputs
    if $probe eq 0
      let balance[index] = $output
    else
      let preamp_gain[index] = ($output - balance[index]) / 1e-3
    end
    let index = index + 1
  end
  destroy all
end
if vecmin(preamp_gain) le 0
  echo "error: a preamp's output does not rise with its input"
end
let centre = -balance / preamp_gain

* Bisection on x(j), one decision a step, within +-2.5 mV of the estimate and the +-20 mV
* range. A bracket that closes on a side that no decision has reached is opened out to the
* end of the range on that side, because the threshold may lie beyond it. The search ends
* when every bracket is under 10 uV, the width that 12 halvings of +-20 mV gave.
* The output latch holds each decision from the CLK rise at 5 ns until CLK falls at 30 ns,
* so it is read at 12 ns. The shifts are altered in place, with no reset, and each
* operating point is still solved afresh. Against a reset before every run, one threshold
* in fifteen moved by one 10 uV step.
let reach = 2.5e-3
let range = 20e-3
let resolution = 10e-6
let low = centre - reach
let high = centre + reach
let index = 0
while index < 15
  if low[index] < -range
    let low[index] = -range
  end
  if high[index] > range
    let high[index] = range
  end
  let index = index + 1
end
let low_reached = vector(15) * 0
let high_reached = vector(15) * 0
save vdd vin t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
let runs = 0
let open = 1
while open > 0.5
  let middle = (low + high) / 2
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let index = $j - 1
    let shift = input - rest_taps[index] - middle[index]
    alter vshift$j dc = $&shift
  end
  * Steps of up to 200 ps, as in the front-end deck. Against 100 ps they moved every
  * threshold by about -0.09 mV at tt and by under 1 uV at ss_hot.
  tran 20p 12n 0 200p
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  set decisions = ( )
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let decision = v(t$j)[length(v(t$j)) - 1] gt half
    set decisions = ( $decisions $&decision )
  end
  setplot const
  let index = 0
  foreach decision $decisions
    if $decision > 0.5
      let high[index] = middle[index]
      let high_reached[index] = 1
    else
      let low[index] = middle[index]
      let low_reached[index] = 1
    end
    let index = index + 1
  end
  destroy all

  * widen the brackets that closed on an unreached side
  let index = 0
  while index < 15
    if high[index] - low[index] < resolution
      if high_reached[index] < 0.5
        let high[index] = range
      end
      if low_reached[index] < 0.5
        let low[index] = -range
      end
    end
    let index = index + 1
  end
  let runs = runs + 1
  let open = vecmax(high - low) ge resolution
  if runs ge 40
    echo "error: the threshold search did not close within 40 runs"
    let open = 0
  end
end
echo "threshold_runs = $&runs"

let offset_mv = 1e3 * (low + high) / 2
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = $j - 1
  let value = offset_mv[index]
  echo "offset_mv_{$j} = $&value"
end
.endc

.end
