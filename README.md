# floqtx

floqtx is an integer-N charge-pump PLL IP in IHP SG13G2 1.2 V CMOS that makes the 6.4 GHz quadrature write clock of a DRAM interface PHY from a 200 MHz reference. It runs from 1.2 V ±5 % over -40 to 125 °C. The oscillator is a quadrature VCO of two transformer-coupled LC cores with drain-to-gate feedback, linked by direct modulation of their cross-coupled pairs' current (Baek et al., "Analysis on Resonator Coupling and its application to CMOS Quadrature VCO at 8 GHz", sections II and III). Every analog block is a hand-written SPICE subcircuit on the kit's devices.

```
 ref_clk 200 MHz ─► PFD ─► CP ─► loop filter ─vtune─► QVCO ─┬─ I ─► I/Q buffers ─► clk_i_p/n
                     ▲      ▲ trim, force         band ▲     ├─ Q ─►            ─► clk_q_p/n
                     │      │                          │     ├─ I ─► CML ÷2 ─► c2c ─► TSPC Johnson ÷16 ─┐
                     │      │                          │     └─ Q ─► CML ÷2 ─► c2c (matched load)      │
                     └──────┼──────── fb 200 MHz ◄─────┼─────────────────────────────────────────────────┘
                          bias: bandgap, V/R currents, buffered vforce levels
  logic at 50 MHz (ref/4): start-up sequencer, band search, pump trim, lock detector, registers ◄── fb_phase[3:0], fb
```

The divide ratio is fixed at 32. The Q tank drives a second instance of the ÷2 and of the CML-to-CMOS slice, so both tanks see the same load. The ÷16 is the slice, one TSPC toggle stage and a four-stage self-correcting Johnson counter, whose four phases the logic samples at every reference edge to count the VCO in units of four cycles.

The logic (`rtl/`, SystemVerilog) powers the loop up, searches the sixteen bands with vtune forced to mid, measures the VCO gain between the low and high force levels and trims the pump current to it, then releases the force and waits for lock. Lock needs two 64-cycle windows within one count of 512 and 256 reference samples on the two Johnson states beside the fb edge. A third restart sets cal_fail, and the count clears once lock has held for 64 windows. A watchdog clocked by fb clears lock at once when the reference stops, and the restart that follows is not counted. A window is also invalid when the Gray count of fb stops for three reference cycles or advances by more than a quarter off the window's length, which a halved reference or a ÷2 that stops dividing would give, and the lock pin is a register that these flags clear at once. A divider that stops or never starts ends in cal_fail after three restarts. The real-number model (`model/`) puts the same logic inside block models of the QVCO, dividers, PFD, pump, filter and force switches, whose parameters come from block runs at the same corner.

## Results

The CML ÷2 is drawn (`layout/div2.py`, see `doc/layout.rst`) and signed off alone in `signoff/div2.toml`, on its extracted netlist. Every floqtx bench simulates both ÷2 instances as extracted, through Magic's netlist with its parallel fingers merged into one device with the kit model's m (`layout/merge_fingers.py`, run by `make layout`; 15 devices a cell in place of 111, every capacitance kept), and the other blocks as schematics with estimated wire loads. Unless a row names another run, the figures come from the clean-clone CI run of commit 6bf0069 (`signoff run` on both configurations), which took 3136 s and 371.8 CPU minutes on a quiet 8-core machine. The datasheet (`doc/datasheet.rst`) holds every row at every corner, generated from that run, with the ports, the register map, the start-up sequence and the areas. Rows marked own are the project's own rows in `signoff/floqtx.toml`. The rows that are not met are listed in `signoff/pending` with their reasons and attempts. Every row of the specification is met at every corner but supply_jitter and its stretch form supply_jitter_total, which are met with the QVCO's pushing between two settled operating points and fail with the pushing at the ripple's frequencies (listed); the other misses are own rows of the loop bench's VCO offset, the pump's charge at zero skew, the I/Q buffers and their correctors, and CI's time on two cores.

The closed loop is simulated in two kinds of run a corner from the same presets, as the specification allows where one run would take over 30 minutes: ten reference cycles with every block on transistors from a 50 ps phase error, and a settling run with the oscillator and dividers behavioural (a ÷32 phase integrator on the QVCO's forced-run tuning curve and the QVCO's measured load on vtune, fb driven through a copy of the ÷16's fb inverters, with the pump, the PFD overlap and the reference buffer's delay measured in the same bench) and every other block on transistors. The settling run starts from the model's settled vtune and C1 with the reference 20 ps early, and runs as many cycles as the model needs for its own transient to stay under 1 ps. The lock figure is its largest error over the last five cycles.

| row | figure | limit | corners | source and run |
|---|---|---|---|---|
| range_low, range_high, band_overlap | 5.59 and 6.75 GHz, 58.4 MHz (slow); 5.82 and 7.05 GHz, 71.5 MHz (tt); 6.11 and 7.34 GHz, 98.9 MHz (fast) | at most 6.24 GHz, at least 6.56 GHz, at least 0 | every corner | extracted ÷2, bench vco, loop-loaded, each point from the QVCO's running levels |
| tank_mode_low, tank_mode_high, tank_q_gain | 0.34 to 0.37 %, 1.04 to 2.16 %, 0.09 to 0.32 % | at most 10 % | every corner | coil model and kit capacitors, bench tank |
| iq_phase | up to 0.37° (tt), 0.40° (slow), 0.44° (fast), 8 samples each, every sample in the band nearest 6.4 GHz, with both tails on one centre-tap net | at most 2°, 8 samples | every corner | extracted ÷2, bench iq |
| static_phase_error | 7.70 ps (tt), 12.15 ps (slow), 7.16 ps (fast), worst of 8 samples, fb ahead of ref in the worst sample at tt and slow and behind it at fast; at nominal 3.46, 5.43 and 1.87 ps, and with ref_clk through two inverters of 1.5/3 and 3/6 µm in place of the kit buffer 5.32, 7.89 and 3.25 ps (printed beside it, not a row) | at most 25 ps, 8 samples | every corner | schematic PFD and pump on the bias cell, ref_clk from 50 Ω through a kit sg13g2_buf_4 and fb through a copy of the ÷16's three output stages, each with its wire and one kit inverter input, bench pump |
| own: static_phase_error_slow_samples | 20.88 ps (slow), worst of 40 samples, fb ahead of ref | at most 25 ps, 40 samples | slow | the runs of static_phase_error and 32 more samples, bench pump |
| jitter, jitter_stretch | 0.234 ps (tt), 0.253 ps (slow), 0.203 ps (fast), an estimate | at most 1.5 ps, stretch 1.2 ps | every corner | model with the pump's and filter's .noise and the QVCO's kicked and held-bias runs, blocks command |
| supply_jitter | 0.484 ps (tt), 0.184 ps (slow), 0.434 ps (fast) with the QVCO's pushing between two settled operating points; with the pushing at the ripple's frequencies the row fails (listed) | at most 4 ps | every corner | model with the pushing measured by the blocks command |
| supply_jitter_total (stretch) | 2.01 ps (tt), 2.44 ps (slow), 1.76 ps (fast), with delay slopes of -76, -122 and -66 ps/V, on the same pushing, so it fails at the ripple's frequencies too (listed) | at most 4 ps | every corner | the same, with the I/Q buffers' delay slope |
| own: qvco_pushing | 4.16 MHz/V (tt), -1.84 MHz/V (slow), 3.72 MHz/V (fast); terms over 5 MHz/V on their own remain (listed) | at most 15 MHz/V | every corner | blocks command, QVCO at its lock band with its bias cell and loads |
| loop_bandwidth (the open-loop unity-gain frequency), phase_margin | 4.48 MHz and 65.3° (tt, trim 11), 5.14 MHz and 60.9° (slow, trim 12), 4.55 MHz and 63.5° (fast, trim 10) | 4 to 6 MHz, at least 50° | every corner | model with the pump's charge slope (338, 306 and 370 µA), the VCO gain (341, 359 and 359 MHz/V) and the filter, blocks command |
| ref_spur | -89.4 dBc (tt), -81.4 dBc (slow), -75.1 dBc (fast) | at most -42 dBc | every corner | blocks command, vtune ripple of the PFD, pump and filter |
| lock_time | 8.86 µs at every corner | at most 10 µs | every corner | model around the real logic on the tables that the blocks command measures at that corner |
| logic_failures, logic_reset | 0 and 0 | 0 | once | logic bench around the model, Icarus reset test |
| lock_typical, lock | 2.48 ps (tt, band 7, trim 11, 74 cycles), 8.25 ps (slow, band 4, trim 15, 96 cycles), 3.58 ps (fast, band 12, trim 10, 73 cycles), the settling run from a reference 20 ps early over its last five cycles, fb through a copy of the ÷16's fb inverters | at most 25 ps | tt, every corner | settling run of bench loop: behavioural oscillator and dividers, the other blocks on transistors |
| own: loop_count_low, loop_count_high, loop_correction | 32 tank cycles in every fb period; the error falls by 35.0 ps (tt), 28.9 ps (slow) and 35.8 ps (fast) from its 50 ps start to the worst of cycles 6 to 10 | 32, at least 0 | every corner | extracted ÷2, transistor run of bench loop, ten cycles, the QVCO's coupling and bank caps started at their running charge |
| power | 30.7 mW | at most 36 mW | tt | extracted ÷2, transistor run of bench loop, whole loop with the I/Q buffers over cycles 6 to 10 |
| model_agreement | 3.03 % (tt), 5.61 % (slow), 6.23 % (fast); from a late reference 25.6 % (tt), 24.4 % (slow), 18.5 % (fast) in an older design, listed; from a 5 MHz frequency step 28.4 % (tt), 47.7 % (slow) and 16.5 % (fast) of the transistor run's peak error (`make freq-step`, on the QVCO before its supply-immune bias), listed | at most 20 % | every corner | transistor run of bench loop against the model from the same start |
| own: loop_vco_offset | 3.89 MHz (tt), 1.82 MHz (slow), 4.04 MHz (fast), not met after five recorded attempts and listed | at most 1 MHz | every corner | the bench's offset measure on the transistor run, first five cycles |
| div2_max_frequency | 9.06 GHz (tt), 7.86 GHz (slow), 9.81 GHz (fast) | at least 7.2 GHz | every corner | extracted ÷2, bench div2 of `signoff/div2.toml`, from a 0.3 V swing a side into the c2c slice |
| flow_violations, flow_setup_slow, flow_setup_fast, flow_hold_slow, flow_hold_fast | 0; setup 0.104 ns (slow), 0.283 ns (fast); hold 0.116 ns (slow), 0.038 ns (fast), 5 % derate | 0, at least 0 ns | slow and fast Liberty in one run | bench flow (`python3 benches/flow.py`), the kit's stock OpenROAD flow, 5417 cells in a 142,084 µm² core; the fb_phase window is the worst setup path at slow |
| own: flow_phase_spread_slow, flow_phase_spread_fast, flow_antennas | 8.7 ps (slow), 7.7 ps (fast) between the four fb_phase arrivals at their first flops; 0 antenna violations; 0 unconstrained endpoints, the cfg_clk port's rising edge held to the registers' mean clock arrival | at most 100 ps, 0 | slow and fast Liberty in one run | bench flow |
| ÷2 area (not bound) | 1866 µm² (36.0 × 51.8 µm) | | | drawn layout, `signoff run signoff/div2.toml` |
| own: pump_mismatch | 0.12 % (tt), 1.47 % (slow), 0.05 % (fast), worst over vout 0.35 to 0.85 V at trim 0, 11 and 31 | at most 3 % | every corner | schematic, bench pump |
| own: pump_zero_delay_charge | 1.24 fC (tt), 1.81 fC (slow), 0.75 fC (fast) at zero skew at the PFD pins, missed and listed | at most 0.5 fC | every corner | schematic PFD and pump with the drive of static_phase_error, bench pump |
| own: pump_noise | 23.4 pA/√Hz (tt), 23.0 (slow), 23.9 (fast) at 1 MHz with both switches on | at most 25 pA/√Hz | every corner | schematic pump .noise, bench pump |
| own: pump_trim_line | 1.85 % (tt), 3.09 % (slow), 1.15 % (fast) | at most 5 % | every corner | schematic pump on the bias cell at every trim code against the line through codes 0 and 31 that the model's trim picks from, bench pump_trim |
| own: pump_trim_bandwidth_low, pump_trim_bandwidth_high | 4.35 to 4.72 MHz (tt), 4.48 to 4.91 MHz (slow), 4.45 to 4.81 MHz (fast) over VCO gains of 250 to 450 MHz/V | 4 to 6 MHz | every corner | model's trim and loop-gain equations on the schematic pump's current at the code that the trim picks, bench pump_trim |
| own: pfd_overlap | 182.9 ps (tt), 217.1 ps (slow), 154.3 ps (fast) in the pump bench; 180, 208 and 152 ps in the loop's settling run | 150 to 250 ps | every corner | schematic PFD with the rppd reset delay, bench pump |
| own: force_settle | 98 to 172 ns | at most 300 ns | every corner | schematic, bench force |
| own: divider_chain_ratio, divider_chain_ratio_top | 32 at 5.5 and 7.2 GHz, 32 at 7.6 and 7.8 GHz (fast) | 32 | every corner | extracted ÷2, bench divider_chain |
| own: div16_recovery | 3 clocks | at most 16 | every corner | schematic, bench div16_illegal |
| own: iqbuf_duty | 49.8 to 53.5 % at -40 and 125 °C | 45 to 55 % | every corner | schematic, bench iqbuf into 40 fF |
| own: iqbuf_power, iqbuf_out_high, iqbuf_out_low | 6.95 mW (tt); high and low levels 95.9 and 2.3 % (tt), 85.0 and 15.8 % (slow), 99.4 and -0.2 % (fast) of the supply, worst of -40 and 125 °C, missed at slow and listed, with the power | at most 6 mW; at least 90 %, at most 10 % | tt; every corner | schematic, bench iqbuf into 40 fF |
| own: iq_out_phase | up to 4.86° (tt), 11.3° (slow), 4.61° (fast) between clk_i_p and clk_q_p on the worse edge, 8 samples each, listed | at most 2° | every corner | extracted ÷2 and schematic buffers, bench iq, the same runs as iq_phase |
| own: iq_out_duty_low, iq_out_duty_high | 48.2 to 52.4 % (tt), 45.8 to 59.1 % (slow), 49.2 to 51.5 % (fast) over the four outputs and 8 samples, from 8 ns with the corrector on from the start, while the correctors still move, listed | 49 to 51 % | every corner | the same runs |
| own: iq_out_high, iq_out_low | 97.9 and 0.5 % (tt), 82.1 and 21.4 % (slow), 100.5 and -1.1 % (fast) of the supply, listed at slow | at least 90 %, at most 10 % | every corner | the same runs |
| own: dcc_duty_low, dcc_duty_high, dcc_settling | 48.8 to 49.2 % (tt), 43.4 to 46.2 % (slow), 49.6 to 50.1 % (fast); at tt and slow the pins do not all reach 49 to 51 % within the run, so the low duty and the settling are listed there, and at fast they are within the band from the start | 49 to 51 %, at most 10 µs | every corner | schematic buffers from a tank pair with a differential second harmonic of 0.1, bench dcc |
| own: qvco_settling | 0.79 MHz (tt), 0.53 MHz (slow), 0.67 MHz (fast) at band 7 and vtune 0.57 V; over the tuning sweep at tt 20 of 48 points exceeded 1 MHz (`make tuning` on commit fc74a74, schematic), and so did the four crossings (`make crossings` points on the same commit, listed) | at most 1 MHz | every corner | schematic, bench vco_start |
| own: vvar_first_window | 2.38 mV (tt), 1.94 mV (slow), 2.34 mV (fast) | at most 9 mV | every corner | schematic bias cell and QVCO from enable, bench vvar_start |
| own: qvco_gate_stress, qvco_drain_stress | 1.313 V (an on bank switch, gate to source, band 15) and 1.114 V over every thin-oxide QVCO device in bands 0 and 15; the ÷2 reaches 1.564 V gate to bulk (listed) | at most 1.32 V, at most 1.5 V | fast | extracted ÷2 and schematic QVCO and buffers, bench stress |
| own: qvco_order, div2_ratio, div16_ratio, bias_start, lpf_r1 | 90.0°, 2, 16, started, 7.12 to 8.95 kΩ | | every corner | schematic, benches vco_start, div2, div16, bias, lpf |

In the run of commit 6bf0069, with one simulation a job and a job a core, the loop bench took 35.3, 35.0 and 45.5 CPU minutes at tt, slow and fast, the range bench 21.0, 19.7 and 20.3, the blocks command 12.5, 12.1 and 17.1 and the pump bench 45.4 over its 59 runs. The floqtx benches printed 339.9 CPU minutes in all, the flow 11.1 and the faults 13.8 more, so CI would take about 186 minutes on two cores of this machine, against the 120 it has there (listed as ci_time). The blocks command starts its QVCO runs at the tanks' running level, which put the lock point at tt at 0.623 V where a start from the operating point read 0.575 V, and the trim there at 11 (Design failures, section Closed loop). The schematic pump gives 504/504 µA (up/down) at trim 11 at fast in its static sweep (commit 49e8b20), while its charge against the fb delay rises by 370 µA (blocks command), and that slope is what the model takes as the pump current. The I/Q buffers have a delay slope of -76 ps/V at tt (blocks command, schematic buffers).

At the crossings (slow process at -40 °C, fast process at 125 °C and 1.14 V, and ss transistors against bcs passives at -40 °C and ff against wcs at 125 °C, both at 1.14 V) every block bench and the range bench run once with the extracted ÷2 (`make -j2 crossings` on commit e2c4e94, table in `doc/crossings.rst`). With the supply-immune QVCO the range bench gives 5.58 to 6.74 GHz at the slow process and -40 °C (for the ramp tables), 6.11 to 7.33 GHz with ss against bcs and 5.57 to 6.77 GHz with ff against wcs (`make build/crossings/POINT/vco.out` on commit fc74a74). The divider chain counts 32 at 7.0 GHz at both cold points but not at 7.12 and 7.2 GHz, so it covers the QVCO's top at the first with 4 % of margin and misses it at the second, where the ÷16's input slice runs out of gain (listed). The pump's charge at zero delay is 0.40 to 1.35 fC there against the 0.5 fC of its row at the corners, and its noise 25.7 pA/√Hz at the fast process and 125 °C. The supply-immune QVCO's start creep at the four points' lock bands is 1.63, 1.58, 2.00 and 1.01 MHz against the 1 MHz of qvco_settling at the corners (`make build/crossings/POINT/vco_start_lock.out` on commit fc74a74, listed). The present I/Q buffers, built since, ran at the four points on their own (`make build/crossings/POINT/iqbuf.out` and `dcc.out` on commit f2f0c65, schematic): their outputs swing to within 10 % of each rail at three points and reach 89.3 % of the supply with ss against bcs at -40 °C (listed), and the corrected duty is 43.4 to 45.5 % and 42.8 to 45.1 % at the two cold points, as at slow. The QVCO's lock point moves by -1.6 MHz (tt, band 7), -5.5 MHz (slow, band 3) and -6.5 MHz (fast, band 11) from -40 to 125 °C at vtune 0.6 V, and by at most 8.1 MHz in any band (the range bench at both temperatures at each process, `make ramp-tables`, schematic QVCO, extracted ÷2), so the fine range over 0.35 to 0.79 V exceeds a band step plus twice the drift by at least 44.6 MHz in every band. On those six tables the model's temperature ramp holds lock at every process (`make logic-ramp`, record in `doc/records/logic_ramp.txt`). At vtune 0.35 and 0.79 V the pump at tt before the make-before-break drives gave 12.1 and 4.4 ps of static phase error and 189.3 and 186.8 ps of PFD overlap, against 9.6 ps and 188.6 ps at 0.57 V (`make pump-vout`, schematic, rppd reset delay), and it has not been run at those points since.

## Use

Two commands cover normal work. The first runs the main job, the closed loop on transistors at the typical corner. The second runs the project's own tests.

```
make loop          # signoff sim signoff/floqtx.toml loop --corner tt
make test          # python3 tests/run.py
```

`make bench-NAME CORNER=slow` runs any bench of `signoff/floqtx.toml` at one corner, and `make signoff` runs the whole sign-off. `make logic` runs the logic bench and the reset test, `make logic-synth` checks that Yosys infers no latch, and `make logic-ramp` runs the model's temperature-ramp case. `make -j2 crossings` runs every block bench at the specification's crossings and writes `doc/crossings.rst`, `make loop-late` starts the ten transistor cycles from a reference 50 ps behind, `make freq-step CORNER=tt` runs the transistor loop deck for 20 cycles from a 5 MHz frequency step with no phase error and compares the model from the same start, `make pump-vout` runs the pump bench at vtune 0.35 and 0.79 V, `make ramp-tables` measures the QVCO's tuning at -40 and 125 °C into `tb/tuning` for `make logic-ramp`, and `make records` writes the ramp and the divider's illegal start into `doc/records`, all outside CI. `make layout` draws the ÷2 into `build/layout/div2.gds` with `$PYTHON_EXE` (a Python with the klayout module), which every floqtx bench needs. The tuning and lock plots in `doc/plots` are drawn by `doc/plots.py` (`make plots`, which needs matplotlib) from `make tuning` and the loop bench of a sign-off run, and the layout plot by `make layout-plot`. CI (`.ci/run`) draws the ÷2, runs the tests and then `signoff run` on every configuration in `signoff/`. The loop bench makes, at each corner, ten reference cycles on transistors and a settling run with the oscillator and dividers behavioural. CI runs one simulation a job (`BENCH_WORKERS=1`) and a job a core, and the whole of it took 3743 s and 436.8 CPU minutes on a loaded 8-core machine in the clean-clone CI run of commit 77d12ed, about twice what a machine of two cores can run in CI's 7200 s (listed in `signoff/pending`). Every bench prints its CPU and wall minutes. A deck can also run by hand beside a copy of the kit's `.spiceinit` with `PDK_ROOT` and `PDK=ihp-sg13g2` set, since the decks find the kit's models and standard cells through the sourcepath that it sets.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 | every simulation, with the kit's OSDI models |
| IHP SG13G2 kit | devices, standard cells and models, under `$PDK_ROOT/ihp-sg13g2` |
| Icarus Verilog (iverilog, vvp) | the logic bench, the reset test and the real-number model |
| Yosys | `make logic-synth`, the latch check of the logic |
| OpenROAD-flow-scripts (OpenROAD, Yosys with read_slang, KLayout) | the logic from RTL to a routed layout at the kit's slow and fast Liberty corners (`flow/`, bench flow, `make flow`) |
| KLayout (klayout module in `$PYTHON_EXE`) | draws the ÷2 from the kit's PCells and renders its plot |
| python3 with numpy | the command benches, their measurements, the model's driver, the phase-noise budget and the tests |

## Files

| folder | contents |
|---|---|
| cells/ | one block a file, the coil model and the top level `floqtx.sp` |
| benches/ | ngspice decks, the command benches (`loop.py`, `blocks.py`, `vco_range.py`, `pump.py`, `pump_trim.py`, `flow.py`), their measurements (`waves.py`, `measure.py`, `vco_noise.py`), and the behavioural oscillator and dividers of the loop's settling run (`standins.sp`) |
| rtl/ | the logic, one module a file |
| model/ | the real-number SystemVerilog model and its driver `run.py`, the loop-gain calculation and the phase-noise budget |
| tb/ | the logic bench around the model, the reset test and the tables they use |
| layout/ | the ÷2's layout script and the plot script |
| tools/ | the generator of the ÷16 illegal-state bench |
| flow/ | the logic's OpenROAD flow: script, configuration, constraints and the flow's hooks |
| signoff/ | the sign-off configurations (floqtx and the drawn ÷2), the locked limits and the pending list |
| tests/ | the project's own tests, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the datasheet, design review, design failures, the ÷2 layout, plots and the generators of the datasheet's results table and area estimate |
