#!/usr/bin/env python3
"""The pump's current at every trim code against the line through codes 0 and 31 of the model's pump, and the loop
bandwidth through the model's loop gain at the code that the calibration picks, with the pump's current at that code.

Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
"""

import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import loop_gain  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402

CODES = range(32)
# the lock bands' gains at slow, tt and fast give trim codes 10 and 11 (340 to 380 MHz/V) in the blocks command, and
# 250 to 450 MHz/V leaves room for the QVCO's redesign while the trim still holds 4.3 to 5.0 MHz at its ends
# the grid steps 1 MHz/V, because a code spans only 10 MHz/V of gain at 260 MHz/V
GAINS = [250e6 + 1e6 * index for index in range(201)]
# the QVCO's load on vtune, 0.33 to 0.48 pF in the blocks command at fast, tt and slow, with the same room
LOADS = (0.3e-12, 0.55e-12)


def currents_deck(setup, vout):
    """The circuit of the blocks command's pump current runs, with the trim code and the switch pairs from kit
    inverters, so that one run takes each switch pair at every code."""
    vdd = setup["vdd"]
    steps = []
    for code in CODES:
        steps += [f"alter vbit{index} dc={vdd * (1 - bit)}" for index, bit in enumerate(pump.bits(code, 5))]
        for direction in ("up", "down"):
            steps += [f"alter vswitch_up dc={vdd if direction == 'up' else 0}",
                      f"alter vswitch_dn dc={vdd if direction == 'down' else 0}",
                      "op",
                      "let current = abs(i(vout))",
                      f'echo "current_{direction}_{code} = $&current"']
    trims = "\n".join(f"vbit{index} bit{index}_in 0 0\nxtrim{index} trim{index} bit{index}_in vdd 0 sg13g2_inv_1"
                       for index in range(5))
    steps = "\n".join(steps)
    return f"""pump current at every trim code
{pump.includes(setup)}
.options method=trap
""" + blocks.bias_block(vdd) + f"""
* switch pairs
vswitch_up up_in 0 0
vswitch_dn dn_in 0 0
xup_inv upb up_in vdd 0 sg13g2_inv_1
xup_buf up upb vdd 0 sg13g2_inv_1
xdn_inv dnb dn_in vdd 0 sg13g2_inv_1
xdn_buf dn dnb vdd 0 sg13g2_inv_1

* trim code
{trims}

xcp vdd 0 up upb dn dnb icp trim0 trim1 trim2 trim3 trim4 tie_low {blocks.pins(1, 2)}
+ vforce_lo vforce_mid vforce_hi cpout c1 cp
xlpf cpout c1 vtune 0 lpf
vout cpout 0 {vout:.5f}
.control
set num_threads=1
{pump.CONVERGENCE}
{steps}
.endc
.end
"""


def main():
    begun = time.time()
    setup = measure.signoff_setup("sg13g2_tiehi")

    # both switch pairs at every code, the output held at the mid force level as in the blocks command
    vmid = blocks.levels(setup)["vforce_mid"]
    printed = measure.run(setup, "currents", currents_deck(setup, vmid))
    found = [printed.get(f"current_{direction}_{code}") for code in CODES for direction in ("up", "down")]
    if None in found:
        raise measure.MeasureError(f"the currents run printed {len(found) - found.count(None)} of {len(found)} currents")
    elements = blocks.filter_values(setup)
    currents = {code: (found[2 * code] + found[2 * code + 1]) / 2 for code in CODES}
    error, code = measure.trim_line_error(currents)

    # the model's pump scales the static table by the charge slope over the static current, as in the blocks command
    charge_slope, _ = blocks.pump_charge(setup, blocks.TRIM_GUESS, vmid, currents[blocks.TRIM_GUESS])
    scale = charge_slope / currents[blocks.TRIM_GUESS]
    model_currents = {index: scale * current for index, current in currents.items()}

    # c3 carries the QVCO's load as in the blocks command's loop row, and more load lowers the crossover,
    # so the low row takes the heaviest load and the high row the lightest
    r1, c1, c2, r3, c3 = (elements[name] for name in ("r1", "c1", "c2", "r3", "c3"))

    def bandwidth(load):
        return lambda icp, kvco: loop_gain.crossover(icp, kvco, measure.DIVIDE, r1, c1, c2, r3, c3 + load,
                                                     1 / measure.F_REF)[0]

    low, _ = measure.trim_bandwidths(model_currents, GAINS, bandwidth(max(LOADS)), blocks.TARGET_GAIN)
    _, high = measure.trim_bandwidths(model_currents, GAINS, bandwidth(min(LOADS)), blocks.TARGET_GAIN)

    with open(os.path.join(setup["folder"], "trim.csv"), "w") as handle:
        handle.write("code,up_ua,down_ua,line_ua\n")
        for index in CODES:
            line = measure.icp_at(currents[0], currents[31], index)
            handle.write(f"{index},{found[2 * index] * 1e6:.3f},{found[2 * index + 1] * 1e6:.3f},{line * 1e6:.3f}\n")
    print(f"vforce_mid = {vmid:.4f}")
    print(f"icp0_ua = {currents[0] * 1e6:.2f}")
    print(f"icp31_ua = {currents[31] * 1e6:.2f}")
    print(f"trim_line_worst_code = {code}")
    print(f"trim_line_error_signed_pct = {error * 100:.3f}")
    print(f"trim_line_error_pct = {abs(error) * 100:.3f}")
    print(f"charge_slope_ua = {charge_slope * 1e6:.1f}")
    print(f"charge_scale = {scale:.4f}")
    for name, (f_unity, kvco, picked) in (("low", low), ("high", high)):
        print(f"bandwidth_{name}_mhz = {f_unity / 1e6:.3f}")
        print(f"bandwidth_{name}_kvco_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"bandwidth_{name}_code = {picked}")
    print(f"cpu_minutes = {measure.cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - begun) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
