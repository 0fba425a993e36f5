# Design failures

Each failure met while building the IP: what was seen, its cause, and the fix. Figures are from
schematic transistors at tt unless a line says otherwise; the run is named.

## Kit cells and the simulator
- **Operating point fails with the kit's BUFx4 in a deck** (refgate bench, tt). Cause: the kit's
  extracted cell netlists hold nodes that only capacitors reach, so the DC matrix is singular.
  Fix: `rshunt=1e12` in the sign-off options (a 1 Tohm shunt on every node: 0.7 pA at 0.7 V,
  far below the pump's 20 nA leakage budget).
- **Operating point of the half with the kit's drivers does not converge** (ghalf bench). Each
  part converges alone; together gmin and source stepping both fail. Fix: the ghalf bench runs
  with `uic` and lets the half settle for 0.3 ns with g low before measuring.

- **The whole loop has no operating point that ngspice finds** (loop and range benches, tt):
  each block alone converges; together gmin stepping, source stepping, pseudo-transient
  (`optran`), relaxed gmin and gear all fail, with a stand-in resistor in place of the kit's
  reference buffer too. Fix: such decks run with `uic`, the regulator and both pumps started
  from their own operating points (benches/freerun.py ldo_start, cp_start), both halves
  stopped (a = 1), frun holding the loops reset until the first reference edge.
- **A free-running half has no stable operating point** (range bench). Fix: `.ic` holds a at 1
  for the operating point; released at t = 0 the half starts from its stopped state.
- **The whole-loop deck cost 10 Newton iterations a time point with reltol = 1e-4** (115 s for
  1.5 ns at tt). Fix: ngspice's default reltol (1e-3): 3.4 iterations a point, 35 s; the
  timing figures rest on the step limit (1.25 ps, 200 steps a cycle), not on reltol.
- **The whole loop on transistors took over an hour at tt** (8 cycles to settle and 10
  measured, 1.25 ps steps; stopped unfinished after 64 minutes), against the 30 minutes a
  corner that the specification allows. The two-run path was built (bench loop_two_run). The
  cause was the pfd's slow Newton convergence at the default abstol (below); with abstol
  1e-10 the same whole run took 17.5 minutes, so the whole run stands (bench loop).
- **The lower loop was thrown 130 mV at the start of the whole run** (loop bench, tt, first
  whole run): frun was released while ref was low, so the lower half started mid-cycle; its
  arming block released the pfd at that start, and a 250 ps run was compared as if whole (UP
  for about 1.75 ns). The loop recovered (K about 0.3 a cycle) but had not settled after 18
  cycles (lower e -3.7 ps, moving 1 ps a cycle). Fix: the bench releases frun while ref is
  high, so each half's first compared run starts at its own g rise, and settles 10 cycles.
- **The restarted half runs slower than the free-running half at the same vctrl** (about 2 %
  at tt: the loop settled 8-10 mV above the free-run fit's lock point, so the presets gave
  +57 / -1 ps instead of +30 / -30 ps). Cause not found (vreg in the loop is no lower).
  Fix for the bench: the presets come from a 2-cycle run of the loop itself (+27 / -32 ps at
  tt). Open at ss, where that run starts 127-152 ps slow and the loop then miscounts (141
  edges in 10 cycles; sign-off run, ss).
- **Kit cells' extracted nets rang under trap** (counters bench): a kit BUFx2 driver cost
  about 18 Newton iterations a time point (3 ns in 200 s). Fix: the counters bench drives with
  kit INVx2 cells.

## refgate
- **g_l rose 2.4 ps after g_u** (refgate bench, tt): g_l's path has three stages against g_u's two.
  Fix: a 0.65 fF balancing load on g_u's inner node y; skew -0.04 ps at tt, +0.82 ps at ss,
  -0.72 ps at ff (same bench, run once at each corner).

## ghalf (lsff, dstage)
- **pmos band switches to vreg left a floating node**: gates at 0.7 V held an off switch 0.15 V
  above its source, and the operating point went to NaN. An nmos switch to vss under the
  capacitor also floated. Fix: nmos gate capacitors with source and drain on the band bit.
- **Switched capacitors cost 24-30 % of the top frequency**: each capacitor's bottom node carries
  its wire load and switch drain in series with the band load. Fix: gate-capacitor loads, whose
  off-state load is small.
- **L measured one reference period off**: under `uic`, gi's power-up rise counted as an edge.
  Fix: gi's rise is measured after the stop period.
- **A 3-fin fixed foot overshot**: the 4 GHz band no longer held 4 GHz at vmid (4.06-5.19 GHz,
  g about 1.0/V). Fix: 2 fins kept; g is 2.05/V in that band (open: above 1.5/V +-30 %).

- **L - T/2 = -1.03 / -1.09 / -1.17 ps in the range bench** (tt / ss / ff). Two causes. The
  range bench's realigned deck leaves gi unloaded while a carries a level-up and the combiner
  (the top level loads both alike), so gi rises faster: about -0.8 ps. With the top level's
  loads on both (the restart fit of bench loop) L - H2 was still -0.3 to -0.7 ps: gi's driver
  was fed by a fast fall of gb while a's is fed by d2's starved fall. Fix: gb's pull-down at
  1 fin, l 50 nm: L - H2 +0.12 / +0.04 / +0.08 ps at the lock point (bench loop's restart fit,
  tt / ss / ff). L - H2, not L - T/2, is the handover's excess: a's duty is up to 1 ps off
  50 %, and the start replaces a high phase.
- **The fastest band's step left 6.5 % overlap at ff, and doubled wires held the fastest band
  to 4.16 GHz at ss** (bench range, CI run of the old line). Cause: binary loads (3/6/12 fins)
  step the period by the same 45 ps at every code, so the step is largest as a ratio where the
  period is shortest (band 7 at ff, 1.38); and the wire loads, which move with kc and wire_k
  (3 times from ff to ss with doubled wires), carried a quarter of band 7's period. Fix, tried
  as three variants at ff and at ss with doubled wires: twice the drive (12-fin inverter, 8 + 4
  fin foot), so the wires weigh half as much, and loads of 2/5/11 fins at 340 nm, whose steps
  are 2, 3, 2, 4, 2, 3, 2 units from the top, small where the period is short. 3/6/12 fins at
  290 nm left 10.6 % at ff; 2/5/11 at 300 nm put the slowest band at 3.40 GHz at ff, on the
  anchor; 340 nm gives 3.14 GHz there, overlap 24.9 % at ff, fastest band 5.25 GHz at ss with
  doubled wires (bench range, build/s3, schematic).
- **g above the plan's 1.5 /V +-30 % in the band that locks** (2.04 /V at tt, band 2; 2.19 /V
  at ff, band 0; bench range of the new line). Tried: the foot split 7 + 5 fins instead of
  8 + 4 (vctrl steers less): g 1.59 /V in band 0 at ff, but each band then tunes 1.36 : 1
  instead of 1.52 : 1, the top pair's overlap at ff goes to -0.6 % and the slowest band rises to
  3.53 GHz at ff, past the 3.4 GHz anchor (bench range, ff, schematic). Not taken: g and the
  band plan pull against each other in this stage; the 8 + 4 split stays, g stays in pending
  (loop_gain).

## lvlup, ocomb
- **A feedback level-up was slow and load-sensitive** (16 ps into 1 fF, 3.6 ps/fF at tt): the
  input nmos fought the keeper. Fix: a plain two-inverter chain on vdd (11 ps, 2.1 ps/fF), its
  pmos leakage stated (about 0.1 uA with the input at vreg).
- **ckout duty off by +-0.3 %** with the NAND nmos at 3 or 4 fins. Fix: 3 fins kept, duty trimmed
  with the last inverter's nmos (6 fins): 50.06 % at tt.
- **Level-up fall 1.15 ps slower than rise**: weak output nmos. Fix: 4 to 5 fins, -0.40 ps.
- **The level-up pair is not in the trim when the cal mux sits after it** (review R1): 40
  level-ups with the stated mismatch, rising edge into 1.1 fF: 0.37 ps sigma each, 0.47 ps
  sigma a pair at tt (0.63 ps at ss), worst pair of 20 at 1.55 ps, a third of the 5 ps row
  untrimmed. Fix: the cal mux moved ahead of the level-ups (calmux leaf, a copy on each side).
- **A level-up input stage on vreg made the normal-mode error worse** (bench spe, ss: normal
  minus cal 3.5 ps against 3.0 ps): tried and dropped; the vdd input stage stays.

## tspc, div16, edgecnt
- **No starting solution** with the clock starting high and the flops' dynamic nodes undefined.
  Fix: the counters bench starts with `uic`, every block held in reset for 150-200 ps.
- **Arming too slow at ss** in the first sizing: 31.4 ps arming latency, 43 ps clear pulse.
  Fix: the decode NAND's nmos and the arm inverter's pmos to 3 fins, one delay inverter at
  l = 40 nm: 30.3 ps and 32.5 ps at ss (counters bench).
- **Bench slips**: ngspice read `$f.q` as one variable (fix: `{$f}`); the driver's start-up
  edge under `uic` shifted the count (fix: measures from 100 ps); `arm_ok` defaulted to 1 when
  its measures failed (fix: it needs three windows that each pass).
- **A failed measure could still be judged** (review T13): ngspice leaves a failed meas's
  vector as it was, and lines after it went on with that value or with an earlier window's
  results (arm_latency_ps and clr_ps printed 0 where nothing was measured). Fix: each measure
  is set to -1 first and checked; a figure is printed only from measures found, and each one
  not found fails the flag that needed it and counts in `measures_failed`. Bench counters at
  tt gives the same figures before and after (tspc_fmax 40 GHz, div16 4.566 uW, arm latency
  20.594 ps, clr 21.33 ps, every flag 1, measures_failed 0).

## cp
- **Plain mirrored sources mismatched by about 20 % at the span's ends**: the LVT devices' current
  still moves 9-12 % over 0.25 V of drain voltage, even at L = 200 nm, with no headroom for a
  cascode. Fix: both sources run always (current steering), and an amplifier holds the dump node
  at out by trimming the down source's gate, so up and down match on the devices that pump.
- **That loop first trimmed the pmos gate** (0.22-0.26 V), below its amplifier's tail when
  out >= 0.45 V: 4-10 % mismatch. Fix: it trims the nmos source's gate (about 0.35 V).
- **The matching loop rang for over 20 ns** (two lightly damped integrators). Fix: Cc 1 pF,
  Cd 30 fF.
- **Bench artefact**: presetting 30 mV away from the timing window made the loop trim at the
  wrong point. Fix: preset to the window's start.
- **No up current at ss** (bench cp, ss, first design: 0.5 uA up against 34 uA down at 0.225 and
  0.35 V; in the whole loop vctrl parked at 0.317 V). Cause: the up stack held an enable switch,
  the source and a steering switch in 0.215 V (0.665 V less vhi), and the reference,
  (vdd - Vgs)/R, fell with the supply. Fix: en switches the sources' gates, not their rails; the
  up source runs at 1 uA/fin; the reference is Vgs/R (icp at vmid 49.7 uA at tt, 39.2 at ss,
  62.7 at ff: 1/kr).
- **Presetting from the regulator's taps** would draw about 0.1 pC per pump through 3-7 kohm tap
  impedance, and vmid is the regulator's sense node (about 8 ns time constant: no 3 ns preset).
  Fix: a buffer in each pump, on only while preset; vp feeds two gates.
- **The 5-transistor matching amplifier lost its gain at vhi** (vd 5-10 mV off out at 0.45-0.5 V,
  scratch run): its output ng sits near 0.3 V, below the input common mode, so the output-side
  input device ran in triode. Fix: a symmetrical amplifier, both input drains on diodes.
- **One-sided pulses read as 2.5-8 % mismatch** (scratch runs, pulses 2 ns apart): each one-sided
  pulse swings the dump node to a rail and the matching amplifier moves ng, so the next pulse
  measured a disturbed down current. Fix: the bench takes the mismatch from two pulses with up
  and dn together (vd isolated), and the up current centred on the level; the down current is
  the up current less that difference.
- **4 % mismatch just after each preset** (bench cp, ff): the preset buffer's tail switching
  kicked the shared bias vr, moving ng by 2.3 mV at every release. Fix: the buffer has its own
  bias branch (vq).
- **1-2.6 mV step on out at preset release** (bench cp, tt and ff): the preamplifier's input gate
  on out changed its charge as the buffer turned off. Fix: a 4-fin sense gate between out and
  that input, opened with the preset gate.
- **Preset missed 2 mV at the crossings**: 3.1 mV at vlo at ss/0 C (bench cp, --at temp=0: the
  preamplifier's input pair starved at 0.21 V in the cold); in scratch runs of other sizings,
  vhi at ff/0.665 V/105 C missed by 2 mV or did not settle (the pair's drains squeezed). Fix: subthreshold tails at 0.25 uA/fin (full current at 0.05 V), the enable
  switch moved to the top of the preamplifier, a 128-fin 40 nm pair and 12 kohm loads.
- **A seeded mismatch run left out 37 mV below vhi** (scratch, tt, one seed of ten): the preset
  tails mirrored a 2-fin bias device in subthreshold, the tail current about doubled and the
  preamplifier's loads pulled its outputs to 0.2 V. Fix: bias devices 4 and 16 fins, pmos clamps
  on the loads; the matching amplifier's mirrors to 4 fins 80 nm as well (up - down sigma from
  1.8-2.5 % to 0.7-1.0 %).
- **Timestep too small at 10 ps maximum step** (bench cp, tt and ff: in a kit inverter's
  extracted nodes at a pulse edge). Fix: 5 ps; 10 ps and 2.5 ps give the same figures where
  they run.
- **The preset buffer's offset was most of the read-out's spread** (scratch runs of the read-out
  deck, tt, seeds 1-20, schematic): while preset, out sat 4.1 mV sigma from vp (seed 2 +5.5 mV,
  seed 13 +6.3 mV); the release itself moved out by under 0.1 mV. In the worst seeds the input
  pair N30/N31 (128 fins, 40 nm) gave 3.3-6.0 mV of it, the second stage up to 3 mV. Switched off
  at release, the preamplifier also kicked vp and vmid by -2.3 mV (-8 mV with a 4-times pair).
  Fix (kept): the pair 256 fins at 80 nm, the preamplifier on with en (the output stage still only
  while preset): 2.6 mV sigma (pair 1.7, second stage 1.6), the kick -1.1 mV. Seeds 2 / 13 of
  spe_mm (scratch, tt): 6.66 / 4.12 ps, were 6.65 / 7.26 ps: seed 13 closed, seed 2 not (its code
  stayed at 31: the mux's share, spe below). Cost: preset settling 2.63 / 2.81 / 2.22 ns
  at tt / ss / ff (were 1.78 / 2.08 / 1.26), 3.67 ns at ss/0 C (was 2.36; budget 3 ns: the vhi
  preset, likely vp's four-times gate load; an 8-fin sense gate gave 3.56 ns); 28 uW more a pump
  at tt. Not kept: 512 fins at 40 nm (3.07 ns at tt); the second stage's mirrors at 80 nm too
  (2.2 mV sigma, 4.10 ns at tt); 128 and 192 fins at 80 nm (vlo missed by 3.4 and 2.1 mV at
  ss/0 C); twice the preamplifier's current with 6 kohm loads (vlo missed by 3.3 mV at ss/0 C).

- **A switched-capacitor reference for the pumps' current was built and not taken** (design
  review T11, architecture 5.4; this change's runs on a copy of the cells with it). The leaf: a
  103 fF x kc capacitor filled from node x once a reference cycle and emptied, non-overlapping
  phases made from ref, an amplifier holding x at V_ref = vdd / 2 (its own divider) by driving
  pb, the pumps' up sources (80 fins) and a 10-fin reference source on pb, so that Icp = 8 C_ref
  V_ref fref. K came inside 0.4 +-30 % (bench range, 225 / 250 / 275 MHz: 0.44-0.47 at tt,
  0.29-0.35 at ss, 0.46-0.48 at ff), the reference settled in 68 / 80 / 120 ns after en. It
  failed on matching: pb is the amplifier's output on 400 fF, a high-impedance node, and each
  pump's up source couples its pulses into it through the 80 fins' gate-drain capacitance, so
  one pump's pulse moves the other's current and pb recovers at the reference loop's pace. Bench
  cp: up - down 5.7 / 2.3 / 9.8 % at vmid at tt / ss / ff (was 0.3 / 0.1 / 0.9 %), net charge
  0.24 / 0.15 / 0.36 fC a cycle (about 0.01 fC before; with pb from an ideal source 0.016 fC at
  ff, so pb is the cause); bench spe at ff 2.35 ps, offset -10.6 ps; bench spe_mm at tt: worst
  seed 12.0 ps against the 5 ps row that this design meets (3.56 ps). Not merged. Fix to make: a
  low-impedance bias at each pump (a current from the reference into a diode in the pump, which
  a pulse cannot move), then spe_mm and the loop at every corner again. One step of it was
  tried on the same copy: each pump's up source on a local pmos diode (pbl, 200 fF x kc to vdd)
  fed from a copy of the pump's own bias: up - down 0.77 / 0.13 / 3.41 % at vmid, net charge
  0.090 / 0.085 / 0.172 fC a cycle (bench cp, tt / ss / ff), spe at ff 2.07 ps; the mean current
  rose 8 / 4 / 16 % without the kick, which would put K at ff near 0.55 (estimate, range not
  rerun). Open. K stays pending (k_loop_min, k_loop_max) with the resistor-referenced pump's
  figures, and the loop capacitor went to 450 fF x kc so that ss corrects the step in time
  (loop, below).
- **Attempt 3: the switched-capacitor reference with a diode in each pump** (review T11,
  architecture 5.4; schematic). scref: C1 (70 fF x kc) fills to vdd while ref is high and empties
  into x while it is low, an amplifier holds x at vdd/2 by driving the reference sink N30, and two
  cascoded copies (1.6 times, gates behind two 20 kohm / 500 fF stages) sink ib from each pump's own
  10-fin diode N3, which its up source mirrors (Icp = 5 ib = 8 C1 vdd/2 fref). A pump's pulses move
  only its own diode node, a low impedance, and reach the other pump through a cascode; the cascodes
  hold the reference sink and the copies at the same drain voltage, where the local-diode step lost
  its ratio. The sinks' current over 1.6 C1 vdd/2 fref: 1.013-1.019 at tt 250, ss 275, ff 225 and
  275 MHz (scratch runs of the cell alone, 77 fF). Bench cp (vlo / vmid / vhi up - down, net charge
  a cycle, leakage): tt 0.09 / -0.12 / -0.16 %, 0.008 fC, 0.081 nA; ss 0.18 / 0.06 / 0.05 %, 0.030
  fC, 0.024 nA; ff 0.08 / -0.47 / -0.81 %, -0.015 fC, 0.036 nA (the resistor-referenced pump on the
  same bench: vmid -0.07 / 0.07 / -0.47 %, 0.007 / 0.013 / -0.008 fC). Icp at vmid 50.0 / 57.0 /
  42.7 uA, preset settling 2.18 / 2.08 / 2.25 ns. Bench range, K over 225 / 250 / 275 MHz: 0.43-0.47
  at tt, 0.29-0.36 at ss, 0.47-0.50 at ff; what spreads K now is g (1.4-1.7 /V at ss, 2.0-2.1 at
  ff). Bench spe after trim: 0.13 / 0.55 / 0.27 ps, offset -4.02 / -1.66 / -2.86 ps (tt / ss / ff);
  bench spe_mm at tt: worst of 20 seeds 3.99 ps (seed 2; 2.90 ps with the resistor-referenced pump
  in the README's CI run), offset sigma 4.41 ps. Failed on the way: with 100 fF on the amplifier's
  output the sinks' current rippled 0.7 % peak to peak once a cycle at ff, and the down source,
  trimmed on the mean, missed the up source at the pulse (bench cp, ff: vmid -0.97 %, -0.34 % with
  an ideal sink of the same current, scratch); fix: 400 fF (ripple 0.16 %, scratch). 77 fF put K at
  0.47-0.51 at tt and 73 fF at 0.49-0.52 at ff (bench range, k_max 0.523 over 0.52); fix: 70 fF.
  Bench spe_mm started every seed's reference from the nominal settled state, so each seed's sinks
  drifted through the run (offsets -32 to +24 ps, seed 8's pump still switching at the end of its
  window); fix: each seed starts from its own. Cost: the reference settles in about 130 ns at ff and
  300 ns at ss 275 MHz after en (scratch); bench cp starts its schedule 300 ns after it, and the
  python decks start it from its state at the end of a settled run at the corner and fref
  (freerun.scref_state); operating-point and noise decks feed each pump an ideal sink of that
  measured current, so the reference's own noise is not in the noise budget. Taken: with it bench
  loop locked and met every row at tt, ss and ff (CI run 7), after the pump's operating point
  at ff was mended (loop, below).

## pfd
- **The time step collapsed to 1e-17 s**: in the flop's last stage the middle node floated
  and followed the slowly rising clock. Fix: that stack reordered so the node is tied to vss
  while the clock is high.
- **Newton took 20-40 iterations a step with nothing moving** (pfd bench; the whole loop ran
  over an hour for 18 cycles): the default 1 pA current tolerance with these devices. Fix:
  `abstol=1e-10` for every deck (about 2-3 iterations a step; the whole loop at tt in about
  15 minutes). The pump's 20 nA leakage is 200 times that tolerance.
- **The flag latches could not be overwritten**: a plain keeper beat the pass gate within the
  28 ps window. Fix: a clocked feedback inverter, off while the gate is open.
- **The flag delay was wrong both ways**: one inverter with a capacitor gave 13 ps, or a ramp the
  latch could not decide on. Fix: a 1-fin inverter with 1.0 fF, then a 2-fin inverter.
- **A plain D flop on the fb side would clear dn at the next unarmed edge** of a fast half,
  where DN must hold until the other half's start. Fix: the set is sticky (D = arm + cal + Q).
- **Trim step 3.1 ps at code 15 -> 16, high side only +12 ps** (bench pfd, tt). Cause: each
  bit's capacitor sat on a bottom node with a fixed wire load and a switch not scaled with it;
  off, a bit still coupled C*Cp/(C+Cp), a larger share for the small bits (0.82-0.84 ps a
  0.25 fF unit in bits 0-1 against 0.97 ps in bit 4), and the floating bottom nodes kept the
  last code (code 16 read 35.05 and 34.46 ps, ref to up, in one run). Fix: a buffer on each
  clock side driving a bank of unit gate capacitors (2 fins, 56 nm) on their bit lines, bit i
  = 2^i units behind an inverter of 2^i fins; no node floats. Steps 0.99-1.18 ps at tt, ss, ff.
- **The operating point failed at ff** (first pfd bench run at ff): qb floats while the clock
  is low. Fix: qb keepers; the bench also gives a .nodeset near the reset state (the gate
  capacitors' inner nodes stop gmin stepping at 0 C).
- **A comparison after a reset with up held read 2.15 ps off** (bench pfd, tt): qb sat at 0.57
  or 0.77 V, left by charge sharing with nq, depending on what came before. Fix: qb keepers.
- **Arm before the buffered clock** (bench spe, tt, first normal-mode run): the counter runs on
  fb ahead of the new 33 ps clock buffer; arm rose 24 ps after fb's 7th rise, so the 7th edge
  set dn (18.7 mV of DN a cycle). Fix: arm delayed inside the cell (1 fin, 40 nm, 2 fF): hold
  margin 26.6 ps at tt, 9.1 ps at ff (bench spe); bench pfd drives arm 15 ps after fb both ways.
- **Normal and cal modes differed by 0.36 ps in the flops** (bench spe, tt): nq crept from
  0.57 to 0.63 V in the 2 ns since the ref flop's last edge, while the fb flop's nq was fresh
  after an unarmed edge. Fix: nq precharged while the clock is low; the two modes' clock to
  output delays now agree within 0.04 ps.
- **The SAR's floor biased the trim by half an LSB**: a half unit on the ref side that is off in
  cal moves the search's end to the nearest code.
- **Flag windows move with the corner** (bench pfd): with 1.0 fF no flag set at ss up to +-30 ps;
  with 0.85 fF the same at ss; with 0.7 fF (kept) early sets from -10 ps at every corner, and
  -3 ps at ff, late from +15 ps (tt), +30 ps (ss), +10 ps (ff). Cause: the window is the later
  output's pulse (t_rst) against a fixed delay, and the two scale apart. Fix: both flags
  sample at the start of the reset (next entries).
- **Sampled at the reset's start, the window still spread 5.5 / 9.5 / 16.5 ps (ff / tt / ss)**
  (flag sweep deck on the cell, a master-slave flop clocked by up & dn, data up through two
  1-fin inverters). Cause: 1-fin stages are mostly wire load, which is kc-scaled and slows
  most at ss; a gate-cap delay moved only 4.5 / 4 / 5 ps for 4 fins. Fix: the window is
  2-fin inverters into 15 fins of gate cap, against a clock with one 1-fin stage that slows at
  ss as much: 8 to 10 ps at every corner.
- **Extra inverters between ckb and ck made the flop transparent** (same deck): with ckb and
  ck a few stages apart both latches were open at once, and both flags set at e = 0. Fix: ckb
  and ck one inverter apart; the delay goes before ckb.
- **The slave turned back after ck fell** (same deck, ss): its keeper took the loaded output,
  which had not switched within the 30 ps of ck high. Fix: the keeper takes an inner nor.
- **A set flag stayed set at e = -3 ps after -10 ps** (bench pfd, ss: early 0.99 at -3 and 0
  ps): the slave, still holding 0, pulled the master through mb while it decided, and wrote too
  slowly to finish within ck. Fix: a separate inverter (mx, 2 fins) feeds a 2-fin slave gate,
  and the output inverter is 1 fin, so the slave is light.
- **The model's detector deck read the flags mid-swing** (bench model, ss: early 0.45 of vdd
  at e = -5 ps and late 0.37 at +15 ps, read 195 ps after the pins' edge): the 1-fin output
  inverter took 90 ps to swing the sampler and its wire; buffered from the slave's nor (1 fin,
  then 2) it was still crossing 80 ps after the later output's rise (flag deck, ss, with the
  model deck's 1.1 fF). Fix: a 3-fin output inverter on the slave's node: 52-61 ps, settled
  by 65-74 ps.
- **The model's early flag is set at its lock point** (bench model, ss: `PFD_WE` = -3.1 ps,
  `PFD_WL` = +19.7 ps against `PFD_E0` = -7.17 ps; no lock flagged at 225 MHz in 6 us). The
  flags are centred on up and dn's timing, the charge's zero is 7.8 ps from it (the pump), and
  the pump's loads move the window about 4 ps towards late. Open.

## cmp
- **1.6 mV of hysteresis from the output latch**: with the latch's inputs on the top nmos of
  each NAND, their channel charge depended on the stored state. Fix: the inputs drive the
  pmos and the bottom nmos, whose sources sit on the rails: about 10 uV.
- **Offset over 20 mV from unequal input impedances**: the tail's fall at the strobe pulled
  charge from both gates; inp sits on 600 fF but inn (through 10 kohm) followed the kick. Fix:
  a 600 fF hold capacitor on inn inside the cell, so the kick is common mode (15 uV).
- **The xp/xn precharge added 1.5 mV of sigma** at 2 fins, 20 nm. Fix: 1 fin at 100 nm (0.34 mV).
- **The read-out's comparator offset read -1.49 mV at ss** (bench spe, ss, no mismatch): the
  output latch had no start and settled half way at the operating point, which moved the
  decision. Fix: the bench starts the latch at the comparator's last decision (0 or 1):
  offsets +0.13 and -0.25 mV at ss, 0.00 mV apart at tt.

## spe (the static-phase-error benches)
- **Short runs from an operating point with forced states failed**: .ic on the counter's and
  latches' nodes made gmin and source stepping fail (110 s) or left a latch at its midpoint
  (.nodeset), and an .ic on a misspelt node (xecu.x3.qb for xecu.qb3) passed without a word.
  Fix: every run starts as the logic does, preset and the counters' reset held at the
  operating point and released, with ref high (with the clocks high the op failed).
- **The pump still switched at the end of a window at ss** (bench spe, ss): the compare's pulses
  end about 230 ps after ref's fall. Fix: 380 ps windows at ss, 300 ps at tt and ff, and the
  bench fails when up or dn is above 5 % of vdd in a window's tail.
- **Stops 'when time =' were missed at 2 ps steps**, so the search measured cycles under the
  wrong code; 'when time >' then stopped at every later step. Fix: one stop at a time, deleted
  once met.
- **Cal mode loaded the shared g edge twice** (two pass gates and level-ups on gi_l): both sides
  saw a slower edge than in normal mode, and the sides answer slow edges differently (normal
  minus cal 2.4-3.0 ps at ss). An active mux (input inverters, clocked inverters) removed the
  double load but read a's slow foot early (6.1 ps at ss) and was dropped; the pass-gate mux
  stays, with full-swing gates.
- **a's edge in the bench came from a kit inverter**, sharper than the delay line's; with the
  line's last stage (a dstage) driving the flip-flop, a has the product's slow foot.
- **The seeded bench first composed each seed's normal-mode error** from its cal-mode charge, the
  normal-minus-cal difference without mismatch and the seed's mux shift. Normal-mode runs at the
  code found missed that by +2.9, -2.9 and +0.4 ps on seeds 1-3 (tt): the a edge (slow foot)
  and the g edge cross the mismatched thresholds of the fb mux, level-up and clock buffer
  differently. Fix: bench spe_mm runs normal mode at each seed's code; the miss is printed.
- **A third mux and level-up to load a and g alike in both modes** (the ref side then sees the
  same edge in cal and normal) did not close that gap (misses +2.3, -2.9 ps; seed 2's error grew
  from 3.5 to 5.5 ps): dropped.
- **Shorter cal cycles at tt** (100 ps high, 240 ps windows) left the second cycle's pulses
  running at the window's end: back to 150 and 300 ps.
- **The literal search stopped at the bench's own 20-minute limit for one ngspice run**: the
  literal run has its own limit (140 minutes).
- **The bench failed at ff on the redesigned pump and regulator** (bench spe, ff): the first
  normal-mode deck's operating point failed (gmin and source stepping, then "timestep too
  small" at xldo.enb); at tt and ss every deck spent about 2000 iterations (9 s) on its point.
  Fix: every path deck starts in the search's state (cal 1, code 16) and moves its cal and trim
  bits under preset, so all share the first deck's operating point, handed on as .nodeset.
- **A seed's read-out threshold lay outside +-6 mV** (bench spe_mm, tt, seed 2): the pump's
  preset release step under mismatch reached +7.0 mV. Fix: bisection over +-12 mV, 7 runs.
- **A seed's single normal run, read with the slope without mismatch over up to 3 ps, missed
  by 1.05 ps** (bench spe_mm, tt, seed 1: -1.58 ps against -2.63 ps from two runs): the seed's
  slope there was 25 % below the slope without mismatch. Fix: a second run, read with the two
  runs' secant, where the first lands over 1.5 ps from its zero.
- **a's early half periods at 60 ps, its first toggle 100 ps after ref's rise**: the counter
  never armed (bench spe's normal run, ss). Fix: 75 ps and 160 ps.
- **The code-16 zero read 0.18 ps late at tt** (bench spe, tt; a run there reads +16 uV): runs
  placed at the estimate +-2 ps left the zero far from both, and the charge's slope changes
  along that span. Fix: the second run at the zero that the first gives, so that one run lies
  within a few tenths of a ps of it.
- **Two seeds miss the 5 ps row after trim** (bench spe_mm, tt, on the redesigned pump: seed 2
  6.78 ps, seed 13 6.49 ps; worst 2.85 ps before): the read-out's spread grew from 0.63 to 1.55
  ps sigma, the pump's preset release step under mismatch (+7.0 mV at seed 2) adding to the
  comparator's offset (-2.5 mV), and seed 2's cal estimate misses its normal zero by -3.0 ps.
  Open: the release step is the pump's.

- **With every wire load doubled the bench stopped at tt and ss** (make wires2x, bench spe,
  tt and ss at wire_k 2, schematic): "the pump still switches at the end of its window" (the
  detector's pulses end later), and at ss the latch's second threshold lay more than 2 mV from
  the first. Fix: the window grows 120 ps a wire_k unit; the second read-out retries over 8 mV.
  spe 1.37 ps (tt), 3.27 ps (ss) at wire_k 2; the plain corners run as before.
- **Open: the arming counter's setup margin reads -81 ps at ss with doubled wires** (bench spe,
  ss, wire_k 2, schematic; +193 to +240 ps at the plain corners): the bench's opening toggles drive a
  at 6.7 GHz for five periods before the four at 4 GHz, and the counter's arm then rises after
  the 8th level-up edge. In the realigned half at 4 GHz the arm latency is 52.1 ps of the
  57 ps (T/4 at 4.4 GHz) allowed (bench range, ss, wire_k 2). Not mended: those toggles are the
  bench's, and the real half runs at the target rate.
- **Attempt 1 at the 5 ps row, the pump's preset buffer** (the cp section has it): the read-out's
  largest part was the buffer's offset while preset (4.1 mV sigma), not the release step that the
  bench's `preset_release_mv` was read as (the release moves out by under 0.1 mV; that figure is
  vctrl - vmid 55 ps after the release, with the buffer's offset and a -1.3 mV kick of vmid in it).
  A 256-fin, 80 nm input pair, its preamplifier on with en: seeds 2 / 13 6.66 / 4.12 ps (were
  6.65 / 7.26; scratch runs of benches/spe.py's functions, tt). Kept; it did not close seed 2,
  whose code stayed at 31: the mux's share below.
- **Attempt 2, the cal mux** (scratch, tt, seed 2, mismatch on some instances only): the muxes alone
  gave 2.96 ps (estimate missed by -1.96 ps, mux shift -0.87 ps), the level-ups alone 1.79 ps, none
  1.74 ps (bench spe, tt): the mux was most of seed 2's a-versus-g difference. Pass gates 6 + 6
  fins: mux shift sigma 0.42 -> 0.12 ps (20 seeds), seed 2 on its muxes 1.78 ps, normal minus cal
  still 1.77 ps. 3 + 6 fins (y twice x): normal minus cal -0.62 ps, over-corrected. Kept: 5 + 10
  fins, normal minus cal 0.32 ps, mux shift 0.13 ps sigma. Bench spe_mm, tt, seeds 1-20: worst 3.56
  ps (seed 2), mean +0.55, sigma 1.73 ps: the row is met. Bench spe: 0.68 / 0.32 / 0.84 ps at tt /
  ss / ff (were 1.71 / 2.47 / 1.90). Cost: a and gi each carry 15 fins of pass gate instead of 6; a
  free-running half at tt runs 1.1-1.3 % slower in bands 0 and 3 and 2.8 % slower in band 7 (scratch
  freerun runs at vmid); bench range was not rerun.

## ldo
- **The bench's operating point failed with vreg-powered kit inverters as load** while en was
  low (their nodes held only by the 1 Tohm shunt). Fix: the switching load is a gated 4 GHz
  pulse current.
- **Discharge far slower than intended**: a 2-fin discharge device sinks about 0.1 mA, so 1 nF
  takes microseconds. Fix: 8 fins, and the real rate stated (about 2 us to near 0).
- **A 400-fin pass device started up in 105 ns at ss** (budget 128 ns, too little margin).
  Fix: 480 fins (83 ns at ss).
- **The regulator runs at a sixth of the load it was designed for**: one running half and the
  combiner draw 46 / 33 / 65 uA (tt / ss / ff, bench loop's restart fit), not 0.2-0.5 mA.
  There its pass device runs at 0.1 uA a fin, and a 20 uA load step settles to 10 % in 56 ns
  at tt and 173 ns at ss (bench ldo, now loaded with 45 uA).
  Started at the operating point for 0.1 mA, vreg crept up 1.5 mV over 80 ns and dragged both
  halves' e (the slow tail of the lock transient). Fix for the loop bench: the regulator
  starts at the line's measured current. Open: a loop sized for this load.
- **The start-up met 128 ns only on the bench's 2 fF taps.** In the top both comparators' inn
  (450 fF x kc each) sit on vmid behind the divider's 6.4 kohm: the sense lags, vreg overshoots
  and the 1 nF drains only at the load current (doc/ldo.md). Open: pending ldo_startup_top.

## Measurement code
- **A file's layout was guessed from its column count**: a two-vector file read with three names
  was taken as a single-time-column file. Fix: that layout is read only under a header that
  shows it; otherwise 2 columns per vector are required.
- **i(vdd) matched the node vdd**, so the supply current could have been read from the voltage
  column. Fix: currents keep the form i(...), which never matches a node.
- **A test's bound was wrong**: a single-bin DFT at the edge times leaves a second-order trace of
  about -90 dBc, above the -100 dBc the test first asked. Fix: the bound is -80 dBc, with the
  reason in the test.

## Behavioural stand-ins
- **Stand-ins and cells of one name in one deck**: ngspice's parameter pass read the second
  definition of `cp` (the transistor cell) with the stand-in's parameter and stopped
  ("Undefined parameter [icp]"). Fix: a run with stand-ins includes a copy of the cells'
  netlist without the cells that they replace.
- **The stand-in half was stopped at once when g fell** (a forced to 1), so a slow half showed
  only its stop latency (+5.7 ps) instead of its error (about +30 ps), and the settling run
  pumped 0.4 mV a cycle without converging. The transistor flip-flop does not do that: its AND
  only stops the next edge, and a late 8th rise still comes at its natural time. Fix: the
  stand-in finishes its half period when g falls while a is low.
- **Run 1's stand-in half was half running at the operating point** (its fit against the
  restarted halves, tt): the run latch (a 1 pF node that set and clear currents drive) sat at
  0.5 V, where tanh's 1e-9 remainder of the set current met the 1 Gohm shunt; the half drew
  half its running current and its phase started early (start latency 53 ps, transistors
  125 ps). Fix: a 1 Mohm leak on each latch node of the run-1 stand-ins (1 us against a run
  of 2 ns). When the set's tanh was widened to 0.1 V (below), its remainder (4.5e-5 of 0.2 A/V)
  again outweighed the leak and held the latch at 0.45 between runs, so the phase ran early
  (at ss a fell before gi rose, and the fit stopped). Fix: the set's threshold 0.05 wide,
  its remainder 100 times under the leak.
- **The run-1 stand-in missed the restarted halves by 1.3 ps at vreg -+3 %** (tt): t8 is not a
  power of vreg; ln t8 bends in ln vreg. Fix: a quadratic term in ln vreg, through the centre
  point and the two moved ones.
- **Run 1's e moved 2.6 ps when the step was halved** (the two-cycle run at tt, largest step 5
  against 2.5 ps; the halves' t8 agreed within 0.4 ps): gi took g through a tanh 20 mV wide,
  a step in time on g's 10 ps edge, so the RC behind it started at whichever time point
  followed g's crossing; the run latch switched within about 2 ps too. Fix: g enters the RC
  linearly, and no edge inside the stand-ins is faster than about 10 ps (a, the latch's set,
  its output's effect on the phase); alone, with g from a source, gi then moves under 0.1 ps
  and a's rise 0.55 ps from 1 to 5 ps steps (0.04 ps at 2.5 ps). Run 1's edges at the pins
  take about 9 ps.
- **The late 8th rise was followed by a false fall** (the stand-in alone, g falling 100 ps
  before the 8th rise): the phase's clearing, gated on the latch's output, began while the
  latch was still clearing and took phi back under the latch's clear threshold, leaving the
  latch half set. Fix: the phase clears only once the latch is under 0.2, and with gi low the
  latch keeps clearing below 0.3.
- **The phase integrator of the behavioural half ran away at the operating point** (8e9 V on a
  1 pF node: with g high at t = 0, a current source charged a capacitor with no DC path but
  the 1 Tohm shunt). Fix: the integrator is held at zero at the operating point.

## model
- **Icarus 13 refused parts of the first model**: a `case` on strings ran with "operand width
  mismatch" errors, an unpacked array parameter of names was "not supported yet", and a
  package variable could not be assigned. Fix: assertion kinds as integers with a function for
  their names; the logic's lock reaches the model by a hierarchical assignment (`lock_seen`).
- **The arming counter counted a rise at time 0**: a's initial value (x to 1) was an edge.
  Fix: every model state is set in its declaration, and a counter starts cleared.
- **The free-running upper half did not start under frun**: the reference gate's outputs only
  followed a change of its inputs. Fix: they are evaluated once at time 0.
- **A runt as wide as a whole stop**: with gi falling during the start latency, the pulse in the
  line was timed from a's last rise of the previous run. Fix: it is timed from d's last rise
  (gi rising with a high, or a rising with gi high).
- **The assertion "a compared run gives its e" never ran**: it asked for clr low at gi's rise,
  and clr pulses at every g rise. Fix: it asks that the counter's hold (preset, frun) is clear.
- **Trim weights from the pump's charge scattered by about 0.3 ps a comparison** (detector
  deck, tt): the pump's switches inject about 0.24 fC a comparison, not quite the same each
  time. Fix: the weights come from the detector's up and dn pulse widths; the charge gives the
  gain and the zero-charge e.
- **The window flags never set at ss within +-25 ps** (detector deck, ss: reset width 38.7 ps);
  the bench stopped. Fix: the sweep reaches +-40 ps, and a flag that still never sets takes the
  sweep's end as its window, with a printed pfd_late_found = 0 and a note. At ss late never
  sets within +40 ps: open for the detector (its window is meant to be about 10 ps).
- **Under uic a capacitor to vdd started as if vdd were 0**: with the regulator's output
  capacitor on vdd (the planted fault), vreg started at 1.25 V in every oscillator deck, and the
  bench fitted halves running at 1.25 V. Fix: the decks started with uic give each supply node
  its voltage (.ic v(vdd)).
- **A command bench that exits non-zero loses every figure** (signoff sim): while the logic and
  model/noise.py are missing, exiting 1 hid the supply figure too. Fix: a figure that a missing
  part of the project leaves unmeasured is not printed (its row fails as not measured) and the
  reason goes to stderr; a failed simulation still exits 1.
- **Detector runs with comparisons 250 ps apart carried a trace of the comparison before**
  (detector deck, ss): after a 40 ps UP pulse the pin had been low only 110 ps before the next
  edge, and trim bits switched 90 ps before a comparison left the code before in it (code 24's
  width difference read from -10.8 to -27.5 ps with the order of the codes and the pulses'
  width). Fix: pin pulses 60 ps wide (150 ps
  low before every compared edge), and each trim code and cal mode in its own instance with
  static bits, measured at its first comparison after the reset.
- **Seen in the model's block runs, open for the detector** (bench model, runs of tt, ss, ff):
  - The loop settles where a comparison's charge is zero, and the pump's switches add about
    +0.24 fC a comparison (about 5 ps of the pump's current, tt), so in lock DN is about 4 ps
    wider than UP. The early flag sets at e = -4.0 ps at tt and at e = 0 at ff, while the loop
    locks untrimmed at e = -4.4 and -3.4 ps: early is set in lock, and with the trim too, since
    the loop still settles at zero charge. The planned lock detector (32 clean cycles of both
    halves' flags) would then not flag lock at tt or ff. Fix (not made here): an early window
    of about 10 ps beyond the locked width difference, or a pump whose injection cancels.
  - At ss the late flag never sets within +40 ps (reset width 39.8 ps).
  - At ss the trim is not monotonic: bit 3 weighs 26.7 ps against 25.9 ps for bit 4, so code
    15 lies 14.6 ps from code 16; and cal mode and code 24 move from one comparison to the
    next (cal mode by +10 ps in the second comparison, 250 ps or 1 ns apart). The cal-mode e
    at ss (-3.1 ps, first comparison) leaves the trim at code 16 and the locked e at -5.0 ps,
    at the 5 ps limit of the static phase error.

- **The model's restarted-half deck would not parse after the cal muxes' loads went in**
  (bench model at tt, ss, ff, and the model's step run inside bench loop at ss): gi's new wire
  load took the name of g's (`Cwg<k>`), and ngspice stops on a repeated device name. Fix: gi's
  wire is `Cwgi<k>`; the ss loop run's agreement was then made from its step record.

- **lock from reset read 0 -> x, never 1** (benches/model_lock_tb.sv, seen in its per-cycle
  trace at tt, 225-275 MHz): rst_n started at 0, so it never fell, and the pclk side's flops
  (the watchdog) kept x; lock = lock_r & ~lost_p went to x. The lock times (taken at lock's
  first change) were right, but the model's checks that apply while lock is 1 never ran in that
  bench. Fix: rst_n starts unknown and falls at time 0; lock then rises 0 -> 1 at the same
  times (1.737 / 1.571 / 1.425 us at tt, set model_tt.svh), no assertion fails.

- **The logic bench judged stale parameter sets** (tests/cases/model_{tt,ss,ff}.svh, written
  before the pump's preset buffer and the cal mux were reworked): nothing tied a set to the
  sources it came from, so bench logic passed on numbers no current cell gives. Fix: each set
  carries the sha256 of its sources (cells, symbols, composites, corners and the scripts that
  make model_params.svh, not the netlists, which hold the clone's path), and
  tests/test_params_fresh.py fails naming the changed inputs; `make model-params` stamps the
  inputs before the runs and refuses a copy when one changed during them. Regenerated at tt,
  ss, ff: periods 1.3-2 % longer, PFD_ECAL -1.4 / -2.0 / -0.9 ps; bench logic (`make logic`)
  51 cases, 0 failures, lock 390-430 cycles.

- **The supply jitter's short bench could not be the regulator and a half alone** (planned for
  the regulator's fault, architecture 5.6). supply_pp_ps is a run of the model's closed loop
  against a quiet one, so the whole parameter set reaches it. Model runs on bench model's tt
  parameters (0.844 ps): without the supply terms of the reference gate and gi 0.315
  ps, without the half's vreg term 0.675, half the pump current 0.907, an ideal detector 0.855,
  the restarted laws of the 250 MHz band alone (the others by the model's fill rule) 0.862, both
  0.874. Fix: bench supply runs bench model's own block runs less the detector's trim and cal
  deck and the comparator (their parameters do not reach the ripple runs: trims at code 16, cal
  0, no comparator clock; a test holds it), then the same ripple runs: 0.844 ps at tt, 216-225
  s against bench model's 417-514 s. Its row holds tt alone (the locked supply_jitter row holds
  every corner through bench model), where the fault reads 33.9 ps: the fault's reruns and the
  row cost about 7 minutes where the model bench's reruns cost 16.

## noise
- **The line misses its random-jitter target** (bench noise, an estimate: 1.16 ps at tt, 1.33 at
  ss against 0.8). Cause: a starved line at 34-43 uA; its slow falling edges integrate the foot's
  noise. Open: about twice the line's current at tt, scaled as a whole, would meet it. The
  buffers miss their 0.2 ps at ss (0.27: combiner and gate path, slow edges at 0.665 V): open.
- **An ISF shaped on the nodes' slopes did not fit the kicks** (a dense scan of 42 kicks on n2 at
  tt): the ratio of kick to model moved by 5x across the period, the dstage outputs' ISF being a
  wide plateau before each starved fall. Fix: the ISF is the kicks themselves, interpolated.
- **The pooled ISF of the dstage outputs came out ragged** near each rising edge (bench noise,
  tt): the stages alternate in duty (0.41 / 0.49 of a period), so a phase counted from the fall
  misplaces the rise. Fix: each node's phase on a scale where its rising edge sits at 0.5.
- **Edges of the twin copies paired by count** went one off when a kick made a node cross twice
  (ss): D read -139 ps. Fix: edges paired by time, within 50 ps; the kick's phase taken on the
  clean copy moved by the kicked copy's lag.
- **A kick's window took the next kick's shift** (ss, 2 ps): windows were in the clean copy's time
  while the kicked copy lagged 10 ps. Fix: windows in the kicked copy's time.
- **The kicked copy drifted 16 ps over the line's kicks** (ss) with signs simply alternated, and the
  half kicks landed off the ISF's plateau (32 % off). Fix: a rough ISF predicts each kick's shift;
  signs hold the drift within 3 ps and kick times follow it.
- **The twin's period drifted 0.35 ps a period** after vreg was forced to 0.55 V at the start: the
  regulator settles through its 1 nF. Fix: the regulator starts from its own operating point with
  the twin's load (benches/freerun.py ldo_start).
- **One .noise deck of 48 held copies took 121 s** (Sparse reordering 5800 equations under gmin
  stepping; KLU is not an option for .noise). Fix: a deck a bias point, one analysis summing the
  holding currents, per-device parts read back: 48 points in 5-7 s.
- **The pump's down current read 123 uA** in a dc run with dn alone on: its dump node floats at dc
  and its servo drives ng to the rail. Fix: ng from the state between pulses (both currents in
  the dump branch), held for the noise run; Icp from the up current (46.8 uA at tt).
- **Bench slip**: a band scan of 1.3 ns gave band 0 two rising edges. Fix: 2 ns without loads.

## logic
Runs of bench `logic` in Icarus, tt unless named: the first ones around a stand-in of the
model with the same ports (removed when model/ landed), the later ones around model/ with the
committed sets tests/cases/model_{tt,ss,ff}.svh.
- **Lock took 404 cycles at 250 MHz** (first cold start): each pclk count cost about 9 cycles
  of handshake (ack one pclk after the synchronised req, the count captured a cycle before the
  search used it). Fix: ack is the synchronised req itself (the count's last change is on the
  same pclk edge, and the reference side's two flops hold it a cycle before it is read), and
  the search decides on the count in the cycle it is read: 392 cycles.
- **The pclk domain came up unknown** (first cold start): the bench held rst_n at 0 from time
  0, so no falling edge reached the asynchronous resets, and pclk does not run before the
  regulator starts. Hardware sees the reset level; Icarus needs the edge. Fix: the bench starts
  rst_n unknown, then low (as the reset test does); the reset test keeps pclk still throughout.
- **STATUS[3] never set** (cases stop_high, stop_low): an edit left an unconditional clear after
  the sticky set. Fix: removed; both stop cases check the bit.
- **Register writes in the first cycles after reset were lost** (cases regs, lol_norecal): the
  reset synchroniser holds the logic two reference rises after rst_n rises. Fix: the bench
  waits; doc/logic.md says so.
- **The lower trim ended at code 0 with a -3.1 ps offset** (first cold start): the stand-in
  model took (code - 16) in unsigned arithmetic, so any code below 16 read as a huge delay.
  Fix in the stand-in: real arithmetic; the trim cases check codes 0 and 31 exactly.
- **The probe waited for ever around model/** (first run with the model): the logic held frun
  high from reset, so the upper half's g was high before vreg came up; the model's half starts
  only at a g rise, pclk never ran, and the count would have read no edges. A transistor half
  powered up with g high may not start either. Fix: frun is low while the regulator starts
  (the halves restart at every reference edge, detectors held by preset) and rises at the band
  search's first rise; the bench's probe gives up on pclk after 200 ns and fails the case.
- **Two kept bands off by one near a bracket's midpoint** (stand-in, ff, 225 MHz): counts of
  29 and 35 (true 28.8 and 34.0) tied on distance from 32 and the lower band was kept. Fix:
  the nearer bracket by frequency ratio, n_lo n_hi against 32 x 32, as the loop tunes ln T;
  the bench accepts either bracket only where they differ by under two counts (the counts'
  resolution).
- **No lock at tt and ff with the committed sets** (cases cold_*, and every case that needs
  lock): the detector's early window (PFD_WE -0.42 ps at tt, -3.4 ps at ff) lies inside the
  phase error where the loop settles (zero charge), so early is set in every locked cycle and
  32 clean cycles never come. Open for the detector (doc/failures.md, model); the cases stay as
  listed misses. The w10_ cases rerun them with both windows at the specified 10 ps: they lock
  in 390-396 cycles and pass.
- **At ss the loop locks at e = -17 ps** (cases cold_* and w10_cold_* at ss; the model's
  lock_with_large_e): the trim ends at code 7, as a 5-bit SAR must on that set: its bit 3
  weighs 26.7 ps against 25.9 ps for bit 4 (not monotonic), and calibration sees -3.1 ps where
  the loop's offset is -5.1 ps. Open for the detector; listed misses.
- **The band search ran its presets with the pumps disabled** (read from rtl/cmu_seq.sv against
  doc/cp.md): the sequencer raised cpen only from the trim on, yet the pump's preset buffer takes
  its bias from the pump's reference, so under ldo and band search vctrl floated instead of
  sitting at vmid, vlo or vhi; the model held vctrl at vp whatever en was, so the logic bench
  could not see it. Fix: cpen = 1 from the ldo step on (the detectors are held in reset under
  preset and free run, so nothing pumps), and model/cp.sv holds vctrl at vp only while en = 1.

## loop
- **The restarted half ran 127-152 ps a half slow against the free-run fit at ss** (sign-off
  run, ss; about 2 % at tt), so the presets were wrong and the loop miscounted. A restarted and
  a free-running half on one regulator at one vctrl differ by under 0.05 % a period (scratch
  decks, tt and ss): the restart itself costs nothing. Causes, both in the free-run deck: its
  `.ic` held vreg at 0.55 V and its 3 ns run left the 1 nF far from the corner's level
  (0.526 V at ss), so the free half ran at a vreg 4.5 % high, 9 % fast; and a carried no
  top-level wire (0.6 fF), 2.3 % fast at tt. Fix: each regulator starts at its loaded
  operating point, the halves carry the top level's loads, and the loop's presets come from
  three restarted halves (the restart fit, about 40 s). At ss the band search's nearest band
  is then 6, locking at 0.289 V, clear of the pump's failing up current above 0.32 V.
- **The settling crept at about 0.87 a cycle after a first K of 0.35** (lock transient at tt).
  Causes (tail run, tt, 20 cycles, internal nodes saved): vreg crept up 1.5 mV over 80 ns (the
  regulator started at 0.1 mA, ldo above); and the uic start kicked the pass gate by +0.58 V,
  the pumps' dump nodes by 30 mV and vctrl by +2.7 mV, because the devices' internal nodes
  start at 0 V. Fix: the deck starts from its operating point, not uic, with the regulator
  at the line's current and the pumps, both kit buffers and the halves held at their own
  operating points; e then settles with one ratio a cycle (bench loop at tt: 0.64 early and
  late for the upper half, 0.68 / 0.66 for the lower).
- **That operating point failed at ff** (NaN through gmin and source stepping, with or without
  the kit buffers): nodes that only capacitors and the 1 Tohm shunt reach. Fix: a 1 Gohm shunt
  (`rshunt=1e9`) in these decks; it draws under 0.7 nA a node, 30 times under the pump's
  leakage budget.
- **With the presets right, ss still does not lock** (bench loop, ss: both vctrl fall about
  8 mV a cycle whatever the sign of e; 150 output edges in 10 cycles). A 2-cycle ss run with the
  detector's nodes saved (scratch) shows the detector's fb side firing DN at a's 8th fall, about
  125 ps before the 8th rise: its clock node ckf, behind the cal mux and the fb side's trim
  capacitors, rises over about 100 ps and does not reach vdd within a 125 ps high phase at ss;
  the arm comes in that high phase (39 ps after fb's 7th rise), and at the fall of ckf the
  precharged y rises while the clocked nmos under qb still conducts, so qb discharges. With
  the detector as its behavioural stand-in the same ss run counts 16 edges every cycle (run
  with `--behav pfd`, ss) but settles at 0.84-0.86 a cycle: the pump gives 35 uA at ss, not
  50 uA, so K is 0.15. Open, in the detector and the pump; the bench now sets the settling
  cycles from the pump's current measured at the corner (19 at ss).
- **The presets missed the top level by 3 % at tt and 4.7 % at ss** (bench loop, tt, ff, ss:
  the upper half started at e = +94 ps at tt and +121 ps at ss against the planned +30 ps; at
  ss the settling then ran into the measured cycles, 0.7 ps a cycle, and the lock rule failed;
  tt and ff locked). Cause: the restarted halves of the restart fit, of the range bench and of
  the model's block runs still carried the loads from before the cal muxes: a and gi now each
  drive two cal muxes (one passing, one facing them with an off gate) and a 4-unit wire into the
  level-up. Fix: the same loads in every half deck (freerun.half_lines, blockruns._half_lines,
  range.realigned_body); the ss lock point moved from 0.289 to 0.319 V.
- **The whole run costs 29 reference cycles at tt** (9 settling, 10 measured, 1 between, 8
  after the step, from a start 1.25 cycles long): bench loop at tt took 3208 s on the shared
  machine (bands 91 s, restart fit 58 s, the loop 3053 s), against 20 cycles before. The
  settling count is the least that passes the lock rule from +-30 ps at K = 0.32; the
  start's slow states are gone, so no cycle is spent on them.
- **CI ran out of its two hours** (the landing CI of the band plan with doubled wires, this
  machine): the whole loop at ss (36 reference cycles, 88 minutes) started only when the first
  wave of range runs ended, and the faults ran after it. Cause: the whole run costs about 2.3
  minutes a reference cycle on one thread (ngspice's count over the first 1.5 ns at tt: 3.3
  Newton iterations a time point at the 1.25 ps step, 90 % of the time in evaluating about 1000
  BSIM-CMG devices), and ran 26-36 cycles a corner. Fix: the specification's two-run path
  (run 1 on the model fitted at the corner; run 2 on transistors from the restart fit's lock
  point: a few settling cycles, 10 measured, 1, then 3 after the step instead of 8), KLU for the
  short decks, range at wire_k 2 measuring the bands alone, the band-bit fault on the wire_k 2
  overlap row.
- **The behavioural settling run did not run** (bench loop, the two-run path as first written,
  tt): with KLU it stopped at 2.55 ns, "timestep too small"; on the default solver it ran over
  10 minutes for its 14 cycles and was stopped (stand-ins of B-sources with steep tanh and
  ternary edges). Fix: run 1 is the model (Icarus, seconds): the behavioural halves, prescaler,
  detector and pumps, fitted to block runs on transistors at the corner.
- **Run 1 with behavioural halves stalled with a step over 5 ps** (benches/settle.py, tt, two
  cycles; the deck's .tran at 20 ps and at 10 ps, trap or gear, trtol 7 or 1, KLU or ngspice's
  own solver): "timestep too small" at the first stand-in event in a long step (a's first
  fall at 20 ps, the run latch's clear at 10 ps), ngspice naming the regulator's enable node.
  At trtol 7 the error control also took a 2 ps edge of 1 pF whole in one 20 ps step
  (0.46 V, 10 % overshoot under trap); at trtol 1 it resolves the edge but the run still stalls.
  Fix: the largest step 5 ps (it floats below that); 2.5 and 5 ps both run. The whole run at
  tt (13 cycles, the stand-ins as they now are) stalled the same way at 5 ps, at 4.58 ns, after
  the first compared handover; the same run at ss passed. Fix for now: run 1 is run again
  under 2.5 ps when it stalls (settle.py prints the step that ran). Cause not found.
- **KLU found no operating point for the regulator block run** (bench loop's model block runs,
  tt, 0.7 V): "Transient op failed, timestep too small" at the enable inverter; the default
  solver finds it. KLU here has no absolute pivot tolerance. Fix: a deck with KLU that stops
  with no solution runs once more on the default solver, its first log kept (simrun.run;
  used at tt and ff by the regulator run).
- **The new lock proof failed at ss** (bench loop, ss, 600 fF, run 1 in ngspice then run 2 from
  its end: DJ 3.07 ps, spurs -31.6 / -42.4 dBc, 16 edges a cycle, the lock rule before the step
  met, settled 0.24 ps a cycle and 0.50 ps from the measured mean). The lower half's response to
  the +20 ps step was -20.0, -16.4, -13.4, -10.9 ps: 55 % left in the fourth cycle, where the rule
  asks at most half (K from the response 0.18 / 0.22 lower / upper; k_loop 0.17). Cause: the
  pump's current follows 1/kr, so K at ss is half of tt's. Fix: the loop capacitor at 450 fF x kc
  (K x 1.33 everywhere: about 0.23 at ss, 0.70 at ff, both outside the 0.28-0.52 rows, which stay
  pending until the pump's current is referenced to fref, cp above). The decay ratio at ss read
  0.796 (model 0.173 / 0.179, transistors 0.218 / 0.183 a cycle, upper / lower).
- **A breakpoint source for run 2's coarse settling was not used**: ngspice cuts the step after
  every breakpoint to a tenth of the distance to the next and drops to first order, so a source
  with a vertex every 1.25 ps costs about four points for each one. Run 2 runs at the jitter
  rule's 1.25 ps throughout, with two settling cycles from run 1's end.
- **Run 2 from the restart fit's lock point did not settle in three cycles** (bench loop, tt, a
  trial with run 1 replaced by that point): the last settling cycle moved 0.64 ps, so the lock
  rule before the step read 0, since the loop's own offset (-3.3 ps) is not in the restart fit.
  Run 1 carries the detector and pumps on transistors, so its end holds that offset: at ss run 2
  then moved 0.24 ps in its last settling cycle.
- **The loop's model side from the committed parameter sets was built and not taken** (scratch
  runs of bench loop at tt / ss / ff on commit ecd1545 with that path: every row met, decay
  ratio 0.858 / 0.811 / 1.052 as on the block runs, about 5.5 CPU-minutes saved a sign-off).
  Each bench measures what it needs itself and benches share no results, so the loop keeps its
  own block runs at trim code 16.
- **The pump's operating point at ff did not converge** (CI run 6, commit bb0b659, bench loop at
  ff, the first with the switched-capacitor reference): the small deck that starts each pump
  (out held at 0.376 V, ib fed 8.49 uA) stopped at ngspice's default 100 dc iterations, with
  gmin and source stepping failing too; out at 0.370 V converged. Fix: operating-point decks
  allow 1000 iterations (the same deck then converged); tt and ss had locked in that run.

## Margin sweeps (make wires2x, make crossings)
- **A single wire_k 2 run wrote no log and no record** (`make build/wires2x/logic.tt.run`).
  Cause: only the wires2x target made build/wires2x. Fix: each run's rule makes the folder.

## range (the oscillator and regulator bench)
- **The prescaler failed at 1.2 x the top in every run** (bench range, tt and tt wire_k 2,
  schematic): 57 rises of ck counted for 56 input cycles. Cause: under uic the kit buffer's
  output toggles once in its first 5 ps, before the first input edge at 0.1 ns; the new check
  that the driver passed every input rise counted that toggle. Fix: ck's rises are counted from
  50 ps on (half the time before the first input edge); a test holds a start-up toggle and a lost first and last rise.
- **Band drift (review case C2) misses with doubled wires at ss** (bench range, ss wire_k 2,
  schematic): band_drift_margin_pct -6.0 %; for 275 MHz the search keeps band 7 at either
  temperature, and it tops out at 4.16 GHz at 105 C and 4.14 GHz at 0 C, below 4.4 GHz. With
  plain wires ss keeps 3.0 % (275 MHz: band 7, kept at 0 C, starts at 4.27 GHz at 105 C), tt
  12.7 %. Cause: the fastest band's top at ss with doubled wires, the same shortfall as
  fmax_wire2x. Fix: the band plan's rework in dstage (section ghalf); these figures are from the
  old delay line.

## flow (the logic through the stock OpenROAD flow)
- **The bench ran 14 minutes where a few were asked** (bench flow, one router thread): detailed
  routing took 8.6 of them, about 3 minutes an iteration, from 250-290 violations on
  M1-M3 after the first (pin access on the kit's M1/M2). Tried: core utilisation 30 % against
  40 % (the whole flow 8.8 against 12.3 minutes at two threads), one site of padding around each cell (at
  30 %) and two (at 25 %): the first iteration as long, 286 violations each. Kept: 30 % and
  density 0.45, one thread as signoff allots; not mended.
- **openroad crashed (signal 11) in the corners report**: a path end from find_timing_paths
  was read after a later search had freed it. Fix: each path's slack, span and pins are taken
  at once.
- **Routing on M2-M5 only was no faster** (run flowcost_m5, beside flowcost_nopa under the
  same load): MAX_ROUTING_LAYER M5 left 286 violations after the first iteration against 252
  on M2-M7, and the two full iterations took as long (87 and 93 s against 86 and 93 s). Kept:
  M7.
- **One tie cell for all the flops' constant pins was no faster** (run flowcost_tie, beside
  flowcost_u20): SKIP_REPAIR_TIE_FANOUT 1 drops 190 tie cells (1366 cells placed against
  1553), but the one constant net spans the die; 264 violations after the first iteration and
  the route's iterations no shorter (detailed routing 311 s against 292 s for flowcost_u20).
  Kept: one tie cell beside each load.
- **A larger die (core utilisation 20 %) was no faster** (run flowcost_u20): at the same
  placement density the cells sit as close as at 30 %; 291 violations after the first
  iteration, 21 after the second. Kept: 30 %.
- **A denser placement (density 0.60) routed slower** (run flowcost_d60, beside flowcost_d40):
  267 violations after the first routing pass against 220 at 0.40, detailed routing 214 s
  against 193 s. Kept: 0.40.
- **Density 0.38 gained nothing over 0.40** (run flowcost_d38): 223 violations after the first
  routing pass against 220, the route's passes as long within the load's spread. Kept: 0.40.

## Devices the kit can draw (every gate at 20 nm, junctions from nfin)
Runs on schematic transistors with junctions (ASEJ/ADEJ/PSEJ/PDEJ from nfin); folders are the
work runs named, not committed.
- **Junction areas in the symbol's format came out empty** (xschem 3.4.7): a token such as
  `@nfin*@sj` is read as one attribute name up to the next space, so `{@nfin*...}` and
  `'@nfin*...'` both netlisted as `asej='`. Fix: the format is a `tcleval()` whose
  `[expr @nfin * @sj * 238 ]e-18` has spaces around each token.
- **A ring with junctions ran 1.55 times slower** (11 inverters of 3 fins, ss, hand deck: 105.0
  against 67.6 ps). Cause: about 0.04 fF per fin and terminal, mostly sidewall, against the
  gates' own few tenths of a fF. The band plan below follows from it.
- **The line drawn as it was, four stages, reached 3.7 GHz at ss with doubled wires with no band
  load at all** (ghalf, ss, wire_k 2; the anchor is 4.7). Fix: two stages (five inversions in
  the ring) and the flip-flop's drivers at 16/11 and 12 fins, 6.2 GHz unloaded.
- **Band loads as 20 nm MOS capacitors on the plate nets switched 1.8 : 1** (0.41 against 0.23
  fF per 10 fins at tt): a 20 nm gate's fringe and overlap do not move with bias. With 17-gate
  stacks (3.5 : 1) the best plan gave 4.55 GHz at ss with doubled wires and 3.99 GHz at ff at
  vlo: both anchors missed. Fix: each band load is a pmos switch (gate on its b net, on at 0)
  into a 20 nm nmos capacitor, about 11 capacitor fins a switch fin; fewer switch fins left the
  slowest band at ff at 3.73-3.90 GHz (switch resistance).
- **The line gain fell with band** (g 1.2 /V in band 6 at ss, 2.1 /V in band 0 at ff): loop gain
  0.25-0.50 and a band drift at ss of 2.6 %. Fix: a fixed fall-only load in each stage (3-fin
  pmos from vss into 30 fins) and scref's C_ref at 65.5 fF (70 fF gave K 0.536 at ff; 67 fF 0.517, 0.6 % inside the 0.52 row).
- **Band capacitors of 50/100/300 fins put 4 GHz in a 1.27 step** (bench model, tt: band centres
  at vmid 3.57 and 4.54 GHz, the others 1.07-1.16 apart): the band kept for 250 MHz started lock
  328 ps off, and its first compare, with no feedback edge while armed, pumped vctrl 38 mV past
  vhi (the model's vctrl_in_span, 12 failures). Fix: binary capacitors, 60/120/240 fins (b2
  alone had set the slowest band at ff under 3.4 GHz; with them 3.13 GHz).
- **The line's start latency exceeds a's high phase by about 4 ps** (L - H2, bench range, tt /
  ss / ff, 4.1 / 3.8 / 4.4 ps; budget 1 ps; it was 0.3-0.5 ps). After a stop the first starved
  fall starts from the full vreg, while running the loaded out reaches about 0.53 V; the
  flip-flop's N2 barely moves it, an 18-fin inverter pmos brought it from 11 to 4 ps. Not
  mended: the NAND/AND flip-flop replaces lsff next (pending `lsff_flipflop`, `line_start`).
- **The pump's stacks without resizing oscillated at vhi** (bench cp, tt; the preset buffer at
  about 0 degrees at 1.16 GHz, +-8 mV, settling 15 ns). Cause: the inner nodes' poles. Tried: a
  four-gate input pair (kicked vp by 22-36 mV against 14, through the regulator's taps: 9.8 ns
  at tt), 12 kohm loads with a 1.6 or 2 times output (9-10 ns), two-gate output mirrors (11.4
  ns at ff: static error -1.6 mV plus the taps' shift), 12 kohm with 1.6 times (ss starved
  the second stage). Kept: a two-gate input pair of 256 fins (offset sigma 1.4 -> about 2 mV),
  10 kohm loads, four-gate output mirrors of 2.4 times, an 8-fin sense gate: 4.10 / 4.89 /
  3.92 ns at tt / ss / ff, against the 3 ns budget (main with junctions alone 4.82 / 2.99 /
  6.20). Pending `cp_preset_settle`.
- **The detector's reset width with junctions, 38.7 / 56.0 ps at tt / ss** (bench pfd; budget
  20-30 ps). Reset path resized (the up-dn stack and the reset pull-up 4 fins, y reset 3, qb 4,
  pull-downs 4): 29.0 / 41.6 / 21.6 ps at tt / ss / ff. The reset loop's ss/ff delay ratio is
  1.92, where 20-30 ps at every corner needs at most 1.5; no gate loop fits. Pending
  `pfd_t_rst`.
- **A faster reset broke the window flags at ss** (early set at +15 ps after a -13 ps compare,
  once both): the flag clock was high 31.8 ps, too short for the slave latch. Fix: ck0's
  pull-ups as two-gate stacks (38.7 ps).
- **The trim node settled slowly with 2-fin clock pull-ups** (bench pfd: code 16 repeated 0.19
  ps apart at tt, 0.85 ps at ss; fb to ckf 48.7 ps after a 110 ps gap, 61.3 ps after 450 ps).
  Fix: 6-fin pull-ups; 0.04 / 0.26 / 0.01 ps.
- **A 40-fin window capacitor at 20 nm gave a 14 ps window** (bench pfd, tt): a 20 nm finger has
  more fixed capacitance a fin. Fix: 26 fins.
- **The comparator's pair as a plain stack under the tail failed the 2 mV decisions** (bench
  cmp, tt; 60 x 10, 48 x 12 and 24 x 25 fins x gates): between strobes the stacks' inner nodes
  charged back and coupled 0.25-0.37 uA into inn (2.5-3.7 mV through the bench's source), kick
  3-4.3 fC. Tried: a 1.35 pF hold capacitor (13.5 ns time constant), precharging sc, switches
  above the pair (no gain before the latch: sigma 5.6-13 mV), a larger latch (6.06 mV at ss).
  Kept: eighteen 32-fin gates a side, an always-on 1-fin trickle holding the inner nodes, and
  clock-switched 96-fin gates on the inputs that give back the strobe's kick: sigma 2.19 /
  3.34 / 2.11 mV at tt / ss / ff (budget 2.5; pending `cmp_sigma_ss`), decisions 545 / 662 /
  435 ps at +10 mV (296 before).
- **The 20 nm comparator decided after the benches read it** (spe read 390 ps after the
  strobe; the model's block run 0.3 ns): the model's offset search ended at its bound. Fix: both
  read 1.3 ns after the strobe; the logic reads it a reference cycle later.
- **The regulator's deck in bench supply needed source stepping, then failed to parse** (tt):
  with the two-gate input pair the operating point converged only by source stepping
  (listing each stack's lower gate first fixed it), and ngspice's notes on stderr landed inside
  a printed line on stdout (both through one pipe, stdout block-buffered). Fix: simrun reads the
  two apart, stdout first; a test prints a note in the middle of a line.
- **Bench spe's cal cycles ended while the pump still switched** (spe, tt, the first cal cycle:
  up and dn at 0.26 V at the window's idle tail, 470 ps): the detector's latency grew from 59 to
  79 ps and the pulses end 240 ps after the reference fall. Fix: the window runs 400 ps after
  the fall at tt and ff, 500 ps at ss.
- **Bench spe's normal runs lost a's toggles** (spe, tt): its stand-in last stage, in band 3 at
  vmid, falls in about 80 ps (starved) and rises in 10, so from a buffer's square wave it left
  d2 low for 32 ps at 75 ps toggles and a missed them; two real stages in series shrank the cal
  cycles' single pulse instead. Fix: the stand-in stage in the fastest band (no band load), and
  the early toggles at 100 ps.
- **The noise estimate's free-running decks found no operating point** (bench model, tt, trouble
  at a band capacitor's thermal node): a switched-off band capacitor's gate floats. Fix: those
  decks shunt every node with 10 Gohm (55 pA at vreg).
- **The noise estimate found no edge after a kick's settling** (bench model, tt): a starved fall
  of about 80 ps holds no other ring edge, and kicks 80 or 100 ps apart left windows of 35-55 ps.
  Fix: kicks at least 140 ps apart.
- **The noise estimate's linearity check failed** (bench model: 32.6 % at tt against the pooled
  ISF of both stage outputs, whose duties are now 0.30 and 0.56). Checked against a full kick at
  the half kick's own node and phase: 10.4 % at tt and 27.2 % at ff (27.6 % with 0.5 ps steps, so
  not the step), 0 failures at ss; the half kicks read 1-27 % below the full ones. Not mended:
  bench model then reports no rj at that corner (pending `clockmult:spec:rj`).
- **The range bench's pump current read -3.1 / +7.6 uA** (range, tt, 275 MHz; also at ff): the
  operating point that its deck found with the reference running starved both mirrors. Fix: the
  pump's nodes held at its own operating point (freerun.cp_start) for the deck's.
- **The model's pump read half its up current at ff** (bench model's block run: up 20.8 uA, down
  39.5 uA): the 300 ps pulses began 0.1 ns after a start from the operating point under uic,
  while the up source's nodes still settled. The model then took an 18.7 ps detector offset,
  beyond the trim's reach, and did not lock at 225 MHz, and the loop bench's decay ratio read
  0.46. Fix: the pulses 1.5 ns after the start (41.4 / 39.0 uA at ff).

## The pump's steering, the counter's load copy and the trimmed loop (after the 20 nm redraw)

- **The pump's two steering pairs were wired unlike** (design-review U2; bench spe at tt, code 16:
  offset -9.9 ps, -10.4 at ss): the up source's output switch ran on the detector's delayed
  complement upb and its dump on up, the down source's the other way round, so the up source was
  cut off for upb's 12-13 ps at each pulse's start and dumped the charge it had stored into out
  (0.38 fC at coincident pins). Bench cp had read 0.008 fC, since it drove the four pins from
  separate inverters with coincident edges. Fix: the pump makes its own drives, alike on both
  sources: a first inverter from up (and from dn), the output switch on it, the dump switch one
  gate later, so that no source is cut off into out. Bench cp reads its net charge on a pump
  driven by a detector: -0.004 / +0.014 / -0.019 fC at tt / ss / ff.
- **With the steering alike the untrimmed offset still read +2.1 / +3.6 / +0.7 ps** (a private
  copy of spe's search and zero runs, tt / ss / ff), and resizing the pump's new drivers moved it
  by under 1 ps either way (first inverter 3, 6 and 12 fins: +2.8 / +2.1 / +3.3 ps at tt). The
  rest was the detector's sides: the ref side carried a 1 fF x kc capacitor as its copy of the
  arming counter's clock load, an estimate, and the offset moved 3.4 ps per fF of it at tt and
  5.2 at ss (0.5 fF: +0.27 / +0.53 ps). Fix: the copy made of the counter's own kind of load, its
  four flops' clock gates as MOS capacitors (subckt `ckrep` in spice/clockmult.spice, used by the
  top, bench spe and run 1's counter stand-in): +1.84 / +1.68 / +1.57 ps, flat over the corners.
- **The pump's new drivers left the detector's dn unloaded, and its early window moved to 0 ps**
  (bench model's detector sweep at tt, ss and ff: early set at -3 ps; the model's early flag
  then sat 1.3-1.9 ps from its lock point): the logic bench's cold starts at ff did not lock
  (5 failures on parameter sets regenerated with those cells). Fix: the down side's drive from dn
  through its own first inverter, as the up side's from up (the detector's up and dn load
  alike): early at -4.5 ps at every corner, late at +9.1 / +11.1 / +7.0 ps, and the logic bench
  at 0 failures on the regenerated sets. Offset at the pins +1.59 / +0.92 / +1.22 ps.
- **reach_ends at ss found a loop locked at the early window's edge** (logic bench on the sets
  before the pump's steering: locked e -1.3 ps against an early window at -1.25 ps from the
  charge's zero; one flagged cycle in ten, so 32 clean cycles never came and the acquisition
  time-out recalibrated without end). A lock rule that tolerates sparse flags was tried and
  withdrawn: it declares lock while the detector flags an error beyond its window. The cause was
  the pump's offset, which put the charge's zero 7.8 ps from the flags' centre (doc/pfd.md); with
  the steering alike the case passes under the rule of 32 clean cycles.
- **reach_ends at ff: a top-band start over 1/16 slow lost its 8th edge** (logic bench, ff set:
  the detector held UP for 757 ps and threw vctrl from 0.369 to 0.577 V, past vhi 0.501 V). Fix:
  band 7, found reachable only towards vhi by the end-band check, starts the loop at vhi, its
  fast side (rtl/cmu_band.sv).
- **The cal mux's y gate at twice x left the trimmed loop off its null** (bench loop with the
  cal-mode search, tt and ss, the 20 nm cells): the trim nulls cal mode, and the loop then locks
  at the cal path less the normal one; with y at 10 fins and x at 5 the locked e sat at -1.9 ps
  at tt and -3.2 / -3.8 ps at ss. The 5 + 10 sizing had been chosen on the cells before the
  redraw, where it brought normal minus cal to 0.32 ps. Fix: y as x, 5 fins: run 2's e settles
  to +0.45 / +0.35 ps at tt and +0.11 / -0.22 ps at ss by cycle 7.
- **The loop's reference step by kit gates moved the reference's duty** (bench loop, tt): the
  step of the rising edges made by kit gates on the reference driver's supply added their rise
  and fall delays, 3.1 ps, to the reference's high time. Fix: a selector between the reference
  and its stepped copy ahead of the reference buffer.
- **The loop's cal-mode search at 2 ps steps** (bench loop, tt): a trial's charge moved 0.6 of a
  code's step between runs. Fix: the search at bench spe's 1 ps step.
- **Run 2 settling for a fixed count** (design-review U9) was replaced by one transient that
  settles until |e| <= 1.5 ps and the move is under 0.3 ps a cycle, bounded by a count; at a
  bound of 7 cycles the rule held at cycle 7 at tt and ss, with no room, so the bound is 10.
- **The deck's e against the record's within 5 fs failed both runs** (bench loop, tt and ss):
  a measure result in the deck carries seven digits, 10 fs at times under 100 ns, so the deck's
  edge times and the vectors' part by more than 5 fs. Fix: 20 fs.
- **Bench spe's cal cycles at 590 ps carried the earlier trials' charge** (tt): the search ended
  two codes off. Fix: cal cycles at the reference's own period and duty.
- **At vlo the starved stand-in stage dropped 100 ps half periods at ss** (bench spe). Fix: a
  toggles at 4 GHz throughout.
- **A read-out ending at its last measure** failed when the measure's edge fell on the run's end;
  every path run goes 20 ps past its last measure.
- **Bench spe's vlo and vhi runs put a floating node on the preset selector** (bench spe, tt, ss,
  ff): the selector's pins were written as `{vdd}`, which on a subcircuit's pin is a node of that
  name, not the supply. At vlo the floating gate happened to settle; at vhi ngspice found no
  operating point at any corner ("timestep too small" at the regulator's enable). Fix: the pins
  are the vdd net; a test reads the selector's pins from the deck at each level.
- **The comparator's threshold outside +-12 mV** (bench spe at ff, spe_mm at tt; design-review U6):
  the 20 nm comparator's offset and hysteresis put the read-out's threshold beyond its window.
  Fix: inverters before a NOR latch and a three-gate latch stack, no hysteresis (doc/cmp.md).
- **Bench spe_mm's trim search took seven runs on a seed at code 1** (one code a run). Fix: each
  trial after the first placed by the secant of the charges run so far.
- **The noise estimate's half-kick check read 10.4 / 27.2 % at tt / ff** (design-review U7): the
  kicks were one size on every node. Fix: each node's kick sized from its own charge swing, and
  the check passes at every corner (bench model on the merged cells: linearity 0.49 / 0.17 /
  1.42 % at tt / ss / ff against 10 %).
- **The noise decks' halves ran lighter than the top level's** (bench model, tt: 217 ps against
  251 ps at the lock point): a and gi carried the level-up alone. Fix: each half loaded as the
  top level loads it, its wires and cal muxes included.
- **The twin run stopped at tt in band 3 on a time step too small** at 1 ps steps (its rerun cost
  54 s). Fix: 0.9 ps steps.
- **Bench noise's first lock-point guess left the twin at 226 ps at ff**: the band was chosen on
  unloaded halves. Fix: the band chosen on loaded halves and vctrl one step nearer.
- **The decay ratio at ff fell to 0.746** (bench loop, ff, at the trimmed codes; the row asks
  0.8-1.25 and CI run 7 had met it): the model's loop gain per cycle read 0.40-0.42 against the
  transistors' 0.52-0.53. The model's restarted law was one exponential per band, fitted over
  both of band 0's lock points (225 and 250 MHz, about 0.1 V apart): g 1.92 /V, where the loop's
  restart fit at the 250 MHz lock point reads 2.21 /V. Fix: a curvature term per band (HR_Bb),
  fitted at the lock points and 25 mV past them: 0.877 / 0.937 / 0.861 at tt / ss / ff. The
  pump's block run still reads the down current 13 % under the loop's own figure at ff (36.5
  against 42.1 uA; a 300 ps pulse's slope against the pump held at its operating point), which
  the lower half's ratio carries; not looked into further.
- **The model bench at ff stopped on a time that did not increase** (make model-params after the
  law's change: noise_kicks.txt, a step under 1e-18 s at a kick, printed equal at ngspice's
  10 digits). Fix: the noise decks write 16 digits; the reader still refuses a time that does
  not increase.
- **The sign-off's cost went over its budget** (CI run 9, 95a286a: 247.5 CPU-minutes against 180,
  bench loop 36-37 min a corner against 30). Cause: each bench now runs what it needs itself,
  the loop and the model each their own cal-mode search on transistors (about 5 min a corner
  each), run 2 settles to its rule, spe reads vlo and vhi too, and spe_mm's 20 seeds run their
  own search. Not cut yet (signoff/pending, signoff_cost).
- **Bench model passed its 20 min time-out at tt on a slower machine** (make model-params, three
  at once: the noise estimate still running at 20 min; bench range then took 11.3-13.0 min a
  corner against 6.5-7.2 in CI run 9). Cause: the benches' time-outs sat just above CI run 9's
  times. Fix: time-outs raised (loop and spe_mm 120, model 45 min) and six benches at once; CI
  run 10 then ended in 105 min, the loop 60.1-62.9 min a corner. The cost itself stays open.
