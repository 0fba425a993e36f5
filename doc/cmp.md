# cmp: clocked comparator (trim read-out)

**The cell of this commit** (bench cmp, schematic, tt / ss / ff, run `signoff sim
signoff/clockmult.toml cmp --corner tt,ss,ff -j 1 --out build/signoff/cmp1`; work runs, not
committed). The input pair is eighteen 32-fin gates a side in series, the latch three 12-fin
(nmos) and four 2-fin (pmos) gates, the xp/xn precharge 4 fins; an always-on 1-fin trickle holds
the pair's inner nodes between strobes, and 96-fin gates on inp and inn with source and drain on
clk give back the strobe's kick. ap and an drive two equal 1-fin inverters, and those a NOR
set-reset latch. 62 transistors. The bench moves each gate of a stack by its own draw and reads
each decision 1.2 ns after the strobe.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| offset sigma (`offset_sigma_mv`) | 1.74 mV | 2.22 mV | 1.70 mV | 2.5 mV |
| resolves +-2 mV (`resolves_2mv`) | yes | yes | yes | yes |
| decision time at +10 mV (`t_decide_ps`) | 365 ps | 447 ps | 295 ps | within clk's 2 ns high half |
| kick (peak) (`kick_fc`, `kick_peak_fc`) | 0.65 (1.44) fC | 0.85 (1.54) fC | 0.72 (1.57) fC | small |
| power (`power_uw`) | 5.6 uW | 5.1 uW | 6.8 uW | |
| systematic offset in this bench (`offset_sys_mv`) | -2.11 mV | -1.62 mV | -2.84 mV | |
| vdd current with clk low (`leak_clk_low_na`) | 9.1 uA | 7.9 uA | 11.2 uA | |
| the cell before (six-gate latch stack, 2-fin precharge, NAND latch on ap/an): sigma / decision | 2.19 mV / 545 ps | 3.34 mV / 662 ps | 2.11 mV / 435 ps | |

Why the cell changed (bench spe, read-out at ff: "threshold outside +-12 mV"; doc/spe.md). Two
faults, both in the cell, met together at ff:
- Hysteresis. The NAND latch hung on ap and an loaded them by its own state: as ap and an fell
  together through mid-rail, the pmos of the side holding 0 turned on into its low output. In the
  read-out deck at ff the threshold read +14.6 mV after a 0 and -13.0 mV after a 1 (span +-60 mV,
  10 halvings; scratch runs of the bench's read-out deck). Equal inverters on ap and an take the
  state off them: +11.7 mV after either state.
- The latch stack's gate charge. The latch nmos gates sit on ap and an and their channels on xp
  and xn, so the pair's differential fall on xp and xn couples onto an and ap against the input
  before the latch conducts: in the read-out deck at ff, at +5 mV in, ap - an built up to +24 mV
  the wrong way in the 300 ps after the strobe, and the latch resolved 500-600 ps after it on
  whichever drive was then ahead. That left +11.7 mV of threshold where ideal sources on inp and
  inn read under 2 mV. Three gates in place of six halve that charge: -0.39 mV at ff (-0.29 mV at
  tt and ss), the same after a 0 and after a 1. Without the xp/xn precharge the threshold also
  came to zero, but the trickle then ran through the 1-fin ap/an precharge, whose mismatch alone
  gave 4 mV of sigma (bench cmp at tt, 4.42 mV in all).
- The shorter stack also decides sooner (365 against 545 ps at tt) and reads the pair's
  difference better at ss (2.22 against 3.34 mV of sigma). The 4-fin precharge took the xp/xn
  precharge's share at ss from 1.33 to 0.97 mV (scratch runs of bench cmp at ss: 2.54 mV with
  2 fins, 2.22 mV with 4).
- At the crossing ff, 0.665 V, 105 C (scratch run of bench cmp): resolves +-2 mV, sigma 2.43 mV,
  where the cell before missed +2 mV (`crossings` in signoff/pending).

The clk-low current was 9.1 uA at tt in the cell before too (not looked into here). The largest shares of the
sigma at tt: the latch nmos 0.78 mV (its middle gate), the pair's top gates 0.50 mV each, the
xp/xn precharge 0.43 mV; the output inverters 0.05 mV each.

The text below describes the cell before the 20 nm redraw (19 transistors, a 500 nm pair).

Leaf `cells/cmp/cmp.sch`, ports `clk inp inn out vdd vss` (vdd domain). Compares vctrl (inp)
with vmid (inn) on the rising edge of clk; out = 1 when inp > inn, held until the next strobe.
StrongARM latch (11 devices) and a NAND set-reset latch (8): 19 transistors, one 600 fF hold
capacitor on inn (`{600f*kc}`, matching the vctrl capacitor on inp) and nine wire loads.

| figure (bench `cmp`, schematic, tt 0.7 V 25 C) | value | target |
|---|---|---|
| decides +2 mV / -2 mV, each against the stored state (`resolves_2mv`) | 1 | 1 |
| decision time at 10 mV, clk pin to out, worse of rise/fall (`t_decide_ps`) | 192 ps | < 2 ns half cycle |
| kickback on the 600 fF vctrl capacitor while clk is high (`kick_fc`) | 1.79 fC (3.0 mV) | small |
| net charge per strobe after the reset (`kick_net_fc`) | 0.0002 fC | ~0 |
| power at 250 MHz strobes, one decision each (`power_uw`) | 1.14 uW | |
| vdd current 1.2-1.95 ns after clk fall (`leak_clk_low_na`) | 24 nA | no static path |
| systematic offset (`offset_sys_mv`), 50 uV search step | 0.23 mV | |
| input-referred offset sigma (`offset_sigma_mv`) | 2.10 mV | <= 2.5 mV |

Offset sigma is computed in the bench from measured sensitivities: one device of each pair is
moved by 20 mV (delvtrand), the input offset is found by bisection, and each device's sigma
comes from its own nfin and l (18 mV*sqrt(60 nm/(nfin*L))): input pair 1.80 mV, latch nmos
1.00 mV, xp/xn precharge 0.34 mV, latch pmos 0.22 mV, ap/an precharge 0.06 mV. Not seeds.

The clk-low current is the common source node recharging through the input pair after the
strobe (a few fC), decaying toward leakage; the bench reads it only up to 1.95 ns after the fall.
The kick is drawn at clk rise and returned at clk fall; with inn held by its own 600 fF it is
common mode during the decision.

Review R13, with the loads the comparator has in the product: bench `spe_mm` (tt, seeds 1-20,
the stated mismatch on every transistor) finds each seed's offset by bisection with inp on the
600 fF loop capacitor and the pump's output, inn on vmid from the regulator and its own hold
capacitor, the strobe through a kit buffer and the wire loads of the top level: sigma 1.48 mV
over the 20 seeds (a sample of 20 holds the true sigma within about +-30 %), against 2.10 mV
from the sensitivities above (bench `cmp`, tt, run again here: unchanged). Both hold the 2.5 mV
budget. At the trim's 32 pumped cycles that is 0.63 ps of read-out sigma at the pins (spe_mm).
The latest spe_mm run (tt, with the cal mux's and the pump's preset buffer's changes, the
comparator unchanged) reads 1.50 mV; with the preset buffer's 2.6 mV the read-out comes to
1.03 ps sigma there (doc/spe.md).

The output latch has no reset; with its state left to the operating point it settled half way
and moved the decision (-1.49 mV at ss in bench spe). The read-out runs start it at its last
decision: the offset moves with that state by 0.37 mV at ss and not at all at tt (bench `spe`).

Not run: doubled wire loads.
