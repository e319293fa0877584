* akimbo-gauge threshold shift: comparator thresholds after a conversion's own input step against a steady input

.include ../netlist/core.spice
.include ../netlist/flash.spice

.param width=1.6n window=5 bottom=0
.csparam bottom={bottom}
.option noinit

* supply and bias
vsupply VDD 0 {vdd}
ibias VBP 0 20u
rbias VBP 0 10meg
vref vref_source 0 0.5
rref vref_source VREF 100

* clock through 50 Ohm and a kit buffer
* CLK starts high, so the operating point has RSTCAP high and the cap and the pulse
* converter's latch cleared, as after a reset phase. CLK falls at 2 ns and rises at 27 ns.
vclock clock_source 0 pulse({vdd} 0 2n 100p 100p 24.9n 50n)
rclock clock_source clock_pad 50
xclock CLK clock_pad VDD 0 sg13g2_buf_4

* pulse at the latest arrival, START 4 ns after CLK falls
vstart start_source 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0)
vstop stop_source 0 pwl(0 0 {6n+width} 0 {6.1n+width} {vdd} 16n {vdd} 16.1n 0)
rstart start_source START 50
rstop stop_source STOP 50

* Static runs hold the cap at the dynamic run's hold level through 1 Ohm, so vbuf gives a
* steady input while everything else, the pulse included, runs as in a conversion. Dynamic
* runs leave 1 TOhm there, which leaks under 1 pA.
vhold hold_source 0 dc 0
rhold hold_source VCAP 1e12

* window select
vsel0 SEL0 0 {window == 0 ? vdd : 0}
vsel1 SEL1 0 {window == 1 ? vdd : 0}
vsel2 SEL2 0 {window == 2 ? vdd : 0}
vsel3 SEL3 0 {window == 3 ? vdd : 0}
vsel4 SEL4 0 {window == 4 ? vdd : 0}
vsel5 SEL5 0 {window == 5 ? vdd : 0}
vsel6 SEL6 0 {window == 6 ? vdd : 0}
vsel7 SEL7 0 {window == 7 ? vdd : 0}

xconv START STOP RSTCAP UP UPB VDD 0 pulse_conv
xcore UP UPB CLK RSTCAP VCAP VIN VBP VBPC VREF SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ LTAP1 LTAP2 LTAP3 LTAP4 LTAP5 LTAP6 LTAP7 LTAP8 LTAP9 LTAP10 LTAP11 LTAP12 LTAP13 LTAP14 LTAP15 VDD 0 core

* Each comparator sees its own tap through a series source, which the search sets so that
* all fifteen sit near their thresholds at once. The kickback still meets the ladder's and
* vbuf's own impedances.
vshift1 FTAP1 LTAP1 dc 0
vshift2 FTAP2 LTAP2 dc 0
vshift3 FTAP3 LTAP3 dc 0
vshift4 FTAP4 LTAP4 dc 0
vshift5 FTAP5 LTAP5 dc 0
vshift6 FTAP6 LTAP6 dc 0
vshift7 FTAP7 LTAP7 dc 0
vshift8 FTAP8 LTAP8 dc 0
vshift9 FTAP9 LTAP9 dc 0
vshift10 FTAP10 LTAP10 dc 0
vshift11 FTAP11 LTAP11 dc 0
vshift12 FTAP12 LTAP12 dc 0
vshift13 FTAP13 LTAP13 dc 0
vshift14 FTAP14 LTAP14 dc 0
vshift15 FTAP15 LTAP15 dc 0

* flash as the load of vbuf
xflash VIN FTAP1 FTAP2 FTAP3 FTAP4 FTAP5 FTAP6 FTAP7 FTAP8 FTAP9 FTAP10 FTAP11 FTAP12 FTAP13 FTAP14 FTAP15
+ CLK VBP T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD 0 flash

.control
set num_threads=1
save VDD VIN VCAP LTAP1 LTAP2 LTAP3 LTAP4 LTAP5 LTAP6 LTAP7 LTAP8 LTAP9 LTAP10 LTAP11 LTAP12 LTAP13 LTAP14 LTAP15
save T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

* The 1.6 ns width gives the largest step and is always run. bottom=1 adds 0.4 ns, which
* doubles the run time. Windows 5 and 1 put each width's level in the middle of the taps.
set labels = ( "1p6" "0p4" )
set widths = ( 1.6n 0.4n )
set windows = ( 5 1 )
set cases = ( 1 )
if bottom > 0.5
  set cases = ( 1 2 )
end

* Every threshold is x(j) = VIN - TAP(j) - s(j) at the flip, with VIN and TAP(j) taken at the
* hold point 0.5 ns ahead of the CLK rise in the same run, so the taps' own shift at the
* decision is counted once. Each run moves the bounds by the x it actually had, and the next
* run aims at their middle with the last run's VIN - TAP(j). The dynamic search reaches far
* up, because a preamp still recovering from the slew needs more input to flip.
set modes = ( "dynamic" "static" )
set lowest = ( -10e-3 -8e-3 )
set highest = ( 50e-3 8e-3 )
setplot const
let hold_time = 26.5n
let tolerance = 0.15e-3
let worst_lsb = 0
let runs = 0
foreach case $cases
  set label = "$labels[$case]"
  alterparam width = $widths[$case]
  alterparam window = $windows[$case]
  reset
  let estimate = vector(15) * 0
  foreach held 1 2
    set mode = "$modes[$held]"
    setplot const
    let low = unitvec(15) * $lowest[$held]
    let high = unitvec(15) * $highest[$held]
    let middle = (low + high) / 2

    * The first dynamic run has no VIN - TAP(j) yet, so it runs with s(j) = 0 to find them.
    if $held > 1.5
      alter vhold dc = $cap_level
      alter rhold = 1
    else
      alter rhold = 1e12
      let middle = vector(15) * 0
    end
    let step = 0
    let open = 1
    while open > 0.5
      let shift = estimate - middle
      foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let value = shift[$j - 1]
        alter vshift$j dc = $&value
      end

      * At 100 ps the hold level scattered by up to 0.4 mV between runs as the shift sources
      * changed the integrator's steps, more than the 0.15 mV brackets, so a search could not close.
      tran 20p 31n 0 50p

      * decisions, read 4 ns after the CLK rise
      let half = v(VDD)[length(v(VDD)) - 1] / 2
      set decisions = ( )
      foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let level = v(T$j)[length(v(T$j)) - 1]
        if abs(level - half) < 0.2 * half
          echo "error: comparator $j is undecided at the end of a $mode run of {$label}"
        end
        let decision = level gt half
        set decisions = ( $decisions $&decision )
      end

      * hold-point levels, interpolated between the two time points around it
      let after = floor(mean(time lt hold_time) * length(time) + 0.5)
      let fraction = (hold_time - time[after - 1]) / (time[after] - time[after - 1])
      let vin_hold = v(VIN)[after - 1] + fraction * (v(VIN)[after] - v(VIN)[after - 1])
      let cap_hold = v(VCAP)[after - 1] + fraction * (v(VCAP)[after] - v(VCAP)[after - 1])
      set differences = ( )
      foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let tap_hold = v(LTAP$j)[after - 1] + fraction * (v(LTAP$j)[after] - v(LTAP$j)[after - 1])
        let difference = vin_hold - tap_hold
        set differences = ( $differences $&difference )
      end
      let span = v(LTAP15)[after - 1] + fraction * (v(LTAP15)[after] - v(LTAP15)[after - 1])
      let span = span - v(LTAP1)[after - 1] - fraction * (v(LTAP1)[after] - v(LTAP1)[after - 1])
      set vin_level = "$&vin_hold"
      set cap_level = "$&cap_hold"
      set span_level = "$&span"

      * move the bounds
      setplot const
      let index = 0
      foreach difference $differences
        let estimate[index] = $difference
        let index = index + 1
      end
      let x = estimate - shift
      let index = 0
      foreach decision $decisions
        if $decision > 0.5
          if x[index] < high[index]
            let high[index] = x[index]
          end
        else
          if x[index] > low[index]
            let low[index] = x[index]
          end
        end
        let index = index + 1
      end
      let middle = (low + high) / 2
      let runs = runs + 1
      let step = step + 1
      let open = vecmax(high - low) gt tolerance
      if step > 19
        let open = 0
      end
      destroy all
    end

    * every bracket must have closed, and left the search limits
    setplot const
    if vecmax(high - low) > tolerance
      echo "error: the $mode search of {$label} did not close within 20 runs"
    end
    if vecmin(low) < $lowest[$held] + 1e-6
      echo "error: a $mode threshold of {$label} lies below the search range"
    end
    if vecmax(high) > $highest[$held] - 1e-6
      echo "error: a $mode threshold of {$label} lies above the search range"
    end
    let threshold_$mode = middle
    let vin_mv = 1e3 * $vin_level
    echo "hold_vin_mv_{$label}_$mode = $&vin_mv"
  end

  * shift of each comparator, in mV and in sub-ladder segments of this window
  let lsb_mv = 1e3 * $span_level / 14
  let shift_mv = 1e3 * (threshold_dynamic - threshold_static)
  let static_mv = 1e3 * threshold_static
  let dynamic_mv = 1e3 * threshold_dynamic
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let index = $j - 1
    let value = static_mv[index]
    echo "threshold_static_mv_{$label}_$j = $&value"
    let value = dynamic_mv[index]
    echo "threshold_dynamic_mv_{$label}_$j = $&value"
    let value = shift_mv[index]
    echo "threshold_shift_mv_{$label}_$j = $&value"
  end
  let worst_mv = vecmax(abs(shift_mv))
  let worst_case_lsb = worst_mv / lsb_mv
  echo "lsb_mv_{$label} = $&lsb_mv"
  echo "threshold_shift_worst_mv_{$label} = $&worst_mv"
  echo "threshold_shift_worst_lsb_{$label} = $&worst_case_lsb"
  if worst_case_lsb > worst_lsb
    let worst_lsb = worst_case_lsb
  end
end

echo "threshold_runs = $&runs"
echo "threshold_shift_lsb = $&worst_lsb"
.endc

.end
