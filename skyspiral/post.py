"""Figures from the files that signoff benches leave in $SIGNOFF_DIR.

    python3 -m skyspiral.post BENCH
"""

import os
import sys
from pathlib import Path

import numpy as np

from skyspiral import admittance, g6bench, g6loop
from skyspiral.bench import (BenchError, bias, check_gm_over_supply, check_sourced, coldest_corner,
                             output_conductance, sizer_error_pct, sizer_gm_us, sweep, window)
from skyspiral.measure import (MeasureError, check_grid, gm_deviation, linear_range, read_wrdata, value_at_zero,
                               zero_crossing)
from skyspiral.sizes import SizesError

OTA_LIN_DC_FILE = "ota_lin_dc.txt"
OTA_LIN_DC_COLUMNS = ("v-sweep", "vd", "iout", "idd", "v(vr)", "v(inn)")
OTA_LIN_OUT_FILE = "ota_lin_dc_out.txt"
# split tails, one sink a side
TAILS = 2


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def ota_lin_dc():
    cell_bias, settings, linear_window, predicted_us = bias(), sweep(), window(), sizer_gm_us()
    table = read_wrdata(run_folder() / OTA_LIN_DC_FILE, OTA_LIN_DC_COLUMNS)
    vd, iout, idd = table["vd"], table["iout"], table["idd"]
    vr, inn = table["v(vr)"], table["v(inn)"]

    # the bench's own sweep, INN at the measured VR
    check_grid(vd, settings.span, settings.step)
    apart = np.abs(inn - vr)
    worst = int(np.argmax(apart))
    if apart[worst] > 1e-3 * settings.step:
        raise MeasureError(f"INN = {inn[worst]:g} V is not at VR = {vr[worst]:g} V at vd = {vd[worst]:g} V")

    # the replica's gate sits one VGS above its source
    vr_centre = value_at_zero(vd, vr)
    if vr_centre <= cell_bias.source_v:
        raise MeasureError(f"VR = {vr_centre:.4g} V at vd = 0 is not above the replica's source "
                           f"level of {cell_bias.source_v:g} V")

    check_sourced(vd, iout, idd)

    found = linear_range(vd, iout, tol=0.10)
    figures = {
        "range_mv": 1e3 * found.range,
        "range_pos_mv": 1e3 * found.edge_pos,
        "range_neg_mv": -1e3 * found.edge_neg,
        "gm_us": 1e6 * found.gm_centre,
        "idd_ua": 1e6 * value_at_zero(vd, idd),
        "dev110_pct": 100 * gm_deviation(vd, iout, linear_window),
        "vos_mv": 1e3 * zero_crossing(vd, iout),
        "vr_v": vr_centre,
    }
    if figures["idd_ua"] <= 0:
        raise MeasureError(f"supply current at vd = 0 is {figures['idd_ua']:.4g} uA, not positive")

    # at vd = 0 VDD carries both tails' bias, which catches both currents in another unit
    tails_ua = TAILS * cell_bias.tail_current_ua
    if not 0.5 < figures["idd_ua"] / tails_ua < 2:
        raise MeasureError(f"supply current at vd = 0 is {figures['idd_ua']:.4g} uA, not within a factor "
                           f"of two of the tails' {tails_ua:g} uA, so idd is not in A")

    check_gm_over_supply(found.gm_centre, 1e-6 * figures["idd_ua"], coldest_corner())

    centre_current = value_at_zero(vd, iout)
    figures["go_us"] = 1e6 * output_conductance(run_folder() / OTA_LIN_OUT_FILE, settings, centre_current,
                                                found.gm_centre)
    figures["gm_err_pct"] = sizer_error_pct(figures["gm_us"], predicted_us)

    # notes go to stderr so that signoff reads only the figures
    for side, bound in (("positive", found.pos_is_bound), ("negative", found.neg_is_bound)):
        if bound:
            print(f"note: the {side} edge is a lower bound, gm stays within 10% up to the sweep end",
                  file=sys.stderr)
    return figures


def ota_lin_ac():
    measurement = admittance.read_run(run_folder(), admittance.levels(), admittance.single())
    return admittance.figures(measurement)


def ota_g6_dc():
    return g6bench.figures(run_folder())


def ota_g6_loop():
    return g6loop.post(run_folder())


BENCHES = {"ota_lin_dc": ota_lin_dc, "ota_lin_ac": ota_lin_ac, "ota_g6_dc": ota_g6_dc, "ota_g6_loop": ota_g6_loop}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m skyspiral.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]]()
    except (MeasureError, SizesError, BenchError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
