"""Box TC and trim-error yield on the model, over fixed-seed draws of the offsets and npn unit areas."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bgr import model  # noqa: E402

SAMPLES = 10000
SEED = 1

# Sigmas at tt and 27 C over the 30 fixed-seed mismatch samples of the offsets_core and
# offsets_summer benches (make model-offsets; design notes, Offsets for the model's yield).
# V_OS2 also carries the V-to-I's I3 spread (0.77%) as G V_T times it, 0.22 mV.
SIGMA_V_OS1 = 0.348e-3   # V, the Kuijk op-amp, V_B - V_A in the closed core
SIGMA_V_OS2 = 0.893e-3   # V, summer and buffer 0.866 mV with the I3 term
# npn13G2 unit area, qarea = agauss(1, 0.1, 1) in sg13g2_hbt_mod_mismatch.lib of the kit
SIGMA_AREA = 0.1

BOX_TC_MAX = 50.0     # ppm/C
TRIM_ERROR_MAX = 3e-3  # V


def main(argv=None):
    parser = argparse.ArgumentParser(description="box TC and trim-error yield over draws of the model")
    parser.add_argument("folder", help="run folder of the model bench, with its block-run tables")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    try:
        parameters = model.fit(model.read_runs(args.folder))
    except model.ModelError as error:
        sys.exit(f"model-yield: {error}")

    result = model.yield_run(parameters, args.samples, SIGMA_V_OS1, SIGMA_V_OS2, SIGMA_AREA, SEED,
                             BOX_TC_MAX, TRIM_ERROR_MAX)
    box, error = result["box"], result["error"]
    print(f"samples = {result['samples']}")
    print(f"sigma_v_os1_mv = {SIGMA_V_OS1 * 1e3:.3f}")
    print(f"sigma_v_os2_mv = {SIGMA_V_OS2 * 1e3:.3f}")
    print(f"sigma_npn_area = {SIGMA_AREA:.3f}")
    print(f"trim_refused = {result['refused']}")
    for reason, count in sorted(result["refused_reasons"].items()):
        print(f"note: {count} draws refused by the trim: {reason}", file=sys.stderr)
    print(f"untrimmed_sigma_mv = {result['untrimmed_sigma_mv']:.3f}")
    print(f"box_tc_median_ppm = {np.nanmedian(box):.3f}")
    print(f"box_tc_p99_ppm = {result['box_tc_p99_ppm']:.3f}")
    print(f"box_tc_max_ppm = {result['box_tc_max_ppm']:.3f}")
    print(f"trim_error_min_mv = {np.nanmin(error) * 1e3:.3f}")
    print(f"trim_error_max_mv = {np.nanmax(error) * 1e3:.3f}")
    print(f"box_tc_yield_pct = {result['box_yield'] * 100:.2f}")
    print(f"trim_error_yield_pct = {result['trim_yield'] * 100:.2f}")
    print(f"yield_pct = {result['yield'] * 100:.2f}")
    print(f"yield_lower_95_pct = {result['yield_lower_95'] * 100:.2f}")


if __name__ == "__main__":
    main()
