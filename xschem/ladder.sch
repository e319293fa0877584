v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=VREF}
C {ipin.sym} -500 -1200 0 0 {name=p2 lab=SEL0}
C {ipin.sym} -400 -1200 0 0 {name=p3 lab=SEL1}
C {ipin.sym} -300 -1200 0 0 {name=p4 lab=SEL2}
C {ipin.sym} -200 -1200 0 0 {name=p5 lab=SEL3}
C {ipin.sym} -100 -1200 0 0 {name=p6 lab=SEL4}
C {ipin.sym} 0 -1200 0 0 {name=p7 lab=SEL5}
C {ipin.sym} 100 -1200 0 0 {name=p8 lab=SEL6}
C {ipin.sym} 200 -1200 0 0 {name=p9 lab=SEL7}
C {opin.sym} 300 -1200 0 0 {name=p10 lab=TAP1}
C {opin.sym} -600 -1260 0 0 {name=p11 lab=TAP2}
C {opin.sym} -500 -1260 0 0 {name=p12 lab=TAP3}
C {opin.sym} -400 -1260 0 0 {name=p13 lab=TAP4}
C {opin.sym} -300 -1260 0 0 {name=p14 lab=TAP5}
C {opin.sym} -200 -1260 0 0 {name=p15 lab=TAP6}
C {opin.sym} -100 -1260 0 0 {name=p16 lab=TAP7}
C {opin.sym} 0 -1260 0 0 {name=p17 lab=TAP8}
C {opin.sym} 100 -1260 0 0 {name=p18 lab=TAP9}
C {opin.sym} 200 -1260 0 0 {name=p19 lab=TAP10}
C {opin.sym} 300 -1260 0 0 {name=p20 lab=TAP11}
C {opin.sym} -600 -1320 0 0 {name=p21 lab=TAP12}
C {opin.sym} -500 -1320 0 0 {name=p22 lab=TAP13}
C {opin.sym} -400 -1320 0 0 {name=p23 lab=TAP14}
C {opin.sym} -300 -1320 0 0 {name=p24 lab=TAP15}
C {iopin.sym} -200 -1320 0 0 {name=p25 lab=VDD}
C {iopin.sym} -100 -1320 0 0 {name=p26 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RB1 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l1 sig_type=std_logic lab=B1}
C {lab_pin.sym} 0 930 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=RT1 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=l3 sig_type=std_logic lab=T1}
C {lab_pin.sym} 200 930 0 0 {name=l4 sig_type=std_logic lab=T0}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RB2 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l5 sig_type=std_logic lab=B2}
C {lab_pin.sym} 0 830 0 0 {name=l6 sig_type=std_logic lab=B1}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RT2 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l7 sig_type=std_logic lab=T2}
C {lab_pin.sym} 200 830 0 0 {name=l8 sig_type=std_logic lab=T1}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RB3 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l9 sig_type=std_logic lab=B3}
C {lab_pin.sym} 0 730 0 0 {name=l10 sig_type=std_logic lab=B2}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=RT3 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 0 {name=l11 sig_type=std_logic lab=T3}
C {lab_pin.sym} 200 730 0 0 {name=l12 sig_type=std_logic lab=T2}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RB4 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l13 sig_type=std_logic lab=B4}
C {lab_pin.sym} 0 630 0 0 {name=l14 sig_type=std_logic lab=B3}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RT4 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l15 sig_type=std_logic lab=T4}
C {lab_pin.sym} 200 630 0 0 {name=l16 sig_type=std_logic lab=T3}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RB5 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l17 sig_type=std_logic lab=B5}
C {lab_pin.sym} 0 530 0 0 {name=l18 sig_type=std_logic lab=B4}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=RT5 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=l19 sig_type=std_logic lab=T5}
C {lab_pin.sym} 200 530 0 0 {name=l20 sig_type=std_logic lab=T4}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB6 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l21 sig_type=std_logic lab=B6}
C {lab_pin.sym} 0 430 0 0 {name=l22 sig_type=std_logic lab=B5}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RT6 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l23 sig_type=std_logic lab=T6}
C {lab_pin.sym} 200 430 0 0 {name=l24 sig_type=std_logic lab=T5}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RB7 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l25 sig_type=std_logic lab=B7}
C {lab_pin.sym} 0 330 0 0 {name=l26 sig_type=std_logic lab=B6}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RT7 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l27 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 200 330 0 0 {name=l28 sig_type=std_logic lab=T6}
T {R = 548 Ohm a segment: 100 uA from 0.5 V, q = 54.3 mV} -200 220 0 0 0.2 0.2 {}
T {w = 1u, 1/8 of the sub-ladder width, so contact and sheet parts keep the 8:1 ratio at every corner} -200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1700 0 0 {name=RS1 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1670 0 0 {name=l29 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 400 1730 0 0 {name=l30 sig_type=std_logic lab=SB}
C {sg13g2_pr/rppd.sym} 400 1600 0 0 {name=RS2 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1570 0 0 {name=l31 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 400 1630 0 0 {name=l32 sig_type=std_logic lab=TAP1}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=RS3 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l33 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 400 1530 0 0 {name=l34 sig_type=std_logic lab=TAP2}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=RS4 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1370 0 0 {name=l35 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 400 1430 0 0 {name=l36 sig_type=std_logic lab=TAP3}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RS5 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1270 0 0 {name=l37 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 400 1330 0 0 {name=l38 sig_type=std_logic lab=TAP4}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RS6 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l39 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 400 1230 0 0 {name=l40 sig_type=std_logic lab=TAP5}
C {sg13g2_pr/rppd.sym} 400 1100 0 0 {name=RS7 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1070 0 0 {name=l41 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 400 1130 0 0 {name=l42 sig_type=std_logic lab=TAP6}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RS8 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=l43 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 400 1030 0 0 {name=l44 sig_type=std_logic lab=TAP7}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RS9 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l45 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 400 930 0 0 {name=l46 sig_type=std_logic lab=TAP8}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RS10 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l47 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 400 830 0 0 {name=l48 sig_type=std_logic lab=TAP9}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=RS11 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 670 0 0 {name=l49 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 400 730 0 0 {name=l50 sig_type=std_logic lab=TAP10}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RS12 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l51 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 400 630 0 0 {name=l52 sig_type=std_logic lab=TAP11}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=RS13 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l53 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 400 530 0 0 {name=l54 sig_type=std_logic lab=TAP12}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RS14 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l55 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 400 430 0 0 {name=l56 sig_type=std_logic lab=TAP13}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RS15 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l57 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 400 330 0 0 {name=l58 sig_type=std_logic lab=TAP14}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RS16 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l59 sig_type=std_logic lab=ST}
C {lab_pin.sym} 400 230 0 0 {name=l60 sig_type=std_logic lab=TAP15}
C {sg13g2_pr/cap_cmim.sym} 600 1700 0 0 {name=C1 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l61 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 600 1730 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=C2 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l63 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 600 1630 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=C3 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l65 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 600 1530 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=C4 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l67 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 600 1430 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=C5 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l69 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 600 1330 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C6 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l71 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 600 1230 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=C7 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l73 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 600 1130 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C8 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l75 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 600 1030 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C9 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l77 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 600 930 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C10 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l79 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 600 830 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=C11 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l81 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 600 730 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C12 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l83 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 600 630 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=C13 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l85 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 600 530 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C14 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l87 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 600 430 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C15 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l89 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 600 330 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {16 x R/8, w = 8u: 0.3% sigma a segment} 420 80 0 0 0.2 0.2 {}
T {110 fF a tap: kick back within 15 ns, move within 20 ns, kT/C 0.22 mV at 125 C} 620 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNB0 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 1020 170 0 0 {name=l91 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1020 230 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l93 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1020 200 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPB0 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 1220 230 0 0 {name=l95 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1220 170 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l97 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1220 200 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MNT0 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 1020 470 0 0 {name=l99 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1020 530 0 0 {name=l100 sig_type=std_logic lab=T0}
C {lab_pin.sym} 980 500 0 0 {name=l101 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1020 500 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPT0 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 1220 530 0 0 {name=l103 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1220 470 0 0 {name=l104 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1180 500 0 0 {name=l105 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1220 500 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPI0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1020 830 0 0 {name=l107 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1020 770 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l109 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1020 800 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MNI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 870 0 0 {name=l111 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1020 930 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 900 0 0 {name=l113 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1020 900 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPD0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {lab_pin.sym} 1220 830 0 0 {name=l115 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1220 770 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l117 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1220 800 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MND0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1220 870 0 0 {name=l119 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1220 930 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 900 0 0 {name=l121 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1220 900 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNB1 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 1520 170 0 0 {name=l123 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1520 230 0 0 {name=l124 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1480 200 0 0 {name=l125 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1520 200 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MPB1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 1720 230 0 0 {name=l127 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1720 170 0 0 {name=l128 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1680 200 0 0 {name=l129 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1720 200 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MNT1 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 1520 470 0 0 {name=l131 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1520 530 0 0 {name=l132 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1480 500 0 0 {name=l133 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1520 500 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 0 0 {name=MPT1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 1720 530 0 0 {name=l135 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1720 470 0 0 {name=l136 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1680 500 0 0 {name=l137 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1720 500 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1520 830 0 0 {name=l139 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1520 770 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 800 0 0 {name=l141 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1520 800 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 870 0 0 {name=l143 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1520 930 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 900 0 0 {name=l145 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1520 900 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 800 0 0 {name=MPD1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {lab_pin.sym} 1720 830 0 0 {name=l147 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1720 770 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 800 0 0 {name=l149 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1720 800 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=MND1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1720 870 0 0 {name=l151 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1720 930 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 900 0 0 {name=l153 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1720 900 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNB2 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 2020 170 0 0 {name=l155 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2020 230 0 0 {name=l156 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1980 200 0 0 {name=l157 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2020 200 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MPB2 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 2220 230 0 0 {name=l159 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2220 170 0 0 {name=l160 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2180 200 0 0 {name=l161 sig_type=std_logic lab=off2}
C {lab_pin.sym} 2220 200 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MNT2 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 2020 470 0 0 {name=l163 sig_type=std_logic lab=ST}
C {lab_pin.sym} 2020 530 0 0 {name=l164 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1980 500 0 0 {name=l165 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2020 500 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MPT2 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 2220 530 0 0 {name=l167 sig_type=std_logic lab=ST}
C {lab_pin.sym} 2220 470 0 0 {name=l168 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2180 500 0 0 {name=l169 sig_type=std_logic lab=off2}
C {lab_pin.sym} 2220 500 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2020 830 0 0 {name=l171 sig_type=std_logic lab=off2}
C {lab_pin.sym} 2020 770 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 800 0 0 {name=l173 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 2020 800 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 870 0 0 {name=l175 sig_type=std_logic lab=off2}
C {lab_pin.sym} 2020 930 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 900 0 0 {name=l177 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 2020 900 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=MPD2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {lab_pin.sym} 2220 830 0 0 {name=l179 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2220 770 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 800 0 0 {name=l181 sig_type=std_logic lab=off2}
C {lab_pin.sym} 2220 800 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=MND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2220 870 0 0 {name=l183 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2220 930 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 900 0 0 {name=l185 sig_type=std_logic lab=off2}
C {lab_pin.sym} 2220 900 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MNB3 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 2520 170 0 0 {name=l187 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2520 230 0 0 {name=l188 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2480 200 0 0 {name=l189 sig_type=std_logic lab=on3}
C {lab_pin.sym} 2520 200 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MPB3 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 2720 230 0 0 {name=l191 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2720 170 0 0 {name=l192 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2680 200 0 0 {name=l193 sig_type=std_logic lab=off3}
C {lab_pin.sym} 2720 200 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 500 0 0 {name=MNT3 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 2520 470 0 0 {name=l195 sig_type=std_logic lab=ST}
C {lab_pin.sym} 2520 530 0 0 {name=l196 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2480 500 0 0 {name=l197 sig_type=std_logic lab=on3}
C {lab_pin.sym} 2520 500 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 500 0 0 {name=MPT3 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 2720 530 0 0 {name=l199 sig_type=std_logic lab=ST}
C {lab_pin.sym} 2720 470 0 0 {name=l200 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2680 500 0 0 {name=l201 sig_type=std_logic lab=off3}
C {lab_pin.sym} 2720 500 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=MPI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2520 830 0 0 {name=l203 sig_type=std_logic lab=off3}
C {lab_pin.sym} 2520 770 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 800 0 0 {name=l205 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 2520 800 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=MNI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2520 870 0 0 {name=l207 sig_type=std_logic lab=off3}
C {lab_pin.sym} 2520 930 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 900 0 0 {name=l209 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 2520 900 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 800 0 0 {name=MPD3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {lab_pin.sym} 2720 830 0 0 {name=l211 sig_type=std_logic lab=on3}
C {lab_pin.sym} 2720 770 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 800 0 0 {name=l213 sig_type=std_logic lab=off3}
C {lab_pin.sym} 2720 800 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 900 0 0 {name=MND3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2720 870 0 0 {name=l215 sig_type=std_logic lab=on3}
C {lab_pin.sym} 2720 930 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 900 0 0 {name=l217 sig_type=std_logic lab=off3}
C {lab_pin.sym} 2720 900 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MNB4 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 3020 170 0 0 {name=l219 sig_type=std_logic lab=SB}
C {lab_pin.sym} 3020 230 0 0 {name=l220 sig_type=std_logic lab=B4}
C {lab_pin.sym} 2980 200 0 0 {name=l221 sig_type=std_logic lab=on4}
C {lab_pin.sym} 3020 200 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MPB4 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 3220 230 0 0 {name=l223 sig_type=std_logic lab=SB}
C {lab_pin.sym} 3220 170 0 0 {name=l224 sig_type=std_logic lab=B4}
C {lab_pin.sym} 3180 200 0 0 {name=l225 sig_type=std_logic lab=off4}
C {lab_pin.sym} 3220 200 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 500 0 0 {name=MNT4 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 3020 470 0 0 {name=l227 sig_type=std_logic lab=ST}
C {lab_pin.sym} 3020 530 0 0 {name=l228 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2980 500 0 0 {name=l229 sig_type=std_logic lab=on4}
C {lab_pin.sym} 3020 500 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=MPT4 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 3220 530 0 0 {name=l231 sig_type=std_logic lab=ST}
C {lab_pin.sym} 3220 470 0 0 {name=l232 sig_type=std_logic lab=T4}
C {lab_pin.sym} 3180 500 0 0 {name=l233 sig_type=std_logic lab=off4}
C {lab_pin.sym} 3220 500 0 0 {name=l234 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=MPI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 3020 830 0 0 {name=l235 sig_type=std_logic lab=off4}
C {lab_pin.sym} 3020 770 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 800 0 0 {name=l237 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 3020 800 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 900 0 0 {name=MNI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3020 870 0 0 {name=l239 sig_type=std_logic lab=off4}
C {lab_pin.sym} 3020 930 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 900 0 0 {name=l241 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 3020 900 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 800 0 0 {name=MPD4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {lab_pin.sym} 3220 830 0 0 {name=l243 sig_type=std_logic lab=on4}
C {lab_pin.sym} 3220 770 0 0 {name=l244 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 800 0 0 {name=l245 sig_type=std_logic lab=off4}
C {lab_pin.sym} 3220 800 0 0 {name=l246 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=MND4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 3220 870 0 0 {name=l247 sig_type=std_logic lab=on4}
C {lab_pin.sym} 3220 930 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 900 0 0 {name=l249 sig_type=std_logic lab=off4}
C {lab_pin.sym} 3220 900 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 200 0 0 {name=MNB5 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 3520 170 0 0 {name=l251 sig_type=std_logic lab=SB}
C {lab_pin.sym} 3520 230 0 0 {name=l252 sig_type=std_logic lab=B5}
C {lab_pin.sym} 3480 200 0 0 {name=l253 sig_type=std_logic lab=on5}
C {lab_pin.sym} 3520 200 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 200 0 0 {name=MPB5 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 3720 230 0 0 {name=l255 sig_type=std_logic lab=SB}
C {lab_pin.sym} 3720 170 0 0 {name=l256 sig_type=std_logic lab=B5}
C {lab_pin.sym} 3680 200 0 0 {name=l257 sig_type=std_logic lab=off5}
C {lab_pin.sym} 3720 200 0 0 {name=l258 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 500 0 0 {name=MNT5 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 3520 470 0 0 {name=l259 sig_type=std_logic lab=ST}
C {lab_pin.sym} 3520 530 0 0 {name=l260 sig_type=std_logic lab=T5}
C {lab_pin.sym} 3480 500 0 0 {name=l261 sig_type=std_logic lab=on5}
C {lab_pin.sym} 3520 500 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 500 0 0 {name=MPT5 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 3720 530 0 0 {name=l263 sig_type=std_logic lab=ST}
C {lab_pin.sym} 3720 470 0 0 {name=l264 sig_type=std_logic lab=T5}
C {lab_pin.sym} 3680 500 0 0 {name=l265 sig_type=std_logic lab=off5}
C {lab_pin.sym} 3720 500 0 0 {name=l266 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 800 0 0 {name=MPI5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 3520 830 0 0 {name=l267 sig_type=std_logic lab=off5}
C {lab_pin.sym} 3520 770 0 0 {name=l268 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 800 0 0 {name=l269 sig_type=std_logic lab=SEL5}
C {lab_pin.sym} 3520 800 0 0 {name=l270 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 900 0 0 {name=MNI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3520 870 0 0 {name=l271 sig_type=std_logic lab=off5}
C {lab_pin.sym} 3520 930 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 900 0 0 {name=l273 sig_type=std_logic lab=SEL5}
C {lab_pin.sym} 3520 900 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 800 0 0 {name=MPD5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {lab_pin.sym} 3720 830 0 0 {name=l275 sig_type=std_logic lab=on5}
C {lab_pin.sym} 3720 770 0 0 {name=l276 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 800 0 0 {name=l277 sig_type=std_logic lab=off5}
C {lab_pin.sym} 3720 800 0 0 {name=l278 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 900 0 0 {name=MND5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 3720 870 0 0 {name=l279 sig_type=std_logic lab=on5}
C {lab_pin.sym} 3720 930 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 900 0 0 {name=l281 sig_type=std_logic lab=off5}
C {lab_pin.sym} 3720 900 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=MNB6 l=0.13u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=40.8p as=44.2p pd=248.2u ps=268.8u}
C {lab_pin.sym} 4020 170 0 0 {name=l283 sig_type=std_logic lab=SB}
C {lab_pin.sym} 4020 230 0 0 {name=l284 sig_type=std_logic lab=B6}
C {lab_pin.sym} 3980 200 0 0 {name=l285 sig_type=std_logic lab=on6}
C {lab_pin.sym} 4020 200 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 200 0 0 {name=MPB6 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 4220 230 0 0 {name=l287 sig_type=std_logic lab=SB}
C {lab_pin.sym} 4220 170 0 0 {name=l288 sig_type=std_logic lab=B6}
C {lab_pin.sym} 4180 200 0 0 {name=l289 sig_type=std_logic lab=off6}
C {lab_pin.sym} 4220 200 0 0 {name=l290 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 500 0 0 {name=MNT6 l=0.13u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=54.4p as=57.8p pd=330.9u ps=351.6u}
C {lab_pin.sym} 4020 470 0 0 {name=l291 sig_type=std_logic lab=ST}
C {lab_pin.sym} 4020 530 0 0 {name=l292 sig_type=std_logic lab=T6}
C {lab_pin.sym} 3980 500 0 0 {name=l293 sig_type=std_logic lab=on6}
C {lab_pin.sym} 4020 500 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 500 0 0 {name=MPT6 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 4220 530 0 0 {name=l295 sig_type=std_logic lab=ST}
C {lab_pin.sym} 4220 470 0 0 {name=l296 sig_type=std_logic lab=T6}
C {lab_pin.sym} 4180 500 0 0 {name=l297 sig_type=std_logic lab=off6}
C {lab_pin.sym} 4220 500 0 0 {name=l298 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 800 0 0 {name=MPI6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 4020 830 0 0 {name=l299 sig_type=std_logic lab=off6}
C {lab_pin.sym} 4020 770 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3980 800 0 0 {name=l301 sig_type=std_logic lab=SEL6}
C {lab_pin.sym} 4020 800 0 0 {name=l302 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 900 0 0 {name=MNI6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 4020 870 0 0 {name=l303 sig_type=std_logic lab=off6}
C {lab_pin.sym} 4020 930 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 900 0 0 {name=l305 sig_type=std_logic lab=SEL6}
C {lab_pin.sym} 4020 900 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 800 0 0 {name=MPD6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {lab_pin.sym} 4220 830 0 0 {name=l307 sig_type=std_logic lab=on6}
C {lab_pin.sym} 4220 770 0 0 {name=l308 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 800 0 0 {name=l309 sig_type=std_logic lab=off6}
C {lab_pin.sym} 4220 800 0 0 {name=l310 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 900 0 0 {name=MND6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 4220 870 0 0 {name=l311 sig_type=std_logic lab=on6}
C {lab_pin.sym} 4220 930 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 900 0 0 {name=l313 sig_type=std_logic lab=off6}
C {lab_pin.sym} 4220 900 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {wider above 0.4 V, where the NMOS loses overdrive} 4000 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 200 0 0 {name=MNB7 l=0.13u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=40.8p as=44.2p pd=248.2u ps=268.8u}
C {lab_pin.sym} 4520 170 0 0 {name=l315 sig_type=std_logic lab=SB}
C {lab_pin.sym} 4520 230 0 0 {name=l316 sig_type=std_logic lab=B7}
C {lab_pin.sym} 4480 200 0 0 {name=l317 sig_type=std_logic lab=on7}
C {lab_pin.sym} 4520 200 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 200 0 0 {name=MPB7 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 4720 230 0 0 {name=l319 sig_type=std_logic lab=SB}
C {lab_pin.sym} 4720 170 0 0 {name=l320 sig_type=std_logic lab=B7}
C {lab_pin.sym} 4680 200 0 0 {name=l321 sig_type=std_logic lab=off7}
C {lab_pin.sym} 4720 200 0 0 {name=l322 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 500 0 0 {name=MNT7 l=0.13u w=640u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=108.8p as=112.2p pd=661.8u ps=682.4u}
C {lab_pin.sym} 4520 470 0 0 {name=l323 sig_type=std_logic lab=ST}
C {lab_pin.sym} 4520 530 0 0 {name=l324 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 4480 500 0 0 {name=l325 sig_type=std_logic lab=on7}
C {lab_pin.sym} 4520 500 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 500 0 0 {name=MPT7 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=6.8p pd=20.68u ps=41.36u}
C {lab_pin.sym} 4720 530 0 0 {name=l327 sig_type=std_logic lab=ST}
C {lab_pin.sym} 4720 470 0 0 {name=l328 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 4680 500 0 0 {name=l329 sig_type=std_logic lab=off7}
C {lab_pin.sym} 4720 500 0 0 {name=l330 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 800 0 0 {name=MPI7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 4520 830 0 0 {name=l331 sig_type=std_logic lab=off7}
C {lab_pin.sym} 4520 770 0 0 {name=l332 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4480 800 0 0 {name=l333 sig_type=std_logic lab=SEL7}
C {lab_pin.sym} 4520 800 0 0 {name=l334 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 900 0 0 {name=MNI7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 4520 870 0 0 {name=l335 sig_type=std_logic lab=off7}
C {lab_pin.sym} 4520 930 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 900 0 0 {name=l337 sig_type=std_logic lab=SEL7}
C {lab_pin.sym} 4520 900 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 800 0 0 {name=MPD7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=17.36u ps=26.04u}
C {lab_pin.sym} 4720 830 0 0 {name=l339 sig_type=std_logic lab=on7}
C {lab_pin.sym} 4720 770 0 0 {name=l340 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4680 800 0 0 {name=l341 sig_type=std_logic lab=off7}
C {lab_pin.sym} 4720 800 0 0 {name=l342 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 900 0 0 {name=MND7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {lab_pin.sym} 4720 870 0 0 {name=l343 sig_type=std_logic lab=on7}
C {lab_pin.sym} 4720 930 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4680 900 0 0 {name=l345 sig_type=std_logic lab=off7}
C {lab_pin.sym} 4720 900 0 0 {name=l346 sig_type=std_logic lab=VSS}
T {NMOS 160u: R_on under 25 Ohm up to 0.38 V at ss_cold} 1000 100 0 0 0.2 0.2 {}
T {PMOS 20u completes the gate, the NMOS carries the current below 0.5 V} 1000 130 0 0 0.2 0.2 {}
T {second inverter scaled with its NMOS load, edges near 1 ns} 1000 1000 0 0 0.2 0.2 {}
