v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INM}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {Placed by xschem/placement/place.py from comparator.txt; edit the list, not this file} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MT1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {unit mirror of VBP, 5 uA each} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MT2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 540 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {unit mirror of VBP, 5 uA each} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=MT3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 960 30 0 1 {name=l9 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 960 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 960 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {unit mirror of VBP, 5 uA each} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MT4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1380 30 0 1 {name=l13 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 1380 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 0 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1380 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {unit mirror of VBP, 5 uA each} 1320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=MT5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1800 30 0 1 {name=l17 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 1800 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 0 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1800 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {unit mirror of VBP, 5 uA each} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MP1 l=0.21u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=5.44p as=8.16p pd=33.36u ps=50.04u}
C {lab_pin.sym} 2220 30 0 1 {name=l21 sig_type=std_logic lab=PO_N}
C {lab_pin.sym} 2220 -30 0 1 {name=l22 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 2180 0 0 0 {name=l23 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2220 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {6.7 um2 for 1.2 mV pair offset, wide and short for weak inversion} 2160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MP2 l=0.21u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=5.44p as=8.16p pd=33.36u ps=50.04u}
C {lab_pin.sym} 120 350 0 1 {name=l25 sig_type=std_logic lab=PO_P}
C {lab_pin.sym} 120 290 0 1 {name=l26 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 80 320 0 0 {name=l27 sig_type=std_logic lab=INM}
C {lab_pin.sym} 120 320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {6.7 um2 for 1.2 mV pair offset, wide and short for weak inversion} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=MS0 l=0.2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 540 350 0 1 {name=l29 sig_type=std_logic lab=STAIL}
C {lab_pin.sym} 540 290 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 320 0 0 {name=l31 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 540 320 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {limits the latch current so its pair keeps a low overdrive} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 320 0 0 {name=MS1 l=0.3u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=5.44p as=5.44p pd=32.68u ps=32.68u}
C {lab_pin.sym} 960 350 0 1 {name=l33 sig_type=std_logic lab=DI_N}
C {lab_pin.sym} 960 290 0 1 {name=l34 sig_type=std_logic lab=STAIL}
C {lab_pin.sym} 920 320 0 0 {name=l35 sig_type=std_logic lab=PO_P}
C {lab_pin.sym} 960 320 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {wide for low overdrive, 4.8 um2 for offset} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 320 0 0 {name=MS2 l=0.3u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=5.44p as=5.44p pd=32.68u ps=32.68u}
C {lab_pin.sym} 1380 350 0 1 {name=l37 sig_type=std_logic lab=DI_P}
C {lab_pin.sym} 1380 290 0 1 {name=l38 sig_type=std_logic lab=STAIL}
C {lab_pin.sym} 1340 320 0 0 {name=l39 sig_type=std_logic lab=PO_N}
C {lab_pin.sym} 1380 320 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {wide for low overdrive, 4.8 um2 for offset} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 320 0 0 {name=MS3 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 1800 350 0 1 {name=l41 sig_type=std_logic lab=LO_N}
C {lab_pin.sym} 1800 290 0 1 {name=l42 sig_type=std_logic lab=DI_N}
C {lab_pin.sym} 1760 320 0 0 {name=l43 sig_type=std_logic lab=LO_P}
C {lab_pin.sym} 1800 320 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {short for regeneration speed} 1740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 320 0 0 {name=MS4 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 2220 350 0 1 {name=l45 sig_type=std_logic lab=LO_P}
C {lab_pin.sym} 2220 290 0 1 {name=l46 sig_type=std_logic lab=DI_P}
C {lab_pin.sym} 2180 320 0 0 {name=l47 sig_type=std_logic lab=LO_N}
C {lab_pin.sym} 2220 320 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {short for regeneration speed} 2160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MS5 l=0.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 120 610 0 1 {name=l49 sig_type=std_logic lab=LO_N}
C {lab_pin.sym} 120 670 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 640 0 0 {name=l51 sig_type=std_logic lab=LO_P}
C {lab_pin.sym} 120 640 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {NMOS Avt is 3.9 mV um, 1.8 um2} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MS6 l=0.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 540 610 0 1 {name=l53 sig_type=std_logic lab=LO_P}
C {lab_pin.sym} 540 670 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 640 0 0 {name=l55 sig_type=std_logic lab=LO_N}
C {lab_pin.sym} 540 640 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {NMOS Avt is 3.9 mV um, 1.8 um2} 480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 640 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 960 610 0 1 {name=l57 sig_type=std_logic lab=LO_N}
C {lab_pin.sym} 960 670 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 640 0 0 {name=l59 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 960 640 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {reset switch, minimum load} 900 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 640 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1380 610 0 1 {name=l61 sig_type=std_logic lab=LO_P}
C {lab_pin.sym} 1380 670 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 640 0 0 {name=l63 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1380 640 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {reset switch, minimum load} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 640 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1800 610 0 1 {name=l65 sig_type=std_logic lab=DI_N}
C {lab_pin.sym} 1800 670 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 640 0 0 {name=l67 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1800 640 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {reset switch, minimum load} 1740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 640 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2220 610 0 1 {name=l69 sig_type=std_logic lab=DI_P}
C {lab_pin.sym} 2220 670 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 640 0 0 {name=l71 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2220 640 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {reset switch, minimum load} 2160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 960 0 0 {name=MC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 120 990 0 1 {name=l73 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 120 930 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 960 0 0 {name=l75 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 960 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {drives tail and reset gates} 60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 540 930 0 1 {name=l77 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 540 990 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 960 0 0 {name=l79 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 960 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {drives tail and reset gates} 480 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 960 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 960 990 0 1 {name=l81 sig_type=std_logic lab=SET_N}
C {lab_pin.sym} 960 930 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 960 0 0 {name=l83 sig_type=std_logic lab=LO_P}
C {lab_pin.sym} 960 960 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {small, equal load on both latch outputs} 900 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 960 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1380 930 0 1 {name=l85 sig_type=std_logic lab=SET_N}
C {lab_pin.sym} 1380 990 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 960 0 0 {name=l87 sig_type=std_logic lab=LO_P}
C {lab_pin.sym} 1380 960 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {small, equal load on both latch outputs} 1320 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 960 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1800 990 0 1 {name=l89 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1800 930 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 960 0 0 {name=l91 sig_type=std_logic lab=LO_N}
C {lab_pin.sym} 1800 960 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {small, equal load on both latch outputs} 1740 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 960 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2220 930 0 1 {name=l93 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 2220 990 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 960 0 0 {name=l95 sig_type=std_logic lab=LO_N}
C {lab_pin.sym} 2220 960 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {small, equal load on both latch outputs} 2160 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1280 0 0 {name=MN1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 120 1310 0 1 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 120 1250 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1280 0 0 {name=l99 sig_type=std_logic lab=SET_N}
C {lab_pin.sym} 120 1280 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {NAND latch, drives one stdcell input} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1280 0 0 {name=MN2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 540 1310 0 1 {name=l101 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 540 1250 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1280 0 0 {name=l103 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 540 1280 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {NAND latch, drives one stdcell input} 480 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1280 0 0 {name=MN3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 960 1250 0 1 {name=l105 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 960 1310 0 1 {name=l106 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 920 1280 0 0 {name=l107 sig_type=std_logic lab=SET_N}
C {lab_pin.sym} 960 1280 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {NAND latch, drives one stdcell input} 900 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1280 0 0 {name=MN4 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 1380 1250 0 1 {name=l109 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 1380 1310 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1280 0 0 {name=l111 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1380 1280 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {NAND latch, drives one stdcell input} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1280 0 0 {name=MN5 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 1800 1310 0 1 {name=l113 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1800 1250 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1280 0 0 {name=l115 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1800 1280 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {NAND latch, drives one stdcell input} 1740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1280 0 0 {name=MN6 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 2220 1310 0 1 {name=l117 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 2220 1250 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 1280 0 0 {name=l119 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2220 1280 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {NAND latch, drives one stdcell input} 2160 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=MN7 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 120 1570 0 1 {name=l121 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 120 1630 0 1 {name=l122 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 80 1600 0 0 {name=l123 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 120 1600 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {NAND latch, drives one stdcell input} 60 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MN8 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 540 1570 0 1 {name=l125 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 540 1630 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1600 0 0 {name=l127 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 540 1600 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {NAND latch, drives one stdcell input} 480 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 1600 0 0 {name=RL1 w=1e-6 l=92.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1570 0 1 {name=l129 sig_type=std_logic lab=PO_N}
C {lab_pin.sym} 940 1630 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {24 kOhm puts the outputs near 0.3 V, 93 um2 for matching} 900 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1600 0 0 {name=RL2 w=1e-6 l=92.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1570 0 1 {name=l131 sig_type=std_logic lab=PO_P}
C {lab_pin.sym} 1360 1630 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {24 kOhm puts the outputs near 0.3 V, 93 um2 for matching} 1320 1660 0 0 0.2 0.2 {}
