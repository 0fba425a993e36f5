# Random jitter by source (model/noise.py): an estimate

ngspice has no periodic noise analysis, and its devices are silent in transient. Every figure
here is therefore an **estimate** from simulated sensitivities (charge kicks in a transient) and
device noise (`.noise` at the cycle's bias points), on **schematic transistors** (xschem leaf
netlists with their stated wire loads; nothing is laid out). The kit's model cards carry an
empty noise section, so **BSIM-CMG's default flicker and thermal noise parameters** set every
noise figure below. No figure here is the jitter of a noiseless run.

Bench `noise` (`python3 model/noise.py`, a command bench for design use; no row uses it).
The model bench calls `rj_budget(corner, band=None, vctrl=None)` from `model/noise.py`
(corner: `benches/simrun.Corner`; it runs in `corner.dir`) and prints `rj_ps`.

## Figures

Runs: `signoff sim signoff/clockmult.toml noise --corner tt|ss|ff`, one run a corner, each
finding its own band and lock point. All in ps rms, integrated 1 MHz to 2 GHz at 4 GHz out,
250 MHz reference. Estimates on schematic transistors, BSIM-CMG default noise parameters.

| figure | target | tt | ss | ff |
|---|---|---|---|---|
| **rj_ps**, the IP's own jitter, clean reference (limit 4 ps) | 1 | **1.18** | **1.36** | **0.86** |
| line (oscillator), rj_osc_ps | 0.8 | 1.16 | 1.33 | 0.84 |
| regulator, rj_ldo_ps | 0.5 | 0.077 | 0.046 | 0.046 |
| pump, rj_cp_ps | 0.3 | 0.125 | 0.099 | 0.142 |
| buffers, rj_buf_ps | 0.2 | 0.166 | 0.270 | 0.117 |
| - combiner (ckout's rise) | | 0.112 | 0.188 | 0.086 |
| - level-ups (both detector sides, through the loop) | | 0.026 | 0.030 | 0.023 |
| - reference gate and flip-flop g buffer (each half's restart) | | 0.120 | 0.191 | 0.076 |
| reference, 1.0 ps rms assumed a reference edge, rj_ref_ps | | 1.06 | 1.03 | 1.11 |
| **rj_with_ref_ps**, with that reference | | **1.58** | **1.71** | **1.41** |

The lock point and the quantities behind them (same runs):

| | tt | ss | ff |
|---|---|---|---|
| band, lock vctrl (V) | 4, 0.337 | 5, 0.359 | 2, 0.412 |
| line's period jitter, white (fs), one free-running period | 544 | 647 | 380 |
| line's flicker corner in dx/dt (kHz) | 156 | 96 | 167 |
| line current from vreg (uA), free-running | 43.1 | 34.0 | 70.6 |
| g = \|d ln T/d vctrl\| (1/V); \|d ln T/d vreg\| (1/V) | 2.09; 1.73 | 1.81; 2.01 | 1.99; 0.74 |
| pump current (uA), loop gain K a reference cycle (C = 600 fF x kc) | 46.8, 0.33 | 34.4, 0.17 | 62.3, 0.52 |
| pump output noise with up and dn on (pA/rtHz, white) | 6.0 | 5.0 | 6.7 |
| vreg noise at 1 MHz (nV/rtHz) | 24 | 26 | 21 |
| jitter an edge (fs): combiner, level-up, gate path upper / lower | 112, 73, 116 / 110 | 188, 120, 187 / 184 | 86, 49, 72 / 66 |
| half kicks against full ones (worst, %) | 1.0 | 1.0 | 1.7 |
| wall time, one thread (s; the band search included) | 149 | 126 | 161 |

![phase noise by source](phase_noise.png)

`doc/phase_noise.png` (by `benches/noise_plot.py` from the three runs' `noise_spectrum.txt`):
L(f) at tt by source, and the IP's total at ss and ff.

Step: at tt with the band and vctrl given (4, 0.33744 V), the twin and gate runs at 1 ps and at
0.5 ps gave rj_ps 1.183 / 1.181, rj_osc_ps 1.162 / 1.160, the line's period jitter 544.8 / 544.0
fs, the combiner 111.5 / 112.4 fs an edge: within 1 %. Those two runs were outside signoff (the
same script and tt header), 94 s and 152 s.

## Reading against the budget

- The total stands well inside the 4 ps limit at every corner, and near the 1 ps target.
- **The line misses its 0.8 ps target at tt (1.16) and ss (1.33)**: it is the whole of the
  figure. Its noise is that of a current-starved line: each dstage output falls slowly through
  its starved foot (the ISF is a plateau of 2.3e4 s/C at tt, 3.0e4 at ss, over some 40-60 ps
  before each fall: 1/I of a 43 or 33 uA discharge), and the foot's noise accumulates over that
  fall. Scaled as a whole (every width and load), the line's jitter goes as 1/sqrt(its current):
  0.8 ps at tt asks for about twice the current (about 90 uA, 0.05 mW from vreg). Not done here.
- The buffers miss their 0.2 ps at ss (0.27): the combiner and the gate path, about 0.19 ps
  each, both slow edges at 0.665 V.
- The pump, regulator and level-ups are small. The regulator's noise is slow (its 1 nF and its
  reference filter); the loop tracks what the restart does not clear.

## Method

**Operating point.** The regulator's level with 50 uA of load; the band nearest Tref/16 at vmid
(free-running halves on ideal vreg, no loads: the choice only); then five free-running halves
with their level-up and combiner loads about the lock point: vctrl +-20 mV and vreg +-10 mV give
g and |d ln T/d vreg|, the centre gives the line's current; the lock vctrl is where T = Tref/16.
Given band and vctrl (as the model bench knows them), that vctrl is used as it is.

**ISF of the line by charge kicks.** Two copies of the free-running upper half on one regulator
(started loaded, from its own operating point), with the reference gate, the fb-side level-up
and the combiner as in the range bench. Copy k takes the kicks, copy c is the clean reference:
their edges share one time grid, so D = t_k - t_c over every edge of the seven ring nodes
(d, n1, n2, n3, d2, a, nd) carries each kick's phase step with a few fs of numerical noise. 50
kicks of 0.1 fC (2 ps triangles, 1-3 ps shifts) at least 80 ps apart in one transient: 32 on
the four dstage outputs at 32 phases of their own falling edge (one ISF pooled over them, on a
scale where each node's rising edge sits at half a period: the stages alternate in duty, 0.41
and 0.49 of a period at tt), 12 on the flip-flop's nodes (two about each edge, zero outside
-17..+13 ps of it), and 6 half kicks on the pooled plateau for linearity. Each kick's shift is
the median of D over the settled edges after it (45 ps on) less the median before it; its
phase is taken on the clean copy's edges moved by the kicked copy's lag. A rough ISF picks each
kick's sign so that the kicked copy's drift stays within about 3 ps of the plan.

**Device noise at the cycle's bias points.** 48 points a period: at each, the line (lsff and
four dstages as in ghalf) with every ring node held at its voltage in the clean copy, and one
`.noise` whose output is the sum of the holding sources' currents (unit transresistance each);
ngspice's per-device contributions then give each device's noise current into the node its
channel reaches (found from the cell netlists: through channels, never through a supply or a
held net; a gate capacitor's noise goes to its gate's node). White part at 1 GHz, flicker
coefficient S(f) f at 1 MHz. Sparse 1.3 is selected (`.options sparse`): KLU breaks `.noise`.

**The line's noise.** With h the ISF (s/C) of node n and S its device noise, the line's
fractional frequency dx/dt has the one-sided spectrum
S_y(f) = <sum_n h_n^2 S_white,n> + sum_devices <h_n sqrt(A_dev)>^2 / f,
the cycle averages taken over the 48 points (flicker is slow: only the ISF's mean acts on it).

**Buffers.** The same way, on each edge that matters: the combiner's nodes (nd, nh, ny, nz,
ckout) on ckout's rise, the level-up's (inb, out) on fb's rise, measured by the change of the
buffer's delay from a's edge in the kicked copy against the clean one (5 kicks a node, -12 to
+12 ps about its own edge, after the line's kicks); the gate path (the reference gate's y, g_u
and rb, z, g_l, and the flip-flop's gb, gi) in a deck of its own: two copies from one 2 GHz
reference with 10 ps edges, gi loaded by the other detector's level-up and the combiner
replica as at the top level. 20 bias points over each edge, each held as above. An edge's
white jitter is the integral of h^2 S/2 over the edge, its slow delay wander (sum of
(integral h sqrt(A))^2)/f. The lower half's flip-flop g buffer is taken equal to the upper's.

**Pump.** Up and dn both on, as during the pfd's reset width at lock, out held at the lock
vctrl, ng held where the pump's servo leaves it between pulses (its 1 pF holds it through a
pulse): the output current's noise. It reaches the loop capacitor for t_on = 30 ps a cycle
(the pfd's reset width, 28 ps at tt in its bench): a charge of S t_on / 2 variance a cycle
(white) and t_on^2 A/f (flicker, aliases left out). Icp is the up current alone.

**Regulator.** vreg's noise from 1 kHz to 100 GHz with the line's current as a noiseless load,
times |d ln T/d vreg|, on both halves at once (they share vreg).

**Accumulation over a half reference cycle, the loop, the band.** Each half restarts at its
reference edge with no phase error, so its noise accumulates from zero over its run: ckout's
m-th rise of the run (tau_m = (m + 1/2) T) carries X_m, the integral of dx/dt over [0, tau_m].
The loop compares the 8th rise (tau_e = 8 T) and corrects the next run's period,
c_n+1 = c_n - (K/tau_e) e_n, moving edge m by tau_m c_n; the pump's charge enters c, a
level-up's jitter enters e, a restart edge's jitter moves all of its half's edges and the other
half's compared error. For an input tone the 16 edges of a reference cycle respond as z^n B_m(f);
their spread over the output's frequencies f + p fref (p = 0..15, folded at 2 GHz) gives the
output's timing spectrum, integrated from 1 MHz to 2 GHz. White dx/dt gives X_m's variance
S tau_m / 2 and slow dx/dt is tracked by the loop (tests/test_noise.py holds these against
closed forms).

**Reference.** Assumed 1.0 ps rms, white, on each reference edge independently, through the
restart responses; rj_with_ref_ps adds it to rj_ps in power.

## Left out

- The reference's own buffer (the kit's BUFx4 at the top level) and the link's clock driver:
  not the IP's.
- vreg's noise on the buffers' delays (only the line's period is taken as vreg-sensitive).
- The pump's servo amplifier noise on ng (held), the aliases of the pump's flicker, and its
  noise between pulses (the switches are off).
- Mismatch (the noise runs use nominal devices), and the doubled wire loads of layout.
- The ISF's harmonics acting on flicker (only its cycle mean), and any noise above the flicker
  and thermal parts of BSIM-CMG's defaults (its gate current noise is in the device totals).
