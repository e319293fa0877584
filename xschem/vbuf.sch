v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 440 -120 0 1 {name=p1 lab=VIN}
C {opin.sym} 2270 -210 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -120 -350 0 0 {name=p3 lab=VBP}
C {iopin.sym} -120 -400 0 1 {name=p4 lab=VDD}
C {iopin.sym} -120 160 0 1 {name=p5 lab=VSS}
C {ipin.sym} -120 -450 0 0 {name=p6 lab=VBPC}
N -120 -400 2320 -400 {lab=VDD}
N -120 -350 2260 -350 {lab=VBP}
N -120 160 2190 160 {lab=VSS}
T {first stage} -60 -470 0 0 0.4 0.4 {}
T {Miller compensation} 540 -470 0 0 0.4 0.4 {}
T {output stage} 1250 -470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -290 0 0 {name=MT1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 0 -400 0 -320 {lab=VDD}
N 0 -320 0 -290 {lab=VDD}
N -40 -290 -60 -290 {lab=VBP}
N -60 -290 -60 -350 {lab=VBP}
T {two tail units, 10 uA} 90 -315 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -290 0 0 {name=MT2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 360 -400 360 -320 {lab=VDD}
N 360 -320 360 -290 {lab=VDD}
N 320 -290 300 -290 {lab=VBP}
N 300 -290 300 -350 {lab=VBP}
T {two tail units, 10 uA} 450 -315 0 0 0.25 0.25 {}
N 0 -260 0 -150 {lab=NT}
N 360 -260 360 -150 {lab=NT}
N 0 -200 360 -200 {lab=NT}
C {lab_wire.sym} 200 -200 0 0 {name=l1 sig_type=std_logic lab=NT}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -120 0 0 {name=MIN1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.04p pd=9.36u ps=14.04u}
N 0 -120 0 -150 {lab=NT}
N -40 -120 -80 -120 {lab=VOUT}
C {lab_pin.sym} -80 -120 0 0 {name=l2 sig_type=std_logic lab=VOUT}
T {twice MIN2 to lift VOUT
50 to 65 mV above VIN} 90 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -120 0 1 {name=MIN2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=1.36p pd=4.68u ps=9.36u}
N 360 -120 360 -150 {lab=NT}
N 400 -120 440 -120 {lab=VIN}
T {signal input, same finger width
as MIN1, short for tail headroom} 420 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 60 0 1 {name=MLD1 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.85p as=0.85p pd=5.68u ps=5.68u}
N 0 -90 0 30 {lab=N1}
N 0 -20 180 -20 {lab=N1}
N 180 -20 180 60 {lab=N1}
N 40 60 320 60 {lab=N1}
N 0 60 0 90 {lab=VSS}
N 0 90 0 160 {lab=VSS}
C {lab_wire.sym} 100 -20 0 0 {name=l3 sig_type=std_logic lab=N1}
T {mirror load, wide enough for
the pair's headroom near 0 V} -300 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 0 {name=MLD2 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.85p as=0.85p pd=5.68u ps=5.68u}
N 360 -90 360 30 {lab=N2}
N 360 60 360 90 {lab=VSS}
N 360 90 360 160 {lab=VSS}
T {mirror load} 450 50 0 0 0.25 0.25 {}
N 360 0 2150 0 {lab=N2}
C {lab_wire.sym} 480 0 0 0 {name=l4 sig_type=std_logic lab=N2}
C {sg13g2_pr/rppd.sym} 660 -80 2 1 {name=RZ w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 660 0 660 -50 {lab=N2}
N 660 -110 660 -150 {lab=NZ}
C {lab_wire.sym} 660 -130 0 0 {name=l5 sig_type=std_logic lab=NZ}
T {nulling resistor, about 6.2 kOhm} 680 -35 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 660 -180 2 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {Miller cap, about 150 fF} 580 -195 0 1 0.25 0.25 {}
N 660 -210 2270 -210 {lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -290 0 0 {name=MO1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 760 -400 760 -320 {lab=VDD}
N 760 -320 760 -290 {lab=VDD}
N 720 -290 700 -290 {lab=VBP}
N 700 -290 700 -350 {lab=VBP}
N 760 -260 760 -230 {lab=NC}
T {two load units} 770 -248 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 -290 0 0 {name=MO2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 890 -400 890 -320 {lab=VDD}
N 890 -320 890 -290 {lab=VDD}
N 850 -290 830 -290 {lab=VBP}
N 830 -290 830 -350 {lab=VBP}
N 890 -260 890 -230 {lab=NC}
T {two load units} 900 -248 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -290 0 0 {name=MO3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 1020 -400 1020 -320 {lab=VDD}
N 1020 -320 1020 -290 {lab=VDD}
N 980 -290 960 -290 {lab=VBP}
N 960 -290 960 -350 {lab=VBP}
N 1020 -260 1020 -230 {lab=NC}
T {two load units} 1030 -248 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 -290 0 0 {name=MO4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 1150 -400 1150 -320 {lab=VDD}
N 1150 -320 1150 -290 {lab=VDD}
N 1110 -290 1090 -290 {lab=VBP}
N 1090 -290 1090 -350 {lab=VBP}
N 1150 -260 1150 -230 {lab=NC}
T {two load units} 1160 -248 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -290 0 0 {name=MO5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 1280 -400 1280 -320 {lab=VDD}
N 1280 -320 1280 -290 {lab=VDD}
N 1240 -290 1220 -290 {lab=VBP}
N 1220 -290 1220 -350 {lab=VBP}
N 1280 -260 1280 -230 {lab=NC}
T {two load units} 1290 -248 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1390 -290 0 0 {name=MO6 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 1410 -400 1410 -320 {lab=VDD}
N 1410 -320 1410 -290 {lab=VDD}
N 1370 -290 1350 -290 {lab=VBP}
N 1350 -290 1350 -350 {lab=VBP}
N 1410 -260 1410 -230 {lab=NC}
T {two load units} 1420 -248 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -290 0 0 {name=MO7 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 1540 -400 1540 -320 {lab=VDD}
N 1540 -320 1540 -290 {lab=VDD}
N 1500 -290 1480 -290 {lab=VBP}
N 1480 -290 1480 -350 {lab=VBP}
N 1540 -260 1540 -230 {lab=NC}
T {two load units} 1550 -248 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -290 0 0 {name=MO8 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 1670 -400 1670 -320 {lab=VDD}
N 1670 -320 1670 -290 {lab=VDD}
N 1630 -290 1610 -290 {lab=VBP}
N 1610 -290 1610 -350 {lab=VBP}
N 1670 -260 1670 -230 {lab=NC}
T {two load units} 1680 -248 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -290 0 0 {name=MO9 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 1800 -400 1800 -320 {lab=VDD}
N 1800 -320 1800 -290 {lab=VDD}
N 1760 -290 1740 -290 {lab=VBP}
N 1740 -290 1740 -350 {lab=VBP}
N 1800 -260 1800 -230 {lab=NC}
T {two load units} 1810 -248 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1910 -290 0 0 {name=MO10 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 1930 -400 1930 -320 {lab=VDD}
N 1930 -320 1930 -290 {lab=VDD}
N 1890 -290 1870 -290 {lab=VBP}
N 1870 -290 1870 -350 {lab=VBP}
N 1930 -260 1930 -230 {lab=NC}
T {two load units} 1940 -248 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -290 0 0 {name=MO11 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 2060 -400 2060 -320 {lab=VDD}
N 2060 -320 2060 -290 {lab=VDD}
N 2020 -290 2000 -290 {lab=VBP}
N 2000 -290 2000 -350 {lab=VBP}
N 2060 -260 2060 -230 {lab=NC}
T {two load units} 2070 -248 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2170 -290 0 0 {name=MO12 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 2190 -400 2190 -320 {lab=VDD}
N 2190 -320 2190 -290 {lab=VDD}
N 2150 -290 2130 -290 {lab=VBP}
N 2130 -290 2130 -350 {lab=VBP}
N 2190 -260 2190 -230 {lab=NC}
T {two load units} 2200 -248 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -290 0 0 {name=MO13 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
N 2320 -400 2320 -320 {lab=VDD}
N 2320 -320 2320 -290 {lab=VDD}
N 2280 -290 2260 -290 {lab=VBP}
N 2260 -290 2260 -350 {lab=VBP}
N 2320 -260 2320 -230 {lab=NC}
T {two load units} 2330 -248 0 0 0.25 0.25 {}
N 760 -230 2320 -230 {lab=NC}
C {lab_wire.sym} 1300 -230 0 0 {name=l6 sig_type=std_logic lab=NC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -170 0 0 {name=MCO l=0.4u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=8.16p as=10.88p pd=50.04u ps=66.72u}
N 2320 -230 2320 -200 {lab=NC}
N 2320 -140 2320 -110 {lab=VOUT}
N 2320 -110 2190 -110 {lab=VOUT}
C {lab_pin.sym} 2280 -170 0 0 {name=l7 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2320 -170 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {cascode on the pvc's bias, keeps
VIN's swing off VBP} 2420 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2170 0 0 0 {name=MOUT l=0.4u w=44u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=8.976p as=8.976p pd=54.84u ps=54.84u}
N 2190 -210 2190 -30 {lab=VOUT}
N 2190 0 2190 30 {lab=VSS}
N 2190 30 2190 160 {lab=VSS}
T {wide for a low N2, which keeps MLD2
saturated near 0 V, and short for
a light load on N2} 2130 20 0 1 0.25 0.25 {}
