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

RESULTS_TABLE

Every other row of the specification is listed in `signoff/pending` with the reason it is open.

## Use

Two commands cover normal work. The first runs the main job, the closed loop on transistors at the typical corner. The second runs the project's own tests.

```
make loop          # signoff sim signoff/floqtx.toml loop --corner tt
make test          # python3 tests/run.py
```

`make bench-NAME CORNER=slow` runs any bench of `signoff/floqtx.toml` at one corner, and `make signoff` runs the whole sign-off. CI (`.ci/run`) runs the tests and then `signoff run` on every configuration in `signoff/`.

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
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests, with their inputs in tests/cases |
| doc/ | design review, design failures and plots |
