v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=INM}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {unit mirror of VBP, 5 uA each} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {unit mirror of VBP, 5 uA each} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MT3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {unit mirror of VBP, 5 uA each} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MT4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {unit mirror of VBP, 5 uA each} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MT5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {unit mirror of VBP, 5 uA each} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP1 l=0.21u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=5.44p as=8.16p pd=33.36u ps=50.04u}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=PO_N}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {6.7 um2 for 1.2 mV pair offset, wide and short for weak inversion} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP2 l=0.21u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=5.44p as=8.16p pd=33.36u ps=50.04u}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=PO_P}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {6.7 um2 for 1.2 mV pair offset, wide and short for weak inversion} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MS0 l=0.2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {devices/lab_pin.sym} 420 230 0 0 {name=l29 sig_type=std_logic lab=STAIL}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 420 170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {limits the latch current so its pair keeps a low overdrive} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MS1 l=0.3u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=5.44p as=5.44p pd=32.68u ps=32.68u}
C {devices/lab_pin.sym} 820 230 0 0 {name=l33 sig_type=std_logic lab=DI_N}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=PO_P}
C {devices/lab_pin.sym} 820 170 0 0 {name=l35 sig_type=std_logic lab=STAIL}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {wide for low overdrive, 4.8 um2 for offset} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MS2 l=0.3u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=5.44p as=5.44p pd=32.68u ps=32.68u}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l37 sig_type=std_logic lab=DI_P}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=PO_N}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l39 sig_type=std_logic lab=STAIL}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {wide for low overdrive, 4.8 um2 for offset} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MS3 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l41 sig_type=std_logic lab=LO_N}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 sig_type=std_logic lab=LO_P}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l43 sig_type=std_logic lab=DI_N}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {short for regeneration speed} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MS4 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l45 sig_type=std_logic lab=LO_P}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l46 sig_type=std_logic lab=LO_N}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l47 sig_type=std_logic lab=DI_P}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {short for regeneration speed} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MS5 l=0.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=LO_N}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=LO_P}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {NMOS Avt is 3.9 mV um, 1.8 um2} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MS6 l=0.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {devices/lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=LO_P}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=LO_N}
C {devices/lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {NMOS Avt is 3.9 mV um, 1.8 um2} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=LO_N}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {reset switch, minimum load} 860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l61 sig_type=std_logic lab=LO_P}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {reset switch, minimum load} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l65 sig_type=std_logic lab=DI_N}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {reset switch, minimum load} 1660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l69 sig_type=std_logic lab=DI_P}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l70 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {reset switch, minimum load} 2060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 570 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {drives tail and reset gates} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 420 570 0 0 {name=l77 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {drives tail and reset gates} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 820 630 0 0 {name=l81 sig_type=std_logic lab=SET_N}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 sig_type=std_logic lab=LO_P}
C {devices/lab_pin.sym} 820 570 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {small, equal load on both latch outputs} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l85 sig_type=std_logic lab=SET_N}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 sig_type=std_logic lab=LO_P}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {small, equal load on both latch outputs} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l89 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l90 sig_type=std_logic lab=LO_N}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {small, equal load on both latch outputs} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l93 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l94 sig_type=std_logic lab=LO_N}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {small, equal load on both latch outputs} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MN1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {devices/lab_pin.sym} 20 830 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=SET_N}
C {devices/lab_pin.sym} 20 770 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {NAND latch, drives one stdcell input} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MN2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {devices/lab_pin.sym} 420 830 0 0 {name=l101 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 420 770 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 800 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {NAND latch, drives one stdcell input} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MN3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {devices/lab_pin.sym} 820 770 0 0 {name=l105 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 800 0 0 {name=l106 sig_type=std_logic lab=SET_N}
C {devices/lab_pin.sym} 820 830 0 0 {name=l107 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 820 800 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {NAND latch, drives one stdcell input} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MN4 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l109 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l110 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {NAND latch, drives one stdcell input} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MN5 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l113 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l114 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {NAND latch, drives one stdcell input} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MN6 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l117 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l118 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {NAND latch, drives one stdcell input} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN7 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {devices/lab_pin.sym} 20 970 0 0 {name=l121 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l123 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {NAND latch, drives one stdcell input} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MN8 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {devices/lab_pin.sym} 420 970 0 0 {name=l125 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l126 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {NAND latch, drives one stdcell input} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RL1 w=1e-6 l=92.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l129 sig_type=std_logic lab=PO_N}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {24 kOhm puts the outputs near 0.3 V, 93 um2 for matching} 60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RL2 w=1e-6 l=92.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l131 sig_type=std_logic lab=PO_P}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {24 kOhm puts the outputs near 0.3 V, 93 um2 for matching} 460 1350 0 0 0.2 0.2 {}
