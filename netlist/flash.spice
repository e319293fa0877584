* flash: 15 comparators on the ladder taps
.subckt flash VIN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 CLK VBP T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD VSS

* latch clock
xclkbuf CLKL CLK VDD VSS sg13g2_buf_4

* comparators
xcmp1 VIN TAP1 CLKL VBP T1 VDD VSS comparator
xcmp2 VIN TAP2 CLKL VBP T2 VDD VSS comparator
xcmp3 VIN TAP3 CLKL VBP T3 VDD VSS comparator
xcmp4 VIN TAP4 CLKL VBP T4 VDD VSS comparator
xcmp5 VIN TAP5 CLKL VBP T5 VDD VSS comparator
xcmp6 VIN TAP6 CLKL VBP T6 VDD VSS comparator
xcmp7 VIN TAP7 CLKL VBP T7 VDD VSS comparator
xcmp8 VIN TAP8 CLKL VBP T8 VDD VSS comparator
xcmp9 VIN TAP9 CLKL VBP T9 VDD VSS comparator
xcmp10 VIN TAP10 CLKL VBP T10 VDD VSS comparator
xcmp11 VIN TAP11 CLKL VBP T11 VDD VSS comparator
xcmp12 VIN TAP12 CLKL VBP T12 VDD VSS comparator
xcmp13 VIN TAP13 CLKL VBP T13 VDD VSS comparator
xcmp14 VIN TAP14 CLKL VBP T14 VDD VSS comparator
xcmp15 VIN TAP15 CLKL VBP T15 VDD VSS comparator

* wire loads
* VIN runs past all 15 preamp inputs
cvin VIN VSS 20f
* one tap line from the ladder to its preamp
ctap1 TAP1 VSS 5f
ctap2 TAP2 VSS 5f
ctap3 TAP3 VSS 5f
ctap4 TAP4 VSS 5f
ctap5 TAP5 VSS 5f
ctap6 TAP6 VSS 5f
ctap7 TAP7 VSS 5f
ctap8 TAP8 VSS 5f
ctap9 TAP9 VSS 5f
ctap10 TAP10 VSS 5f
ctap11 TAP11 VSS 5f
ctap12 TAP12 VSS 5f
ctap13 TAP13 VSS 5f
ctap14 TAP14 VSS 5f
ctap15 TAP15 VSS 5f
* buffered latch clock along the row
cclk CLKL VSS 40f
* bias line along the row
cvbp VBP VSS 20f
* one decision line to the controller boundary
ct1 T1 VSS 3f
ct2 T2 VSS 3f
ct3 T3 VSS 3f
ct4 T4 VSS 3f
ct5 T5 VSS 3f
ct6 T6 VSS 3f
ct7 T7 VSS 3f
ct8 T8 VSS 3f
ct9 T9 VSS 3f
ct10 T10 VSS 3f
ct11 T11 VSS 3f
ct12 T12 VSS 3f
ct13 T13 VSS 3f
ct14 T14 VSS 3f
ct15 T15 VSS 3f

.ends flash
