* akimbo-gauge model: flash codes of a swept pulse width at one fixed window

* sweep_pulses.spice holds this deck's START and STOP sources, the window, and
* .csparam conversions: the number of conversions from 128 ns on, one a cycle.
.include sweep_pulses.spice

* 1 TOhm from every node to ground, about 1 pA, which the operating point at ss_cold
* needs since vbuf's load cascode came in (it failed at VBP without it)
.option rshunt=1e12

* supply and bias
vsupply VDD 0 {vdd}
ibias VBP 0 20u
rbias VBP 0 10meg

* clock, 20 MHz through 50 Ohm and a kit buffer
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclock clock_source clock_pad 50
xclock CLK clock_pad VDD 0 sg13g2_buf_4

rstart start_source START 50
rstop stop_source STOP 50

* one-hot window select
vsel0 SEL0 0 {(window == 0) ? vdd : 0}
vsel1 SEL1 0 {(window == 1) ? vdd : 0}
vsel2 SEL2 0 {(window == 2) ? vdd : 0}
vsel3 SEL3 0 {(window == 3) ? vdd : 0}
vsel4 SEL4 0 {(window == 4) ? vdd : 0}
vsel5 SEL5 0 {(window == 5) ? vdd : 0}
vsel6 SEL6 0 {(window == 6) ? vdd : 0}
vsel7 SEL7 0 {(window == 7) ? vdd : 0}

* converter, core with VREF 0.5 V through 100 Ohm, and the flash
vref vref_source 0 0.5
rref vref_source VREF 100
xconv START STOP RSTCAP UP UPB VDD 0 pulse_conv
xcore UP UPB CLK RSTCAP VCAP VIN VBP VBPC VREF SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VDD 0 core
xflash VIN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ CLK VBP T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD 0 flash

* decisions load the controller's inputs
xtbuf1 TQ1 T1 VDD 0 sg13g2_buf_1
xtbuf2 TQ2 T2 VDD 0 sg13g2_buf_1
xtbuf3 TQ3 T3 VDD 0 sg13g2_buf_1
xtbuf4 TQ4 T4 VDD 0 sg13g2_buf_1
xtbuf5 TQ5 T5 VDD 0 sg13g2_buf_1
xtbuf6 TQ6 T6 VDD 0 sg13g2_buf_1
xtbuf7 TQ7 T7 VDD 0 sg13g2_buf_1
xtbuf8 TQ8 T8 VDD 0 sg13g2_buf_1
xtbuf9 TQ9 T9 VDD 0 sg13g2_buf_1
xtbuf10 TQ10 T10 VDD 0 sg13g2_buf_1
xtbuf11 TQ11 T11 VDD 0 sg13g2_buf_1
xtbuf12 TQ12 T12 VDD 0 sg13g2_buf_1
xtbuf13 TQ13 T13 VDD 0 sg13g2_buf_1
xtbuf14 TQ14 T14 VDD 0 sg13g2_buf_1
xtbuf15 TQ15 T15 VDD 0 sg13g2_buf_1

.control
set num_threads=1
save VIN VDD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
let stop_time = (128e-9 + conversions * 50e-9)
tran 20p $&stop_time 0 100p

* Conversion i starts at 128 + 50 i ns and is decided at 150 + 50 i ns. The hold level is
* read 0.5 ns ahead of the decision, and the decisions 1 ns before CLK falls, when the
* controller samples them.
let half = v(VDD)[0] / 2
let i = 0
while i < conversions
  let hold_time = 149.5e-9 + i * 50e-9
  let decision_time = 174e-9 + i * 50e-9
  meas tran hold find v(VIN) at=$&hold_time
  let level_mv = hold * 1e3
  echo "level_mv_{$&i} = $&level_mv"
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran decision find v(T$j) at=$&decision_time
    let bit = decision gt half
    echo "bit_{$&i}_{$j} = $&bit"
  end
  let i = i + 1
end
.endc

.end
