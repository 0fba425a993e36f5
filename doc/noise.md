# Random jitter by source (model/noise.py): an estimate

ngspice has no periodic noise analysis, and its devices are silent in transient. Every figure
here is therefore an **estimate** from simulated sensitivities (charge kicks in a transient) and
device noise (`.noise` at the cycle's bias points), on **schematic transistors** (xschem leaf
netlists with their stated wire loads; nothing is laid out). The kit's model cards carry an
empty noise section, so **BSIM-CMG's default flicker and thermal noise parameters** set every
noise figure below. No figure here is the jitter of a noiseless run.

Bench `noise` (`python3 model/noise.py`, a command bench for design use; no row uses it) finds
its own band and lock point. Bench `model` calls `rj_budget(corner, band, vctrl)` at the 250 MHz
lock point of its own block runs and prints `rj_ps` (the RJ row), its parts, the estimate's
linearity check `rj_kick_nonlin_pct`, the twin run's step and `wall_rj_s`.

## Figures

Bench model at each corner, one run each, on this branch merged with main (the rewired pump):
`signoff sim signoff/clockmult.toml model --corner C --out build/signoff/model_C7`. All in ps
rms, integrated 1 MHz to 2 GHz at 4 GHz out, 250 MHz reference. Estimates on schematic
transistors, BSIM-CMG default noise parameters.

| figure | target | tt | ss | ff |
|---|---|---|---|---|
| **rj_ps**, the IP's own jitter, clean reference (limit 4 ps) | 1 | **1.09** | **1.29** | **1.01** |
| line (oscillator), rj_osc_ps | 0.8 | 0.99 | 1.21 | 0.91 |
| regulator, rj_ldo_ps | 0.5 | 0.160 | 0.120 | 0.155 |
| pump and its reference, rj_cp_ps | 0.3 | 0.321 | 0.240 | 0.357 |
| - of it the reference (scref), rj_scref_ps | | 0.041 | 0.030 | 0.048 |
| buffers, rj_buf_ps | 0.2 | 0.264 | 0.380 | 0.194 |
| - combiner (ckout's rise) | | 0.137 | 0.214 | 0.096 |
| - level-ups (both detector sides, through the loop) | | 0.042 | 0.051 | 0.032 |
| - reference gate and flip-flop g buffer (each half's restart) | | 0.222 | 0.309 | 0.165 |
| reference, 1.0 ps rms assumed a reference edge | | 1.09 | 1.05 | 1.10 |
| **rj_with_ref_ps**, with that reference | | **1.54** | **1.66** | **1.50** |
| half kicks against full ones, worst (%; the estimate's check, at most 10) | | 0.49 | 0.17 | 1.42 |

The buffer parts and the reference are read from each run's `noise_spectrum.txt`; the rest are
the bench's printed figures. The lock point and the quantities behind them (same runs,
`noise_parts.txt`, `noise_kicks_isf.txt`):

| | tt | ss | ff |
|---|---|---|---|
| band, lock vctrl (V) | 3, 0.361 | 6, 0.287 | 0, 0.381 |
| twin's period at that point (ps) | 251.1 | 251.9 | 252.7 |
| stage outputs' capacitance over a period (fF) | 5-25 | 5-11 | 5-46 |
| line's period jitter, white (fs), one free-running period | 455 | 575 | 414 |
| line's flicker corner in dx/dt (kHz) | 206 | 143 | 217 |
| loop gain K a reference cycle | 0.43 | 0.26 | 0.50 |
| kick charges on the line (fC) | 0.005-0.069 | 0.005-0.028 | 0.006-0.133 |
| the reference's noise at the pump's output, both on, 1 MHz (pA/rtHz) | 35 | 37 | 30 |
| twin run's step (ps) | 0.9 | 0.9 | 0.9 |
| wall time of rj's part, one thread (s) | 188 | 163 | 174 |
| the same for the previous noise.py (s; outside signoff, its reference run left out) | 76 | 60 | 59 |

Before this revision the estimate's check read 10.4 % at tt and 27.2 % at ff (bench model), so
no rj was printed there; the previous `model/noise.py` at bench model's lock points (run
outside signoff on the same headers) still reads 10.4 % at tt and 27.2 % at ff, and 3.5 % at ss.
The estimate's figures also moved for reasons other than the check: the twin's loads (the
line's share at tt 1.11 ps with the lighter decks at 217 ps, 0.99 ps loaded at 251 ps), and the
flip-flop's ISF read over its whole span (+9 % on the line's share, bench noise at tt, band 1).

Bench noise alone (`--out build/signoff/noise_C8`, the same code, its own band search on loaded
halves and two steps to the lock vctrl): rj_ps 1.09 / 1.23 / 1.01 ps at tt / ss / ff, in bands
3 / 5 / 0 (bench model's ss point is band 6), the check 0.39 / 0.39 / 0.58 %, 214-223 s a corner
with its band search and the reference's settling run.

![phase noise by source](phase_noise.png)

`doc/phase_noise.png` (by `benches/noise_plot.py` from the three runs' `noise_spectrum.txt`):
L(f) at tt by source, and the IP's total at ss and ff.

Step: at tt with bench model's band and vctrl (3, 0.361384 V), the twin run at 0.45 ps against
the bench's 0.9 ps gave rj_ps 1.0843 / 1.0855, osc_white 1.650e-15 / 1.653e-15, the check 0.37 /
0.49 % (one run outside signoff, the same script and tt header, 356 s). The twin runs at 0.9 ps:
at 1 ps it stopped at tt (band 3, 13.7 ns into 44 ns) on a time step too small in the band
sources' branches; a stopped twin run is run once more at 0.9 times its step, and bench model
prints the step used (`rj_twin_step_ps`).

## Reading against the budget

- The total stands well inside the 4 ps limit at every corner, and near the 1 ps target.
- **The line misses its 0.8 ps target at every corner** (0.99 / 1.21 / 0.91): it is most
  of the figure. Each dstage output falls slowly through its starved foot with its band
  capacitors on (11-46 fF by band, 0.5 of a period from the input's edge to the crossing): the ISF is a
  plateau of about 0.8-1.4e4 s/C (1/I of that discharge) over that fall, and the foot's noise
  accumulates over it. Scaled as a whole, the line's jitter goes as 1/sqrt(its current). Not
  done here (signoff/pending, noise_line).
- The flip-flop's nodes carry more than the estimate took before: a's ISF spans 25 ps before
  its edges to 12 ps after (2e4 s/C 16 ps before its fall), where it had been taken as zero
  outside -17..+13 ps from two kicks an edge; d holds about -1e3 s/C over its high phase.
- The buffers miss their 0.2 ps at tt and ss: the reference gate and the flip-flop's g buffer
  (each half's restart edge) and the combiner, slow edges at 0.665 V.
- The pump and its reference are over their 0.3 ps share at tt (0.32) and ff (0.36). The
  reference adds little: its current noise reaches the loop only through the difference of the
  up and down currents' response to it while both are on (4.8 A/A, with the down source's gate held through a pulse: an upper
  bound, since between pulses the pump's servo brings the down current back to the up).
- The regulator and the level-ups are small.

## Method

**Operating point.** The regulator's level with 50 uA of load; the band nearest Tref/16 at vmid
unless given; then five free-running halves loaded as in the twin deck below, about the lock
point: vctrl +-20 mV and vreg +-10 mV give g and |d ln T/d vreg|, the centre gives the
line's current.

**ISF by charge kicks.** Two copies of the free-running upper half on one regulator (started
loaded, from its own operating point), each loaded as at the top level (blockruns' halves): a
and gi on their 4-unit wires and two cal muxes, the fb-side level-up behind its mux with the
arming counter's 2 fF, the combiner on a (gi is static here, so its own level-up and combiner
replica are left off). With the level-up and combiner alone, the twin had run at 217 ps at
bench model's lock points, where the loaded half runs at 250. Copy k takes the kicks, copy c is the clean reference: their
edges share one time grid, so D = t_k - t_c over every edge of the five ring nodes (d, n1, d2,
a, nd) carries each kick's phase step with a few fs of numerical noise.

- *Period.* From a clean run of 1.2 ns: a's falls after 0.35 ns (its first fall is its release
  at t = 0), at least three, within 1 % of each other.
- *Charge.* Each kick is a 2 ps triangle of 0.5 % of C V at its node, with V the node's own
  swing (vreg, or vdd for the level-ups' and combiner's vdd side) and C the node's capacitance
  at the kick's bias point: an ac run (1 GHz) of the held line (or buffer) at that point of the
  clean run, each node driven in turn, the others held. On the line C is read at 24 points a
  period: the stage outputs hold 11-46 fF (by band) while their band capacitors' switches
  conduct and 5-6 fF once the node has fallen below them, the flip-flop's nodes 2-5 fF. One
  charge (0.1 fC) for every node had been 0.4-2 % of C V on a stage output and 4-9 % on the
  flip-flop's.
- *Reading a kick.* A kick's shift is the median of D over the edges from one period after it
  to the next kick (1.5 periods apart), less the median before it. A kick on a stage output
  during its fall leaves part of its charge on the band capacitor behind the switch, which turns
  off as the node falls: D moves by up to 15 % of the kick's shift until the node has cycled
  (0.4 ps at 90 ps after a 2.3 ps kick on d2 at ff, settled by 190 ps).
- *Targets.* 32 phases of their own fall on the two stage outputs, pooled into one shape on a
  scale where each node's rising edge sits at half a period (their duties differ, 0.24-0.28 and
  0.57-0.63); each flip-flop node on its own, at 6 phases of the period and 8 offsets about each
  edge (-24 to +12 ps); 4 half kicks, each beside a full kick at its own node and phase.
- *Plan.* The buffers' kicks first, then the flip-flop's (small charges, while the kicked
  copy's drift is still small), then the stages'; each half kick right after its full partner,
  a whole number of periods later. A rough ISF predicts each kick's shift; signs hold the
  drift within about 3 ps and kick times follow it. Each kick's phase is taken on the clean
  copy's edges moved by the kicked copy's lag.
- *Check.* Each half kick against the full kick at its own node and phase (within 0.01 of a
  period): at most 10 % apart, or bench model prints no rj. Half kicks sit late in the stage
  outputs' cycle (0.85-0.94 of a period from their fall), where the shifts are largest.

**Device noise at the cycle's bias points.** 96 points a period (2.6 ps): at each, the line
(lsff and the two dstages, as in ghalf) with every ring node held at its voltage in the clean
copy, and one `.noise` whose output is the sum of the holding sources' currents; ngspice's
per-device contributions give each device's noise current into the node its channel reaches
(found from the cell netlists: through channels, never through a supply or a held net; a gate
capacitor's noise goes to its gate's node). White part at 1 GHz, flicker coefficient S(f) f at
1 MHz. Sparse 1.3 is selected (`.options sparse`): KLU breaks `.noise`. The capacitance decks
run on KLU (twenty times faster there, the same capacitances). Every node of a held line is
shunted by 10 Gohm, as in the twin deck: the switched-off band capacitors' gates float, and
without it some bias points needed ngspice's transient start (3-4 s each, the same results).

**The line's noise.** With h the ISF (s/C) of node n and S its device noise, the line's
fractional frequency dx/dt has the one-sided spectrum
S_y(f) = <sum_n h_n^2 S_white,n> + sum_devices <h_n sqrt(A_dev)>^2 / f,
the cycle averages taken over the 96 points (flicker is slow: only the ISF's mean acts on it).

**Buffers.** The same way on each edge that matters: the combiner's nodes (nd, nh, ny, nz,
ckout) on ckout's rise, the level-up's (inb, out) on fb's rise, by the change of the buffer's
delay from a's edge in the kicked copy against the clean one (5 kicks a node, -12 to +12 ps
about its own edge); the gate path (the reference gate's y, g_u and rb, z, g_l, and the
flip-flop's gb, gi) in a deck of its own: two copies from one 2 GHz reference with 10 ps edges,
gi loaded by the other detector's level-up and the combiner replica as at the top level, each
node's kicks sized from its C at its own crossing. 20 bias points over each edge.

**Pump.** Up and dn both on, as during the pfd's reset width at lock, out held at the lock
vctrl, ng held where the pump's servo leaves it between pulses (its 1 pF holds it through a
pulse): the output current's noise, reaching the loop capacitor for t_on = 30 ps a cycle.

**The pump's reference (scref).** Its current ib_u reaches the pump's bias diode; with up and
dn on, the pump's output current moves by the gain G (an ac run of the same held pump, 1-100
MHz, the largest) times ib_u's noise. That noise, with the reference at its settled state at
250 MHz and its switches still: its output stage's own (N32, N33 and the two RC sections, mb
held), plus the loop's: ib_u = ratio C_ref (vdd - vx) fref, so a noise v at x gives
ib_u (v / (vdd - vx)), with v the servo's noise referred to x (the amplifier, its compensation
and the vh divider: a .noise with x and mb held) and the switched capacitor's own, 4 k T /
(C_ref fref) (its equivalent resistor's). The loop's part is taken at every frequency up to
fref/2, an upper bound above the reference's own loop bandwidth. The charge a cycle is t_on G
ib_u.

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
output's timing spectrum, integrated from 1 MHz to 2 GHz.

**Reference.** Assumed 1.0 ps rms, white, on each reference edge independently, through the
restart responses; rj_with_ref_ps adds it to rj_ps in power.

## The estimator's tests (tests/test_noise.py)

- A ring worked by hand: five nodes at 250 ps with known ISFs (the stage outputs
  H0 (A + cos 2 pi u) on the warped scale, the flip-flop's nodes raised-cosine peaks about each
  edge) and known noise. Its twin record is made edge by edge from the kick plan, each kick's
  charge integrated from the deck's own PWL source; the estimator's chain (plan, D, shifts,
  phases, ISF on the bias grid, rates) must give S_white within 3 % and each node's flicker mean
  within 5 % of the closed forms, the ISF's signs, half kicks within 2 %, and 2^2 times the rate
  for a source of twice its charge. Changing the kick charge, the ISF or the noise density by a
  factor of 2, the sign of D, the lag's sign, the stage phase's direction, or taking flicker
  through |h| each fails it.
- The accumulation and loop against closed forms (white line noise, the loop's feedback, the
  pump's and the reference's charge, edge noise, reference and gate-path jitter, tones).
- Garbled and missing inputs fail: raw files, spectra, capacitance and gain read-outs, the
  reference's capacitor, an unsettled or short clean run, a kick without a charge.
- The tests compare with no absolute tolerance: pytest.approx's own 1e-12 would pass any figure
  in s, s^2 or C.

## Left out

- The reference's own buffer (the kit's BUFx4 at the top level) and the link's clock driver:
  not the IP's.
- vreg's noise on the buffers' delays (only the line's period is taken as vreg-sensitive).
- The pump's servo amplifier noise on ng (held), the aliases of the pump's flicker, and its
  noise between pulses (the switches are off). The reference's sampled (kT/C) noise is taken as
  its equivalent resistor's, white below fref/2.
- The cal muxes' own noise (they load a and gi in the twin, but are not kicked or held).
- Mismatch (the noise runs use nominal devices), and the doubled wire loads of layout.
- The ISF's harmonics acting on flicker (only its cycle mean), and any noise above the flicker
  and thermal parts of BSIM-CMG's defaults (its gate current noise is in the device totals).
