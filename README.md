# floqtx

floqtx is an integer-N charge-pump PLL IP in IHP SG13G2 1.2 V CMOS that makes the 6.4 GHz quadrature write clock of a DRAM interface PHY from a 200 MHz reference. It runs from 1.2 V ±5 % over -40 to 125 °C. The oscillator is a quadrature VCO of two transformer-coupled LC cores with drain-to-gate feedback, linked by direct modulation of their cross-coupled pairs' current (Baek et al., "Analysis on Resonator Coupling and its application to CMOS Quadrature VCO at 8 GHz", sections II and III). Every analog block is a hand-written SPICE subcircuit on the kit's devices.

```
 ref_clk 200 MHz ─► PFD ─► CP ─► loop filter ─vtune─► QVCO ─┬─ I ─► I/Q buffers ─► clk_i_p/n
                     ▲      ▲ trim, force         band ▲     ├─ Q ─►            ─► clk_q_p/n
                     │      │                          │     ├─ I ─► CML ÷2 ─► c2c ─► TSPC Johnson ÷16 ─┐
                     │      │                          │     └─ Q ─► CML ÷2 ─► c2c (matched load)      │
                     └──────┼──────── fb 200 MHz ◄─────┼─────────────────────────────────────────────────┘
                          bias: bandgap, V/R currents, vforce ladder
```

The divide ratio is fixed at 32. The Q tank drives a second instance of the ÷2 and of the CML-to-CMOS slice, so both tanks see the same load.

## Results

The figures below come from `signoff run signoff/floqtx.toml` in CI on a clean clone, on schematics with estimated wire loads (nothing is drawn or extracted yet). Rows marked own are the project's own rows in `signoff/floqtx.toml`.

| row | figure | limit | corner | source and run |
|---|---|---|---|---|
| lock_typical | 2.3 ps | at most 25 ps | tt | schematic, loop bench: every block on transistors, 45 reference cycles from a 50 ps error |
| power | 28.4 mW | at most 36 mW | tt | schematic, loop bench, whole loop with the I/Q buffers over cycles 40 to 45 |
| lock | 2.3 ps at tt; no fb at slow; no operating point at fast | at most 25 ps | every corner | schematic, loop bench (open, see `signoff/pending`) |
| own: divider_chain_ratio | 32 (tt, fast), no fb edge (slow) | 32 | every corner | schematic, divider_chain bench (a listed miss at slow) |
| tank_mode_low (own: tank_mode_low_passive) | 0.34 to 0.37 % | at most 10 % | every corner | coil model and kit capacitors, tank bench |
| tank_mode_high (own: tank_mode_high_passive) | 1.04 to 2.16 % | at most 10 % | every corner | coil model and kit capacitors, tank bench |
| tank_q_gain (own: tank_q_gain_passive) | 0.09 to 0.32 % | at most 10 % | every corner | coil model and kit capacitors, tank bench |
| own: pfd_overlap | 158 to 229 ps | 150 to 250 ps | every corner | schematic, pump bench |
| own: qvco_order | 89.99 to 90.00° | 80 to 100° | every corner | schematic, vco_start bench from rest |
| own: div16_recovery | 13 clocks (tt, fast), 21 clocks (slow) | at most 16 | every corner | schematic, div16_illegal bench (a listed miss at slow) |
| own: div2_ratio, div16_ratio | 2 and 16 | exact | every corner | schematic, div2 and div16 benches |
| own: iqbuf_duty | 50.0 to 51.2 % | 45 to 55 % | every corner | schematic, iqbuf bench into 40 fF |
| own: bias_start, lpf_r1 | started, 7.12 to 8.95 kΩ | | every corner | schematic, bias and lpf benches |

At tt the QVCO tunes from 5.84 to 7.10 GHz over its sixteen bands and 0.35 to 0.79 V of vtune, with adjacent bands overlapping by at least 60 MHz (`make tuning`, schematic, 20 fF loads, `doc/plots/tuning_tt.png`). This is not yet the range row, which needs the loop-loaded bench at every corner. The lock transient at tt is in `doc/plots/lock_tt.png` (loop bench in the same CI run). The loop bench, with its band search and forced runs, took 22 CPU minutes at tt.

signoff refuses the locked tank rows themselves, because the tank bench has no supply and those rows give no reason for that, so they stay open with a reason that starts with 'tool:' while the three own rows hold the same figures to the same limits. Every other row of the specification is listed in `signoff/pending` with the reason it is open.

## Use

Two commands cover normal work. The first runs the main job, the closed loop on transistors at the typical corner. The second runs the project's own tests.

```
make loop          # signoff sim signoff/floqtx.toml loop --corner tt
make test          # python3 tests/run.py
```

The two plots in `doc/plots` are drawn by `doc/plots.py` (`make plots`, which needs matplotlib) from `make tuning` and the loop bench of a sign-off run. `make bench-NAME CORNER=slow` runs any bench of `signoff/floqtx.toml` at one corner, and `make signoff` runs the whole sign-off. CI (`.ci/run`) runs the tests and then `signoff run` on every configuration in `signoff/`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 | every simulation, with the kit's OSDI models |
| IHP SG13G2 kit | devices, standard cells and models, under `$PDK_ROOT/ihp-sg13g2` |
| python3 | the loop bench's driver, its measurements and the tests (standard library only) |

## Files

| folder | contents |
|---|---|
| cells/ | one block a file, the coil model and the top level `floqtx.sp` |
| benches/ | ngspice decks, the loop bench driver `loop.py`, its measurements `waves.py`, and the behavioural stand-ins used to bring the loop up |
| model/ | the loop-gain calculation |
| tools/ | the generator of the ÷16 illegal-state bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests, with their inputs in tests/cases |
| doc/ | design review, design failures and plots |
