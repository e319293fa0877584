v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch drivers} -1360 60 0 0 0.4 0.4 {}
T {upper chain} -280 170 0 0 0.4 0.4 {}
T {R = 548 Ohm a segment for 100 uA from 0.5 V (q = 54.3 mV)} -280 230 0 0 0.25 0.25 {}
T {lower chain} -280 1960 0 0 0.4 0.4 {}
T {window switches} 140 170 0 0 0.4 0.4 {}
T {sub-ladder and tap caps} 1250 170 0 0 0.4 0.4 {}
T {first inverter, drives
only the second one} -1150 338 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 518 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 338 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 518 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 738 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 918 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 738 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 918 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 1138 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 1318 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 1138 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 1318 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 1538 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 1718 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 1538 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 1718 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 1938 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 2118 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 1938 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 2118 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 2338 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 2518 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 2338 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 2518 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 2738 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 2918 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 2738 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 2918 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 3138 0 0 0.2 0.2 {}
T {first inverter, drives
only the second one} -1150 3318 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 3138 0 0 0.2 0.2 {}
T {second inverter,
drives the window's
two switch gates} -870 3318 0 0 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 460 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 660 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 860 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 1060 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 1260 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 1460 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 1660 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 2160 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 2360 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 2560 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 2760 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 2960 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 3160 0 1 0.2 0.2 {}
T {w = 1u, 1/8 of the RS width,
so contact and sheet parts
keep 8:1 at every corner} -130 3360 0 1 0.2 0.2 {}
T {widest at VREF, where
the NMOS has the least
overdrive} 210 408 0 0 0.2 0.2 {}
T {wider near 0.44 V, where
the NMOS loses overdrive} 210 608 0 0 0.2 0.2 {}
T {wider as the overdrive
falls above 0.3 V} 210 808 0 0 0.2 0.2 {}
T {wider as the overdrive
falls above 0.3 V} 210 1008 0 0 0.2 0.2 {}
T {top R_on only scales the
window's current, so
120u is enough} 210 1208 0 0 0.2 0.2 {}
T {top R_on only scales the
window's current, so
120u is enough} 210 1408 0 0 0.2 0.2 {}
T {top R_on only scales the
window's current, so
120u is enough} 210 1608 0 0 0.2 0.2 {}
T {top R_on only scales the
window's current, so
120u is enough} 210 1808 0 0 0.2 0.2 {}
T {widest at 0.38 V, where
the NMOS loses overdrive} 210 2108 0 0 0.2 0.2 {}
T {bottom R_on shifts the
window, 1 LSB per 69 Ohm,
under 14 Ohm at every corner} 210 2308 0 0 0.2 0.2 {}
T {bottom R_on shifts the
window, 1 LSB per 69 Ohm,
under 14 Ohm at every corner} 210 2508 0 0 0.2 0.2 {}
T {bottom R_on shifts the
window, 1 LSB per 69 Ohm,
under 14 Ohm at every corner} 210 2708 0 0 0.2 0.2 {}
T {bottom R_on shifts the
window, 1 LSB per 69 Ohm,
under 14 Ohm at every corner} 210 2908 0 0 0.2 0.2 {}
T {bottom R_on shifts the
window, 1 LSB per 69 Ohm,
under 14 Ohm at every corner} 210 3108 0 0 0.2 0.2 {}
T {bottom R_on shifts the
window, 1 LSB per 69 Ohm,
under 14 Ohm at every corner} 210 3308 0 0 0.2 0.2 {}
T {bottom R_on shifts the
window, 1 LSB per 69 Ohm,
under 14 Ohm at every corner} 210 3508 0 0 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 360 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 550 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 740 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 930 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 1120 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 1310 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 1500 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 1690 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 1880 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 2070 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 2260 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 2450 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 2640 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 2830 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 3020 0 1 0.2 0.2 {}
T {R/8, w = 8u gives
0.3% sigma a segment} 1320 3210 0 1 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 608 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 798 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 988 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 1178 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 1368 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 1558 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 1748 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 1938 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 2128 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 2318 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 2508 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 2698 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 2888 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 3078 0 0 0.2 0.2 {}
T {55 fF, so a move settles
in 20 ns with the wiring,
kT/C 0.32 mV at 125 C} 1585 3268 0 0 0.2 0.2 {}
N -1360 160 -1360 3040 {lab=VDD}
N -720 580 -720 3700 {lab=VSS}
N -1400 3700 1850 3700 {lab=VSS}
N 1850 600 1850 3700 {lab=VSS}
N -1360 240 -880 240 {lab=VDD}
N -1160 270 -1160 240 {lab=VDD}
N -880 270 -880 240 {lab=VDD}
N -1160 300 -1160 270 {lab=VDD}
N -880 300 -880 270 {lab=VDD}
N -1200 300 -1220 300 {lab=SEL7}
N -1200 480 -1220 480 {lab=SEL7}
N -1220 300 -1220 390 {lab=SEL7}
N -1220 390 -1220 480 {lab=SEL7}
N -1260 390 -1220 390 {lab=SEL7}
N -1160 330 -1160 390 {lab=off7}
N -1160 390 -1160 450 {lab=off7}
N -1160 390 -940 390 {lab=off7}
N -920 300 -940 300 {lab=off7}
N -920 480 -940 480 {lab=off7}
N -940 300 -940 390 {lab=off7}
N -940 390 -940 480 {lab=off7}
N -880 330 -880 390 {lab=on7}
N -880 390 -880 450 {lab=on7}
N -880 390 -820 390 {lab=on7}
N -1160 480 -1160 510 {lab=VSS}
N -880 480 -880 510 {lab=VSS}
N -1160 510 -1160 580 {lab=VSS}
N -880 510 -880 580 {lab=VSS}
N -1160 580 -720 580 {lab=VSS}
N -1360 640 -880 640 {lab=VDD}
N -1160 670 -1160 640 {lab=VDD}
N -880 670 -880 640 {lab=VDD}
N -1160 700 -1160 670 {lab=VDD}
N -880 700 -880 670 {lab=VDD}
N -1200 700 -1220 700 {lab=SEL6}
N -1200 880 -1220 880 {lab=SEL6}
N -1220 700 -1220 790 {lab=SEL6}
N -1220 790 -1220 880 {lab=SEL6}
N -1260 790 -1220 790 {lab=SEL6}
N -1160 730 -1160 790 {lab=off6}
N -1160 790 -1160 850 {lab=off6}
N -1160 790 -940 790 {lab=off6}
N -920 700 -940 700 {lab=off6}
N -920 880 -940 880 {lab=off6}
N -940 700 -940 790 {lab=off6}
N -940 790 -940 880 {lab=off6}
N -880 730 -880 790 {lab=on6}
N -880 790 -880 850 {lab=on6}
N -880 790 -820 790 {lab=on6}
N -1160 880 -1160 910 {lab=VSS}
N -880 880 -880 910 {lab=VSS}
N -1160 910 -1160 980 {lab=VSS}
N -880 910 -880 980 {lab=VSS}
N -1160 980 -720 980 {lab=VSS}
N -1360 1040 -880 1040 {lab=VDD}
N -1160 1070 -1160 1040 {lab=VDD}
N -880 1070 -880 1040 {lab=VDD}
N -1160 1100 -1160 1070 {lab=VDD}
N -880 1100 -880 1070 {lab=VDD}
N -1200 1100 -1220 1100 {lab=SEL5}
N -1200 1280 -1220 1280 {lab=SEL5}
N -1220 1100 -1220 1190 {lab=SEL5}
N -1220 1190 -1220 1280 {lab=SEL5}
N -1260 1190 -1220 1190 {lab=SEL5}
N -1160 1130 -1160 1190 {lab=off5}
N -1160 1190 -1160 1250 {lab=off5}
N -1160 1190 -940 1190 {lab=off5}
N -920 1100 -940 1100 {lab=off5}
N -920 1280 -940 1280 {lab=off5}
N -940 1100 -940 1190 {lab=off5}
N -940 1190 -940 1280 {lab=off5}
N -880 1130 -880 1190 {lab=on5}
N -880 1190 -880 1250 {lab=on5}
N -880 1190 -820 1190 {lab=on5}
N -1160 1280 -1160 1310 {lab=VSS}
N -880 1280 -880 1310 {lab=VSS}
N -1160 1310 -1160 1380 {lab=VSS}
N -880 1310 -880 1380 {lab=VSS}
N -1160 1380 -720 1380 {lab=VSS}
N -1360 1440 -880 1440 {lab=VDD}
N -1160 1470 -1160 1440 {lab=VDD}
N -880 1470 -880 1440 {lab=VDD}
N -1160 1500 -1160 1470 {lab=VDD}
N -880 1500 -880 1470 {lab=VDD}
N -1200 1500 -1220 1500 {lab=SEL4}
N -1200 1680 -1220 1680 {lab=SEL4}
N -1220 1500 -1220 1590 {lab=SEL4}
N -1220 1590 -1220 1680 {lab=SEL4}
N -1260 1590 -1220 1590 {lab=SEL4}
N -1160 1530 -1160 1590 {lab=off4}
N -1160 1590 -1160 1650 {lab=off4}
N -1160 1590 -940 1590 {lab=off4}
N -920 1500 -940 1500 {lab=off4}
N -920 1680 -940 1680 {lab=off4}
N -940 1500 -940 1590 {lab=off4}
N -940 1590 -940 1680 {lab=off4}
N -880 1530 -880 1590 {lab=on4}
N -880 1590 -880 1650 {lab=on4}
N -880 1590 -820 1590 {lab=on4}
N -1160 1680 -1160 1710 {lab=VSS}
N -880 1680 -880 1710 {lab=VSS}
N -1160 1710 -1160 1780 {lab=VSS}
N -880 1710 -880 1780 {lab=VSS}
N -1160 1780 -720 1780 {lab=VSS}
N -1360 1840 -880 1840 {lab=VDD}
N -1160 1870 -1160 1840 {lab=VDD}
N -880 1870 -880 1840 {lab=VDD}
N -1160 1900 -1160 1870 {lab=VDD}
N -880 1900 -880 1870 {lab=VDD}
N -1200 1900 -1220 1900 {lab=SEL3}
N -1200 2080 -1220 2080 {lab=SEL3}
N -1220 1900 -1220 1990 {lab=SEL3}
N -1220 1990 -1220 2080 {lab=SEL3}
N -1260 1990 -1220 1990 {lab=SEL3}
N -1160 1930 -1160 1990 {lab=off3}
N -1160 1990 -1160 2050 {lab=off3}
N -1160 1990 -940 1990 {lab=off3}
N -920 1900 -940 1900 {lab=off3}
N -920 2080 -940 2080 {lab=off3}
N -940 1900 -940 1990 {lab=off3}
N -940 1990 -940 2080 {lab=off3}
N -880 1930 -880 1990 {lab=on3}
N -880 1990 -880 2050 {lab=on3}
N -880 1990 -820 1990 {lab=on3}
N -1160 2080 -1160 2110 {lab=VSS}
N -880 2080 -880 2110 {lab=VSS}
N -1160 2110 -1160 2180 {lab=VSS}
N -880 2110 -880 2180 {lab=VSS}
N -1160 2180 -720 2180 {lab=VSS}
N -1360 2240 -880 2240 {lab=VDD}
N -1160 2270 -1160 2240 {lab=VDD}
N -880 2270 -880 2240 {lab=VDD}
N -1160 2300 -1160 2270 {lab=VDD}
N -880 2300 -880 2270 {lab=VDD}
N -1200 2300 -1220 2300 {lab=SEL2}
N -1200 2480 -1220 2480 {lab=SEL2}
N -1220 2300 -1220 2390 {lab=SEL2}
N -1220 2390 -1220 2480 {lab=SEL2}
N -1260 2390 -1220 2390 {lab=SEL2}
N -1160 2330 -1160 2390 {lab=off2}
N -1160 2390 -1160 2450 {lab=off2}
N -1160 2390 -940 2390 {lab=off2}
N -920 2300 -940 2300 {lab=off2}
N -920 2480 -940 2480 {lab=off2}
N -940 2300 -940 2390 {lab=off2}
N -940 2390 -940 2480 {lab=off2}
N -880 2330 -880 2390 {lab=on2}
N -880 2390 -880 2450 {lab=on2}
N -880 2390 -820 2390 {lab=on2}
N -1160 2480 -1160 2510 {lab=VSS}
N -880 2480 -880 2510 {lab=VSS}
N -1160 2510 -1160 2580 {lab=VSS}
N -880 2510 -880 2580 {lab=VSS}
N -1160 2580 -720 2580 {lab=VSS}
N -1360 2640 -880 2640 {lab=VDD}
N -1160 2670 -1160 2640 {lab=VDD}
N -880 2670 -880 2640 {lab=VDD}
N -1160 2700 -1160 2670 {lab=VDD}
N -880 2700 -880 2670 {lab=VDD}
N -1200 2700 -1220 2700 {lab=SEL1}
N -1200 2880 -1220 2880 {lab=SEL1}
N -1220 2700 -1220 2790 {lab=SEL1}
N -1220 2790 -1220 2880 {lab=SEL1}
N -1260 2790 -1220 2790 {lab=SEL1}
N -1160 2730 -1160 2790 {lab=off1}
N -1160 2790 -1160 2850 {lab=off1}
N -1160 2790 -940 2790 {lab=off1}
N -920 2700 -940 2700 {lab=off1}
N -920 2880 -940 2880 {lab=off1}
N -940 2700 -940 2790 {lab=off1}
N -940 2790 -940 2880 {lab=off1}
N -880 2730 -880 2790 {lab=on1}
N -880 2790 -880 2850 {lab=on1}
N -880 2790 -820 2790 {lab=on1}
N -1160 2880 -1160 2910 {lab=VSS}
N -880 2880 -880 2910 {lab=VSS}
N -1160 2910 -1160 2980 {lab=VSS}
N -880 2910 -880 2980 {lab=VSS}
N -1160 2980 -720 2980 {lab=VSS}
N -1360 3040 -880 3040 {lab=VDD}
N -1160 3070 -1160 3040 {lab=VDD}
N -880 3070 -880 3040 {lab=VDD}
N -1160 3100 -1160 3070 {lab=VDD}
N -880 3100 -880 3070 {lab=VDD}
N -1200 3100 -1220 3100 {lab=SEL0}
N -1200 3280 -1220 3280 {lab=SEL0}
N -1220 3100 -1220 3190 {lab=SEL0}
N -1220 3190 -1220 3280 {lab=SEL0}
N -1260 3190 -1220 3190 {lab=SEL0}
N -1160 3130 -1160 3190 {lab=off0}
N -1160 3190 -1160 3250 {lab=off0}
N -1160 3190 -940 3190 {lab=off0}
N -920 3100 -940 3100 {lab=off0}
N -920 3280 -940 3280 {lab=off0}
N -940 3100 -940 3190 {lab=off0}
N -940 3190 -940 3280 {lab=off0}
N -880 3130 -880 3190 {lab=on0}
N -880 3190 -880 3250 {lab=on0}
N -880 3190 -820 3190 {lab=on0}
N -1160 3280 -1160 3310 {lab=VSS}
N -880 3280 -880 3310 {lab=VSS}
N -1160 3310 -1160 3380 {lab=VSS}
N -880 3310 -880 3380 {lab=VSS}
N -1160 3380 -720 3380 {lab=VSS}
N -60 400 0 400 {lab=VREF}
N 0 400 0 470 {lab=VREF}
N 0 400 200 400 {lab=VREF}
N 0 530 0 600 {lab=T6}
N 0 600 0 670 {lab=T6}
N 0 600 200 600 {lab=T6}
N 0 730 0 800 {lab=T5}
N 0 800 0 870 {lab=T5}
N 0 800 200 800 {lab=T5}
N 0 930 0 1000 {lab=T4}
N 0 1000 0 1070 {lab=T4}
N 0 1000 200 1000 {lab=T4}
N 0 1130 0 1200 {lab=T3}
N 0 1200 0 1270 {lab=T3}
N 0 1200 200 1200 {lab=T3}
N 0 1330 0 1400 {lab=T2}
N 0 1400 0 1470 {lab=T2}
N 0 1400 200 1400 {lab=T2}
N 0 1530 0 1600 {lab=T1}
N 0 1600 0 1670 {lab=T1}
N 0 1600 200 1600 {lab=T1}
N 0 1730 0 1800 {lab=T0}
N 0 1800 200 1800 {lab=T0}
N 0 2100 0 2170 {lab=B7}
N 0 2100 200 2100 {lab=B7}
N 0 2230 0 2300 {lab=B6}
N 0 2300 0 2370 {lab=B6}
N 0 2300 200 2300 {lab=B6}
N 0 2430 0 2500 {lab=B5}
N 0 2500 0 2570 {lab=B5}
N 0 2500 200 2500 {lab=B5}
N 0 2630 0 2700 {lab=B4}
N 0 2700 0 2770 {lab=B4}
N 0 2700 200 2700 {lab=B4}
N 0 2830 0 2900 {lab=B3}
N 0 2900 0 2970 {lab=B3}
N 0 2900 200 2900 {lab=B3}
N 0 3030 0 3100 {lab=B2}
N 0 3100 0 3170 {lab=B2}
N 0 3100 200 3100 {lab=B2}
N 0 3230 0 3300 {lab=B1}
N 0 3300 0 3370 {lab=B1}
N 0 3300 200 3300 {lab=B1}
N 0 3430 0 3500 {lab=VSS}
N 0 3500 0 3700 {lab=VSS}
N 0 3500 200 3500 {lab=VSS}
N 200 320 200 300 {lab=ST}
N 200 300 700 300 {lab=ST}
N 200 380 200 400 {lab=VREF}
N 160 350 140 350 {lab=on7}
N 200 350 320 350 {lab=VSS}
N 200 520 200 500 {lab=ST}
N 200 500 700 500 {lab=ST}
N 200 580 200 600 {lab=T6}
N 160 550 140 550 {lab=on6}
N 200 550 320 550 {lab=VSS}
N 200 720 200 700 {lab=ST}
N 200 700 700 700 {lab=ST}
N 200 780 200 800 {lab=T5}
N 160 750 140 750 {lab=on5}
N 200 750 320 750 {lab=VSS}
N 200 920 200 900 {lab=ST}
N 200 900 700 900 {lab=ST}
N 200 980 200 1000 {lab=T4}
N 160 950 140 950 {lab=on4}
N 200 950 320 950 {lab=VSS}
N 200 1120 200 1100 {lab=ST}
N 200 1100 700 1100 {lab=ST}
N 200 1180 200 1200 {lab=T3}
N 160 1150 140 1150 {lab=on3}
N 200 1150 320 1150 {lab=VSS}
N 200 1320 200 1300 {lab=ST}
N 200 1300 700 1300 {lab=ST}
N 200 1380 200 1400 {lab=T2}
N 160 1350 140 1350 {lab=on2}
N 200 1350 320 1350 {lab=VSS}
N 200 1520 200 1500 {lab=ST}
N 200 1500 700 1500 {lab=ST}
N 200 1580 200 1600 {lab=T1}
N 160 1550 140 1550 {lab=on1}
N 200 1550 320 1550 {lab=VSS}
N 200 1720 200 1700 {lab=ST}
N 200 1700 700 1700 {lab=ST}
N 200 1780 200 1800 {lab=T0}
N 160 1750 140 1750 {lab=on0}
N 200 1750 320 1750 {lab=VSS}
N 200 2020 200 2000 {lab=SB}
N 200 2000 700 2000 {lab=SB}
N 200 2080 200 2100 {lab=B7}
N 160 2050 140 2050 {lab=on7}
N 200 2050 320 2050 {lab=VSS}
N 200 2220 200 2200 {lab=SB}
N 200 2200 700 2200 {lab=SB}
N 200 2280 200 2300 {lab=B6}
N 160 2250 140 2250 {lab=on6}
N 200 2250 320 2250 {lab=VSS}
N 200 2420 200 2400 {lab=SB}
N 200 2400 700 2400 {lab=SB}
N 200 2480 200 2500 {lab=B5}
N 160 2450 140 2450 {lab=on5}
N 200 2450 320 2450 {lab=VSS}
N 200 2620 200 2600 {lab=SB}
N 200 2600 700 2600 {lab=SB}
N 200 2680 200 2700 {lab=B4}
N 160 2650 140 2650 {lab=on4}
N 200 2650 320 2650 {lab=VSS}
N 200 2820 200 2800 {lab=SB}
N 200 2800 700 2800 {lab=SB}
N 200 2880 200 2900 {lab=B3}
N 160 2850 140 2850 {lab=on3}
N 200 2850 320 2850 {lab=VSS}
N 200 3020 200 3000 {lab=SB}
N 200 3000 700 3000 {lab=SB}
N 200 3080 200 3100 {lab=B2}
N 160 3050 140 3050 {lab=on2}
N 200 3050 320 3050 {lab=VSS}
N 200 3220 200 3200 {lab=SB}
N 200 3200 700 3200 {lab=SB}
N 200 3280 200 3300 {lab=B1}
N 160 3250 140 3250 {lab=on1}
N 200 3250 320 3250 {lab=VSS}
N 200 3420 200 3400 {lab=SB}
N 200 3400 700 3400 {lab=SB}
N 200 3480 200 3500 {lab=VSS}
N 160 3450 140 3450 {lab=on0}
N 200 3450 320 3450 {lab=VSS}
N 700 300 700 1700 {lab=ST}
N 700 300 1450 300 {lab=ST}
N 1450 300 1450 370 {lab=ST}
N 700 2000 700 3400 {lab=SB}
N 700 3400 1450 3400 {lab=SB}
N 1450 3280 1450 3400 {lab=SB}
N 1450 430 1450 500 {lab=TAP15}
N 1450 500 1450 560 {lab=TAP15}
N 1450 500 1570 500 {lab=TAP15}
N 1570 500 1730 500 {lab=TAP15}
N 1570 500 1570 520 {lab=TAP15}
N 1570 580 1570 600 {lab=VSS}
N 1570 600 1850 600 {lab=VSS}
N 1450 620 1450 690 {lab=TAP14}
N 1450 690 1450 750 {lab=TAP14}
N 1450 690 1570 690 {lab=TAP14}
N 1570 690 1730 690 {lab=TAP14}
N 1570 690 1570 710 {lab=TAP14}
N 1570 770 1570 790 {lab=VSS}
N 1570 790 1850 790 {lab=VSS}
N 1450 810 1450 880 {lab=TAP13}
N 1450 880 1450 940 {lab=TAP13}
N 1450 880 1570 880 {lab=TAP13}
N 1570 880 1730 880 {lab=TAP13}
N 1570 880 1570 900 {lab=TAP13}
N 1570 960 1570 980 {lab=VSS}
N 1570 980 1850 980 {lab=VSS}
N 1450 1000 1450 1070 {lab=TAP12}
N 1450 1070 1450 1130 {lab=TAP12}
N 1450 1070 1570 1070 {lab=TAP12}
N 1570 1070 1730 1070 {lab=TAP12}
N 1570 1070 1570 1090 {lab=TAP12}
N 1570 1150 1570 1170 {lab=VSS}
N 1570 1170 1850 1170 {lab=VSS}
N 1450 1190 1450 1260 {lab=TAP11}
N 1450 1260 1450 1320 {lab=TAP11}
N 1450 1260 1570 1260 {lab=TAP11}
N 1570 1260 1730 1260 {lab=TAP11}
N 1570 1260 1570 1280 {lab=TAP11}
N 1570 1340 1570 1360 {lab=VSS}
N 1570 1360 1850 1360 {lab=VSS}
N 1450 1380 1450 1450 {lab=TAP10}
N 1450 1450 1450 1510 {lab=TAP10}
N 1450 1450 1570 1450 {lab=TAP10}
N 1570 1450 1730 1450 {lab=TAP10}
N 1570 1450 1570 1470 {lab=TAP10}
N 1570 1530 1570 1550 {lab=VSS}
N 1570 1550 1850 1550 {lab=VSS}
N 1450 1570 1450 1640 {lab=TAP9}
N 1450 1640 1450 1700 {lab=TAP9}
N 1450 1640 1570 1640 {lab=TAP9}
N 1570 1640 1730 1640 {lab=TAP9}
N 1570 1640 1570 1660 {lab=TAP9}
N 1570 1720 1570 1740 {lab=VSS}
N 1570 1740 1850 1740 {lab=VSS}
N 1450 1760 1450 1830 {lab=TAP8}
N 1450 1830 1450 1890 {lab=TAP8}
N 1450 1830 1570 1830 {lab=TAP8}
N 1570 1830 1730 1830 {lab=TAP8}
N 1570 1830 1570 1850 {lab=TAP8}
N 1570 1910 1570 1930 {lab=VSS}
N 1570 1930 1850 1930 {lab=VSS}
N 1450 1950 1450 2020 {lab=TAP7}
N 1450 2020 1450 2080 {lab=TAP7}
N 1450 2020 1570 2020 {lab=TAP7}
N 1570 2020 1730 2020 {lab=TAP7}
N 1570 2020 1570 2040 {lab=TAP7}
N 1570 2100 1570 2120 {lab=VSS}
N 1570 2120 1850 2120 {lab=VSS}
N 1450 2140 1450 2210 {lab=TAP6}
N 1450 2210 1450 2270 {lab=TAP6}
N 1450 2210 1570 2210 {lab=TAP6}
N 1570 2210 1730 2210 {lab=TAP6}
N 1570 2210 1570 2230 {lab=TAP6}
N 1570 2290 1570 2310 {lab=VSS}
N 1570 2310 1850 2310 {lab=VSS}
N 1450 2330 1450 2400 {lab=TAP5}
N 1450 2400 1450 2460 {lab=TAP5}
N 1450 2400 1570 2400 {lab=TAP5}
N 1570 2400 1730 2400 {lab=TAP5}
N 1570 2400 1570 2420 {lab=TAP5}
N 1570 2480 1570 2500 {lab=VSS}
N 1570 2500 1850 2500 {lab=VSS}
N 1450 2520 1450 2590 {lab=TAP4}
N 1450 2590 1450 2650 {lab=TAP4}
N 1450 2590 1570 2590 {lab=TAP4}
N 1570 2590 1730 2590 {lab=TAP4}
N 1570 2590 1570 2610 {lab=TAP4}
N 1570 2670 1570 2690 {lab=VSS}
N 1570 2690 1850 2690 {lab=VSS}
N 1450 2710 1450 2780 {lab=TAP3}
N 1450 2780 1450 2840 {lab=TAP3}
N 1450 2780 1570 2780 {lab=TAP3}
N 1570 2780 1730 2780 {lab=TAP3}
N 1570 2780 1570 2800 {lab=TAP3}
N 1570 2860 1570 2880 {lab=VSS}
N 1570 2880 1850 2880 {lab=VSS}
N 1450 2900 1450 2970 {lab=TAP2}
N 1450 2970 1450 3030 {lab=TAP2}
N 1450 2970 1570 2970 {lab=TAP2}
N 1570 2970 1730 2970 {lab=TAP2}
N 1570 2970 1570 2990 {lab=TAP2}
N 1570 3050 1570 3070 {lab=VSS}
N 1570 3070 1850 3070 {lab=VSS}
N 1450 3090 1450 3160 {lab=TAP1}
N 1450 3160 1450 3220 {lab=TAP1}
N 1450 3160 1570 3160 {lab=TAP1}
N 1570 3160 1730 3160 {lab=TAP1}
N 1570 3160 1570 3180 {lab=TAP1}
N 1570 3240 1570 3260 {lab=VSS}
N 1570 3260 1850 3260 {lab=VSS}
C {ipin.sym} -60 400 0 0 {name=p1 lab=VREF}
C {ipin.sym} -1260 3190 0 0 {name=p2 lab=SEL0}
C {ipin.sym} -1260 2790 0 0 {name=p3 lab=SEL1}
C {ipin.sym} -1260 2390 0 0 {name=p4 lab=SEL2}
C {ipin.sym} -1260 1990 0 0 {name=p5 lab=SEL3}
C {ipin.sym} -1260 1590 0 0 {name=p6 lab=SEL4}
C {ipin.sym} -1260 1190 0 0 {name=p7 lab=SEL5}
C {ipin.sym} -1260 790 0 0 {name=p8 lab=SEL6}
C {ipin.sym} -1260 390 0 0 {name=p9 lab=SEL7}
C {opin.sym} 1730 3160 0 0 {name=p10 lab=TAP1}
C {opin.sym} 1730 2970 0 0 {name=p11 lab=TAP2}
C {opin.sym} 1730 2780 0 0 {name=p12 lab=TAP3}
C {opin.sym} 1730 2590 0 0 {name=p13 lab=TAP4}
C {opin.sym} 1730 2400 0 0 {name=p14 lab=TAP5}
C {opin.sym} 1730 2210 0 0 {name=p15 lab=TAP6}
C {opin.sym} 1730 2020 0 0 {name=p16 lab=TAP7}
C {opin.sym} 1730 1830 0 0 {name=p17 lab=TAP8}
C {opin.sym} 1730 1640 0 0 {name=p18 lab=TAP9}
C {opin.sym} 1730 1450 0 0 {name=p19 lab=TAP10}
C {opin.sym} 1730 1260 0 0 {name=p20 lab=TAP11}
C {opin.sym} 1730 1070 0 0 {name=p21 lab=TAP12}
C {opin.sym} 1730 880 0 0 {name=p22 lab=TAP13}
C {opin.sym} 1730 690 0 0 {name=p23 lab=TAP14}
C {opin.sym} 1730 500 0 0 {name=p24 lab=TAP15}
C {iopin.sym} -1360 160 0 1 {name=p25 lab=VDD}
C {iopin.sym} -1400 3700 0 1 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 300 0 0 {name=MPI7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 480 0 0 {name=MNI7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 300 0 0 {name=MPD7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=17.36u ps=26.04u}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 480 0 0 {name=MND7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {lab_wire.sym} -980 390 0 0 {name=l1 sig_type=std_logic lab=off7}
C {lab_pin.sym} -820 390 0 1 {name=l2 sig_type=std_logic lab=on7}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 700 0 0 {name=MPI6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 880 0 0 {name=MNI6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 700 0 0 {name=MPD6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 880 0 0 {name=MND6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_wire.sym} -980 790 0 0 {name=l3 sig_type=std_logic lab=off6}
C {lab_pin.sym} -820 790 0 1 {name=l4 sig_type=std_logic lab=on6}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 1100 0 0 {name=MPI5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 1280 0 0 {name=MNI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1100 0 0 {name=MPD5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1280 0 0 {name=MND5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_wire.sym} -980 1190 0 0 {name=l5 sig_type=std_logic lab=off5}
C {lab_pin.sym} -820 1190 0 1 {name=l6 sig_type=std_logic lab=on5}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 1500 0 0 {name=MPI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 1680 0 0 {name=MNI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1500 0 0 {name=MPD4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1680 0 0 {name=MND4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_wire.sym} -980 1590 0 0 {name=l7 sig_type=std_logic lab=off4}
C {lab_pin.sym} -820 1590 0 1 {name=l8 sig_type=std_logic lab=on4}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 1900 0 0 {name=MPI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 2080 0 0 {name=MNI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1900 0 0 {name=MPD3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 2080 0 0 {name=MND3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_wire.sym} -980 1990 0 0 {name=l9 sig_type=std_logic lab=off3}
C {lab_pin.sym} -820 1990 0 1 {name=l10 sig_type=std_logic lab=on3}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 2300 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 2480 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 2300 0 0 {name=MPD2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 2480 0 0 {name=MND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_wire.sym} -980 2390 0 0 {name=l11 sig_type=std_logic lab=off2}
C {lab_pin.sym} -820 2390 0 1 {name=l12 sig_type=std_logic lab=on2}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 2700 0 0 {name=MPI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 2880 0 0 {name=MNI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 2700 0 0 {name=MPD1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 2880 0 0 {name=MND1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_wire.sym} -980 2790 0 0 {name=l13 sig_type=std_logic lab=off1}
C {lab_pin.sym} -820 2790 0 1 {name=l14 sig_type=std_logic lab=on1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 3100 0 0 {name=MPI0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 3280 0 0 {name=MNI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 3100 0 0 {name=MPD0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=8.68u ps=17.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 3280 0 0 {name=MND0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_wire.sym} -980 3190 0 0 {name=l15 sig_type=std_logic lab=off0}
C {lab_pin.sym} -820 3190 0 1 {name=l16 sig_type=std_logic lab=on0}
C {sg13g2_pr/rppd.sym} 0 500 0 1 {name=RT7 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 700 0 1 {name=RT6 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 900 0 1 {name=RT5 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1100 0 1 {name=RT4 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1300 0 1 {name=RT3 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1500 0 1 {name=RT2 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1700 0 1 {name=RT1 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2200 0 1 {name=RB7 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2400 0 1 {name=RB6 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2600 0 1 {name=RB5 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2800 0 1 {name=RB4 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 3000 0 1 {name=RB3 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 3200 0 1 {name=RB2 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 3400 0 1 {name=RB1 w=1e-6 l=1.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 100 600 0 0 {name=l17 sig_type=std_logic lab=T6}
C {lab_wire.sym} 100 800 0 0 {name=l18 sig_type=std_logic lab=T5}
C {lab_wire.sym} 100 1000 0 0 {name=l19 sig_type=std_logic lab=T4}
C {lab_wire.sym} 100 1200 0 0 {name=l20 sig_type=std_logic lab=T3}
C {lab_wire.sym} 100 1400 0 0 {name=l21 sig_type=std_logic lab=T2}
C {lab_wire.sym} 100 1600 0 0 {name=l22 sig_type=std_logic lab=T1}
C {lab_wire.sym} 100 1800 0 0 {name=l23 sig_type=std_logic lab=T0}
C {lab_wire.sym} 100 2100 0 0 {name=l24 sig_type=std_logic lab=B7}
C {lab_wire.sym} 100 2300 0 0 {name=l25 sig_type=std_logic lab=B6}
C {lab_wire.sym} 100 2500 0 0 {name=l26 sig_type=std_logic lab=B5}
C {lab_wire.sym} 100 2700 0 0 {name=l27 sig_type=std_logic lab=B4}
C {lab_wire.sym} 100 2900 0 0 {name=l28 sig_type=std_logic lab=B3}
C {lab_wire.sym} 100 3100 0 0 {name=l29 sig_type=std_logic lab=B2}
C {lab_wire.sym} 100 3300 0 0 {name=l30 sig_type=std_logic lab=B1}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 350 0 0 {name=MNT7 l=0.13u w=420u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=71.4p as=74.8p pd=434.3u ps=455u}
C {lab_pin.sym} 140 350 0 0 {name=l31 sig_type=std_logic lab=on7}
C {lab_pin.sym} 320 350 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 550 0 0 {name=MNT6 l=0.13u w=260u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=44.2p as=47.6p pd=268.8u ps=289.5u}
C {lab_pin.sym} 140 550 0 0 {name=l35 sig_type=std_logic lab=on6}
C {lab_pin.sym} 320 550 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 750 0 0 {name=MNT5 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=27.2p as=30.6p pd=165.4u ps=186.1u}
C {lab_pin.sym} 140 750 0 0 {name=l39 sig_type=std_logic lab=on5}
C {lab_pin.sym} 320 750 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 950 0 0 {name=MNT4 l=0.13u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=23.8p as=27.2p pd=144.8u ps=165.4u}
C {lab_pin.sym} 140 950 0 0 {name=l43 sig_type=std_logic lab=on4}
C {lab_pin.sym} 320 950 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1150 0 0 {name=MNT3 l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=20.4p as=23.8p pd=124.1u ps=144.8u}
C {lab_pin.sym} 140 1150 0 0 {name=l47 sig_type=std_logic lab=on3}
C {lab_pin.sym} 320 1150 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1350 0 0 {name=MNT2 l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=20.4p as=23.8p pd=124.1u ps=144.8u}
C {lab_pin.sym} 140 1350 0 0 {name=l51 sig_type=std_logic lab=on2}
C {lab_pin.sym} 320 1350 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1550 0 0 {name=MNT1 l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=20.4p as=23.8p pd=124.1u ps=144.8u}
C {lab_pin.sym} 140 1550 0 0 {name=l55 sig_type=std_logic lab=on1}
C {lab_pin.sym} 320 1550 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1750 0 0 {name=MNT0 l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=20.4p as=23.8p pd=124.1u ps=144.8u}
C {lab_pin.sym} 140 1750 0 0 {name=l59 sig_type=std_logic lab=on0}
C {lab_pin.sym} 320 1750 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2050 0 0 {name=MNB7 l=0.13u w=260u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=44.2p as=47.6p pd=268.8u ps=289.5u}
C {lab_pin.sym} 140 2050 0 0 {name=l63 sig_type=std_logic lab=on7}
C {lab_pin.sym} 320 2050 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2250 0 0 {name=MNB6 l=0.13u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=30.6p as=34p pd=186.1u ps=206.8u}
C {lab_pin.sym} 140 2250 0 0 {name=l67 sig_type=std_logic lab=on6}
C {lab_pin.sym} 320 2250 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2450 0 0 {name=MNB5 l=0.13u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=30.6p as=34p pd=186.1u ps=206.8u}
C {lab_pin.sym} 140 2450 0 0 {name=l71 sig_type=std_logic lab=on5}
C {lab_pin.sym} 320 2450 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2650 0 0 {name=MNB4 l=0.13u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=30.6p as=34p pd=186.1u ps=206.8u}
C {lab_pin.sym} 140 2650 0 0 {name=l75 sig_type=std_logic lab=on4}
C {lab_pin.sym} 320 2650 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2850 0 0 {name=MNB3 l=0.13u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=30.6p as=34p pd=186.1u ps=206.8u}
C {lab_pin.sym} 140 2850 0 0 {name=l79 sig_type=std_logic lab=on3}
C {lab_pin.sym} 320 2850 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 3050 0 0 {name=MNB2 l=0.13u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=30.6p as=34p pd=186.1u ps=206.8u}
C {lab_pin.sym} 140 3050 0 0 {name=l83 sig_type=std_logic lab=on2}
C {lab_pin.sym} 320 3050 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 3250 0 0 {name=MNB1 l=0.13u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=30.6p as=34p pd=186.1u ps=206.8u}
C {lab_pin.sym} 140 3250 0 0 {name=l87 sig_type=std_logic lab=on1}
C {lab_pin.sym} 320 3250 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 3450 0 0 {name=MNB0 l=0.13u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=30.6p as=34p pd=186.1u ps=206.8u}
C {lab_pin.sym} 140 3450 0 0 {name=l91 sig_type=std_logic lab=on0}
C {lab_pin.sym} 320 3450 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 300 0 0 {name=l95 sig_type=std_logic lab=ST}
C {lab_wire.sym} 1000 3400 0 0 {name=l96 sig_type=std_logic lab=SB}
C {sg13g2_pr/rppd.sym} 1450 400 0 1 {name=RS16 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 590 0 1 {name=RS15 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 780 0 1 {name=RS14 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 970 0 1 {name=RS13 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 1160 0 1 {name=RS12 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 1350 0 1 {name=RS11 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 1540 0 1 {name=RS10 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 1730 0 1 {name=RS9 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 1920 0 1 {name=RS8 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 2110 0 1 {name=RS7 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 2300 0 1 {name=RS6 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 2490 0 1 {name=RS5 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 2680 0 1 {name=RS4 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 2870 0 1 {name=RS3 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 3060 0 1 {name=RS2 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1450 3250 0 1 {name=RS1 w=8e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1570 550 0 0 {name=C15 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 740 0 0 {name=C14 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 930 0 0 {name=C13 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 1120 0 0 {name=C12 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 1310 0 0 {name=C11 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 1500 0 0 {name=C10 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 1690 0 0 {name=C9 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 1880 0 0 {name=C8 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 2070 0 0 {name=C7 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 2260 0 0 {name=C6 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 2450 0 0 {name=C5 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 2640 0 0 {name=C4 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 2830 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 3020 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1570 3210 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
