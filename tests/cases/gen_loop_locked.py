#!/usr/bin/env python3
"""Generator of tests/cases/loop_locked.txt (that file is written by this script, not by a
simulator): an ideal locked run of the multiplier as ngspice's wrdata would print it with
`set wr_singlescale` and `set wr_vecnames`, 9 significant digits.

Known answers, by construction:
  fref 250 MHz (4 ns, 50 % duty), 16 output rising edges per reference cycle;
  upper half 3 ps slow (e_u = +3 ps), lower half 2 ps fast (e_l = -2 ps), every cycle;
  periods: upper run (2 ns + 3 ps)/8 = 250.375 ps, lower run (2 ns - 2 ps)/8 = 249.75 ps,
  handovers (Tu + Tl)/2 - e_u = 247.0625 ps and (Tu + Tl)/2 - e_l = 252.0625 ps: DJ = 5 ps;
  vdd 0.7 V and a supply current of -1.2 mA (ngspice's sign when delivering): 0.84 mW.

Waveforms: each edge a 10 ps linear ramp centred on its time (so the crossing at half the
swing is exactly that time); g rises 20 ps after its reference edge; a falls T/2 after g
rises (start latency L = T/2) and then toggles every T/2 of its half; ckout = NAND(a_u, a_l),
rising at each fall of a. Vectors: ref ckout g_u a_u g_l a_l vdd i(vsup).

Run: python3 tests/cases/gen_loop_locked.py  (writes loop_locked.txt beside itself)
"""
from pathlib import Path

import numpy as np

VDD, VREG = 0.7, 0.55
TREF, TRAMP, GDEL = 4e-9, 10e-12, 20e-12
E_U, E_L = 3e-12, -2e-12
R0 = 2.5e-9                     # first reference rise in the record
CYCLES = range(-1, 4)           # reference cycles generated; the record clips them
TEND = R0 + 3 * TREF + 0.2e-9   # four reference rises in the record
ISUP = -1.2e-3


def pwl(edges, v0, high):
    """Points of a waveform starting at v0 and toggling between 0 and high at each edge
    time (a ramp of TRAMP centred on it)."""
    pts, level = [(-1.0, v0)], v0
    for t in sorted(edges):
        pts.append((t - TRAMP / 2, level))
        level = high - level
        pts.append((t + TRAMP / 2, level))
    return pts


def half_edges(g_rise, e):
    """Times of a's edges (fall, rise, fall, ...) of one half: the run started at g rise
    holds 8 periods, its 8th rise landing e after the other half's g rise (TREF/2 later)."""
    a = []
    for gr in g_rise:
        t = (TREF / 2 + e) / 8          # this run's period
        for m in range(8):
            a += [gr + t / 2 + m * t, gr + (m + 1) * t]   # a falls, then rises
    return a


def main():
    """Write loop_locked.txt."""
    ref_r = [R0 + i * TREF for i in CYCLES]
    ref_f = [r + TREF / 2 for r in ref_r]
    gu_r = [r + GDEL for r in ref_r]              # g_u = ref, g_l = not ref (frun = 0)
    gl_r = [f + GDEL for f in ref_f]
    a_u, a_l = half_edges(gu_r, E_U), half_edges(gl_r, E_L)
    waves = {                                     # level before the first edge, edges
        "ref": pwl(ref_r + ref_f, 0.0, VDD),
        "ckout": pwl(a_u + a_l, 0.0, VDD),        # NAND: each a edge toggles ckout
        "g_u": pwl(gu_r + gl_r, 0.0, VREG),
        "a_u": pwl(a_u, VREG, VREG),
        "g_l": pwl(gu_r + gl_r, VREG, VREG),
        "a_l": pwl(a_l, VREG, VREG),
    }
    times = {0.0, TEND}
    for pts in waves.values():
        times.update(t for t, _ in pts if 0.0 < t < TEND)
    t = np.array(sorted(times))
    cols = [t]
    for pts in waves.values():
        x, y = zip(*pts)
        cols.append(np.interp(t, x, y))
    cols += [np.full(t.size, VDD), np.full(t.size, ISUP)]
    names = ["time", "v(ref)", "v(ckout)", "v(g_u)", "v(a_u)", "v(g_l)", "v(a_l)",
             "v(vdd)", "vsup#branch"]
    out = Path(__file__).with_name("loop_locked.txt")
    with open(out, "w") as f:
        f.write("".join(f" {n:<15s}" for n in names) + "\n")
        for row in zip(*cols):
            f.write("".join(f"{x: .8e} " for x in row) + "\n")


if __name__ == "__main__":
    main()
