floqtx datasheet
================

floqtx is an integer-N charge-pump PLL that makes the 6.4 GHz quadrature write clock of a DRAM interface PHY from a 200 MHz reference, in IHP SG13G2 1.2 V CMOS. It runs from 1.2 V ±5 % over -40 to 125 °C. The oscillator is a quadrature VCO of two transformer-coupled LC cores with drain-to-gate feedback, linked by direct modulation of their cross-coupled pairs' current. Sixteen switched-capacitor bands and MOS varactors tune it. A CML ÷2, a CML-to-CMOS slice and a TSPC Johnson ÷16 close the loop at a fixed ratio of 32 through a tri-state PFD, a current-matched charge pump and a third-order passive filter. A 50 MHz control block searches the band, trims the pump current to the measured VCO gain and watches lock. The analog blocks are transistor-level SPICE subcircuits, the control block is synthesisable SystemVerilog, and a real-number model of the whole loop is delivered with it.

Block diagram
-------------

::

   ref_clk 200 MHz ─► PFD ─► CP ─► loop filter ─vtune─► QVCO ─┬─ I ─► I/Q buffers ─► clk_i_p/n
                       ▲      ▲ trim, force         band ▲     ├─ Q ─►            ─► clk_q_p/n
                       │      │                          │     ├─ I ─► CML ÷2 ─► c2c ─► TSPC Johnson ÷16 ─┐
                       │      │                          │     └─ Q ─► CML ÷2 ─► c2c (matched load)      │
                       └──────┼──────── fb 200 MHz ◄─────┼─────────────────────────────────────────────────┘
                            bias: bandgap, V/R currents, buffered vforce levels
    control at 50 MHz (ref/4): start-up sequencer, band search, pump trim, lock detector, registers ◄── fb_phase[3:0], fb

The Q tank drives a second ÷2 and slice that go nowhere, so that both tanks carry the same load. The ÷16's four Johnson phases (fb_phase) are sampled on every reference edge, so the control block counts the VCO in units of four cycles.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.2 V ±5 %, one domain for the analog blocks and the control block
   * - ref_clk
     - in
     - 200 MHz reference, CMOS levels, driven by a kit sg13g2_buf_4 through 50 Ω, with one kit inverter input of control-block load on ref_clk and on fb besides the PFD
   * - rst_n
     - in
     - asynchronous reset of the control block, active low, released on ref_clk
   * - clk_i_p, clk_i_n, clk_q_p, clk_q_n
     - out
     - 6.4 GHz quadrature clock, CMOS levels, each into up to 40 fF
   * - lock
     - out
     - high while the loop is locked
   * - cfg_clk
     - out
     - the 50 MHz control clock (ref_clk ÷4), which times the register port
   * - reg_addr[2:0], reg_wdata[7:0], reg_we
     - in
     - register write port, sampled on the rising edge of cfg_clk
   * - reg_rdata[7:0]
     - out
     - register read data, one cfg_clk cycle after the address

Inside the IP the control block drives the analog part through en, band[3:0], trim[4:0], force, force_sel[1:0] and dcc_on, and reads fb and fb_phase[3:0] from the ÷16.

The PFD takes each input through a two-inverter buffer of its own, the same on ref and on fb, so that both of its stages take their clock from like edges. The buffers' first inverters still take a slower edge a little later, so the static phase error, the pump's charge at zero skew and the reference spur are given for the ref_clk drive above, with fb from the ÷16's own output stages, and a sharper or slower reference edge, or more load on fb, moves the static phase error. Through two inverters of 1.5/3 and 3/6 µm in place of the kit buffer the nominal error moves from 3.46 to 5.32 ps at tt, from 5.43 to 7.89 ps at slow and from 1.87 to 3.25 ps at fast, with fb ahead of ref in each (pump bench, schematic, clean-clone CI run of commit 6bf0069, which runs the sharp reference at nominal alone; ``PUMP_SHARP_SAMPLES=1`` brings it into every sample).

Register map
------------

Every register is eight bits wide. Bits not named read 0 and are ignored on a write.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - reset
     - bits
   * - 0
     - control
     - read/write
     - 0x01
     - 0 enable, 1 restart (write 1, reads 0), 2 manual, 3 dcc_hold (holds the duty-cycle correctors at their centre)
   * - 1
     - band
     - read/write
     - 0x08
     - 3:0 band used in manual mode
   * - 2
     - trim
     - read/write
     - 0x0c
     - 4:0 pump trim used in manual mode
   * - 3
     - status
     - read
     - 0x00
     - 0 lock, 1 loss_of_lock, 2 cal_fail, 6:3 cause
   * - 4
     - band result
     - read
     - 
     - 3:0 band found by the search, 7:4 sequencer state
   * - 5
     - trim result
     - read
     - 
     - 4:0 trim chosen by the calibration, 6 dcc_ready (dcc_on has been high for 16 cfg_clk cycles), 7 ref_stopped (the reference has stopped since reset or the last restart through the control register)
   * - 6
     - count low
     - read
     - 
     - 7:0 of the last window's count of the frequency meter
   * - 7
     - count high
     - read
     - 
     - 3:0 bits 11:8 of the last window's count, 5:4 restarts (cleared once lock has held for 64 windows)

The cause field reads 1 for a target beyond the end bands, 2 for a trim that leaves the loop outside 4 to 6 MHz, 3 for no lock before the time-out, 4 for loss of lock, 5 for a stopped divider, 6 for an illegal divider state, 7 for a stopped reference, whose restart is not counted, and 8 for a count at a wrong rate.

The duty-cycle correctors of the output buffers run (dcc_on high) while the VCO is enabled and dcc_hold is 0 and otherwise hold their correction at the centre, and dcc_ready is a count, not a measurement of the duty cycle, that clears at once when dcc_on falls.

Start-up and calibration
------------------------

After reset the sequencer enables the bias and the VCO and waits 20 cfg_clk cycles (400 ns). It then forces vtune to the mid level (vforce_mid, 0.57 V at tt) for 15 cycles (300 ns). The band search is a binary search over the sixteen bands, with one window of 128 reference cycles a step, that keeps the band whose count lies nearest to 1024 (6.4 GHz in units of four VCO cycles). The pump trim then forces vtune to the low and then the high level, counts 256 reference cycles at each after 15 cycles of settling, and sets the 5-bit trim so that the product of the pump current and the measured gain gives the 5 MHz bandwidth of the design. Finally the force is released and the lock detector counts 64-cycle windows. Lock is asserted after two windows in a row within one count of 512, with the sampled Johnson phases steady beside the fb edge for 256 reference cycles.

The model runs this sequence with the real control block at 8.86 µs from reset to lock at every corner (row lock_time, clean-clone CI run of commit 533d4a0), one cfg_clk cycle later than with the ungated lock port of earlier runs, because the lock pin is a register. A restart repeats the sequence from the forced mid level. A window is invalid, and restarts the search, when it holds an illegal Johnson code, when the Gray count of fb advanced in fewer than half of its reference cycles, or after three reference cycles in a row with no Gray advance, counted across windows, which catches a divider stop that a frozen Johnson code would read as exactly on frequency. These are the stopped-divider causes. A window is also invalid, with the wrong-rate cause, when the Gray count's advance over it is off the window's length by more than a quarter, or when the fast flag rose in it. The Johnson state alone reads 16 states a reference cycle as 8, so fb at twice the reference's rate, as from a halved reference or a ÷2 that stops dividing, would otherwise count as on frequency. At the reference's rate the advance reads the length ±1, and the search's bands, 13 % below to 16 % above the target, stay inside the quarter. A third counted restart sets cal_fail and leaves lock low. The count clears once lock has held for 64 windows, and the last cause stays readable.

After a restart for a stopped divider or a wrong rate, the sequencer holds vtune at the mid level until the stalled and fast flags have stayed low for 15 cfg_clk cycles, so that one event counts once. A hold that lasts 100 cfg_clk cycles (2 µs) counts as the next restart, so a divider frozen for good, a QVCO that never starts and a halved reference reach cal_fail. In the logic bench around the model (clean-clone CI run of commit 533d4a0), a 1 µs divider stop and 1 µs of fb at twice its rate while locked each cost one restart and lock returns, a divider frozen after lock and a QVCO that never starts end in cal_fail with cause 5 at 13.2 µs and 5.5 µs after reset, and a 100 MHz reference ends in cal_fail with cause 8 at 11.1 µs after reset.

The lock pin is a register of the 50 MHz domain, whose input is the sequencer's lock and which two flags clear at once. The stalled flag is raised after three reference cycles with no Gray advance, and the fast flag after two reference cycles in a row each with a Gray advance of two or more, which fb below 1.5 times the reference never gives. Either flag holds the pin low until the sequencer's lock has fallen, so that the pin cannot return before the window is judged. The flag is taken on the falling reference edge, half a cycle after the Gray count settles. Lock falls 27.5 to 27.6 ns after a divider stop on a reference edge or just ahead of one, 17.5 ns after fb doubles, and 35 ns after the last reference edge at full rate when the reference is halved (logic bench around the model, clean-clone CI run of commit 533d4a0).

A watchdog clocked by fb counts fb edges between moves of a Gray count of the reference. When three fb edges pass with no move, it clears the lock pin at once, because the 50 MHz logic runs from the reference and stops with it, and the sticky ref_stopped bit is set. Both clears release only after the sequencer's lock is low. Lock falls 26 ns after the last reference edge (logic bench around the model, clean-clone CI run of commit 533d4a0). When the reference returns, the sequencer restarts with cause 7, and that restart is not counted towards cal_fail. A reference that starts after reset is released leaves every output known, and the part locks 8.86 µs after its first edge when it starts 5 µs late (logic bench around the model, clean-clone CI run of commit 533d4a0).

Output clocks
-------------

Each output pair comes from one I/Q buffer pair fed by both nodes of its tank: split-gate stages AC-coupled from each node, a DC inverter, a self-biased inverter and a split-gate output stage into the 40 fF load, with weak cross-coupled keepers between the two pins. A duty-cycle corrector on each pair senses both pins through matched slicers and RC filters and steers the output stage's nmos levels until the two pins' duties agree; it runs while dcc_on is high and holds its correction at the centre otherwise. It equalises the two pins of a pair, but not their common duty, which the output stage sets.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - slow
     - fast
     - source and run
   * - frequency
     - 6.4 GHz
     - 6.4 GHz
     - 6.4 GHz
     - 32 tank cycles in every fb period, loop bench, ten reference cycles on transistors with the extracted ÷2
   * - duty, worst of the four pins over eight mismatch samples, from 8 ns with the corrector on from the start
     - 47.5 to 51.3 %
     - 47.5 to 57.1 %
     - 48.9 to 51.4 %
     - iq bench, schematic buffers on the QVCO with its loads
   * - duty with the corrector run 50 ns, from a tank pair with a differential second harmonic of 0.1
     - 48.7 to 49.2 %
     - 43.4 to 46.3 %
     - 49.6 to 50.1 %
     - dcc bench, schematic buffers
   * - I/Q phase error at the pins, worse of both edges over eight mismatch samples (tanks)
     - 5.0° (0.42°)
     - 15.5° (0.44°)
     - 5.1° (0.43°)
     - iq bench
   * - lowest high level and highest low level, of the supply, over eight mismatch samples
     - 97.2 and 0.2 %
     - 82.9 and 18.3 %
     - 100.6 and -1.2 %
     - iq bench
   * - the same at -40 and 125 °C from the smallest tank swing, worst
     - 95.9 and 2.3 %
     - 85.0 and 15.8 %
     - 99.4 and -0.2 %
     - iqbuf bench, schematic buffers
   * - rise and fall, 10 to 90 %, into 40 fF
     - 39.0 and 38.1 ps
     - 50.1 and 50.8 ps from 20 to 80 %, as the pins do not reach 10 and 90 %
     - 27.2 and 27.4 ps
     - read from the dcc bench's waveforms with a script outside CI, commit a0b3557
   * - supply power of the four buffers and both correctors
     - 6.95 mW
     -
     -
     - iqbuf bench

Unless a row names another, the figures come from the clean-clone CI run of commit 533d4a0 (the same as in that of commit f37a15f), on schematic buffers with the supply-immune QVCO and both tails on one centre-tap net. The I/Q phase error at the pins, the duty of the output clocks, the swing at slow and the power are listed misses with their attempts in the project's pending list; the phase error is delay mismatch between the I and Q chains, which the corrector does not see.

Performance
-----------

The table holds every row of the specification and the project's own rows, with the worst figure at each corner over its mismatch samples and swept conditions. The corners are tt (1.2 V, 27 °C), slow (slow process, 1.14 V, 125 °C) and fast (fast process, 1.26 V, -40 °C). Rows held at tt alone show one figure. The source column says whether a figure comes from the model, from schematics or from the extracted ÷2. Every floqtx bench simulates both ÷2 instances as extracted from the drawn layout (Magic's netlist with its parallel fingers merged), and the other blocks as schematics with estimated wire loads. Jitter, supply jitter, spur, lock time, bandwidth and phase margin are model figures on parameters that the blocks command measures at the same corner. The loop bandwidth is the open-loop unity-gain frequency. The supply jitter takes the QVCO's pushing between two settled operating points, and with the pushing at the ripple's frequencies supply_jitter and supply_jitter_total fail, as their rows say (listed). The closed loop is simulated from the same presets in ten reference cycles with every block on transistors from a 50 ps phase error, which give the cycle count, the correction, the power and the model comparison, and in a settling run with the oscillator and dividers behavioural and fitted at that corner, which gives the lock error. The settling run starts with C1 and vtune at the model's settled state and the reference 20 ps early. It runs until the model's own transient is under 1 ps, and the lock error is its largest over the last five cycles. The integrated jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

.. include:: results_table.rst

A row marked missed is listed in the project's pending list with its best figure and the attempts made. The stretch rows gate nothing.

Area
----

The drawn ÷2 is 36.0 × 51.8 µm (1866 µm²) a copy, and the IP holds two copies. The routed control block takes a core of 142,084 µm², of which its 5260 standard cells cover 70,239 µm² (flow bench of the clean-clone sign-off run of commit 49e8b20). The other analog blocks are estimated from their devices by ``python3 doc/area.py --div2-um2 1866.2``: each MOSFET as its finger width plus 0.6 µm by its fingers at the gate length plus 0.46 µm, capacitors and resistors by their bodies plus 1 µm a side, and the sum doubled for wiring, wells and spacing. The transformers lie outside the drawn area and are not counted.

.. list-table::
   :header-rows: 1

   * - block
     - copies
     - area a copy (µm²)
     - source
   * - QVCO without its transformers
     - 1
     - 58,923
     - estimate
   * - CML ÷2
     - 2
     - 1,866
     - drawn layout
   * - c2c slice (Q side)
     - 1
     - 791
     - estimate
   * - ÷16 with its slice
     - 1
     - 1,105
     - estimate
   * - PFD
     - 1
     - 530
     - estimate
   * - charge pump
     - 1
     - 13,886
     - estimate
   * - loop filter
     - 1
     - 42,724
     - estimate
   * - bias cell
     - 1
     - 45,808
     - estimate
   * - I/Q buffers
     - 1
     - 10,926
     - estimate
   * - control block
     - 1
     - 142,084
     - routed core

The analog blocks add up to about 0.18 mm² and the IP to about 0.32 mm² with the control block.

Plots
-----

.. figure:: plots/tuning_corners.png

   Every band at both ends of the usable vtune at slow, tt and fast, with the QVCO loaded as in the loop and the ÷2 extracted (vco bench of the clean-clone CI run of commit f37a15f, each point started from the QVCO's running levels).

.. figure:: plots/lock_tt.png

   Phase error at the PFD at tt: the ten transistor cycles and the model from a 50 ps start, and the two settling runs with the oscillator and dividers behavioural from 20 ps either side, whose last five cycles (shaded) give the lock row (loop bench of the clean-clone CI run of commit f37a15f, schematic blocks with the extracted ÷2).

.. figure:: plots/div2_layout.png

   The drawn ÷2 (``make layout-plot``).

.. figure:: plots/phase_noise.png

   Phase noise by source at slow, the corner with the most jitter, an estimate from simulated sensitivities and device noise (blocks command of the clean-clone CI run of commit f37a15f, schematic blocks with the extracted ÷2, drawn by ``doc/plots.py --phase-noise``).
