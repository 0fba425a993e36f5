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
  output's pulse (t_rst) against a fixed delay, and the two scale apart. Open: sample at the
  start of the reset instead.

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

## ldo
- **The bench's operating point failed with vreg-powered kit inverters as load** while en was
  low (their nodes held only by the 1 Tohm shunt). Fix: the switching load is a gated 4 GHz
  pulse current.
- **Discharge far slower than intended**: a 2-fin discharge device sinks about 0.1 mA, so 1 nF
  takes microseconds. Fix: 8 fins, and the real rate stated (about 2 us to near 0).
- **A 400-fin pass device started up in 105 ns at ss** (budget 128 ns, too little margin).
  Fix: 480 fins (83 ns at ss).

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
- **The phase integrator of the behavioural half ran away at the operating point** (8e9 V on a
  1 pF node: with g high at t = 0, a current source charged a capacitor with no DC path but
  the 1 Tohm shunt). Fix: the integrator is held at zero at the operating point.
