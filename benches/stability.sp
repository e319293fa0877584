* akimbo-gauge stability: vbuf's loop gain with the flash as load, broken at its feedback input

.include ../netlist/core.spice
.include ../netlist/flash.spice

.param vcap_level=0.20

* supply and bias
vsupply VDD 0 {vdd}
ibias VBP 0 20u
rbias VBP 0 10meg

* hold level on VCAP, converter idle, CLK low so the reset is off
vcap VCAP 0 {vcap_level}

* ladder at VREF 0.5 V through 100 Ohm, its window raised by the control block through the monitor's buffers
vref vref_source 0 0.5
rref vref_source VREF 100
vsel0 SELD0 0 0
vsel1 SELD1 0 0
vsel2 SELD2 0 0
vsel3 SELD3 0 0
vsel4 SELD4 0 0
vsel5 SELD5 0 0
vsel6 SELD6 0 0
vsel7 SELD7 0 0
xselbuf0 SEL0 SELD0 VDD 0 sg13g2_buf_1
xselbuf1 SEL1 SELD1 VDD 0 sg13g2_buf_1
xselbuf2 SEL2 SELD2 VDD 0 sg13g2_buf_1
xselbuf3 SEL3 SELD3 VDD 0 sg13g2_buf_1
xselbuf4 SEL4 SELD4 VDD 0 sg13g2_buf_1
xselbuf5 SEL5 SELD5 VDD 0 sg13g2_buf_1
xselbuf6 SEL6 SELD6 VDD 0 sg13g2_buf_1
xselbuf7 SEL7 SELD7 VDD 0 sg13g2_buf_1
xcore 0 VDD 0 RSTCAP VCAP VIN VBP VBPC VREF SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VDD 0 core

* flash with CLK low, so the preamps run and the latches sit in reset
xflash VIN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ 0 VBP T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD 0 flash
xtbuf1 TB1 T1 VDD 0 sg13g2_buf_1
xtbuf2 TB2 T2 VDD 0 sg13g2_buf_1
xtbuf3 TB3 T3 VDD 0 sg13g2_buf_1
xtbuf4 TB4 T4 VDD 0 sg13g2_buf_1
xtbuf5 TB5 T5 VDD 0 sg13g2_buf_1
xtbuf6 TB6 T6 VDD 0 sg13g2_buf_1
xtbuf7 TB7 T7 VDD 0 sg13g2_buf_1
xtbuf8 TB8 T8 VDD 0 sg13g2_buf_1
xtbuf9 TB9 T9 VDD 0 sg13g2_buf_1
xtbuf10 TB10 T10 VDD 0 sg13g2_buf_1
xtbuf11 TB11 T11 VDD 0 sg13g2_buf_1
xtbuf12 TB12 T12 VDD 0 sg13g2_buf_1
xtbuf13 TB13 T13 VDD 0 sg13g2_buf_1
xtbuf14 TB14 T14 VDD 0 sg13g2_buf_1
xtbuf15 TB15 T15 VDD 0 sg13g2_buf_1

* loop break at vbuf's feedback input
* The netlist copy takes the gates of vbuf's feedback fingers off VIN and puts them on the global
* node vbuf_loop. The 0 V source closes the loop again, and the two injections follow
* Middlebrook: one run drives vinj, the other drives iinj into VIN.
vinj vbuf_loop VIN dc 0 ac 1
iinj 0 VIN dc 0 ac 0

.control
set num_threads=1

* The window is switched by alter rather than alterparam, which would reload the circuit,
* so each operating point starts from the last one.
let supply = @vsupply[dc]
foreach window 0 1 2 3 4 5 6 7
  foreach other 0 1 2 3 4 5 6 7
    alter vsel$other dc=0
  end
  alter vsel$window dc=$&supply

  * where VIN sits against this window's taps
  op
  let vin_v = v(VIN)
  let tap_low_v = v(TAP1)
  let tap_high_v = v(TAP15)
  echo "vin_v_$window = $&vin_v"
  echo "tap_low_v_$window = $&tap_low_v"
  echo "tap_high_v_$window = $&tap_high_v"

  * voltage injection, then current injection
  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 40 10k 5g
  set voltage_run = $curplot
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 10k 5g

  * loop gain from both ratios
  * iy is the current from VIN into the gate side of the break.
  let voltage_ratio = -{$voltage_run}.v(VIN) / {$voltage_run}.v(vbuf_loop)
  let iy = -i(vinj)
  let current_ratio = (1 - iy) / iy
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_mag = abs(loop)
  let loop_phase = 180 * cph(loop) / pi

  * margin at the first fall through unity
  meas ac unity_hz when loop_mag=1 fall=1
  meas ac phase_deg find loop_phase when loop_mag=1 fall=1
  meas ac gain_10k find loop_mag at=10k
  let margin_deg = 180 + phase_deg
  echo "margin_deg_$window = $&margin_deg"
  echo "unity_hz_$window = $&unity_hz"
  echo "gain_10k_$window = $&gain_10k"
end
.endc

.end
