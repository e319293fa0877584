* akimbo-gauge stability: vbuf loop gain with the flash as load

.include ../netlist/core.spice
.include ../netlist/flash.spice

.param vcap_level=0.29 window=5

* supply and bias
vsupply VDD 0 {vdd}
ibias VBP 0 20u
rbias VBP 0 10meg

* vbuf driven at the hold level through the core's VCAP port, CLK low keeps the reset off
vin VCAP 0 dc {vcap_level} ac 1

* ladder, window 2 or window 5 so that the output sits among the taps
vref vref_source 0 0.5
rref vref_source VREF 100
vsel2 SEL2 0 {window == 2 ? vdd : 0}
vsel5 SEL5 0 {window == 5 ? vdd : 0}
xcore 0 VDD 0 RSTCAP VCAP VIN VBP VBPC VREF 0 0 SEL2 0 0 SEL5 0 0
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VDD 0 core

* flash with CLK low, so the preamps run and the latches sit in reset
xflash VIN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ 0 VBP T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD 0 flash

.control
set num_threads=1
save VIN VCAP
let worst_pm = 1000
let worst_ugf = 0
let least_gain = 1e9

* vbuf closes its own loop internally with unity feedback, so the loop gain is
* recovered from the closed-loop response as A = VOUT / (VIN - VOUT).
* Two hold levels: top of the range in window 5, and mid-range in window 2.
foreach level 0.29 0.12
  if $level = 0.12
    alterparam window=2
  end
  alterparam vcap_level=$level
  reset
  ac dec 40 10k 10g
  let loop = v(VIN) / (v(VCAP) - v(VIN))
  let loop_mag = abs(loop)
  let loop_phase = 180 * cph(loop) / pi
  meas ac ugf when loop_mag=1 fall=1
  meas ac phase_at_ugf find loop_phase when loop_mag=1 fall=1
  let pm = 180 + phase_at_ugf
  echo "level $level V: pm $&pm deg at $&ugf Hz"
  meas ac low_gain find loop_mag at=10k
  if low_gain < least_gain
    let least_gain = low_gain
  end
  if pm < worst_pm
    let worst_pm = pm
    let worst_ugf = ugf
  end
end

let phase_margin_deg = worst_pm
let unity_gain_mhz = worst_ugf / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"

* closed-loop gain error 1 / (1 + A) from the open-loop gain at 10 kHz
let gain_error_pct = 100 / (1 + least_gain)
echo "gain_error_pct = $&gain_error_pct"
.endc

.end
