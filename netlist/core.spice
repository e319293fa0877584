* akimbo-gauge core: converter, buffer and ladder, the block that is drawn

.subckt core UP UPB CLK RSTCAP VCAP VIN VBP VBPC VREF
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ VDD VSS

* VCAP is a port so the noise and stability benches can hold or drive it
xpvc UP UPB CLK RSTCAP VCAP VBP VBPC VDD VSS pvc
xvbuf VCAP VIN VBP VDD VSS VBPC vbuf
xladder VREF SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ VDD VSS ladder

.ends core
