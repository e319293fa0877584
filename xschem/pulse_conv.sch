v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 310 0 0 {name=p1 lab=START}
C {ipin.sym} 1700 310 0 0 {name=p2 lab=STOP}
C {ipin.sym} 4130 80 0 0 {name=p3 lab=RSTCAP}
C {opin.sym} 5260 310 0 0 {name=p4 lab=UP}
C {opin.sym} 5960 310 0 0 {name=p5 lab=UPB}
C {iopin.sym} -100 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} -100 600 0 1 {name=p7 lab=VSS}
N -100 0 5880 0 {lab=VDD}
N -100 600 5880 600 {lab=VSS}
T {START edge detector} 0 -110 0 0 0.4 0.4 {}
T {SET lasts three inverter delays} 0 -65 0 0 0.25 0.25 {}
T {STOP edge detector} 1700 -110 0 0 0.4 0.4 {}
T {RST lasts three inverter delays} 1700 -65 0 0 0.25 0.25 {}
T {SR latch} 3440 -110 0 0 0.4 0.4 {}
T {UP and UPB drivers} 4860 -110 0 0 0.4 0.4 {}
T {QB falls before Q rises on a set, and Q falls before QB rises on a reset.
The switch that turns on therefore always leads, and the steering node never floats.} 4860 -75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 240 0 0 {name=MPSA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 380 0 0 {name=MNSA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 80 0 80 210 {lab=VDD}
N 80 210 80 240 {lab=VDD}
N 80 380 80 410 {lab=VSS}
N 80 410 80 600 {lab=VSS}
N 0 310 40 310 {lab=START}
N 40 240 40 380 {lab=START}
N 80 270 80 350 {lab=SA1}
T {drives the chain
and the NOR} 160 215 0 0 0.25 0.25 {}
T {drives the chain
and the NOR} 160 365 0 0 0.25 0.25 {}
N 80 310 320 310 {lab=SA1}
C {lab_wire.sym} 290 310 0 0 {name=l1 sig_type=std_logic lab=SA1}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 240 0 0 {name=MPSA2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 380 0 0 {name=MNSA2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
N 360 0 360 210 {lab=VDD}
N 360 210 360 240 {lab=VDD}
N 360 380 360 410 {lab=VSS}
N 360 410 360 600 {lab=VSS}
N 320 240 320 380 {lab=SA1}
N 360 270 360 350 {lab=SA2}
T {delay stage, sets
the pulse width} 440 215 0 0 0.25 0.25 {}
T {delay stage} 440 370 0 0 0.25 0.25 {}
N 360 310 600 310 {lab=SA2}
C {lab_wire.sym} 570 310 0 0 {name=l2 sig_type=std_logic lab=SA2}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 240 0 0 {name=MPSA3 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 380 0 0 {name=MNSA3 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
N 640 0 640 210 {lab=VDD}
N 640 210 640 240 {lab=VDD}
N 640 380 640 410 {lab=VSS}
N 640 410 640 600 {lab=VSS}
N 600 240 600 380 {lab=SA2}
N 640 270 640 350 {lab=SA3}
T {delay stage} 720 225 0 0 0.25 0.25 {}
T {delay stage} 720 370 0 0 0.25 0.25 {}
N 640 310 840 310 {lab=SA3}
C {lab_wire.sym} 810 310 0 0 {name=l3 sig_type=std_logic lab=SA3}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 240 0 0 {name=MPSA4 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 380 0 0 {name=MNSA4 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
N 880 0 880 210 {lab=VDD}
N 880 210 880 240 {lab=VDD}
N 880 380 880 410 {lab=VSS}
N 880 410 880 600 {lab=VSS}
N 840 240 840 380 {lab=SA3}
N 880 270 880 350 {lab=SA4}
T {delay stage} 960 225 0 0 0.25 0.25 {}
T {delay stage} 960 370 0 0 0.25 0.25 {}
N 880 310 1090 310 {lab=SA4}
C {lab_wire.sym} 1060 310 0 0 {name=l4 sig_type=std_logic lab=SA4}
N 1090 120 1090 380 {lab=SA4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=MPSN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
N 1220 0 1220 90 {lab=VDD}
N 1220 90 1220 120 {lab=VDD}
N 1180 120 1090 120 {lab=SA4}
N 1220 150 1220 210 {lab=NS1}
C {lab_wire.sym} 1220 180 0 0 {name=l5 sig_type=std_logic lab=NS1}
T {NOR stack, fast
rise of SET} 1330 105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MPSN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
N 1220 240 1310 240 {lab=VDD}
N 1310 240 1310 0 {lab=VDD}
N 1180 240 1150 240 {lab=SA1}
C {lab_pin.sym} 1150 240 0 0 {name=l6 sig_type=std_logic lab=SA1}
T {NOR stack, fast
rise of SET} 1330 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=MNSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 1180 380 1090 380 {lab=SA4}
N 1220 380 1220 410 {lab=VSS}
N 1220 410 1220 600 {lab=VSS}
T {NOR pull-down} 1230 425 0 0 0.25 0.25 {}
N 1220 270 1220 350 {lab=SET}
N 1220 310 1500 310 {lab=SET}
C {lab_pin.sym} 1500 310 0 1 {name=l7 sig_type=std_logic lab=SET}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 380 0 0 {name=MNSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 1440 310 1440 350 {lab=SET}
N 1400 380 1380 380 {lab=SA1}
C {lab_pin.sym} 1380 380 0 0 {name=l8 sig_type=std_logic lab=SA1}
N 1440 380 1440 410 {lab=VSS}
N 1440 410 1440 600 {lab=VSS}
T {NOR pull-down} 1525 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 240 0 0 {name=MPTA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 380 0 0 {name=MNTA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 1780 0 1780 210 {lab=VDD}
N 1780 210 1780 240 {lab=VDD}
N 1780 380 1780 410 {lab=VSS}
N 1780 410 1780 600 {lab=VSS}
N 1700 310 1740 310 {lab=STOP}
N 1740 240 1740 380 {lab=STOP}
N 1780 270 1780 350 {lab=TA1}
T {same as MPSA1} 1860 225 0 0 0.25 0.25 {}
T {same as MNSA1} 1860 370 0 0 0.25 0.25 {}
N 1780 310 2020 310 {lab=TA1}
C {lab_wire.sym} 1990 310 0 0 {name=l9 sig_type=std_logic lab=TA1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 240 0 0 {name=MPTA2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 380 0 0 {name=MNTA2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
N 2060 0 2060 210 {lab=VDD}
N 2060 210 2060 240 {lab=VDD}
N 2060 380 2060 410 {lab=VSS}
N 2060 410 2060 600 {lab=VSS}
N 2020 240 2020 380 {lab=TA1}
N 2060 270 2060 350 {lab=TA2}
T {same as MPSA2} 2140 225 0 0 0.25 0.25 {}
T {same as MNSA2} 2140 370 0 0 0.25 0.25 {}
N 2060 310 2300 310 {lab=TA2}
C {lab_wire.sym} 2270 310 0 0 {name=l10 sig_type=std_logic lab=TA2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 240 0 0 {name=MPTA3 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 380 0 0 {name=MNTA3 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
N 2340 0 2340 210 {lab=VDD}
N 2340 210 2340 240 {lab=VDD}
N 2340 380 2340 410 {lab=VSS}
N 2340 410 2340 600 {lab=VSS}
N 2300 240 2300 380 {lab=TA2}
N 2340 270 2340 350 {lab=TA3}
T {same as MPSA3} 2420 225 0 0 0.25 0.25 {}
T {same as MNSA3} 2420 370 0 0 0.25 0.25 {}
N 2340 310 2580 310 {lab=TA3}
C {lab_wire.sym} 2550 310 0 0 {name=l11 sig_type=std_logic lab=TA3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 240 0 0 {name=MPTA4 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 380 0 0 {name=MNTA4 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
N 2620 0 2620 210 {lab=VDD}
N 2620 210 2620 240 {lab=VDD}
N 2620 380 2620 410 {lab=VSS}
N 2620 410 2620 600 {lab=VSS}
N 2580 240 2580 380 {lab=TA3}
N 2620 270 2620 350 {lab=TA4}
T {same as MPSA4} 2700 225 0 0 0.25 0.25 {}
T {same as MNSA4} 2700 370 0 0 0.25 0.25 {}
N 2620 310 2830 310 {lab=TA4}
C {lab_wire.sym} 2800 310 0 0 {name=l12 sig_type=std_logic lab=TA4}
N 2830 120 2830 380 {lab=TA4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 120 0 0 {name=MPTN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
N 2960 0 2960 90 {lab=VDD}
N 2960 90 2960 120 {lab=VDD}
N 2920 120 2830 120 {lab=TA4}
N 2960 150 2960 210 {lab=NT1}
C {lab_wire.sym} 2960 180 0 0 {name=l13 sig_type=std_logic lab=NT1}
T {same as MPSN1} 3070 105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 240 0 0 {name=MPTN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
N 2960 240 3050 240 {lab=VDD}
N 3050 240 3050 0 {lab=VDD}
N 2920 240 2890 240 {lab=TA1}
C {lab_pin.sym} 2890 240 0 0 {name=l14 sig_type=std_logic lab=TA1}
T {same as MPSN2} 3070 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 380 0 0 {name=MNTN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 2920 380 2830 380 {lab=TA4}
N 2960 380 2960 410 {lab=VSS}
N 2960 410 2960 600 {lab=VSS}
T {same as MNSN2} 2970 425 0 0 0.25 0.25 {}
N 2960 270 2960 350 {lab=RST}
N 2960 310 3240 310 {lab=RST}
C {lab_pin.sym} 3240 310 0 1 {name=l15 sig_type=std_logic lab=RST}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 380 0 0 {name=MNTN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 3180 310 3180 350 {lab=RST}
N 3140 380 3120 380 {lab=TA1}
C {lab_pin.sym} 3120 380 0 0 {name=l16 sig_type=std_logic lab=TA1}
N 3180 380 3180 410 {lab=VSS}
N 3180 410 3180 600 {lab=VSS}
T {same as MNSN1} 3265 370 0 0 0.25 0.25 {}
N 3440 310 3480 310 {lab=SET}
C {lab_pin.sym} 3440 310 0 0 {name=l17 sig_type=std_logic lab=SET}
N 3480 120 3480 380 {lab=SET}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 120 0 0 {name=MPL1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
N 3600 0 3600 90 {lab=VDD}
N 3600 90 3600 120 {lab=VDD}
N 3560 120 3480 120 {lab=SET}
N 3600 150 3600 210 {lab=NL1}
C {lab_wire.sym} 3600 180 0 0 {name=l18 sig_type=std_logic lab=NL1}
T {two-high stack} 3710 105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 240 0 0 {name=MPL2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
N 3600 240 3690 240 {lab=VDD}
N 3690 240 3690 0 {lab=VDD}
N 3560 240 3530 240 {lab=Q}
C {lab_pin.sym} 3530 240 0 0 {name=l19 sig_type=std_logic lab=Q}
T {two-high stack} 3710 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 380 0 0 {name=MNL1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.51p as=0.51p pd=3.68u ps=3.68u}
N 3560 380 3480 380 {lab=SET}
N 3600 380 3600 410 {lab=VSS}
N 3600 410 3600 600 {lab=VSS}
T {fast fall of
QB on set} 3610 425 0 0 0.25 0.25 {}
N 3600 270 3600 350 {lab=QB}
N 3600 310 4070 310 {lab=QB}
C {lab_wire.sym} 3960 310 0 0 {name=l20 sig_type=std_logic lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 380 0 0 {name=MNL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 3820 310 3820 350 {lab=QB}
N 3780 380 3750 380 {lab=Q}
C {lab_pin.sym} 3750 380 0 0 {name=l21 sig_type=std_logic lab=Q}
N 3820 380 3820 410 {lab=VSS}
N 3820 410 3820 600 {lab=VSS}
T {NOR pull-down} 3905 370 0 0 0.25 0.25 {}
N 4070 280 4070 440 {lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 80 0 0 {name=MPL3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.04p as=2.04p pd=12.68u ps=12.68u}
N 4200 0 4200 50 {lab=VDD}
N 4200 50 4200 80 {lab=VDD}
N 4160 80 4130 80 {lab=RSTCAP}
N 4200 110 4200 150 {lab=NL2}
C {lab_wire.sym} 4200 130 0 0 {name=l22 sig_type=std_logic lab=NL2}
T {RSTCAP is static during a
pulse, so it sits at the
top of the stack} 4310 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 180 0 0 {name=MPL4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
N 4200 180 4290 180 {lab=VDD}
N 4160 180 4130 180 {lab=RST}
C {lab_pin.sym} 4130 180 0 0 {name=l23 sig_type=std_logic lab=RST}
N 4200 210 4200 250 {lab=NL3}
C {lab_wire.sym} 4200 230 0 0 {name=l24 sig_type=std_logic lab=NL3}
T {three-high stack} 4310 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 280 0 0 {name=MPL5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
N 4200 280 4290 280 {lab=VDD}
N 4290 280 4290 0 {lab=VDD}
N 4160 280 4070 280 {lab=QB}
T {three-high stack} 4310 270 0 0 0.25 0.25 {}
N 4200 310 4200 410 {lab=Q}
N 4200 360 4860 360 {lab=Q}
C {lab_wire.sym} 4780 360 0 0 {name=l25 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 440 0 0 {name=MNL5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 4160 440 4070 440 {lab=QB}
N 4200 440 4200 470 {lab=VSS}
N 4200 470 4200 600 {lab=VSS}
T {NOR pull-down} 4210 485 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 440 0 0 {name=MNL3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.51p as=0.51p pd=3.68u ps=3.68u}
N 4420 360 4420 410 {lab=Q}
N 4380 440 4350 440 {lab=RST}
C {lab_pin.sym} 4350 440 0 0 {name=l26 sig_type=std_logic lab=RST}
N 4420 440 4420 470 {lab=VSS}
N 4420 470 4420 600 {lab=VSS}
T {fast fall of
Q on reset} 4430 485 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 440 0 0 {name=MNL4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 4640 360 4640 410 {lab=Q}
N 4600 440 4570 440 {lab=RSTCAP}
C {lab_pin.sym} 4570 440 0 0 {name=l27 sig_type=std_logic lab=RSTCAP}
N 4640 440 4640 470 {lab=VSS}
N 4640 470 4640 600 {lab=VSS}
T {clears the latch while
the cap is reset} 4650 485 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 240 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 380 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 4900 0 4900 210 {lab=VDD}
N 4900 210 4900 240 {lab=VDD}
N 4900 380 4900 410 {lab=VSS}
N 4900 410 4900 600 {lab=VSS}
N 4860 240 4860 380 {lab=Q}
N 4900 270 4900 350 {lab=UPN}
T {first stage, light
load on the latch} 4980 215 0 0 0.25 0.25 {}
T {first stage} 4980 370 0 0 0.25 0.25 {}
N 4900 310 5140 310 {lab=UPN}
C {lab_wire.sym} 5100 310 0 0 {name=l28 sig_type=std_logic lab=UPN}
C {sg13g2_pr/sg13_lv_pmos.sym} 5160 240 0 0 {name=MPD2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 5160 380 0 0 {name=MND2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
N 5180 0 5180 210 {lab=VDD}
N 5180 210 5180 240 {lab=VDD}
N 5180 380 5180 410 {lab=VSS}
N 5180 410 5180 600 {lab=VSS}
N 5140 240 5140 380 {lab=UPN}
N 5180 270 5180 350 {lab=UP}
T {slow rise and fast fall
keep both switches
briefly on} 5260 190 0 0 0.25 0.25 {}
T {fast fall turns the
dump switch on first} 5260 370 0 0 0.25 0.25 {}
N 5180 310 5260 310 {lab=UP}
N 5480 310 5560 310 {lab=QB}
C {lab_pin.sym} 5480 310 0 0 {name=l29 sig_type=std_logic lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 240 0 0 {name=MPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 5580 380 0 0 {name=MND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 5600 0 5600 210 {lab=VDD}
N 5600 210 5600 240 {lab=VDD}
N 5600 380 5600 410 {lab=VSS}
N 5600 410 5600 600 {lab=VSS}
N 5560 240 5560 380 {lab=QB}
N 5600 270 5600 350 {lab=UPBN}
T {same as MPD1} 5680 225 0 0 0.25 0.25 {}
T {same as MND1} 5680 370 0 0 0.25 0.25 {}
N 5600 310 5840 310 {lab=UPBN}
C {lab_wire.sym} 5800 310 0 0 {name=l30 sig_type=std_logic lab=UPBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 5860 240 0 0 {name=MPD4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 5860 380 0 0 {name=MND4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
N 5880 0 5880 210 {lab=VDD}
N 5880 210 5880 240 {lab=VDD}
N 5880 380 5880 410 {lab=VSS}
N 5880 410 5880 600 {lab=VSS}
N 5840 240 5840 380 {lab=UPBN}
N 5880 270 5880 350 {lab=UPB}
T {same as MPD2} 5960 225 0 0 0.25 0.25 {}
T {fast fall turns the
cap switch on first} 5960 370 0 0 0.25 0.25 {}
N 5880 310 5960 310 {lab=UPB}
