* akimbo-gauge model: input-referred threshold of each flash comparator, all fifteen at once

.param level=0.25 x1=0 x2=0 x3=0 x4=0 x5=0 x6=0 x7=0 x8=0 x9=0 x10=0 x11=0 x12=0 x13=0 x14=0 x15=0

* supply
vdd vdd 0 {vdd}

* preamp bias as the pvc makes it: four unit PMOS in a diode, 20 uA drawn out of VBP
xref1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xref2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xref3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xref4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
ibias vbp 0 20u
rbias vbp 0 10meg

* flash input behind vbuf's output impedance
vin vin_source 0 {level}
rin vin_source vin 500

* Each comparator gets its own tap source, level - x(j), behind a tap's impedance, so one
* bisection step moves all fifteen at once.
vtap1 tap1_source 0 {level - x1}
rtap1 tap1_source tap1 3k
ctap1 tap1 0 200f
vtap2 tap2_source 0 {level - x2}
rtap2 tap2_source tap2 3k
ctap2 tap2 0 200f
vtap3 tap3_source 0 {level - x3}
rtap3 tap3_source tap3 3k
ctap3 tap3 0 200f
vtap4 tap4_source 0 {level - x4}
rtap4 tap4_source tap4 3k
ctap4 tap4 0 200f
vtap5 tap5_source 0 {level - x5}
rtap5 tap5_source tap5 3k
ctap5 tap5 0 200f
vtap6 tap6_source 0 {level - x6}
rtap6 tap6_source tap6 3k
ctap6 tap6 0 200f
vtap7 tap7_source 0 {level - x7}
rtap7 tap7_source tap7 3k
ctap7 tap7 0 200f
vtap8 tap8_source 0 {level - x8}
rtap8 tap8_source tap8 3k
ctap8 tap8 0 200f
vtap9 tap9_source 0 {level - x9}
rtap9 tap9_source tap9 3k
ctap9 tap9 0 200f
vtap10 tap10_source 0 {level - x10}
rtap10 tap10_source tap10 3k
ctap10 tap10 0 200f
vtap11 tap11_source 0 {level - x11}
rtap11 tap11_source tap11 3k
ctap11 tap11 0 200f
vtap12 tap12_source 0 {level - x12}
rtap12 tap12_source tap12 3k
ctap12 tap12 0 200f
vtap13 tap13_source 0 {level - x13}
rtap13 tap13_source tap13 3k
ctap13 tap13 0 200f
vtap14 tap14_source 0 {level - x14}
rtap14 tap14_source tap14 3k
ctap14 tap14 0 200f
vtap15 tap15_source 0 {level - x15}
rtap15 tap15_source tap15 3k
ctap15 tap15 0 200f

* clock, 20 MHz, first rise at 5 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclk clk_source clk_in 50
xclkbuf clk clk_in vdd 0 sg13g2_buf_4

xflash vin tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ clk vbp t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 flash

.control
set num_threads=1
save vdd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15

* Bisection on x(j) = VIN - TAP(j), one decision a step, read just before CLK falls.
* Bounds live in the constant plot, since every transient opens a plot of its own.
setplot const
let low = unitvec(15) * -20e-3
let high = unitvec(15) * 20e-3
let step = 0
while step < 12
  let middle = (low + high) / 2
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let index = $j - 1
    let x = middle[index]
    alterparam x$j = $&x
  end
  reset
  tran 20p 29n 0 100p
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
