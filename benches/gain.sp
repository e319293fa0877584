* akimbo-gauge gain: five pulse widths through the converter into the flash, then a lost STOP

.include ../netlist/core.spice
.include ../netlist/flash.spice

* supply and bias
vsupply VDD 0 {vdd}
ibias VBP 0 20u
rbias VBP 0 10meg

* clock, 20 MHz through 50 Ohm and a kit buffer
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclock clock_source clock_pad 50
xclock CLK clock_pad VDD 0 sg13g2_buf_4

* pulses, START 4 ns after each CLK fall (the latest arrival), widths 0.4 to 1.6 ns
* The first two cycles only reset, so the bias settles from the power-up state.
* Then two 1.0 ns pulses, a START without STOP at 479 ns that runs VCAP over the range, and one
* more 1.0 ns pulse. The conversion after the overload is compared with the one at 429 ns,
* because each conversion leaves the bias a little memory of the width before it.
* The last cycle has no START at all, as a dead pulse path would give.
vstart start_source 0 pwl(0 0
+ 129n 0 129.1n {vdd} 141n {vdd} 141.1n 0
+ 179n 0 179.1n {vdd} 191n {vdd} 191.1n 0
+ 229n 0 229.1n {vdd} 241n {vdd} 241.1n 0
+ 279n 0 279.1n {vdd} 291n {vdd} 291.1n 0
+ 329n 0 329.1n {vdd} 341n {vdd} 341.1n 0
+ 379n 0 379.1n {vdd} 391n {vdd} 391.1n 0
+ 429n 0 429.1n {vdd} 441n {vdd} 441.1n 0
+ 479n 0 479.1n {vdd} 491n {vdd} 491.1n 0
+ 529n 0 529.1n {vdd} 541n {vdd} 541.1n 0)
vstop stop_source 0 pwl(0 0
+ 129.4n 0 129.5n {vdd} 141n {vdd} 141.1n 0
+ 179.7n 0 179.8n {vdd} 191n {vdd} 191.1n 0
+ 230n 0 230.1n {vdd} 241n {vdd} 241.1n 0
+ 280.3n 0 280.4n {vdd} 291n {vdd} 291.1n 0
+ 330.6n 0 330.7n {vdd} 341n {vdd} 341.1n 0
+ 380n 0 380.1n {vdd} 391n {vdd} 391.1n 0
+ 430n 0 430.1n {vdd} 441n {vdd} 441.1n 0
+ 530n 0 530.1n {vdd} 541n {vdd} 541.1n 0)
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
save VIN VCAP CLK RSTCAP VDD STOP TAP1 TAP9
tran 20p 601n 0 100p

* hold point 0.5 ns ahead of each CLK rise
meas tran hold_0p4 find v(VIN) at=149.5n
meas tran hold_0p7 find v(VIN) at=199.5n
meas tran hold_1p0 find v(VIN) at=249.5n
meas tran hold_1p3 find v(VIN) at=299.5n
meas tran hold_1p6 find v(VIN) at=349.5n
meas tran hold_reference find v(VIN) at=449.5n
meas tran hold_overload find v(VIN) at=549.5n
meas tran hold_empty find v(VIN) at=599.5n
meas tran tap9_empty find v(TAP9) at=599.5n
meas tran tap1_empty find v(TAP1) at=599.5n

* VCAP at the same points, for the share of vbuf in the gain
meas tran vcap_0p4 find v(VCAP) at=149.5n
meas tran vcap_0p7 find v(VCAP) at=199.5n
meas tran vcap_1p0 find v(VCAP) at=249.5n
meas tran vcap_1p3 find v(VCAP) at=299.5n
meas tran vcap_1p6 find v(VCAP) at=349.5n

* RSTCAP delay after the CLK rise, at least 3 ns at ff_cold
let half = v(VDD)[0] / 2
meas tran rstcap_delay trig v(CLK) val=$&half rise=4 targ v(RSTCAP) val=$&half rise=4

let hold_mv_0p4 = hold_0p4 * 1e3
let hold_mv_0p7 = hold_0p7 * 1e3
let hold_mv_1p0 = hold_1p0 * 1e3
let hold_mv_1p3 = hold_1p3 * 1e3
let hold_mv_1p6 = hold_1p6 * 1e3
let vcap_hold_mv_0p4 = vcap_0p4 * 1e3
let vcap_hold_mv_0p7 = vcap_0p7 * 1e3
let vcap_hold_mv_1p0 = vcap_1p0 * 1e3
let vcap_hold_mv_1p3 = vcap_1p3 * 1e3
let vcap_hold_mv_1p6 = vcap_1p6 * 1e3
let overload_error_mv = (hold_overload - hold_reference) * 1e3
let rstcap_delay_ns = rstcap_delay * 1e9

* empty cap against one coarse segment q, which is TAP9 - TAP1 in any window
let empty_level_q = hold_empty / (tap9_empty - tap1_empty)
let empty_level_mv = hold_empty * 1e3

* shortest legal pulse against q in the same window
meas tran tap9_short find v(TAP9) at=149.5n
meas tran tap1_short find v(TAP1) at=149.5n
let short_level_q = hold_0p4 / (tap9_short - tap1_short)

* vbuf settling after the 1.6 ns pulse, from the STOP edge to the last time VIN
* lies more than 0.1 LSB (q / 8 / 10) from its level at the hold point
meas tran stop_1p6 when v(STOP)=$&half rise=5
let settle_band = (tap9_short - tap1_short) / 80
let vin_error = abs(v(VIN) - hold_1p6)
meas tran last_out when vin_error=$&settle_band fall=last from=$&stop_1p6 to=349.5n
let vbuf_settle_ns = (last_out - stop_1p6) * 1e9
echo "hold_mv_0p4 = $&hold_mv_0p4"
echo "hold_mv_0p7 = $&hold_mv_0p7"
echo "hold_mv_1p0 = $&hold_mv_1p0"
echo "hold_mv_1p3 = $&hold_mv_1p3"
echo "hold_mv_1p6 = $&hold_mv_1p6"
echo "vcap_hold_mv_0p4 = $&vcap_hold_mv_0p4"
echo "vcap_hold_mv_0p7 = $&vcap_hold_mv_0p7"
echo "vcap_hold_mv_1p0 = $&vcap_hold_mv_1p0"
echo "vcap_hold_mv_1p3 = $&vcap_hold_mv_1p3"
echo "vcap_hold_mv_1p6 = $&vcap_hold_mv_1p6"
echo "overload_error_mv = $&overload_error_mv"
echo "rstcap_delay_ns = $&rstcap_delay_ns"
echo "empty_level_mv = $&empty_level_mv"
echo "empty_level_q = $&empty_level_q"
echo "short_level_q = $&short_level_q"
echo "vbuf_settle_ns = $&vbuf_settle_ns"
.endc

.end
