#!/usr/bin/env python3
"""Each row of sweeps/crossings.toml at each crossing, met or missed (doc/crossings.md)."""
import argparse
import datetime
import sys
from pathlib import Path

from margins import (NOT_RUN, ROOT, SweepError, fig, limit_text, load_rows, lookup, margin,
                     read_runs, read_values, shown, worst_text)

CONFIG = ROOT / "sweeps/crossings.toml"
# benches that no row of the crossings reads, and why
LEFT_OUT = {
    "spe, spe_mm": "the static phase error path takes about an hour a corner; left out",
    "loop, model": "the whole loop and the model's block runs are the sign-off's, not a block's "
                   "shortest bench; left out",
    "ghalf": "the line with an ideal 0.55 V vreg; bench range holds the line with its regulator",
}


def status(row, rec):
    if rec is None:
        return NOT_RUN
    m = margin(row, rec[0])
    if m is None:
        return f"{fig(rec[0])} reported"
    return f"{fig(rec[0])} {'met' if m[0] >= 0 else 'missed'}"


def write_crossings(corners, rows, run_dir, values, run, out):
    lines = [
        "# Crossings",
        "",
        f"Written by sweeps/crossings.py from the run in `{shown(run_dir)}` (`make crossings`: "
        f"signoff sim sweeps/crossings.toml, schematic transistors), {run['start']:%Y-%m-%d %H:%M} "
        f"to {run['end']:%Y-%m-%d %H:%M} UTC ({run['minutes']:.1f} minutes of wall time), "
        f"exit status {run['rc']} (1 when a row is missed); benches {run.get('benches', '?')}, "
        f"crossings {run.get('corners', '?')}.",
        "",
        "Crossings: ss_cold = ss, 0.665 V, 0 C, kr = kc = 1.2; ff_hot_lowv = ff, 0.665 V, 105 C, "
        "kr = kc = 0.8; ss_rc_low = ss, 0.665 V, 105 C, kr = kc = 0.8; ff_rc_high = ff, 0.735 V, "
        "0 C, kr = kc = 1.2; wire_k 1 throughout. Rows fmin, fmax and band_overlap are the "
        "specification's with its limits; the others are the blocks' budgets. A figure the run "
        "did not give is \"not run\".",
        "",
        "| row | bench | limit | unit | " + " | ".join(corners) + " | least margin |",
        "|---|---|---|---|" + "---|" * len(corners) + "---|",
    ]
    missed = []
    for row in rows:
        cells, pairs = [], []
        for c in corners:
            if c not in row["corners"]:
                cells.append("-")
                continue
            rec = lookup(values, row, c, 1)
            cells.append(status(row, rec))
            m = margin(row, rec[0]) if rec else None
            pairs.append((c, m[0] if m else None))
            if m and m[0] < 0:
                missed.append(f"{row['name']} at {c}: {fig(rec[0])} {row['unit']} "
                              f"({limit_text(row)})")
        least = ("no limit" if row["min"] is None and row["max"] is None
                 else worst_text(pairs))
        name = row["name"] + (" (reported)" if row["stretch"] else "")
        lines.append(f"| {name} | {row['bench']} | {limit_text(row)} | {row['unit']} | "
                     + " | ".join(cells) + f" | {least} |")
    cells = [c for r in rows for c in r["corners"] if c in corners]
    n_run = sum(1 for r in rows for c in r["corners"] if lookup(values, r, c, 1))
    lines += ["", f"{n_run} of {len(cells)} figures were run."]
    lines += ["", "## Missed", ""]
    lines += [f"- {m}" for m in missed] or ["- none"]
    lines += ["", "## Not run at the crossings", ""]
    lines += [f"- {k}: {v}" for k, v in LEFT_OUT.items()]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default=str(ROOT / "build/crossings"),
                    help="make crossings's folder (run.run and run/spec/values.csv)")
    ap.add_argument("--config", default=str(CONFIG))
    ap.add_argument("--out", default=str(ROOT / "doc/crossings.md"))
    a = ap.parse_args(argv)
    try:
        corners, rows = load_rows(a.config)
        known = {r["name"]: r for r in rows}
        runs = read_runs(a.run)
        if len(runs) != 1:
            raise SweepError(f"{a.run}: {len(runs)} run records, one expected")
        run = runs[0]
        values = read_values(run["values"], known)
        for (name, c, params) in values:
            if c not in corners:
                raise SweepError(f"{run['values']}: {name} at {c}, not a crossing")
        write_crossings(corners, rows, a.run, values, run, a.out)
    except SweepError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 1
    print(f"crossings: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
