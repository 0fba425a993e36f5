#!/usr/bin/env python3
"""Band spans from the range bench's printed figures."""
import re
import sys
from pathlib import Path


def spans(log_text):
    """[(f_lo, f_hi)] in GHz per band code, from `fb<k>_lo_ghz = x` lines; ValueError if a
    band is missing."""
    found = dict(re.findall(r"(?m)^(fb\d+_(?:lo|hi)_ghz)\s*=\s*([-+0-9.eE]+)\s*$", log_text))
    bands = []
    for k in range(8):
        lo, hi = found.get(f"fb{k}_lo_ghz"), found.get(f"fb{k}_hi_ghz")
        if lo is None or hi is None:
            raise ValueError(f"band {k} is missing from the range log")
        bands.append((float(lo), float(hi)))
    return bands


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = [arg.split("=", 1) for arg in argv[2:]]
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.axhspan(3.6, 4.4, color="0.9", label="3.6-4.4 GHz")
    for i, (label, folder) in enumerate(runs):
        bands = spans((Path(folder) / "command.log").read_text())
        for k, (lo, hi) in enumerate(bands):
            x = k + (i - (len(runs) - 1) / 2) * 0.25
            ax.plot([x, x], [lo, hi], lw=4, color=f"C{i}", label=label if k == 0 else None)
    ax.set_xlabel("band code (vctrl from vlo to vhi along each bar)")
    ax.set_ylabel("output frequency (GHz)")
    ax.set_title("Tuning span of each band, free-running half with the regulator, schematic", fontsize=8)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(argv[1], dpi=90)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"plot_range: {error}", file=sys.stderr)
        sys.exit(1)
