#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_read_waveform.py: one read and one write of the macro at tt
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

import macro_check
import macro_deck
import pattern

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = "read_waveform"
CONFIG = "signoff/segmora.toml"
CORNER = "tt"
SUPPLY = 1.8
TRIM = 2
WORD = 5
BIT = 15
DATA_FILE = f"{BENCH}.dat"
NS = 1e-9

# Column 15 is the drawn one, at the far end of the word lines.
WL = f"v(xdut.wl{WORD})"
BL = f"v(xdut.bl{BIT})"
BLB = f"v(xdut.blb{BIT})"
SE = "v(xdut.se)"
Q = f"v(q{BIT})"
SAVES = ["v(clk)", "v(xdut.pcb)", "v(xdut.dwl)", WL, BL, BLB, SE, Q]

READ_CYCLE = 2
WRITE_CYCLE = 1

FIGURE_INCHES = (8, 5)
DPI = 100


def sequence():
    """The preset word read, written with its inverse, and read again."""
    stored = pattern.checkerboard(WORD)
    inverse = pattern.checkerboard(WORD, inverse=True)
    return [pattern.Access(False, WORD, stored),
            pattern.Access(True, WORD, inverse),
            pattern.Access(False, WORD, inverse)]


def deck_text():
    preset = {word: pattern.checkerboard(word) for word in range(pattern.WORDS)}
    return macro_deck.deck(
        f"{BENCH}: word {WORD} read, written and read again at TRIM {TRIM}"
        " (written by scripts/plot_read_waveform.py)",
        sequence(), TRIM, SAVES, DATA_FILE, preset=preset, drawn=True,
        max_step_ps=50, options=["trtol=1"])


def config_text(deck):
    return "\n".join([
        f'include = "{CONFIG}"',
        f'name = "{BENCH}"',
        "",
        "[[bench]]",
        f'name = "{BENCH}"',
        f'deck = "{deck}"',
        f'post = "python3 scripts/plot_read_waveform.py edges {DATA_FILE}"',
        "minutes = 20",
        "",
    ])


def simulate(out):
    """Writes the deck and a configuration that adds it to the macro's own,
    then runs it at tt without mismatch. Returns the data file."""
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    deck = out / f"{BENCH}.sp"
    deck.write_text(deck_text())
    config = out / f"{BENCH}.toml"
    config.write_text(config_text(os.path.relpath(deck, ROOT)))
    command = ["signoff", "sim", str(config), BENCH, "--corner", CORNER, "--samples", "0", "-j", "1",
               "--out", str(out / "run")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise macro_check.CheckError(f"{' '.join(command)} exited with {result.returncode}")
    return out / "run" / "spec" / BENCH / CORNER / DATA_FILE


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def _edge(data, name, level, start, stop, rising, what):
    return macro_check.first_edge(data["time"], macro_check.column(data, name), level, start, stop,
                                  rising, what)


def edges(data, vdd=SUPPLY):
    """Edge times of the read and the write, ns, and the split at SE's onset, mV.

    Read times run from CLK rising through half the supply, and the times
    after the fall from CLK falling. The split is taken where SE crosses a
    quarter of the supply, signed toward the stored bit.
    """
    macro_check.column(data, "time")
    half = vdd / 2
    times = {}

    rise = pattern.rise_time(READ_CYCLE) * NS
    fall = rise + pattern.CYCLE_NS / 2 * NS
    end = rise + pattern.CYCLE_NS * NS
    clk_rise = _edge(data, "v(clk)", half, rise - 1 * NS, fall, True, "no CLK rise before the read")
    clk_fall = _edge(data, "v(clk)", half, clk_rise, end, False, "no CLK fall in the read")
    for name, wave, rising, what in (("dwl", "v(xdut.dwl)", True, "no DWL rise"),
                                     ("wl", WL, True, "no word-line rise"),
                                     ("se", SE, True, "no SE rise")):
        times[f"read_{name}_ns"] = (_edge(data, wave, half, clk_rise, clk_fall, rising, what) - clk_rise) / NS
    se_onset = _edge(data, SE, vdd * macro_check.TAIL_ONSET, clk_rise, clk_fall, True, "no SE onset")
    times["read_wl_fall_ns"] = (_edge(data, WL, half, clk_rise + times["read_wl_ns"] * NS, clk_fall,
                                      False, "no word-line fall") - clk_rise) / NS
    times["read_q_ns"] = (_edge(data, Q, half, clk_rise, end, None, "no Q edge") - clk_rise) / NS
    times["read_pcb_ns"] = (_edge(data, "v(xdut.pcb)", half, clk_fall, end, False,
                                  "no precharge after the read") - clk_fall) / NS
    times["read_se_fall_ns"] = (_edge(data, SE, half, clk_fall, end, False, "no SE fall") - clk_fall) / NS
    stored = sequence()[READ_CYCLE].data >> BIT & 1
    difference = (np.interp(se_onset, data["time"], macro_check.column(data, BL))
                  - np.interp(se_onset, data["time"], macro_check.column(data, BLB)))
    times["read_split_mv"] = float(difference if stored else -difference) * 1e3

    rise = pattern.rise_time(WRITE_CYCLE) * NS
    fall = rise + pattern.CYCLE_NS / 2 * NS
    clk_rise = _edge(data, "v(clk)", half, rise - 1 * NS, fall, True, "no CLK rise before the write")
    clk_fall = _edge(data, "v(clk)", half, clk_rise, clk_rise + pattern.CYCLE_NS * NS, False,
                     "no CLK fall in the write")
    written = sequence()[WRITE_CYCLE].data >> BIT & 1
    low_line = BLB if written else BL
    times["write_wl_ns"] = (_edge(data, WL, half, clk_rise, clk_fall, True, "no word-line rise in the write")
                            - clk_rise) / NS
    times["write_bitline_ns"] = (_edge(data, low_line, 0.1 * vdd, clk_rise, clk_fall, False,
                                       "no bit line below 10% in the write") - clk_rise) / NS
    times["write_wl_fall_ns"] = (_edge(data, WL, half, clk_fall, clk_fall + pattern.CYCLE_NS / 2 * NS, False,
                                       "no word-line fall after the write") - clk_fall) / NS
    window = (data["time"] >= clk_rise) & (data["time"] <= clk_fall + pattern.CYCLE_NS / 2 * NS)
    times["write_se_peak_v"] = float(np.max(macro_check.column(data, SE)[window]))
    return times


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(data, times, path, start_ns, stop_ns):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = data["time"] / NS
    shown = (time >= start_ns) & (time <= stop_ns)
    figure, axes = plt.subplots(3, 1, figsize=FIGURE_INCHES, dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": [1, 1.6, 1]})
    panels = (
        (axes[0], (("v(clk)", "CLK", "0.5"), (WL, f"WL{WORD}", "C0"), (SE, "SE", "C3"))),
        (axes[1], ((BL, f"BL{BIT}", "C2"), (BLB, f"BLB{BIT}", "C1"))),
        (axes[2], ((Q, f"Q{BIT}", "C4"),)),
    )
    for axis, waves in panels:
        for name, label, colour in waves:
            axis.plot(time[shown], macro_check.column(data, name)[shown], color=colour, label=label)
        axis.set_ylabel("V")
        axis.set_ylim(-0.1, SUPPLY + 0.1)
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=8, ncol=len(waves))
    axes[0].set_title(f"Read of word {WORD}, column {BIT}, tt, 1.8 V, 27 C, TRIM {TRIM}: "
                      f"CLK to Q {times['read_q_ns']:.2f} ns, split at SE onset {times['read_split_mv']:.0f} mV",
                      fontsize=10)
    axes[2].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Read waveform of the macro")
    commands = parser.add_subparsers(dest="step", required=True)
    run = commands.add_parser("simulate", help="run the deck at tt into OUT")
    run.add_argument("out")
    post = commands.add_parser("edges", help="print the edge times of a run's data")
    post.add_argument("data", help="data file, taken in $SIGNOFF_DIR when relative and that is set")
    plot = commands.add_parser("plot")
    plot.add_argument("data")
    plot.add_argument("png")
    args = parser.parse_args(argv)

    try:
        if args.step == "simulate":
            print(f"data = {simulate(args.out)}")
            return 0
        path = pathlib.Path(args.data)
        if args.step == "edges" and not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
            path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / path
        data = macro_check.read_wrdata(str(path))
        times = edges(data)
    except macro_check.CheckError as error:
        print(f"plot_read_waveform: {error}", file=sys.stderr)
        return 1
    for name, value in times.items():
        print(f"{name} = {value:.4f}")
    if args.step == "plot":
        start = pattern.rise_time(READ_CYCLE) - 0.5
        draw(data, times, args.png, start, start + 4.0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
