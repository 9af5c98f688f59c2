"""Hold static noise margin of the bitcell from the two butterfly curves of the snm deck."""

import math
import os
import sys

import numpy as np

CURVE_FILES = ("snm_q.txt", "snm_qb.txt")
GRID_POINTS = 4001


class CurveError(Exception):
    pass


def load_curve(path):
    """Return (forced, read) node voltages from a wrdata file of two vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"{path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 10:
        raise CurveError(f"{path}: expected at least 10 rows of 4 columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: non-finite values")
    return data[:, 1], data[:, 3]


def rotated(x, y):
    """Rotate the curve by 45 degrees and sort it by its new abscissa."""
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    order = np.argsort(u, kind="stable")
    return u[order], v[order]


def lobe_margins(q_curve, qb_curve):
    """Largest square side, in volts, of the lobe holding q = 0 and of the lobe holding q = 1.

    Both curves are drawn in the (q, qb) plane. Along each 45 degree line the distance between them is
    the diagonal of a square that touches both, so the largest diagonal in a lobe gives its margin.
    A lobe that does not exist gives 0.
    """
    q_forced, qb_read = q_curve
    qb_forced, q_read = qb_curve
    u_a, v_a = rotated(q_forced, qb_read)
    u_b, v_b = rotated(q_read, qb_forced)
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not high > low:
        raise CurveError("the two curves do not overlap")
    grid = np.linspace(low, high, GRID_POINTS)
    gap = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)
    holding_zero = max(0.0, float(np.max(gap))) / math.sqrt(2)
    holding_one = max(0.0, float(np.max(-gap))) / math.sqrt(2)
    return holding_zero, holding_one


def static_noise_margin(q_curve, qb_curve):
    return min(lobe_margins(q_curve, qb_curve))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        q_curve, qb_curve = (load_curve(os.path.join(folder, name)) for name in CURVE_FILES)
        margin = static_noise_margin(q_curve, qb_curve)
    except CurveError as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {1000 * margin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
