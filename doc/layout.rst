Divide-by-2 layout
==================

The CML divide-by-2 is the one drawn block of floqtx. ``layout/div2.py`` places the kit's PCells (nmos, rppd, cmim, ptap1) at its own coordinates and draws every wire, and ``make layout`` writes ``build/layout/div2.gds``. The I and Q dividers are two instances of this one cell. ``signoff/div2.toml`` signs it off alone (DRC in the kit's KLayout deck, LVS by Magic and netgen, extraction, and the row div2_max_frequency on the extracted netlist), and ``signoff/floqtx.toml`` gives the cell its layout, so every floqtx bench simulates the extracted divider in both instances.

.. image:: plots/div2_layout.png

The plot is drawn by ``make layout-plot`` (``layout/plot.py``) from the GDS of the commit it belongs to.

Floorplan
---------

The cell is 36.0 by 51.8 um (1866 um² as signoff measures it). The master latch is the left column and the slave latch the right, drawn once as ``div2_latch`` and mirrored, so the cell is symmetric about its vertical axis. Each column holds, from the bottom, the tail (two rows of 15 fingers under one shared gate strap), the clock pair, the track pair, the hold pair and the two 600 ohm loads, inside its own substrate ring. The mirror diode sits on the axis between the columns, on the same gate strap as both tails. The coupling capacitors sit under the columns, with the clock bias resistors between them and rbottom across the bottom.

Inside a column the devices carry M2 tracks across their fingers, and M3 lanes join the tracks of one net from row to row. M4 tracks join the columns. The two clock tracks run under the columns and have the same length (20.6 um), and each reaches one clock device of each latch. The four data tracks run over the loads, 1.3 um apart, with out_n and out_p at the outer edges and master_n and master_p between them.

Matching
--------

The track and hold pairs have four fingers a side in the order ABBA, so each pair has a common centroid on the column's axis. Each clock pair is one unit a side, mirrored about its shared source. The loads, the tails and the coupling capacitors are mirrored about the column or cell axis. The inversion that closes the divider loop crosses one pair of data tracks, so the p and n wires of one output are not exact mirror images. Their extracted capacitances differ by 1.4 fF (out_n against out_p). This skews the two phases of one divider a little, but it is the same in the I and Q instances, so it does not enter the I/Q phase.

Extracted wiring
----------------

Capacitance only is extracted, as the kit notes advise. The table compares the extracted total of each net (to ground and to other nets) with the cparasitic estimates that the schematic held before drawing. The extracted figures come from ``signoff extract signoff/div2.toml`` on the committed layout, and the estimates from the schematic before drawing.

.. list-table::
   :header-rows: 1

   * - net
     - estimate (fF)
     - extracted (fF)
   * - out_p, out_n
     - 4, 4
     - 14.0, 15.4
   * - master_p, master_n
     - 4, 4
     - 15.0, 14.8
   * - master_tail, slave_tail
     - 3, 3
     - 15.3, 15.3
   * - track and hold nodes
     - 3 each
     - 7.0 to 7.2
   * - clock_p, clock_n
     - 3, 3
     - 9.2, 9.2
   * - in_p, in_n
     - 2, 2
     - 1.1, 1.1

The outputs carry three to four times the estimate. For out_n, 3.7 fF is to ground, 5.5 fF to the slave's own track and hold nodes (mostly between neighbouring source and drain wires inside the pairs), 2.0 fF to out_p and 3.3 fF to the master's outputs along the lanes and tracks that join the latches. The first drawing, extracted in a working run that was not committed, had the data lanes 1 um apart and the M4 tracks 0.6 um apart, which gave 16.7 to 18.8 fF. Spacing the lanes 2 um apart and the tracks 1.3 um apart brought this to 14.0 to 15.4 fF.

Effect on the rows
------------------

The highest input frequency that divides by exactly 2 from a 0.3 V swing a side, loaded by the c2c slice, fell as follows. The schematic column comes from ``signoff sim signoff/div2.toml div2 --schematic`` at each corner with the wire estimates still in the schematic, and the extracted column from ``signoff run signoff/div2.toml`` in the clean-clone CI run of commit bbfeab3.

.. list-table::
   :header-rows: 1

   * - corner
     - schematic with estimates (GHz)
     - extracted (GHz)
     - limit (GHz)
   * - tt
     - 10.30
     - 9.06
     - at least 7.2
   * - slow
     - 9.02
     - 7.86
     - at least 7.2
   * - fast
     - 11.00
     - 9.81
     - at least 7.2

At the slow corner the schematic had 1.8 GHz above the limit and the extraction takes 1.2 GHz of it, which leaves 0.66 GHz (9 %).

The floqtx rows moved little. The table compares the clean-clone sign-off run of commit 5b522bc (schematic divider with estimated wires) with that of commit bbfeab3 (extracted divider in both instances). Between the two, the I/Q bench's probes were lengthened and its phase window moved to 9.5 ns, so the slow I/Q figure reflects that change as well as the extraction (see the design failures).

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - schematic divider
     - extracted divider
   * - range_low, range_high, band_overlap
     - slow
     - 5.60 GHz, 6.78 GHz, 44.8 MHz
     - 5.60 GHz, 6.78 GHz, 44.7 MHz
   * - range_low, range_high, band_overlap
     - fast
     - 6.14 GHz, 7.42 GHz, 85.7 MHz
     - 6.14 GHz, 7.41 GHz, 85.6 MHz
   * - iq_phase (worst of 8 samples)
     - tt, slow, fast
     - 1.04, 1.75, 0.71 degrees
     - 1.05, 1.29, 0.72 degrees
   * - lock
     - tt, slow, fast
     - 4.48, 5.51, 16.63 ps
     - 4.57, 5.02, 16.77 ps
   * - power
     - tt
     - 30.95 mW
     - 30.89 mW
   * - model_agreement
     - tt, slow, fast
     - 8.3, 9.5, 17.1 %
     - 9.9, 10.3, 17.1 %
   * - loop_bandwidth, phase_margin
     - tt
     - 5.47 MHz, 68.3 degrees
     - 5.46 MHz, 68.3 degrees
   * - ref_spur
     - tt, slow, fast
     - -71.5, -65.7, -56.8 dBc
     - -71.8, -65.6, -56.9 dBc
   * - supply_jitter
     - tt, slow, fast
     - 0.36, 8.3, 1.70 ps
     - 0.53, 8.07, 1.75 ps
   * - lock_time
     - every corner
     - 8.84 us
     - 8.84 us
   * - divider_chain_ratio
     - every corner
     - 32
     - 32

The divider's clock inputs load the tanks through 54 fF coupling capacitors, so the 6 fF of extra clock wiring reaches the tanks only in part, and the range figures change by at most 0.01 GHz. The divider chain still counts 32 up to 7.2 GHz at every corner and 7.6 GHz at fast.
