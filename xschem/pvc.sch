v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=UPB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 120 0 0 {name=p4 lab=RSTCAP}
C {opin.sym} -400 160 0 0 {name=p5 lab=VCAP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VBP}
C {opin.sym} -400 240 0 0 {name=p7 lab=VBPC}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {Placed by xschem/placement/place.py from pvc.txt; edit the list, not this file} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MREF1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {reference unit, 5 uA} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MREF2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {reference unit, 5 uA} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=MREF3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 960 30 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 960 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 960 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {reference unit, 5 uA} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MREF4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1380 30 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1380 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 0 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1380 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {reference unit, 5 uA} 1320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=MSRC l=1u w=148u ng=37 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=25.84p as=25.84p pd=164.9u ps=164.9u}
C {lab_pin.sym} 1800 30 0 1 {name=l17 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1800 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 0 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1800 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {37 units, about 180 uA behind the cascode} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MCAS l=0.4u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=10.88p as=13.6p pd=66.72u ps=83.4u}
C {lab_pin.sym} 2220 30 0 1 {name=l21 sig_type=std_logic lab=CS}
C {lab_pin.sym} 2220 -30 0 1 {name=l22 sig_type=std_logic lab=NX}
C {lab_pin.sym} 2180 0 0 0 {name=l23 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2220 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {wide cascode, low headroom} 2160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MBC1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 120 350 0 1 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 290 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 320 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {one unit, 5 uA} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MBC2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 540 290 0 1 {name=l29 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 350 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 320 0 0 {name=l31 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {mirror of the 5 uA} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 320 0 0 {name=MBC3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 960 290 0 1 {name=l33 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 960 350 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 320 0 0 {name=l35 sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 320 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {sinks 5 uA from the cascode diode} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 320 0 0 {name=MBC4 l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1380 350 0 1 {name=l37 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1380 290 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 320 0 0 {name=l39 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1380 320 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {weak diode leaves 0.24 to 0.3 V across MSRC} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1780 320 0 0 {name=CBP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1780 290 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 350 0 1 {name=l42 sig_type=std_logic lab=VBP}
T {about 0.6 pF, holds VBP through the steering edges} 1740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 320 0 0 {name=CBPC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 290 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 350 0 1 {name=l44 sig_type=std_logic lab=VBPC}
T {about 0.6 pF, holds VBPC through the steering edges} 2160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=MSWC l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=5.44p pd=16.68u ps=33.36u}
C {lab_pin.sym} 120 670 0 1 {name=l45 sig_type=std_logic lab=VCAP}
C {lab_pin.sym} 120 610 0 1 {name=l46 sig_type=std_logic lab=CS}
C {lab_pin.sym} 80 640 0 0 {name=l47 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 120 640 0 1 {name=l48 sig_type=std_logic lab=CS}
T {cap side, wide so CS stays near 0.67 V at ss_cold} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=MSWD l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=5.44p pd=16.68u ps=33.36u}
C {lab_pin.sym} 540 670 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 610 0 1 {name=l50 sig_type=std_logic lab=CS}
C {lab_pin.sym} 500 640 0 0 {name=l51 sig_type=std_logic lab=UP}
C {lab_pin.sym} 540 640 0 1 {name=l52 sig_type=std_logic lab=CS}
T {dump side, same as MSWC} 480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 640 0 0 {name=CHOLD model=cap_cmim w=25.17u l=25.17u m=1 spiceprefix=X}
C {lab_pin.sym} 940 610 0 1 {name=l53 sig_type=std_logic lab=VCAP}
C {lab_pin.sym} 940 670 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {sets the conversion gain with the reset switch and the over-range sensor on VCAP} 900 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 640 0 0 {name=MRST l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1380 610 0 1 {name=l55 sig_type=std_logic lab=VCAP}
C {lab_pin.sym} 1380 670 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 640 0 0 {name=l57 sig_type=std_logic lab=RSTCAP}
C {lab_pin.sym} 1380 640 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {clears an over-range VCAP within the reset at ss_hot, long L keeps hot leakage low} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 640 0 0 {name=MOVN l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {lab_pin.sym} 1800 610 0 1 {name=l59 sig_type=std_logic lab=OVR}
C {lab_pin.sym} 1800 670 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 640 0 0 {name=l61 sig_type=std_logic lab=VCAP}
C {lab_pin.sym} 1800 640 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {sinks the 5 uA load from 0.35 V (ff_cold) to 0.45 V (ss_cold), above the 0.33 V top window} 1740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 640 0 0 {name=MOVP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2220 670 0 1 {name=l63 sig_type=std_logic lab=OVR}
C {lab_pin.sym} 2220 610 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 640 0 0 {name=l65 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2220 640 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {one unit, 5 uA} 2160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 960 0 0 {name=MOVR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 120 990 0 1 {name=l67 sig_type=std_logic lab=OVR}
C {lab_pin.sym} 120 930 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 960 0 0 {name=l69 sig_type=std_logic lab=UP}
C {lab_pin.sym} 120 960 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {keeps the dump off while UP is low, also at the operating point where VCAP floats} 60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MPV1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 540 990 0 1 {name=l71 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 540 930 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 960 0 0 {name=l73 sig_type=std_logic lab=OVR}
C {lab_pin.sym} 540 960 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {slow-edge input, long L limits crowbar current} 480 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 960 0 0 {name=MNV1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 960 930 0 1 {name=l75 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 960 990 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 960 0 0 {name=l77 sig_type=std_logic lab=OVR}
C {lab_pin.sym} 960 960 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {slow-edge input} 900 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 960 0 0 {name=MSWO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1380 930 0 1 {name=l79 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1380 990 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 960 0 0 {name=l81 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1380 960 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {takes the whole source current with CS below the cap switch threshold} 1320 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 960 0 0 {name=MPK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1800 990 0 1 {name=l83 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1800 930 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 960 0 0 {name=l85 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1800 960 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {input inverter} 1740 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 960 0 0 {name=MNK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2220 930 0 1 {name=l87 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2220 990 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 960 0 0 {name=l89 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2220 960 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {input inverter} 2160 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1280 0 0 {name=MPK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 120 1310 0 1 {name=l91 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 120 1250 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1280 0 0 {name=l93 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 120 1280 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {drives the RC delay} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=MNK2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 540 1250 0 1 {name=l95 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 540 1310 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1280 0 0 {name=l97 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 540 1280 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {drives the RC delay} 480 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 1280 0 0 {name=RDLY w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1250 0 1 {name=l99 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 940 1310 0 1 {name=l100 sig_type=std_logic lab=DN}
T {delay resistor, about 52 kOhm} 900 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1280 0 0 {name=CDLY model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1250 0 1 {name=l101 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1360 1310 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {delay cap, about 150 fF} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1280 0 0 {name=MPK3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1800 1310 0 1 {name=l103 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 1800 1250 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1280 0 0 {name=l105 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1800 1280 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {slow-edge input, long L limits crowbar current} 1740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1280 0 0 {name=MNK3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 2220 1250 0 1 {name=l107 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 2220 1310 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1280 0 0 {name=l109 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2220 1280 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {slow-edge input} 2160 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1600 0 0 {name=MPK4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 120 1630 0 1 {name=l111 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 120 1570 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1600 0 0 {name=l113 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 120 1600 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {squares the delayed edge} 60 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MNK4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 540 1570 0 1 {name=l115 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 540 1630 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1600 0 0 {name=l117 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 540 1600 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {squares the delayed edge} 480 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1600 0 0 {name=MPK5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 960 1630 0 1 {name=l119 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 960 1570 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1600 0 0 {name=l121 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 960 1600 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {NAND pull-up} 900 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1600 0 0 {name=MPK6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1380 1630 0 1 {name=l123 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 1380 1570 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 1600 0 0 {name=l125 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1380 1600 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1320 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1600 0 0 {name=MNK5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1800 1570 0 1 {name=l127 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 1800 1630 0 1 {name=l128 sig_type=std_logic lab=NK1}
C {lab_pin.sym} 1760 1600 0 0 {name=l129 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1800 1600 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {NAND stack} 1740 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1600 0 0 {name=MNK6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2220 1570 0 1 {name=l131 sig_type=std_logic lab=NK1}
C {lab_pin.sym} 2220 1630 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1600 0 0 {name=l133 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 2220 1600 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {NAND stack} 2160 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1920 0 0 {name=MPK7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 120 1950 0 1 {name=l135 sig_type=std_logic lab=RSTCAP}
C {lab_pin.sym} 120 1890 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1920 0 0 {name=l137 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 120 1920 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {drives the reset switch and pulse_conv} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1920 0 0 {name=MNK7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 540 1890 0 1 {name=l139 sig_type=std_logic lab=RSTCAP}
C {lab_pin.sym} 540 1950 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1920 0 0 {name=l141 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 540 1920 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {drives the reset switch and pulse_conv} 480 1980 0 0 0.2 0.2 {}
