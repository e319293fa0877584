* akimbo-gauge monitor: one calibrated measurement, then a second that reuses the window

.include ../netlist/core.spice
.include ../netlist/flash.spice
.include ../netlist/monitor.spice

.param data_width=1.00n clock_width=1.15n ref_width=1.075n
.csparam data_width={data_width} clock_width={clock_width}

* supply and bias
* The run starts from zero with uic and a supply ramp, because the whole monitor's operating
* point does not converge at ss_cold. The reset ends at 230 ns, once the bias lines have settled.
vsupply VDD 0 pwl(0 0 10n {vdd})
ibias IBIAS 0 20u
rbias IBIAS 0 10meg
vref vref_source 0 0.5
rref vref_source VREF 100

* clock, 20 MHz through 50 Ohm, falling at 25, 75, 125 ns
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclock clock_source CLK 50

* controls: reset until 230 ns so the bias settles after power-up, GO seen at the rising
* edges at 250 and 600 ns, CAL only for the first measurement
vrst rst_source 0 pwl(0 0 230n 0 230.1n {vdd})
rrst rst_source RST_N 50
vgo go_source 0 pwl(0 0 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0 590n 0 590.1n {vdd} 610n {vdd} 610.1n 0)
rgo go_source GO 50
vcal cal_source 0 pwl(0 0 230n 0 230.1n {vdd} 550n {vdd} 550.1n 0)
rcal cal_source CAL 50

* pulses, START 3 ns after CLK falls for the reference
* The data pulse starts 2 ns after the fall and the clock pulse 4 ns after it in the first
* measurement, and the reverse in the second, the two ends of the arrival range.
* The lone START at 228 ns has no STOP, so the converter's latch is set when the measurement
* is started, and the next RSTCAP must clear it.
vstart start_source 0 pwl(0 0
+ 228n 0 228.1n {vdd} 238n {vdd} 238.1n 0
+ 278n 0 278.1n {vdd} 288n {vdd} 288.1n 0
+ 328n 0 328.1n {vdd} 338n {vdd} 338.1n 0
+ 378n 0 378.1n {vdd} 388n {vdd} 388.1n 0
+ 428n 0 428.1n {vdd} 438n {vdd} 438.1n 0
+ 477n 0 477.1n {vdd} 488n {vdd} 488.1n 0
+ 529n 0 529.1n {vdd} 538n {vdd} 538.1n 0
+ 628n 0 628.1n {vdd} 638n {vdd} 638.1n 0
+ 679n 0 679.1n {vdd} 688n {vdd} 688.1n 0
+ 727n 0 727.1n {vdd} 738n {vdd} 738.1n 0)
vstop stop_source 0 pwl(0 0
+ {278n+ref_width} 0 {278.1n+ref_width} {vdd} 288n {vdd} 288.1n 0
+ {328n+ref_width} 0 {328.1n+ref_width} {vdd} 338n {vdd} 338.1n 0
+ {378n+ref_width} 0 {378.1n+ref_width} {vdd} 388n {vdd} 388.1n 0
+ {428n+ref_width} 0 {428.1n+ref_width} {vdd} 438n {vdd} 438.1n 0
+ {477n+data_width} 0 {477.1n+data_width} {vdd} 488n {vdd} 488.1n 0
+ {529n+clock_width} 0 {529.1n+clock_width} {vdd} 538n {vdd} 538.1n 0
+ {628n+ref_width} 0 {628.1n+ref_width} {vdd} 638n {vdd} 638.1n 0
+ {679n+clock_width} 0 {679.1n+clock_width} {vdd} 688n {vdd} 688.1n 0
+ {727n+data_width} 0 {727.1n+data_width} {vdd} 738n {vdd} 738.1n 0)
rstart start_source START 50
rstop stop_source STOP 50

xmon START STOP CLK RST_N GO CAL IBIAS VREF
+ PHASE0 PHASE1 SKEW0 SKEW1 SKEW2 SKEW3 SKEW4 SKEW5 RANGE_ERR CAL_ERR DONE
+ CODE_REF0 CODE_REF1 CODE_REF2 CODE_REF3 CODE_REF4 CODE_REF5 CODE_REF6
+ CODE_DATA0 CODE_DATA1 CODE_DATA2 CODE_DATA3 CODE_DATA4 CODE_DATA5 CODE_DATA6
+ CODE_CLOCK0 CODE_CLOCK1 CODE_CLOCK2 CODE_CLOCK3 CODE_CLOCK4 CODE_CLOCK5 CODE_CLOCK6
+ VDD 0 monitor

.control
set num_threads=1
save VDD VREF CLK START STOP RST_N GO CAL
save i(vsupply) i(vref) i(vclock) i(vstart) i(vstop) i(vrst) i(vgo) i(vcal)
save i(v.xmon.vpulse_conv) i(v.xmon.vcore) i(v.xmon.vflash) i(v.xmon.vlogic)
save SKEW0 SKEW1 SKEW2 SKEW3 SKEW4 SKEW5 RANGE_ERR CAL_ERR DONE
save CODE_REF0 CODE_REF1 CODE_REF2 CODE_REF3 CODE_REF4 CODE_REF5 CODE_REF6
save CODE_DATA0 CODE_DATA1 CODE_DATA2 CODE_DATA3 CODE_DATA4 CODE_DATA5 CODE_DATA6
save CODE_CLOCK0 CODE_CLOCK1 CODE_CLOCK2 CODE_CLOCK3 CODE_CLOCK4 CODE_CLOCK5 CODE_CLOCK6
save xmon.clki xmon.rstcap xmon.xflash.xcmp4.lo_p xmon.xflash.xcmp4.lo_n
save xmon.sel0 xmon.sel1 xmon.sel2 xmon.sel3 xmon.sel4 xmon.sel5 xmon.sel6 xmon.sel7
save xmon.t1 xmon.t2 xmon.t3 xmon.t4 xmon.t5 xmon.t6 xmon.t7 xmon.t8
save xmon.t9 xmon.t10 xmon.t11 xmon.t12 xmon.t13 xmon.t14 xmon.t15
tran 20p 782n 0 100p uic

let high = v(VDD)[length(v(VDD)) - 1] / 2
echo "logic_high_v = 1"

* each conversion: window from SEL while it is held, t from the comparators after they decide
set steps = ( search1 search2 search3 ref data clock ref data clock )
let number = 0
foreach at_time 310n 360n 410n 460n 510n 560n 660n 710n 760n
  let number = number + 1
  let window = -1
  let count = 0
  foreach k 0 1 2 3 4 5 6 7
    meas tran sel_level find v(xmon.sel$k) at=$at_time
    if sel_level > high
      let window = $k
    end
  end
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran t_level find v(xmon.t$j) at=$at_time
    if t_level > high
      let count = count + 1
    end
  end
  let code = 8 * window + count
  set index = "$&number"
  echo "conversion $&number ($steps[$index]): window $&window, t $&count, code $&code"
end

* SKEW after each DONE
foreach bit 0 1 2 3 4 5
  meas tran skew_first find v(SKEW$bit) at=580n
  meas tran skew_second find v(SKEW$bit) at=780n
  echo "skew_first_b$bit = $&skew_first"
  echo "skew_second_b$bit = $&skew_second"
end

let data_first = data_width * 1e12
let clock_first = clock_width * 1e12
echo "data_width_ps_first = $&data_first"
echo "clock_width_ps_first = $&clock_first"
echo "data_width_ps_second = $&clock_first"
echo "clock_width_ps_second = $&data_first"

* codes and flags, as read by the tester
foreach read_at 580n 780n
  let code_ref = 0
  let code_data = 0
  let code_clock = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    meas tran level_ref find v(CODE_REF$bit) at=$read_at
    meas tran level_data find v(CODE_DATA$bit) at=$read_at
    meas tran level_clock find v(CODE_CLOCK$bit) at=$read_at
    if level_ref > 0.5
      let code_ref = code_ref + weight
    end
    if level_data > 0.5
      let code_data = code_data + weight
    end
    if level_clock > 0.5
      let code_clock = code_clock + weight
    end
    let weight = weight * 2
  end
  meas tran level_done find v(DONE) at=$read_at
  meas tran level_range find v(RANGE_ERR) at=$read_at
  meas tran level_cal find v(CAL_ERR) at=$read_at
  echo "at $read_at: CODE_REF $&code_ref, CODE_DATA $&code_data, CODE_CLOCK $&code_clock, DONE $&level_done, RANGE_ERR $&level_range, CAL_ERR $&level_cal"
end

* RSTCAP must rise well after the comparators decide at the CLK rise, timed at the first
* search step's decision at 300 ns, where comparator 4 has the least overdrive
let decided = v(xmon.xflash.xcmp4.lo_p) + v(xmon.xflash.xcmp4.lo_n)
meas tran decision when decided=$&high rise=1 from=299n
meas tran reset_start when v(xmon.rstcap)=$&high rise=1 from=299n
let rstcap_margin_ns = (reset_start - decision) * 1e9
echo "rstcap_margin_ns = $&rstcap_margin_ns"

* power delivered into the IP's pins over both measurements, from GO at 240 ns
let p_supply = -v(VDD) * i(vsupply)
let p_ref = -v(VREF) * i(vref)
let p_clock = -v(CLK) * i(vclock)
let p_start = -v(START) * i(vstart)
let p_stop = -v(STOP) * i(vstop)
let p_rst = -v(RST_N) * i(vrst)
let p_go = -v(GO) * i(vgo)
let p_cal = -v(CAL) * i(vcal)
foreach source p_supply p_ref p_clock p_start p_stop p_rst p_go p_cal
  meas tran average avg $source from=240n to=780n
  let average_mw = average * 1e3
  echo "source_power_mw = $&average_mw"
end

* supply current of each block over the same window, and what no block accounts for
meas tran supply_average avg i(vsupply) from=240n to=780n
meas tran reference_average avg i(vref) from=240n to=780n
let unassigned = -supply_average
foreach part pulse_conv core flash logic
  meas tran block_average avg i(v.xmon.v$part) from=240n to=780n
  let unassigned = unassigned - block_average
  let block_ua = block_average * 1e6
  echo "supply_ua_$part = $&block_ua"
end
let total_ua = -supply_average * 1e6
let reference_ua = -reference_average * 1e6
let unassigned_ua = unassigned * 1e6
echo "supply_ua_total = $&total_ua"
echo "supply_ua_vref = $&reference_ua"
echo "supply_ua_unassigned = $&unassigned_ua"
.endc

.end
