* akimbo-gauge model: input-referred threshold of each flash comparator on the ladder's own taps

.param s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0 s8=0 s9=0 s10=0 s11=0 s12=0 s13=0 s14=0 s15=0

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
vshift1 ftap1 ltap1 dc {s1}
vshift2 ftap2 ltap2 dc {s2}
vshift3 ftap3 ltap3 dc {s3}
vshift4 ftap4 ltap4 dc {s4}
vshift5 ftap5 ltap5 dc {s5}
vshift6 ftap6 ltap6 dc {s6}
vshift7 ftap7 ltap7 dc {s7}
vshift8 ftap8 ltap8 dc {s8}
vshift9 ftap9 ltap9 dc {s9}
vshift10 ftap10 ltap10 dc {s10}
vshift11 ftap11 ltap11 dc {s11}
vshift12 ftap12 ltap12 dc {s12}
vshift13 ftap13 ltap13 dc {s13}
vshift14 ftap14 ltap14 dc {s14}
vshift15 ftap15 ltap15 dc {s15}

* clock, 20 MHz, first rise at 5 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclk clk_source clk_in 50
xclkbuf clk clk_in vdd 0 sg13g2_buf_4

xflash vin ftap1 ftap2 ftap3 ftap4 ftap5 ftap6 ftap7 ftap8 ftap9 ftap10 ftap11 ftap12 ftap13 ftap14 ftap15
+ clk vbp t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 flash

.control
set num_threads=1
save vdd vin t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ltap1 ltap2 ltap3 ltap4 ltap5 ltap6 ltap7 ltap8 ltap9 ltap10 ltap11 ltap12 ltap13 ltap14 ltap15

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

* Bisection on x(j) = VIN - TAP(j), one decision a step. The output latch holds each
* decision from the CLK rise at 5 ns until CLK falls at 30 ns, so it is read at 12 ns.
* Each step resets the circuit, because altering the shifts in place starts the operating
* point from the last transient and moves a threshold by one bisection step now and then.
* Bounds live in the constant plot, since every transient opens a plot of its own.
setplot const
let low = unitvec(15) * -20e-3
let high = unitvec(15) * 20e-3
let input = $input_level
let rest_taps = vector(15)
let index = 0
foreach tap $rest
  let rest_taps[index] = $tap
  let index = index + 1
end
let step = 0
while step < 12
  let middle = (low + high) / 2
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let index = $j - 1
    let shift = input - rest_taps[index] - middle[index]
    alterparam s$j = $&shift
  end
  reset
  tran 20p 12n 0 100p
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
    else
      let low[index] = middle[index]
    end
    let index = index + 1
  end
  destroy all
  let step = step + 1
end

let offset_mv = 1e3 * (low + high) / 2
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = $j - 1
  let value = offset_mv[index]
  echo "offset_mv_{$j} = $&value"
end
.endc

.end
