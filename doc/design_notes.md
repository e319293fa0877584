# Design notes

Design failures met while building the monitor, each with its cause and its fix. Figures come from the schematic through `signoff sim` unless a note says otherwise.

## Ladder

**Sub-ladder span short by 0.4%.** With the coarse segment at l=1.85u the sub-ladder came to 7.965 coarse segments instead of 8, which gave 0.26 LSB of window error. The cause is the rppd model's width offset, which weighs differently on the 1 um coarse and the 8 um sub-ladder resistors. A coarse length of 1.86u gives a ratio of 8.003 at every corner and 0.12 LSB of error.

**Window 7 at ss_cold.** The top transmission gate's NMOS sits at 0.49 V and is nearly off there (about 115 Ohm at 160 um). That cut window 7's LSB by 1.4% and gave 0.68 LSB of window error. The top gates of windows 6 and 7 were widened to 320 um and 640 um and the bottom gates to 240 um, which brought the error to 0.13 LSB. Window 7 still has about 1.1% of 2 R_on against the string at ss_cold, against the 1% budget.

**Move settling with 200 fF tap caps.** A move from window 0 to 7 took 17.9 ns at tt, which left no margin for ss_cold. The gate junctions and preamp gates dominate the tap capacitance, so a smaller cap_cmim costs little kick recovery. At about 110 fF the move settles in 15.3 ns at tt and 17.3 ns at ss_hot.

## Controller and co-simulation

**vlnggen and SystemVerilog sources.** vlnggen names the library only after an argument ending in `.v`, and ngspice takes `--top-module` as its own option. The build concatenates both sources into `build/rtl/controller_cosim.v` and checks that the library exists, because vlnggen exits 0 when Verilator fails.

**Cosim vectors wider than 31 bits.** ngspice's Verilator shim builds its bit masks with a 32-bit int, so in a 40-bit output bit 35 read 0 and bit 31 read 1. The wrapper splits the outputs into a 19-bit status vector and a 21-bit code vector.
