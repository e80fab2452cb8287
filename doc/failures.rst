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

I/Q buffers
-----------

No rail-to-rail output in the first cut (iqbuf bench, tt)
   Three stages after a 1/2 um input inverter and 19 fF of coupling swung only 0.79 to 1.15 V. At its trip point the input inverter has a gain of 5.5 at low frequency but 0.8 at 6.4 GHz. The input stage is now larger, the chain has five stages, and the first three run near a fanout of one.

Duty cycle of 31 % (iqbuf bench, tt)
   A PMOS to NMOS ratio of 2.5 in the last stages loaded the stage before. Every stage now uses a ratio of 2.

Latch-up of the p and n paths (iqbuf bench, slow)
   Weak cross-coupled inverters between the two paths slowed tt and latched at slow. They were removed.

Input capacitance of 18 fF (iqbuf bench, fast)
   73 fF of coupling capacitance loaded the tank too much. It is now 46 fF, which gives 14.2 fF at tt and 15.6 fF at fast.

Extra shunt feedback and a sixth stage (iqbuf bench, slow)
   Both made the slow corner worse and cost power, so neither was kept.

Delay measure wrapped past one period (iqbuf bench, slow)
   At slow the delay (169 ps) exceeds a period. The bench now follows one edge through each stage.

Wrong slope after a failed first run (iqbuf bench)
   The slope read an empty stored value and printed -1.99e4 ps/V. It now reads the first run's vectors from its own plot, so it fails instead.

CML-to-CMOS slice and divide-by-16
----------------------------------

Ring never recovered from some illegal starts (div16_illegal bench, tt)
   The majority gate hung four gates on the dynamic q3 and q7 nodes, which were left half discharged. Its inputs now come from static signals, and the output latch is stronger.

Skipped clocks, about 19 clocks a period (div16 bench, slow)
   The clock net swung only 0.05 to 0.99 V. The clock driver is now 6/12 um with two fingers.

No operating point (div16 bench, fast)
   The slice and the ring have no stable DC state. Every deck that contains the divider starts the operating point with the clock low by initial conditions on the slice and clock nodes.

Ratio 18 at 3.55 GHz (div16 bench, slow)
   The path from the clock edge through q7 and the majority gate into stage 0 does not fit in 282 ps at 1.14 V and 125 C. Merging the majority into the TSPC input stage, a separate static majority, larger devices and an early inverter for phase 7 were tried and did not close it. Open: 3.2 GHz divides correctly at slow, 3.55 GHz does not.

Illegal-state recovery in 21 clocks (div16_illegal bench, slow)
   The not-phase-0 and phase-3 inputs of the majority gate are too slow at slow for some illegal transitions. The legal cycle never depends on them. Open, and the row ``div16_recovery`` is listed as a miss at the slow corner.

Runt first clock in the illegal-state deck (div16_illegal bench, tt)
   A 0.1 V initial offset on the input nodes gave a runt first pulse that lost one count. The offset is now 0.02 V.

PFD and charge pump
-------------------

Overlap of 356 ps, then too corner-sensitive (pump bench, all corners)
   The first reset path was too slow, and a reset path of gates alone spread 137 to 240 ps across corners. An rhigh resistor into a MOS gate, whose delay stays near 32 ps at every corner, and faster reset gates give 155 to 234 ps.

Complement skew of +17 to -33 ps (pump bench, tt)
   The complement outputs swung with small pass-gate changes. A weak cross-coupled pair (0.5 um) now holds them; a pair as strong as the drivers cut the pulses short.

dn and dnb broke before make (pump bench, slow)
   The fb stage's complement driver was too weak for the NMOS switch gates, which gave -10.5 ps and a negative net charge. It is now 3.5/9 um, which moved the net charge at zero delay from -4.3 to -2.1 fC at tt.

Pump current 10 % high (pump bench, tt)
   The sink diode sat at a different drain voltage from the sinks. The diode now has its own cascode and the DAC uses long channels, which leaves +3.5 %.

Up and down mismatch at vout 0.85 (pump bench, slow)
   An NMOS-input servo amplifier could not pull the source bias low enough, which gave -4.5 %. Level-shifted inputs into a PMOS pair fixed it (0.2 %). Open: at vout 0.35 that amplifier's output device runs out of headroom, which gives 2.6 % at tt and 5.0 % at fast.

Quadrature VCO
--------------

Reference latched with the tails in triode (vco bench, tt)
   The ibias pin sat at -0.2 V. A wide-swing reference and the cascode-bias leg, both fed from ibias, formed a positive-feedback loop. The reference is now a plain PMOS diode with a separately mirrored cascode-bias leg.

Tail current of 4.2 to 4.9 mA a core (vco bench, tt)
   The first PMOS current-density figure had been taken at 1.2 V source-gate voltage. The tail was resized from a new measurement.

Common-mode oscillation near 150 MHz (vco bench, tt)
   With a 2 kohm, 0.5 pF filter on the gate centre tap, the I/Q phase and amplitudes oscillated after about 50 ns. The drain tap now carries 10 pF and the gate-tap filter is 300 ohm, which puts its pole well above the common-mode loop that the tail closes on the drain tap.

28 GHz parasitic mode (vco bench, tt)
   Tying the two centre taps directly let a mode through the winding leakage take over. The same filter as above fixed it.

Frequency drift after start (vco bench, tt)
   A 100 uA varactor bias source recharged the coupling capacitors with a 20 ns time constant, about 15 MHz of drift. It is now a 200 uA, 1.9 kohm source.

Varactor edge off centre (vco bench, tt)
   The C-V edge first sat above 0.8 V, then at 0.4 V. The varactor gate bias now comes from an NMOS diode under an rppd drop, which centres band 7's gain at 310 to 410 MHz/V.

Uneven band steps (vco bench, tt)
   The bit weights came out 1 : 2.15 : 4.46 : 9.11, so the step from band 7 to 8 was 1.45 %. The caps of bits 0, 1 and 3 were resized.

Low amplitude in band 15 (vco bench, slow)
   0.257 V per side, from the switch resistance of the full bank. The switches are 1.5 times wider.

Varactor bias moved by the enable switch (vco bench, tt)
   Its drop moved the varactor bias by 80 mV, so it was widened.

Bias cell start-up held the QVCO off for 60 ns (vco_start bench, tt)
   With the bias cell in place of an ideal current and a 1 ns supply ramp, the bandgap took tens of nanoseconds to start, and the QVCO ran at 15 mA while it settled. The bench now starts at the operating point with the bias cell on, so only the tanks start from rest.

Closed loop
-----------

The loop was closed first with every block behavioural (``benches/standins.sp``), then one block at a time was swapped for its transistors, each step a run of ``benches/loop.py --standin`` at tt on schematics. Every step locked.

.. list-table::
   :header-rows: 1

   * - blocks on transistors
     - lock error, cycles 40 to 45 (ps)
     - power (mW)
     - CPU (min)
   * - filter only
     - 3.5
     - 0.26
     - 2.3
   * - + bias
     - 4.9
     - 0.65
     - 4.8
   * - + both ÷2
     - 4.0
     - 6.2
     - 7.1
   * - + I/Q buffers
     - 6.7
     - 12.7
     - 3.9
   * - + c2c slices and ÷16
     - 5.6
     - 14.1
     - 7.3
   * - + PFD and pump
     - 13.5
     - 15.1
     - 11.8
   * - + QVCO, every block
     - 2.3
     - 28.4
     - 18.2

Lock error of 46.8 ps with every block on transistors (loop bench, tt)
   The preset vtune (0.558 V) came from forced runs counted 6 to 14 ns after the tank started, while the QVCO was still settling. Its frequency falls by about 19 MHz over the next 40 ns, so the loop had to move vtune to 0.62 V, and the 240 ns tail of the filter zero left 39 to 47 ps in cycles 40 to 45. The three forced runs of the lock band now last 30 ns and count from 20 ns, which gives a preset of 0.603 V and 2.3 ps.

No operating point for the whole loop deck (loop bench, slow and fast)
   At tt the deck converged, at slow and fast every gmin and source step failed, ending in NaN at the bias cell's HBTs. The QVCO with the bias cell alone converges at both corners, and so does the loop deck with a behavioural ÷16. The ring's dynamic nodes had no initial state in the loop deck, so they now start in the legal all-zero state, which makes the slow corner converge. Open: the fast corner still finds no operating point. Initial conditions on the ÷2 outputs and the PFD outputs, a node set on the ÷2 outputs, and a smaller gmin did not help.

No operating point for the pump bench with the bias cell (pump bench, tt)
   With two bias cells in place of the bench's PMOS mirror, one for each pump, the operating point failed at tt as well. The pump bench keeps its mirror on rppd for now, and the item is open. The ÷2 bench and the QVCO start bench do run from the bias cell at every corner.

Feedback divider dead at the slow corner (loop bench and divider_chain bench, slow)
   In the loop deck at slow the tank ran but fb never toggled. The ÷2 swings 0.37 V per side at slow, and the c2c slice at the ÷16 input does not toggle on that swing, while its own bench drives it with 0.8 V per side. The ``divider_chain`` bench now drives the ÷2 and ÷16 together from a 0.34 V tank pair and holds the ratio to 32 at every corner. Attempt 1: first inverters twice as wide and the cross-coupled pair at 0.3/0.26 um, which made the slice toggle at slow but counted 34 instead of 32. Open, listed with the row ``divider_chain_ratio``.

Ideal bias currents in two block benches (vco and div2 benches)
   The first QVCO bench fed its ibias pin from an ideal 100 uA source and the first ÷2 bench from an ideal 50 uA source, which stood in for the bias cell. Both benches now take their current from the bias cell, and the ÷2 bench is loaded by a real c2c slice in place of a capacitor estimate.
