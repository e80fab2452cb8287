Design review
=============

The plan was reviewed twice before design work, by readers who had no part in it and worked from the specification and the plan alone. The first review found R1 to R11, the second found S1 to S4. After the first closed loop, its netlists, waveforms and block benches at the crossings were read again, which found F1 to F8, and a reading of the amended plan found G1 to G5. The logic bench found B1, and the extraction of the drawn divide-by-2 found X1. A reading of the built design found H1 to H7 on the analog side, L1 to L5 in the logic and D1 to D3 in the flow, the crossings and this table, and a reading of the plan as then amended found K1 to K6. A review of the margins, the logic's truth and the output clocks found P1 to P5 and N1 to N5, and a reading of the plan it amended found V1 to V6, of which the table holds those already covered. Each finding is a case that fails, worked through by hand. The table gives the fix taken and the test or run that now covers it. Where the covering part is not built yet, the finding stays open and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - An eight-stage twisted ring has 240 illegal states in 15 closed cycles. A ÷16 that powers up in one never leaves it, the band search ends at an edge and the loop never locks.
     - blocks lock
     - The first TSPC stage of the ÷16 has self-correcting feedback. The logic will flag a code outside the sixteen legal ones and restart.
     - Row ``div16_recovery`` (at most 16 clocks) of bench ``div16_illegal``, which starts the four-stage counter in its one illegal cycle: 3 clocks at every corner (clean-clone sign-off run of commit 49e8b20) and at the four crossings (``make crossings`` on commit e2c4e94). The logic flags a code outside the eight legal ones and restarts (logic bench cases ``illegal_start`` and ``illegal_late_correction``, clean-clone sign-off run of commit 49e8b20).
   * - R2
     - Keeping the closer of the last two probed bands picks band 7 at 65 MHz off when band 8 is 5 MHz off.
     - blocks lock
     - Every probe's count is kept, and the choice is between the last band above the target and its neighbour below, with one more window where that neighbour was never measured.
     - Logic bench case ``band_sweep`` (61 targets over all sixteen bands, worst 0.85 of half a step plus a count) and cases ``beyond_top`` and ``beyond_bottom`` (cal_fail with cause 1), clean-clone sign-off run of commit 49e8b20. ``tests/test_measure.py`` holds the same rule for the benches' own search.
   * - R3
     - With a 100 ps start error the linear loop still holds 12 to 18 ps in cycles 36 to 40, and the static offset brings the lock row to its limit.
     - false failure
     - The loop bench takes the lock error over the last five cycles of its settling runs, with the trim code chosen from the measured VCO gain. Those runs start 20 ps early and 20 ps late and run until the model's own transient is under 1 ps (H2).
     - Rows ``lock_typical`` and ``lock``: 6.84 ps (tt), 6.56 ps (slow) and 5.08 ps (fast), bench ``loop``, clean-clone sign-off run of commit 49e8b20.
   * - R4
     - A 64-cycle trim window measures the VCO gain to ±14 %.
     - costs margin
     - Two 256-cycle windows and a 5-bit trim of 20 µA steps.
     - Logic bench cases ``gain_low`` and ``gain_high`` (gain counts two off either way) lock, clean-clone sign-off run of commit 49e8b20. Rows ``loop_bandwidth`` (4.55 to 4.90 MHz) and ``lock_time`` (8.84 µs) from the blocks command at every corner, clean-clone sign-off run of commit 49e8b20.
   * - R5
     - The first loop values gave 4.2 MHz and 46.5°.
     - blocks loop rows
     - Superseded by S4, which solved the filter as one network.
     - Bench ``lpf`` prints R1, C1, C2, R3, C3 and the zero at every corner, row ``lpf_r1`` (7.12 to 8.95 kΩ), clean-clone sign-off run of commit 49e8b20.
   * - R6
     - A PFD of kit flip-flops overlaps up and down by 0.35 to 0.50 ns, which is 30 ps of static phase error at 5 % pump mismatch.
     - blocks static phase error
     - A hand-written tri-state PFD with 150 to 250 ps of overlap.
     - Row ``pfd_overlap`` of bench ``pump`` (181.8, 215.2 and 153.7 ps at tt, slow and fast) and ``static_phase_error`` with eight samples at every corner (12.5, 15.2 and 9.0 ps, met), clean-clone sign-off run of commit 49e8b20.
   * - R7
     - A dummy pair on the Q tank differs from the ÷2 on the I tank by far more than the 0.3 fF tank budget.
     - blocks I/Q phase
     - The Q tank drives a second instance of the same ÷2 cell, loaded by a copy of the ÷16's input slice (``cells/floqtx.sp``).
     - The loop bench and the I/Q bench simulate both instances. Row ``iq_phase`` with eight samples at every corner, at most 0.42° (tt), 0.44° (slow) and 0.43° (fast), every sample in the band nearest 6.4 GHz, clean-clone CI run of commit f37a15f.
   * - R8
     - A part calibrated cold loses lock as it heats, because the fine range leaves only a quarter band step.
     - costs margin
     - Fine range of at least 1.7 band steps plus twice the lock-point drift, and the coarse bank split between both windings.
     - A model case calibrates on the tuning table measured at -40 °C and moves to the one measured at 125 °C (``make logic-ramp``, tables from ``make ramp-tables``, record in ``doc/records``). At tt band 7 moves by -2.0, -7.5 and +4.3 MHz at 0.35, 0.6 and 0.85 V, and lock holds at both targets. The slow and fast tables are not measured yet (listed as ``model_ramp_tables``).
   * - R9
     - The kit's shortest driver gives about 2.6 ps peak-to-peak of supply jitter alone.
     - would block a row
     - The binding row counts the VCO's pushing, the buffers' share is the stretch row ``supply_jitter_total``.
     - Bench ``iqbuf`` prints ``delay_slope_ps_per_v`` (negative, delay falls as vdd rises), and the blocks command measures -105.4 ps/V at tt and prints ``supply_jitter_total_pp_ps`` (3.00 to 4.15 ps, a stretch row missed at fast), clean-clone sign-off run of commit 49e8b20.
   * - R10
     - The CI budget did not close against 30 minutes.
     - CI time-out
     - The loop bench makes the specification's two runs: ten reference cycles on transistors, and settling runs with the oscillator and dividers behavioural, early and late side by side. It prints the CPU and wall time of the bench and of each run.
     - Bench ``loop`` prints ``cpu_minutes`` and ``wall_minutes`` (33 to 36 wall minutes a corner under CI's load) and own rows ``loop_count_low``, ``loop_count_high`` (32) and ``loop_correction`` (17.3 to 30.1 ps), clean-clone sign-off run of commit 49e8b20. CI took 3090 s, over its 40-minute limit (listed as ``ci_time``).
   * - R11
     - At 50 steps a cycle, trap lowers the LC oscillator's frequency by about 8 MHz.
     - false failure
     - The preset vtune comes from the loop-loaded VCO at the loop's own time step, in the same run.
     - The preset vtune comes from the loop-loaded VCO at the loop's own step. Row ``model_agreement`` (6.3, 5.5 and 1.4 % at tt, slow and fast), bench ``loop``, clean-clone sign-off run of commit 49e8b20.
   * - S1
     - A stopped VCO, ÷2 or slice freezes fb_phase on a legal code, which the unwrapping reads as exactly on frequency, so lock stays high.
     - lock held with no clock
     - The logic must count fb edges on a small Gray counter and treat a window in which it does not advance about once a reference cycle as invalid and out of lock.
     - Logic bench cases ``stopping_divider`` (cause 5, cal_fail after three) and ``frozen_divider``, clean-clone sign-off run of commit 49e8b20.
   * - S2
     - Two symmetric cores can oscillate with Q leading or lagging I, and every row passes in either.
     - wrong clock order
     - Q lags I by design. Each core's coupling pair (0.75 of the switching pair's width) is driven in phase from the Q gate winding into I and inverted from I into Q, and the coupling devices' own lag favours the mode in which Q lags.
     - Row ``qvco_order`` of bench ``vco_start`` (90.0° at every corner, clean-clone sign-off run of commit 49e8b20) holds the order from rest. A start with the opposite asymmetry was run once at tt and gave +90° too.
   * - S3
     - A fixed gate bias and a PMOS tail both set the pair's current, so the drain level is undefined and the pair may not start at a corner.
     - no oscillation
     - The gate centre tap follows the drain centre tap through 300 ohm with 0.5 pF to vss, so the pair is diode-connected at DC and the drain sits one gate-source voltage up at every corner. The plan's bandgap-derived vgate is dropped.
     - Bench ``vco_start`` starts from rest at every corner (clean-clone sign-off run of commit 49e8b20) and at the four crossings (``make crossings`` on commit e2c4e94).
   * - S4
     - The plan treated R3 and C3 as an isolated pole. With C3 loading R1, the plan's values give 4.1 MHz and 41° (``model/loop_gain.py``).
     - blocks phase margin
     - Re-solved as one network: R1 8 kΩ, C1 30 pF, C2 0.2 pF, R3 1 kΩ, C3 0.6 pF with the varactor load, 600 µA at 220 MHz/V. This gives 5.05 MHz and 65.8° including the sampling lag. The trim scales the pump current with the measured gain. In oscillation the QVCO puts 0.366 pF on vtune at tt (signoff sim blocks --corner tt, schematic QVCO), which the model adds to the filter's 0.388 pF of C3. This gives 4.90 MHz and 63.7°.
     - ``tests/test_loop_gain.py`` holds both results. Rows ``loop_bandwidth`` and ``phase_margin`` from the measured pump, VCO gain and filter with the QVCO's 0.33 to 0.47 pF on vtune: 4.66 MHz and 64.2° (tt), 4.90 MHz and 61.0° (slow), 4.55 MHz and 64.9° (fast), clean-clone sign-off run of commit 49e8b20.
   * - F1
     - The eight-stage Johnson ÷16 counts 17 at the slow process at -40 C, 18 at 3.55 GHz at the slow corner, and takes 21 clocks to leave an illegal state.
     - blocks calibration
     - A TSPC toggle stage, then a four-stage self-correcting Johnson ÷8 at half rate with four phase outputs.
     - Rows ``divider_chain_ratio`` (32 at 5.5 and 7.2 GHz at every corner) and ``divider_chain_ratio_top`` (32 at 7.6 and 7.8 GHz at fast), clean-clone sign-off run of commit 49e8b20. At the crossings (``make crossings`` on commit e2c4e94) the chain counts 32 at 7.0 GHz at both cold points but not at 7.12 and 7.2 GHz, which misses the QVCO's 7.37 GHz with ss transistors against bcs passives (listed as ``divider_chain_crossing``, D2).
   * - F2
     - The slice after the ÷2 does not toggle on 0.37 V a side at the slow corner, so fb has no edge.
     - blocks lock at slow
     - First inverters twice as wide, a weaker cross pair, and an NMOS differential preamp ahead of the coupling capacitors.
     - Row ``divider_chain_ratio`` at slow (32) and row ``lock`` at slow (6.56 ps), clean-clone sign-off run of commit 49e8b20.
   * - F3
     - The fast-corner loop deck has no operating point (an HBT self-heating NaN).
     - blocks lock at fast
     - rshunt=1e9 for every simulation, and the bias cell's HBTs run without self-heating (selft=0), which also cures the I/Q bench at 125 C with mismatch. The pump bench runs from the bias cell.
     - Row ``lock`` at fast (5.08 ps) and bench ``pump`` at fast, clean-clone sign-off run of commit 49e8b20.
   * - F4
     - The VCO is not settled when the loop starts, so the loop's transient is a drift and not a phase step.
     - blocks model agreement
     - The gate and bank resistors are smaller and the cascode bias runs at 200 uA. The loop deck's forced runs and its transistor run start the varactor gates, their bias and the bank switch nodes at their running charge, so the tanks' common-level drop at the start leaves them at their running levels (Design failures, QVCO started at its running charge). In the closed loop the reference still starts 3 to 4 ns after the tank.
     - Row ``model_agreement`` (2.36, 5.95 and 5.51 % at tt, slow and fast) and row ``qvco_settling`` (0.53 to 0.79 MHz), clean-clone CI run of commit f37a15f; the start creep over the bands and at the crossings is listed (``qvco_settling_bands``, ``qvco_settling_crossing``). Own row ``loop_vco_offset`` (1.82 to 4.04 MHz over the first five cycles, the same run) is listed (H6). ``make loop-late`` from a reference 50 ps behind read the model 18 to 26 % off in an older design and has not run since (listed as ``model_late_reference``).
   * - F5
     - The I/Q buffers stop at the slow process and -40 C.
     - blocks the product
     - An rppd-loaded gain stage and replica-biased split-gate inverters.
     - Row ``iqbuf_duty`` at -40 and 125 °C at every corner (47.1 to 50.9 %, clean-clone sign-off run of commit 49e8b20).
   * - F6
     - The PFD overlap leaves 150 to 250 ps at the crossings (281 and 147 ps).
     - costs static phase error margin
     - The reset delay is an rppd RC into a larger reset inverter, with the reset loop's gates twice as wide, so the RC carries most of the delay and rppd spreads little over corners and temperature.
     - Row ``pfd_overlap`` at every corner (153.7 to 215.2 ps, clean-clone sign-off run of commit 49e8b20) and the pump bench at the four crossings (``make crossings`` on commit e2c4e94).
   * - F7
     - The passive force ladder takes 0.9 us, which brings the lock time over 10 us.
     - blocks lock time
     - Buffered force levels (G4).
     - Row ``force_settle`` (at most 300 ns): 98 to 172 ns at every corner (clean-clone sign-off run of commit 49e8b20) and 100 to 237 ns at the four crossings (``make crossings`` on commit e2c4e94).
   * - F8
     - The locked tank rows gave no reason for a deck without a supply.
     - tank rows open
     - The locked rows now give the reason, and the project's own copies of those rows are gone.
     - Rows ``tank_mode_low``, ``tank_mode_high`` and ``tank_q_gain`` (at most 2.2 %, clean-clone sign-off run of commit 49e8b20).
   * - G1
     - A Gray count of fb and the Johnson phase can disagree by a whole turn, so windows read 505, 512 or 519 at lock.
     - blocks lock on silicon
     - The count unwraps from the Johnson state alone, and the Gray count only detects a stopped divider.
     - Logic bench case ``phase_sweep`` with real clock-to-Q and 3 ps of reference jitter (25 offsets, windows 511 to 513), and the fault ``logic_gray_turns``, caught, clean-clone sign-off run of commit 49e8b20.
   * - G2
     - A Gray count that must advance by one each cycle rejects good windows off frequency.
     - blocks calibration
     - A window is invalid only when the Gray count advanced in fewer than half of its cycles.
     - Logic bench case ``off_frequency`` (75 MHz either way, windows valid, 506 and 518 counts), clean-clone sign-off run of commit 49e8b20.
   * - G3
     - The measured fine range may not cover a band step plus twice the temperature drift.
     - costs margin
     - Measure the drift, then a fifth bank bit or a larger varactor if needed.
     - Measured on the vco_start bench at -40 and 125 °C at each process's lock band: 11.6 MHz (tt), 9.3 MHz (slow) and 23.1 MHz (fast) (``signoff sim signoff/floqtx.toml vco_start --at temp=-40,125``, schematic QVCO, run outside CI before this table's sign-off run and not repeated since). Every band's fine range holds the larger step beside it plus twice the worst drift by at least 7 MHz.
   * - G4
     - The force path must settle 0.22 V to 5 mV in 0.3 us into 30.8 pF.
     - blocks lock time
     - Unity-gain buffers off a 20 uA ladder and a transmission gate for each level.
     - Row ``force_settle`` (98 to 172 ns), and the blocks command measures the force path's resistance for the model, clean-clone sign-off run of commit 49e8b20.
   * - G5
     - Restarts had no limit, so a chattering lock or a glitching stage searched forever.
     - cal_fail never fires
     - Every restart is counted and the third sets cal_fail with its cause.
     - Logic bench cases ``stopping_divider`` and ``out_of_reach_8mhz`` (three restarts, cal_fail with cause 3), clean-clone sign-off run of commit 49e8b20.
   * - B1
     - Two windows within one count of 512 accept a loop up to 12.5 MHz off, so a VCO that cannot reach the target locks falsely and the restart after no lock never fires.
     - false lock
     - Lock also needs 256 consecutive reference samples on the two Johnson states beside the fb edge, and eight samples away from them are a loss of lock. This costs 0.38 us of lock time.
     - Logic bench cases ``out_of_reach_8mhz`` and ``out_of_reach_11mhz`` (cal_fail with cause 3, lock never rises), clean-clone sign-off run of commit 49e8b20. A miss under 6.25 MHz locks briefly and falls on the slip rule, and no case covers it yet.
   * - H1
     - The pump delivers about 3.5 fC a cycle at zero phase offset, because both switches of a pair are off where their gates cross near mid-rail. This is 9.6 ps of nominal static phase error at tt and most of the lock error.
     - costs margin
     - The last inverters of each PFD stage are skewed so that each pair's gates cross beyond that pair's own threshold. The drives are make-before-break only in part and the two pairs are not driven alike (listed).
     - Own row ``pump_zero_delay_charge`` (at most 0.5 fC, 0.05 to 0.19 fC at the corners, clean-clone sign-off run of commit 49e8b20; 0.40 to 1.35 fC at the four crossings, ``make crossings`` on commit e2c4e94, listed as ``pump_crossings``) and ``static_phase_error`` with eight samples (12.5, 15.2 and 9.0 ps at tt, slow and fast, clean-clone sign-off run of commit 49e8b20).
   * - H2
     - The 45-cycle settling run ends after about one closed-loop time constant, so the lock figure is half transient (21.6 ps early and 29.8 ps late at slow).
     - false pass of lock
     - Settling runs from the model's settled state, 20 ps early and 20 ps late side by side, as many cycles as the model needs for its transient to stay under 1 ps. The lock error is the worse of the two.
     - Rows ``lock_typical`` and ``lock``. The bench prints both starts' errors and the cycle count (68, 70 and 68 cycles and 6.84, 6.56 and 5.08 ps at tt, slow and fast, clean-clone sign-off run of commit 49e8b20). ``tests/test_loop_settling.py`` holds the stop rule and the pick.
   * - H3, K1, K3, P1
     - The varactor bias hung from vdd with 0.28 V of headroom at slow, so pushing was -48 to -59 MHz/V and supply_jitter 4.42 to 6.10 ps. The off bank switches at vdd and the tail current added terms of the other sign, and a variant that met 15 MHz/V was dropped for a start creep with its cause untraced, which left a row of the specification missed to hold an own row.
     - blocks supply_jitter at slow
     - vvar is one vgs of a 12 um NMOS of the varactors' type above a drop of 400 uA of the bandgap current, in the bias cell, through a 100 kohm filter. The off bank switches sit at the mid force level through the band inverters. The QVCO's sink is cascoded at a quarter of the density, and the tails' reference replicates a tail with its cascode, so pcas drops out of their ratio. The start creep was traced with the slow nodes probed (Design failures, section Quadrature VCO), and each term of the pushing was measured with the others held.
     - Rows ``supply_jitter`` and own row ``qvco_pushing`` (at most 15 MHz/V), blocks command: 0.602, 0.233 and 0.509 ps and 5.41, 2.40 and 4.07 MHz/V at tt, slow and fast (clean-clone CI run of commit f37a15f). Terms over 5 MHz/V on their own remain (listed as ``qvco_pushing_terms``). ``qvco_settling`` reads 0.79, 0.53 and 0.67 MHz at tt, slow and fast at band 7, but exceeded 1 MHz over part of the tuning sweep and at the crossings on an earlier build (listed). With both tails on one centre-tap net ``iq_phase`` reads at most 0.44°, and with the loop deck's QVCO started at its running charge ``model_agreement`` reads 2.36, 5.95 and 5.51 % at tt, slow and fast (the same run), against 2.16° and 26.1 % before.
   * - H4
     - Each output slices one tank node through five single-ended stages with open-loop bias, and the outputs are 1.1 to 10.9° from quadrature over eight slow samples while the tanks are within 1.3°. No row reads the outputs.
     - blocks the product
     - Each pair's two paths take the two tank nodes into split-gate stages, a self-biased stage and a split-gate output stage, with cross-coupled inverters at the pins and a duty-cycle corrector on each pair. A CML pair front end and inverter-based converters were tried and did not swing at 6.4 GHz (Design failures). The output error that remains is delay mismatch between the I and Q chains, which the corrector cannot remove.
     - Own rows ``iq_out_phase``, ``iq_out_duty_low``, ``iq_out_duty_high``, ``iq_out_high`` and ``iq_out_low`` on the iq bench's eight samples at every corner, and ``iqbuf_power``, ``iqbuf_out_high`` and ``iqbuf_out_low`` on the iqbuf bench, clean-clone sign-off runs of commits a0b3557 and f2f0c65, and the iqbuf bench at the four crossings on commit f2f0c65. ``iq_out_phase``, the duty rows, the slow corner's swing, the swing with ss against bcs and the power are listed misses.
   * - K4
     - A corrector against mid-rail settles at 53.4 % on the slow corner's swing, and a difference of 0.5 % between the I and Q corrections adds 0.9° of I/Q phase.
     - the output rows
     - The corrector senses each pair's two pins against each other, through matched slicers and RCs, and trims the output stage's NMOS levels in opposite directions. A common loop against a quarter of the supply was tried and settled 1.3 to 2 % off, so the pair's common duty is left to the converter. The I/Q phase is read on both edges.
     - Own rows ``dcc_duty_low``, ``dcc_duty_high`` and ``dcc_settling`` on bench ``dcc`` at every corner, with fault ``dcc_sense_swapped`` (the sense resistors swapped between the pins) caught by ``dcc_duty_high``, clean-clone sign-off runs of commits a0b3557 and f2f0c65. ``dcc_duty_low`` and ``dcc_settling`` are listed misses at tt and slow, and the bench's raw duty falls short of the plan's 45/55 % (listed).
   * - H5
     - The settling run's behavioural oscillator leaves the QVCO's load off vtune.
     - costs agreement
     - The stand-in carries the load that the loop bench measures at its lock band, with the vtune wire inside it.
     - Bench ``loop`` prints ``vtune_load_pf`` (0.364, 0.470 and 0.334 pF at tt, slow and fast, clean-clone sign-off run of commit 49e8b20), which the settling runs' stand-in carries.
   * - H6
     - From vtune preset 5.2 MHz above the lock point, the transistor loop peaked at -18.9 ps at cycle 7 and the model at -13.4 ps at cycle 10, because the tank runs about twice the intended offset in its first cycles.
     - costs model agreement
     - The loop deck starts the QVCO's coupling and bank caps at their running charge, which leaves 0.2 to 0.8 MHz between the tank's offset over the first five cycles and over the last five (Design failures, QVCO started at its running charge). ``make freq-step CORNER=...`` runs the loop and the model from a 5 MHz step with no phase error.
     - ``make freq-step`` on the QVCO before its supply-immune bias and the start at running charge, outside CI: the model's largest difference is 28.4 % (tt), 47.7 % (slow) and 16.5 % (fast) of the transistor run's peak, most of it in the first reference cycle (listed as ``model_frequency_step``, not run since). Own row ``loop_vco_offset``, a listed miss, bench loop.
   * - K2
     - The varactors' coupling caps put a vvar filter meant as 160 ns near 620 ns, so vvar is 0.3 V short when the first search window opens.
     - lock_time, a wrong band
     - A one-shot from en in the bias cell shorts the filter resistor for 0.68 to 1.05 us over the corners, longer than the 0.7 us to the first window, and the diode's 40 uA charges the 7.5 pF of the filter and coupling caps in about 0.2 us.
     - Own row ``vvar_first_window`` (at most 9 mV) of bench ``vvar_start``, which starts the bias cell and the QVCO from en with the tanks held balanced: 2.38, 1.94 and 2.34 mV at tt, slow and fast (``signoff sim`` while working). The tanks' start is not in that run, and its dip recovers under the short.
   * - H7
     - The pump's noise is 50 pA/rtHz at 1 MHz, mostly the replica's, which the servo copies with the mirror ratio of 8.
     - costs jitter margin
     - The replica is half the main pump and the sources are 1 um long.
     - Own row ``pump_noise`` (at most 25 pA/rtHz, 22.98 to 23.86 at the corners, clean-clone sign-off run of commit 49e8b20; 25.67 at the fast process and 125 °C, ``make crossings`` on commit e2c4e94, listed) and row ``jitter`` from the blocks command (0.21 to 0.26 ps, an estimate, clean-clone sign-off run of commit 49e8b20).
   * - K5
     - Two 120-cycle settling runs a corner in series would put loaded CI over its limit.
     - CI time-out
     - The two settling runs go side by side and stop by the model's count.
     - The loop bench prints the CPU and wall minutes of each run. The settling runs took 4.5 to 4.6 CPU minutes each beside the transistor run, clean-clone sign-off run of commit 49e8b20.
   * - L1, K6
     - With the reference stopped 2 µs after lock, lock stayed high through the gap while vtune fell to 0 V, because every flop runs on ref_clk or the clock made from it. Three reference gaps, each followed by fewer than 64 held windows, left the part dead until reset.
     - false lock
     - A watchdog on fb counts fb edges between moves of a two-bit Gray count of the reference (a single toggle seemed to stand still at lock, where the reference edge sits on the fb edge). Three quiet edges gate the lock port low at once, set the sticky ref_stopped bit and restart the sequencer with cause 7 when the reference returns, and that restart is not counted.
     - Logic bench cases ``reference_stop`` (2 and 5 µs after lock, lock low 26 ns after the last edge, cause 7, no restart counted), three gaps 25 µs apart (ends locked, cal_fail low) and a stop in the band search (band 8), clean-clone sign-off run of commit 49e8b20.
   * - L2
     - A frozen Johnson code reads as exactly on frequency. A 0.25 µs stop in band 7's search window read 1027 in place of 1031 and kept band 7 (39 MHz off) over band 8, and a 0.2 µs stop across a window boundary while locked left lock high.
     - false lock and wrong band
     - A window is also invalid after three reference cycles in a row with no Gray advance, counted across window boundaries.
     - Logic bench case ``short_stop``: band 8 after one restart with cause 5, and lock falls 0.135 µs after the locked stop, clean-clone sign-off run of commit 49e8b20.
   * - L3
     - The restart count was never cleared, so three unrelated recovered events over the part's life ended in cal_fail.
     - blocks the product
     - The count clears once lock has held for 64 windows, and the last cause stays readable.
     - Logic bench case ``restart_count`` (three 0.4 µs divider stops 40 µs apart end locked, one restart counted, cal_fail low), clean-clone sign-off run of commit 49e8b20.
   * - L4
     - Trim saturation was judged at half a code step, so a VCO gain at half the table failed a part whose code 31 gives 5.0 MHz.
     - fails a part that would work
     - Saturation sets cal_fail only when the end code leaves the loop outside 4 to 6 MHz.
     - Logic bench cases ``trim_ends``: code 31 at half the gain gives 4.89 MHz and code 0 at 2.8 times the gain 5.72 MHz, both locked, and 0.35 times the gain ends in cal_fail with cause 2 (3.58 MHz), clean-clone sign-off run of commit 49e8b20.
   * - L5
     - The Gray counter's reset was released on ref_clk, out of step with fb, and the per-bit synchronisers of fb_phase had no written reason.
     - a CDC review flags them
     - A two-flop reset synchroniser on fb for the Gray counter and the watchdog. The one-bit-change argument stands beside the sampler and in the flow's constraints, with every crossing into and out of fb bounded there.
     - Row ``logic_reset`` (0 unknown outputs) and the flow's constraints, clean-clone sign-off run of commit 49e8b20.
   * - D1
     - fb_phase had an input delay of 0 and no bound between its bits, so 0.6 ns of skew at the sampler would read an illegal code at lock.
     - blocks lock on silicon
     - A max delay of 0.4 ns and a min delay of 0.02 ns from the four ports to their first flops, and the four pins placed together as a group.
     - Own rows ``flow_phase_spread_slow`` and ``flow_phase_spread_fast`` (at most 100 ps) and ``flow_antennas``, bench flow, clean-clone sign-off run of commit 49e8b20.
   * - D2
     - The range bench never ran at the crossings, and with ss transistors against bcs passives the QVCO reaches 7.37 GHz while the divider chain stops above 7.0 GHz.
     - margin, may block calibration at a crossing
     - The range bench and both mixed passive corners are in ``make crossings``, and the chain runs at each point's QVCO top plus 5 %. The toggle stage divides a clean clock to 5 GHz there, and the slice limits the chain. Its sizing was tried in many ways (Design failures), none kept.
     - ``doc/crossings.rst`` (``make crossings`` on commit e2c4e94). The chain holds at slow and -40 °C with 3 % margin and misses with bcs passives, listed as ``divider_chain_crossing``.
   * - D3
     - The review table held stale and unsourced figures.
     - misleads a reader
     - The covering column is rebuilt from the results and crossings tables and names the run in every cell.
     - This table, from ``doc/results_table.rst`` (clean-clone sign-off run of commit 49e8b20) and ``doc/crossings.rst`` (commit e2c4e94).
   * - X1
     - The divide-by-2's wire estimate of 4 fF a latch output is a quarter of the 14.0 to 15.4 fF that extraction finds, so the slow corner's f_max falls from 9.02 GHz on the schematic to 7.86 GHz extracted (clean-clone CI run of commit bbfeab3) against 7.2 GHz.
     - costs margin
     - Lanes and tracks spaced out (from 7.77 GHz in the first drawing). The remaining 9 % is kept. A narrower latch would shorten the lanes further.
     - Row ``div2_max_frequency`` on the extracted netlist at every corner (7.86 to 9.81 GHz, clean-clone sign-off run of commit 49e8b20; 7.97 to 9.73 GHz at the four crossings, ``make crossings`` on commit e2c4e94), and every floqtx bench on the extracted divider.
   * - P2, V6
     - The off bank switches, pulled to vdd, saw 1.82 V from gate to drain and source at fast in band 0, and a varactor bias near 1 V would take the varactor gates past 1.32 V.
     - reliability over the part's life
     - The off level is the mid force level, and vvar is 0.849 V at fast (bias cell operating point).
     - Own rows ``qvco_gate_stress`` (at most 1.32 V) and ``qvco_drain_stress`` (at most 1.5 V) of bench ``stress``, every thin-oxide QVCO device in bands 0 and 15 at fast: 1.313 V (an on bank switch, gate to source, band 15) and 1.114 V (clean-clone CI run of commit f37a15f). The bench prints the ÷2 at 1.564 V gate to bulk, listed as ``div2_gate_stress``.
   * - P3, V3
     - No circuit fault moved a row of the model. The fault cp_trim_bit3_width (bit 3 of the pump's trim cut from 8 units to 2) failed only ``pump_trim_line``, a row of the circuit alone. A bandwidth row through the model's pump would not move either, because that pump takes its current from the line through codes 0 and 31 and code 31 loses the same 6 units, which leaves 4.19 to 4.46 MHz under the fault.
     - the specification's fault rule
     - The pump_trim bench also gives the loop bandwidth through the model's trim and loop-gain equations at the code that the trim picks, for every VCO gain from 250 to 450 MHz/V. The current at that code is the pump's measured static current, scaled by the charge slope at code 11 as in the blocks command, and c3 carries 0.30 to 0.55 pF of QVCO load as in the blocks command's loop row.
     - Model rows ``pump_trim_bandwidth_low`` and ``pump_trim_bandwidth_high`` (4 to 6 MHz) from the schematic pump: 4.39 to 4.77 MHz (tt), 4.52 to 4.95 MHz (slow), 4.31 to 4.66 MHz (fast), the clean-clone CI run of commit 37ccf15, where the fault fails the low row. Under the fault the low row reads 2.76 MHz (tt) and 2.89 MHz (slow) at 400 MHz/V and code 8, so the fault now fails ``pump_trim_bandwidth_low``.   * - N1
     - The Johnson state unwraps as 8 ± 4 states a reference cycle, so 16 read as 8. A reference halved while locked held lock high for 560 ns, and a 100 MHz reference from reset calibrated on aliased counts and reached cal_fail only after 188 µs with the no-lock cause.
     - false lock
     - Each window sums the Gray count's advance and is invalid when the sum is off its length by more than a quarter, with a wrong-rate cause (8). A fast flag, two cycles in a row with an advance of two or more, clears the lock pin at once.
     - Logic bench cases ``reference_halved``, ``reference_100mhz`` and ``fb_doubled``: lock falls 35 ns after the last full-rate edge and 17.5 ns after fb doubles, and a 100 MHz reference ends in cal_fail with cause 8 at 11.1 µs; the phase sweep reads the fast flag in no cycle (logic bench around the model, clean-clone CI run of commit 533d4a0).
   * - N2
     - With fb stopped while locked, lock stayed high until the window's judgement, 255 ns.
     - false lock
     - The stalled flag, taken on the falling reference edge, clears the lock pin at once and holds it until the sequencer's lock falls.
     - Logic bench cases ``fb_stopped`` and ``fb_stopped_4.9ns`` (a stop on a reference edge and just ahead of one) and ``short_stop_locked``: lock falls 27.5 to 27.6 ns after the stop against 30 ns (logic bench around the model, clean-clone CI run of commit 533d4a0).
   * - N3, V4
     - One 1 µs stop cost two restarts, and counting an event once would leave a dead divider, a dead QVCO or a halved reference looping without cal_fail.
     - fails a part that would work, or never reports a dead one
     - After a restart for a stopped divider or a wrong rate the sequencer holds at the mid level until the Gray count runs at the reference's rate, and a hold of 2 µs counts as the next restart.
     - Logic bench cases ``fb_stopped`` (one restart, locked again), ``frozen_divider`` and ``dead_qvco`` (three restarts and cal_fail with cause 5 at 13.2 and 5.5 µs), ``reference_100mhz`` (logic bench around the model, clean-clone CI run of commit 533d4a0).
   * - N4
     - The lock pin was a gate of a flop on fb and a decode of the 50 MHz state, which a state change can glitch.
     - a glitch on a status pin
     - The pin is a register on cfg_clk, cleared asynchronously by the watchdog and the stalled or fast flag, whose release waits for the sequencer's lock to be low. The cfg_clk port is bounded in the flow.
     - Row ``logic_reset`` (0 unknown outputs) and the flow bench's unconstrained endpoints (0), clean-clone CI run of commit 533d4a0.
   * - N5
     - The model gave rst_n no edge at time 0, so with no reference at reset band and trim read x and the run never ended.
     - a bench that hangs
     - The model drives rst_n from unknown to 0 at time 0.
     - Logic bench case ``reference_late``: a reference 5 µs late leaves every output known and locks 8.86 µs after its first edge (logic bench around the model, clean-clone CI run of commit 533d4a0).
   * - T1
     - Equal kit buffers on both PFD inputs hid fb's slower edge, so slow read 7.1 ps, not 23.3 ps.
     - understated figure
     - Both pins driven as in the top level.
     - ``static_phase_error``, pump bench.
   * - T2
     - Stages switching high took fb's slower edge 11 ps late; one slow sample of forty read 31.3 ps.
     - missed row
     - The same two-inverter buffer in front of each stage.
     - ``static_phase_error_slow_samples``, pump bench.
   * - T3
     - supply_jitter read met on pushing between two settled points; at the ripple's frequencies the row fails.
     - overstated figure
     - The rows and tables say so; the loop bandwidth row names the open-loop unity-gain frequency.
     - Pending row ``supply_pushing_ripple``.
