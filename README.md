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

The logic (`rtl/`, SystemVerilog) powers the loop up, searches the sixteen bands with vtune forced to mid, measures the VCO gain between the low and high force levels and trims the pump current to it, then releases the force and waits for lock. Lock needs two 64-cycle windows within one count of 512 and 256 reference samples on the two Johnson states beside the fb edge. A third restart of any cause sets cal_fail. The real-number model (`model/`) puts the same logic inside block models of the QVCO, dividers, PFD, pump, filter and force switches, whose parameters come from block runs at the same corner.

## Results

The CML ÷2 is drawn (`layout/div2.py`, see `doc/layout.rst`) and signed off alone in `signoff/div2.toml`, whose rows below come from its extracted netlist. The other blocks are schematics with estimated wire loads. Figures come from `signoff run` or `signoff sim signoff/floqtx.toml BENCH --corner CORNER` runs of the bench named, or from the model where the row says so. The rows marked extracted ÷2 come from the clean-clone CI run of commit bbfeab3, in which every floqtx bench simulated the extracted ÷2 in both instances. The rows whose figures changed after it name their own runs. The datasheet (`doc/datasheet.rst`) holds every row at every corner, the ports, the register map, the start-up sequence and the areas. Rows marked own are the project's own rows in `signoff/floqtx.toml`. Rows that are not met are listed in `signoff/pending` with their reasons.

| row | figure | limit | corners | source and run |
|---|---|---|---|---|
| range_low, range_high, band_overlap | 5.60 and 6.78 GHz, 44.7 MHz (slow); 5.84 and 7.10 GHz, 57.2 MHz (tt); 6.14 and 7.41 GHz, 85.6 MHz (fast) | at most 6.24 GHz, at least 6.56 GHz, at least 0 | every corner | extracted ÷2, bench vco, loop-loaded |
| tank_mode_low, tank_mode_high, tank_q_gain | 0.34 to 0.37 %, 1.04 to 2.16 %, 0.09 to 0.32 % | at most 10 % | every corner | coil model and kit capacitors, bench tank |
| iq_phase | up to 1.05° (tt), 1.29° (slow), 0.72° (fast), 8 samples each | at most 2°, 8 samples | every corner | extracted ÷2, bench iq, phase read from 9.5 ns |
| static_phase_error | 19.2 ps (tt), 16.8 ps (slow), 33.7 ps (fast, two of eight samples over) | at most 25 ps, 8 samples | every corner | schematic, bench pump, a listed miss at fast |
| supply_jitter | 0.53 ps (tt), 1.75 ps (fast) in the run above; 4.54 ps (slow, -48 MHz/V of pushing) in a later run of the blocks command on settled VCO runs | at most 4 ps | every corner | model with the pushing measured by the blocks command on the extracted ÷2, a listed miss at slow |
| loop_bandwidth, phase_margin | 5.46 MHz and 68.3° (tt, trim 11, 407 µA, 347 MHz/V), 5.44 MHz and 67.4° (slow, trim 11, 350 µA, 362 MHz/V), 5.81 MHz and 68.2° (fast, trim 11, 478 µA, 351 MHz/V) | 4 to 6 MHz, at least 50° | every corner | model with the measured pump, VCO gain and filter, blocks command |
| ref_spur | -71.8 dBc (tt), -65.6 dBc (slow, 0.58 mV of vtune ripple at 200 MHz), -56.9 dBc (fast) | at most -42 dBc | every corner | blocks command, extracted ÷2 |
| lock_time | 8.84 µs at every corner (tt band 7 trim 11, slow band 3 trim 11, fast band 12 trim 11) | at most 10 µs | every corner | model around the real logic on the tables that the blocks command measures at that corner |
| jitter | not computed; the pump's share is 0.48 ps and the filter's 0.05 ps (tt) | at most 1.5 ps | every corner | estimates from .noise and the measured loop, blocks command; the VCO noise runs are not built (listed) |
| logic_failures, logic_reset | 0 and 0 | 0 | tt | logic bench around the model, Icarus reset test |
| lock_typical, lock | 4.57 ps (tt, band 7, trim 11), 5.02 ps (slow, band 3, trim 10), 16.77 ps (fast, band 12, trim 11), largest offset over cycles 40 to 45 | at most 25 ps | tt, every corner | extracted ÷2, bench loop: every block on transistors, 45 reference cycles from a 50 ps error |
| power | 30.89 mW (38.0 mW at fast, where the row does not bind) | at most 36 mW | tt | extracted ÷2, bench loop, whole loop with the I/Q buffers over cycles 40 to 45 |
| model_agreement | 9.9 % (tt), 10.3 % (slow), 17.1 % (fast) | at most 20 % | every corner | the model's response against the transistor runs above |
| div2_max_frequency | 9.06 GHz (tt), 7.86 GHz (slow), 9.81 GHz (fast) | at least 7.2 GHz | every corner | extracted ÷2, bench div2 of `signoff/div2.toml`, from a 0.3 V swing a side into the c2c slice |
| flow_violations, flow_setup_slow, flow_setup_fast, flow_hold_slow, flow_hold_fast | 0; setup 0.698 ns (slow), 2.304 ns (fast); hold 0.217 ns (slow), 0.059 ns (fast), 5 % derate | 0, at least 0 ns | slow and fast Liberty in one run | bench flow (`python3 benches/flow.py`), the kit's stock OpenROAD flow, 4834 cells in a 142,084 µm² core |
| ÷2 area (not bound) | 1866 µm² (36.0 × 51.8 µm) | | | drawn layout, `signoff run signoff/div2.toml` |
| own: force_settle | 91 to 187 ns | at most 300 ns | every corner and both crossings | schematic, bench force |
| own: divider_chain_ratio, divider_chain_ratio_top | 32 at 5.5 and 7.2 GHz, 32 at 7.6 GHz (fast) | 32 | every corner | extracted ÷2, bench divider_chain |
| own: div16_recovery | 3 clocks | at most 16 | every corner | schematic, bench div16_illegal |
| own: iqbuf_duty | 47.1 to 51.0 % at -40 and 125 °C | 45 to 55 % | every corner | schematic, bench iqbuf into 40 fF |
| own: qvco_settling | 0.59 MHz (tt), 0.47 MHz (slow), 0.37 MHz (fast) with the cascode bias at 200 µA | at most 1 MHz | every corner | schematic, `signoff sim` of bench vco_start at each corner |
| own: pfd_overlap | 194.7 ps (tt), 230.2 ps (slow), 158.0 ps (fast) | 150 to 250 ps | every corner | schematic, bench pump |
| own: pump_mismatch | 22.5 % (tt), 13.9 % (slow), 32.7 % (fast) at trim 0 and vout 0.35 V | at most 3 % | every corner | schematic, bench pump, a listed miss |
| own: qvco_order, div2_ratio, div16_ratio, bias_start, lpf_r1 | 89.997 to 89.998°, 2, 16, started, 7.12 to 8.95 kΩ | | every corner | schematic, benches vco_start, div2, div16, bias, lpf |

The blocks figures come from one run of the blocks command at each corner (about 22 CPU minutes each). The pump gives 408/406 µA (up/down) at trim 11 at tt, 354/353 µA at slow, and 180 to 795 µA from trim 0 to 31 at tt. The I/Q buffers take 6.5 mA at tt and have a delay slope of -104 ps/V.

At the crossings (slow process at -40 °C, fast process at 125 °C and 1.14 V) the PFD overlap is 282 and 148 ps, which is listed. The divider chain (32 from 5.5 to 7.2 GHz), the I/Q buffers, the force levels and the bias cell hold there.

## Use

Two commands cover normal work. The first runs the main job, the closed loop on transistors at the typical corner. The second runs the project's own tests.

```
make loop          # signoff sim signoff/floqtx.toml loop --corner tt
make test          # python3 tests/run.py
```

`make bench-NAME CORNER=slow` runs any bench of `signoff/floqtx.toml` at one corner, and `make signoff` runs the whole sign-off. `make logic` runs the logic bench and the reset test, `make logic-synth` checks that Yosys infers no latch, and `make logic-ramp` runs the model's temperature-ramp case. `make pump-crossings` and `make divider-crossings` run those benches at the specification's crossings, outside CI. `make layout` draws the ÷2 into `build/layout/div2.gds` with `$PYTHON_EXE` (a Python with the klayout module), which every floqtx bench needs. The tuning and lock plots in `doc/plots` are drawn by `doc/plots.py` (`make plots`, which needs matplotlib) from `make tuning` and the loop bench of a sign-off run, and the layout plot by `make layout-plot`. CI (`.ci/run`) draws the ÷2, runs the tests and then `signoff run` on every configuration in `signoff/`. The loop bench makes two runs a corner, ten reference cycles on transistors and a 45-cycle settling run with the oscillator and dividers behavioural, in about 25 minutes of wall time, and CI takes over an hour against its 30-minute aim (listed in `signoff/pending`).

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
| benches/ | ngspice decks, the command benches (`loop.py`, `blocks.py`, `vco_range.py`, `pump.py`), their measurements (`waves.py`, `measure.py`), and the behavioural stand-ins used to bring the loop up |
| rtl/ | the logic, one module a file |
| model/ | the real-number SystemVerilog model and its driver `run.py`, the loop-gain calculation and the phase-noise budget |
| tb/ | the logic bench around the model, the reset test and the tables they use |
| layout/ | the ÷2's layout script and the plot script |
| tools/ | the generator of the ÷16 illegal-state bench |
| flow/ | the logic's OpenROAD flow: script, configuration, constraints and the flow's hooks |
| signoff/ | the sign-off configurations (floqtx and the drawn ÷2), the locked limits and the pending list |
| tests/ | the project's own tests, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the datasheet, design review, design failures, the ÷2 layout, plots and the generators of the datasheet's results table and area estimate |
