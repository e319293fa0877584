# Design notes

Design failures met while building the monitor, each with its cause and its fix. Figures come from the schematic through `signoff sim` unless a note says otherwise.

## Converter

**Gain of 0.15 to 0.16 mV/ps instead of 0.18.** The cascode-bias diode was too strong, so VBPC sat high and left the main source device about 0.12 V, which cost 15% of its current. A weak diode (w=0.5u l=1.5u) gives the source 0.24 to 0.3 V, and the hold cap was then trimmed to 25.6 um square to centre the typical gain.

**vbuf too slow out of reset.** While VCAP was held at ground, vbuf's output stage sat in triode at a floor of about 20 mV, so each conversion began from saturation and missed the hold point by 5 mV. The feedback-side input device was made twice as wide, which holds VOUT about 50 mV above VIN. The flash input therefore spans about 113 to 368 mV over 0.4 to 1.6 ns, which the search absorbs as a common shift.

**Pulse converter races.** With long-L edge detectors and six gate delays from START to UP, STOP's reset arrived before the set had finished at ss_cold, and the 0.4 ns segment read 0.198 mV/ps. Single-inverter drivers then gave break-before-make steering, and the steering node floated to 0.95 V. Shortening the delay chain to l=0.15u made the set and reset pulses too short for the latch at ss_cold, so VCAP ran to 630 mV. The fix is an l=0.2u chain, stronger latch pull-downs, and two-inverter drivers from Q and QB with strong NMOS, so the switch that turns on always leads.

**First conversion after power-up about 10% off.** The operating point comes up with the pulse converter's latch set and VCAP at VDD, and VBPC then took about 80 ns to recover, before vbuf's cascode gate joined it. The bias must settle before the first GO, so the monitor bench held reset until 130 ns (now 230 ns, see below).

**Budgets missed by vbuf alone.** vbuf's open-loop gain of 185 (164 at ss_hot) gives a gain error of 0.54% (0.6%) against the plan's 0.5%, and its error 18 ns after a 290 mV step is 0.9 mV at tt against 0.7 mV. Both are deterministic and sit inside the measured conversion gain, which meets its row.

**A lost STOP spoiled two conversions.** A lone START left UP high for a whole low phase, so VCAP ran to the rail and the 37-unit charging source went from saturation to zero drain voltage. Its channel charge moved VBP up by about 14 mV, and when RSTCAP released the source VBP fell about 20 mV below normal. VBP is held by the 20 uA diode and carries about 6 pF of gates (vbuf and fifteen preamp tails), so it was still 5.5 mV low at the next pulse, and that conversion read 10.6 mV (1.5 LSB) high at tt and 22 mV high at ss_hot. In the monitor the first search step read t = 6 where the same reference later read t = 4. Runs with the source's gate on an ideal bias removed the error, and an ideal VBPC did not, which placed the cause on VBP. An over-range dump now watches VCAP against one bias unit and pulls the cascode's drain low once VCAP passes the top of the highest window (0.35 V at ff_cold to 0.45 V at ss_cold), so the source and its cascode stay saturated and VCAP stops near 0.5 V. The conversion after an overload now agrees with an undisturbed one within 0.97 mV at every corner (`overload_error_mv` in the gain bench).

**Operating point lost after the dump was added.** VCAP floats at the operating point, and the dump's high-gain sense node made the Newton solve fail at ss_cold. A PMOS holds the sense node high whenever UP is low, which keeps the dump off outside a pulse and gives a solvable operating point at every corner.

**Incomplete reset from the rail at ss_hot.** The 1u/0.5u reset switch left 13 mV on VCAP after clearing it from 1.08 V. It is now 2u/0.5u, which adds about 2.5 mV of charge injection common to every conversion.

**Memory between conversions.** A 1.0 ns conversion that follows a 1.6 ns one reads 1.4 mV (0.2 LSB) higher than one that follows a 0.7 ns one at tt. The cause is the same VBP coupling, through vbuf's tail and the preamp tails while VIN is high. It stays below the skew rows' resolution, but at ss_cold the reused-window reference read t = 8 where the calibration had read t = 9.

**vbuf too slow into the decision.** At ss_hot vbuf took about 18 ns after a 1.6 ns pulse to bring VIN within 0.1 LSB, and the preamps, overdriven the other way while it slewed, had not recovered at the CLK rise. A comparator's threshold after the conversion's own step lay 13.9 mV (2.05 LSB) above its threshold with a steady input at ss_hot and 5.7 mV at tt (threshold_shift bench). A trace of vbuf with the flash as load showed why: the 10 uA first stage and the 150 fF Miller cap set a loop of about 30 MHz at ss_hot, and the 50 uA pull-up never got the output stage out of class A, so VIN rose at about 20 mV/ns and then crept in with a 2.5 ns tail. Six tail units (30 uA), 24 cascoded load units (120 uA), a 9 um Miller cap and a 17 um nulling resistor give about 100 MHz at ss_hot and 62.7 deg of phase margin at ff_cold on the extracted core. The input pair is now 0.5 um long. With the extra tail current a 1 um pair put the tail node 0.14 V from the supply at the top of the range, which compressed the gain there by 5% and lifted vbuf's offset from 66 to 94 mV at ss_hot, so the empty cap read 1.68q. The short pair keeps the offset at about 55 to 60 mV (empty cap 0.88q to 1.05q). A wider pair settled worse. On the schematic with an ideal hold node, VIN settles in 8 to 10.7 ns over the corners, against 16 to 18 ns before. The threshold shift fell to 0.13 LSB at tt and 0.19 LSB at ss_hot (0.1 LSB asked), and the model's agreement sweep at ss_hot to 0.05 LSB (`signoff sim` at 201c533).

**vbuf's settling on the extracted core.** The gain bench prints vbuf_settle_ns from the STOP edge of the 1.6 ns pulse at the latest arrival to the last time VIN lies more than 0.1 LSB from its hold level. On the extracted core it reads 14 to 16 ns, against 10.7 ns for the same deck on the schematic core at ss_hot. vbuf itself is within a few mV about 9 ns after the pulse. The rest is the ladder. While VIN rises the preamps pull every tap up by 12 to 15 mV, and the taps come back with the string's common-mode tail of about 11 ns, held by the chains' channel wiring. VIN follows part of that through the preamps' input capacitance and wanders by about 2 mV 13 ns after the pulse. The taps move with it, so the comparators see less of it than VIN alone shows, but the 12 ns budget is missed and listed as open with the ladder's own settling. That account was wrong about the cause. With the flash replaced by plain 60 fF caps on every input, so that no tap can pull VIN, the same extracted deck still settled in 15.7 ns at ss_hot, and the difference from the schematic lay in the coupling of vbuf's own node N2 (see Layout).

**Memory between conversions doubled with the stronger vbuf.** With 24 load units on VBP, VIN's swing coupled into VBP through their gate-drain capacitance, and VBP, which also biases the charging source, had not recovered at the next pulse. A 1.0 ns conversion after a 1.0 ns one read 1.5 mV above one after a 0.7 ns one (0.73 mV before) on the schematic at ss_hot, and in the whole monitor the first search step, which follows idle conversions, read 2 LSB below the reference conversion, so CAL_ERR was raised with t_ref = 13. A 48u/0.4u cascode between the load units and VIN, biased from VBPC like the charging source's own cascode, brings the memory back to 0.72 mV on the schematic and the overload error at ss_hot from 3.2 to 2.5 mV on the extracted core.

**Power of the faster vbuf.** vbuf now draws 150 uA instead of 60 uA. The monitor's power at tt rose from 0.957 to 1.059 mW on transistors, and with the controller's 0.129 mW from the flow's power report the total is 1.188 mW against 1.2 mW (monitor bench at 0e2f6ff). The monitor bench now prints each block's supply current, so the share can be read. At tt the core draws 379 uA, the flash 456 uA, the pulse converter 4 uA, the logic buffers 3 uA and VREF 100 uA.

**vbuf's gain error at the top of the range.** With six tail units the tail node sits about 0.2 V below the supply at a 0.29 V hold level at ss_hot, and vbuf's open-loop gain there falls to 25 (stability bench, which now prints gain_error_pct). The closed-loop error is 3.85% there and 0.50% at tt, against the plan's 0.5%. It is deterministic and sits inside the measured segment gains, which spread from 0.170 to 0.185 mV/ps at ss_hot, and inside the model's front end. That closed-loop reading proved wrong by 8 to 12 deg for the margin (see the phase margin note below), and after the redesign below the least loop gain lies at the bottom of the range.

**No compensation brings vbuf under 12 ns at every corner.** After the N2 reroute (see Layout) vbuf_settle_ns reads 12.2 to 13.8 ns on the extracted core. A trace at ff_cold shows a 21% overshoot and then a ring at about 250 MHz that loses only about half of each swing a half period, and ss_hot shows a slower second lobe of 2.8 mV about 12 ns after STOP. The nulling resistor (about 10 kOhm) and the 140 fF or so on N2 put a pole near 110 MHz, close to the output pole, which fits the ring. Sweeping the Miller cap from 9 to 11 um and the resistor from 14 to 19 um in the extracted gain deck moved the corners against each other: a 10 um cap gave 11.5, 12.25, 13.3 and 12.2 ns at tt, ss_hot, ss_cold and ff_cold, a 10.5 um cap 11.7, 11.3, 13.5 and 12.1 ns, and a shorter resistor helped ff_cold and hurt ss_hot. The measure is the last time VIN leaves a 0.68 mV band, so one ring peak more or less moves it by 2 ns. The 9 um cap stayed, and the budget was listed as open. The ring was the low phase margin that the closed-loop stability bench had hidden, and the compensation below brings the settling under 12 ns.

**vbuf's phase margin read from the closed loop.** The stability bench took vbuf's loop gain from the closed loop as VIN / (VCAP - VIN), which holds only when the output follows the differential input alone, and it held VIN among the selected window's taps only. With VCAP driven, the non-inverting input's own path and the common mode move too, and the figure read 8 to 12 deg high. The bench now moves the gates of vbuf's feedback fingers to their own node in a copy of the netlist and reads the loop gain there by double injection, at VCAP 0.07, 0.20 and 0.30 V in all eight windows. On the extracted core it gave 36.0 deg at ss_cold (VCAP 0.20 V, window 7), 47.0 at tt, 53.7 at ss_hot and 40.7 at ff_cold (`signoff sim` of each corner at 01ca758), where the old bench had read 62.8 to 69.8 deg (clean-clone CI run of d017f8c). The worst points had VIN below or above every tap. There the preamps' VIN-side devices carry the whole tail or none of it, the flash loads vbuf least, and the unity-gain frequency rose to about 235 MHz at ss_cold, within a factor of two of the mirror pole at N1, the tail node and the nulling resistor's pole on N2. The 9 kOhm resistor put its zero near 140 MHz, which helped only a heavy load. The schematic gave 44.7 deg at the same point (`signoff sim --schematic` at 01ca758), and most of the other 9 deg came from VIN running beside the tail node NT (34 fF) and the cascode node NC (20 fF). vbuf's tail now has four units (20 uA) and its pull-up 26 (130 uA), so its current is unchanged, with a 10 um Miller cap (about 150 fF) and a 12 um nulling resistor (about 6.2 kOhm). VIN keeps a free track on both sides in every channel and beside its riser, which took its coupling to NT to 2.3 fF and its own wiring from 114 to 82 fF. The sizes were chosen on the schematic with the old extraction's wiring caps added as lumped caps, which reproduced the extracted margins within 1 deg. The worst margin is now 71.3 deg at ff_cold, 74.8 at tt, 75.9 at ss_hot and 81.6 at ss_cold, each at VCAP 0.30 V in window 5, and it moves by under 5 deg between windows. In a short deck of the gain bench's last two conversions the overshoot after a 1.6 ns pulse fell from 21 to 69 mV (old vbuf, schematic with the old extraction's wiring caps lumped) to under 0.7 mV (new vbuf, extracted), so vbuf_settle_ns, which no compensation of the old vbuf brought under 12 ns, reads 9.05, 11.69, 10.86 and 9.48 ns at tt, ss_hot, ss_cold and ff_cold (stability and gain benches, `signoff sim` of each corner at 2a98679, and the same in the clean-clone CI run of 30a8c68). A 9.5 um cap overshot by 4.8 to 6.3 mV at ff_cold, past the 0.68 mV band, and a 10.5 um cap took 13.5 ns at ss_hot. The crossings do not judge the settling, and there it reads 8.1 to 14.6 ns, above 12 ns at the three hot crossings with best-case passives (13.6 ns at ff_bcs_hot_low and ss_bcs_hot, 14.6 ns at ff_bcs_hot), while the margin there is 66.4 to 80.1 deg (`make crossings` on the design of 2a98679).

**vbuf's gain above 1 at the bottom of its range.** At fast MOS, best-case passives and 125 C the 0.4 to 0.7 ns segment read 0.2219 mV/ps at 1.32 V and 0.2202 at 1.08 V, while VCAP's own segments there lay at 0.2053 to 0.2078 (gain bench at the two new crossings, `signoff sim` at a906976). vbuf's incremental gain over that segment was 1.079, and its loop gain near a 0.07 V hold level about 22. An operating point at 1.08 V, 125 C and VCAP 76 mV showed three devices at the edge of saturation. The 2u/1u mirror held N1 at 0.41 V, which left the feedback-side input device 0.15 V against 0.21 V of saturation. The output device sat in triode with VIN at 0.14 V, and the mirror's output device had 0.26 V against 0.27 V, because N2 is the output device's gate. As the loop gain fell toward the bottom, VIN fell below VCAP plus the offset, which is a gain above 1. A wider mirror alone lowers N1 but sends the VCAP-side input device into triode near 0 V, which raises the offset toward the bottom instead and lifted the empty-cap level to 80 mV (1.46q) at ss_hot with a 4u/1u mirror. A 2.5u/1u mirror with the four tail units, which keep the pair nearer weak inversion, and a 44u/0.4u output device, whose lower gate voltage keeps the VCAP-side input device and MLD2 saturated, bring the incremental gain over the first segment to 0.999 at ff, bcs, 1.32 V, 125 C, where the segments now read 0.2037 to 0.2065 mV/ps. vbuf's offset at a 0.20 V hold level (a DC sweep with the flash as load) is now about 49 mV at the cold corners and 66 mV at ss_hot, against 55 and 73 mV before, so the 0.4 ns level now reads 2.13q at ss_cold and the empty cap 1.23q at ss_hot, against 2.22q to 2.45q and 0.87q to 1.03q over the corners before, both inside their rows (gain bench, `signoff sim` of each corner at 2a98679).

**First search step low at ss_hot.** In the whole monitor at ss_hot the first search step read code 33 where the reference conversion read 37, so the search ended in window 3, REF read t = 13 and CAL_ERR was raised in the first measurement. A trace of VCAP, VIN, VBP, VBPC and the taps through the first conversions (monitor deck at a820874, extracted core) showed VCAP 22% low in the first step, 0.143 V against 0.182 V for the same 1.075 ns pulse in REF. The cascode bias VBPC was still at 0.36 V against its 0.14 V, so the charging source had too little headroom. The 10 ns supply ramp pulls VBP and VBPC up to about 0.95 V through their decoupling caps and the gates on them. VBP then comes down with the 20 uA reference and VBPC with its 5 uA sink, which gives about 4 mV/ns into the 1 pF or so on VBPC once vbuf's cascode gate had joined it. VBPC needed some 300 ns. The cascode-bias cap is now 14 um square instead of 20 um, half the area, and the monitor bench holds reset until 230 ns and sees the first GO at 250 ns, which the datasheet gives as the power-up wait. In the same deck with the smaller cap VBPC is still 50 mV high 200 ns after the ramp starts and within 10 mV of its level at about 230 ns, some 50 ns before the first pulse. Its 5 uA sink is mirrored from VBP, so VBPC hardly moves until VBP has come down. With the new timing the search ends in window 4 with t = 4 at ss_hot and in window 3 with t = 10 at ss_cold, CAL_ERR is low in both measurements, and SKEW reads +3 and -3 (`signoff sim` of the monitor at both corners). The gain rows are unchanged (core configuration, 0.1645 to 0.2045 mV/ps). At ss_hot the first step still read code 39 against the reference's 36, which was the ladder's move from window 0 to 4 (see Ladder).

**The flash's preamp tails kick VBP.** The same trace shows the reference conversion of the second measurement, which follows an empty conversion, 2.9 mV (0.4 LSB) below the first measurement's reference at ss_hot. VBP sat 1.8 mV higher at its pulse. Each VIN step moves the fifteen preamp tail nodes, and their 75 tail units couple that into VBP, which also biases the charging source and recovers through the 20 uA diode in some 30 ns. With the flash's VBP on an ideal source the difference fell to 1.4 mV, and a 30 kOhm series resistor to the flash made the power-up far slower. SKEW takes data and clock from conversions that each follow a converted pulse, so the skew rows keep it, but the reference code can move by one between a search and a reused window. With the redesigned vbuf the difference is 2.3 mV at VIN and 2.1 mV at VCAP, with the taps 1.3 mV lower too (the monitor deck of the clean-clone CI run of 30a8c68 at ss_hot, traced at the two REF hold points), and the case is listed as open.

## Comparator

**Preamp gain of 2.8 instead of 6.** The first pair (10u/0.67u) ran in moderate inversion. This PMOS reaches a gm/Id of about 20 at 27 C and 14 to 16 at 125 C, so 0.25 V of load drop gives at most 4 to 5. A 32u/0.21u pair with four fingers keeps the same area, and 24 kOhm loads put the output common mode at 0.30 V.

**Offset sigma of 1.99 mV at ff_cold.** Referred back through the preamp, the latch's offset dominated. It came from a small NMOS cross pair (1u/0.5u) and from the kit's absolute 2 nm length mismatch, which the latch pair's large overdrive at 1.32 V made worse. A wide latch pair behind a current-limiting tail, a larger NMOS cross pair and larger rppd loads bring the sigma to 1.03 to 1.11 mV.

**Decision in 1.98 ns at ss_cold.** Long latch devices and weak output inverters slowed the decision of a 0.5 mV input. Shorter cross pairs and ordinary inverters give 1.77 ns.

**Systematic offset of about 0.8 mV.** The latch's kickback meets unequal source impedances at the two inputs (the buffer and a tap). With equal impedances it falls to about 0.01 mV. It is common to all fifteen comparators, so the search absorbs it.

**Static current read from the operating point.** The operating point leaves the NAND latch metastable, and its 759 uA is wrong. Currents are taken from a transient.

**Offset sigma of 2.73 mV at the fast-hot-low crossing.** At fast MOS, 125 C and 1.08 V, the preamp's input pair has 0.12 V across it at the 60 mV common mode and needs about 0.16 V, and gm/Id falls from 22.7 to 17.5, so the preamp gain drops from 5.75 to 3.5. Worse, when the latch fires its tail swings from 0.4 to 1.1 V and lifts both preamp outputs by about 0.2 V through the latch pair's gate capacitance, which cuts the input pair off while the latch decides. Split by device group at that crossing, the input pair gave 1.47 mV, the loads 0.21 mV and the latch 1.97 mV. A 7x7 um cap_cmim (about 75 fF) on each preamp output holds the outputs still through the decision, and the mean offset goes to about zero. The kit's 2 nm length mismatch weighs 3.5 times more on the 0.21 um pair at fast and hot than at tt, so the pair is now 32u/0.28u, the latch pair 16u/0.45u and the PMOS cross pair 6u/0.3u. The sigma is now 0.88 to 1.08 mV at the locked corners and 0.90 to 1.72 mV at the crossings, worst at ff_wcs_hot, above the 1.5 mV aim. The decision at ss_cold takes 1.63 to 1.76 ns, the noise estimate fell from 2.65 to 2.11 ps, and vbuf's phase margin rose slightly. A 40u/0.28u pair gained only 0.02 to 0.05 mV for 25% more load on vbuf and was not kept.

**Offset figures move with the netlist's order.** The same comparator gave 1.03 to 1.11 mV before its schematic was redrawn and 1.03 to 1.44 mV after, and 1.41 or 1.60 mV at ff_hot_low with its two new caps written at two places in the netlist. The fixed seeds land on other devices when the order changes, so a 30-sample sigma scatters by about 13%.

**Threshold shifted by the preamp's own recovery.** With 75 fF caps on its outputs the preamp's output pole was its 24 kOhm load (more at ss_hot) against about 165 fF, and the recovery in the trace below fits a time constant of about 4.3 ns at ss_hot. Before the pulse VIN sits at the reset level, far below the window's taps, so every preamp sits about 0.8 V into overdrive, and VIN crosses the middle taps only some 6 ns after STOP. A trace of comparator 8 in the threshold_shift deck at ss_hot (extracted core) showed its preamp output still rising at 4 mV/ns at the hold point, 12 mV short of its level with a steady input, while VIN minus its tap had stopped moving. That was the shift of 1.1 to 1.3 mV (up to 0.19 LSB), alike on all fifteen comparators (threshold_shift bench in the clean-clone CI run of cbd0e32, which the trace copied). Smaller caps speed the recovery but let more of the latch's kickback through, which pushes the shift the other way (-1.2 mV with no caps, -0.6 mV with 3 um caps at ss_hot). The caps are now 5 um square (about 38 fF), and the shift is 0.02 to 0.05 LSB at the four locked corners (threshold_shift bench, `signoff sim` of each corner on the earlier layout, and 0.022 to 0.046 LSB in the clean-clone CI run of d017f8c). The offset sigma stays at 0.87 to 1.07 mV at the locked corners, and at the crossings it rises to 1.94 mV at ff_wcs_hot (1.72 before) and 1.54 mV at ff_hot_low (1.41 before), inside the 2 mV row (offset bench, `signoff sim` at e93613b, and `make crossings` at e44ca79). The noise estimate rises from 1.92 to 2.09 ps at ss_hot (clean-clone CI runs of 17ed0d9 and d017f8c). The flash's kickback onto the taps peaks about a third higher (19 mV instead of 14 mV at ss_hot), and the taps' recovery from it moved by under 0.7 ns at every corner (ladder bench, `signoff sim` at ad7a0b7 and e44ca79).

## Ladder

**Sub-ladder span short by 0.4%.** With the coarse segment at l=1.85u the sub-ladder came to 7.965 coarse segments instead of 8, which gave 0.26 LSB of window error. The cause is the rppd model's width offset, which weighs differently on the 1 um coarse and the 8 um sub-ladder resistors. A coarse length of 1.86u gives a ratio of 8.003 at every corner and 0.12 LSB of error.

**Window 7 at ss_cold.** The top transmission gate's NMOS sits at 0.49 V and is nearly off there (about 115 Ohm at 160 um). That cut window 7's LSB by 1.4% and gave 0.68 LSB of window error. The top gates of windows 6 and 7 were widened to 320 um and 640 um and the bottom gates to 240 um, which brought the error to 0.13 LSB. Window 7 still has about 1.1% of 2 R_on against the string at ss_cold, against the 1% budget.

**Move settling with 200 fF tap caps.** A move from window 0 to 7 took 17.9 ns at tt, which left no margin for ss_cold. The gate junctions and preamp gates dominate the tap capacitance, so a smaller cap_cmim costs little kick recovery. At about 110 fF the move settles in 15.3 ns at tt and 17.3 ns at ss_hot.

**Window switches sized by the window error, PMOS halves removed.** Window 0's bottom PMOS never conducted, because its gate-source voltage is zero when window 0 is selected, and the other PMOS halves carry under 0.1% of the current below 0.5 V (at least 7 kOhm a finger at 0.5 V at ss_hot), so they only loaded the hubs. The window error of about 0.1 LSB was mostly the bottom switch's drop, which lifts its whole window by I R_on (one LSB for every 69 Ohm), while the top switch's drop only scales the window's current, which q absorbs except for the spread between windows. In trial runs on the extracted netlist at ss_hot the switch devices carried about 4.0 of the 8.1 ns common-mode time constant: the bottom NMOS about 1.6, the top NMOS of windows 0 to 5 about 1.35, those of windows 6 and 7 about 0.7 and the PMOS 0.34. The PMOS were removed, the top switches narrowed to 120 um in windows 0 to 3 and 140, 160, 260 and 420 um in windows 4 to 7, and the bottom switches set to 180 um, 260 um in window 7. ST's extracted wiring fell from 861 to 614 fF, most of it coupling between each finger's hub strap and chain strap (about 4 fF a finger). The window error fell at every locked corner (0.139 to 0.107 LSB at ss_hot), but the move from window 7 to 3 improved only 10 to 12% (44.0 to 39.0 ns at ss_hot), because the devices carry only half of the time constant and R_on sets their width. At ss_cold window 7's LSB is now 0.70% below window 0's instead of 0.53%, so its 2 R_on rose by about 0.17% of the string. After the flash's kickback the slow part is a common-mode tail of about 0.7 mV alike on ST, SB and every tap, which peaks 10 to 15 ns after each edge and decays in about 11 ns, slower than the string's own 8 ns, so its source lies in the flash rather than the string. With less capacitance on the hubs it is filtered less, and settle_kick_ns rose by up to 1.4 ns (ladder, threshold_shift and gain benches on the extracted core, `signoff sim` at c07e14d and ad7a0b7, with the earlier 7 um preamp caps).

**Mismatch tap error after the switch change.** `make mc` at e44ca79 puts the worst tap of the eight windows 0.58 to 0.68 LSB from its ideal place over five seeds a corner, with a sigma of 0.17 to 0.24 LSB, against 0.47 to 0.53 LSB and 0.13 to 0.14 LSB before the switches changed (doc/mismatch.md). The switches' own mismatch cannot account for it: a 1 mV threshold spread on a 120 um switch moves its R_on by well under 1 Ohm, against 69 Ohm for one LSB. Removing sixteen devices changed the netlist's order, so each seed now draws other resistor mismatches, and five samples fix a sigma only to about a third. The model bench draws its ladder errors from its own seeded ladder runs, and skew_mismatch stays at 2 LSB at ff_cold (`signoff sim` of the model at ff_cold, samples 1 and 2, at e44ca79). vbuf's redesign changed the core's netlist order once more, and `make mc` on the design of 2a98679 reads 0.37 to 0.53 LSB (sigma 0.12 to 0.16 LSB), with the ladder itself unchanged.

## Controller and co-simulation

**vlnggen and SystemVerilog sources.** vlnggen names the library only after an argument ending in `.v`, and ngspice takes `--top-module` as its own option. The build concatenates both sources into `build/rtl/controller_cosim.v` and checks that the library exists, because vlnggen exits 0 when Verilator fails.

**CAL_ERR for usable windows, GO as a level, a dead path read as zero skew.** CAL_ERR's bounds of t = 4 to 11 coincided with the search's own comparator-4 threshold, so at ss_hot the calibrated reference read t = 3 and CAL_ERR was set with SKEW inside its row. CAL_ERR now covers t below 3 or above 12, and also a search that ends in window 0, where an empty cap (0.93q at tt, from vbuf's offset) reads t = 7 for every pulse. GO was taken as a level, so a tester holding it high restarted the measurement every four clocks. A measurement now starts on a rising edge of GO, with GO taken as low during reset, and the results hold until the next one. The monitor at ss_hot now reads t_ref = 4, then 3 with the window reused, with CAL_ERR low in both.

**Cosim vectors wider than 31 bits.** ngspice's Verilator shim builds its bit masks with a 32-bit int, so in a 40-bit output bit 35 read 0 and bit 31 read 1. The wrapper splits the outputs into a 19-bit status vector and a 21-bit code vector.

## Simulation step

**Benches capped at the print step.** With `.tran 20p T` and no maximum step, ngspice never steps past 20 ps, so the monitor ran its 682 ns at 20 ps steps. Each bench now names its maximum step, chosen by running it at tt (ss_hot for noise) with several maximum steps on the schematic and comparing its figures with the 20 ps run:

| Bench | Maximum step | Evidence | Wall time, one thread |
|---|---|---|---|
| gain | 100 ps | hold levels within 0.1 mV of the 20 ps run (50 ps: 0.15 mV, 200 ps: 0.19 mV), overload_error_mv 0.60 against 0.56, empty_level_q equal to 4 digits | 106 s against 151 s at 50 ps |
| monitor | 100 ps | every conversion's window and code, SKEW and flags equal at 20, 100 and 200 ps; power 0.9228 against 0.9229 mW | 216 s against 402 s at 20 ps |
| noise | 100 ps on its transient part | gain_mv_per_ps 0.16524 against 0.16514, time_noise_ps 2.666 against 2.668 | 95 s against 198 s |

The hold levels of the gain bench move by up to 0.2 mV between step settings with no trend, which is the integration's own scatter at reltol=1e-4 and bounds the segment gains' repeatability at about 0.4% for the 0.4 to 0.7 ns segment. The ladder bench already ran at 0.1 ns, and the offset bench's 29 ns decisions are short enough to leave at 20 ps.

**Monitor samples past the time limit.** With `make -j3 mc` and `make crossings` sharing the machine (a load of about 25 on 8 cores), every monitor sample at tt passed signoff's 20 minute limit and was lost. Run alone, five samples side by side took about 8 minutes. make mc is therefore run on an otherwise idle machine.

**Whole-monitor operating point at ss_cold.** Once the core's estimated wire loads were removed and core became one listed cell, the monitor's operating point failed at ss_cold (gmin and source stepping both failed, then the transient operating point). The same circuit with its elements in another order had converged, so the failure is numerical. The monitor bench now ramps its supply over 10 ns and starts with uic. The pvc's cascode bias charges its 0.6 pF decoupling cap with 5 uA, so the bias needs most of the 130 ns reset to come up, and the early supply power is about half of the later one. The power row is therefore averaged over both measurements, from 140 ns. At tt every conversion's window and code matched the run that started from the operating point, and the power from 200 ns on agreed to 0.1%.

**Gain outside its row at slow MOS with best-case passives.** At the ss_bcs_hot crossing the extracted gain reaches 0.2214 mV/ps. The charging current comes from IBIAS through a mirror and does not track the hold cap, whose own tolerance moves the gain by 22% between wcs and bcs, and 125 C adds about 4%. The row spans 27% in all, so the locked corners, which pair slow MOS with worst-case passives, stay inside while the crossings of the two do not. It is listed as open.

**Ladder settling on the extracted core.** The chains, the switch hubs and the taps run along long channel tracks, which add capacitance to a string of about 550 Ohm a segment. A move from window 0 to 7 settles in 18.3 ns at tt and 22.5 to 22.7 ns at ss_cold and ff_cold (15.3 ns at tt on the schematic), against the 20 ns budget. After the flash's kickback the taps settle in 10.7 to 13.4 ns at the locked corners but 23.7 ns at the ff_wcs_hot crossing. Both stay within the 25 ns before the next decision, and the monitor's codes are right at every locked corner, but the budgets are missed and listed as open. vbuf's phase margin fell from 68.6 to 61.9 deg at ff_cold with the extracted wiring, still above its row.

**Hold cap's size written twice.** The noise bench took C for kT/C and the source's charge noise from a separate kit cap of the hold cap's size, so every re-centring of the hold cap had to be copied into the bench, and the figure left out the switches, vbuf's input and the extracted wiring. The bench now measures the hold node itself through its 100 MOhm hold resistor (1/H = 1 + jwRC at 1 MHz) and prints hold_cap_ff: 989 fF at tt and 1086 fF at ss_hot on the extracted core. The noise estimate at ss_hot moved from 2.065 to 2.041 ps.

**Shorter decks for the model bench and the offset bench.** The threshold bisection and the offset bench read each decision at 12 ns instead of 29 ns, since the output latch holds it from the CLK rise at 5 ns until CLK falls at 30 ns. The offsets and the fifteen thresholds read the same to the last digit (paired runs at tt and ss_cold). Altering the shift sources in place instead of a reset before each step saved another 10 to 30 s a run, but the operating point then starts from the last transient and one threshold moved by one bisection step at tt, so each step still resets. A 100 ps step in the offset bench moved 8 of 60 offsets by one bisection step, so it keeps 20 ps.

**Conversion history inside a sweep deck.** The agreement sweep now converts only the 0.1 LSB steps within three of the model's transitions. In splitting the sweep differently, the first conversion of a deck read up to 0.43 mV (0.06 LSB) below the same width later in a train, and levels at one width scattered by about 0.25 mV with their place in the deck, so single transitions moved by one step (ss_cold 0.0513 to 0.0500 LSB, tt unchanged at 0.1501). It stays below the sweep's resolution. More priming pulses a deck would remove it.

## Schematics

**Leaf schematics drawn by topology.** The five leaves were redrawn by hand in xschem, replacing sheets that a script had written as grids of devices joined by labels. Each redrawn leaf netlists to the same circuit as before: the sorted device lines (names, models, sizes, junction areas) and the subcircuit lines are identical, and netgen reports a unique match against the previous netlists.

**Raw formulas beside resistors and caps.** The kit's rppd and cap_cmim symbols carry a value label written for a newer xschem than the installed 3.4.7, which prints the expression itself, several hundred units long. The devices are turned so that the text runs into empty space. The netlist does not use that label.

## Layout

**Kit generators in a script.** Magic already has commands named `instance` and `drop`, and the kit's generator keeps a global array named `device`, so the script's own procs and arrays take other names. `gencell` places a device by its bounding box, so every device is generated once as a prototype and placed with `getcell ... child 0 0 parent X Y`.

**Generator geometry against the kit's DRC deck.** The generator's guard ring puts its pSD 0.22 um from the gates (pSD.i and pSD.j ask for 0.30), so devices are drawn without rings and each group gets one psc or nsc tap strip. For l of 0.42 um or more, or narrow w, the generator's source and drain via strips end 0.15 um from the gate's Metal2 (M2.b asks for 0.21), so those devices get their own Metal1 and Via1 below the diffusion. At w = 0.3 um the gate contact's Metal1 sits 0.16 um from the diffusion contacts (M1.b asks for 0.18), which `gate_to_polycont 0.26` mends. A gate wire in the middle of an even-finger gate bar leaves a 0.055 um notch, so it lands on a finger. A bare psc or nsc tile leaves too little Activ and pSD around its end contacts, so the diffusion is drawn 0.1 um past the contact tile.

**EXTBlock over rppd.** Magic writes no EXTBlock (111/0) for its rppd resistors, and its output rule finds no poly to draw it on. layout/extblock.py adds it over every resistor body and its heads in the written GDS.

**Hold cap's top plate open.** At a side of 24.47 um the top-plate tap at a quarter of the side fell off the 5 nm grid, and the rounded via pieces missed each other, so LVS found VCAP open. The tap now sits at a fixed offset from the plate's edge.

**Hold cap re-centred.** Extraction adds 32.4 fF of wiring on VCAP. Centred at 0.184 mV/ps at tt (hold cap 25.17 um square), the extracted core read 0.1620 mV/ps at ss_cold, 1.2% above the row, and 0.2025 mV/ps at ff_cold, because the segment gains scatter by up to 1% with the integration's own step choices (0.25 mV on a hold level). A 25.05 um hold cap moved ss_cold to 0.1642 and ff_cold to 0.2040. The comparator's later output caps cut the kickback into the flash input and raised the gain by another 1%, to 0.1868 to 0.1890 mV/ps at tt, with ss_cold at 0.1658 (3.6% inside the row) and ff_cold at 0.2030 (3.3% inside), from `signoff sim signoff/akimbo.toml gain` on the extracted core.

**RSTCAP delay doubled by wiring.** The delay chain's small inverters (0.3 to 1 um) drive nets that run along the channel tracks. In the first placement those nets carried 100 to 156 fF, and RSTCAP came so late that the gain bench's delay measure found no edge. With the clock logic placed first in its rows they carry 44 to 56 fF, and the extracted delay is 11.2 ns at tt, 15.4 to 16.0 ns at the slow corners and 8.4 ns at ff_cold (5.3 ns at tt on the schematic). The reset window at ss_cold is then about 9 ns, and the conversion after a lost STOP still comes within 1.05 mV of a clean one at every corner (overload_error_mv). Local wiring of the delay chain would bring the delay back towards the schematic's.

**vbuf's high-impedance node beside N1 and VIN.** The extracted core settled VIN some 5 ns later than the schematic core. Removing parasitic caps group by group from the extracted netlist of the gain deck at ss_hot put it on vbuf's first-stage output N2: with all caps on N2 removed vbuf_settle_ns fell from 15.8 to 11.8 ns, with the caps between the vbuf and converter nets removed only to 14.8 ns. N2's tracks ran beside N1 in three channels and beside VIN in one, and its riser sat between theirs, which gave 22 fF to N1, 13 fF to VIN (across the nulling resistor), 7 fF to the tail node and 5 fF from the delay chain's node DN to NZ. N2 now runs beside VSS or a free track in every channel, its riser has free slots on both sides, and NZ's track is away from DN. N2 keeps 1.7 fF to N1 and 1 fF to VIN. vbuf_settle_ns on the extracted core is now 12.2 ns at tt, 13.6 at ss_hot, 12.3 at ss_cold and 13.8 at ff_cold (gain bench, `signoff sim` of each corner at e93613b, and the same in the clean-clone CI run of d017f8c), against 15.4, 15.8, 13.9 and 14.0 ns in the clean-clone CI run of cbd0e32. The same deck with all of vbuf's own parasitic caps removed reads 11.3 ns at ss_hot, so most of what is left is vbuf itself.

## Model

**Taps pulled up at the decision.** The first agreement sweep at tt put every transistor transition about 20 ps (0.65 LSB) after the model's, though the sweep's hold levels matched the model's front end within 1.4 mV. The taps were not where the ladder's operating point puts them. When VIN steps up after a pulse, the preamps' input pairs pull every tap up by about 7 mV, and at the decision, 22 ns after the pulse, the taps are still about 3 mV high (TAP5 read 254.8 mV at 149.5 ns against 251.7 mV at rest, and TAP4 moved by the same amount). The shift is common to all fifteen taps and grows with the step (1.2 mV after 0.4 ns, 3.9 mV after 1.6 ns), so it cancels in SKEW to within about 0.07 LSB but moves every absolute transition. The model's front-end run now measures the mean tap against its level at rest at each hold point (tap_shift_mv), and the model takes it off VIN. The same sweep then agreed to 0.05 LSB, the sweep's own resolution. The shift is a slower tail of the kickback than the ladder bench sees, which is also why the taps' 15 ns settling budget stays listed as open.

**Output redirection in the control language.** `let bit = decision > half` in an ngspice control block wrote the value of `decision` to a file named half, because `>` redirects output there. Comparisons outside `if` use `gt`.

**Threshold run time.** The first threshold deck biased the flash from a whole extracted core and took 6 minutes at tt for twelve bisection steps. Biasing it from four unit PMOS in a diode, as the offset bench does, and capping the step at 100 ps took it to 1.1 minutes with the same thresholds. The model's noise run also leaves out the noise bench's own conversion-gain transient, which took two thirds of that bench's time, because the model measures the gain in its front-end run.

**Tap caps halved.** At the fast crossings with worst-case passives a window move settled in 21.2 ns (ff_wcs_cold) and 20.6 ns (ff_wcs_hot), against 20 ns. The tap caps (110 fF each) and the chains' channel wiring set that time. With 6 um caps (about 55 fF) the move settles in 19.2 and 18.4 ns there and 16.6 to 17.5 ns at the other crossings (`make crossings` at c2add1c). The tap kT/C rises from 0.22 to 0.32 mV at 125 C, and the noise estimate fell slightly, from 2.51 to 2.49 ps at ff_wcs_hot, because the flash samples less of the ladder's band. DRC and LVS stay clean.

**Kickback tail.** Halving the tap caps left the settling after the flash's kickback where it was (23.6 ns at ff_wcs_hot, 21.7 ns at ff_wcs_cold, against 15 ns), so the caps do not set it. A trial run of the ladder bench at ff_wcs_hot, printing the taps every few ns, shows why. Each clock edge kicks every tap by 12 to 14 mV, which is gone within 4 ns, and leaves a common undershoot of about 1.6 mV that recovers with a time constant of about 11 ns, on all fifteen taps alike. That slow part is the string's common mode, held by the long channel wiring of the chains and hubs. It is 0.65 mV when the next edge comes, near the 0.68 mV (0.1 LSB) of the budget. Being common to all taps, it moves every threshold alike and cancels in SKEW. Shorter chain wiring or a string of lower resistance would shorten it.

**Front-end memory.** At ff_cold the agreement sweep's hold levels sat 2.1 to 3.5 mV above the model's front end at the same widths, which put the model's transitions 0.45 LSB late. The front-end run had converted 0.4 to 1.6 ns in steps of 0.3 ns, each pulse after a shorter one, while in the sweep, as in a measurement, each pulse follows one of nearly its own width. A conversion keeps a little memory of the one before (about 9 mV per ns of the earlier width at ff_cold). The front-end run now converts 0.4, 0.8, 1.2 and 1.6 ns twice each and measures the second, and the sweep's levels then lie within 0.4 mV of it at ss_hot.

**A move into a middle window takes twice the budget.** The ladder bench timed only the move from window 0 to window 7, and window 7 hangs straight from VREF, so it is the fastest. A move from window 7 to window 3, now also timed, settles in 44.0 ns at ss_hot and 39.0 ns at tt against the plan's 20 ns, while the move to window 7 takes 20.2 and 17.8 ns (`signoff sim` of the ladder bench, extracted core). A move shifts the whole sub-ladder as one common mode, and at a middle window the string's Thevenin resistance is about 1.2 kOhm. Charge put on every tap at once (15 sources of 20 uA for 0.4 ns at ff_cold) decays with 6.7 ns. Without the extracted wiring caps it decays with 6.0 ns, without the wiring, the tap caps and the flash with 3.7 ns, so the window switches' own junctions, sized for the on-resistance budget, hold about half of it. A string of lower resistance would need wider switches for the same on-resistance share, which brings their capacitance back. In the monitor at ss_hot the taps of window 4 were still 9 mV low when the first search step decided, 25 ns after the move from window 0, so that step read code 39 against the reference's 36. The controller now puts window 4 out at the rising edge that announces the first step, which gives that move 50 ns, and the first step reads 37 against 36 at ss_hot and 37 against 37 at tt (`signoff sim` of the monitor). The later steps move by 2q and q within 25 ns and carry smaller errors of the same sign, which the reference's t = 3 to 12 range absorbs, and data and clock are converted in a window that no longer moves. The budget is listed as open.

**Thresholds on the ladder's own taps.** At ss_hot the transistors still read one code less than the model across the sweep (0.85 LSB, with the third transition outside the sweep), though levels and taps matched. At the CLK rise the latches kick every tap by 12 to 14 mV, and a slow latch still sees part of that while it decides. The threshold run had driven the taps from ideal sources through 3 kOhm and 200 fF, which take the kick away within a fraction of a ns, and so it missed this. It now takes each comparator's tap from the core's own ladder at window 4 through a series source, which keeps the ladder's impedance in the kick's path while the bisection still moves all fifteen comparators at once. The offsets it prints are the thresholds against the taps at rest, kick included.

**Model against the transistors at ss_hot.** After the changes above the agreement sweep met its row at tt (0.15 LSB), ss_cold (0.25) and ff_cold (0.35) in the clean-clone CI run of ec75da3, but at ss_hot the transistors still read one code less than the model over the whole sweep (0.85 LSB, and the third transition fell outside the sweep). A run that printed the flash's nodes every ns shows the cause. At ss_hot the flash input is still rising into the decision (246.7 mV 5 ns before it, 252.8 mV 0.5 ns before it), and comparator 4's preamp output, whose time constant there is about 1.6 ns, still points the wrong way at the CLK rise (-16.5 mV across it with +4.2 mV at its inputs). The latch therefore sees the input of a few ns earlier. The thresholds measured with a steady input do not see this, and neither does the hold level taken 0.5 ns before the decision. The error grows with the step from the reset level, so it is nearly common to the data and clock conversions and moves SKEW by about 0.1 LSB, but it moves every absolute transition at ss_hot. The model has no term for the settling of vbuf and the preamp into the decision yet, so the row stays open at ss_hot.

**Agreement sweep's operating point at ss_cold.** Once vbuf's load cascode came in, the agreement sweep's deck failed its operating point at ss_cold (gmin and source stepping, then the transient operating point, stopped at VBP), while the front-end and threshold decks of the same run solved. A nodeset on VBP and VBPC did not help. A 1 TOhm shunt from every node (`.option rshunt`), about 1 pA, lets it solve at all four corners, and the sweep at ss_cold then agreed with the model to 0.05 LSB.

**Threshold search that did not close.** The threshold-shift bench bisects all fifteen comparators at once on VIN - TAP at the hold point, which it measures anew in each run. With the faster vbuf the measured difference moved a little from run to run at tt, and one bracket was still wider than 0.15 mV after 14 runs, so the bench stopped with an error in the clean-clone run of e24d65d. It now allows 20 runs, and tt closed at 0.13 LSB.

**Threshold search stuck on the hold level's scatter.** With the redesigned vbuf the dynamic search at tt again failed to close within 20 runs in the clean-clone CI run of 79bbc29. A trace of the search printed each run's brackets and VIN at the hold point. After nine runs the brackets were 0.1 to 0.4 mV wide, but VIN and VCAP moved by up to 0.42 mV from run to run, so each run's aim missed every bracket by more than its width and all fifteen comparators flipped together, one way or the other. The scatter is the integrator's: with the same deck and the shift sources stepped by 0.1 mV, VIN at the hold point moved by 0.2 mV with no trend at a 100 ps maximum step, and not at all at 50 ps, which costs about a quarter more time. The bench now runs at 50 ps, and the search closes in 18 to 20 runs with a shift of 0.026 to 0.076 LSB (threshold_shift bench in the clean-clone CI run of 30a8c68).

**Model against the monitor's mismatch draws.** `make model-check` at 653de90 set the model against the ten monitor draws of doc/mismatch.md, which make mc recorded at a646020, before the tap caps were halved. SKEW agrees in 10 of 20 measurements, and the codes in 1. The model mostly reads CODE_REF one code high, and at ss_hot it reads one code high on the data and clock pulses too, which is the settling into the decision that the agreement sweep shows there. The draws of the monitor deck and of the block decks are different instances at one seed, so one code of difference is within what the offsets alone allow, and every miss is listed in doc/model_check.md. On the design of 2a98679, after vbuf's redesign, `make mc` and `make model-check` give the same codes and SKEW in 6 of 20 measurements and the same SKEW in 10 of 20, against 9 and 12 of 20 on the design of e44ca79. Every miss is one code, with the model above the transistors about as often as below them.

**Smaller tap caps lengthen the kickback settling at the locked corners.** The ladder bench under mismatch (five seeds a corner at 1d7ffb6) shows what halving the tap caps cost. A window move now settles in 17.8 to 18.0 ns at tt, 15.6 to 15.7 ns at ff_cold and 20.2 to 20.5 ns at ss_hot and ss_cold, against 22.5 to 22.7 ns before at ss_cold and ff_cold, but the settling after the flash's kickback grew from 10.7 to 13.4 ns to 17.4 to 17.6 ns at tt and 18.5 to 18.7 ns at ff_cold, against the plan's 15 ns. The kick's peak grew to 25 mV at tt and 41 mV at ff_cold. The caps trade one budget against the other, so neither settling budget is met at every corner with either size. The monitor's codes stay right at every locked corner, and the agreement sweep and the model's tap shift include the kick as it is. A string of lower resistance, or shorter wiring on the chains, would shorten both and is the next thing to try.

**Where the ss_hot lag sits.** A trace run of the model bench's front-end deck at ss_hot (extracted core, from the clean-clone run of 5b8558e, second 0.8 ns conversion at window 2, printing VCAP, VIN, RSTCAP, CLK and TAP8) shows that in that conversion VIN itself is settled at the decision. RSTCAP clears VCAP to about -5 mV and VIN falls to about 53 mV; after the pulse VCAP sits at 131 mV within 0.7 ns and creeps to 133.6 mV, while vbuf slews VIN from about 97 mV to 203.3 mV over the next 18 ns (about 9 mV/ns in its middle). VIN then reads 203.80 mV at the hold point and 203.83 mV at the CLK rise, so the hold level the model takes is the level at the decision. TAP8 is pulled from about 161.7 to 167.8 mV during the slew and is back to 166.4 mV at the CLK rise, 0.14 mV from its value at the hold point. The lag is therefore in the preamps, so the earlier reading above that the flash input was still rising into the decision held for the last 5 ns but not for the last 0.5 ns: they spend most of the 22 ns before the decision overdriven by tens of mV the other way while vbuf slews, and the thresholds measured with a steady input never see that recovery. The next attempt on the row measures the thresholds with the conversion's own input history, VCAP stepped from the reset level 22 ns ahead of the CLK rise, and refers each offset to VIN and the tap at the hold point so that the taps' shift is counted once. That deck is the threshold_shift bench, and it now shows the shift within its row (see Comparator).

**Latches metastable at every operating point.** Every operating point leaves the flash's output latches at their metastable midpoint (about 0.59 V at tt), and they settle only in the transient. Moving the threshold deck's first CLK edge from 5 to 1 ns moved thresholds by up to 0.1 mV (model bench's decks at c07e14d), so the decision's numerical floor is about 0.1 mV, well above the search's 10 uV width.

**Front end needs one reset cycle.** Starting the first pulse pair right after the operating point read the 0.4 ns level 0.25 mV high. One reset cycle ahead of it is enough (two moved the levels by 0.02 mV).

**Direct iteration kept on the noise bench.** Skipping direct iteration in the operating points moved the noise bench's own gain_mv_per_ps at ss_hot by 0.15%, through a different operating point in its conversion-gain run, so only the model's noise deck skips it. Its noise figures were identical at tt and ss_hot.

**Agreement figure in sweep steps.** The agreement sweep is centred on the model's middle transition, so that transition's error lies close to an odd multiple of 0.05 LSB. At tt the transistors' transition sat 0.93 steps below the model's, and when the front end and threshold decks went to 200 ps steps the model's transitions moved by 0.35 ps (0.01 LSB), which crossed into the next step: transition_error_lsb at tt went from 0.05 to 0.15 LSB against the 0.5 LSB row, and at ss_hot from 0.0515 to 0.05 (model bench's decks at c07e14d, before and after). The 200 ps steps cut the model bench's CPU by about a third. With the later comparator and ladder changes the clean-clone CI run of d017f8c reads 0.15 LSB at tt, ss_hot and ff_cold and 0.05 LSB at ss_cold.
