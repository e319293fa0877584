v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 1220 370 0 0 {name=p1 lab=UP}
C {ipin.sym} 1580 370 0 1 {name=p2 lab=UPB}
C {ipin.sym} 3540 310 0 0 {name=p3 lab=CLK}
C {opin.sym} 5700 310 0 0 {name=p4 lab=RSTCAP}
C {opin.sym} 2100 380 0 0 {name=p5 lab=VCAP}
C {iopin.sym} -200 170 0 1 {name=p6 lab=VBP}
C {opin.sym} 960 290 0 0 {name=p7 lab=VBPC}
C {iopin.sym} -200 0 0 1 {name=p8 lab=VDD}
C {iopin.sym} -200 600 0 1 {name=p9 lab=VSS}
N -200 0 5620 0 {lab=VDD}
N -200 600 5620 600 {lab=VSS}
T {bias reference} -180 -110 0 0 0.4 0.4 {}
T {cascode bias} 600 -110 0 0 0.4 0.4 {}
T {charging source and steering} 1220 -110 0 0 0.4 0.4 {}
T {hold and reset} 1750 -110 0 0 0.4 0.4 {}
T {over-range dump} 2220 -110 0 0 0.4 0.4 {}
T {RSTCAP from CLK and delayed CLK} 3480 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -100 40 0 0 {name=CBP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N -100 0 -100 10 {lab=VDD}
N -100 70 -100 170 {lab=VBP}
T {holds VBP through
the steering edges} -190 190 0 0 0.25 0.25 {}
N -200 170 560 170 {lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 100 0 0 {name=MREF1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
N 40 0 40 70 {lab=VDD}
N 40 70 40 100 {lab=VDD}
N 40 130 40 170 {lab=VBP}
N 0 100 -20 100 {lab=VBP}
N -20 100 -20 170 {lab=VBP}
T {5 uA unit} 50 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 100 0 0 {name=MREF2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
N 180 0 180 70 {lab=VDD}
N 180 70 180 100 {lab=VDD}
N 180 130 180 170 {lab=VBP}
N 140 100 120 100 {lab=VBP}
N 120 100 120 170 {lab=VBP}
T {5 uA unit} 190 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MREF3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
N 320 0 320 70 {lab=VDD}
N 320 70 320 100 {lab=VDD}
N 320 130 320 170 {lab=VBP}
N 280 100 260 100 {lab=VBP}
N 260 100 260 170 {lab=VBP}
T {5 uA unit} 330 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 100 0 0 {name=MREF4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
N 460 0 460 70 {lab=VDD}
N 460 70 460 100 {lab=VDD}
N 460 130 460 170 {lab=VBP}
N 420 100 400 100 {lab=VBP}
N 400 100 400 170 {lab=VBP}
T {5 uA unit} 470 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MBC1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
N 620 0 620 70 {lab=VDD}
N 620 70 620 100 {lab=VDD}
N 580 100 560 100 {lab=VBP}
N 560 100 560 170 {lab=VBP}
N 620 130 620 460 {lab=NB}
C {lab_wire.sym} 620 300 0 0 {name=l1 sig_type=std_logic lab=NB}
T {5 uA unit} 630 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 490 0 1 {name=MBC2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
N 620 490 620 520 {lab=VSS}
N 620 520 620 600 {lab=VSS}
N 620 420 720 420 {lab=NB}
N 720 420 720 490 {lab=NB}
N 660 490 780 490 {lab=NB}
T {mirrors the 5 uA} 535 480 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 490 0 0 {name=MBC3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
N 820 490 820 520 {lab=VSS}
N 820 520 820 600 {lab=VSS}
N 820 130 820 460 {lab=VBPC}
T {sinks 5 uA from
the cascode diode} 900 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MBC4 l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 820 0 820 70 {lab=VDD}
N 820 70 820 100 {lab=VDD}
N 780 100 760 100 {lab=VBPC}
N 760 100 760 160 {lab=VBPC}
N 760 160 820 160 {lab=VBPC}
T {weak diode leaves 0.24 to
0.3 V across MSRC} 900 90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 40 0 0 {name=CBPC model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 1200 0 1200 10 {lab=VDD}
N 1200 70 1200 240 {lab=VBPC}
T {holds VBPC through the
steering edges, small so the
5 uA diode settles it soon
after power-up} 1190 130 0 1 0.25 0.25 {}
N 820 240 1360 240 {lab=VBPC}
N 960 240 960 290 {lab=VBPC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 100 0 0 {name=MSRC l=1u w=148u ng=37 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=25.84p as=25.84p pd=164.9u ps=164.9u}
N 1400 0 1400 70 {lab=VDD}
N 1400 70 1400 100 {lab=VDD}
N 1360 100 1320 100 {lab=VBP}
C {lab_pin.sym} 1320 100 0 0 {name=l2 sig_type=std_logic lab=VBP}
N 1400 130 1400 210 {lab=NX}
C {lab_wire.sym} 1400 170 0 0 {name=l3 sig_type=std_logic lab=NX}
T {37 units, about 180 uA
behind the cascode} 1510 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 240 0 0 {name=MCAS l=0.4u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=10.88p as=13.6p pd=66.72u ps=83.4u}
N 1400 240 1490 240 {lab=VDD}
N 1490 240 1490 0 {lab=VDD}
N 1400 270 1400 310 {lab=CS}
T {wide cascode for
low headroom} 1510 230 0 0 0.25 0.25 {}
N 1300 310 1500 310 {lab=CS}
C {lab_wire.sym} 1350 310 0 0 {name=l4 sig_type=std_logic lab=CS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 370 0 0 {name=MSWD l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=5.44p pd=16.68u ps=33.36u}
N 1300 310 1300 340 {lab=CS}
N 1300 340 1300 370 {lab=CS}
N 1300 400 1300 600 {lab=VSS}
N 1260 370 1220 370 {lab=UP}
T {dump side, same
size as MSWC} 1110 395 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 370 0 1 {name=MSWC l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=5.44p pd=16.68u ps=33.36u}
N 1500 310 1500 340 {lab=CS}
N 1500 340 1500 370 {lab=CS}
N 1500 400 1500 430 {lab=VCAP}
N 1540 370 1580 370 {lab=UPB}
T {cap side, wide to keep CS
near 0.67 V at ss_cold} 1560 385 0 0 0.25 0.25 {}
N 1500 430 2240 430 {lab=VCAP}
C {sg13g2_pr/cap_cmim.sym} 1800 560 0 0 {name=CHOLD model=cap_cmim w=25.05u l=25.05u m=1 spiceprefix=X}
N 1800 430 1800 530 {lab=VCAP}
N 1800 590 1800 600 {lab=VSS}
T {sets the conversion gain with the reset
switch and over-range sensor on VCAP} 1790 465 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 490 0 0 {name=MRST l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
N 1950 430 1950 460 {lab=VCAP}
N 1950 490 1950 520 {lab=VSS}
N 1950 520 1950 600 {lab=VSS}
N 1910 490 1880 490 {lab=RSTCAP}
C {lab_pin.sym} 1880 490 0 0 {name=l5 sig_type=std_logic lab=RSTCAP}
T {clears an over-range VCAP
within the reset at ss_hot,
long L keeps hot leakage low} 2030 470 0 0 0.25 0.25 {}
N 2100 430 2100 380 {lab=VCAP}
T {Once VCAP passes the top of the range, we pull CS low. The cap switch then turns off while the source keeps running.
Without this, a pulse with no STOP would charge VCAP to the rail and push MSRC out of saturation,
and the charge its gate gives back on recovery would shift VBP for the next conversion.} 2220 -75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 490 0 0 {name=MOVN l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.51p as=0.51p pd=3.68u ps=3.68u}
N 2260 490 2240 490 {lab=VCAP}
N 2240 490 2240 430 {lab=VCAP}
N 2300 490 2300 520 {lab=VSS}
N 2300 520 2300 600 {lab=VSS}
N 2300 130 2300 460 {lab=OVR}
C {lab_wire.sym} 2300 250 0 0 {name=l6 sig_type=std_logic lab=OVR}
T {sinks the 5 uA load from 0.35 V
(ff_cold) to 0.45 V (ss_cold),
above the 0.33 V top window} 2390 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 100 0 0 {name=MOVP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
N 2300 0 2300 70 {lab=VDD}
N 2300 70 2300 100 {lab=VDD}
N 2260 100 2220 100 {lab=VBP}
C {lab_pin.sym} 2220 100 0 0 {name=l7 sig_type=std_logic lab=VBP}
T {5 uA unit} 2310 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 100 0 1 {name=MOVR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 2520 0 2520 70 {lab=VDD}
N 2520 70 2520 100 {lab=VDD}
N 2520 130 2520 170 {lab=OVR}
N 2520 170 2300 170 {lab=OVR}
N 2560 100 2600 100 {lab=UP}
C {lab_pin.sym} 2600 100 0 1 {name=l8 sig_type=std_logic lab=UP}
T {keeps the dump off while UP
is low, also at the operating
point where VCAP floats} 2540 140 0 0 0.25 0.25 {}
N 2300 310 2760 310 {lab=OVR}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 240 0 0 {name=MPV1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 2800 0 2800 210 {lab=VDD}
N 2800 210 2800 240 {lab=VDD}
T {slow-edge input, long L
limits crowbar current} 2880 215 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 380 0 0 {name=MNV1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
N 2800 380 2800 410 {lab=VSS}
N 2800 410 2800 600 {lab=VSS}
T {slow-edge input} 2880 370 0 0 0.25 0.25 {}
N 2760 240 2760 380 {lab=OVR}
N 2800 270 2800 350 {lab=DUMP}
N 2800 310 3090 310 {lab=DUMP}
C {lab_wire.sym} 2960 310 0 0 {name=l9 sig_type=std_logic lab=DUMP}
N 3090 310 3090 490 {lab=DUMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 3130 490 0 0 {name=MSWO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
N 3090 490 3110 490 {lab=DUMP}
N 3150 460 3150 400 {lab=CS}
C {lab_pin.sym} 3150 400 0 0 {name=l10 sig_type=std_logic lab=CS}
N 3150 490 3150 520 {lab=VSS}
N 3150 520 3150 600 {lab=VSS}
T {sinks the whole source current
with CS below the cap switch
threshold} 3240 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 240 0 0 {name=MPK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 3620 0 3620 210 {lab=VDD}
N 3620 210 3620 240 {lab=VDD}
T {input inverter} 3700 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 380 0 0 {name=MNK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 3620 380 3620 410 {lab=VSS}
N 3620 410 3620 600 {lab=VSS}
T {input inverter} 3700 370 0 0 0.25 0.25 {}
N 3540 310 3580 310 {lab=CLK}
N 3580 240 3580 380 {lab=CLK}
N 3620 270 3620 350 {lab=CKB}
N 3620 310 3820 310 {lab=CKB}
C {lab_wire.sym} 3760 310 0 0 {name=l11 sig_type=std_logic lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 240 0 0 {name=MPK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 3860 0 3860 210 {lab=VDD}
N 3860 210 3860 240 {lab=VDD}
T {drives the RC delay} 3940 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 380 0 0 {name=MNK2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 3860 380 3860 410 {lab=VSS}
N 3860 410 3860 600 {lab=VSS}
T {drives the RC delay} 3940 370 0 0 0.25 0.25 {}
N 3820 240 3820 380 {lab=CKB}
N 3860 270 3860 350 {lab=CKD}
N 3860 310 4130 310 {lab=CKD}
C {lab_wire.sym} 4010 310 0 0 {name=l12 sig_type=std_logic lab=CKD}
C {sg13g2_pr/rppd.sym} 4160 310 3 0 {name=RDLY w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {delay resistor,
about 52 kOhm} 4110 250 0 0 0.25 0.25 {}
N 4190 310 4380 310 {lab=DN}
C {lab_wire.sym} 4260 310 0 0 {name=l13 sig_type=std_logic lab=DN}
C {sg13g2_pr/cap_cmim.sym} 4320 560 0 1 {name=CDLY model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 4320 310 4320 530 {lab=DN}
N 4320 590 4320 600 {lab=VSS}
T {delay cap,
about 150 fF} 4310 450 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 240 0 0 {name=MPK3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 4420 0 4420 210 {lab=VDD}
N 4420 210 4420 240 {lab=VDD}
T {slow-edge input, long L
limits crowbar current} 4500 215 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 380 0 0 {name=MNK3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
N 4420 380 4420 410 {lab=VSS}
N 4420 410 4420 600 {lab=VSS}
T {slow-edge input} 4500 370 0 0 0.25 0.25 {}
N 4380 240 4380 380 {lab=DN}
N 4420 270 4420 350 {lab=DNB}
N 4420 310 4700 310 {lab=DNB}
C {lab_wire.sym} 4580 310 0 0 {name=l14 sig_type=std_logic lab=DNB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4720 240 0 0 {name=MPK4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 4740 0 4740 210 {lab=VDD}
N 4740 210 4740 240 {lab=VDD}
T {squares the delayed edge} 4820 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 380 0 0 {name=MNK4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 4740 380 4740 410 {lab=VSS}
N 4740 410 4740 600 {lab=VSS}
T {squares the delayed edge} 4820 370 0 0 0.25 0.25 {}
N 4700 240 4700 380 {lab=DNB}
N 4740 270 4740 350 {lab=DLY}
N 4740 310 5020 310 {lab=DLY}
C {lab_wire.sym} 4990 310 0 0 {name=l15 sig_type=std_logic lab=DLY}
N 5020 240 5020 490 {lab=DLY}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 240 0 0 {name=MPK6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 5140 0 5140 210 {lab=VDD}
N 5140 210 5140 240 {lab=VDD}
N 5100 240 5020 240 {lab=DLY}
T {NAND pull-up} 5150 283 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 380 0 0 {name=MNK5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 5100 380 5070 380 {lab=CLK}
C {lab_pin.sym} 5070 380 0 0 {name=l16 sig_type=std_logic lab=CLK}
N 5140 380 5230 380 {lab=VSS}
N 5230 380 5230 600 {lab=VSS}
T {NAND stack} 5245 370 0 0 0.25 0.25 {}
N 5140 410 5140 460 {lab=NK1}
C {lab_wire.sym} 5140 435 0 0 {name=l17 sig_type=std_logic lab=NK1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 490 0 0 {name=MNK6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 5100 490 5020 490 {lab=DLY}
N 5140 490 5140 520 {lab=VSS}
N 5140 520 5140 600 {lab=VSS}
T {NAND stack} 5245 480 0 0 0.25 0.25 {}
N 5140 270 5140 350 {lab=RSB}
N 5140 310 5340 310 {lab=RSB}
C {sg13g2_pr/sg13_lv_pmos.sym} 5320 240 0 0 {name=MPK5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 5340 0 5340 210 {lab=VDD}
N 5340 210 5340 240 {lab=VDD}
N 5340 270 5340 310 {lab=RSB}
N 5300 240 5270 240 {lab=CLK}
C {lab_pin.sym} 5270 240 0 0 {name=l18 sig_type=std_logic lab=CLK}
T {NAND pull-up} 5430 225 0 0 0.25 0.25 {}
N 5340 310 5580 310 {lab=RSB}
C {lab_wire.sym} 5480 310 0 0 {name=l19 sig_type=std_logic lab=RSB}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 240 0 0 {name=MPK7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
N 5620 0 5620 210 {lab=VDD}
N 5620 210 5620 240 {lab=VDD}
T {drives the reset switch
and pulse_conv} 5710 215 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 380 0 0 {name=MNK7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 5620 380 5620 410 {lab=VSS}
N 5620 410 5620 600 {lab=VSS}
T {drives the reset switch
and pulse_conv} 5710 370 0 0 0.25 0.25 {}
N 5580 240 5580 380 {lab=RSB}
N 5620 270 5620 350 {lab=RSTCAP}
N 5620 310 5700 310 {lab=RSTCAP}
