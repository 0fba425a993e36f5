# Datasheet: clockmult, 16x forwarded-clock multiplier (ASAP7, 0.7 V)

## Function

clockmult makes the forwarded clock of a die-to-die link's transmitter: ckout = 16 x ref,
3.6-4.4 GHz from a 225-275 MHz reference, on ASAP7 LVT FinFETs at 0.7 V +-5 %, 0-105 C. It is
an edge-realigned gated oscillator. Two level-sensitive NAND/AND flip-flops each start a
current-starved delay line: the upper half runs while ref is high, the lower while ref is low,
and each reference edge restarts its half, so a period error never builds up for longer than
half a reference cycle. Each half has its own loop: an armed phase detector compares the
half's 8th rising edge with the other half's start, and a charge pump on one capacitor sets the
half's vctrl. The two halves' outputs are combined into ckout. A synthesisable controller
(`cmu_ctrl`) enables the regulator, finds the band with the prescaler's count, trims both
detectors' offsets with the comparators, releases the loops, flags lock and loss of lock, and
watches the reference; a register port reads and forces its state.

```
 vdd -> ldo -> vreg 0.55 V (oscillator domain);  vmid / vlo / vhi -> vpsel -> vp (preset level)
 ref -> refgate -- g_u -> ghalf_u: lsff + 2 dstage -- a_u --+
  frun --'     '-- g_l -> ghalf_l: lsff + 2 dstage -- a_l --+-> ocomb: NAND, level-up, buffer -> ckout
                                                            '-> div16 (tspc) -> pclk -> logic
 upper loop: calmux(gi_l) -> lvlup -> pfd_u.ref    calmux(a_u | gi_l in cal) -> lvlup -> pfd_u.fb, edgecnt_u
             pfd_u -> cp_u -> C_u 450 fF = vctrl_u -> ghalf_u;  cmp_u: vctrl_u against vmid
 lower loop: the same with the halves swapped
 both pumps' current: ref -> scref (C_ref 65.5 fF filled and emptied once a cycle) -> ib_u, ib_l: Icp = 8 C_ref vdd/2 fref
 logic (rtl/cmu_ctrl): sequencer, band search on pclk, trim search on cmp_u/cmp_l,
             lock and loss-of-lock on the window flags, reference watchdog, registers
```

## Sources of the figures

Every figure names its bench and corner and its source: **schematic** (schematic transistors:
xschem leaves and hand-written composites with their stated wire loads, ideal R and C scaled by
kr and kc, in ngspice through `signoff sim signoff/clockmult.toml BENCH --corner C`), **model**
(the real-number model in Icarus, its parameters from block runs on schematic transistors at the
same corner), **estimate** (model/noise.py) or **routed** (the logic alone, placed and routed by
the kit's stock OpenROAD flow, timed by the flow on its own extraction; bench flow). The analog
blocks are not laid out. Corners: tt 0.7 V 25 C,
kr = kc = 1; ss 0.665 V 105 C, 1.2; ff 0.735 V 0 C, 0.8; wire_k 1 unless named; a corner not
named was not run. Methods and full tables: doc/cp.md, pfd.md, ldo.md, cmp.md, spe.md, logic.md,
model.md, noise.md, flow.md; design failures: doc/failures.md. The sign-off (`signoff run
signoff/clockmult.toml`, and once with `--release`, at d4b9d25) printed SIGNOFF PASS: 29 of 29
rows, the 4 faults caught; the release run's figures equal CI run 3's.

## Operating conditions

| item | value |
|---|---|
| supply vdd | 0.7 V +-5 % (one rail; the oscillator runs on vreg, about 0.55 V, from the on-chip regulator) |
| temperature | 0-105 C |
| reference ref | 225-275 MHz, duty 50 +-0.05 %, vdd level, from a kit BUFx4 with 10 ps source edges in every bench; a duty error moves the handover between the halves and adds DJ (`dj_per_duty_ps` in the loop table) |
| output ckout | 16 x ref, 3.6-4.4 GHz; load: the link's clock driver (kit BUFx12f into 20 fF in the benches) |
| after power-up | the regulator's filtered reference needs about 15 us from vdd before ldo_en (doc/ldo.md); ldo_en rises 3 reference cycles after rst_n is released |

## Interface

The analog top `clockmult` (spice/clockmult.spice) and the logic `cmu_ctrl` (rtl/) share their
control nets by name (`ref_clk` is `ref`; buses are the top's single bits). The product's pins:
ref, ckout, rst_n, lock, lol, cal_fail, the register port, vdd, vss.

| port (clockmult) | dir | meaning |
|---|---|---|
| ref | in | reference |
| ckout | out | 16 x ref |
| ldo_en | in | regulator enable; vreg near 0 about 2 us after it falls (doc/ldo.md) |
| frun | in | 1: realignment held off (g_u high, g_l low), the upper half runs free; detectors and arming counters reset |
| preset | in | 1: both vctrl driven to vp; detectors and arming counters reset; needs cpen = 1 (the buffer's bias) |
| prelo, prehi | in | preset level vp: vhi if prehi, else vlo if prelo, else vmid (leaf vpsel) |
| cpen | in | 1: both pumps on; 0 stops their reference and down source and holds the matching loop's gate |
| cal | in | 1: each detector's fb side takes the other half's gi edge through its cal mux (trim search) |
| cmpclk | in | strobe of both comparators (rising edge) |
| band2..0 | in | band, 0 slowest, 7 fastest (both halves) |
| trim_u4..0, trim_l4..0 | in | detector offset trims, offset binary, 16 = zero, higher code = ref side later |
| pclk | out | ckout / 16 (div16, never reset), for the band search and the watchdog |
| late_u, early_u, late_l, early_l | out | detector window flags of each comparison (fb later / earlier than the window) |
| cmp_u, cmp_l | out | 1 when vctrl is above vmid at the last strobe |
| vdd, vss | supply | 0.7 V |

`cmu_ctrl`: inputs `ref_clk`, `rst_n` (asynchronous, active low, released synchronously in
each domain), `pclk` (its own domain, 0.8 GHz at most), the four flags and `cmp_u`, `cmp_l`;
outputs to the top (`frun cpen preset prelo prehi cal cmpclk ldo_en band[2:0] trim_u[4:0]
trim_l[4:0]`, each a flop clocked by the reference rise); `lock`, `lol` (sticky, or the
watchdog's flag), `cal_fail` (reference outside every band); register port `addr[3:0]
wdata[7:0] we rdata[7:0]` in the reference domain.

## Registers (rtl/cmu_regs.sv)

A write takes effect at the reference rise where `we` is high; `rdata` shows `addr` one
reference cycle later; unmapped addresses read 0. Accesses start two reference rises after
`rst_n` rises (the reset synchroniser).

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0x0 | CTRL | [0] restart: 1 starts a new band search and trim (W, reads 0; the same write sets [3:1]); [1] auto_recal: a loss of lock or a stopped reference starts a new calibration; [2] band_force: skip the band search, use BAND's written value; [3] trim_force: skip the trim search, use TRIM_U / TRIM_L's | 0x2 | RW |
| 0x1 | BAND | [2:0] write: forced band; read: band in use | 4 | RW |
| 0x2 | TRIM_U | [4:0] write: forced upper trim; read: code in use | 16 | RW |
| 0x3 | TRIM_L | [4:0] the same, lower half | 16 | RW |
| 0x4 | STATUS | [0] lock; [1] lol, sticky, write 1 to clear; [2] cal_fail; [3] reference stopped, sticky, write 1 to clear; [6:4] phase: 0 reset, 1 ldo, 2 band search, 3 trim, 4 loop release, 5 running, 6 cal_fail parked, 7 restarting | 0 | R, W1C on [1], [3] |
| 0x5 | COUNT | [7:0] last pclk count of the band search (32 at 16x over 32 cycles) | 0 | R |
| 0x6 | ID | 0x16 | 0x16 | R |

Forced codes are applied at the next pass through their step (reset, restart or recalibration):
band and trims change only under preset or free run.

## Start-up and calibration (rtl/cmu_seq.sv, doc/logic.md)

Every control changes just after a reference rise, so preset, frun and cal are released while
ref is high; every change of band, trim, cal or frun happens under preset or frun, which reset
both detectors and arming counters.

| step | controls | reference cycles |
|---|---|---|
| reset release | synchroniser, one cycle in reset | 3 |
| ldo | ldo_en = 1, frun = 0, preset = 1 at vmid (halves restart at every edge); with both comparators on vmid vreg is not yet within 1 % at its end (Regulator, below) | 32 |
| band search, SAR | frun = 1, preset at vmid; band 4, then 2 or 6, then the last bit; 16-cycle counts, a count below 16 keeps the bit | 3 x about 21 |
| band search, brackets | c and c + 1 counted 32 cycles each; the nearer in frequency ratio kept (c + 1 when n_c n_c+1 <= 32 x 32) | 2 x about 37 |
| end band | only band 0 still above 32 or band 7 still below: preset to vlo (prelo) or vhi (prehi), counted again; still wrong is cal_fail, parked in free run under preset | 0 or about 40 |
| trim | frun = 0, cpen = 1, cal = 1; per bit, both halves: preset 1 cycle, 33 cycles pumping (32 comparisons), cmpclk strobe, cmp = 1 keeps the bit; start 16 | 5 x 35 + 3 |
| loop | cal = 0 under preset, then preset released | 1 |
| lock | 4 cycles, then 32 clean cycles of all four window flags | 36 + acquisition |

Loss of lock: 4 flagged cycles in 16, or no lock 255 cycles after release; a pclk-domain
watchdog (15 pclk cycles with no reference toggle) drops lock and raises lol at once. With
auto_recal the band search restarts; without, the loop runs on (after a stopped reference it is
released again from preset). yosys `synth` (`make rtl-lint`): 1028 generic cells, 189 flops.

## Loop

| figure | limit | tt | ss | ff | run / source |
|---|---|---|---|---|---|
| locked: run 1's lock rule, run 2's cycles before the step, both halves' step corrections (`locked`) | 1 | 1 | 1 | 1 | loop (CI run 9) / schematic |
| trim codes found by the cal-mode search on transistors, upper / lower; the model's | | 16 / 16; 16 / 16 | 16 / 17; 16 / 16 | 16 / 16; 16 / 16 | loop (CI run 9) / schematic, model |
| DJ, pk-pk period spread over 5 locked cycles, at the codes found (`dj_pp_ps`) | 10 ps (stretch 7) | 5.42 ps | 6.49 ps | 8.14 ps | loop run 2 (CI run 9) / schematic |
| spur at fref / 2 fref (`spur_fref_dbc`, `spur_2fref_dbc`) | -28 dBc (stretch -31) | -34.5 / -38.7 dBc | -32.9 / -35.6 dBc | -34.9 / -35.5 dBc | loop run 2 (CI run 9) / schematic |
| power, the IP's vdd (`power_mw`) | 8 mW | 0.353 mW | 0.326 mW | 0.409 mW | loop run 2 (CI run 9) / schematic |
| mean e at the pins, upper / lower | | +0.29 / +0.31 ps | -0.38 / +0.62 ps | -0.21 / -0.00 ps | loop run 2 (CI run 9) / schematic |
| start latency less a's high phase, L - H2, upper / lower (lsff's budget 1 ps) | | +3.67 / +3.68 ps | +4.39 / +4.40 ps | +5.07 / +5.09 ps | loop run 2 (CI run 9) / schematic |
| model against transistors, +20 ps reference step, 4 cycles (`agree_pct`) | 20 % | 5.3 % | 2.8 % | 5.7 % | loop run 2 (CI run 9) / both |
| the model's loop gain per cycle over the transistors' (`decay_ratio`, project row) | 0.8-1.25 | 0.877 | 0.937 | 0.861 | loop run 2 (CI run 9) / both |
| loop gain per cycle from the step response, upper / lower; the model's | | 0.46 / 0.47; 0.43 / 0.41 | 0.34 / 0.33; 0.32 / 0.31 | 0.52 / 0.53; 0.49 / 0.46 | loop run 2 (CI run 9) / both |
| the model's trim code within one of the transistors' (`trim_code_diff`, project row) | <= 1 | 0 | 1 | 0 | loop (CI run 9) / both |
| K = 8 g T Icp / C in the lock band, least / greatest of 225, 250, 275 MHz (project rows) | >= 0.28 / <= 0.52 | 0.415 / 0.454 | 0.293 / 0.337 | 0.465 / 0.508 | range (CI run 9) / schematic |
| lock from reset, worst of 225 / 250 / 275 MHz (`lock_us`) | 2 us | 1.73 us | 1.76 us | 1.92 us | model (CI run 9) / model |
| supply jitter, 20 mV pk-pk 10 MHz on vdd (`supply_pp_ps`) | 6 ps | 1.80 ps | 2.62 ps | 1.22 ps | model (CI run 9) / model |
| random jitter 1 MHz-2 GHz, clean reference (`rj_ps`) | 4 ps rms | 1.12 ps | 1.26 ps | 1.05 ps | model (noise.py, CI run 9) / estimate |
| DJ per % of reference duty error (`dj_per_duty_ps`) | reported | 4.99 ps | 6.07 ps | 5.00 ps | model (CI run 9) / model |
| area (`area_um2`) | reported | 101814 um2 | | | model (CI run 9) / netlists |

"CI run 9" is the sign-off run of `.ci/run` on a clean clone at commit 95a286a (this machine, 8
cores, empty HOME). The loop takes the specification's two-run path at the trim codes that its
own cal-mode search finds: first the search on transistors (the detector path of bench spe, both
halves, five trials each from code 16, one compared cycle a trial at the reference's own
period), then run 1 in ngspice with every block on transistors except each half with its arming
counter and the prescaler (stand-ins fitted at the corner to restarted halves on transistors,
which emit only the edges the detector and counters use, so the time step floats): from +-30 ps
for the cycles that K needs, then 3 runs judged by the lock rule. Run 2, transistors alone, from
run 1's last vctrl, in one transient: it settles until each half's |e| <= 1.5 ps and moves under
0.3 ps a cycle (at most 10 cycles; 6-7 were needed), the last two settling cycles judged with
five measured ones and one unstepped, then four after a +20 ps step of the rising reference
edges, all at 1.25 ps steps. The band that 4 GHz takes is 3 / 5 / 0 (g 2.04 / 1.61 / 2.21 /V from
the restart fit), K 0.43 / 0.31 / 0.50 with the pump's own current. The model takes the
restarted line's law with a curvature term per band, fitted at the band's lock points (at ff
band 0 holds both 225 and 250 MHz, where one exponential had put g at 1.92 /V and the decay
ratio at 0.75). DJ is now held by the start latency's excess L - H2 (+3.7 to +5.1 ps, every
handover), which the NAND/AND flip-flop is to take (signoff/pending, lsff_flipflop and
line_start). Lock transients: [lock_model_tt.png](lock_model_tt.png) (model, from reset),
[lock_tt_run2.png](lock_tt_run2.png) (transistors, run 2 with the step), both drawn from CI run
7's folders, on the cells before the 20 nm redraw. With every wire load doubled see the margins
below.

## Margins with every wire load doubled (make wires2x, doc/margins.md)

Least margin of each row over tt, ss and ff, at the wire loads as stated (wire_k 1) and with
every wire load doubled (wire_k 2), from `make wires2x` (sweeps/margins.py: the runs in
build/wires2x against a whole `signoff run` of the same cells, before the loop took the
two-run path; the loop there is the whole run on transistors, 8 step cycles, trims at code 16).

| row (limit) | wire_k 1 | wire_k 2 | source |
|---|---|---|---|
| fmin (<= 3.6 GHz) | +0.47 GHz at ff | +0.63 GHz at ff | schematic |
| fmax (>= 4.4 GHz) | +2.35 GHz at ss | +0.85 GHz at ss | schematic |
| band overlap (>= 10 %) | +14.9 % at ff | +22.5 % at ff | schematic |
| band drift (project row, >= 6 %) | +3.3 % at ff | +3.3 % at tt | schematic |
| static phase error after trim (<= 5 ps) | +2.53 ps at ss | +1.73 ps at ss | schematic |
| the same, worst of 20 seeds (<= 5 ps) | -2.26 ps at tt (missed) | -2.54 ps at tt (missed) | schematic |
| DJ (<= 10 ps) | +5.37 ps at tt | +2.13 ps at ss | schematic |
| spur at fref (<= -28 dBc) | +3.60 dB at ss | -0.10 dB at ss (missed: -27.90 dBc) | schematic |
| spur at 2 fref (<= -28 dBc) | +8.16 dB at tt | +3.72 dB at tt | schematic |
| power (<= 8 mW) | +7.67 mW at ff | +7.66 mW at ff | schematic |
| model agreement (<= 20 %) | +4.9 % at ff | +11.6 % at ss | schematic and model |
| supply jitter (<= 6 ps) | +4.47 ps at ss | +3.88 ps at ss | model |
| random jitter (<= 4 ps) | +2.85 ps at ss | +2.97 ps at ss | estimate |
| lock from reset (<= 2 us) | +0.09 us at ff | +0.09 us at ff | model |
| lock on transistors, logic bench rows | held | held | schematic, model |

Doubled wires cost most in DJ and the spur at fref, both from the two halves' untrimmed e
(-4.06 and -5.14 ps at ss, 1.1 ps apart, trims held at code 16); the stretch DJ (7 ps) is missed
at tt and ss (7.44, 7.87 ps). The flow's rows do not depend on wire_k (the flow extracts its own
wires). Pending: wires2x.

## Blocks

### Regulator `ldo` (bench ldo, schematic, 45 uA load; doc/ldo.md)

| figure | tt | ss |
|---|---|---|
| vreg; vlo / vmid / vhi | 0.5536 V; 0.2265 / 0.3523 / 0.4781 V | 0.5277 V; 0.2159 / 0.3358 / 0.4558 V |
| PSRR at 10 MHz (.ac); at 1 MHz | -50.2 dB; -27.6 dB | -52.9 dB; -31.1 dB |
| start-up, en to within 1 %, 2 fF on vmid (sequencer allows 128 ns) | 43.1 ns | 85.6 ns |
| quiescent current; supply power with the load | 41.8 uA; 0.061 mW | 44.3 uA; 0.059 mW |
| 20 uA load step: shift, settling to 10 % | -0.64 mV, 56 ns | -1.70 mV, 173 ns |
| line regulation (vreg follows vdd by design: reference vdd/2) | 1.00 %/% | 1.01 %/% |

ff not run. Sized for 0.2-0.5 mA, it runs at a sixth of that; a loop sized for it is open.
The start-up row holds for the bench's 2 fF on vmid only. In the top vmid also carries both
comparators' inn (450 fF x kc each): vreg then overshoots after en and is still several percent
high when the band search starts, so the sequencer's 128 ns allowance is not met (work run at
tt, doc/ldo.md; pending ldo_startup_top).

### Halves, reference gate, combiner, counters (schematic)

- refgate skew g_u/g_l -0.04 / +0.82 / -0.72 ps (bench refgate, tt / ss / ff; budget 2 ps).
- Band plan (bench range, schematic, the cells of this commit; work runs before CI run 8, the
  README's table from CI run 8): two delay stages a half, each band load a pmos switch (gate on
  its b net, on at 0) into a 20 nm nmos capacitor of 60 / 120 / 240 fins, since a 20 nm capacitor
  driven from its plate switches only 1.8 : 1. fmin 2.48 / 1.94 / 3.13 GHz (band 0, vlo), fmax
  7.76 / 5.79 / 10.42 GHz (band 7, vhi), least overlap 39.7 / 38.2 / 37.4 % at tt / ss / ff;
  wire loads doubled 2.31-7.07 GHz 40.5 % (tt), 1.78-5.17 GHz 39.0 % (ss), 2.97-9.70 GHz 38.0 %
  (ff). The architecture's anchors: the fastest band reaches 5.17 GHz at ss with doubled wires
  (>= 4.7), the slowest 3.13 GHz at ff (<= 3.4). Band centres at vmid step 1.07-1.19 at tt. The
  lock bands at tt: 2 / 3 / 4 for 225 / 250 / 275 MHz, g 2.15 / 2.08 / 2.00 /V (above the plan's
  1.5 /V +-30 %), K 0.452 / 0.434 / 0.415; K over the three frequencies 0.293-0.322 at ss and
  0.469-0.497 at ff. Tuning curves: [range_bands.png](range_bands.png).
- Band drift (review case C2, the project's row band_drift, at least 6 %): a band kept by the
  search at 0 C reaches 16 x the reference at 105 C, and the reverse, at 225 and 275 MHz, with
  15.0 / 10.1 / 7.7 % to spare at tt / ss / ff (CI run 3; 9.3 / 10.1 / 13.2 % with doubled
  wires, make wires2x on the cells before the cal mux's rework). The regulator's reference
  follows the rail (vreg 1.00 %/% of vdd); a 5 % supply move after the search moves the line 2.0
  / 4.2 / 5.7 % at ff / tt / ss (the model's vreg sensitivity), which the 6 % holds.
- Prescaler: counts at 1.2 x the fastest band's top at every corner (10.7 / 7.9 / 14.4 GHz); the
  highest frequency it counts, 26.0 / 17.0 / >= 35.9 GHz (bisection up to 3 x the top; at ff
  the top of the search passed). Arming latency 24.2 / 36.7 / 17.0 ps (52.1 ps at ss with
  doubled wires, before the cal mux's rework; T/4 = 57 ps at 4.4 GHz).
- Start latency less a's high phase (the handover's excess) +3.42 / +4.08 / +4.68 ps at tt / ss / ff
  (bench range; budget 1 ps: pending `line_start`). Arming latency 30.0 / 45.0 / 21.1 ps.
- lvlup 9.2 / 9.6 ps rise / fall into 1 fF, 2.1 ps/fF; ocomb 23.4 ps, ckout edge 5.3 ps
  (20-80 %), duty 50.06 % at tt, 50.58 % at ss (bench ocomb). tspc toggles to 40 / 25 GHz at tt
  / ss; div16 counts at 4 and 9 GHz; edgecnt arms between the 7th and 8th rise (bench counters).

### Detector `pfd` and cal mux `calmux` (bench pfd, schematic; doc/pfd.md)

| figure | tt | ss | ff |
|---|---|---|---|
| trim LSB; worst step | 1.055; 1.083 ps | 1.068; 1.098 ps | 1.107; 1.129 ps |
| transfer slope over +-30 / +-3 ps (no dead zone) | 1.014 / 1.043 | 1.020 / 1.050 | 1.011 / 1.026 |
| reset width at e = 0 (plan 20-30 ps at tt) | 28.8 ps | 41.8 ps | 21.5 ps |
| cal against normal at code 16 (half an LSB, by design) | 0.556 ps | 0.568 ps | 0.534 ps |
| early / late flag sets from e = (plan about -10 / +10), 1 ps steps | -10 / +8 ps | -12 / +10 ps | -8 / +8 ps |
| supply at 2 comparisons a ns | 24.9 uW | 22.5 uW | 29.6 uW |

A cal mux sits ahead of each level-up (the ref side's copy, select tied low, passes gi), so in
cal both level-ups see one gi edge and the trim nulls them; its pass gates are 5 fins on x and
5 on y: the trim nulls cal mode and the loop locks at the cal path less the normal one, which
with y at twice x left the trimmed loop at -1.9 ps at tt and -3.2 / -3.8 ps at ss (bench loop,
work runs; doc/failures.md). Each flag is a master-slave flop clocked by up & dn at the start of
the reset, its data up or dn through a gate-cap delay; it changes 4-10 ps after the later
output's pulse ends (not during it) and holds for the reference period.

### Pump `cp`, its reference `scref` and preset selector `vpsel` (bench cp, schematic; doc/cp.md)

The pumps' current comes from a switched-capacitor reference: 65.5 fF x kc filled to vdd and
emptied into a node held at vdd/2 once a reference cycle, so Icp = 8 C_ref vdd/2 fref (about
50 uA at 250 MHz) and the loop gain K = 8 g T Icp / C does not move with kr, kc or fref. Bench cp
at each corner (reference at 250 MHz, schematic; the table is from the cells before the
steering was wired alike, except its net-charge row). With both sources steered alike by the
pump's own drivers and the pump driven by a detector, its net charge at coincident pins is
-0.004 / +0.014 / -0.019 fC at tt / ss / ff (bench cp, work runs, doc/cp.md), where the steering
wired unlike had stored 0.38 fC:

| figure | tt | ss | ff |
|---|---|---|---|
| up - down at vlo / vmid / vhi (limit 2 %) | 0.09 / -0.12 / -0.16 % | 0.18 / 0.06 / 0.05 % | 0.08 / -0.47 / -0.81 % |
| net charge, up and dn from a detector with coincident pins | -0.004 fC | +0.014 fC | -0.019 fC |
| leakage (limit 20 nA at 105 C) | 0.081 nA | 0.024 nA | 0.036 nA |
| up current at vmid | 50.0 uA | 57.0 uA | 42.7 uA |
| preset settling to 2 mV, worst level (budget 3 ns) | 2.18 ns | 2.08 ns | 2.25 ns |
| K in the lock band, 225 / 250 / 275 MHz (bench range; rows 0.28-0.52) | 0.468 / 0.448 / 0.432 | 0.357 / 0.319 / 0.294 | 0.503 / 0.499 / 0.469 |

The reference settles in about 130 ns at ff and 300 ns at ss after en. The crossings (ss at 0 C,
ff at 0.665 V 105 C) were run on the resistor-referenced pump only (doc/cp.md: preset settling
3.67 ns at ss / 0 C against the 3 ns budget, pending crossings). While preset, each pump's buffer
adds about 0.14 mA at tt.

### Comparator `cmp` (bench cmp, schematic; doc/cmp.md)

Inverters on the pair's outputs before a NOR set-reset latch, a three-gate latch stack, 62
transistors. Resolves +-2 mV at tt, ss and ff; offset sigma 1.74 / 2.22 / 1.70 mV at tt / ss / ff
(budget 2.5 mV); decision at +10 mV 365 / 447 / 295 ps; 5.6 / 5.1 / 6.8 uW (bench cmp, work runs
on this cell, doc/cmp.md). In bench spe's read-out the threshold sits at -0.33 / -0.40 / -0.29 mV
(tt / ss / ff), where the cell before read beyond +-12 mV at ff.

## Static phase error at the flip-flop pins (benches spe, spe_mm, schematic; doc/spe.md)

| figure (CI run 9) | limit | tt | ss | ff |
|---|---|---|---|---|
| `spe_ps`, the worst of normal-mode e at vlo, vmid and vhi at the code found | 5 ps | 3.58 ps | 2.55 ps | 4.05 ps |
| the same at vlo / vmid / vhi | | +3.58 / +1.56 / -0.51 ps | +2.55 / +0.96 / -0.68 ps | +4.05 / +1.24 / -2.00 ps |
| `offset_ps` at code 16 before trim, vmid (project row, +-3 ps) | +-3 ps | +1.56 ps | +0.96 ps | +1.24 ps |
| code found (cal mode) | | 16 | 16 | 16 |
| normal minus cal mode at the code found | | 1.79 ps | 1.67 ps | 1.69 ps |
| arming hold / setup margin at the fb flop, counted from clr_u's fall (project rows, >= 1 ps) | 1 ps | 38.6 / 210.3 ps | 77.7 / 170.9 ps | 15.1 / 234.0 ps |
| read-out threshold | | -0.33 mV | -0.40 mV | -0.29 mV |

The offset moves with the level the loop locks at: from vlo to vhi by -4.1 / -3.3 / -6.1 ps at
tt / ss / ff, the largest part of spe_ps. Seeds 1-20 at tt (spe_mm, CI run 9; every transistor of
the path with its delvtrand): worst error after trim **3.69 ps** (limit 5 ps); offset before trim
sigma 5.34 ps (6.20 ps from the codes found and the bank's steps); codes 2-24, the least
distance to either end of the bank 2 codes (seed 13, code 2; project row trim_reach, at least 2,
met at its bound). The plan's budget, offset + 4 sigma inside the reach (-18.3 / +17.1 ps), is
not met (signoff/pending, trim_reach_budget). Not run: seeds at ss and ff, the lower loop, the
literal search on today's cells.

## Random jitter by source (bench model's model/noise.py, estimate; doc/noise.md)

Estimates from charge-kick ISFs and `.noise` at the cycle's bias points on schematic
transistors, BSIM-CMG's default noise parameters; ps rms, 1 MHz-2 GHz, 250 MHz reference; bench
model in CI run 9. Phase noise by source: [phase_noise.png](phase_noise.png) (doc/noise.md's runs).

| source (target) | tt | ss | ff |
|---|---|---|---|
| IP's own, clean reference (1), row `rj_ps` | 1.12 | 1.26 | 1.05 |
| line (0.8) / regulator (0.5) / pump with its reference (0.3) | 1.03 / 0.16 / 0.32 | 1.16 / 0.10 / 0.27 | 0.95 / 0.16 / 0.36 |
| buffers (0.2) | 0.26 | 0.38 | 0.19 |
| with 1.0 ps rms on each reference edge | 1.56 | 1.64 | 1.53 |
| the estimate's half-kick check (at most 10 %) | 1.07 % | 0.42 % | 0.29 % |

The line's share is over its 0.8 ps at every corner, the pump's over its 0.3 ps at tt and ff,
the buffers' over 0.2 ps at tt and ss; the whole is about a third of the 4 ps row (pending
noise_line).

## Model (model/, doc/model.md) and logic bench

Real-number SystemVerilog, one block a file, pin for pin with the top, in Icarus (`iverilog
-g2012`); its numbers (`model_params.svh`, found by `-I`) come from bench model's block runs on
schematic transistors at each corner (`make model-params` writes the logic bench's sets
`tests/cases/model_{tt,ss,ff}.svh`). Assertions: no ckout pulse under 30 ps in lock, vctrl within vlo..vhi, |e| < 10 ps
while lock is flagged, one armed edge a run. Not modelled: the regulator's discharge, the
comparator's hysteresis and kickback, the prescaler's speed limit, noise, mismatch.

Bench logic (`make logic`, the RTL around the model, and the reset test), at the sets written
from bench model's model3 runs (make model-params on 95a286a's sources): 63 cases, 0 failures,
2 listed misses (trim_0 and w10_trim_0 at tt, whose 18 ps offset now lies inside the bank's
reach; trim_past_0 and trim_past_31 take the bank's ends from the set), calfail_flagged 1,
x_after_reset 0 (CI run 9). The
model's detector parameters come from the up and dn widths, its pump presets only while enabled,
and its trim weights are monotonic at every corner; its detector runs read the flag window at
-4.5 / +11.0 ps (tt), -4.5 / +11.0 ps (ss), -7.0 / +9.0 ps (ff) in pin e (bench pfd: 8-12 ps at
every corner). Model against transistors: `agree_pct` in Loop.

## The logic placed and routed (bench flow, routed; doc/flow.md)

`flow/run.sh` takes `rtl/` through the kit's stock OpenROAD flow (asap7, LVT cells): synthesis
with yosys's read_slang at the slow corner, floorplan, placement, clock tree, routing, with
both Liberty corners repaired and timed (CORNERS = slow fast), ref_clk at 275 MHz and pclk at
1 GHz, a 5 % derate early and late. Figures of bench flow (build/s2, one router thread, 820 s):

| figure | limit | value | source |
|---|---|---|---|
| worst setup slack, slow / fast corner | >= 0 | 0.464 / 0.721 ns | routed |
| worst hold slack, slow / fast corner | >= 0 | 0.056 / 0.016 ns | routed |
| derate the flow's timer applied (late 1.0500, early 0.9500) | >= 5 % | 5.00 % | routed |
| violations after detailed routing | 0 | 0 | routed |
| cells: after synthesis; placed, without fill and tap | reported | 1178 (188 flops); 1553 | routed |
| area: standard cells; core; die | reported | 192.6; 530.4; 633.4 um2 (25.2 x 25.2 um) | routed |

The IP's area (row `area_um2`, devices and ideal capacitors from the netlists, not laid out):
101475 um2, nearly all of it the regulator's 1 nF output capacitor; the logic adds about 0.6 %.
Layout: [flow_layout.png](flow_layout.png).

## Devices (cells/*/*.sch, spice/*.spice)

Every transistor is the kit's nmos_lvt or pmos_lvt at l = 20 nm, the one gate length that the
kit's design rules allow (ASAP7 design rule manual, GATE.W.1). A longer channel is a stack of
20 nm gates in series (the line's footer and bias, the pump's mirrors and amplifiers, the
comparator's pair of eighteen gates a side); a MOS capacitor is 20 nm fingers, nfin setting its
area. Every device carries its source and drain junctions from one rule on nfin, per fin and
terminal: area 7 nm x 34 nm (the fin's width, FIN.W.1, by the gate pitch of 54 nm less the
gate, GATE.S.1) and perimeter 82 nm; at a stack's inner node one of the two devices carries them
(the symbols' sj and dj). The kit's model cards leave BSIM-CMG's junction section empty, so
BSIM-CMG's own junction parameters apply (CJS 5e-4 F/m2, CJSWS 5e-10 F/m, MJS 0.5: about 0.04 fF
per fin and terminal, mostly sidewall). `make netlists` runs benches/netcheck.py on every leaf
and composite: it refuses another length, a device without junctions or with junctions off the
rule, and a stack's inner node carried twice or not at all. The kit's own cells (the
`*_ASAP7_75t_L` netlists: buffers, inverters, OR2) are used as the kit gives them, without
junction areas.

Transistors by leaf (build/netlist, this commit): refgate 16, lsff 15, dstage 14 (three
pmos-switched band capacitors and a fixed fall-only load), ghalf 43 (lsff and two dstages),
ocomb 14, lvlup 4, calmux 8, tspc 13, div16 52 and two kit inverters, edgecnt 32 of its own
and four tspc, pfd 174, cp 106 (2 R; 1 pF and 30 fF), scref 37 (6 R; the 65.5 fF
C_ref and 3.8 pF of filter and hold capacitors), vpsel 12, cmp 72 (600 fF hold capacitor on
inn), ldo 14 (7 R; 1 nF output, 10 pF reference filter). The top adds the two 450 fF x kc loop
capacitors and the OR2 of preset and frun. Bench model's area reader (benches/area.py): 1193
devices in clockmult (the loop bench's deck adds the reference buffer BUFx4 and the clock
driver BUFx12f).

## Plots (make plots, from a whole run's folders)

| plot | what, and from which run | source |
|---|---|---|
| [range_bands.png](range_bands.png) | tuning curves of the 8 bands, vlo to vhi, at tt, ss, ff, and with wire loads doubled (bench range on the 20 nm cells of this commit, work runs before CI run 8; `benches/plot_range.py`) | schematic |
| [lock_model_tt.png](lock_model_tt.png) | lock from reset at 225, 250, 275 MHz: phase, band, trims, vctrl, e per cycle (the logic around the model, set tests/cases/model_tt.svh; `benches/plot_model_lock.py`) | model |
| [lock_tt_run2.png](lock_tt_run2.png) | the loop on transistors from the preset lock point, 10 measured cycles, then the +20 ps step of the rising edges (bench loop's run 2 at tt; `benches/plot_lock.py --run2`) | schematic |
| [lock_tt.png](lock_tt.png) | the whole loop on transistors from +-30 ps at tt (`make lock-whole`; an earlier whole run, plot committed at 8307705, on cells before today's delay line) | schematic |
| [phase_noise.png](phase_noise.png) | phase noise by source at tt, the IP's total at ss and ff (bench model's `model/noise.py`; an estimate; `benches/noise_plot.py`) | estimate |
| [flow_layout.png](flow_layout.png) | the logic's placed and routed layout (bench flow's 6_final.gds; `benches/plot_layout.py`) | routed |
| [pfd_transfer.png](pfd_transfer.png) | the detector's transfer and flags (bench pfd; plot committed at 7b6bd81, before the detector's flag rework) | schematic |

## Not built, not met

`signoff/pending` is the list, printed by CI; in short:
- Every row of the specification is met at tt, ss and ff in CI run 9 (the stretch DJ of 7 ps is
  missed at ff, 8.14 ps). DJ after trim is held by the line's start latency, L - H2 +3.7 to +5.1
  ps at every handover; the NAND/AND flip-flop comes next (lsff_flipflop, line_start).
- The trim bank's budget: offset + 4 sigma (21 ps over seeds 1-20 at tt) exceeds the bank's
  reach (-18.3 / +17.1 ps); the row trim_reach (at least 2 codes) is met at its bound
  (trim_reach_budget).
- Block budgets missed: the detector's reset width at ss (41.6 ps), the pump's preset settling
  (3.9-4.9 ns), the noise estimate's shares of the line, the pump and the buffers (noise_line).
- Parts not built: the NAND/AND flip-flop, the output gate, driven band plates, the regulator
  at its real load, the level-ups' cost. The crossings and doubled-wire sweeps ran on older
  cells.
- The sequencer holds cpen = 1 from its ldo step on, since the pump's preset buffer takes
  its bias from the pump's reference (doc/failures.md, logic).
- The sign-off's cost: 423.7 CPU-minutes and 60.1-62.9 min of the loop bench a corner in CI
  run 10 (a slower machine than CI run 9's 247.5 and 36-37), over the 180 and 30 aimed at
  (signoff_cost).
- The analog blocks are not laid out; the logic is (bench flow).
