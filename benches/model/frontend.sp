* akimbo-gauge model: flash input against pulse width, and after a conversion with no pulse

* supply and bias
vsupply VDD 0 {vdd}
ibias VBP 0 20u
rbias VBP 0 10meg

* clock, 20 MHz through 50 Ohm and a kit buffer
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclock clock_source clock_pad 50
xclock CLK clock_pad VDD 0 sg13g2_buf_4

* The first cycle only resets, so the bias settles from the power-up state. Then
* widths of 0.4, 0.8, 1.2 and 1.6 ns, each twice in a row, START 3 ns after each CLK fall,
* and one cycle with no START. The second of each pair is measured: the converter keeps a
* little memory of the width before, and in a measurement each pulse follows one of
* nearly its own width. A second reset cycle ahead of the first pair moved no level by
* more than 0.02 mV, so it is left out.
vstart start_source 0 pwl(0 0
+ 78n 0 78.1n {vdd} 90n {vdd} 90.1n 0
+ 128n 0 128.1n {vdd} 140n {vdd} 140.1n 0
+ 178n 0 178.1n {vdd} 190n {vdd} 190.1n 0
+ 228n 0 228.1n {vdd} 240n {vdd} 240.1n 0
+ 278n 0 278.1n {vdd} 290n {vdd} 290.1n 0
+ 328n 0 328.1n {vdd} 340n {vdd} 340.1n 0
+ 378n 0 378.1n {vdd} 390n {vdd} 390.1n 0
+ 428n 0 428.1n {vdd} 440n {vdd} 440.1n 0)
vstop stop_source 0 pwl(0 0
+ 78.4n 0 78.5n {vdd} 90n {vdd} 90.1n 0
+ 128.4n 0 128.5n {vdd} 140n {vdd} 140.1n 0
+ 178.8n 0 178.9n {vdd} 190n {vdd} 190.1n 0
+ 228.8n 0 228.9n {vdd} 240n {vdd} 240.1n 0
+ 279.2n 0 279.3n {vdd} 290n {vdd} 290.1n 0
+ 329.2n 0 329.3n {vdd} 340n {vdd} 340.1n 0
+ 379.6n 0 379.7n {vdd} 390n {vdd} 390.1n 0
+ 429.6n 0 429.7n {vdd} 440n {vdd} 440.1n 0)
rstart start_source START 50
rstop stop_source STOP 50

* converter, and the ladder at window 2 with VREF 0.5 V through 100 Ohm
vref vref_source 0 0.5
rref vref_source VREF 100
xconv START STOP RSTCAP UP UPB VDD 0 pulse_conv
xcore UP UPB CLK RSTCAP VCAP VIN VBP VBPC VREF 0 0 VDD 0 0 0 0 0
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VDD 0 core

* flash as the load of vbuf
xflash VIN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ CLK VBP T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD 0 flash

.control
set num_threads=1
save VIN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
* Steps of up to 200 ps lower the held levels by up to 0.2 mV against 100 ps, and the
* threshold deck's comparator thresholds by about 0.1 mV, so at tt the model's transitions
* moved by 0.01 LSB.
tran 20p 501n 0 200p

* hold point 0.5 ns ahead of each CLK rise, second of each pair
meas tran hold_0p4 find v(VIN) at=149.5n
meas tran hold_0p8 find v(VIN) at=249.5n
meas tran hold_1p2 find v(VIN) at=349.5n
meas tran hold_1p6 find v(VIN) at=449.5n
meas tran hold_empty find v(VIN) at=499.5n

* Mean tap against its static level at the start. The step of VIN after each pulse
* pulls the taps up through the preamps, and they are still settling at the decision.
let tap_mean = (v(TAP1) + v(TAP2) + v(TAP3) + v(TAP4) + v(TAP5) + v(TAP6) + v(TAP7) + v(TAP8)
+ + v(TAP9) + v(TAP10) + v(TAP11) + v(TAP12) + v(TAP13) + v(TAP14) + v(TAP15)) / 15
let tap_static = tap_mean[0]
meas tran taps_0p4 find tap_mean at=149.5n
meas tran taps_0p8 find tap_mean at=249.5n
meas tran taps_1p2 find tap_mean at=349.5n
meas tran taps_1p6 find tap_mean at=449.5n
meas tran taps_empty find tap_mean at=499.5n

let level_mv_0p4 = hold_0p4 * 1e3
let level_mv_0p8 = hold_0p8 * 1e3
let level_mv_1p2 = hold_1p2 * 1e3
let level_mv_1p6 = hold_1p6 * 1e3
let empty_mv = hold_empty * 1e3
echo "level_mv_0p4 = $&level_mv_0p4"
echo "level_mv_0p8 = $&level_mv_0p8"
echo "level_mv_1p2 = $&level_mv_1p2"
echo "level_mv_1p6 = $&level_mv_1p6"
echo "empty_mv = $&empty_mv"
let tap_shift_mv_0p4 = (taps_0p4 - tap_static) * 1e3
let tap_shift_mv_0p8 = (taps_0p8 - tap_static) * 1e3
let tap_shift_mv_1p2 = (taps_1p2 - tap_static) * 1e3
let tap_shift_mv_1p6 = (taps_1p6 - tap_static) * 1e3
let empty_tap_shift_mv = (taps_empty - tap_static) * 1e3
echo "tap_shift_mv_0p4 = $&tap_shift_mv_0p4"
echo "tap_shift_mv_0p8 = $&tap_shift_mv_0p8"
echo "tap_shift_mv_1p2 = $&tap_shift_mv_1p2"
echo "tap_shift_mv_1p6 = $&tap_shift_mv_1p6"
echo "empty_tap_shift_mv = $&empty_tap_shift_mv"
.endc

.end
