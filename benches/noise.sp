* akimbo-gauge noise: hold-point noise at the flash input, source charge noise and this corner's gain

.include ../netlist/core.spice
.include ../netlist/flash.spice

.param hold_level=0.15
.csparam conversion_gain=1

vsupply VDD 0 {vdd}
vref vref_source 0 0.5

* hold point: pvc holding, vbuf, ladder at window 2 and the flash
* UP low dumps the source current and CLK low keeps RSTCAP low, so the latches
* sit in reset while the preamps run. The 100 MOhm only sets the hold level, and
* its noise lies below the band. The reset switch's kT/C is added from C and T.
ibias VBP 0 20u
rbias VBP 0 10meg
vhold hold_source 0 {hold_level}
rhold hold_source VCAP 100meg
vprobe VIN VBUF dc 0 ac 1
rref vref_source VREF 100
xcore 0 VDD 0 RSTCAP VCAP VBUF VBP VBPC VREF 0 0 VDD 0 0 0 0 0
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VDD 0 core
xflash VIN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ 0 VBP T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD 0 flash

* charging source, steered into a cap held at the hold level
* The CCVS turns the source current into a noiseless voltage, 1 V per A. This core's
* ladder has no reference, so it draws nothing and adds no noise.
isource_bias SVBP 0 20u
rsource_bias SVBP 0 10meg
xsource VDD 0 0 SRSTCAP SVCAP SVBUF SVBP SVBPC 0 0 0 0 0 0 0 0 0
+ STAP1 STAP2 STAP3 STAP4 STAP5 STAP6 STAP7 STAP8 STAP9 STAP10 STAP11 STAP12 STAP13 STAP14 STAP15 VDD 0 core
vsense SVCAP sense_level 0
vsense_level sense_level 0 dc {hold_level} ac 1
hsense source_current 0 vsense 1

* conversion gain, pulse_conv, pvc and vbuf into a second flash
iconv_bias CVBP 0 20u
rconv_bias CVBP 0 10meg
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclock clock_source clock_pad 50
xclock CCLK clock_pad VDD 0 sg13g2_buf_4
vstart start_source 0 pwl(0 0
+ 128n 0 128.1n {vdd} 140n {vdd} 140.1n 0
+ 178n 0 178.1n {vdd} 190n {vdd} 190.1n 0)
vstop stop_source 0 pwl(0 0
+ 128.7n 0 128.8n {vdd} 140n {vdd} 140.1n 0
+ 179.3n 0 179.4n {vdd} 190n {vdd} 190.1n 0)
rstart start_source CSTART 50
rstop stop_source CSTOP 50
xconv CSTART CSTOP CRSTCAP CUP CUPB VDD 0 pulse_conv
rconv_ref vref_source CVREF 100
xconv_core CUP CUPB CCLK CRSTCAP CVCAP CVIN CVBP CVBPC CVREF 0 0 VDD 0 0 0 0 0
+ CTAP1 CTAP2 CTAP3 CTAP4 CTAP5 CTAP6 CTAP7 CTAP8 CTAP9 CTAP10 CTAP11 CTAP12 CTAP13 CTAP14 CTAP15 VDD 0 core
xconv_flash CVIN CTAP1 CTAP2 CTAP3 CTAP4 CTAP5 CTAP6 CTAP7 CTAP8 CTAP9 CTAP10 CTAP11 CTAP12 CTAP13 CTAP14 CTAP15
+ CCLK CVBP CT1 CT2 CT3 CT4 CT5 CT6 CT7 CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15 VDD 0 flash

* a 1 kOhm whose thermal noise gives kT at the simulated temperature
rthermal thermal_probe 0 1k

.control
set num_threads=1
* comparator whose tap lies nearest the held input
op
let nearest = 1
let nearest_gap = 1
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let gap = abs(v(TAP$j) - v(VIN))
  if gap < nearest_gap
    let nearest_gap = gap
    set cmp = $j
  end
end
let vin_level = v(VIN)
echo "deciding comparator $cmp at VIN $&vin_level V"

* Results are kept in variables, since every analysis opens a new plot.

* preamp gain from the flash input
ac lin 1 1meg 1meg
let preamp_gain = abs(v(xflash.xcmp{$cmp}.po_p) - v(xflash.xcmp{$cmp}.po_n))
set preamp_gain = "$&preamp_gain"

* hold node capacitance, from the hold source through rhold: 1 / H = 1 + j w R C
* It takes in the cap_cmim, the switches, vbuf's input and, when extracted, the wiring.
alter @vhold[acmag] = 1
alter @vprobe[acmag] = 0
ac lin 1 1meg 1meg
let hold_cap = imag(1 / v(VCAP)) / (2 * pi * 1e6 * @rhold[resistance])
set hold_cap = "$&hold_cap"
alter @vhold[acmag] = 0
alter @vprobe[acmag] = 1

* hold noise, integrated from 1 MHz (slower noise is common to the reference
* and the measured pulses, taken 50 to 150 ns apart) to 10 GHz (beyond every pole)
noise v(xflash.xcmp{$cmp}.po_p, xflash.xcmp{$cmp}.po_n) vprobe dec 20 1meg 10g
set output_noise = "$&onoise_total"

* kT from the probe resistor, for the reset switch's kT/C
noise v(thermal_probe) vsense_level lin 2 1meg 2meg
setplot previous
let density = onoise_spectrum[0]
set thermal_density = "$&density"

* source current density, white part at 300 MHz
noise v(source_current) vsense_level lin 2 300meg 301meg
setplot previous
let density = onoise_spectrum[0]
set source_density = "$&density"

* band noise and kT/C in quadrature, referred to the flash input
let kt = $thermal_density ^ 2 / (4 * 1e3)
let noise_band_mv = $output_noise / $preamp_gain * 1e3
let noise_ktc_mv = sqrt(kt / $hold_cap) * 1e3
let noise_hold_mv = sqrt(noise_band_mv ^ 2 + noise_ktc_mv ^ 2)

* charge noise over a 1.6 ns pulse: sigma_V = sqrt(S_i * T / 2) / C, S_i one-sided in A^2/Hz
let noise_source_mv = sqrt($source_density ^ 2 * 1.6e-9 / 2) / $hold_cap * 1e3

let hold_cap_ff = $hold_cap * 1e15
echo "hold_cap_ff = $&hold_cap_ff"
echo "noise_band_mv = $&noise_band_mv"
echo "noise_ktc_mv = $&noise_ktc_mv"
echo "noise_hold_mv = $&noise_hold_mv"
echo "noise_source_mv = $&noise_source_mv"

* conversion gain from 0.7 and 1.3 ns pulses, 0.5 ns before each decision
* The model bench clears conversion_gain, since it measures the gain in a run of its own.
if conversion_gain
  save CVIN
  tran 20p 200n 0 100p
  meas tran hold_short find v(CVIN) at=149.5n
  meas tran hold_long find v(CVIN) at=199.5n
  let gain_mv_per_ps = (hold_long - hold_short) * 1e3 / 600
  echo "gain_mv_per_ps = $&gain_mv_per_ps"
end
.endc

.end
