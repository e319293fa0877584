# Stability test cases

The logs in ss_cold/ are the three deck logs of `signoff sim signoff/akimbo.toml stability --corner ss_cold`, run on the design at 3ea0333 with the extracted core. The kit's resistor model writes one warning line for each rppd whose voltage exceeds its vmax, 850 to 1200 a log. Those whole lines were taken out, and the pieces of them that ngspice wrote into other lines were left as they are.

The run fails the buffer_stability row. Its worst point is VCAP 0.20 V in window 7, with VIN below the window's taps, at 36.04 deg and 234 MHz. At VCAP 0.30 V in window 2, with VIN above the taps, vbuf has 38.52 deg.
