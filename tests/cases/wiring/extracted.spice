* small extraction: 30 fF on VCAP (20 to VSS, 10 to VIN), 5 fF between VIN and VSS
.subckt core VCAP VIN VDD VSS
X0 VIN VCAP VDD VDD sg13_lv_pmos w=4u l=1u
Cw0 VCAP VSS 2e-14
Cw1 VIN VCAP 1e-14
Cw2 VIN VSS 5e-15
.ends
