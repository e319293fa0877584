Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases through it by hand and reported only faults they could show. Each finding was fixed in the plan. No limit changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fifteen comparators with large input pairs load VCAP directly, adding 0.45 to 1.7 pF that moves with VCAP and the window. Gain falls to 0.08 to 0.14 mV/ps at tt and the reference reads 2 to 5 LSB apart in different windows.
     - serious
     - vbuf, a unity-gain two-stage OTA, drives the flash, so VCAP sees one gate near balance.
     - gain bench at every corner, stability bench
   * - R2
     - Resistor loads near 0.25 V limit the preamp gain to about 6 at the lowest common mode at ss_hot. With a 9 mV latch offset the comparator reaches 1.9 to 2.8 mV sigma.
     - serious
     - Preamp gain budgeted at 6, PMOS-input StrongARM under 3.5 mV offset, offset bench at 60 mV common mode.
     - offset bench, 30 mismatch samples at each corner and at the five crossings of make crossings
   * - R3
     - A sub-ladder hung across the string settles in 7.5 to 19 ns and takes 85 to 110 fC of kick each conversion. A 0.81 ns reference lands in the wrong window and a 150 ps pair reads 2 or 6 codes.
     - serious
     - The sub-ladder is slid in series between a lower and an upper chain, a cap_cmim sits on every tap, and settling is budgeted at 20 ns after a move and 15 ns after a kick.
     - monitor bench at every corner in CI; ladder bench (settle_move_ns, settle_kick_ns) in make corners, make mc and as rows of make crossings, outside CI, because no locked row uses it
   * - R4
     - RSTCAP left the controller through one buffer and reached the reset switch with or before the latch clock, so codes read 0 or lost a corner-dependent amount.
     - serious
     - RSTCAP is made in the pvc from CLK and CLK delayed by at least 3 ns at ff_cold. Latches evaluate while CLK is high and the controller samples on the falling edge.
     - monitor bench at every corner; rstcap_delay_ns (CLK rise to RSTCAP) printed by the gain bench and rstcap_margin_ns (decision to RSTCAP) by the monitor bench
   * - R5
     - The pulse converter's latch had no reset. Powered up set, SEARCH1 charges until the reference's STOP and SKEW reads 0 (tt) or 75 ps (ff_cold).
     - serious
     - RSTCAP is a third input of the reset NOR.
     - monitor bench, which starts the measurement with that latch set by a lone START edge; overload_error_mv in the gain bench
   * - R6
     - A flag at t = 16 never fires. A missing reference ends the search at k = 0 and SKEW reads 0 with no flag. CODE[5:0] can't hold 8k + t at k = 7, and the bubble rule dropped a valid t = 1.
     - serious
     - RANGE_ERR on t = 0 or 15, CAL_ERR for a reference t outside 4 to 11 (widened to 3 to 12 by R12), 7-bit codes, T[0] = 1 and T[16] = 0 in the encoder, reference midway between the two pulses.
     - controller directed tests (missing reference, over-range pulse, stuck-high code, lone one)
   * - R7
     - Mean plus 3 sigma of an integer error reaches 1.95 to 2.26 LSB when a pulse sits on a code transition, because rounding dominates the standard deviation.
     - serious
     - The figure is the bound that 99.73% of 1000 draws stay within, worst over nine pulse positions across one LSB. Typical gain centred at 0.180 to 0.185 mV/ps.
     - model bench, once the model is built
   * - R8
     - Both skew orders as two full measurements made a 15-cycle monitor run, and finding 15 transitions by bisection in the model runs took 7 CPU-hours.
     - serious
     - The second pair reuses the window (CAL low, 11 cycles in all). The agreement row sweeps 33 front-end conversions without mismatch.
     - CI's own run time, stated in the README
   * - R9
     - A typical gain window of 0.176 to 0.189 mV/ps left nothing for other terms, and the bias shunt and VREF source resistance moved the gain by 4%.
     - minor
     - Typical gain 0.180 to 0.185 mV/ps with the bench's sources in place, IBIAS shunt at 10 MOhm.
     - gain bench
   * - R10
     - The headroom check looked at the cap and missed the steering node, whose on switch holds its source near 0.72 V at ss_cold.
     - minor
     - The current source and its cascode are given 0.36 V at the steering node.
     - gain bench at ss_cold
   * - R11
     - Tap kT/C on 45 fF gives 0.3 mV, so the 3 ps stretch goal failed.
     - minor
     - Tap caps bring it to about 0.1 mV. The estimate is 3 ps.
     - noise bench

Second round
------------

After the first cut was built, the plan was read again by hand, with the first cut's schematic results beside it. Two cases came from a second reading of the plan and specification. Each finding was fixed in the plan and then in the design. No limit changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The search reads comparator 4 alone, and REF reads all fifteen. With comparator 4 at +2 mV, comparator 12 at -2 mV and a 1.051 ns reference (3.5q), the search ends in window 2 and REF reads t = 12, so CAL_ERR was set though the window was usable. The band is about 7% of reference widths. The first cut showed it at ss_hot with t_ref = 3.
     - serious
     - CAL_ERR only for a final t_ref below 3 or above 12. RANGE_ERR still guards the data and clock codes, and a 150 ps skew stays inside t = 1 to 14 with t_ref at 3 or 12.
     - controller bench case with those two offsets and a 3.5q reference; monitor at ss_hot with CAL_ERR low; mutant with the old bounds
   * - R13
     - The opening of the plan gave START to the data path and STOP to the clock path. Wired that way the IP converts the same data-to-clock interval twice, and SKEW reads 0 with no flag for a 150 ps skew.
     - serious
     - START and STOP are the leading and trailing edges of one path's pulse. The SoC's test wrapper selects the reference, data or clock path as PHASE announces, and that selector sits outside the IP.
     - README port table, and the datasheet's once it is written
   * - R14
     - With no START edge the cap stays empty and the flash input sits at vbuf's offset, about 51 mV (0.93q) at tt. The search ends in window 0, where every conversion reads t = 7, so SKEW = 0 with no flag and DONE rises.
     - serious
     - CAL_ERR also when the search ends in window 0, where no legal reference can land because a 0.4 ns pulse gives more than 2q. In any other window an empty cap reads t = 0 and RANGE_ERR.
     - controller bench cases with no pulses (searched and reused window); gain bench's empty conversion, printing empty_level_q at every corner; mutant without the window-0 term
   * - R15
     - Drawn as one block, the core hid VCAP. The noise bench holds VCAP at the hold level and senses the source current into it, and the stability bench drives vbuf's input, so both binding rows lost their benches.
     - serious
     - VCAP is a port of core, labelled on the hold cap's top plate. The monitor and gain benches leave it open.
     - noise and stability rows, which instantiate core
   * - R16
     - The model's agreement sweep of 33 conversions over the whole code range steps by 0.47 LSB, so a transition 0.7 LSB off can pass, and the sweep would be the longest CI job.
     - serious
     - 33 conversions in 0.1 LSB steps across the three transitions next to the reference code, in parallel decks. The model-moving fault aims at the seeded skew_mismatch row.
     - model bench, once the model is built; CI's measured run time in the README
   * - R17
     - GO was taken as a level. A tester holding GO high until it sees DONE restarts at once, and a read between two measurements returns the old SKEW with RANGE_ERR already cleared.
     - serious
     - A measurement starts on a rising edge of GO (low at one rising CLK edge, high at the next), and DONE, the codes and the flags hold until the next rising edge.
     - controller bench case with GO held high for 20 periods; mutant that takes GO as a level

Third round
-----------

After the model, the flow and the datasheet landed, the specification, the plan, the netlists and the run folders of a clean CI run were read by hand, and the plan's timing was set against the model's agreement sweep. Two whole-monitor runs at ss_hot confirmed R19 and R20. Each finding was fixed in the plan and then in the design. No limit changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The latest pulse ends 5.6 ns after CLK falls, so 19.4 ns remain to the decision, and vbuf took about 18 of them at ss_hot (VIN rising at about 19 mV/ns into fifteen preamp gates). The preamps, overdriven the other way while vbuf slewed, had not recovered at the CLK rise, and the transistors read one code below their static thresholds across the agreement sweep (0.85 LSB at ss_hot).
     - serious
     - vbuf settles to 0.1 LSB within 12 ns of the latest pulse end, with the flash as load, so the preamps keep at least 7 ns. The fix is in the circuit, and the model keeps static thresholds. vbuf now has six tail units, a 0.5 um input pair, 24 load units behind a cascode and a smaller Miller cap.
     - gain bench (vbuf_settle_ns, at the latest arrival); threshold_shift bench at every corner; model agreement sweep at ss_hot
   * - R19
     - A 0.4 ns reference at ss_hot ends the search in window 1, where an empty cap (1.17q) reads t = 1, so a dead data and clock path gave SKEW = 0 with no flag.
     - serious
     - A data or clock code below 12 (1.5q) raises RANGE_ERR. The empty cap must read below 1.3q and the 0.4 ns pulse above 2q at every corner.
     - controller bench case with the search in window 1 and no data or clock pulse; mutants of the floor; gain bench rows empty_level and short_level at every corner
   * - R20
     - Every bench put START 3 ns after the CLK fall, though the pulses may come from 2 to 4 ns. An error that decays between the arrival and the decision does not cancel in SKEW when the two pulses arrive 2 ns apart, and the monitor at ss_hot read SKEW 3 where 3 ns arrivals read 4.
     - serious
     - The monitor bench takes the data pulse at 2 ns and the clock pulse at 4 ns in the first measurement and the reverse in the second. The gain and threshold-shift benches use the latest arrival.
     - monitor bench at every corner
   * - R21
     - The planted faults were one in a circuit, two in the layout and one in the logic, where two circuit faults are asked for and one must move a figure of the model.
     - serious
     - A second circuit fault, the comparator's preamp input pair entered at 3.2 um for 32 um, caught by skew_mismatch. The sub-ladder patch stays a layout fault.
     - [[fault]] entries of the monitor's configuration
   * - R22
     - PHASE changed on the CLK fall, and START may follow 2 ns later, so the SoC's selector had under 2 ns to route the announced path.
     - minor
     - PHASE announces the coming pulse at the CLK rise before it, just after the decision, which leaves the selector about 25 ns. The datasheet states the wait after power-up before the first GO.
     - controller bench PHASE cases and mutants; flow's output constraint on PHASE; datasheet timing diagram

Fourth round
------------

Traces of the whole monitor at ss_hot (VCAP, VIN, VBP, VBPC and the taps through the first conversions) showed R23 and R24, and the changes made for them move SEL off the falling edge for one step and lengthen the power-up wait. Both changes were then reviewed by a reviewer with no part in them, given the specification, the plan and the changes. The reviewer worked the controller's sequences through a random bench against the old controller and reported R25 and R26. No limit changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - A move of 4q into a middle window shifts the whole sub-ladder as one common mode and settles in 44 ns at ss_hot, against the 25 ns from the fall to the decision. The first search step, which follows the move from window 0 to window 4, decided with the taps 9 mV low and read three codes above the reference conversion.
     - serious
     - Window 4 for the first search step goes out at the rising edge that announces it, which gives that move 50 ns. The ladder bench now also times the move from window 7 to window 3, and the settling budget stays listed as open.
     - controller bench timeline probe and two mutants; monitor bench at every corner; ladder bench (settle_move_middle_ns)
   * - R24
     - After a 10 ns supply ramp VBPC starts near VDD and comes down with its 5 uA sink, which is mirrored from VBP. It needed some 300 ns at ss_hot, so with the 150 ns wait the first search step converted 22% low and CAL_ERR was raised.
     - serious
     - The cascode-bias cap is halved, and the power-up wait is 240 ns from VDD at 1.08 V with IBIAS flowing.
     - monitor bench at every corner, which holds RST_N low until 230 ns
   * - R25
     - With the longer reset the RSTCAP margin, taken at the fifth decision, fell on an idle conversion during reset rather than on a search step, where comparator 4 has the least overdrive.
     - minor
     - The margin is timed at the first search step's decision.
     - monitor bench (rstcap_margin_ns)
   * - R26
     - The datasheet counted the wait from the start of the supply ramp and did not mention IBIAS, so a slow ramp would allow GO before VDD is valid.
     - minor
     - The wait counts from VDD at 1.08 V with IBIAS flowing, and the datasheet says that only a 10 ns ramp was simulated.
     - datasheet power-up paragraph

Fifth round
-----------

Traces of the threshold_shift and gain decks at ss_hot on the extracted core (VIN, the taps, one preamp's outputs, VBP and vbuf's inner nodes) and trial runs with groups of parasitic caps removed from the extracted netlist showed R27 and R28. No limit changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The preamp's output pole (its 24 kOhm load against about 165 fF) recovered with a time constant of about 4.3 ns at ss_hot, and every preamp starts the conversion about 0.8 V into overdrive because VIN waits at the reset level. At the hold point comparator 8's preamp output was still 12 mV short of its level with a steady input, which gave every threshold a shift of 1.1 to 1.3 mV (up to 0.19 LSB).
     - serious
     - The preamp's output caps are 5 um square instead of 7 um. Smaller ones let more of the latch's kickback through and shift the threshold the other way.
     - threshold_shift bench at every corner; offset bench at every corner and the crossings
   * - R28
     - vbuf's first-stage output N2 ran beside N1 and VIN in the layout (22 fF and 13 fF), which added up to 3 ns to VIN's settling on the extracted core at tt and ss_hot and 0.2 ns at ff_cold.
     - moderate
     - N2 runs beside VSS or free tracks, and its riser has free slots on both sides. The settling budget was still missed by up to 1.8 ns until R45's fix.
     - gain bench (vbuf_settle_ns) on the extracted core at every corner

Sixth round
-----------

A stability bench that reads vbuf's loop gain at a break of its feedback input, and crossings at fast MOS with best-case passives and 125 C, showed R45 and R46. R29 to R44 belong to the review of the plan's calibrated gain, which is not built yet. No limit changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R45
     - With VIN above or below every tap, vbuf's true margin was 36 to 54 deg.
     - serious
     - Smaller tail, larger Miller cap, shorter nulling resistor, VIN routed away from NT.
     - stability bench, every corner
   * - R46
     - At ff, bcs, 125 C vbuf's gain near 0.1 V was 1.08, so the first segment read 0.222 mV/ps.
     - minor
     - Wider mirror and output device keep its devices saturated there.
     - gain bench, crossings
