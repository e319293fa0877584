* akimbo-gauge comparator offset at 60 mV input common mode

.param vcm=0.06 vd=0

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
cdec vdd 0 100p

* bias, as pvc makes it: four unit PMOS in a diode, 20 uA drawn out of VBP
xref1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xref2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xref3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xref4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
ibias vbp 0 20u
rbias vbp 0 10meg

* inputs: INP from the buffer output, INM from a ladder tap with its cap
vinp inp_src 0 {vcm+vd}
rinp inp_src inp 500
vinm inm_src 0 {vcm}
rinm inm_src inm 3k
cinm inm 0 200f

* clock, 20 MHz, first rise at 5 ns
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclk clk_src clk_in 50
xclkbuf clk clk_in vdd 0 sg13g2_buf_1

xdut inp inm clk vbp out vdd 0 comparator

* next stage
xload out_load out vdd 0 sg13g2_buf_1

.control
set num_threads=1
save out vdd

* Bisection on vd, one decision per step. The output latch holds the decision from the
* CLK rise at 5 ns until CLK falls at 30 ns, so it is read at 12 ns.
set lo = -20e-3
set hi = 20e-3
let step = 0
while step < 11
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam vd = $mid
  reset
  tran 20p 12n
  let vout = v(out)[length(v(out)) - 1]
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  if vout > half
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
  let step = step + 1
end

let offset = 1000 * ($lo + $hi) / 2
echo "offset_mv = $&offset"
.endc

.end
