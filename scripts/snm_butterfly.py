# ----------------------------------------------------------------------------
# snm_butterfly.py: largest-square noise margin of a butterfly plot
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import sys

import numpy as np

FORWARD_FILE = "snm_forward.dat"
REVERSE_FILE = "snm_reverse.dat"
GRID_POINTS = 4001
Q_NODE = "v(xcell.q)"
QB_NODE = "v(xcell.qb)"


def _check_curve(forced, response, name):
    forced = np.asarray(forced, dtype=float)
    response = np.asarray(response, dtype=float)
    if forced.ndim != 1 or forced.shape != response.shape:
        raise ValueError(f"{name}: forced and response differ in shape")
    if forced.size < 10:
        raise ValueError(f"{name}: fewer than 10 points")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))):
        raise ValueError(f"{name}: values not finite")
    if np.any(np.diff(forced) <= 0):
        raise ValueError(f"{name}: forced voltage not rising")
    return forced, response


def rotated(q_forced, qb_response, qb_forced, q_response):
    """Both curves turned by 45 degrees onto one grid across the diagonal.

    Returns (u, forward, reverse): u runs across the diagonal, and forward
    and reverse are the two curves' distance along it at each u.
    """
    q_forced, qb_response = _check_curve(q_forced, qb_response, "forward")
    qb_forced, q_response = _check_curve(qb_forced, q_response, "reverse")

    root2 = math.sqrt(2.0)
    u_forward = (q_forced - qb_response) / root2
    v_forward = (q_forced + qb_response) / root2
    u_reverse = (q_response - qb_forced) / root2
    v_reverse = (q_response + qb_forced) / root2

    # A monotonic curve gives a monotonic u, a flat stretch a repeated one
    order = np.argsort(u_forward, kind="stable")
    u_forward, v_forward = u_forward[order], v_forward[order]
    order = np.argsort(u_reverse, kind="stable")
    u_reverse, v_reverse = u_reverse[order], v_reverse[order]

    low = max(u_forward[0], u_reverse[0])
    high = min(u_forward[-1], u_reverse[-1])
    if not (low < 0.0 < high):
        raise ValueError("curves do not span both sides of the diagonal")

    u = np.linspace(low, high, GRID_POINTS)
    return u, np.interp(u, u_forward, v_forward), np.interp(u, u_reverse, v_reverse)


def lobes(q_forced, qb_response, qb_forced, q_response):
    """Side of the largest square in each lobe, in volts.

    The forward curve is QB against a forced Q, the reverse curve Q against
    a forced QB, both drawn in the (Q, QB) plane. Returns (q_low, q_high):
    q_low is the lobe of the state Q=0 (upper left), q_high that of Q=1.
    A lobe that has closed gives a negative value, the closest approach of
    the two curves, so statistics stay continuous through a failing sample.
    """
    u, forward, reverse = rotated(q_forced, qb_response, qb_forced, q_response)
    gap = forward - reverse
    q_low = np.max(gap[u <= 0.0]) / math.sqrt(2.0)
    q_high = np.max(-gap[u >= 0.0]) / math.sqrt(2.0)
    return float(q_low), float(q_high)


def read_columns(path, names):
    """Named columns of an ngspice wrdata file written with vector names."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable numbers") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: ragged table")
    return [table[:, header.index(name)] for name in names]


def margins_from_files(folder):
    folder = pathlib.Path(folder)
    q_forced, qb_response = read_columns(folder / FORWARD_FILE, (Q_NODE, QB_NODE))
    q_response, qb_forced = read_columns(folder / REVERSE_FILE, (Q_NODE, QB_NODE))
    return lobes(q_forced, qb_response, qb_forced, q_response)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        q_low, q_high = margins_from_files(folder)
    except (OSError, ValueError) as error:
        print(f"snm_butterfly: {error}", file=sys.stderr)
        return 1
    print(f"snm_q0_mv = {q_low * 1e3:.2f}")
    print(f"snm_q1_mv = {q_high * 1e3:.2f}")
    print(f"snm_mv = {min(q_low, q_high) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
