Design failures
===============

Each entry gives what failed, its cause and the fix. Runs are the block benches named, at the corner named, on schematics.

Bias cell
---------

Stuck low after the supply ramp (bias bench, tt)
   The bandgap came up at 0.23 V with about 30 % of its currents. The start-up circuit watched the core node against an NMOS threshold and let go before the HBTs conducted. It now senses a copy of the Q1 collector current and holds the pull-down on the PMOS gates until that current flows.

Reference 0.741 V instead of 0.77 V (bias bench, tt)
   The core amplifier's loads ran at half the current density of the core PMOS, which gave 5.7 mV of systematic offset. The loads now run at the same density.

vforce_hi 0.756 V at the slow corner (bias bench, slow)
   The V/R amplifier's input pair sat in triode for lack of headroom at 1.14 V. The core PMOS and the V/R device were widened for a lower source-gate voltage, and the input pair was widened.

iqvco 4 to 8 % high (bias bench, all corners)
   Channel-length modulation in the feed PMOS and unequal drain voltages in the NMOS mirror. The PMOS copies now use 2 um length, and the qvco sink has its own diode.

Reference 5.5 % high at the fast corner (bias bench, fast)
   The start-up sink (0.3/10 um) was as strong as the sense copy at ff and -40 C, so the start device stayed half on. The sink is now 40 um long.

Apparent 10 to 17 uA of supply current with en low (bias bench, tt)
   Trap ringing on single time points of capacitor currents, not a real current (the operating point gives 11 nA). The bench now averages every current over 200 ns.

Forced vtune settled in 671 ns at the slow corner (bias bench with the filter, slow)
   A 100 uA ladder could not pull the 30 pF C1 node down to vforce_lo fast enough. The ladder now runs at 200 uA, which gives 488 ns.

Divide-by-2
-----------

No division in the first cut (div2 bench, tt)
   Both outputs sat at the same voltage. The clock common mode at 0.6 vdd and narrow clock devices left 0.03 V on the tail and only 0.93 mA flowing, and 340 ohm loads gave too little latch gain. The clock is now biased at 0.91 vdd, the loads are about 600 ohm and the input and cross-coupled pairs are wider.

Balanced start in a noiseless run (div2 bench, tt)
   The symmetric netlist stayed at its balanced point. The bench starts the outputs apart with an initial condition.

False pass of the ratio measure (div2 bench, tt)
   The ratio read 2.000 on 2 mV wiggles. Edges now count only where the differential swing exceeds 0.2 V, and the bench prints that the divider did not toggle otherwise.

Tail current lost at low drain voltage (div2 bench, slow)
   0.2 um tail devices lost 28 % of their current at 0.15 V on the drain. The mirror now uses 0.5 um length at a ratio of 30.

Self-oscillation near 4.9 GHz (div2 bench, tt)
   An early sizing self-oscillated and failed at 5.8 GHz with 0.25 V input. Larger input and cross-coupled pairs and larger loads moved it down.

Lost 7.1 GHz at the slow corner with wider pairs (div2 bench, slow)
   24 and 20 um pairs loaded the latch too much, so the 20 and 16 um pairs were kept.

Output swing collapsed with 3 um clock devices (div2 bench, slow)
   Narrower clock devices cut the input capacitance to 15.3 fF but the slow swing fell to 0.19 V, so they stay at 4 um.
