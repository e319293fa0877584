v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} -1060 380 0 0 0.4 0.4 {}
T {preamp} -460 -80 0 0 0.4 0.4 {}
T {StrongARM latch, reset while CLK is low} 840 -80 0 0 0.4 0.4 {}
T {latch output inverters} 2420 -80 0 0 0.4 0.4 {}
T {NAND SR latch} 3080 -80 0 0 0.4 0.4 {}
T {5 uA unit of the
VBP mirror} -390 158 0 0 0.2 0.2 {}
T {5 uA unit of the
VBP mirror} -190 158 0 0 0.2 0.2 {}
T {5 uA unit of the
VBP mirror} 10 158 0 0 0.2 0.2 {}
T {5 uA unit of the
VBP mirror} 210 158 0 0 0.2 0.2 {}
T {5 uA unit of the
VBP mirror} 410 158 0 0 0.2 0.2 {}
T {9 um2 for 1 mV offset,
wide for weak inversion,
0.28u for length mismatch} -170 358 0 0 0.2 0.2 {}
T {9 um2 for 1 mV offset,
wide for weak inversion,
0.28u for length mismatch} 170 358 0 1 0.2 0.2 {}
T {24 kOhm puts the outputs
near 0.3 V, 93 um2
for matching} -195 640 0 1 0.2 0.2 {}
T {24 kOhm puts the outputs
near 0.3 V, 93 um2
for matching} 195 640 0 0 0.2 0.2 {}
T {38 fF takes the latch's
kickback. More slows the
recovery from overdrive} -415 650 0 1 0.2 0.2 {}
T {38 fF takes the latch's
kickback. More slows the
recovery from overdrive} 415 650 0 0 0.2 0.2 {}
T {drives the tail and
reset gates} -890 538 0 0 0.2 0.2 {}
T {drives the tail and
reset gates} -890 718 0 0 0.2 0.2 {}
T {limits the latch current
so its pair keeps
a low overdrive} 1610 158 0 0 0.2 0.2 {}
T {wide for low overdrive,
0.45u for length mismatch
at 1.32 V} 1430 358 0 0 0.2 0.2 {}
T {wide for low overdrive,
0.45u for length mismatch
at 1.32 V} 1770 358 0 1 0.2 0.2 {}
T {short for fast
regeneration,
1.8 um2 for offset} 1410 538 0 1 0.2 0.2 {}
T {short for fast
regeneration,
1.8 um2 for offset} 1790 538 0 0 0.2 0.2 {}
T {1.8 um2, NMOS Avt
is 3.9 mV um} 1410 718 0 1 0.2 0.2 {}
T {1.8 um2, NMOS Avt
is 3.9 mV um} 1790 718 0 0 0.2 0.2 {}
T {reset switch,
minimum load} 910 718 0 0 0.2 0.2 {}
T {reset switch,
minimum load} 1150 718 0 0 0.2 0.2 {}
T {reset switch,
minimum load} 2050 718 0 1 0.2 0.2 {}
T {reset switch,
minimum load} 2290 718 0 1 0.2 0.2 {}
T {small, equal
load on both
latch outputs} 2570 358 0 0 0.2 0.2 {}
T {small, equal
load on both
latch outputs} 2570 538 0 0 0.2 0.2 {}
T {small, equal
load on both
latch outputs} 2970 358 0 0 0.2 0.2 {}
T {small, equal
load on both
latch outputs} 2970 538 0 0 0.2 0.2 {}
T {drives one
standard cell
input} 3170 158 0 0 0.2 0.2 {}
T {drives one
standard cell
input} 3350 158 0 1 0.2 0.2 {}
T {drives one
standard cell
input} 3170 538 0 0 0.2 0.2 {}
T {drives one
standard cell
input} 3150 718 0 1 0.2 0.2 {}
T {drives one
standard cell
input} 3690 158 0 0 0.2 0.2 {}
T {drives one
standard cell
input} 3870 158 0 1 0.2 0.2 {}
T {drives one
standard cell
input} 3870 538 0 1 0.2 0.2 {}
T {drives one
standard cell
input} 3890 718 0 0 0.2 0.2 {}
N -1000 0 3880 0 {lab=VDD}
N -1000 820 3880 820 {lab=VSS}
N -900 470 -900 0 {lab=VDD}
N -900 500 -900 470 {lab=VDD}
N -940 500 -960 500 {lab=CLK}
N -940 680 -960 680 {lab=CLK}
N -960 500 -960 590 {lab=CLK}
N -960 590 -960 680 {lab=CLK}
N -1020 590 -960 590 {lab=CLK}
N -900 530 -900 590 {lab=CLKB}
N -900 590 -900 650 {lab=CLKB}
N -900 590 -800 590 {lab=CLKB}
N -900 710 -900 820 {lab=VSS}
N -900 680 -900 710 {lab=VSS}
N -400 90 -400 0 {lab=VDD}
N -200 90 -200 0 {lab=VDD}
N 0 90 0 0 {lab=VDD}
N 200 90 200 0 {lab=VDD}
N 400 90 400 0 {lab=VDD}
N -400 120 -400 90 {lab=VDD}
N -200 120 -200 90 {lab=VDD}
N 0 120 0 90 {lab=VDD}
N 200 120 200 90 {lab=VDD}
N 400 120 400 90 {lab=VDD}
N -460 120 -440 120 {lab=VBP}
N -240 120 -260 120 {lab=VBP}
N -40 120 -60 120 {lab=VBP}
N 160 120 140 120 {lab=VBP}
N 360 120 340 120 {lab=VBP}
N -400 150 -400 210 {lab=PTAIL}
N -200 150 -200 210 {lab=PTAIL}
N 0 150 0 210 {lab=PTAIL}
N 200 150 200 210 {lab=PTAIL}
N 400 150 400 210 {lab=PTAIL}
N -400 210 400 210 {lab=PTAIL}
N 0 210 0 250 {lab=PTAIL}
N -180 250 180 250 {lab=PTAIL}
N -180 290 -180 250 {lab=PTAIL}
N 180 290 180 250 {lab=PTAIL}
N -240 320 -220 320 {lab=INP}
N 220 320 240 320 {lab=INM}
N -180 320 -70 320 {lab=VDD}
N 180 320 70 320 {lab=VDD}
N -180 350 -180 560 {lab=PO_N}
N -180 560 -180 600 {lab=PO_N}
N -180 600 -180 720 {lab=PO_N}
N -400 600 -180 600 {lab=PO_N}
N -400 600 -400 720 {lab=PO_N}
N -400 780 -400 820 {lab=VSS}
N -180 560 -240 560 {lab=PO_N}
N 180 350 180 560 {lab=PO_P}
N 180 560 180 600 {lab=PO_P}
N 180 600 180 720 {lab=PO_P}
N 180 600 400 600 {lab=PO_P}
N 400 600 400 720 {lab=PO_P}
N 400 780 400 820 {lab=VSS}
N 180 560 240 560 {lab=PO_P}
N -180 780 -180 820 {lab=VSS}
N 180 780 180 820 {lab=VSS}
N 1600 90 1600 0 {lab=VDD}
N 1600 120 1600 90 {lab=VDD}
N 1560 120 1540 120 {lab=CLKB}
N 1600 150 1600 210 {lab=STAIL}
N 1420 210 1780 210 {lab=STAIL}
N 1420 290 1420 210 {lab=STAIL}
N 1780 290 1780 210 {lab=STAIL}
N 1380 320 1360 320 {lab=PO_P}
N 1820 320 1840 320 {lab=PO_N}
N 1420 320 1530 320 {lab=VDD}
N 1780 320 1670 320 {lab=VDD}
N 1420 350 1420 410 {lab=DI_N}
N 1420 410 1420 470 {lab=DI_N}
N 900 410 1420 410 {lab=DI_N}
N 900 650 900 410 {lab=DI_N}
N 1780 350 1780 410 {lab=DI_P}
N 1780 410 1780 470 {lab=DI_P}
N 1780 410 2300 410 {lab=DI_P}
N 2300 650 2300 410 {lab=DI_P}
N 1420 500 1310 500 {lab=VDD}
N 1780 500 1890 500 {lab=VDD}
N 1460 500 1480 500 {lab=LO_P}
N 1460 680 1480 680 {lab=LO_P}
N 1480 500 1480 630 {lab=LO_P}
N 1480 630 1480 680 {lab=LO_P}
N 1740 500 1720 500 {lab=LO_N}
N 1740 680 1720 680 {lab=LO_N}
N 1720 500 1720 570 {lab=LO_N}
N 1720 570 1720 680 {lab=LO_N}
N 1420 530 1420 570 {lab=LO_N}
N 1420 570 1420 600 {lab=LO_N}
N 1420 600 1420 650 {lab=LO_N}
N 1420 570 1720 570 {lab=LO_N}
N 1140 600 1420 600 {lab=LO_N}
N 1140 650 1140 600 {lab=LO_N}
N 1780 530 1780 600 {lab=LO_P}
N 1780 600 1780 630 {lab=LO_P}
N 1780 630 1780 650 {lab=LO_P}
N 1780 630 1480 630 {lab=LO_P}
N 1780 600 2060 600 {lab=LO_P}
N 2060 650 2060 600 {lab=LO_P}
N 1420 680 1420 710 {lab=VSS}
N 1420 710 1420 820 {lab=VSS}
N 1780 680 1780 710 {lab=VSS}
N 1780 710 1780 820 {lab=VSS}
N 900 680 900 710 {lab=VSS}
N 900 710 900 820 {lab=VSS}
N 1140 680 1140 710 {lab=VSS}
N 1140 710 1140 820 {lab=VSS}
N 2060 680 2060 710 {lab=VSS}
N 2060 710 2060 820 {lab=VSS}
N 2300 680 2300 710 {lab=VSS}
N 2300 710 2300 820 {lab=VSS}
N 860 680 840 680 {lab=CLKB}
N 1100 680 1080 680 {lab=CLKB}
N 2100 680 2120 680 {lab=CLKB}
N 2340 680 2360 680 {lab=CLKB}
N 2560 290 2560 0 {lab=VDD}
N 2560 320 2560 290 {lab=VDD}
N 2520 320 2500 320 {lab=LO_N}
N 2520 500 2500 500 {lab=LO_N}
N 2500 320 2500 410 {lab=LO_N}
N 2500 410 2500 500 {lab=LO_N}
N 2500 410 2460 410 {lab=LO_N}
N 2560 350 2560 410 {lab=RST_N}
N 2560 410 2560 470 {lab=RST_N}
N 2560 410 2640 410 {lab=RST_N}
N 2560 500 2560 530 {lab=VSS}
N 2560 530 2560 820 {lab=VSS}
N 2960 290 2960 0 {lab=VDD}
N 2960 320 2960 290 {lab=VDD}
N 2920 320 2900 320 {lab=LO_P}
N 2920 500 2900 500 {lab=LO_P}
N 2900 320 2900 410 {lab=LO_P}
N 2900 410 2900 500 {lab=LO_P}
N 2900 410 2860 410 {lab=LO_P}
N 2960 350 2960 410 {lab=SET_N}
N 2960 410 2960 470 {lab=SET_N}
N 2960 410 3100 410 {lab=SET_N}
N 2960 500 2960 530 {lab=VSS}
N 2960 530 2960 820 {lab=VSS}
N 3160 90 3160 0 {lab=VDD}
N 3160 120 3160 90 {lab=VDD}
N 3360 90 3360 0 {lab=VDD}
N 3360 120 3360 90 {lab=VDD}
N 3120 120 3100 120 {lab=SET_N}
N 3120 500 3100 500 {lab=SET_N}
N 3100 120 3100 410 {lab=SET_N}
N 3100 410 3100 500 {lab=SET_N}
N 3160 150 3160 215 {lab=OUT}
N 3360 150 3360 215 {lab=OUT}
N 3160 215 3360 215 {lab=OUT}
N 3160 215 3160 470 {lab=OUT}
N 3360 215 3520 215 {lab=OUT}
N 3520 215 3620 215 {lab=OUT}
N 3520 215 3520 60 {lab=OUT}
N 3160 500 3270 500 {lab=VSS}
N 3160 530 3160 650 {lab=NA1}
N 3160 680 3160 710 {lab=VSS}
N 3160 710 3160 820 {lab=VSS}
N 3400 120 3420 120 {lab=OUTB}
N 3420 120 3420 255 {lab=OUTB}
N 3420 255 3420 680 {lab=OUTB}
N 3200 680 3420 680 {lab=OUTB}
N 3680 90 3680 0 {lab=VDD}
N 3680 120 3680 90 {lab=VDD}
N 3880 90 3880 0 {lab=VDD}
N 3880 120 3880 90 {lab=VDD}
N 3680 150 3680 255 {lab=OUTB}
N 3880 150 3880 255 {lab=OUTB}
N 3680 255 3880 255 {lab=OUTB}
N 3680 255 3420 255 {lab=OUTB}
N 3880 255 3880 470 {lab=OUTB}
N 3640 120 3620 120 {lab=OUT}
N 3620 120 3620 215 {lab=OUT}
N 3620 215 3620 680 {lab=OUT}
N 3840 680 3620 680 {lab=OUT}
N 3920 120 3940 120 {lab=RST_N}
N 3920 500 3940 500 {lab=RST_N}
N 3940 120 3940 410 {lab=RST_N}
N 3940 410 3940 500 {lab=RST_N}
N 3940 410 4000 410 {lab=RST_N}
N 3880 500 3770 500 {lab=VSS}
N 3880 530 3880 650 {lab=NA2}
N 3880 680 3880 710 {lab=VSS}
N 3880 710 3880 820 {lab=VSS}
C {ipin.sym} -240 320 0 0 {name=p1 lab=INP}
C {ipin.sym} 240 320 0 1 {name=p2 lab=INM}
C {ipin.sym} -1020 590 0 0 {name=p3 lab=CLK}
C {ipin.sym} -460 120 0 0 {name=p4 lab=VBP}
C {opin.sym} 3520 60 0 0 {name=p5 lab=OUT}
C {iopin.sym} -1000 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} -1000 820 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 500 0 0 {name=MC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 680 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} -800 590 0 1 {name=l1 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 120 0 0 {name=MT1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 120 0 0 {name=MT2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 120 0 0 {name=MT3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 120 0 0 {name=MT4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 120 0 0 {name=MT5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} -260 120 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -60 120 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 140 120 0 0 {name=l4 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 340 120 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 100 210 0 0 {name=l6 sig_type=std_logic lab=PTAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 320 0 0 {name=MP1 l=0.28u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=5.44p as=8.16p pd=33.36u ps=50.04u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 1 {name=MP2 l=0.28u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=5.44p as=8.16p pd=33.36u ps=50.04u}
C {lab_pin.sym} -70 320 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 70 320 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 560 0 0 {name=l9 sig_type=std_logic lab=PO_N}
C {lab_pin.sym} 240 560 0 1 {name=l10 sig_type=std_logic lab=PO_P}
C {sg13g2_pr/rppd.sym} -180 750 0 1 {name=RL1 w=1e-6 l=92.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 180 750 0 0 {name=RL2 w=1e-6 l=92.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -400 750 0 0 {name=CK1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 750 0 0 {name=CK2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 120 0 0 {name=MS0 l=0.2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 1540 120 0 0 {name=l11 sig_type=std_logic lab=CLKB}
C {lab_wire.sym} 1700 210 0 0 {name=l12 sig_type=std_logic lab=STAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MS1 l=0.45u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=5.44p as=5.44p pd=32.68u ps=32.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 320 0 1 {name=MS2 l=0.45u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=5.44p as=5.44p pd=32.68u ps=32.68u}
C {lab_pin.sym} 1360 320 0 0 {name=l13 sig_type=std_logic lab=PO_P}
C {lab_pin.sym} 1840 320 0 1 {name=l14 sig_type=std_logic lab=PO_N}
C {lab_pin.sym} 1530 320 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1670 320 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1100 410 0 0 {name=l17 sig_type=std_logic lab=DI_N}
C {lab_wire.sym} 2200 410 0 0 {name=l18 sig_type=std_logic lab=DI_P}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 500 0 1 {name=MS3 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 500 0 0 {name=MS4 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 1310 500 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1890 500 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 680 0 1 {name=MS5 l=0.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 680 0 0 {name=MS6 l=0.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_wire.sym} 1300 600 0 0 {name=l21 sig_type=std_logic lab=LO_N}
C {lab_wire.sym} 1980 600 0 0 {name=l22 sig_type=std_logic lab=LO_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 680 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 680 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 680 0 1 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 680 0 1 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 840 680 0 0 {name=l23 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1080 680 0 0 {name=l24 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2120 680 0 1 {name=l25 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2360 680 0 1 {name=l26 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 320 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 500 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2460 410 0 0 {name=l27 sig_type=std_logic lab=LO_N}
C {lab_pin.sym} 2640 410 0 1 {name=l28 sig_type=std_logic lab=RST_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 320 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 500 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2860 410 0 0 {name=l29 sig_type=std_logic lab=LO_P}
C {lab_wire.sym} 3060 410 0 0 {name=l30 sig_type=std_logic lab=SET_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 120 0 0 {name=MN1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 120 0 1 {name=MN2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 500 0 0 {name=MN3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 680 0 1 {name=MN4 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 3270 500 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3160 600 0 0 {name=l32 sig_type=std_logic lab=NA1}
C {lab_wire.sym} 3400 680 0 0 {name=l33 sig_type=std_logic lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 120 0 1 {name=MN5 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 120 0 0 {name=MN6 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 500 0 1 {name=MN7 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 680 0 0 {name=MN8 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 3770 500 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 410 0 1 {name=l35 sig_type=std_logic lab=RST_N}
C {lab_wire.sym} 3880 600 0 0 {name=l36 sig_type=std_logic lab=NA2}
