#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_transition.py  One harvest transition, for the README
# ------------------------------------------------------------------------------
"""Plots the first transition inside the measurement window of a harvest run:
v_PZ, the switch nodes, the inductor current and the four gate drives.

Usage: plot_transition.py RUN_FOLDER OUTPUT.png
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import events  # noqa: E402

BEFORE = 2e-6
AFTER = 12e-6


def transition_span(raw, switching):
    """Start and end of the first extract after the window opens, through the
    end of the flip that follows it."""
    window = events.vector(raw, "v(win0)")[0]
    starts = switching.transition_starts()
    starts = starts[starts > window]
    if not starts.size:
        raise ValueError("no transition inside the window")
    start = starts[0]
    flips = [end for end in np.concatenate([switching.flip_end_positive,
                                            switching.flip_end_negative]) if end > start]
    if not flips:
        raise ValueError("the transition has no flip end")
    return start, min(flips)


def plot(raw, path):
    switching = events.Switching(raw)
    start, end = transition_span(raw, switching)
    time = events.vector(raw, "time")
    vmax = events.vector(raw, "v(xdut.vmax)")
    # the settle pause is cut out, so extract and flip share one axis
    flip_start = max(t for t, _ in switching.flip_starts() if t < end)
    pieces = [(start - BEFORE, start + AFTER), (flip_start - BEFORE, end + BEFORE)]
    figure, axes = plt.subplots(3, 2, figsize=(7.5, 5.5), sharex="col",
                                gridspec_kw={"width_ratios": [AFTER + BEFORE, end - flip_start
                                                              + 2 * BEFORE]})
    for column, (low, high) in enumerate(pieces):
        keep = (time >= low) & (time <= high)
        t_us = (time[keep] - low) * 1e6
        top, middle, bottom = axes[0][column], axes[1][column], axes[2][column]
        top.plot(t_us, (events.vector(raw, "v(pz)") - events.vector(raw, "v(swb)"))[keep],
                 label="v_PZ")
        top.plot(t_us, events.vector(raw, "v(swt)")[keep], label="SWT")
        top.plot(t_us, events.vector(raw, "v(swb)")[keep], label="SWB")
        middle.plot(t_us, 1e3 * events.vector(raw, "i(vil)")[keep], color="black")
        bottom.plot(t_us, events.vector(raw, "v(xdut.g_gt)")[keep], label="G_GT")
        bottom.plot(t_us, events.vector(raw, "v(xdut.g_gb)")[keep], label="G_GB")
        bottom.plot(t_us, (vmax - events.vector(raw, "v(xdut.g_bt)"))[keep], label="v_MAX - G_BT")
        bottom.plot(t_us, (vmax - events.vector(raw, "v(xdut.g_bb)"))[keep], label="v_MAX - G_BB")
        bottom.set_xlabel(f"time from {low * 1e3:.4f} ms (us)")
        for axis in (top, middle, bottom):
            axis.grid(True, linewidth=0.3)
    axes[0][0].set_title("extract")
    axes[0][1].set_title("flip")
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("i_L (mA)")
    axes[2][0].set_ylabel("gate drive (V)")
    axes[0][1].legend(fontsize=7, loc="upper right")
    axes[2][1].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        plot(events.read_raw(os.path.join(argv[1], "harvest.raw")), argv[2])
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_transition.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
