* The cells of bench gain
* core, extracted by Magic
.subckt core UP UPB VCAP VDD VSS
X0 VCAP VSS cap_cmim w=10u l=10u
.ends
* sg13g2_buf_4
.subckt sg13g2_buf_4 X A VDD VSS
.ends
* comparator
.subckt comparator INP INM OUT VDD VSS
* comparator
.ends
