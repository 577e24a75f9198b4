#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_butterfly.py: read butterfly of the bit cell
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import subprocess
import sys

import numpy as np

import snm_butterfly

CONFIG = "signoff/segmora.toml"
BENCH = "cell_snm"
CORNER = "tt"
SUPPLY = 1.8

FIGURE_INCHES = (8, 5)
DPI = 100


def largest_squares(q_forced, qb_response, qb_forced, q_response):
    """Largest square in each lobe, as {lobe: (side, (q, qb) of its lower-left corner)}.

    Works as snm_butterfly.lobes: the curves are turned by 45 degrees, and
    the square's diagonal is the widest vertical gap between them. Its two
    ends, one on each curve, are opposite corners of the square. The lobe
    "q0" holds the state Q = 0 (upper left), "q1" the state Q = 1.
    """
    u, forward, reverse = snm_butterfly.rotated(q_forced, qb_response, qb_forced, q_response)
    root2 = math.sqrt(2.0)
    gap = forward - reverse

    squares = {}
    for lobe, side_of_diagonal, sign in (("q0", u <= 0.0, 1.0), ("q1", u >= 0.0, -1.0)):
        index = np.nonzero(side_of_diagonal)[0]
        best = index[np.argmax(sign * gap[index])]
        lower = min(forward[best], reverse[best])
        corner = ((u[best] + lower) / root2, (lower - u[best]) / root2)
        squares[lobe] = (float(sign * gap[best] / root2), (float(corner[0]), float(corner[1])))
    return squares


def noise_margin(squares):
    """The smaller lobe and its side: the read SNM."""
    lobe = min(squares, key=lambda name: squares[name][0])
    return lobe, squares[lobe][0]


def curves_from_folder(folder):
    folder = pathlib.Path(folder)
    names = (snm_butterfly.Q_NODE, snm_butterfly.QB_NODE)
    q_forced, qb_response = snm_butterfly.read_columns(folder / snm_butterfly.FORWARD_FILE, names)
    q_response, qb_forced = snm_butterfly.read_columns(folder / snm_butterfly.REVERSE_FILE, names)
    return q_forced, qb_response, qb_forced, q_response


def simulate(out):
    """cell_snm at tt without mismatch; returns the folder of its data."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", "0", "-j", "1",
               "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise ValueError(f"{' '.join(command)} exited with {result.returncode}")
    return pathlib.Path(out) / "spec" / BENCH / CORNER


def draw(curves, squares, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    q_forced, qb_response, qb_forced, q_response = curves
    lobe, margin = noise_margin(squares)
    figure, axis = plt.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    axis.plot(q_forced, qb_response, color="C0", label="QB against forced Q")
    axis.plot(q_response, qb_forced, color="C1", label="Q against forced QB")
    for name, (side, corner) in sorted(squares.items()):
        if side <= 0.0:
            continue
        chosen = name == lobe
        axis.add_patch(Rectangle(corner, side, side, fill=False, linewidth=1.5 if chosen else 1.0,
                                 linestyle="-" if chosen else ":", edgecolor="C3" if chosen else "gray",
                                 label=f"largest square, {'Q = 0' if name == 'q0' else 'Q = 1'}: "
                                       f"{side * 1e3:.1f} mV"))
    axis.set_aspect("equal")
    axis.set_xlim(0.0, SUPPLY)
    axis.set_ylim(0.0, SUPPLY)
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_title(title)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", bbox_to_anchor=(1.04, 1.0), fontsize=8)
    figure.text(0.69, 0.66, f"read SNM {margin * 1e3:.1f} mV", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read butterfly of the bit cell")
    parser.add_argument("folder", help="cell_snm run folder holding snm_forward.dat and snm_reverse.dat")
    parser.add_argument("png")
    parser.add_argument("--simulate", action="store_true",
                        help="run cell_snm at tt without mismatch into FOLDER first")
    args = parser.parse_args(argv)

    try:
        folder = simulate(args.folder) if args.simulate else pathlib.Path(args.folder)
        curves = curves_from_folder(folder)
        squares = largest_squares(*curves)
    except (OSError, ValueError) as error:
        print(f"plot_butterfly: {error}", file=sys.stderr)
        return 1
    for name, (side, corner) in sorted(squares.items()):
        print(f"butterfly_{name}_mv = {side * 1e3:.2f}")
    print(f"butterfly_snm_mv = {noise_margin(squares)[1] * 1e3:.2f}")
    draw(curves, squares, args.png, "Read butterfly of the bit cell, tt, 1.8 V, 27 C, no mismatch")
    return 0


if __name__ == "__main__":
    sys.exit(main())
