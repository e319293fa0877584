* two-stage buffer from ideal elements, in the form of the schematic's vbuf

* a transconductor with a gate capacitance, standing in for the kit's device
.subckt sg13_lv_pmos d g s b w=1u l=1u
gm s d g s 100u
cg g s 0.2p
.ends sg13_lv_pmos

.subckt vbuf VIN VOUT VBP VDD VSS VBPC
vtail NT VSS 0
XMIN1 N1 VOUT NT NT sg13_lv_pmos w=8u l=0.5u
XMIN2 N2 VIN NT NT sg13_lv_pmos w=4u l=0.5u
r1 N1 VSS 1meg
c1 N1 VSS 3p
r2 N2 VSS 1meg
gout M VSS N1 VSS 1m
rout M VSS 10k
cout M VSS 50f
rseries M VOUT 2k
.ends vbuf
