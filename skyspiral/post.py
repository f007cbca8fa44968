"""Figures from the files that signoff benches leave in $SIGNOFF_DIR.

    python3 -m skyspiral.post BENCH
"""

import os
import sys
from pathlib import Path

from skyspiral.measure import (MeasureError, gm_deviation, linear_range, read_wrdata, value_at_zero,
                               zero_crossing)

OTA_LIN_DC_FILE = "ota_lin_dc.txt"
OTA_LIN_DC_COLUMNS = ("v-sweep", "vd", "iout", "idd")
OTA_LIN_DC_END = 0.2495


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def ota_lin_dc():
    table = read_wrdata(run_folder() / OTA_LIN_DC_FILE, OTA_LIN_DC_COLUMNS)
    vd, iout, idd = table["vd"], table["iout"], table["idd"]
    if vd[0] > -OTA_LIN_DC_END or vd[-1] < OTA_LIN_DC_END:
        raise MeasureError(f"the sweep runs from {vd[0]:g} to {vd[-1]:g} V, "
                           f"not +/-{OTA_LIN_DC_END:g} V, so the dc analysis stopped early")

    found = linear_range(vd, iout, tol=0.10)
    figures = {
        "range_mv": 1e3 * found.range,
        "range_pos_mv": 1e3 * found.edge_pos,
        "range_neg_mv": -1e3 * found.edge_neg,
        "gm_us": 1e6 * found.gm_centre,
        "idd_ua": 1e6 * value_at_zero(vd, idd),
        "dev110_pct": 100 * gm_deviation(vd, iout, 0.110),
        "vos_mv": 1e3 * zero_crossing(vd, iout),
    }
    if figures["idd_ua"] <= 0:
        raise MeasureError(f"supply current at vd = 0 is {figures['idd_ua']:.4g} uA, not positive")

    # notes go to stderr so that signoff reads only the figures
    for side, bound in (("positive", found.pos_is_bound), ("negative", found.neg_is_bound)):
        if bound:
            print(f"note: the {side} edge is a lower bound, gm stays within 10% up to the sweep end",
                  file=sys.stderr)
    return figures


BENCHES = {"ota_lin_dc": ota_lin_dc}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m skyspiral.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]]()
    except MeasureError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
