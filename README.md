# akimbo-gauge

akimbo-gauge is an interface-skew monitor IP for IHP SG13G2. It turns the width difference between a data-path pulse and a clock-path pulse into a code with a 37.5 ps LSB, from -40 to 125 C and 1.08 to 1.32 V, so that a low-cost tester or an in-field self-test can read DDR setup and hold margin without strobe scanning.

A pulse converter turns each START/STOP edge pair into one pulse, a pulse-to-voltage converter charges a 1 pF cap_cmim with about 185 uA for the pulse's width, and a 4-bit flash reads the held voltage against a 16-segment rppd sub-ladder. Instead of buying resolution with more comparators, the sub-ladder spans only two coarse segments and is slid along a coarse rppd string in eight windows. A 3-step binary search against a known reference pulse places the window, after which the reference, the data pulse and the clock pulse are converted in that window, and the skew is the difference of the last two codes. This is the reference-range calibration of "An on-chip test circuit for source-synchronous interface timing, with a calibrated 4-bit flash ADC", section III.D.

```
 START ──┐                          VBP, VBPC ───────────────────────────────┐
 STOP  ──┴─► pulse_conv ─UP/UPB─► pvc ─VCAP─► vbuf ─VIN─► flash (15 × comparator) ─T[15:1]─┐
              ▲ RSTCAP ◄────────── ▲ ▲                        ▲ TAP[15:1]                  │
 IBIAS ────────────────────────────┘ │           VREF ─► ladder ◄─SEL[7:0]──┐              │
 CLK ─────────────────────────────── ┴────────────────── controller (SystemVerilog) ◄──────┘
                                                          └─► codes, SKEW, flags, DONE
```

## Ports

| Port | Direction | Meaning |
|---|---|---|
| START, STOP | in | leading and trailing edges of one path's pulse (reference, data or clock), START 2 to 4 ns after CLK falls |
| CLK | in | 20 MHz, 50% duty |
| RST_N | in | asynchronous reset of the controller |
| GO | in | a rising edge (low at one rising CLK edge, high at the next) starts a measurement; GO held high starts nothing more |
| CAL | in | high with GO: search for the window first; low: reuse the last window |
| IBIAS | in | 20 uA drawn out of the pin |
| VREF | in | ladder reference, about 0.5 V |
| PHASE[1:0] | out | pulse expected in the next low phase of CLK, set at the CLK rise before it: 0 none, 1 reference, 2 data, 3 clock |
| CODE_REF, CODE_DATA, CODE_CLOCK [6:0] | out | 8k + t, with k the window and t the thermometer count |
| SKEW[5:0] | out | CODE_CLOCK minus CODE_DATA, two's complement, LSB 37.5 ps |
| RANGE_ERR | out | a data or clock conversion read t = 0 or 15, or a code below 12 (1.5q) |
| CAL_ERR | out | the reference's final t lies outside 3 to 12, or the search ended in window 0 |
| DONE | out | codes and flags valid, held until the next rising edge of GO |
| VDD, VSS | | 1.08 to 1.32 V |

START and STOP always frame one pulse from one path. The IP never sees the data and clock paths together: the SoC's test wrapper holds a selector that routes the reference, the data path or the clock path to START and STOP, and it follows PHASE. Wiring the data path to START and the clock path to STOP would convert the same interval twice, and SKEW would read 0 with no flag.

## Results

Every figure below comes from one run of `make test` (which runs `signoff run` on signoff/akimbo.toml and signoff/core.toml) on a clean clone of commit ec75da3, at the corners of the specification: tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). In every transistor bench the core (pvc, vbuf and the ladder) is simulated from its extracted layout (capacitance only), and the pulse converter, the comparators and the kit's logic cells from their schematics. signoff labels such mixed runs "schematic". The whole-circuit rows run every block on transistors with the controller in d_cosim. The model rows come from the Python model, whose parameters the model bench measures in that run's own block decks at each corner and seed. doc/datasheet.md, generated from the same run by `make datasheet`, gives each figure with its run folder.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| Conversion gain, each segment of 0.4 to 1.6 ns | 0.16 to 0.21 mV/ps | 0.1658 to 0.2030 mV/ps | every corner, ends at ss_cold and ff_cold | extracted core |
| Conversion gain, core alone (signoff/core.toml) | 0.16 to 0.21 mV/ps | 0.1653 to 0.2031 mV/ps, with DRC clean and LVS matched | every corner | extracted core |
| 150 ps skew error, typical | 45 ps or less | 0 ps (SKEW reads +4 and -4) | tt | extracted core, whole circuit |
| 150 ps skew error, every corner | 65 ps or less | 37.5 ps (SKEW reads +3 and -3) | worst at ss_cold | extracted core, whole circuit |
| Comparator offset sigma, 30 fixed-seed samples | 2 mV or less | 0.88 to 1.08 mV | every corner, worst at ff_cold | schematic |
| Time noise, estimate from .noise | 5 ps rms or less | 2.04 ps | ss_hot | extracted core |
| Time noise, stretch | 3 ps rms or less | 2.04 ps | ss_hot | extracted core |
| Power of a whole measurement at 20 MHz | 1.2 mW or less | 0.957 mW on transistors, 1.083 mW with the controller | tt | extracted core, whole circuit, and the flow's power report |
| vbuf phase margin with the flash as load | 60 deg or more | 63.6 to 72.0 deg | every corner, worst at ff_cold | extracted core |
| Skew error at 3 sigma, 1000 mismatch draws | 2 LSB or less | 1 LSB at tt, ss_hot and ss_cold, 2 LSB at ff_cold | every corner, two seeds each | model |
| Model against transistors, code transitions | 0.5 LSB or less | 0.15 (tt), 0.25 (ss_cold), 0.35 (ff_cold); missed at ss_hot (0.85 LSB, printed 1.7) | every corner | model and extracted core |
| Controller bench mismatches | 0 | 0 | Verilator | RTL |
| Outputs unknown after reset | 0 | 0 | Icarus | RTL |
| Controller in the stock flow, routing violations | 0 | 0 | routed layout | stock OpenROAD flow |
| Controller in the stock flow, setup and hold slack | 0 ns or more | 0.669 ns setup (slow), 0.132 ns hold (fast), with a 5% derate | slow and fast libraries | stock OpenROAD flow |

The power figure that signoff judges covers the supply, VREF and the input drivers over both measurements, with the controller in d_cosim. The flow's power report on the routed controller at the typical library and 20 MHz adds 0.127 mW for it, with each thermometer input toggling in a quarter of the cycles. Noise is an estimate from .noise at the hold point, because ngspice has no periodic noise analysis and its devices are silent in transient. Five faults are planted, two in circuits, two in the layout and one in the logic. The circuit faults are a STOP detector wired to the START detector's labels (caught by gain) and a preamp input pair entered at a tenth of its width (skew_mismatch). The layout faults are a sub-ladder drawn at the chains' size (skew_mismatch) and a missing TAP8 riser (LVS of the core), and the logic fault is CAL_ERR with the ideal flash's bounds (controller bench). The clean-clone run of ec75da3 caught the four that it held. The preamp pair came later and has not been through `signoff run` yet: with it applied to a copy of dda5343, the model bench's seeded samples read 3 LSB at tt and at ff_cold (two seeds each, against at most 2).

At ss_hot the flash input and the preamps are still settling into the decision, so the transistors read one code less than the model there. The error is nearly common to the data and clock conversions, and the monitor's SKEW is right at ss_hot, but the model has no term for it yet and the row is open. Outside CI, `make crossings` ran the block benches at five crossings (doc/crossings.md), `make mc` the fixed-seed mismatch runs (doc/mismatch.md, recorded before the tap caps were halved) and `make model-check` the model against those monitor draws (doc/model_check.md). The drawn core is shown in doc/core_layout.png, generated by layout/plot.py from the GDS that `make all` builds.

Rows still open are listed in `signoff/pending`, which CI prints, each with its reason and the attempts made so far. Besides the model's agreement at ss_hot, these are the gain at slow MOS with best-case passives and the ladder's settling after the flash's kickback at fast MOS with worst-case passives, both at the crossings, and the plan's two ladder settling budgets, which the smaller tap caps trade against each other (a move settles in up to 20.5 ns at the slow corners, and the kickback in up to 18.7 ns at ff_cold, under mismatch).

## Getting started

The kit, ngspice, xschem, Magic, Netgen, KLayout, Verilator, Icarus, OpenROAD-flow-scripts (`FLOW_HOME` defaults to /opt/orfs/flow) and `signoff` must be on the machine (`PDK_ROOT` defaults to /opt/pdk). Python needs pytest, numpy, scipy and matplotlib (requirements.txt).

```
make typ     # the whole monitor at tt: each conversion's window and code, then the results
make test    # build, pytest, signoff run on every configuration, then the open items
```

Other targets:

| Target | What it does |
|---|---|
| `make skew W1=1.00n W2=1.15n CORNER=ss_cold` | measures a data pulse of W1 against a clock pulse of W2 (then the reverse with the window reused) and prints the skew in ps and in codes; widths must lie in 0.4 to 1.6 ns and the corner must be a locked one |
| `make corners` | every bench at every locked corner |
| `make crossings` | the block benches at five crossings of process, temperature, supply and passives (benches/crossings.toml), recorded in doc/crossings.md |
| `make -j3 mc` | fixed-seed mismatch: comparator offset (30 samples a corner), ladder tap error (5 a corner), whole monitor (5 at tt and ss_hot), recorded in doc/mismatch.md |
| `make pex` | extracts the drawn core with Magic, prints its wiring capacitance and reruns the gain bench on it at tt |
| `make rtl-test` | the controller's directed tests in Icarus and Verilator |
| `make model CORNER=ss_hot` | the model bench at one corner: the agreement sweep, then two seeded samples of 1000 draws, printing transition_error_lsb and skew_error_3sigma_lsb |
| `make model-check` | the model bench at the seeds of the monitor's mismatch draws (tt and ss_hot), set against the draws recorded by make mc, in doc/model_check.md |
| `make flow` | the controller through the kit's stock OpenROAD flow, timed at the slow and fast corners, in build/flow |
| `make datasheet` | doc/datasheet.md and its plots, from the runs that `make test` leaves in build/signoff |

## Sign-off

`signoff` is the project's sign-off tool and must be installed. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each row with its reason. The locked corners and limits are in `signoff/akimbo.limits.toml` (the whole monitor) and `signoff/core.limits.toml` (the drawn core), exact copies of the locked files, and `signoff run` compares them itself.

CI (`.ci/run`) installs what it uses and runs `make test`. On a clean clone of commit ec75da3 with an empty HOME, on this 8-core machine with nothing else running, it took 50 min 22 s of wall time and 319 CPU-minutes (19,033 s user and 91 s system). signoff/akimbo.toml took about 46 minutes of that: 31 minutes for its rows and 15 minutes for its three planted faults. The longest single jobs are the agreement sweeps of the model bench, 14 to 17 minutes a corner. signoff/core.toml took about 4 minutes. `signoff run signoff/core.toml` ends in SIGNOFF PASS and `signoff run signoff/akimbo.toml` in SIGNOFF OPEN, with only the model's agreement at ss_hot open.

## Folders

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: pulse_conv, pvc, vbuf, ladder, comparator |
| netlist/ | flash, core and monitor in SPICE |
| layout/ | the core's Magic script, the EXTBlock pass, the wiring report and the layout picture's script |
| rtl/ | search controller and its d_cosim wrapper |
| flow/ | the controller's configuration for the stock OpenROAD flow, its SDC and the script that runs and times it |
| model/ | the behavioural model of errors and noise, in Python |
| datasheet/ | the datasheet's generator and its fixed text |
| benches/ | ngspice decks, the scripts that compute and record their figures, the shared cells and benches, and the crossing configuration |
| signoff/ | the monitor's and the core's configurations, the locked limits copies and the pending list |
| tests/ | pytest for the measurement and record scripts, controller benches, cases, planted faults |
| doc/ | datasheet and its plots, design review table, design notes, crossing, mismatch and model-check records, layout picture |
