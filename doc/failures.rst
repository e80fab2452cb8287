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

Forced C1 settled in 385 ns from hi to mid (force bench, slow at -40 C)
   The first buffered force levels had 4x output mirrors and a shared series gate in front of 10/20 um C1 gates. At 1.14 V and ss cold the mid gate has only 0.57 V of drive, so the gate was near 3 kohm and the buffer added about 1.7 kohm. Each level now has its own transmission gate to C1 (24/48 um) and the output mirrors are 6x for 120 uA of slew, which gives 187 ns. This replaces the 200 uA ladder of the entry above, which now runs at 20 uA behind the buffers.

Buffered force levels 8 to 10 mV inside the ladder taps (bias bench, every corner)
   The buffers' output mirrors run at other drain voltages than their diodes, so hi read 10 mV low and lo 8 mV high, which shrank the trim's gain window from 0.44 to 0.42 V. The taps are centred for these offsets, with the ladder top at 0.80 V, which gives 0.350, 0.570 and 0.789 V at tt.

No operating point at 125 C with mismatch (iq bench, slow, and fast at 125 C and 1.14 V)
   The transient operating point failed on a NaN in the self-heating of the bandgap's HBTs, even with rshunt. At 20 uA a device the self-heating is under 0.1 K, so the three HBTs now have selft=0, which removes the thermal node. The iq bench at fast, 125 C and 1.14 V and the bias bench at slow then run.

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

Divide-by-2 layout
------------------

LVS refused the schematic (div2 configuration, LVS)
   The schematic held the estimated wire loads as cparasitic elements, which no layout can draw. They were removed from cells/div2.sp, since the extraction now gives the wiring of both instances. The wires outside the cell keep their estimates in cells/floqtx.sp.

Metal1 notch at the mirror diode (div2 configuration, DRC)
   The diode's gate contact pad and its drain stripe left a 0.16 um notch in Metal1 against 0.18 um (M1.b). The diode's Metal1 strap now covers the whole pad.

Outputs at 17 to 19 fF (div2 configuration, extraction and bench div2 at every corner, first drawing)
   With the data lanes 1 um apart and the M4 tracks 0.6 um apart, each latch output carried 16.7 to 18.8 fF against the 4 fF estimated, and the slow f_max fell from 9.02 GHz (schematic) to 7.77 GHz. Lanes 2 um apart and tracks 1.3 um apart, with each output pair in like places, give 14.0 to 15.4 fF and 7.86 GHz.

Clock shorted to vss (div2 configuration, LVS)
   Moving the clock lanes out to 5.6 um put the slave's clock_n lane on the M3 lane that ties rbottom to vss, and the master's clock_n lane on the stack of rbias_p. LVS reported clock_p, clock_n and clock_bias unmatched. The vss lane moved out to 16.6 um and the bias resistors in to 3 um.

Tail current 6.8 % high with 12 um tail fingers (operating point of the div2 bench's circuit, tt, extracted)
   Each tail was redrawn as ten fingers of 12 um across its column, with the same 120/0.5 um and the same 4 um diode, to cut the extracted cell from 101 to 61 MOS devices. DRC and LVS were clean and the range deck of 4 ns fell from 19.4 to 17.0 CPU seconds, but each tail carried 1.121 mA against 1.050 mA. The model's narrow-width effect gives a 4 um finger less current per micron than a wider one, so the mirror only holds its ratio with the tail fingers as wide as the diode's. On the schematic the wide fingers add 4.9 % at slow and 9.3 % at fast, and 5 um fingers still add 1.4 % at tt. The tails keep their 4 um fingers.

Kit module not found when two checkouts drew at once (make layout in two clean clones started together)
   One clone's layout/div2.py stopped with via_stack_code.py missing: the kit's PCell loader writes each preprocessed module to the temp folder under a fixed name and removes it after loading, so the other clone's run had removed it. The layout rule now gives the loader a temp folder inside the checkout (build/tmp).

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

No clock at the slow process and -40 C (iqbuf bench, slow at -40 C)
   clk_i_p stayed at 0 V, and the duty cycle was 39.7 % at 27 C. At ss, -40 C and 1.14 V the two thresholds add up to about the supply, so an inverter biased at its trip point has both devices near threshold and a gain below one at 6.4 GHz. The front end is now an rppd-loaded NMOS gain stage self-biased at its own vgs (gain about 3), then split-gate inverters whose gates are AC-coupled and biased from a replica, with a self-biased inverter between them to centre the edges. Four other tries (31 kohm shunt feedback, a DC-coupled gain stage into an inverter, a self-biased inverter straight after the gain stage, split-gate bias pulled toward the stage's own output) stuck low or lost their swing.

Duty cycle of 41.6 % from the smallest tank swing (iqbuf bench, slow)
   The bench drove 0.4 V a side. From 0.34 V, the smallest swing the QVCO gives, the old chain reached only 0.96 V at 125 C. The redesign above gives 47.1 %.

Duty read before the bias points settled (iqbuf bench, slow)
   At cycle 30 the AC-coupled bias nodes were still moving, which read 47.6 % and an output I/Q phase of 14 degrees. The split-gate bias resistors are now about 5 kohm and the bench measures from cycle 60 of 70.

Delay slope off by one period (iqbuf bench, slow)
   The delay in the runs at +-10 mV skipped a cycle and printed -7896 ps/V. The slope now takes the clk_i_p edge shift modulo one period.

Output phase of 1.1 to 10.9 degrees from five single-ended stages (iq bench, slow, eight mismatch samples)
   Each output sliced one tank node alone, and its open-loop bias and slow inner edges turned a few mV of offset into duty and phase errors. The redesign below feeds both tank nodes of a pair to its two paths, drops the resistor-loaded first stage, and adds a duty-cycle corrector on each pair. It still leaves 0.6 to 15.1 degrees over eight samples at the three corners, because the rising and falling lags move together: the error is delay mismatch between the I and Q chains of about 110 ps, which no duty loop removes. Open, and listed.

CML pair as the converter's front end (dcc bench, tt and slow)
   A differential NMOS pair with resistor or PMOS loads, 300 to 800 uA a pair, swung only 0.3 V a side at 6.4 GHz, limited by its tail current over its load capacitance, and the inverters after it have a gain near 1 there. A mirror-loaded pair left its tail in triode at slow. Both were dropped, and the tank drives AC-coupled split-gate stages directly, as its own 0.34 V a side already exceeds what a pair gives within the power budget.

Inverters too slow to regenerate at the slow corner (stage deck, ss at 125 C and 1.14 V)
   A 3/6 um inverter with a fan-out of 1.5, DC-driven by a full 6.4 GHz sine, swung 0.10 to 0.89 V; self-biased and AC-coupled it reached 0.22 to 0.89 V from a 0.6 V amplitude. Only split-gate stages biased well above threshold keep gain there, so the output stage stays split-gate class A, and the slow corner's swing stays short of 90 % (listed).

Duty loop against a quarter of the supply (dcc bench, tt)
   A common loop comparing the averaged pins with vdd/4 settled at 47.4 %, because the class-A stage's rounded edges and unequal levels move the average away from the duty at half the supply, which is the trap the plan's review gave. Through small slicers it settled at 48.0 %, from the slicers' trip 17 mV above half the supply, and at slow it moved the duty further off. The common loop was dropped; the corrector equalises the two pins of each pair, sensed through matched slicers and RCs, and the common duty is the converter's (listed).

Integrator offset of 15 mV (dcc bench, tt)
   The five-transistor integrator sat 0.23 V below its mirror diode, and the drain difference gave an input offset near 15 mV, so the loop stopped with 4.7 % between the pins. The steering pair's reference is now the mirror's own diode, so both mirror halves see the same drain level at balance.

Corrector with no authority at the self-biased stage, and a sign that flips at slow (dcc bench, tt and slow)
   Steering 10 to 40 uA into the self-biased stage's gates moved the duty by under 2 %, and at slow the loop ran away, because a level shift there reaches the AC-coupled output stage only through the shape of the edges. The steering now acts on the output stage's NMOS gates, whose 5.2 kohm bias resistors give a direct and monotonic trim.

Slow corner ringing and drift (dcc bench, slow)
   With more integrator gain or a smaller integrating capacitor the loop rang by up to 10 % at slow, and the held converter itself drifts by 5 % over 20 ns there. The integrator tail is 20 uA into 365 fF with a 14.5 kohm zero. The corrected duty at slow stays 43 to 46 % from the bench's distorted pair (listed).

Power of 6.4 to 6.7 mW against 6 mW (iqbuf bench, tt)
   The output stage's standing current, 0.55 mA an output, dominates. A smaller output stage and half-density output levels met 5.92 mW but swung only 23 to 81 % at slow and 125 C, so the full output stage was kept and the power is listed at 6.74 mW, against 7.7 mW before.

Corrector's steering tail in triode (operating point with the correctors held, tt and slow)
   The steering pair's gates sit on the integrator's mirror diode at 0.41 V, so its 40 uA tail has only 0.11 V across it and runs in triode. It then sinks less than the two 20 uA feeds give, and the 6.6 uA left at each output nmos gate flows into the shared nbias diode: nbias sits 33 mV and the output nmos gates 34 mV above the replica's own level at tt, and the tail's current, and with it that lift, follows vdiff. The built cell keeps this (next entries).

Corrector with a saturated tail (dcc, iqbuf and iq benches, signoff sim while working)
   Five variants were run at the three corners. A 1/4 um mirror diode gave the tail 0.25 V and met 50.0 to 51.0 % at tt, settled in 21.6 ns, but left the integrator's pmos pair 0.01 V at slow, where the pins stopped 2.7 % apart, and without the lift the slow duty in the iqbuf bench rose to 56.7 % against 45 to 55 %. Steering the output pmos gates with the nmos ones, to move the stage's threshold, rang at slow (31 to 52 % between the pins). A 10 kohm degenerated mirror with a four times wider tail kept both the tail and the pair in saturation: 50.34 to 50.63 % at tt, settled in 7.2 ns, and 50.69 to 51.06 % at fast, but at slow the loop wandered between 46.7 and 51.2 % over 120 ns (dcc deck run to 120 ns, outside CI), with 0.5/0.6 um slicers a 100 ns limit cycle from 43 to 59 %, and the iqbuf bench read 58.4 % (125 C) and 57.3 % (-40 C) and the iq bench up to 64.1 % at slow. Setting the tail 27 and 30 uA below the feeds, so that the output nmos gates keep their lift, gave 48.57 to 48.66 and 48.96 to 49.07 % at tt, 42.97 to 44.59 and 43.53 to 45.91 % at slow, 53.3 and 54.8 % in the iqbuf bench at slow and 125 C, and 16.7 and 18.2 degrees of output phase over the slow samples. The pins of a pair now met, but their common duty follows the output stage's nmos level: no lift centres tt and fast and leaves the slow corner's duty at 57 to 58 % in the short iqbuf and iq runs, before the slow corrector settles, and the lift that holds those runs puts tt and slow low. None of the five improved the rows as a whole, so the cell stays as built (listed).

Split-gate levels from a constant-gm reference (iqbuf and dcc benches, tt and slow)
   The replica diode takes its current through a resistor from the supply, so at slow it runs about 27 % below tt, where the power binds (estimated from each corner's supply, diode voltage and resistor corner). With the saturated-tail corrector above and the replica fed six times a constant-gm reference's 13 uA, the buffers took 6.88 mW at tt, swung between 18.2 and 86.4 % of the supply at slow and 125 C, and the iqbuf bench read 57.5 to 58.3 % of duty at slow; the dcc bench gave 50.32 to 50.54 % at tt, 46.68 to 49.39 % at slow and 50.94 to 51.19 % at fast. Neither the power nor the slow corner improved, so it was not kept.

Settling read as met while the duty never entered the band (dcc bench, tt and slow)
   The settling figure took the start of the last cycle outside 49 to 51 %, so a run that ended outside the band read the run's length, 49.95 ns, against 10 us, as met. The bench now gives no settling figure when a pin's last cycle is outside the band, and prints why.

CML-to-CMOS slice and divide-by-16
----------------------------------

Ring never recovered from some illegal starts (div16_illegal bench, tt)
   The majority gate hung four gates on the dynamic q3 and q7 nodes, which were left half discharged. Its inputs now come from static signals, and the output latch is stronger.

Skipped clocks, about 19 clocks a period (div16 bench, slow)
   The clock net swung only 0.05 to 0.99 V. The clock driver is now 6/12 um with two fingers.

No operating point (div16 bench, fast)
   The slice and the ring have no stable DC state. Every deck that contains the divider starts the operating point with the clock low by initial conditions on the slice and clock nodes.

Ratio 18 at 3.55 GHz (div16 bench, slow)
   The path from the clock edge through q7 and the majority gate into stage 0 does not fit in 282 ps at 1.14 V and 125 C. Merging the majority into the TSPC input stage, a separate static majority, larger devices and an early inverter for phase 7 were tried and did not close it. The eight-stage ring was replaced (next entries), and the chain now counts 32 up to 7.2 GHz at slow.

Illegal-state recovery in 21 clocks (div16_illegal bench, slow)
   The not-phase-0 and phase-3 inputs of the majority gate are too slow at slow for some illegal transitions. The legal cycle never depends on them. The eight-stage ring was replaced, and the four-stage counter leaves its illegal cycle in 3 clocks.

Runt first clock in the illegal-state deck (div16_illegal bench, tt)
   A 0.1 V initial offset on the input nodes gave a runt first pulse that lost one count. The offset is now 0.02 V.

Eight-stage ring replaced (div16 and divider_chain benches)
   The eight-stage ring clocked at 3.2 GHz could not meet its timing at slow (the entries above). The ÷16 is now the slice, one TSPC toggle stage at the input rate and a four-stage Johnson counter at half that rate, whose first stage takes the majority of phase 0, not phase 2 and not phase 3. It counts 16 at every corner, 32 with the ÷2 from 5.5 to 7.2 GHz (7.6 GHz at fast), and leaves its illegal cycle in 3 clocks.

Slice cross pair holds its state at the slow corner (divider_chain bench, slow, 7.2 GHz)
   The ÷2 gave 0.31 V peak to peak, the slice's cp swung 0.06 to 0.57 V and fb had no edge. The cross pair was stronger than the second inverters at that swing, and a 0.3/0.26 um pair still held. The first inverters are now twice as wide and the cross pair is minimum width at 0.5 um length. With no cross pair at all the slice ran at 30 % duty and the toggle stage stopped, so a weak pair stays.

Divider chain stops at 7.2 GHz with the extracted divide-by-2 (divider_chain bench, slow at -40 C)
   fb rose once in 22 ns, so every later measure failed. A probed copy of the generated deck showed the extracted divide-by-2 and the ÷16's clock running throughout, while the ÷16's TSPC toggle stage rose only 9 times in the 13 ns after its clock started. The chain counts 32 at 6.8 and 7.0 GHz there and the divide-by-2 alone divides up to 8.73 GHz, which first pointed at the toggle stage (make crossings). The QVCO reaches at most 6.77 GHz at slow and -40 C. The next entry traces the cause to the slice.

Slice start-up stretches the first fb periods (divider_chain bench, slow, 7.2 GHz)
   The first period read 32.09 input cycles and the third 32.00, because the slice's coupling settles with a time constant of 2 to 3 ns. The bench now rounds each period to whole input cycles, prints the leftover as drift, and fails any drift over 0.25.

No gain in the slice at the slow process and -40 C (divider_chain bench, slow at -40 C, 6.4 and 7.2 GHz)
   The slice's inputs swung 0.28 V and it never flipped, so fb had no edge, while 5.5 GHz still counted 32. With Vtn+Vtp near 1.14 V the self-biased inverters sat near threshold with a gain of about one at 3.6 GHz. A 0.15/1 um cross pair with 1.5/3 um second inverters let the latch toggle at 6 % duty, and the counter did not run. An NMOS differential preamp now drives the coupling capacitors, DC-coupled to the ÷2 outputs, with 4 kohm rppd loads and a tail from an rppd-fed diode. The chain counts 32 at 5.5, 6.4 and 7.2 GHz at slow and -40 C, at 5.5 and 7.2 GHz at every corner, and at 7.6 GHz at fast and at fast, 125 C and 1.14 V. The slice draws about 0.37 mA more at fast, and its input capacitance rises from 6.3 to 8.1 fF a side.

Divider chain below the QVCO's top with ss transistors and bcs passives (divider_chain bench, ss with bcs at -40 C and 1.14 V)
   The QVCO reaches 7.37 GHz in band 0 there, while the chain counts 32 at 7.0 GHz and gives no fb edge at 7.2 and 7.74 GHz. The earlier entry blamed the toggle stage, but the toggle stage and its two clock inverters, fed from a clean 50 % clock with 30 ps edges at that point, divide correctly at 3.9, 4.5 and 5 GHz and hold for an input duty of 40 to 60 %. The limit is the slice: its second inverters have a gain under one at 3.7 to 3.9 GHz, clk_slice never swings rail to rail and settles at 58 to 71 % duty, the clock inverters turn that into 77 to 94 % or a runt, and the weak cross pair drifts for 20 to 30 ns from its start. Clock inverter sizes from 0.6/3 and 3/3 um to 1.5/3 and 3/6 um, a wider toggle input latch and a toggle at 0.5 to 0.6 of its size, slice output ratios from 1.1 to 4, 1.5/3 um second inverters, the cross pair at 1 um length or removed, and the preamp at 1.5 and 2 times its current with lower loads each moved the duty between 20 and 90 % and none passed at 7.8 GHz. A rebalanced clock pair (0.8/2.5 and 2.5/3.5 um) counted 32 at 7.2 GHz at the slow process and -40 C but not at 7.4 GHz with bcs passives. None was kept. A second CML gain stage or a CML first divide-by-2 inside the divide-by-16 would change the divider's input load and every run that holds it, and is not built. Listed.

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
   An NMOS-input servo amplifier could not pull the source bias low enough, which gave -4.5 %. Level-shifted inputs into a PMOS pair fixed it (0.2 %). With the bias cell in place of the bench's mirror the low end is worse (the entries below).

Pump bench on the bias cell (pump bench, every corner)
   The bench is now a command that runs a static-current deck and a charge deck, each with one bias cell as in the IP. With rshunt both converge at every corner and at both crossings. Zero net charge comes from three runs of feedback delay (zero, a probe at -q/Icp, then a secant step).

Static phase error of 33.7 ps under mismatch (pump bench, fast)
   Fast samples 5 and 6 needed fb 30.5 and 33.7 ps early for zero net charge. The pump's up/down mismatch at trim 11 spread with a sigma of 2.7 to 3.8 % against its 3 % budget, because the replica, sink diode and sources were 2.5 to 60 um2 at 0.5 um length. Fixed by the rail-to-rail servo and the 2 um sinks (entry below).

Up and down mismatch at low vout and trim 0 (pump bench, every corner)
   Trim 0 at vout 0.35 V gave 22.6 % at tt. Below about 0.6 V the up current stayed flat while the down current fell, because the servo's level-shifted inputs sat near ground and it stopped tracking. Fixed by the rail-to-rail servo (entry below).

PFD overlap outside 150 to 250 ps at the crossings (pump bench, slow at -40 C and fast at 125 C and 1.14 V)
   The overlap was 281.7 and 149.5 ps. A copy of the charge deck with the reset resistor shorted showed that the gates give only 61 to 106 ps, and that the rhigh RC spread from 73 to 195 ps with its negative tempco and wide corners (the first entry of this section took it as about 32 ps). The delay is now an rppd RC (0.5/5.9 um) into a larger reset inverter, and the reset loop's gates are twice as wide. This gives 188.6 ps (tt), 224.7 (slow), 157.9 (fast), 240.0 (slow, -40 C) and 166.1 ps (fast, 125 C, 1.14 V) with the pump mismatch unchanged (signoff sim pump with --samples 0 at each point), and 17.7, 19.0 and 15.0 ps of static phase error over eight samples at tt, slow and fast (signoff sim pump at each corner).

Trim code 0 current at the slow process and -40 C (pump bench, slow at -40 C)
   Code 0 gave 72 uA against about 160 uA at the other points, while codes 11 and 31 were in line. The cause was not traced. With the rail-to-rail servo below, code 0 gives 157.9 uA there (make pump-crossings settings).

Rail-to-rail servo for the up/down mismatch (pump bench, every corner and both crossings)
   The servo now sums an NMOS and a PMOS input pair into one output and sees out through a 50 ns RC, the dump node is held by the same arrangement with a class A output, and the sinks, the replica sink and the sink diode are 2 um long. The worst mismatch over vout 0.35 to 0.85 V reads 0.25 % at tt, 0.53 % at slow and 0.09 % at fast in place of 22.5, 13.9 and 32.7 %, and the eight fast samples give a static phase error of 0.4 to 14.7 ps in place of up to 33.7 ps (signoff sim pump at each corner, and with samples at fast). The nominal static phase error rises from -0.9 to 9.9 ps at tt and from 4.4 to 11.3 ps at slow, because the pump now delivers 3.3 to 4.1 fC less each cycle at zero fb delay while its static mismatch is under 0.1 %. That dynamic term is not traced. The pump's area estimate grows from 7,137 to 13,006 um2. At the crossings the mismatch is 0.15 % (slow, -40 C) and 0.78 % (fast, 125 C, 1.14 V), with 18.0 and 3.8 ps of static phase error.

Charge of 3.1 to 3.9 fC a cycle at zero fb delay (pump bench, every corner)
   At vout 0.57 V the switch pairs have little overdrive, so where the complementary gates crossed near mid-rail both switches of a pair were off, and the source and sink nodes jumped at every edge. The last inverters of each PFD stage now have their own sizes, skewed so that up and upb cross under the PMOS switches' threshold and dn and dnb over the NMOS one. The two skews tilt the charge in opposite ways at slow and fast and are balanced against each other, so the drives are make-before-break only in part (at tt the up pair crosses at 0.30 V on the start edge but 0.47 V on the end edge, against a threshold near 0.33 V). With the sinks as scaled below, the charge at zero delay reads -0.05, +0.09 and -0.19 fC, and the nominal static phase error 0.13, 0.28 and 0.49 ps at tt, slow and fast, in place of -3.53, -3.94 and -3.14 fC and 9.6, 11.1 and 8.3 ps (signoff sim pump --samples 0 at each corner). Before that scaling the worst of eight samples was 12.95, 15.69 and 9.37 ps in place of 17.7, 19.0 and 15.0 ps. At the slow process and -40 C the charge is -0.63 fC and the static phase error 1.9 ps, and at the fast process, 125 C and 1.14 V +1.41 fC and 4.0 ps (signoff sim pump --samples 0 with --at, before the scaling). Under mismatch the charge at zero delay still reaches 3.4 to 4.9 fC, worst in sample 6 at every corner, which is not traced.

Switch drivers as one shared cell (pump bench, tt)
   The output stages were moved into one driver cell for both pairs, with each output switch on its true path, so that the up and down pairs had identical drivers. The larger skewed drivers loaded the held node and the split inverter, their edges slowed to 60 to 75 ps, and the down window came out 36 to 46 ps longer than the up window, which gave -20 to -25 fC at zero delay. Skewing each stage's own last inverters was kept instead, so the up pair's output switch is still driven from the complement path and the down pair's from the true path.

Switch drivers skewed too far (pump bench, tt)
   Last inverters at 6/4 um for the up pair and 2/12 um for the down pair moved the crossings to 0.25 and 1.0 V and gave +4.7 fC at zero delay with 155 ps of overlap. The crossings only need to clear each pair's own threshold, and more skew stretches the two windows unevenly.

Reset delay against the charge slope (pump bench, tt and fast)
   The skewed up edge narrowed the overlap to under 150 ps at fast, so the reset rppd was lengthened. At 7.1 um the charge slope at tt fell from 362 to 332 uA, and 6.8 um was kept, which gives 181.8, 215.3 and 153.7 ps at tt, slow and fast. The charge slope still fell to 339.8, 312.3 and 370.2 uA from 367.9, 356.3 and 387.7 uA, and falls with the driver skew too. The cause is not traced. At tt the blocks command then read 4.41 MHz of loop bandwidth, so the main and replica sinks are now 8.5 and 4.25 times the sink diode in place of 8 and 4, with the sources widened alike, which gives 356.2, 331.2 and 392.8 uA (signoff sim pump --samples 0 at each corner).

Pump noise of 50 pA/rtHz at 1 MHz, mostly the replica's (pump noise deck, tt)
   .noise with both switches on put 41 pA/rtHz on the replica's source and 23 on its sink, which the servo copied into the main pump with the mirror ratio of 8, and 14 on the up source, mostly flicker at 0.5 um. The replica is now half the main pump and both sources are 1 um long. With the sinks as scaled above, the noise at 1 MHz reads 23.4, 23.0 and 23.9 pA/rtHz at tt, slow and fast, and 24.9 pA/rtHz at the fast process, 125 C and 1.14 V before the scaling. The replica's source gives 13.9, its sink 11.3 and the up source 9.8 pA/rtHz at tt. The pump takes 134 to 178 uA more before the scaling. The worst mismatch over vout 0.35 to 0.85 V rises at slow from 0.53 to 1.47 %, and read 2.76 % in one sample before the scaling, probably from the longer sources' headroom at 1.14 V, which is not traced. It is 0.12 % at tt and 0.05 % at fast.

Static phase error understated by equal input buffers (pump bench, every corner)
   The bench drove ref and fb each through a kit sg13g2_buf_4, while in the top level fb comes from the ÷16's 1.5/3 um inverter, whose edge is slower. The PFD's input stage pulls its clock node down through two 2 um NMOS in series against a 4 um PMOS, so it switches well above mid-supply and takes a slower edge later. The bench now drives ref through 50 ohm and a kit buffer and fb through a copy of the ÷16's three output stages, each with its wire and one kit inverter input of control-block load, and reads the skew at the PFD pins. The worst static phase error over eight samples is 17.4, 23.3 and 12.1 ps at tt, slow and fast in place of 5.53, 7.07 and 4.51 ps, and the charge at zero skew 2.84, 3.93 and 1.94 fC at nominal in place of 0.05 to 0.19 fC (pump bench at each corner with eight samples, clean-clone CI run of commit 77d12ed). The specification's row holds, so the circuit is unchanged, and the own row of the charge at zero skew is listed.

Static phase error of 31.3 ps at slow under mismatch (pump bench, slow)
   With ref_clk and fb driven as in the top level, forty samples at slow spread from 0.001 to 31.339 ps, sample 39 over 25 ps, around a mean of about 12 ps with fb ahead (signoff sim pump --corner slow --samples 64, where sample 55 read 25.464 ps too; the project's eight ended at 23.34 ps). Most of the error was the input stages', not mismatch: a stage's series NMOS clock input switches well above mid-supply, and fb's edge from the ÷16's 1.5/3 um inverter (107 ps from 10 to 90 % at slow) is slower than the kit buffer's ref edge (76 ps). Copies of the pump bench's offset deck with the drive and the PFD alone showed the stages taking fb 11.1, 7.8 and 5.3 ps later than the pins' skew at slow, tt and fast. Each input now passes the same two-inverter buffer of its own before its stage, a 3/0.5 um first inverter and a 0.75/1.5 um second, so that both stages take their clock from like edges. The first inverter's delay still follows the pin's edge, and the buffers take fb 5.0, 3.5 and 2.3 ps later. A weaker first PMOS (0.3 um, 1 um long) or a 0.5 um first NMOS took 5.6 to 9.6 ps at slow, and larger first inverters gained nothing, because their input capacitance slows the pins' edges. The nominal static phase error is 3.46, 5.43 and 1.87 ps at tt, slow and fast in place of 8.22, 12.04 and 5.34 ps, the charge at zero skew 1.235, 1.805 and 0.745 fC in place of 2.843, 3.934 and 1.940 fC, and the PFD overlap 182.9, 217.1 and 154.3 ps in place of 186.7, 222.7 and 156.7 ps (signoff sim pump --samples 0 at each corner). At slow the forty samples now read 0.036 to 20.883 ps, mean -5.5 ps and standard deviation 7.6 ps (signoff sim pump --corner slow --samples 40); the buffers' devices change every sample's mismatch draw, so a sample number names a different draw than before. The own row static_phase_error_slow_samples keeps the forty samples at slow. In the clean-clone CI run of commit 6bf0069 the worst of eight samples is 7.70, 12.15 and 7.16 ps at tt, slow and fast in place of 17.44, 23.34 and 12.07 ps, and the forty at slow 20.88 ps. Over the same three corners the reference spur reads -89.4, -81.4 and -75.1 dBc, the loop bandwidth 4.48, 5.14 and 4.55 MHz with 65.3, 60.9 and 63.5 degrees of phase margin, the lock error 2.48, 8.25 and 3.58 ps in place of 1.85, 7.21 and 3.09 ps, the model agreement 3.03, 5.61 and 6.23 % in place of 3.27, 5.66 and 5.32 %, the power 30.67 mW and loop_vco_offset 3.89, 1.82 and 4.04 MHz, as before. Sample 21 of the former circuit found no operating point under source stepping alone, and a pump deck whose operating point fails so now runs again in ngspice's own order.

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
   Its drop moved the varactor bias by 80 mV, so it was widened. The varactor bias no longer flows through that switch (next entries).

Bias cell start-up held the QVCO off for 60 ns (vco_start bench, tt)
   With the bias cell in place of an ideal current and a 1 ns supply ramp, the bandgap took tens of nanoseconds to start, and the QVCO ran at 15 mA while it settled. The bench now starts at the operating point with the bias cell on, so only the tanks start from rest.

Frequency drift after start, second round (vco_start bench, tt)
   At a constant vtune the QVCO ran 17 MHz fast from 10 to 20 ns after its start (band 3, 0.57 V). The drain tap falls about 0.17 V as the tank starts, and the coupling caps pass that step to the varactor gates and the bank switch nodes, which recharged through 5 kohm from a 2 kohm source and through 50 kohm, with a time constant near 15 ns. The varactor bias is now a 400 uA drop across 1.1 kohm above each core's drain tap, so it follows the tap. The gate resistors are 2.5 kohm and the bank resistors scale from 50 kohm for bit 0 to 10 kohm for bit 3. This gives 0.48 MHz at tt and 0.17 MHz at slow for 0.66 mW.

Settling offset of 1.29 MHz at the fast corner (vco_start bench, fast)
   The varactor bias undershoots by 4 mV and creeps back with about 8 ns, and the bit-3 switch nodes recover with about 4 ns. Open, and listed with the row qvco_settling.

Cascode gate still charging 20 ns after the start (vco_start bench, fast)
   A probed run of the fast deck showed the cascode gate bias pcas at 0.19 V at 8 ns, 0.25 V at 12 ns and 0.287 V only at 20 ns, because 50 uA charges the gates of both 176-finger cascodes and of the varactor bias cascodes. As pcas rose, the varactor bias current rose with it and vvar_i dipped 22 mV and came back, which is the creep above. The cascode bias now runs at 200 uA with its diodes four times as wide, so pcas holds its level within 1 mV from 12 ns and the frequency from 14 to 20 ns lies within 0.5 MHz of its level at 55 ns. The row reads 0.59 MHz at tt, 0.47 MHz at slow and 0.37 MHz at fast (signoff sim vco_start at each corner), for about 0.19 mW more.

Range bench counted bank bits before they switched on (vco bench, tt)
   The first range bench stepped through all bands in one transient with 3 ns after each change. A bit that turns on waits more than 10 ns for its switch nodes, so bands 4, 8 and 12 read 100 to 600 MHz high and the overlap read -48 MHz. Each band now starts from its own operating point with a kick on the tank.

Band probe reads the start-up frequency (iq bench, tt and slow)
   A 2.8 ns probe reads 50 to 100 MHz above the settled frequency, so the I/Q bench took band 8 at tt where band 7 is nearer, and at slow ran at 6.28 to 6.61 GHz in bands 1, 2 and 5. Each run now starts the tanks, tap filters, varactor gates and bank switch nodes at their running levels through initial conditions, with the tank and varactor levels read from the run before, and the probes read from 3 to 4.5 ns. The settled probe at slow reads band 3 at 6.4327 GHz against 6.4330 GHz in the main run, and every sample at every corner now runs in the band nearest 6.4 GHz (tt 6.391 to 6.410 GHz, slow 6.427 to 6.435 GHz, fast 6.378 to 6.399 GHz, schematic QVCO, extracted divide-by-2). Moving to band 3 raised the worst slow sample from 1.320 to 1.539 degrees, and where the band did not change the figures agree within 0.02 degree. A tank kick of 0.04 V made the slow probes read 11 MHz high and pick band 4, so the kick stays 0.02 V.

I/Q error of 2.07 degrees in one mismatch sample (iq bench, tt)
   Sample 8 of 8 read 2.07 degrees against 2 on an earlier form of the bench, which held band 7 and ran 14 ns. Mismatch on the core's tank caps, varactors, cross pair and coupling pair alone gave under 0.1 degree, so the tails, the bank switches, the bias or the loads carried the rest, and it was not found. The bench as it stands (band chosen by two probes, 10 ns) reads at most 1.04 degrees at tt, 1.75 at slow and 0.71 at fast over eight samples each.

Output clocks 17 to 43 degrees from quadrature under mismatch (iq bench, slow)
   In three of eight slow samples clk_i_p against clk_q_p read 17 to 43 degrees while the tanks were within 1.05 degrees. The I/Q buffer slices under mismatch at 125 C and 1.14 V carry it. Open, and listed.

Output I/Q phase spread from threshold mismatch (iq bench, slow)
   Over eight slow mismatch samples at a band near 6.4 GHz the output clocks were 1.7 to 10.6 degrees from quadrature while the tanks were within 1.8 degrees. Runs with mismatch in one stage at a time (iqbuf bench, slow, four seeds) put most of the spread on the split-gate second stage, the DC-coupled third stage and the output stage, where NMOS threshold offsets act on the slowest edges. Stages 2 and 3 at twice the width with 7 um coupling capacitors gave 0.7 to 7.5 degrees (0.7 to 3.9 degrees between differential crossings) for 1.0 mA more at tt, and an AC-coupled, self-biased third stage gave 83.0 to 95.2 degrees and 59 % duty. Neither was kept, since the first still misses 2 degrees and takes the buffers further over their power budget. The static current is mostly the output stage's bias overlap (0.56 mA a slice) and the first stage (0.34 mA a slice).

Band re-pick from the main run (iq bench, slow)
   Repeating a main run that lands more than half a band step from 6.4 GHz at the band its own frequency points to put every slow sample at 6.36 to 6.44 GHz, but made a repeated sample take about 70 % longer, about 90 CPU minutes more over the sign-off's 24 samples. It was not kept while CI runs over its aim, and the band probe stays listed.

Output-clock check voided the tank figure (iq bench, slow, sample 4)
   In one sign-off run the output clocks of sample 4 did not come in quadrature order, and the deck reported that as an error, so the row had no figure there although the tanks read 1.75 degrees. The output clocks hold no row, so the deck now prints out_quadrature_order = 0 for them and keeps the tank figure.

Tank phase read before it settled (iq bench, slow, with the extracted divide-by-2)
   With the extracted divide-by-2 the slow corner's band 7 runs at 6.15 GHz, and the 2.8 ns probe no longer held eight rising edges after 1.5 ns, so seven of eight slow samples skipped the probes and ran band 7. Their tank phase still drifted 1.7 to 10 degrees between the two halves of the 5.5 to 10 ns window, and two samples read 2.29 and 2.47 degrees against 2. The probes then ran 3.2 ns and the phase was read from 9.5 ns in a 15 ns run. The eight slow samples then drift at most 0.22 degree and read 0.22 to 1.29 degrees (``signoff sim signoff/floqtx.toml iq --corner slow``).

Tanks ring into quadrature for 6 to 8 ns (iq and vco benches, every corner)
   A start at the running levels removes the frequency creep (2 MHz from 10 to 30 ns at tt) but not the tanks' pull into quadrature, which rings with a period near 2 ns for 6 to 8 ns whatever the start. The I/Q bench reads phase from 8 ns, within 0.005 degree of the settled phase at tt, and the range bench counts from 6 ns, within 1 MHz. At slow the output clocks still ring by 0.5 degree between 8 and 12 ns.

Operating points spent in failing gmin steps (vco, iq and pump benches, slow and fast)
   At slow, Newton and both gmin steppings failed before source stepping converged, which took 24 of the 30 CPU seconds of each range-bench operating point, and at fast and -40 C 51 of the 90 s of the pump's current sweeps. These decks now go straight to source stepping (gminsteps=0), with the same figures.

Lock-point drift from -40 to 125 C (vco_start bench, each process at its lock band, vtune 0.57 V)
   The QVCO runs 11.6 MHz slower at 125 C than at -40 C at tt (band 7), 9.3 MHz at slow (band 3) and 23.1 MHz at fast (band 12). With the worst drift taken at every band, the fine range of each band in the range bench of the clean-clone sign-off run of commit bbfeab3 (99.5 to 214.9 MHz) holds the larger step beside it plus twice the drift by at least 7 MHz, at slow band 2. The fine range therefore needs no fifth bank bit.

No start at the slow process and -40 C in a noiseless run (vco_start bench, slow at -40 C, band 3)
   The deck starts the tanks from rest on 0.1 fF of capacitive asymmetry, which acts only while its nodes move, so at this crossing band 3 stayed balanced for 80 ns and every measure failed, while band 7 started in 13.4 ns. The asymmetry's far side now takes one kit inverter edge at 100 ps, about 0.1 fC into each tank, and band 3 starts in 3.8 ns. Copies with the asymmetry either way grew alike and settled with q lagging i. The rows read 89.996, 89.999 and 89.996 degrees and 0.614, 0.466 and 0.382 MHz at tt, slow and fast (signoff sim vco_start at each corner), against 90 degrees and 0.593, 0.4725 and 0.3743 MHz with the still far side in the clean-clone sign-off run of commit a64529b.

Settling offset of 1.09 MHz at the slow lock band (vco_start bench, slow at -40 C, band 3)
   With the start edge, band 3 starts 3.8 ns into the run and reads 1.093 MHz against the 1 MHz of the row. Band 7 at the same crossing reads 0.833 MHz, and band 12 at the fast process, 125 C and 1.14 V reads 0.362 MHz (make crossings). The cause is not traced. Open, and listed.

Supply pushing split into its terms (pushing deck, slow, band 3)
   A scratch deck of the blocks command's pushing measure (frequency at vdd and 50 mV under, with the force ladder's vtune shift removed) read -45.0 MHz/V at slow, +8.1 at tt and +19.7 at fast. Copies with one node held by a source showed the terms at slow: vvar -125 MHz/V, the bank's off level (bitb at vdd) +30 MHz/V and the tail current +47 MHz/V. They cancel in part, so fixing one term alone shows the others. The tail term has two causes. The bias cell's iqvco sink moves 0.83 % for 50 mV on its drain, which follows vdd through the QVCO's reference diode, and the cascode gate pcas sits near 0.19 V at slow with its sink in triode, so it follows vdd at only 0.39 V/V.

Varactor bias from an NMOS diode on the drain tap (pushing deck, slow and tt)
   A long NMOS diode from vvar to the drain tap, fed from a low-density PMOS copy, with the band inverters on the drain tap, cut vvar's supply slope from 0.38 to 0.05 V/V and removed the bank term. Pushing went from -45 to +27 MHz/V at slow and from +8 to +50 MHz/V at tt, because the varactor term had been cancelling the tail term. The diode also set the gates 20 to 60 mV lower, which moved the lock band 15 to 21 MHz down. Not kept.

Weak-inversion sink for the cascode gate (pushing deck, every corner)
   A long weak-inversion sink for pcas from its own low-density diode raised its supply tracking to about 0.65 V/V and brought slow to +16 MHz/V, but tt and fast read +33 and +48 MHz/V. With the tail gates held against vdd fast read +2 MHz/V, so the tail current was the main term left. Not kept.

Longer or wider iqvco sink (bias cell operating points, slow)
   The sink and its diode at four times the width moved 1.1 % for 50 mV, and at twice the length 0.70 %. At slow the QVCO's pin sits at 0.44 V at 1.09 V, which leaves little room for a cascode under the reference diode. Not kept.

Pushing within 15 MHz/V but a creeping start (pushing deck and vco_start bench, every corner)
   The combination of a cascoded iqvco sink with its gate lifted by a resistor, the weak-inversion pcas sink at half the density, a varactor bias of an NMOS diode and a series rppd above the drain tap, the band inverters on vvar and the fixed tank capacitors trimmed by 1.2 % read -5.2, +9.6 and +13.6 MHz/V at slow, tt and fast, with the band within 5 MHz, Kvco within 7.4 % and the swing within 4 % of the committed cell. The frequency then crept 1.14 to 1.71 MHz after the start against the 1 MHz of qvco_settling (signoff sim vco_start at each corner), and twice the cascode-gate current gave 1.41 MHz at tt. The cause is not traced, and the diode-resistor node on vvar and the new sink cascode are the first suspects. The change was not kept, so supply_jitter stays a listed miss at slow. The pin current still moved 0.57 % for 50 mV, and pcas followed vdd at 0.73 V/V.

Supply jitter of 5.07 ps at slow with the quieter pump (blocks command, slow)
   The pushing is unchanged at -48.3 MHz/V, while the loop at slow now runs at 4.90 MHz and 61.0 degrees in place of 5.56 MHz and 67.2 degrees, with the pump's lower charge slope and the QVCO's load in c3. The row takes only the pushing and the loop gain, so it reads 5.07 ps in place of 4.42 ps (clean-clone sign-off run of commit d77c98e against that of commit a64529b). It stays listed, with the QVCO's pushing as its cause.

Varactor bias on the force ladder (bias cell operating points, slow)
   A diode of the varactors' type on the buffered low force level moved vvar 129 mV/V at slow. The ladder's reference copy sits at 0.80 V with 0.34 V across it at 1.14 V, about the 0.29 V overdrive of every copy of the bandgap's PMOS gate, so the ladder follows the supply (vforce_mid 84 mV/V at slow), and the diode's 42 uA pushed the low buffer's output from 0.35 to 0.41 V. An OTA that held the ladder's middle or low tap to a 0.57 or 0.35 V reference left its PMOS pair and tail out of saturation and the ladder moving 45 mV/V at slow and 470 mV/V at fast. The ladder was left as it was, and vvar now sits on its own drop of 400 uA of the bandgap current in about 1 kohm, which the supply cannot move.

Diode feed with 0.23 V of headroom (bias cell operating points, slow)
   vvar near 0.86 V leaves its feed 0.23 V at 1.09 V. A copy of the bandgap's PMOS gate is in triode there, and mirrors of a cascoded sink moved the diode's current 36 %/V at 80/1 um, 54 %/V at 160/4 um and 25 %/V at 640/2 um. With the drop carrying ten times the diode's current and the diode 12 um wide near threshold, vvar moves 11, -4 and -10 mV/V at slow, tt and fast (operating points) and 2, -9 and -13 mV/V in the running QVCO (pushing deck).

QVCO sink cascode in triode (pushing deck, slow)
   With its gate 0.15 V above a diode (0.78 V) the cascode under the QVCO's pin had 0.09 V across it, and the pin current still moved. With the gate at one diode (0.63 V) and the sink and its diode at a quarter of the density, the pin current moves -0.11 % for 50 mV at slow and +0.12 % at fast.

Tail against its reference in triode (pushing deck, slow)
   The reference is a replica of one tail with its cascode, so pcas drops out of the ratio, but the tail's 0.26 V at slow left both devices near triode, where the cascodes' drain-induced shift (the reference's drain follows vdd, the tail's sits at the tank's tap) moved the ratio 0.5 % for 50 mV. Cascodes of 0.26 um read 13.3 MHz/V against 11.8. A cascode-gate diode of half the width puts pcas at 0.11 V, the tails at 0.37 V, and the pushing at 9.7, 5.9 and 5.8 MHz/V at slow, tt and fast (pushing deck at band 3, 7 and 12, vforce_mid).

Start dip of the ground-referenced varactor bias (vco_start bench, every corner)
   The tank's common level falls about 0.17 V as it starts, and the varactors' coupling caps (2.9 pF in all) pass that to vvar. With a 1.9 pF filter cap and 50 kohm vvar dipped 65 mV and recovered with 0.25 us, so the frequency crept 1.21 MHz at slow against the 1 MHz of qvco_settling. With 4.4 pF and 100 kohm the dip is 47 mV and it recovers with 0.75 us, so vvar moves 0.1 mV between the two counts at slow, and the row reads 0.51, 0.77 and 0.80 MHz at slow, tt and fast (signoff sim vco_start at each corner). A probed run at slow (vvar, the sink cascode's gate and drain, pcas, the bank nodes, the tap and a tail's source, 16 to 26 ns against 60 to 70 ns) shows what still moves: the off bank level (bb3) 41 mV and a bit-3 switch node 44 mV, as the weak band inverter on the mid force level settles, and each core's varactor node 3.3 mV; the sink cascode, pcas and the tails move under 0.1 mV. Band PMOS four times as wide hold the off level at the mid force level, but the bank nodes then recharge through their resistors after the common-level drop, and the row read 0.78, 1.55 and 2.21 MHz, so the kit inverters were kept. In the product the filter is shorted by the one-shot while the tank starts, and the vvar_start bench reads vvar within 1.9 to 2.4 mV of its final level when the first window opens, with the tanks held balanced.

Supply pushing split into its terms, second build (pushing deck, every corner)
   Each term is the change of the pushing when its node is held by a source at its own level, at the lock band and vforce_mid. In MHz/V at slow, tt and fast (totals 9.7, 5.9 and 5.8): the bank's off level +3.9, +0.4 and 0; the I/Q buffers' supply -4.4, -6.1 and -7.2; the dividers' supply +1.0, +2.3 and +1.8; the QVCO pin current +2.5, -2.5 and -7.1; vvar -1.7, +3.2 and +4.8; the on bank switches' gate level -5.1, +2.7 and +6.2. What is left, +13.5, +5.9 and +7.4, is inside the QVCO's tail and reference. The buffers' term comes from their split-gate levels and gain following vdd, the on switches' term from their gate drive at vdd. The terms over 5 MHz/V are listed.

I/Q phase of 2.16 degrees in one slow sample (iq bench, slow, clean-clone CI of commit 8bf4eac, and mismatch groups of that sample)
   With the supply-immune QVCO the tanks are 2.162 degrees from quadrature in slow mismatch sample 1, the other seven slow samples within 2 degrees, against 1.28 degrees worst at slow before. tt reads 1.80 and fast 1.46 degrees worst, against 0.99 and 0.76 before. The cause was traced by rerunning that sample's deck with the kit's mismatch switched off (mm_ok=0) on one group of devices at a time, which leaves every other device's draw unchanged: without mismatch anywhere the tanks read 89.98 degrees, without it in the two tails and their cascodes 90.39, and without it in any one group of the cores (switch pairs, coupling pairs, varactors, bank switches, capacitors) or in the dividers and buffers 87.6 to 88.4. The tails' current mismatch set the two tanks' common levels 10.7 mV apart (0.503 and 0.492 V), which moves the cores' device capacitances apart. Both cascodes now drain into one centre-tap net, a wire between the two drain windings' taps, so the common levels are one. Sample 1 then reads 90.11 degrees, and the eight slow samples 0.01 to 0.44 degrees from quadrature (signoff sim iq --corner slow, eight samples, schematic), with at most 0.42 degrees at tt and 0.43 at fast in the clean-clone CI run of commit f37a15f. Longer tails (0.5 um at the same W/L) gave 1.51 degrees and longer cascodes (0.26 um) 2.17 degrees, so neither was kept.

Varactor bias through a follower (vco_start bench, tt)
   To return the varactor gates' charge faster than the vvar filter does, a five-transistor follower of the filtered level, on a 200 uA tail mirrored from the cascode-gate branch, drove vvar_i and vvar_q. With 8 um loads its input device sat at 66 mV from drain to source and the follower gave 0.807 V for 0.861 V; with 64 um loads it gave 0.852 V. The start was slower than without it: in 5 ns windows from the start the tank ran 47.4, 23.7, 13.8, 7.9 and 4.4 MHz above its settled frequency, against 26.6, 5.1, 1.3 and 0.3 MHz with the gates on the filter. The gates' charge still passes their 2.5 kOhm resistors and vvar_i's 2.5 kOhm from a source of about 0.7 kOhm, a time constant near 8 ns, where the filter's 4.4 pF takes it at once and gives it back over a microsecond. Not kept (copies of the vco bench with 5 ns probe windows, signoff sim vco_start --corner tt, schematic).

Start creep over the bands and at the crossings (make tuning and vco_start at the crossings)
   The own row qvco_settling holds the QVCO's start at band 7 and vtune 0.57 V, where it reads 0.51 to 0.80 MHz at the corners. Over the tuning sweep at tt the frequency from 14 to 23 ns stands 1.24 to 1.73 MHz above that from 60 to 69 ns in bands 8 to 15 at 0.35 and 0.57 V and 1.38 to 2.28 MHz in bands 0 to 3 at 0.79 V, 20 of 48 points over 1 MHz (make tuning on commit fc74a74, schematic). At the four crossings' lock bands it reads 1.01 to 2.00 MHz, against 0.36 to 1.09 MHz with the QVCO before its supply-immune bias (make build/crossings/POINT/vco_start_lock.out). The probed start at slow shows the cause: the tanks' common level falls by 115 mV as they start, the coupling caps pass that to the varactor gates and on to the 100 kOhm filter of vvar, and the gates sit about 6 mV low in the early window while the off bank levels sit 11 to 12 mV low. No fix is built, and both findings are listed.

Closed loop
-----------

The loop was closed first with every block behavioural, then one block at a time was swapped for its transistors, each step a run of the loop bench at tt on schematics with the remaining blocks as stand-ins. Every step locked. Those stand-ins have since been replaced by the settling run's oscillator and dividers.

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
   At tt the deck converged, at slow and fast every gmin and source step failed, ending in NaN at the bias cell's HBTs. The QVCO with the bias cell alone converges at both corners, and so does the loop deck with a behavioural ÷16. The ring's dynamic nodes had no initial state in the loop deck, so they now start in the legal all-zero state, which makes the slow corner converge. At fast, initial conditions on the ÷2 and PFD outputs, a node set and a smaller gmin did not help. The NaN came from the self-heating of the bias cell's HBTs, and with rshunt=1e9 on every run the loop deck's operating point converges at tt, slow and fast.

No operating point for the pump bench with the bias cell (pump bench, tt, first loop)
   With two bias cells in place of the bench's PMOS mirror, one for each pump, the operating point failed at tt as well. The pump bench keeps its mirror on rppd for now, and the item is open. The ÷2 bench and the QVCO start bench do run from the bias cell at every corner.

Feedback divider dead at the slow corner (loop bench and divider_chain bench, slow)
   In the loop deck at slow the tank ran but fb never toggled. The ÷2 swings 0.37 V per side at slow, and the c2c slice at the ÷16 input does not toggle on that swing, while its own bench drives it with 0.8 V per side. The ``divider_chain`` bench now drives the ÷2 and ÷16 together from a 0.34 V tank pair and holds the ratio to 32 at every corner. Attempt 1: first inverters twice as wide and the cross-coupled pair at 0.3/0.26 um, which made the slice toggle at slow but counted 34 instead of 32. The slice now has an NMOS preamp (see the ÷16 entries), and the chain counts 32 at slow.

Ideal bias currents in two block benches (vco and div2 benches)
   The first QVCO bench fed its ibias pin from an ideal 100 uA source and the first ÷2 bench from an ideal 50 uA source, which stood in for the bias cell. Both benches now take their current from the bias cell, and the ÷2 bench is loaded by a real c2c slice in place of a capacitor estimate.

Model 24 to 56 % off the transistor loop (loop bench, tt and slow)
   The model settled near -20 ps at slow while the transistors settled near +5 ps. It took the pump mismatch as the worst of trim 0 and 31 (8 to 12 %, from trim 0) where the loop runs at trim 10 or 11. It also started at the forced runs' frequency at the preset vtune, while in the loop run the VCO ran about 3 MHz slower there, as the loop's settled vtune (9 mV higher at slow) shows. The model now takes the mismatch at the preset code and starts with the curve's offset between the preset and the settled vtune taken out. Recomputed on the same transistor runs, the model is within 8.5 % (tt) and 9.5 % (slow) of the initial error.

CI over its two-hour limit (clean-clone CI)
   The floqtx sign-off took 8822 s, so CI did not finish within its 7200 s. Every command bench ran its simulations one after another, and the loop bench spent 62 to 70 minutes a corner, 10 in a band search of four to five 14 ns runs, 15 in three 30 ns forced runs and 35 in the 45-cycle transient. The loop bench only starts once the range, I/Q and pump mismatch benches ahead of it have taken their share of the cores, which took 24 minutes. The band searches now run each step together with the two steps that could follow it (two rounds of three runs), the loop's search runs last 10 ns, the forced runs and the range bench's bands run side by side, the blocks command's VCO runs start from a kick and last 22 ns, and CI runs the two configurations side by side with half as many jobs again as cores. The blocks command then took 10.4 minutes of wall time at slow in place of 21 (signoff sim blocks --corner slow, with three workers).

Lock point from 22 ns forced runs (loop bench, tt and fast)
   Forced runs of 22 ns counted from 12 ns put the preset 3 to 6 mV above the settled lock point, because the QVCO still drifts by about 1 MHz after that. With 40 cycles the filter's tail then left 7.55 ps at tt (40 points a tank cycle) and 20.45 ps at fast (50 points), against 4.57 and 16.77 ps with 30 ns runs and 45 cycles. The forced runs are back at 30 ns counted from 20 ns, run side by side, and the loop runs 45 cycles at 50 points a tank cycle.

Loop bench still late in the sign-off (clean-clone CI of commit aa242a5)
   With the changes above the run was stopped after 63 minutes, because it could not finish within the working session. The loop bench's jobs start only after the range, I/Q and pump mismatch benches ahead of it in the row order, about 214 CPU minutes, and they started at 43 minutes. With 12 jobs and the range bench's four workers a corner, the machine ran at a load of 20 to 30 on 8 cores, and each 30 ns forced run took 10 minutes in place of 5. The divide-by-2's configuration now runs at a lower priority, so that floqtx takes the cores first. A loop bench at 40 points a tank cycle took 42.6 minutes at tt in place of about 47, but gave 6.0 ps and 14.8 % of model error where 50 points gave 4.6 ps and 9.9 % (signoff sim loop --corner tt, with the 200 uA cascode bias), and at fast 17.5 ps and 18.8 % against 16.8 ps and 17.1 % (48.3 minutes), which leaves too little of the 20 %. The loop bench stays at 50 points. No whole sign-off run of these settings has finished yet.

CI failed at 7024 s (clean-clone CI of commit 0cb0bbb)
   The floqtx sign-off took 7017 s, and its loop bench's 45-cycle transients and the fault's reruns of the blocks command filled its last hour. The divide-by-2's configuration ran beside it at the lower priority, where its DRC took 599 s (8 to 24 s in earlier runs) and its f_max search at tt had not finished at the 30-minute time-out, so its spec check failed and CI with it. Both configurations now run at the same priority, and the loop bench runs as two runs (the entry below).

CI of 6633 s with the loop in two runs (clean-clone CI of commit a64529b)
   The floqtx sign-off took 6622 s, 5358 s of them in its rows and 1263 s in its faults, and the divide-by-2's 1729 s ran beside it. The loop bench's jobs started 31 minutes in and took 46 to 52 minutes each under a load of 15 to 24 on 8 cores, against 25 to 31 minutes alone, and the fault reruns of the blocks command took 21 minutes with most cores idle. CI now finishes within its two-hour limit, with about 9 minutes to spare, and stays well over its 30-minute aim (listed).

CI of 2881 s after the faster benches (clean-clone CI of commit a0d7646)
   CI took 3354 s for commit d77c98e, with 532 s of faults spent rerunning the blocks command at every corner for the trim-width fault. That fault now fails an own row of a short pump bench (pump_trim, 1.4 to 4.1 CPU minutes a corner), and the faults take 216 s. The loop's settling runs now start beside its transistor run, taking the pump, the PFD overlap and the reference buffer's delay from their own decks, and one bench's runs share at most three slots. The iq, range and pump runs start at their running levels and go straight to source stepping. CI then took 2881 s. The loop bench still started 10 minutes in, behind the iq and pump samples of the locked row order, and ran 31 to 34 wall minutes a corner under the full load. The loop bench, the blocks command and the range bench alone took 110, 67 and 55 CPU minutes over the three corners under that load, 29 minutes of the 8 cores before any sample bench, so the 40-minute limit needs less simulation, not better packing. The run of commit 49e8b20, which differs only in how the command benches read signoff's environment, took 3090 s. Listed.

Deck times that were wall time (plain decks, every corner)
   The plain decks printed ngspice's "Total analysis time" as their CPU time and had no wall time. Two runs of one 9 s transient on a shared core each printed 9.3 s of analysis time against 3.6 s of user CPU, so that figure is wall time, and ngspice has no keyword for its own CPU time. Every plain deck now calls benches/usage.sh from its control section, which reads the ngspice process's CPU and start time from /proc and prints cpu_minutes and wall_minutes (the lpf bench at tt printed 0.003 and 0.006, signoff sim lpf --corner tt). A short test runs a 1 us transient through it against the CPU and wall time seen from the calling process.

Loop bench as two runs (loop bench, tt)
   The 45-cycle transient on transistors took about 35 minutes a corner, and ten transistor cycles alone cannot show lock at slow, where cycles 6 to 10 of the earlier run still read up to 32.2 ps from the 50 ps start. The bench now makes the specification's two runs from the same presets and the same 50 ps error. Ten reference cycles on transistors must count 32 tank cycles in every fb period (own rows loop_count_low and loop_count_high) and correct towards zero (own row loop_correction), and they give the model comparison, the power and the PFD overlap. A 45-cycle settling run then has the oscillator and dividers behavioural, a ÷32 phase integrator on the forced runs' quadratic plus the VCO offset that the transistor run shows over cycles 6 to 10, with kit buffers on its outputs and every other block on transistors, and its cycles 40 to 45 give the lock error. At tt the bench took 25.3 minutes of wall time and 43.6 CPU minutes on three cores and gave 32 cycles in every period, a correction of 34.2 ps, 7.35 % of model error, 31.17 mW and a lock error of 0.42 ps (signoff sim loop --corner tt). A settling run with a 25 ps step limit in place of 10 ps took 285 s against 293 s and moved its errors by up to 0.4 ps, so the step stays at 10 ps. The bring-up stand-ins of the loop's first closing were replaced by the settling run's oscillator and dividers.

Model 19.4 % off the transistor run at fast with the rail-to-rail pump (loop bench, fast)
   With the new pump the transistor run fell from 50 to 7.9 ps in ten cycles while the model reached -0.6 ps, because the model took its pump current and mismatch from static currents. The pump's charge against the fb delay rises by less than its static current (407 against 475 uA at fast, 369 against 408 uA at tt), and at zero delay it leaves 3.3 to 4.1 fC a cycle, which the static mismatch of under 0.1 % does not show. The loop bench and the blocks command now run the pump bench's charge deck at the preset code at zero and 10 ps of fb delay, and the model takes the slope as its current and the charge at zero delay as its mismatch. Recomputed on the same transistor run, the model is within 5.3 % of the initial error at fast.

Lock error of 21.6 ps at slow with the rail-to-rail pump (loop bench, slow)
   The settling run holds 21.6 ps over cycles 40 to 45 at slow (band 3, trim 10, vtune 0.49 V) and 12.4 ps at tt (clean-clone sign-off run of commit a64529b), against 5.0 and 4.6 ps in the 45-cycle transistor runs with the former pump (clean-clone sign-off run of commit bbfeab3). The new pump leaves 3.3 to 4.1 fC a cycle at zero fb delay, which the loop cancels with a static phase error of this size. The row is met with 3.4 ps to spare at slow, and the source of the charge is not traced.

VCO offset of 1.6 to 1.9 MHz over the first five cycles (loop bench, every corner)
   Against the forced runs' curve at its mean vtune, the tank in the transistor run falls cycle by cycle from 4.1 to 0.25 MHz at tt and from 2.6 to 1.1 MHz at fast, because the reference starts 3 to 4 ns after the tank while the forced runs count from 20 ns. At slow it holds near -2.6 MHz from the second cycle. There the preset vtune (0.488 V) lies between the forced points at 0.35 and 0.57 V, where the three-point quadratic can be off by that much. The figures come from the bench's own offset measure applied to the stored transistor runs of the clean-clone sign-off run of commit a64529b. A reference started about 15 ns later would bring tt under 1 MHz but not slow or fast, so the row is listed. The next entry records the first attempt.

QVCO started at its running levels (loop bench forced-run deck, tt, band 7)
   To shorten the 30 ns forced runs and take out the start drift, the slow nodes were preset. Against a 30 ns run that settles at 6.39978 GHz, the 5 to 10 ns window read +2.6 MHz from the operating point as now, +3.4 MHz with the slow nodes at their 25 to 30 ns means and a small kick (vtune pushed +30 mV), +2.9 MHz with the tanks kicked to full swing (+21 mV), and -7.3 MHz with the varactor gates at their rest level. The loop deck with the presets gave 2.40 MHz over its first five cycles against 1.70 MHz. The varactors hold a different average charge at full swing than at rest for the same gate voltage, so a start from rest pushes vtune, and the start from the operating point partly cancels this because the tank's common-mode drop pulls the gates down at the same time. The largest slow node is the varactor gate bias, which rises 6.7 mV from 5 to 30 ns as it follows the drain tap while the bank switch nodes recover (5 to 8 ns), which at -346 MHz/V is 2.3 of the 2.6 MHz. Not kept, and the forced runs stay 30 ns. A bank bias that recovers faster, or a varactor bias that does not follow the slow part of the drain tap, needs the QVCO cell.

Varactor bias started above its diode level by its start drop (loop bench, slow)
   The forced runs and the loop run started vvar, vvar_i, vvar_q and every varactor gate node 45.1 mV above their operating points, which is how far vvar falls over 20 to 30 ns of a run from rest at the lock band (band 4) and the middle force level, so that the bias network landed within 2.6 mV of its diode level after the tanks' common level fell by 115 mV. Copies of the loop bench's decks with vtune held by a source at 0.730 and 0.750 V ran 4.3 and 3.2 MHz above the quadratic through the three forced points over 20 to 30 ns, because the tuning curve flattens towards the high force level faster than a quadratic, and 0.65 and 0.46 MHz faster again over the first five cycles (4 to 29 ns). In that early window the varactor gates sit 6.1 to 6.4 mV below their later level while they share the drop with the vvar filter through their 2.5 kohm resistors, which gives +1.0 MHz at the varactor bias sensitivity of 157 MHz/V, and the off bank levels, 11 to 12 mV low, take back about 0.5 MHz. Between the two windows vvar moves 4.1 to 4.2 mV, the tanks' common level 0.9 mV, pcas 0.04 mV and the tails 0.002 mA. With the lift the lock point moved from 0.730 to 0.760 V and trim from 21 to 15, and the row read 1.39 MHz against 3.58 MHz, of which 0.91 MHz is the quadratic's error at the loop's mean vtune of 0.778 V and 0.52 MHz the same relaxation of the gates, with a lock error of 7.65 ps against 5.10 ps and the model 12.95 % against 12.11 % off (signoff sim loop at slow, schematic, 42.4 against 33.5 CPU minutes). The lift lowers the offset only by moving the lock point nearer the high force level and leaves the gates' relaxation in place, so it was not kept.

Lock point preset from the forced runs' quadratic (loop bench, slow)
   The loop started about 3 MHz off its lock point because its preset came from the quadratic through the three forced points, which runs below the tuning curve between the middle and high force levels. A held run now follows the forced runs at their quadratic's lock point, with the force path open, the reference and fb held low and vtune, C1 and the pump output preset, so that the filter alone holds vtune. fb is held because its first edge would otherwise leave the pump draining vtune, which fell from 0.73 to 0.2 V within 3 ns in the transistor run's start run. At slow (band 4) the held run read 6.40428 GHz at 0.7304 V, 4.26 MHz above the quadratic, with vtune drifting 0.74 mV over 20 to 30 ns, and the quadratic through the middle forced point, the held point and the high forced point moved the lock point from 0.730 to 0.709 V, the gain from 231.5 to 213.2 MHz/V and trim from 21 to 23. The row read 0.56 MHz against 3.58 MHz, with a lock error of 3.85 ps against 5.10 ps, the model 13.02 % against 12.11 % off and 24.89 against 24.81 mW (signoff sim loop at slow, schematic, 41.2 against 33.5 CPU minutes). What remains is close to the 0.52 MHz that the varactor gates' relaxation over the first cycles gives. At tt and fast the same bench read 2.26 and 2.40 MHz and 24.5 and 25.1 % of model error. The held run was not kept, because holding fb low puts an ideal source on the net between the divide-by-16 and the PFD, which no bench may do, and the forced runs stay the curve. A held point that the product's own force path or a closed loop gives is not built.

Lock error of 29.8 ps from a late reference (loop bench, slow, make loop-late)
   From a reference 50 ps behind the feedback the settling run holds 22.4 ps (tt), 29.8 ps (slow) and 16.3 ps (fast) over cycles 40 to 45, against 12.4, 21.6 and 6.6 ps from 50 ps ahead in the clean-clone sign-off run of commit a64529b. The pump's 3.3 to 4.1 fC a cycle at zero fb delay pulls the lock point the same way as a late start, so the two add here where they cancel in part from an early start. The model is 25.6 %, 24.4 % and 18.5 % off the transistor run, because its VCO runs at a constant offset while the tank in the first cycles still runs up to 4 MHz fast, which helps an early start and slows a late one. These runs had the rhigh reset delay and the filter's c3 alone in the model. Open, and listed.

Lock read from a loop still settling (loop bench, every corner)
   The slowest closed-loop pole has a time constant of about 200 ns at tt, 260 ns at slow and 150 ns at fast, so the 45-cycle settling run ended after about one time constant, and its lock figure at slow (21.6 ps from an early start, 29.8 ps from a late one) was half transient. The settling runs now start from the model's settled vtune and C1, with the reference 20 ps early and 20 ps late side by side, and run as many cycles as the model needs for its own transient to stay under 1 ps from both starts. The behavioural oscillator carries the QVCO's load on vtune measured in the same bench. With the pump as it stood during the change, tt took 85 cycles and read 15.8 ps early and 16.8 ps late, and slow took 101 cycles and read 20.5 and 21.4 ps (signoff sim loop at each corner). With the make-before-break drives and the scaled sinks the model asks for 68, 69 and 67 cycles, and the lock error reads 6.8, 6.6 and 5.2 ps at tt, slow and fast, the late start being the worse at every corner (loop bench of the clean-clone sign-off run of commit d77c98e). Each settling run took 3.4 to 3.6 CPU minutes there.

Both start signs' model runs under one name (loop bench, tt model parameters)
   The early and late model runs wrote their parameters, tuning and log under one tag, because the tag was taken from the loop variable after the list of calls was built. The two runs overwrote each other's files while they ran side by side. Each call now binds its own name.

Settled offset of 5.3 and 6.8 ps from the stand-in's fb buffer (loop bench settling runs, tt)
   The settling runs ended 5.3 ps (early start) and 6.8 ps (late start) off at tt, while the pump bench's charge deck at the loop's vout (0.580 V) and trim (11) gives -0.05 fC at zero fb delay against a slope of 348 uA, a static phase error of 0.15 ps. With a 0 V source in series with each pump output, the settling runs' pump delivered -0.18 to -0.20 fC (early) and +0.40 to +0.44 fC (late) a cycle over the last five cycles, so both runs were still closing on a point near 6.0 ps, and the lock figure, the worse of the two, carries about 0.8 ps of that transient. In those cycles dn left the PFD 9.0 to 10.5 ps ahead of up, which brackets the 10.1 ps of the pump bench's deck at its zero-charge delay, so the pump and the PFD's outputs behave alike in both decks and the difference lies in the PFD's input stages. dn followed fb by 269.3 ps in the settling run against 275.8 ps in the transistor run of the same presets, because the stand-in drove fb through a kit buffer where the ÷16 drives it through its own 1.5/3 um inverter, while up followed ref_clk by 285.1 and 284.7 ps. The settling run therefore settled about 7 ps later than the transistor loop would. The stand-in now drives fb through a copy of the ÷16's two fb inverters, and dn follows fb by 276.0 ps. The settling runs then end at -1.70 ps (early) and -0.23 ps (late), both closing on about -0.9 ps, about 1 ps from the model's 0.15 ps, and the lock figure reads 1.70 ps in place of 6.8 ps, with every other figure of the bench unchanged (signoff sim loop --corner tt, 34.9 CPU minutes). The slow and fast corners have not been run with the new stand-in.

   The pump bench reads its own deck rightly, but up follows ref there by 279.3 ps, since its ref carries an 8 fF wire estimate where the loop deck's ref_clk also clocks the logic's four phase samplers. The same charge deck with the four sampler clocks on ref in place of the wire gives -2.83 fC with fb 2.26 ps ahead of ref at the pins and -0.72 fC with fb 3.75 ps behind, so its zero-charge point moves from 0.15 to 5.8 ps. In the loop deck with the former stand-in, clocking the samplers from a kit buffer of their own moved the settled point from about 6.0 to about -3.5 ps. The PFD's input stages take 270 to 285 ps to their outputs, so a few fF on an input move the settled point by picoseconds, and the loop's static offset depends on the load that the logic's clock tree puts on ref_clk. That is a matter for the top level, for example a buffer of its own for the PFD's input. Forty cycles of the charge deck hold the charge at zero delay within 0.01 fC from the third cycle on, so the deck's single-cycle window is not the cause. Runs: copies of the loop bench's settling runs with the sense sources, on the presets of ``make freq-step CORNER=tt``, and copies of the pump bench's charge deck at 0.580 V and trim 11, tt, schematic cells with the extracted ÷2.

Model 28.4 % (tt), 47.7 % (slow) and 16.5 % (fast) off the transistor loop after a 5 MHz frequency step (make freq-step)
   ``make freq-step`` runs the loop bench's transistor deck with vtune, C1 and the pump output 5 MHz / Kvco above the lock point (14.3 mV at tt, 13.7 mV at slow, 14.0 mV at fast) and the reference on the first feedback edge for 20 reference cycles, and the model from the same start with the VCO offset that the transistor run shows over its last five cycles. At tt (band 7, trim 11) the error reaches -8.6 ps after one reference cycle and peaks at -27.4 ps at cycle 10, while the model reaches -4.0 ps and peaks at -23.9 ps at cycle 15. At slow (band 3, trim 10) the transistors reach -6.8 ps and peak at -13.1 ps at cycle 9, and the model -1.4 ps and -9.3 ps at cycle 15. At fast (band 12, trim 11) the transistors reach -7.5 ps and peak at -30.1 ps at cycle 11, and the model -4.9 ps and -28.5 ps at cycle 15. The largest difference is 7.8 ps at tt and 6.2 ps at slow, both at cycle 5, and 5.0 ps at fast at cycle 6, which is 28.4 %, 47.7 % and 16.5 % of the transistor run's peak, and the first reference cycle makes 4.5, 5.4 and 2.6 ps of it. One cycle of a 5 MHz offset is 3.9 ps, so the first cycle carries the QVCO's start transient on top of the step, as the row loop_vco_offset shows (1.9, -2.5 and 2.4 MHz over the first five cycles). At slow the tank runs 3.3 MHz below the forced runs' curve in the last five cycles, so the model, which takes that offset, starts only 1.7 MHz above its lock point. Each run took 27.5 (tt), 28.1 (slow) and 38.8 (fast) CPU minutes, 10.8, 10.7 and 12.9 of them in the transistor run (``make freq-step`` at each corner, slow with one simulation at a time and the others with two, schematic cells with the extracted ÷2). The figures hold for the present QVCO, whose cell is being redesigned to start its slow nodes at their running levels, and must be repeated on the new cell. Open.

Model agreement lost with the supply-immune QVCO (loop bench, tt and fast, clean-clone CI of commit 8bf4eac)
   With the supply-immune QVCO the model is 26.0 % (tt) and 26.1 % (fast) off the transistor run, against 6.0 and 2.3 % before, while slow reads 12.1 %. The transistor run's tank runs 3.8 and 5.5 MHz off the forced runs' curve over its first five cycles. With the curve corrected at the lock point by a held run it still ran 2.3 and 2.4 MHz off over the first five cycles and within 0.5 MHz over the last five, and the model stayed 24.5 and 25.1 % off. The model runs at the last five cycles' offset throughout, and 2.3 MHz over 25 ns moves the fb edge by about 9 ps, 18 % of the 50 ps start. The cause is the QVCO's start from rest in the loop deck: the varactor gates recover from the tanks' common-level drop through the vvar filter, and the varactors' charge pushes vtune as the tanks reach full swing. A varactor bias that recovers within a reference cycle was not found (section Quadrature VCO, varactor bias through a follower), and the start at running charge in the entry after the next takes the row back within its limit.

Tanks kicked to full swing at the start (loop bench, tt)
   To shorten the QVCO's start transient for the model comparison, the loop bench's decks started the i tank 0.3 V apart a side in place of 5 mV, near its running swing. The band search's 7 ns runs then chose band 0, and the forced runs in band 0 read 6.864, 6.369 and 6.418 GHz at 0.35, 0.57 and 0.79 V, which no tuning curve gives, so the bench stopped on a negative gain (signoff sim loop at tt on commit 5961ce9 with the kick changed, schematic, not kept). Why a start that large gives those counts is not traced, and the kick stays at 5 mV.

QVCO started at its running charge (loop bench, tt and fast)
   The loop deck's forced runs and its transistor run started the QVCO at the operating point, where the tanks' common level sits 0.150 V above its running level at tt (0.616 against 0.466 V in band 7). As the tanks start, the coupling caps pass that drop to the varactor gates and on into the vvar filter, which fell 58 mV and gives it back through 100 kOhm over about a microsecond, and the bank caps pass a share of it to the switch nodes. In a copy of the forced-run deck at the middle force level (schematic cells with the extracted ÷2) the tank ran 17.0, 11.2, 5.8, 3.8 and 1.4 MHz above its 22 to 30 ns frequency in 2.5 ns windows from 2 ns, and that frequency stood 18.7 MHz above the one with vvar at its level. The decks now start those caps at their running charge. The varactor gates start at vvar plus the drop that the band search's run of the lock band reads, vvar, vvar_i and vvar_q start at their operating point, and each bank switch node starts 0.3 (switch on) or 0.8 (off) of the drop above its operating point, the shares that the copy showed. The same copy then ran 3.0, 3.4, 2.1, 2.2 and 0.9 MHz above its late frequency, what is left being the gates' charge that leaks through their resistors while the tanks grow. A 20 mV kick in place of 5 mV gave 3.9, 1.9, 1.6, 1.4 and 0.9 MHz and was not kept. Leaving the bank nodes at rest looked flatter over the first 17 ns only because their slow rise cancels the gates' relaxation there, so it was not kept either. In the loop bench the model is then 2.36 % (tt) and 5.51 % (fast) off the transistor run, against 25.96 and 26.14 %, with lock errors of 1.885 and 2.883 ps. The tank runs 3.885 and 4.041 MHz above the forced runs' curve over the first five cycles and 3.123 and 3.547 MHz over the last five, so loop_vco_offset stays listed. The lock point is 0.635 V at tt and 0.688 V at fast, with VCO gains of 351.1 and 364.5 MHz/V and trims of 11 and 10 (signoff sim loop at tt and at fast, schematic cells with the extracted ÷2). In the clean-clone CI run of commit f37a15f the same figures came back at tt and fast, and slow read 5.95 % (12.11 % before), a lock error of 7.26 ps and 1.824 and 1.660 MHz over the first and last five cycles, at 0.753 V in band 4 with trim 15.

CI over 40 minutes (clean-clone CI runs, and the loop and blocks commands at tt on a quiet machine)
   The loop bench took 31.9 CPU minutes at tt on a quiet machine against 48.7 in the clean-clone CI run of commit f37a15f, and the blocks command 20.9 against 30.9, so a full machine costs each run about half as much again. Of the loop's 31.9 minutes the three 30 ns forced runs take 9.6, the two settling runs 7.7, the ten-cycle transistor run 5.2 and the six 7 ns search runs 5.7. Of the blocks command's 20.9 minutes its nine 22 ns QVCO runs take 14.0 and the kicked runs 3.9 (each command's own run list, signoff sim loop and blocks --corner tt on commit a27bbee with the run lists added, extracted ÷2). Twelve copies of one 4 ns deck of the range bench side by side on the 8 cores took 22 to 26 CPU seconds each, four took 18 to 24 (run by hand), so running more jobs than cores costs little. What was tried:

   - The settling runs' largest step went from 10 to 20 ps. On the tt settling deck of the loop bench (schematic blocks around the behavioural oscillator, run by hand at 10, 20 and 40 ps) the last five cycles moved by 0.02 ps and the run took 22 % less CPU, and 40 ps let one cycle jump by 0.25 ps. Kept.
   - The blocks command's search read every band over 12 to 22 ns. Its steps now read 3 to 7 ns, which runs 2 to 15 MHz high by band, and the last two bands run whole for the choice, which then picks the same band (signoff sim blocks --corner slow while working, and every corner in the clean-clone CI run of commit 533d4a0, extracted ÷2). Kept.
   - The range bench counting from 4 ns in place of 6 ns: at slow the bands 13 to 15 ring with a 2 ns period, 60 MHz at 3 ns and still 9 MHz at 7 ns, so a 2 ns count must start late (1 ns windows of the range bench's stored runs, extracted ÷2, clean-clone CI run of commit f37a15f). Not kept.
   - The search of the blocks command at 7 ns throughout: the 3 to 7 ns window of its stored 22 ns runs reads 2 to 15 MHz high by band, and at slow it would choose band 4, where the whole runs choose band 3 (31 against 43 MHz off; extracted ÷2, clean-clone CI run of commit f37a15f). Not kept.
   - The divide-by-2's tails in wider fingers (Divide-by-2 layout). Not kept.

   With the two kept, the clean-clone CI run of commit 533d4a0 took 3596 s against 4056 s, with 409.4 CPU minutes of benches against 467.4, and the blocks command chose the same band at every corner. The loop bench, the blocks command and the range bench still hold two thirds of CI's simulation, and the two commands each characterise the QVCO near the lock band on their own. CI stays over its limit and is listed.

QVCO characterised from an unsettled start (blocks command, every corner)
   The blocks command counted its QVCO runs over 12 to 22 ns from the operating point. As the tanks start, their common level falls 0.146 V (0.612 to 0.466 V at tt), and through the coupling caps it pulls the varactor bias down to 0.79 V and the bank's off level to 0.48 V, against 0.85 and 0.567 V running. Those nodes creep back over tens of nanoseconds, so the counts read about 15 MHz high at tt and were still falling, and the pushing read between two such runs was a snapshot of the creep. The runs now start the tanks at their running level, read from a 5 ns run at band 7 for each supply, and count from 5 to 8.5 ns, where the centre tap stays within 0.2 mV of its start. At tt the lock point moved from 0.575 to 0.623 V, near the transistor loop's 0.635 V, the VCO gain there from 328.9 to 340.6 MHz/V and the trim from 12 to 11 (signoff sim blocks --corner tt while working, extracted ÷2).

   The same start on the loop bench's forced and search runs read the lock point at 0.623 V and the VCO offset over the first five transistor cycles at 0.214 MHz at tt, against 3.885 MHz. At slow the transistor run, which starts at its running charge, then began 8.291 MHz off the curve, its correction read -10.123 ps and the model agreed to 17.68 % (signoff sim loop --corner slow while working). One start for the forced and the transistor runs is not built, and the loop keeps its 30 ns forced runs (loop_vco_offset stays listed).

CI over two hours on two cores (clean-clone CI runs, and single benches while working)
   CI must land within 7200 s on a machine of two cores. The clean-clone CI run of commit 732efc1 printed 767 CPU minutes on a loaded 8-core machine that runs the loop bench's 7 ns search deck 1.8 times slower than the one of the runs above, and its loop, blocks and range benches ran into their time-outs. What was done, each checked at tt against the same decks of the earlier run (signoff sim BENCH --corner tt while working):

   - The ÷2 is simulated from Magic's netlist with its parallel fingers merged (``layout/merge_fingers.py``, through the cell's ``extracted`` key). A range deck took about 40 CPU seconds against 63 with the same frequency to 0.001 MHz. Merged into one device with ng fingers, the kit model gave a ÷2 that divided to 11.44 GHz against 9.08 GHz, so the merged device is the mean finger with m. Kept.
   - KLU took 7 to 22 % off the transients, but with it a band-12 QVCO deck of the blocks command at fast failed its source stepping and hung in the transient's operating point, and a pump charge deck gave NaN in the bias cell's mirror. Not kept.
   - The blocks command starts its QVCO runs settled (the entry above), searches one band at a time, reads the ripple over 10 cycles in place of 16 and the kicked runs at 100 steps a cycle over half a cycle, which moved the VCO's share of jitter by under 0.0001 ps. Kept.
   - The loop bench runs one settling run, from the reference 20 ps early, which ended further from zero than the late one at every corner, and reads the ripple over 10 cycles. Kept. Its forced runs from the settled start (the entry above). Not kept.
   - A pump bench sample runs only what the sampled row reads (the offset, the two charge runs and the currents at the lock point), and the nominal run everything: the corner went from 18.0 to 8.5 CPU minutes at tt with every sample's static phase error the same to 0.001 ps. A 25 ps step with a fine grid around the edge took a third of the CPU but moved one sample by 0.2 ps. Not kept.
   - The trim bench's 64 pump operating points run in one deck (5.0 against 1.9 CPU minutes at tt), the ÷2's search steps 1 GHz and halves six times onto the same 1/64 GHz grid (26.4 against 10.7 CPU minutes over the three corners, the same trials and f_max on Magic's netlist), the divider chain runs five fb periods in place of six, the I/Q buffer bench 100 steps a cycle, the corrector bench 50, and the flow one thread, whose layout and slacks came out the same. Kept.
   - Counting the range bench after a vtune step within one run left it 6.2 MHz off 7 to 8 ns after the step, and stepping bands within one run rang by 5 to 20 MHz. Not kept.
   - Starting the iq bench's window earlier is not possible: its correctors are still moving at 30 ns (listed with the iq output rows).

   The clean-clone CI run of commit 77d12ed then took 3743 s and 436.8 CPU minutes on the same loaded 8-core machine, with the loop bench at 43.0, 41.6 and 54.0 CPU minutes (75.2, 73.8 and 92.5 before), the blocks command at 15.5, 15.1 and 20.5 (46.3 and 42.4 at tt and slow before) and the range bench at 24.8, 23.4 and 26.4. That is still about 220 minutes on two cores, and CI stays listed (ci_time). With the merged netlist the ÷2 reads 9.0625 GHz at tt against 9.078 GHz, one step of the search's grid, and the iq bench's output rows moved within their listed misses (1.0 to 4.9, 0.5 to 11.3 and 0.5 to 4.6 degrees).

Logic and model
---------------

Trim chooser of about 8000 cells (logic synthesis)
   The first cp_trim compared all 32 codes with 32 multipliers in one cycle. It now finds the code by a five-step successive approximation with one multiplier and a rounding step, and the whole logic is about 4000 cells.

23 unknown outputs in the reset test (logic bench, Icarus)
   rst_n was given 0 in its declaration, which makes no edge, so the asynchronous reset never fired before the first clock. The test now drives rst_n from unknown to 0 at 0.5 ns, as a reset arrives on silicon.

Phase sweep could not catch a Gray-count unwrap (logic bench)
   At a fixed phase every sample falls inside the Gray counter's clock-to-Q gap alike, so the windows still summed to 512. The reference now carries 3 ps rms of jitter from a fixed seed, and a meter that unwraps from the Gray count then reads 504 to 520 at -400 ps.

Short divider stops end on loss of lock (logic bench)
   Stops of 0.2 us leave more than half of a window advancing, so the window was valid but far off and the restart cause was loss of lock. Since the rule on three reference cycles without a Gray advance, such a stop ends with the stopped cause, and the case requires it.

Short divider stop read as on frequency (logic bench, short_stop cases)
   A frozen Johnson code reads as exactly on frequency, so a 0.25 us stop inside band 7's search window counted 1027 in place of 1031 and the search kept band 7 (39 MHz off) over band 8. A 0.2 us stop across a window boundary while locked left both windows near 512 and lock high. A window is now also invalid after three reference cycles in a row with no Gray advance, counted across window boundaries. The search then picks band 8 after one restart, and lock falls 0.135 us after the locked stop.

Lock held through a reference stop (logic bench, reference_stop cases)
   Every flop ran on ref_clk or the 50 MHz clock made from it, so with the reference stopped 2 us after lock, lock stayed high for the whole gap while vtune fell. A watchdog clocked by fb now gates the lock port at once, sets the sticky ref_stopped bit and restarts the sequencer with cause 7 when the reference returns. Lock falls 26 ns after the last reference edge.

Watchdog on a single reference toggle tripped at lock (logic bench, phase_sweep)
   The first watchdog synchronised one ref_clk toggle into the fb domain. At -400 ps of phase the reference edge sits on the fb edge, samples fall before and after the toggle's change in turn and read advances of 0 and 2, and the toggle seemed to stand still, so lock dropped. It also tripped at start-up before the first reference edge was seen. The watchdog now synchronises a two-bit Gray count of the reference, which can miss at most one edge in a row, and arms only after its first move.

Reference gaps and recovered events ended in cal_fail (logic bench, reference_gaps and restart_count)
   The restart count was never cleared, so three reference gaps 25 us apart, or three 0.4 us divider stops 40 us apart, left cal_fail set and lock low for good. The count now clears after lock has held for 64 windows, and a restart caused by the watchdog is not counted.

Trim saturation failed a working part (logic bench, trim_top and trim_bottom)
   Saturation was judged at half a code step, so with the VCO gain at half the table code 31, which gives 4.89 MHz, set cal_fail. Saturation now sets cal_fail only when the end code leaves the loop outside 4 to 6 MHz, and a gain of 0.35 times the table still fails.

Lock declared on a loop 11.5 MHz off (logic bench)
   A VCO that could not tune within 11.5 MHz of the target gave 64-cycle windows of 511 and 512 counts, so lock rose and held for 120 us while the loop slipped a cycle every 2.8 us. The count rule alone accepts any loop within about 12.5 MHz, and such a false lock also defeats the restart after no lock.

Divider phases without a bound between their bits (flow bench)
   fb_phase had an input delay of 0 and no bound between its bits, so 0.6 ns of skew at the sampler would read an illegal code at lock. The four ports now have a max and a min delay to their first flops and sit together on the core's edge. The first window of 0.35 and 0.04 ns left 37 ps of setup slack at slow and 18 ps of hold slack at fast, and it is now 0.4 and 0.02 ns.

Hold violation on the lock port (flow bench, slow and fast)
   With the watchdog gating the lock port from a flop on fb, the flow timed that path as a cfg_clk hold path and reported -1.34 ns at slow and -1.39 ns at fast. The path is now bounded by a 5 ns max delay from fb with no hold check, because the lock port is asynchronous to cfg_clk once the reference can stop.

Unconstrained cfg_clk port (flow bench)
   The flow reported one unconstrained endpoint, the cfg_clk output, because the register budgets count from the clock's mean arrival inside the block and nothing bounded the pin's own arrival. A zero-cycle output check against that arrival gave slacks that mixed the two corners' clock delays and timed paths launched on the falling edge, so it was not kept, and a generated clock on the port left the port unconstrained in a trial on the routed logic. The pin's rising edge is now held by a max delay to no later than the registers' mean arrival at the slow corner, read once the tree is built. The flow bench then reads no unconstrained endpoint, and the pin leads that mean (1.94 ns) by 0.42 ns at the slow corner (flow bench while working, signoff sim flow). The clean-clone CI run of commit 533d4a0 reads no unconstrained endpoint.

Halved reference and doubled fb read as on frequency (logic bench, reference_halved, reference_100mhz and fb_doubled)
   The frequency meter unwrapped the Johnson state alone as 8 ± 4 states a reference cycle, so 16 states read as 8. With the reference switched from 200 to 100 MHz while locked, lock stayed high for 560 ns, and from reset with a 100 MHz reference the search and the trim finished on aliased counts and cal_fail came after 188 µs with the no-lock cause. The meter now sums the Gray count's advance over each window and marks the window invalid when the sum is off the window's length by more than a quarter, with a wrong-rate cause (8) of its own, which took a fourth bit of the cause field and moved the restart count to register 7. A fast flag, two reference cycles in a row each with an advance of two or more, clears the lock pin at once, and the phase sweep reads it in no reference cycle at any offset. Lock now falls 35 ns after the last full-rate edge of a halved reference and cal_fail follows 8.6 µs later, and a 100 MHz reference from reset ends in cal_fail at 11.1 µs.

Lock held until the window's judgement on a stopped divider (logic bench, fb_stopped)
   With fb stopped for 1 µs while locked, lock stayed high for 255 ns while the VCO drifted 2.6 % off, although the stalled flag knows after three reference cycles. The stalled flag is now a register on ref_clk that clears the lock pin at once and holds it low until the sequencer's lock, synchronised back, has fallen. Lock then fell 30.0 ns after a stop on a reference edge, and 30.1 ns after one 4.9 ns later, just ahead of the next edge, which the bench did not try at first. The flag is now taken on the falling reference edge, half a cycle after the Gray count's synchroniser settles, and lock falls 27.5 and 27.6 ns after the two stops. The short_stop_locked bound is 30 ns in place of 0.5 µs, and fb_stopped runs at both phases.

One divider stop cost two restarts (logic bench, fb_stopped)
   A single 1 µs stop restarted at its window's end and again from the first search window, which was still stopped. After a restart for a stopped divider or a wrong rate the sequencer now holds at the mid level until the Gray count runs at the reference's rate again. The stop now costs one restart, and lock returns.

A dead divider never reached cal_fail with one event counted once (logic bench, frozen_divider and dead_qvco)
   Counting an event once left a divider frozen for good, a QVCO that never starts and a halved reference looping between the mid level and the search with one restart. A hold of 100 cfg_clk cycles (2 µs) now counts as the next restart, so the frozen divider and the dead QVCO end in cal_fail with the stopped cause at 13.2 and 5.5 µs after reset.

Held restart ended on a flickering fast flag (logic bench, fb_doubled)
   With fb at twice its rate for 1 µs, the first hold ended early and the search window that followed restarted again, two restarts in all. The QVCO at the mid level ran a little under twice the target, so an fb edge was skipped now and then and the fast flag dropped for two cycles, which released the hold. Each flag now starts the hold's count of 15 cfg_clk cycles again, and the hold ends only after 15 calm cycles.

Fast flag counted on zero-time steps (logic bench, phase_sweep)
   The model first counted rising edges of the combinational fast flag, and at -400 ps, where the Gray count switches on the reference edge, it counted 100 while the lock pin never fell. These were zero-time steps between the synchroniser flops' updates at the edge. The model now counts reference cycles with the flag high in mid-cycle, and reads 0 at every offset.

Lock pin a gate across clock domains (logic bench and flow bench)
   The lock port ANDed the watchdog's flop on fb with a decode of the 50 MHz sequencer state, so a state change such as Track to Manual could glitch it. The pin is now a register on cfg_clk, cleared at once by the watchdog and by the stalled or fast flag. Both clears release only after the sequencer's lock is low, so the register's input is 0 at release. The pin therefore rises one cfg_clk cycle later than before, and the model's lock time reads 8.86 µs in place of 8.84 µs.

Unknown logic with no reference at reset (logic bench, reference_late)
   The model gave rst_n the value 0 in its declaration, which makes no edge, so with the reference absent at release no asynchronous reset fired, band and trim read x and the run never ended. The model now drives rst_n from unknown to 0 in the inactive region of time 0, after every always block waits on it. A reference that starts 5 µs after the release leaves every output known and locks 8.86 µs after its first edge.

Model table had one point in most bands (blocks command)
   The model needs three control voltages in every band, and the blocks command measures only the bands of its search path at the mid level and the lock band at three levels. Each other band now takes the lock band's curve scaled to its own mid frequency, and bands off the search path take their mid frequency by straight lines in band code. The command prints which bands are estimates.

No integrated jitter from the blocks command (blocks command, every corner)
   The budget had no VCO share, so jitter_rms_ps was not printed. The VCO's share was built in a separate working copy: one kicked transient of the loop-loaded QVCO (trap, 200 points a cycle) for the impulse sensitivity, and .noise of the QVCO held at bias points along its cycle for the noise current into the tank. Its runs gave 0.49 ps at tt, 0.56 ps at slow and 0.39 ps at fast, with a free-running L(1 MHz) of -118.1, -117.0 and -118.6 dBc/Hz and a VCO share near 0.03 ps inside the 5.5 MHz loop (signoff sim blocks at each corner, estimates). They cost 9 to 13 CPU minutes a corner on top of the command's 21, and the blocks command runs again under the pump-trim fault, so the build was kept out of the command at first.

QVCO kick runs biased by ideal currents (blocks command, slow)
   In that working copy the kicked runs and the held-point noise of the QVCO took the bias cell's outputs as ideal currents read from a separate operating point. They now include the bias cell as the other VCO runs of the command do, and in the kicked runs the dividers' bias outputs go into diodes. A kicked run then takes 203 s in place of 104 s and the held-point noise 27 s in place of 6 s, while the noise density at the held points is unchanged to five digits. vtune in these decks stays a source at the lock point, because .noise needs a dc path there and the filter's noise is counted on its own in the budget.

Kicked runs' last crossing matched a cycle away (blocks command, fast, clean-clone CI of commit 517b1c1)
   With the tanks on one centre-tap net the blocks command stopped at fast with the two kicked runs' crossings more than a quarter cycle apart. Over the whole runs the crossings of the same kind were within 5.1 ps of each other, but the run kicked forwards gave a falling crossing at 24.60 ns that the other run, 5 ps behind, had not reached when both stopped, and the match paired it with the other run's crossing one period earlier. The match now leaves out a crossing that lies more than half a period outside the other run's crossings of its kind. On the stored runs the measure then reads kick steps of -1.4 to 21.7 mrad and a linearity of 0.032 (the command's own functions on the runs of that CI, not rerun), and a test with a crossing past the end of the other run, in either order, covers it.

Cost of the QVCO noise runs (blocks command, slow)
   With the bias cell in place the noise runs cost about 7 CPU minutes a corner. They run beside the buffer and ripple runs, and the command took 32.6 CPU minutes and 12.9 minutes of wall time at slow under a load average of 5 to 7, against about 21 CPU minutes without them. The VCO's share is now part of the command, which prints jitter_rms_ps of 0.564 ps at slow (an estimate from simulated sensitivities and device noise, signoff sim blocks --corner slow), with every other figure unchanged.

Supply pushing of -86 to -99 MHz/V at the slow corner (blocks command, slow)
   With vtune held, band 3 rose 4.96 MHz when vdd fell from 1.14 to 1.09 V, against 7 to 13 MHz/V at tt and a budget of 15 MHz/V. Through the loop that is 8.0 to 9.8 ps peak to peak for a 10 mV ripple (two runs, the later one with the current QVCO). The cause is not traced (the tail or the varactor bias following the supply at ss and 125 C). Open, and listed with the row supply_jitter.

QVCO not started by 14 ns at the slow corner (blocks command, slow)
   At band 7 the tank swing was 38 mV at 14 ns, and under 3 mV in bands 11 to 15, so the band search read ringing as the frequency and ran to band 15. Every VCO run of the command now lasts 30 ns, counts from 20 ns, and fails when the swing is under 0.1 V.

Supply pushing read on a tank still starting (blocks command, slow)
   The runs at 1.14 and 1.09 V started from rest and counted from 20 to 30 ns. At the slow corner the tank reached full swing only at about 12 and 16 ns, and the run at the lower supply was still falling by 5 MHz over its counting window, so the pushing read -83 MHz/V. Every VCO run of the command now starts from a 5 mV kick off the i tank's operating point at its own supply, lasts 22 ns and counts from 12 ns. Band 3 then holds within 0.2 MHz between 12 to 17 ns and 17 to 22 ns at both supplies, the pushing at slow reads -50 MHz/V, and supply_jitter reads 4.70 ps in place of 7.80 ps (signoff sim blocks --corner slow). The row is still missed at slow, and listed.

Supply pushing at the slow corner, varactor bias headroom (vco_start deck, slow, probed at 1.14 and 1.09 V)
   With vtune held the band-7 tank rose 3.87 MHz when vdd fell from 1.14 to 1.09 V (-77 MHz/V). The tails' current fell 2.7 %, but vvar_i fell 19 mV, because the varactor bias source hangs from vdd with only 0.28 V across its copy and cascode at 1.14 V and 125 C, so it sits in triode and its 400 uA follows the supply. A vvar drop acts on the varactors as a vtune rise. With the cascode bias at 200 uA (above) the blocks command reads -48 MHz/V and 4.54 ps at slow. The source without its cascode, a trial on the probed deck only, dropped 16 mV in place of 19 mV (-63 MHz/V) and moved the band by -6 MHz, so it was not kept. A varactor bias that does not hang from vdd, such as one from a regulated rail, is the fix left. The row stays listed with 4.54 ps at slow after these three attempts.

Model C3 without the QVCO's load (blocks command, tt)
   The model took C3 from the filter alone, while the oscillating varactors put 0.366 pF on vtune beside the filter's 0.388 pF. The blocks command now measures that load from the held vtune source's current over three 20 mV ramps, averaged over whole tank cycles, and adds it to c3 wherever c3 is used, and the loop bench's model comparison does the same. At tt the loop bandwidth fell from 5.045 to 4.901 MHz, the phase margin from 68.85 to 63.71 degrees and the reference spur from -56.12 to -60.45 dBc (signoff sim blocks --corner tt, against the clean-clone sign-off run of commit a64529b).

Temperature ramp on tables written for it (make logic-ramp)
   The ramp case moved the typical table by 15 MHz up cold and 15 MHz down hot. The range bench now measures band tables at -40 and 125 C with a third control voltage (make ramp-tables), and at tt band 7 moves by -2.0, -7.5 and +4.3 MHz at 0.35, 0.6 and 0.85 V, far less than the 30 MHz assumed. The ramp holds lock at both targets on the measured tt tables. The slow and fast tables are not measured yet.

Range bench's operating point at tt and 125 C (make ramp-tables)
   The range bench goes straight to source stepping, and at tt and 125 C source stepping failed on most points (band 0 at 0.85 V first, with the bias cell's mirror nodes at nan), so the ramp tables at tt hot and slow cold were not made. The same deck converges through ngspice's dynamic gmin stepping in 35 s. A point whose operating point fails is now repeated once with ngspice's own order, and its deck and log are kept under the name with _gmin. The tt table at 125 C then ran 48 points in 19 wall and 37 CPU minutes, and every band oscillated at its expected frequency (5.820 to 7.050 GHz, overlap 76.1 MHz), which a bias cell held off would not give. The six tables now span the three processes, and the ramp passes at every process (doc/records/logic_ramp.txt, model). The lock point moves by -1.6 MHz (tt, band 7), -5.5 MHz (slow, band 3) and -6.5 MHz (fast, band 11) from -40 to 125 C at vtune 0.6 V, against 11.6, 9.3 and 23.1 MHz with the QVCO before its supply-immune bias. Over 0.35 to 0.79 V the fine range exceeds the band step plus twice the drift by at least 44.6 MHz in every band (band 15 at slow), so the fine-range rule holds at every process.
