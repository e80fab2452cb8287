#!/usr/bin/env python3
"""The pump's current at every trim code against the line through codes 0 and 31, which the model's trim picks from.

Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
"""

import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import measure  # noqa: E402

CODES = range(32)


def main():
    begun = time.time()
    setup = measure.signoff_setup("sg13g2_tiehi")

    # both switch pairs at every code, the output held at the mid force level as in the blocks command
    vmid = blocks.levels(setup)["vforce_mid"]
    runs = [lambda code=code, direction=direction: blocks.pump_dc(setup, code, direction, vmid)
            for code in CODES for direction in ("up", "down")]
    found = measure.run_together(runs, blocks.WORKERS)
    currents = {code: (found[2 * code] + found[2 * code + 1]) / 2 for code in CODES}
    error, code = measure.trim_line_error(currents)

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
    print(f"cpu_minutes = {measure.cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - begun) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
