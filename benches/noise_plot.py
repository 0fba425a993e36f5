#!/usr/bin/env python3
"""Plot the output's phase noise by source from runs of the noise bench (noise_spectrum.txt in
each run folder): the first corner by source, the others' totals beside it.

usage: noise_plot.py OUT.png LABEL=RUN_FOLDER [LABEL=RUN_FOLDER ...]
"""
import math
import sys
from pathlib import Path

import numpy as np

SOURCES = ("osc", "ldo", "cp", "scref", "comb", "lvlup", "gate", "ref")
OWN = ("osc", "ldo", "cp", "scref", "comb", "lvlup", "gate")
LABELS = {"osc": "line (ISF, device noise)", "ldo": "regulator", "cp": "pump",
          "scref": "pump's reference (scref)", "comb": "combiner",
          "lvlup": "level-ups (via the loop)", "gate": "reference gate, g buffer", "ref": "reference, 1 ps assumed"}
FOUT = 4e9


def read_spectrum(path):
    """Bins (f_lo, f_hi in Hz) and {source: timing PSD s^2/Hz} of one run's noise_spectrum.txt;
    ValueError for a missing file, a header without the sources, or a garbled row."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise ValueError(f"{path}: cannot read ({err.strerror})") from None
    if not lines or not lines[0].startswith("#"):
        raise ValueError(f"{path}: no header line")
    names = lines[0][1:].split()
    want = ["f_lo_hz", "f_hi_hz"] + [f"{s}_s2_per_hz" for s in SOURCES]
    if names != want:
        raise ValueError(f"{path}: header {names} is not {want}")
    rows = []
    for no, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise ValueError(f"{path}:{no}: not a number in {line!r}") from None
        if len(row) != len(want) or not all(math.isfinite(x) and x >= 0 for x in row):
            raise ValueError(f"{path}:{no}: {len(row)} values or a negative one, expected {len(want)}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1], {s: data[:, 2 + k] for k, s in enumerate(SOURCES)}


def dbc(psd_s2):
    """Single-sideband phase noise (dBc/Hz) of a timing PSD (s^2/Hz, one-sided) at FOUT."""
    return 10 * np.log10(np.maximum((2 * np.pi * FOUT) ** 2 * psd_s2 / 2, 1e-30))


def rms_ps(f_lo, f_hi, psd):
    return math.sqrt(float(np.sum(psd * (f_hi - f_lo)))) * 1e12


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = [arg.split("=", 1) for arg in argv[2:]]
    fig, ax = plt.subplots(figsize=(6.4, 4.8))
    for i, (label, folder) in enumerate(runs):
        f_lo, f_hi, psd = read_spectrum(Path(folder) / "noise_spectrum.txt")
        f = np.sqrt(f_lo * f_hi)
        own = sum(psd[s] for s in OWN)
        if i == 0:
            for k, s in enumerate(SOURCES):
                ax.semilogx(f, dbc(psd[s]), color=f"C{k}", lw=1, ls="--" if s == "ref" else "-",
                            label=f"{LABELS[s]}: {rms_ps(f_lo, f_hi, psd[s]):.2f} ps")
            ax.semilogx(f, dbc(own), color="k", lw=2, label=f"IP total, {label}: {rms_ps(f_lo, f_hi, own):.2f} ps")
        else:
            ax.semilogx(f, dbc(own), color="0.5", lw=1.5, ls=":" if i > 1 else "-.",
                        label=f"IP total, {label}: {rms_ps(f_lo, f_hi, own):.2f} ps")
    ax.set_xlim(1e6, 2e9)
    ax.set_ylim(-160, -80)
    ax.set_xlabel("offset from 4 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Phase noise by source at {runs[0][0]}, rms 1 MHz-2 GHz; model/noise.py, an estimate on schematic\n"
                 "transistors (ISF from charge kicks, .noise at bias points; BSIM-CMG default noise parameters)",
                 fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.13), ncol=2, frameon=False)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
