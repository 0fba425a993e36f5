# cmp: clocked comparator (trim read-out)

**On 20 nm gates with junctions** (bench cmp, schematic, tt / ss / ff, the cell of this commit;
work runs, not committed). The input pair is eighteen 32-fin gates a side in series, the latch
six 12-fin (nmos) and four 2-fin (pmos) gates; an always-on 1-fin trickle holds the pair's
inner nodes between strobes, and 96-fin gates on inp and inn with source and drain on clk give
back the strobe's kick. 72 transistors. The bench moves each gate of a stack by its own draw and
reads each decision 1.2 ns after the strobe.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| offset sigma | 2.19 mV | 3.34 mV | 2.11 mV | 2.5 mV (missed at ss: pending `cmp_sigma_ss`) |
| resolves +-2 mV | yes | yes | yes | yes |
| decision time at +10 mV | 545 ps | 662 ps | 435 ps | within clk's 2 ns high half |
| kick (peak) | 0.60 (1.52) fC | 0.74 (1.60) fC | 0.69 (1.67) fC | small |
| power | 6.0 uW | 5.4 uW | 7.3 uW | |

At ss the latch is read before the pair has built up its difference: the latch's share of the
sigma is 2.22 mV (nmos) and 1.72 mV (pmos) there, against 1.48 mV for the pair. The text below
describes the cell before the redraw (19 transistors, a 500 nm pair).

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

Not run: ss and ff corners of bench cmp, doubled wire loads.
