v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=START}
C {ipin.sym} -400 40 0 0 {name=p2 lab=STOP}
C {ipin.sym} -400 80 0 0 {name=p3 lab=RSTCAP}
C {opin.sym} -400 120 0 0 {name=p4 lab=UP}
C {opin.sym} -400 160 0 0 {name=p5 lab=UPB}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {Placed by xschem/placement/place.py from pulse_conv.txt; edit the list, not this file} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPSA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=START}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {drives the chain and the NOR} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNSA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 540 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=START}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {drives the chain and the NOR} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=MPSA2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 960 30 0 1 {name=l9 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 960 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l11 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 960 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {delay stage, sets the pulse width} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=MNSA2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1380 -30 0 1 {name=l13 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 1380 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 0 0 0 {name=l15 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 1380 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {delay stage} 1320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=MPSA3 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1800 30 0 1 {name=l17 sig_type=std_logic lab=SA3}
C {lab_pin.sym} 1800 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 0 0 0 {name=l19 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 1800 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {delay stage} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNSA3 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 sig_type=std_logic lab=SA3}
C {lab_pin.sym} 2220 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 0 0 0 {name=l23 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 2220 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {delay stage} 2160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MPSA4 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 120 350 0 1 {name=l25 sig_type=std_logic lab=SA4}
C {lab_pin.sym} 120 290 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 320 0 0 {name=l27 sig_type=std_logic lab=SA3}
C {lab_pin.sym} 120 320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {delay stage} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MNSA4 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 540 290 0 1 {name=l29 sig_type=std_logic lab=SA4}
C {lab_pin.sym} 540 350 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 320 0 0 {name=l31 sig_type=std_logic lab=SA3}
C {lab_pin.sym} 540 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {delay stage} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 320 0 0 {name=MPSN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 960 350 0 1 {name=l33 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 960 290 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 320 0 0 {name=l35 sig_type=std_logic lab=SA4}
C {lab_pin.sym} 960 320 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {NOR stack, fast rise of SET} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 320 0 0 {name=MPSN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1380 350 0 1 {name=l37 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1380 290 0 1 {name=l38 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 1340 320 0 0 {name=l39 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 1380 320 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {NOR stack, fast rise of SET} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 320 0 0 {name=MNSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1800 290 0 1 {name=l41 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1800 350 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 320 0 0 {name=l43 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 1800 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 320 0 0 {name=MNSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2220 290 0 1 {name=l45 sig_type=std_logic lab=SET}
C {lab_pin.sym} 2220 350 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 320 0 0 {name=l47 sig_type=std_logic lab=SA4}
C {lab_pin.sym} 2220 320 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {NOR pull-down} 2160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=MPTA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 120 670 0 1 {name=l49 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 120 610 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 640 0 0 {name=l51 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 120 640 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {same as MPSA1} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MNTA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 540 610 0 1 {name=l53 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 540 670 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 640 0 0 {name=l55 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 540 640 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {same as MNSA1} 480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 640 0 0 {name=MPTA2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 960 670 0 1 {name=l57 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 960 610 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 640 0 0 {name=l59 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 960 640 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {same as MPSA2} 900 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 640 0 0 {name=MNTA2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1380 610 0 1 {name=l61 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 1380 670 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 640 0 0 {name=l63 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 1380 640 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {same as MNSA2} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 640 0 0 {name=MPTA3 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1800 670 0 1 {name=l65 sig_type=std_logic lab=TA3}
C {lab_pin.sym} 1800 610 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 640 0 0 {name=l67 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 1800 640 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {same as MPSA3} 1740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 640 0 0 {name=MNTA3 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 2220 610 0 1 {name=l69 sig_type=std_logic lab=TA3}
C {lab_pin.sym} 2220 670 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 640 0 0 {name=l71 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 2220 640 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {same as MNSA3} 2160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 960 0 0 {name=MPTA4 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 120 990 0 1 {name=l73 sig_type=std_logic lab=TA4}
C {lab_pin.sym} 120 930 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 960 0 0 {name=l75 sig_type=std_logic lab=TA3}
C {lab_pin.sym} 120 960 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {same as MPSA4} 60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MNTA4 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 540 930 0 1 {name=l77 sig_type=std_logic lab=TA4}
C {lab_pin.sym} 540 990 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 960 0 0 {name=l79 sig_type=std_logic lab=TA3}
C {lab_pin.sym} 540 960 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {same as MNSA4} 480 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 960 0 0 {name=MPTN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 960 990 0 1 {name=l81 sig_type=std_logic lab=NT1}
C {lab_pin.sym} 960 930 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 960 0 0 {name=l83 sig_type=std_logic lab=TA4}
C {lab_pin.sym} 960 960 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {same as MPSN1} 900 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 960 0 0 {name=MPTN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1380 990 0 1 {name=l85 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1380 930 0 1 {name=l86 sig_type=std_logic lab=NT1}
C {lab_pin.sym} 1340 960 0 0 {name=l87 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 1380 960 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {same as MPSN2} 1320 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 960 0 0 {name=MNTN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1800 930 0 1 {name=l89 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1800 990 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 960 0 0 {name=l91 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 1800 960 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {same as MNSN1} 1740 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 960 0 0 {name=MNTN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2220 930 0 1 {name=l93 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2220 990 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 960 0 0 {name=l95 sig_type=std_logic lab=TA4}
C {lab_pin.sym} 2220 960 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {same as MNSN2} 2160 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1280 0 0 {name=MPL1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 120 1310 0 1 {name=l97 sig_type=std_logic lab=NL1}
C {lab_pin.sym} 120 1250 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1280 0 0 {name=l99 sig_type=std_logic lab=SET}
C {lab_pin.sym} 120 1280 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {two-high stack} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1280 0 0 {name=MPL2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 540 1310 0 1 {name=l101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 540 1250 0 1 {name=l102 sig_type=std_logic lab=NL1}
C {lab_pin.sym} 500 1280 0 0 {name=l103 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 1280 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {two-high stack} 480 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1280 0 0 {name=MNL1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {lab_pin.sym} 960 1250 0 1 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} 960 1310 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1280 0 0 {name=l107 sig_type=std_logic lab=SET}
C {lab_pin.sym} 960 1280 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {fast fall of QB on set} 900 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1280 0 0 {name=MNL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1380 1250 0 1 {name=l109 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 1310 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1280 0 0 {name=l111 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 1280 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1280 0 0 {name=MPL3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 1800 1310 0 1 {name=l113 sig_type=std_logic lab=NL2}
C {lab_pin.sym} 1800 1250 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1280 0 0 {name=l115 sig_type=std_logic lab=RSTCAP}
C {lab_pin.sym} 1800 1280 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {RSTCAP is static during a pulse, so it sits at the top of the stack} 1740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1280 0 0 {name=MPL4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2220 1310 0 1 {name=l117 sig_type=std_logic lab=NL3}
C {lab_pin.sym} 2220 1250 0 1 {name=l118 sig_type=std_logic lab=NL2}
C {lab_pin.sym} 2180 1280 0 0 {name=l119 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2220 1280 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {three-high stack} 2160 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1600 0 0 {name=MPL5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 120 1630 0 1 {name=l121 sig_type=std_logic lab=Q}
C {lab_pin.sym} 120 1570 0 1 {name=l122 sig_type=std_logic lab=NL3}
C {lab_pin.sym} 80 1600 0 0 {name=l123 sig_type=std_logic lab=QB}
C {lab_pin.sym} 120 1600 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {three-high stack} 60 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MNL3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {lab_pin.sym} 540 1570 0 1 {name=l125 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 1630 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1600 0 0 {name=l127 sig_type=std_logic lab=RST}
C {lab_pin.sym} 540 1600 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {fast fall of Q on reset} 480 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1600 0 0 {name=MNL4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 960 1570 0 1 {name=l129 sig_type=std_logic lab=Q}
C {lab_pin.sym} 960 1630 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1600 0 0 {name=l131 sig_type=std_logic lab=RSTCAP}
C {lab_pin.sym} 960 1600 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {clears the latch while the cap is reset} 900 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1600 0 0 {name=MNL5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1380 1570 0 1 {name=l133 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 1630 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1600 0 0 {name=l135 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 1600 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1320 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1600 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1800 1630 0 1 {name=l137 sig_type=std_logic lab=UPN}
C {lab_pin.sym} 1800 1570 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1600 0 0 {name=l139 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1800 1600 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {first stage, light load on the latch} 1740 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1600 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2220 1570 0 1 {name=l141 sig_type=std_logic lab=UPN}
C {lab_pin.sym} 2220 1630 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1600 0 0 {name=l143 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 1600 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {first stage} 2160 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1920 0 0 {name=MPD2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 120 1950 0 1 {name=l145 sig_type=std_logic lab=UP}
C {lab_pin.sym} 120 1890 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1920 0 0 {name=l147 sig_type=std_logic lab=UPN}
C {lab_pin.sym} 120 1920 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {slow rise and fast fall keep both switches briefly on} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1920 0 0 {name=MND2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 540 1890 0 1 {name=l149 sig_type=std_logic lab=UP}
C {lab_pin.sym} 540 1950 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1920 0 0 {name=l151 sig_type=std_logic lab=UPN}
C {lab_pin.sym} 540 1920 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {fast fall turns the dump switch on first} 480 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1920 0 0 {name=MPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 960 1950 0 1 {name=l153 sig_type=std_logic lab=UPBN}
C {lab_pin.sym} 960 1890 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1920 0 0 {name=l155 sig_type=std_logic lab=QB}
C {lab_pin.sym} 960 1920 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {same as MPD1} 900 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1920 0 0 {name=MND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1380 1890 0 1 {name=l157 sig_type=std_logic lab=UPBN}
C {lab_pin.sym} 1380 1950 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1920 0 0 {name=l159 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 1920 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {same as MND1} 1320 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1920 0 0 {name=MPD4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 1800 1950 0 1 {name=l161 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1800 1890 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1920 0 0 {name=l163 sig_type=std_logic lab=UPBN}
C {lab_pin.sym} 1800 1920 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {same as MPD2} 1740 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1920 0 0 {name=MND4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 2220 1890 0 1 {name=l165 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 2220 1950 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1920 0 0 {name=l167 sig_type=std_logic lab=UPBN}
C {lab_pin.sym} 2220 1920 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {fast fall turns the cap switch on first} 2160 1980 0 0 0.2 0.2 {}
