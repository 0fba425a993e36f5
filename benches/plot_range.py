#!/usr/bin/env python3
"""Tuning curves of the bands: reads bands.csv (corner, temp_c, wire_k, band, vctrl_v, f_ghz)
that the range bench writes in each run folder named, one panel a folder.
usage: plot_range.py OUT.png RUN_FOLDER [RUN_FOLDER ...]"""
import csv
import math
import sys
from pathlib import Path

COLUMNS = ["corner", "temp_c", "wire_k", "band", "vctrl_v", "f_ghz"]
BANDS = 8


def read_bands(path):
    """(corner label, {band: [(vctrl, f_ghz)] sorted by vctrl}) from a range run's bands.csv.
    ValueError for a file with other columns, an unparsed or non-finite entry, more than one
    corner, a band code outside 0-7, or a band with fewer than two points."""
    path = Path(path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [c.strip() for c in rows[0]] != COLUMNS:
        raise ValueError(f"{path}: the first line is not {','.join(COLUMNS)}")
    labels, curves = set(), {}
    for no, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}:{no}: {len(row)} entries, expected {len(COLUMNS)}")
        try:
            temp, wire_k, vctrl, freq = (float(row[k]) for k in (1, 2, 4, 5))
            band = int(row[3])
        except ValueError:
            raise ValueError(f"{path}:{no}: not a number in {row}") from None
        if not all(map(math.isfinite, (temp, wire_k, vctrl, freq))) or freq <= 0:
            raise ValueError(f"{path}:{no}: not a finite frequency and voltage in {row}")
        if not 0 <= band < BANDS:
            raise ValueError(f"{path}:{no}: band {band} outside 0-{BANDS - 1}")
        labels.add(f"{row[0]}, {temp:g} C" + (f", wire_k {wire_k:g}" if wire_k != 1 else ""))
        curves.setdefault(band, []).append((vctrl, freq))
    if len(labels) != 1:
        raise ValueError(f"{path}: {len(labels)} corners, expected one")
    short = [b for b in range(BANDS) if len(curves.get(b, [])) < 2]
    if short:
        raise ValueError(f"{path}: bands {short} have fewer than two points")
    return labels.pop(), {b: sorted(points) for b, points in sorted(curves.items())}


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    runs = [read_bands(Path(folder) / "bands.csv") for folder in argv[2:]]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cols = min(3, len(runs))
    rows = -(-len(runs) // cols)
    fig, axes = plt.subplots(rows, cols, figsize=(2.5 * cols + 0.9, 2.9 * rows + 0.5), sharey=True,
                             squeeze=False)
    for ax in axes.flat[len(runs):]:
        ax.set_visible(False)
    for ax, (label, curves) in zip(axes.flat, runs):
        ax.axhspan(3.6, 4.4, color="0.88", lw=0)
        for band, points in curves.items():
            v, f = zip(*points)
            ax.plot(v, f, marker=".", ms=3, lw=1, color=plt.cm.viridis(band / (BANDS - 1)), label=f"{band}")
        ax.set_title(label, fontsize=8)
        ax.set_xlabel("vctrl (V)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(lw=0.3)
    for row in axes:
        row[0].set_ylabel("output frequency (GHz)", fontsize=8)
    handles, labels = axes[0][0].get_legend_handles_labels()
    fig.legend(handles[::-1], labels[::-1], title="band", fontsize=6, title_fontsize=6, loc="center right")
    fig.suptitle("Band tuning curves (bench range, schematic transistors, free-running half with its\n"
                 "regulator, vlo to vhi); shaded: the 3.6-4.4 GHz output band", fontsize=8)
    fig.tight_layout(rect=(0, 0, 1 - 0.6 / fig.get_figwidth(), 1))
    import io
    from PIL import Image                  # matplotlib's own PNG writer
    buf = io.BytesIO()
    fig.savefig(buf, dpi=90)
    # 64 colours keep the file small
    Image.open(buf).convert("RGB").quantize(colors=64).save(argv[1], optimize=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"plot_range: {error}", file=sys.stderr)
        sys.exit(1)
