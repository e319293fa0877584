* akimbo-gauge monitor: every block, with the search controller in d_cosim

.subckt monitor START STOP CLK RST_N GO CAL IBIAS VREF
+ PHASE0 PHASE1 SKEW0 SKEW1 SKEW2 SKEW3 SKEW4 SKEW5 RANGE_ERR CAL_ERR DONE
+ CODE_REF0 CODE_REF1 CODE_REF2 CODE_REF3 CODE_REF4 CODE_REF5 CODE_REF6
+ CODE_DATA0 CODE_DATA1 CODE_DATA2 CODE_DATA3 CODE_DATA4 CODE_DATA5 CODE_DATA6
+ CODE_CLOCK0 CODE_CLOCK1 CODE_CLOCK2 CODE_CLOCK3 CODE_CLOCK4 CODE_CLOCK5 CODE_CLOCK6
+ VDD VSS

* Each block takes its supply through its own 0 V source, so the bench can read its current.
vpulse_conv VDD VDD_CONV 0
vcore VDD VDD_CORE 0
vflash VDD VDD_FLASH 0
vlogic VDD VDD_LOGIC 0

* clock input
xclkin CLKI CLK VDD_LOGIC VSS sg13g2_buf_4

* front end
xconv START STOP RSTCAP UP UPB VDD_CONV VSS pulse_conv
xcore UP UPB CLKI RSTCAP VCAP VIN IBIAS VBPC VREF
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ VDD_CORE VSS core
xflash VIN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ CLKI IBIAS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD_FLASH VSS flash

* decisions to the controller
xtbuf1 TB1 T1 VDD_LOGIC VSS sg13g2_buf_1
xtbuf2 TB2 T2 VDD_LOGIC VSS sg13g2_buf_1
xtbuf3 TB3 T3 VDD_LOGIC VSS sg13g2_buf_1
xtbuf4 TB4 T4 VDD_LOGIC VSS sg13g2_buf_1
xtbuf5 TB5 T5 VDD_LOGIC VSS sg13g2_buf_1
xtbuf6 TB6 T6 VDD_LOGIC VSS sg13g2_buf_1
xtbuf7 TB7 T7 VDD_LOGIC VSS sg13g2_buf_1
xtbuf8 TB8 T8 VDD_LOGIC VSS sg13g2_buf_1
xtbuf9 TB9 T9 VDD_LOGIC VSS sg13g2_buf_1
xtbuf10 TB10 T10 VDD_LOGIC VSS sg13g2_buf_1
xtbuf11 TB11 T11 VDD_LOGIC VSS sg13g2_buf_1
xtbuf12 TB12 T12 VDD_LOGIC VSS sg13g2_buf_1
xtbuf13 TB13 T13 VDD_LOGIC VSS sg13g2_buf_1
xtbuf14 TB14 T14 VDD_LOGIC VSS sg13g2_buf_1
xtbuf15 TB15 T15 VDD_LOGIC VSS sg13g2_buf_1

* control inputs
xrstbuf RSTB RST_N VDD_LOGIC VSS sg13g2_buf_1
xgobuf GOB GO VDD_LOGIC VSS sg13g2_buf_1
xcalbuf CALB CAL VDD_LOGIC VSS sg13g2_buf_1

* window select from the controller
xselbuf0 SEL0 SELD0 VDD_LOGIC VSS sg13g2_buf_1
xselbuf1 SEL1 SELD1 VDD_LOGIC VSS sg13g2_buf_1
xselbuf2 SEL2 SELD2 VDD_LOGIC VSS sg13g2_buf_1
xselbuf3 SEL3 SELD3 VDD_LOGIC VSS sg13g2_buf_1
xselbuf4 SEL4 SELD4 VDD_LOGIC VSS sg13g2_buf_1
xselbuf5 SEL5 SELD5 VDD_LOGIC VSS sg13g2_buf_1
xselbuf6 SEL6 SELD6 VDD_LOGIC VSS sg13g2_buf_1
xselbuf7 SEL7 SELD7 VDD_LOGIC VSS sg13g2_buf_1

* controller
* The bridges stand only between the stdcell boundary buffers and the logic model, so no
* ideal element drives an analog block. d_cosim maps the first node of a list to the most
* significant bit of its vector.
alogic_in [CLKI RSTB GOB CALB TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15]
+ [d_clk d_rst d_go d_cal d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15] logic_in
actrl [d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_cal d_go d_rst d_clk]
+ [d_done d_cal_err d_range d_skew5 d_skew4 d_skew3 d_skew2 d_skew1 d_skew0 d_phase1 d_phase0
+ d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_clock6 d_clock5 d_clock4 d_clock3 d_clock2 d_clock1 d_clock0
+ d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+ d_ref6 d_ref5 d_ref4 d_ref3 d_ref2 d_ref1 d_ref0] controller
aselout [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7] [SELD0 SELD1 SELD2 SELD3 SELD4 SELD5 SELD6 SELD7] logic_out
aresults [d_phase0 d_phase1 d_skew0 d_skew1 d_skew2 d_skew3 d_skew4 d_skew5 d_range d_cal_err d_done
+ d_ref0 d_ref1 d_ref2 d_ref3 d_ref4 d_ref5 d_ref6 d_data0 d_data1 d_data2 d_data3 d_data4 d_data5 d_data6
+ d_clock0 d_clock1 d_clock2 d_clock3 d_clock4 d_clock5 d_clock6]
+ [PHASE0 PHASE1 SKEW0 SKEW1 SKEW2 SKEW3 SKEW4 SKEW5 RANGE_ERR CAL_ERR DONE
+ CODE_REF0 CODE_REF1 CODE_REF2 CODE_REF3 CODE_REF4 CODE_REF5 CODE_REF6
+ CODE_DATA0 CODE_DATA1 CODE_DATA2 CODE_DATA3 CODE_DATA4 CODE_DATA5 CODE_DATA6
+ CODE_CLOCK0 CODE_CLOCK1 CODE_CLOCK2 CODE_CLOCK3 CODE_CLOCK4 CODE_CLOCK5 CODE_CLOCK6] result_out

* The SEL bridge's level follows the corner's supply so the boundary buffers see full swing.
.model logic_in adc_bridge (in_low=0.45 in_high=0.65 rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge (out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model result_out dac_bridge (out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model controller d_cosim (simulation="$ROOT/build/rtl/controller_cosim.so" delay=10p)

* wire loads between blocks
cwire_up UP VSS 5f
cwire_upb UPB VSS 5f
cwire_clki CLKI VSS 30f
cwire_ibias IBIAS VSS 10f

.ends monitor
