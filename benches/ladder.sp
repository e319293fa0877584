* ladder: settling after a window move and after the flash's kickback, LSB and window error

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 100

* preamp bias from the core's reference, 20 uA
ibias vbp 0 20u
rbias vbp 0 10meg

* window schedule: k = 0 to 7 for 100 ns each, then 0, 7 and 3 from 800 ns
vsel0 sel0_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 800n 0 800.1n {vdd} 900n {vdd} 900.1n 0)
vsel1 sel1_source 0 pulse(0 {vdd} 100n 0.1n 0.1n 99.9n 2u)
vsel2 sel2_source 0 pulse(0 {vdd} 200n 0.1n 0.1n 99.9n 2u)
vsel3 sel3_source 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 1000n 0 1000.1n {vdd})
vsel4 sel4_source 0 pulse(0 {vdd} 400n 0.1n 0.1n 99.9n 2u)
vsel5 sel5_source 0 pulse(0 {vdd} 500n 0.1n 0.1n 99.9n 2u)
vsel6 sel6_source 0 pulse(0 {vdd} 600n 0.1n 0.1n 99.9n 2u)
vsel7 sel7_source 0 pulse(0 {vdd} 700n 0.1n 0.1n 99.9n 200n 2)

* selects reach the ladder through stdcell buffers
rsel0 sel0_source sel0_in 50
rsel1 sel1_source sel1_in 50
rsel2 sel2_source sel2_in 50
rsel3 sel3_source sel3_in 50
rsel4 sel4_source sel4_in 50
rsel5 sel5_source sel5_in 50
rsel6 sel6_source sel6_in 50
rsel7 sel7_source sel7_in 50
xselbuf0 sel0 sel0_in vdd vss sg13g2_buf_1
xselbuf1 sel1 sel1_in vdd vss sg13g2_buf_1
xselbuf2 sel2 sel2_in vdd vss sg13g2_buf_1
xselbuf3 sel3 sel3_in vdd vss sg13g2_buf_1
xselbuf4 sel4 sel4_in vdd vss sg13g2_buf_1
xselbuf5 sel5 sel5_in vdd vss sg13g2_buf_1
xselbuf6 sel6 sel6_in vdd vss sg13g2_buf_1
xselbuf7 sel7 sel7_in vdd vss sg13g2_buf_1

* clock held low until the kickback test, then 20 MHz
vclk clk_source 0 pulse(0 {vdd} 1100n 0.1n 0.1n 24.9n 50n)
rclk clk_source clk 50

* flash input mid-window at k = 3, behind vbuf's output impedance
vin vin_source 0 0.217
rin vin_source vin 200

* The core's own buffer output is left open, since the source above stands in for it.
* Its converter idles with UP low and CLK low.
xcore 0 vdd 0 rstcap vcap vbuf_out vbp vbpc vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vdd vss core
xflash vin tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 clk vbp
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss flash

* decisions load the controller's inputs
xtbuf1 tq1 t1 vdd vss sg13g2_buf_1
xtbuf2 tq2 t2 vdd vss sg13g2_buf_1
xtbuf3 tq3 t3 vdd vss sg13g2_buf_1
xtbuf4 tq4 t4 vdd vss sg13g2_buf_1
xtbuf5 tq5 t5 vdd vss sg13g2_buf_1
xtbuf6 tq6 t6 vdd vss sg13g2_buf_1
xtbuf7 tq7 t7 vdd vss sg13g2_buf_1
xtbuf8 tq8 t8 vdd vss sg13g2_buf_1
xtbuf9 tq9 t9 vdd vss sg13g2_buf_1
xtbuf10 tq10 t10 vdd vss sg13g2_buf_1
xtbuf11 tq11 t11 vdd vss sg13g2_buf_1
xtbuf12 tq12 t12 vdd vss sg13g2_buf_1
xtbuf13 tq13 t13 vdd vss sg13g2_buf_1
xtbuf14 tq14 t14 vdd vss sg13g2_buf_1
xtbuf15 tq15 t15 vdd vss sg13g2_buf_1

.include ../netlist/core.spice
.include ../netlist/flash.spice

.control
set num_threads=1
save tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
tran 0.05n 1250n 0 0.1n

* tap levels late in each window, stored at k * 15 + j - 1
let level = vector(120)
let k = 0
while k < 8
  let mask = (time ge (k * 100n + 93n)) * (time le (k * 100n + 98n))
  let j = 1
  while j < 16
    let level[k * 15 + j - 1] = mean(v(tap$&j) * mask) / mean(mask)
    let j = j + 1
  end
  let k = k + 1
end

* LSB from the tap1 to tap15 span, averaged over the windows
let span = 0
let k = 0
while k < 8
  let span = span + level[k * 15 + 14] - level[k * 15]
  let k = k + 1
end
let lsb = span / (8 * 14)
let q = 8 * lsb
let lsb_mv = 1000 * lsb

* worst tap against its ideal level (k + j/8) q
let window_error_lsb = 0
let k = 0
while k < 8
  let j = 1
  while j < 16
    let error = abs(level[k * 15 + j - 1] - (k + j / 8) * q) / lsb
    if error > window_error_lsb
      let window_error_lsb = error
    end
    let j = j + 1
  end
  let k = k + 1
end

* settling to LSB/10 after the move from k = 0 to k = 7 at 900 ns, and after the move from
* k = 7 to k = 3 at 1000 ns
* The second is the slower one: a middle window sees the highest string impedance, and the
* whole sub-ladder moves by 4q as one common mode.
let limit = lsb / 10
let settle = vector(2)
let index = 0
foreach moved 900e-9 1000e-9
  let final = (time ge $moved + 90n) * (time le $moved + 98n)
  let after_move = (time ge $moved) * (time le $moved + 100n)
  let last = $moved
  let j = 1
  while j < 16
    let target = mean(v(tap$&j) * final) / mean(final)
    let late = vecmax((abs(v(tap$&j) - target) gt limit) * after_move * time)
    if late > last
      let last = late
    end
    let j = j + 1
  end
  let settle[index] = (last - $moved) * 1e9
  let index = index + 1
end
let settle_move_top_ns = settle[0]
let settle_move_middle_ns = settle[1]
let settle_move_ns = vecmax(settle)

* kickback of the clocked flash at k = 3, CLK rising at 1150 ns and falling at 1175 ns
let quiet = (time ge 1090n) * (time le 1099n)
let after_rise = (time ge 1150n) * (time lt 1175n)
let after_fall = (time ge 1175n) * (time lt 1200n)
let last_rise = 1150n
let last_fall = 1175n
let kick = 0
let j = 1
while j < 16
  let target = mean(v(tap$&j) * quiet) / mean(quiet)
  let deviation = abs(v(tap$&j) - target)
  let peak = vecmax(deviation * (after_rise + after_fall))
  if peak > kick
    let kick = peak
  end
  let late = vecmax((deviation gt limit) * after_rise * time)
  if late > last_rise
    let last_rise = late
  end
  let late = vecmax((deviation gt limit) * after_fall * time)
  if late > last_fall
    let last_fall = late
  end
  let j = j + 1
end
let settle_kick_ns = (last_rise - 1150n) * 1e9
if (last_fall - 1175n) * 1e9 > settle_kick_ns
  let settle_kick_ns = (last_fall - 1175n) * 1e9
end
let kick_peak_mv = 1000 * kick

echo "lsb_mv = $&lsb_mv"
echo "window_error_lsb = $&window_error_lsb"
echo "settle_move_top_ns = $&settle_move_top_ns"
echo "settle_move_middle_ns = $&settle_move_middle_ns"
echo "settle_move_ns = $&settle_move_ns"
echo "settle_kick_ns = $&settle_kick_ns"
echo "kick_peak_mv = $&kick_peak_mv"
let k = 0
while k < 8
  let bottom = 1000 * level[k * 15]
  let top = 1000 * level[k * 15 + 14]
  echo "window $&k: tap1 $&bottom mV, tap15 $&top mV"
  let k = k + 1
end
.endc

.end
