#!/usr/bin/env python3
"""plot_lock: the loop run's e per half and vctrl against time (usage: plot_lock.py RUN_FOLDER OUT.png)."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NAMES = ["ref", "ckout", "a_u", "a_l", "gi_u", "gi_l", "vctrl_u", "vctrl_l", "vdd", "ivdd", "vreg"]


def lock_series(data):
    """(t_u, e_u, t_l, e_l) in s: each half's e at the start of each of its runs."""
    _, vreg = data["vreg"]
    half = 0.5 * float(np.mean(vreg))
    rise = {name: measure.crossings(*data[name], half, "rise") for name in ("gi_u", "gi_l", "a_u", "a_l")}
    t_u, e_u = measure.phase_errors(rise["gi_u"], rise["a_u"], rise["gi_l"])
    t_l, e_l = measure.phase_errors(rise["gi_l"], rise["a_l"], rise["gi_u"])
    return t_u, e_u, t_l, e_l


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--title", default="Bench loop at tt, schematic transistors: from the presets, "
                                            "+20 ps step of the rising reference edges")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = [(name, label) for name, label in (("settle", "settling run, behavioural stand-ins"),
                                              ("loop", "whole loop on transistors"))
            if (Path(args.folder) / f"{name}.txt").is_file()]
    if not runs:
        raise ValueError(f"{args.folder} holds neither settle.txt nor loop.txt")
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    offset = 0.0
    for name, label in runs:
        data = measure.read_wrdata(Path(args.folder) / f"{name}.txt", NAMES)
        t_u, e_u, t_l, e_l = lock_series(data)
        keep_u, keep_l = t_u > 0.4e-9, t_l > 0.4e-9   # runs before the loops' release
        ax1.plot((t_u[keep_u] + offset) * 1e9, e_u[keep_u] * 1e12, "o-", ms=3, label=f"upper half, {label}")
        ax1.plot((t_l[keep_l] + offset) * 1e9, e_l[keep_l] * 1e12, "s-", ms=3, label=f"lower half, {label}")
        t, vu = data["vctrl_u"]
        _, vl = data["vctrl_l"]
        ax2.plot((t + offset) * 1e9, vu * 1e3, lw=0.8, label=f"vctrl_u, {name}")
        ax2.plot((t + offset) * 1e9, vl * 1e3, lw=0.8, label=f"vctrl_l, {name}")
        offset += t[-1]
    ax1.axhline(0, color="0.6", lw=0.8)
    ax1.set_ylabel("e at the flip-flop pins (ps)")
    ax1.legend(loc="best", fontsize=6)
    ax1.set_title(args.title, fontsize=8)
    ax2.set_xlabel("time (ns)" + ("; the transistor run is drawn after the settling run" if len(runs) > 1 else ""))
    ax2.set_ylabel("vctrl (mV)")
    ax2.legend(loc="best", fontsize=6)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
