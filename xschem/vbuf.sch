v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 40 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VBP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {Placed by xschem/placement/place.py from vbuf.txt; edit the list, not this file} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MT1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=NT}
C {lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {tail unit, 5 uA} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MT2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=NT}
C {lab_pin.sym} 540 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {tail unit, 5 uA} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=MIN1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.04p pd=9.36u ps=14.04u}
C {lab_pin.sym} 960 30 0 1 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 960 -30 0 1 {name=l10 sig_type=std_logic lab=NT}
C {lab_pin.sym} 920 0 0 0 {name=l11 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 960 0 0 1 {name=l12 sig_type=std_logic lab=NT}
T {twice MIN2, lifts VOUT about 50 mV above VIN} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MIN2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=1.36p pd=4.68u ps=9.36u}
C {lab_pin.sym} 1380 30 0 1 {name=l13 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1380 -30 0 1 {name=l14 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1340 0 0 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1380 0 0 1 {name=l16 sig_type=std_logic lab=NT}
T {signal input, same fingers as MIN1} 1320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 0 0 0 {name=MLD1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1800 -30 0 1 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1800 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 0 0 0 {name=l19 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1800 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {mirror load} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MLD2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2220 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 0 0 0 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2220 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {mirror load} 2160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MOUT l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=6.12p as=9.18p pd=37.36u ps=56.04u}
C {lab_pin.sym} 120 290 0 1 {name=l25 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 120 350 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 320 0 0 {name=l27 sig_type=std_logic lab=N2}
C {lab_pin.sym} 120 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {wide for a low saturation voltage near 50 mV out} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=MO1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 540 350 0 1 {name=l29 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 540 290 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 320 0 0 {name=l31 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 320 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {output load unit} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 320 0 0 {name=MO2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 960 350 0 1 {name=l33 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 960 290 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 320 0 0 {name=l35 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 960 320 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {output load unit} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 320 0 0 {name=MO3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1380 350 0 1 {name=l37 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1380 290 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 320 0 0 {name=l39 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1380 320 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {output load unit} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 320 0 0 {name=MO4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1800 350 0 1 {name=l41 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1800 290 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 320 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1800 320 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {output load unit} 1740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 320 0 0 {name=MO5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2220 350 0 1 {name=l45 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2220 290 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 320 0 0 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2220 320 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {output load unit} 2160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=MO6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 120 670 0 1 {name=l49 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 120 610 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 640 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 640 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {output load unit} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=MO7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 540 670 0 1 {name=l53 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 540 610 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 640 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 640 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {output load unit} 480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 640 0 0 {name=MO8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 960 670 0 1 {name=l57 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 960 610 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 640 0 0 {name=l59 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 960 640 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {output load unit} 900 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 640 0 0 {name=MO9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1380 670 0 1 {name=l61 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1380 610 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 640 0 0 {name=l63 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1380 640 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {output load unit} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 640 0 0 {name=MO10 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1800 670 0 1 {name=l65 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1800 610 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 640 0 0 {name=l67 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1800 640 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {output load unit} 1740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 640 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 610 0 1 {name=l69 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 2200 670 0 1 {name=l70 sig_type=std_logic lab=VOUT}
T {Miller cap, about 150 fF} 2160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 960 0 0 {name=RZ w=0.5u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 930 0 1 {name=l71 sig_type=std_logic lab=N2}
C {lab_pin.sym} 100 990 0 1 {name=l72 sig_type=std_logic lab=NZ}
T {nulling resistor, about 8 kOhm} 60 1020 0 0 0.2 0.2 {}
