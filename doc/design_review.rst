Design review
=============

The plan was reviewed twice before design work, by readers who had no part in it and worked from the specification and the plan alone. The first review found R1 to R11, the second found S1 to S4. Each finding is a case that fails, worked through by hand. The table gives the fix taken and the test or run that now covers it. Where the covering part is not built yet, the finding stays open and the part is listed in ``signoff/pending``.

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
     - Bench ``div16_illegal``: one start in each illegal cycle, row ``div16_recovery`` (at most 16 clocks) at every corner. It takes 13 clocks at tt and fast and 21 at slow, a listed miss. The logic half is open until the logic is built.
   * - R2
     - Keeping the closer of the last two probed bands picks band 7 at 65 MHz off when band 8 is 5 MHz off.
     - blocks lock
     - Every probe's count is kept, and the choice is between the last band above the target and its neighbour below, with one more window where that neighbour was never measured.
     - The loop bench applies the same rule to its preset band, tested in ``tests/test_loop.py`` over targets across all sixteen bands. The logic bench sweep is open until the logic is built.
   * - R3
     - With a 100 ps start error the linear loop still holds 12 to 18 ps in cycles 36 to 40, and the static offset brings the lock row to its limit.
     - false failure
     - The loop bench starts from a 50 ps error, runs 45 cycles and takes the lock error over cycles 40 to 45, with the trim code chosen from the measured VCO gain.
     - Rows ``lock_typical`` and ``lock``, bench ``loop``.
   * - R4
     - A 64-cycle trim window measures the VCO gain to ±14 %.
     - costs margin
     - Two 256-cycle windows and a 5-bit trim of 20 µA steps.
     - Open until the logic and the model are built (``loop_bandwidth``, ``lock_time``).
   * - R5
     - The first loop values gave 4.2 MHz and 46.5°.
     - blocks loop rows
     - Superseded by S4, which solved the filter as one network.
     - Bench ``lpf`` prints R1, C1, C2, R3, C3 and the zero at every corner.
   * - R6
     - A PFD of kit flip-flops overlaps up and down by 0.35 to 0.50 ns, which is 30 ps of static phase error at 5 % pump mismatch.
     - blocks static phase error
     - A hand-written tri-state PFD with 150 to 250 ps of overlap.
     - Bench ``pump`` prints the overlap at every corner, row ``pfd_overlap``. The mismatch samples of ``static_phase_error`` are open.
   * - R7
     - A dummy pair on the Q tank differs from the ÷2 on the I tank by far more than the 0.3 fF tank budget.
     - blocks I/Q phase
     - The Q tank drives a second instance of the same ÷2 cell, loaded by a copy of the ÷16's input slice (``cells/floqtx.sp``).
     - The loop bench simulates both instances, each ÷2 fed by its own 50 µA from the bias cell. Row ``iq_phase`` is open until the I/Q bench is built.
   * - R8
     - A part calibrated cold loses lock as it heats, because the fine range leaves only a quarter band step.
     - costs margin
     - Fine range of at least 1.7 band steps plus twice the lock-point drift, and the coarse bank split between both windings.
     - Open until the model's temperature-ramp case and the range rows are built.
   * - R9
     - The kit's shortest driver gives about 2.6 ps peak-to-peak of supply jitter alone.
     - would block a row
     - The binding row counts the VCO's pushing, the buffers' share is the stretch row ``supply_jitter_total``.
     - Bench ``iqbuf`` prints ``delay_slope_ps_per_v``. The supply rows are open until the blocks command is built.
   * - R10
     - The CI budget did not close against 30 minutes.
     - CI time-out
     - The loop bench measures only what the comparison needs, and prints its own CPU and wall time.
     - Bench ``loop`` prints ``cpu_minutes`` and ``wall_minutes``.
   * - R11
     - At 50 steps a cycle, trap lowers the LC oscillator's frequency by about 8 MHz.
     - false failure
     - The preset vtune comes from the loop-loaded VCO at the loop's own time step, in the same run.
     - Bench ``loop`` (its forced runs use the loop deck and step). The ±3 MHz model run is open until the model is built.
   * - S1
     - A stopped VCO, ÷2 or slice freezes fb_phase on a legal code, which the unwrapping reads as exactly on frequency, so lock stays high.
     - lock held with no clock
     - The logic must count fb edges on a small Gray counter and treat a window in which it does not advance about once a reference cycle as invalid and out of lock.
     - Open until the logic is built, listed as ``review_stopped_divider``.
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
     - Re-solved as one network: R1 8 kΩ, C1 30 pF, C2 0.2 pF, R3 1 kΩ, C3 0.6 pF with the varactor load, 600 µA at 220 MHz/V. This gives 5.05 MHz and 65.8° including the sampling lag. The trim scales the pump current with the measured gain. The varactors' share of C3 is not measured yet.
     - ``tests/test_loop_gain.py`` holds both results. The model's loop rows are open.
