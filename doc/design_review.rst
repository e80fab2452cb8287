Design review
=============

The plan was reviewed twice before design work, by readers who had no part in it and worked from the specification and the plan alone. The first review found R1 to R11, the second found S1 to S4. After the first closed loop, its netlists, waveforms and block benches at the crossings were read again, which found F1 to F8, and a reading of the amended plan found G1 to G5. The logic bench found L1, and the extraction of the drawn divide-by-2 found X1. A reading of the built design found H1 to H7 on the analog side, and a reading of the plan as then amended found K1 to K6. The table holds those on the pump, the QVCO's supply rejection and the settling runs. The findings on the output clocks, the lock detector and the flow's port bounds are not answered yet. Each finding is a case that fails, worked through by hand. The table gives the fix taken and the test or run that now covers it. Where the covering part is not built yet, the finding stays open and the part is listed in ``signoff/pending``.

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
     - Bench ``div16_illegal`` starts the four-stage counter in its one illegal cycle, row ``div16_recovery`` (at most 16 clocks): 3 clocks at every corner. The logic flags a code outside the eight legal ones and restarts (logic bench case ``illegal_start``).
   * - R2
     - Keeping the closer of the last two probed bands picks band 7 at 65 MHz off when band 8 is 5 MHz off.
     - blocks lock
     - Every probe's count is kept, and the choice is between the last band above the target and its neighbour below, with one more window where that neighbour was never measured.
     - The logic bench sweeps the target across all sixteen bands in quarter-band steps (worst 0.85 of half a step plus one count), and a target beyond the range ends in cal_fail. ``tests/test_measure.py`` holds the same rule for the benches' own search.
   * - R3
     - With a 100 ps start error the linear loop still holds 12 to 18 ps in cycles 36 to 40, and the static offset brings the lock row to its limit.
     - false failure
     - The loop bench takes the lock error over the last five cycles of its settling runs, with the trim code chosen from the measured VCO gain. Those runs start 20 ps early and 20 ps late and run until the model's own transient is under 1 ps (H2).
     - Rows ``lock_typical`` and ``lock``, bench ``loop``.
   * - R4
     - A 64-cycle trim window measures the VCO gain to ±14 %.
     - costs margin
     - Two 256-cycle windows and a 5-bit trim of 20 µA steps.
     - The logic bench case ``gain_off`` (gain counts two off either way) locks. Rows ``loop_bandwidth`` and ``lock_time`` from the blocks command at every corner.
   * - R5
     - The first loop values gave 4.2 MHz and 46.5°.
     - blocks loop rows
     - Superseded by S4, which solved the filter as one network.
     - Bench ``lpf`` prints R1, C1, C2, R3, C3 and the zero at every corner.
   * - R6
     - A PFD of kit flip-flops overlaps up and down by 0.35 to 0.50 ns, which is 30 ps of static phase error at 5 % pump mismatch.
     - blocks static phase error
     - A hand-written tri-state PFD with 150 to 250 ps of overlap.
     - Bench ``pump`` prints the overlap at every corner, row ``pfd_overlap``, and ``static_phase_error`` with eight samples at every corner (met at tt and slow, a listed miss at fast).
   * - R7
     - A dummy pair on the Q tank differs from the ÷2 on the I tank by far more than the 0.3 fF tank budget.
     - blocks I/Q phase
     - The Q tank drives a second instance of the same ÷2 cell, loaded by a copy of the ÷16's input slice (``cells/floqtx.sp``).
     - The loop bench and the I/Q bench simulate both instances. Row ``iq_phase`` with eight samples at every corner, at most 1.75 degrees (slow). The zero-mismatch run reads under 0.02 degree.
   * - R8
     - A part calibrated cold loses lock as it heats, because the fine range leaves only a quarter band step.
     - costs margin
     - Fine range of at least 1.7 band steps plus twice the lock-point drift, and the coarse bank split between both windings.
     - A model case calibrates on the tuning table measured at -40 °C and moves to the one measured at 125 °C (``make logic-ramp``, tables from ``make ramp-tables``). At tt band 7 moves by -2.0, -7.5 and +4.3 MHz at 0.35, 0.6 and 0.85 V, and lock holds at both targets. The slow and fast tables are not measured yet (listed).
   * - R9
     - The kit's shortest driver gives about 2.6 ps peak-to-peak of supply jitter alone.
     - would block a row
     - The binding row counts the VCO's pushing, the buffers' share is the stretch row ``supply_jitter_total``.
     - Bench ``iqbuf`` prints ``delay_slope_ps_per_v`` (negative, delay falls as vdd rises). The blocks command measures the slope again and prints ``supply_jitter_total_pp_ps``.
   * - R10
     - The CI budget did not close against 30 minutes.
     - CI time-out
     - The loop bench makes the specification's two runs: ten reference cycles on transistors, and settling runs with the oscillator and dividers behavioural, early and late side by side. It prints the CPU and wall time of the bench and of each run.
     - Bench ``loop`` prints ``cpu_minutes`` and ``wall_minutes``, own rows ``loop_count_low``, ``loop_count_high`` and ``loop_correction``.
   * - R11
     - At 50 steps a cycle, trap lowers the LC oscillator's frequency by about 8 MHz.
     - false failure
     - The preset vtune comes from the loop-loaded VCO at the loop's own time step, in the same run.
     - The preset vtune comes from the loop-loaded VCO at the loop's own step, and the model starts with the offset from the forced runs' curve that the transistor VCO shows over cycles 6 to 10 (bench ``loop``, row ``model_agreement``).
   * - S1
     - A stopped VCO, ÷2 or slice freezes fb_phase on a legal code, which the unwrapping reads as exactly on frequency, so lock stays high.
     - lock held with no clock
     - The logic must count fb edges on a small Gray counter and treat a window in which it does not advance about once a reference cycle as invalid and out of lock.
     - The logic's Gray counter on fb marks a window invalid when it advanced in fewer than half of its cycles (logic bench case ``stopping_divider``, with a divider that stops every few microseconds and one that freezes).
   * - S2
     - Two symmetric cores can oscillate with Q leading or lagging I, and every row passes in either.
     - wrong clock order
     - Q lags I by design. Each core's coupling pair (0.75 of the switching pair's width) is driven in phase from the Q gate winding into I and inverted from I into Q, and the coupling devices' own lag favours the mode in which Q lags.
     - Bench ``vco_start`` starts the QVCO from rest and row ``qvco_order`` (80 to 100°) holds the order at every corner. A start with the opposite asymmetry was run once by hand at tt and gave +90° too.
   * - S3
     - A fixed gate bias and a PMOS tail both set the pair's current, so the drain level is undefined and the pair may not start at a corner.
     - no oscillation
     - The gate centre tap follows the drain centre tap through 300 ohm with 0.5 pF to vss, so the pair is diode-connected at DC and the drain sits one gate-source voltage up at every corner. The plan's bandgap-derived vgate is dropped.
     - Bench ``vco_start`` starts from rest at every corner.
   * - S4
     - The plan treated R3 and C3 as an isolated pole. With C3 loading R1, the plan's values give 4.1 MHz and 41° (``model/loop_gain.py``).
     - blocks phase margin
     - Re-solved as one network: R1 8 kΩ, C1 30 pF, C2 0.2 pF, R3 1 kΩ, C3 0.6 pF with the varactor load, 600 µA at 220 MHz/V. This gives 5.05 MHz and 65.8° including the sampling lag. The trim scales the pump current with the measured gain. In oscillation the QVCO puts 0.366 pF on vtune at tt (signoff sim blocks --corner tt, schematic QVCO), which the model adds to the filter's 0.388 pF of C3. This gives 4.90 MHz and 63.7°.
     - ``tests/test_loop_gain.py`` holds both results. The blocks command prints ``loop_bandwidth_mhz`` and ``phase_margin_deg`` from the measured pump, VCO gain and filter at every corner.
   * - F1
     - The eight-stage Johnson ÷16 counts 17 at the slow process at -40 C, 18 at 3.55 GHz at the slow corner, and takes 21 clocks to leave an illegal state.
     - blocks calibration
     - A TSPC toggle stage, then a four-stage self-correcting Johnson ÷8 at half rate with four phase outputs.
     - Bench ``divider_chain`` at 5.5 and 7.2 GHz at every corner and 7.6 GHz at fast (rows ``divider_chain_ratio`` and ``divider_chain_ratio_top``), ``div16_illegal``. The slice has an NMOS preamp, so the chain also counts 32 at the slow process and -40 C.
   * - F2
     - The slice after the ÷2 does not toggle on 0.37 V a side at the slow corner, so fb has no edge.
     - blocks lock at slow
     - First inverters twice as wide, a weaker cross pair, and an NMOS differential preamp ahead of the coupling capacitors.
     - Row ``divider_chain_ratio`` at slow, row ``lock`` at slow.
   * - F3
     - The fast-corner loop deck has no operating point (an HBT self-heating NaN).
     - blocks lock at fast
     - rshunt=1e9 for every simulation, and the bias cell's HBTs run without self-heating (selft=0), which also cures the I/Q bench at 125 C with mismatch. The pump bench runs from the bias cell.
     - Row ``lock`` at fast, bench ``pump``.
   * - F4
     - The VCO is not settled when the loop starts, so the loop's transient is a drift and not a phase step.
     - blocks model agreement
     - The varactor bias follows each core's drain tap, the gate and bank resistors are smaller and the cascode bias runs at 200 uA, so at a held vtune the frequency from 10 ns is within 0.6 MHz of its settled value at every corner. In the closed loop the reference still starts 3 to 4 ns after the tank.
     - Row ``qvco_settling`` (0.37 to 0.59 MHz). Row ``loop_vco_offset``, the offset over the transistor run's first five cycles, is not met (1.58 to 1.85 MHz) and is listed. ``make loop-late`` runs the loop from a reference 50 ps behind, where the lock error reads 29.8 ps at slow and the model is 24 to 26 % off at tt and slow (listed as ``loop_late_reference``).
   * - F5
     - The I/Q buffers stop at the slow process and -40 C.
     - blocks the product
     - An rppd-loaded gain stage and replica-biased split-gate inverters.
     - Row ``iqbuf_duty`` with ``at = {temp = [-40, 125]}`` at every corner (47.1 to 51.0 %).
   * - F6
     - The PFD overlap leaves 150 to 250 ps at the crossings (281 and 147 ps).
     - costs static phase error margin
     - The reset delay is an rppd RC into a larger reset inverter, with the reset loop's gates twice as wide, so the RC carries most of the delay and rppd spreads little over corners and temperature.
     - Row ``pfd_overlap`` at every corner (157.9 to 224.7 ps, schematic, clean-clone sign-off run of commit 74416a6) and the pump bench at the crossings (240.0 and 166.1 ps, ``make crossings``, doc/crossings.rst).
   * - F7
     - The passive force ladder takes 0.9 us, which brings the lock time over 10 us.
     - blocks lock time
     - Buffered force levels (G4).
     - Row ``force_settle`` (at most 300 ns), 91 to 187 ns at every corner and crossing.
   * - F8
     - The locked tank rows gave no reason for a deck without a supply.
     - tank rows open
     - The locked rows now give the reason, and the project's own copies of those rows are gone.
     - Rows ``tank_mode_low``, ``tank_mode_high`` and ``tank_q_gain``.
   * - G1
     - A Gray count of fb and the Johnson phase can disagree by a whole turn, so windows read 505, 512 or 519 at lock.
     - blocks lock on silicon
     - The count unwraps from the Johnson state alone, and the Gray count only detects a stopped divider.
     - Logic bench case ``phase_sweep`` with real clock-to-Q and 3 ps of reference jitter (windows 511 to 513), and the fault ``logic_gray_turns``.
   * - G2
     - A Gray count that must advance by one each cycle rejects good windows off frequency.
     - blocks calibration
     - A window is invalid only when the Gray count advanced in fewer than half of its cycles.
     - Logic bench case ``off_frequency`` (75 MHz off, windows valid).
   * - G3
     - The measured fine range may not cover a band step plus twice the temperature drift.
     - costs margin
     - Measure the drift, then a fifth bank bit or a larger varactor if needed.
     - Measured on the vco_start bench at -40 and 125 C at each process's lock band: 11.6 MHz (tt), 9.3 MHz (slow) and 23.1 MHz (fast). Every band's fine range holds the larger step beside it plus twice the worst drift by at least 7 MHz.
   * - G4
     - The force path must settle 0.22 V to 5 mV in 0.3 us into 30.8 pF.
     - blocks lock time
     - Unity-gain buffers off a 20 uA ladder and a transmission gate for each level.
     - Row ``force_settle``; the blocks command measures the force path's resistance for the model.
   * - G5
     - Restarts had no limit, so a chattering lock or a glitching stage searched forever.
     - cal_fail never fires
     - Every restart is counted and the third sets cal_fail with its cause.
     - Logic bench cases ``stopping_divider`` and ``out_of_reach``.
   * - L1
     - Two windows within one count of 512 accept a loop up to 12.5 MHz off, so a VCO that cannot reach the target locks falsely and the restart after no lock never fires.
     - false lock
     - Lock also needs 256 consecutive reference samples on the two Johnson states beside the fb edge, and eight samples away from them are a loss of lock. This costs 0.38 us of lock time.
     - Logic bench case ``out_of_reach`` at 8 and 11.5 MHz (cal_fail with cause 3). A miss under 6.25 MHz locks briefly and falls on the slip rule; no case covers it yet.
   * - H1
     - The pump delivers about 3.5 fC a cycle at zero phase offset, because both switches of a pair are off where their gates cross near mid-rail. This is 9.6 ps of nominal static phase error at tt and most of the lock error.
     - costs margin
     - The last inverters of each PFD stage are skewed so that each pair's gates cross beyond that pair's own threshold. The drives are make-before-break only in part and the two pairs are not driven alike (listed).
     - Own row ``pump_zero_delay_charge`` (at most 0.5 fC at every corner, 0.05 to 0.19 fC) and ``static_phase_error`` with eight samples (12.5, 15.2 and 9.0 ps at tt, slow and fast), clean-clone sign-off run of commit d77c98e.
   * - H2
     - The 45-cycle settling run ends after about one closed-loop time constant, so the lock figure is half transient (21.6 ps early and 29.8 ps late at slow).
     - false pass of lock
     - Settling runs from the model's settled state, 20 ps early and 20 ps late side by side, as many cycles as the model needs for its transient to stay under 1 ps. The lock error is the worse of the two.
     - Rows ``lock_typical`` and ``lock``. The bench prints both starts' errors and the cycle count (68, 69 and 67 cycles and 6.8, 6.6 and 5.2 ps at tt, slow and fast, clean-clone sign-off run of commit d77c98e). ``tests/test_loop_settling.py`` holds the stop rule and the pick.
   * - H3, K1, K3
     - The varactor bias hangs from vdd with 0.28 V of headroom at slow, so pushing is -48 MHz/V and supply_jitter 4.42 to 4.78 ps. The off bank switches at vdd and the tail current add terms of the other sign.
     - blocks supply_jitter at slow
     - Not fixed. The terms were measured apart (-125, +30 and +47 MHz/V at slow). A QVCO that met 15 MHz/V at every corner crept 1.1 to 1.7 MHz after its start and was not kept.
     - Row ``supply_jitter``, a listed miss at slow (5.07 ps, clean-clone sign-off run of commit d77c98e).
   * - H5
     - The settling run's behavioural oscillator leaves the QVCO's load off vtune.
     - costs agreement
     - The stand-in carries the load that the loop bench measures at its lock band, with the vtune wire inside it.
     - Bench ``loop`` prints ``vtune_load_pf``.
   * - H7
     - The pump's noise is 50 pA/rtHz at 1 MHz, mostly the replica's, which the servo copies with the mirror ratio of 8.
     - costs jitter margin
     - The replica is half the main pump and the sources are 1 um long.
     - Own row ``pump_noise`` (at most 25 pA/rtHz at every corner, 23.0 to 23.9), row ``jitter`` from the blocks command (0.21 to 0.26 ps, an estimate), clean-clone sign-off run of commit d77c98e.
   * - K5
     - Two 120-cycle settling runs a corner in series would put loaded CI over its limit.
     - CI time-out
     - The two settling runs go side by side and stop by the model's count.
     - The loop bench prints the CPU and wall minutes of each run.
   * - X1
     - The divide-by-2's wire estimate of 4 fF a latch output is a quarter of the 14.0 to 15.4 fF that extraction finds, so the slow corner's f_max falls from 9.02 GHz on the schematic to 7.86 GHz extracted (clean-clone CI run of commit bbfeab3) against 7.2 GHz.
     - costs margin
     - Lanes and tracks spaced out (from 7.77 GHz in the first drawing). The remaining 9 % is kept. A narrower latch would shorten the lanes further.
     - Row ``div2_max_frequency`` on the extracted netlist at every corner, and every floqtx bench on the extracted divider.
