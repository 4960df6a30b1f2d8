"""Read static noise margin from the butterfly that benches/snm.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

DATA_FILE = "snm_butterfly.txt"
COLUMNS = ("q_out", "qb_out")
MIN_POINTS = 20
GRID_POINTS = 4001


class ButterflyError(ValueError):
    pass


def load_butterfly(path):
    """Return (vin, q_out, qb_out) as arrays, or raise ButterflyError."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ButterflyError(f"cannot read {path}: {error}") from error
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise ButterflyError(f"{path} is empty")
    header = lines[0].split()
    if len(header) != 3 or tuple(header[1:]) != COLUMNS:
        raise ButterflyError(f"{path}: header {header} is not the sweep, then {' '.join(COLUMNS)}")
    try:
        rows = [[float(field) for field in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise ButterflyError(f"{path}: {error}") from error
    if len(rows) < MIN_POINTS or any(len(row) != 3 for row in rows):
        raise ButterflyError(f"{path}: need at least {MIN_POINTS} rows of 3 numbers")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ButterflyError(f"{path}: values that are not finite")
    vin, q_out, qb_out = data.T
    if np.any(np.diff(vin) <= 0):
        raise ButterflyError(f"{path}: the sweep does not rise monotonically")
    return vin, q_out, qb_out


def butterfly_lobes(vin, q_out, qb_out):
    """Largest squares in the two lobes of a read butterfly.

    The plane has qb on x and q on y. One half gives q = q_out(qb = vin), the other
    qb = qb_out(q = vin). Along each line y = x + c the horizontal distance between the
    curves is the side of the largest square whose corners sit on them, so each lobe's
    margin is the largest such distance on its side of the metastable crossing.
    Returns (lobe with q high, lobe with q low) in volts; 0 for a lobe that is missing.
    """
    vin = np.asarray(vin, dtype=float)
    # offsets along each curve, both made strictly monotonic against sweep noise
    offset_a = q_out - vin
    offset_b = vin - qb_out
    if np.any(np.diff(offset_a) >= 0) or np.any(np.diff(offset_b) <= 0):
        raise ButterflyError("a half-cell transfer curve rises faster than the sweep")
    low = max(offset_a.min(), offset_b.min())
    high = min(offset_a.max(), offset_b.max())
    if high <= low:
        raise ButterflyError("the two curves share no diagonal")
    grid = np.linspace(low, high, GRID_POINTS)
    x_a = np.interp(grid, offset_a[::-1], vin[::-1])
    x_b = np.interp(grid, offset_b, qb_out)
    distance = x_a - x_b

    # the metastable point is where the distance crosses zero going up
    rising = np.nonzero((distance[:-1] < 0) & (distance[1:] >= 0))[0]
    best = (0.0, 0.0)
    for index in rising:
        lobe_q_high = max(distance[index + 1:].max(), 0.0)
        lobe_q_low = max((-distance[:index + 1]).max(), 0.0)
        if min(lobe_q_high, lobe_q_low) > min(best):
            best = (lobe_q_high, lobe_q_low)
    return best


def read_snm(vin, q_out, qb_out):
    return min(butterfly_lobes(vin, q_out, qb_out))


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("measure.snm: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = Path(folder) / DATA_FILE
    try:
        vin, q_out, qb_out = load_butterfly(path)
        lobe_q_high, lobe_q_low = butterfly_lobes(vin, q_out, qb_out)
    except ButterflyError as error:
        print(f"measure.snm: {error}", file=sys.stderr)
        return 1
    if min(lobe_q_high, lobe_q_low) == 0.0:
        print("measure.snm: the butterfly has one lobe, the cell is not read stable", file=sys.stderr)
    print(f"snm_q1_mv = {lobe_q_high * 1e3:.2f}")
    print(f"snm_q0_mv = {lobe_q_low * 1e3:.2f}")
    print(f"read_snm_mv = {min(lobe_q_high, lobe_q_low) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
