# cp: charge pump, and vpsel: its preset level

Leaf `cells/cp/cp.sch`, ports `up dn upb dnb en preset vp ib out vdd vss` (vdd domain); its
current comes from leaf `cells/scref/scref.sch`, ports `ref en ib_u ib_l vdd vss`, one for both
pumps. Leaf `cells/vpsel/vpsel.sch`, ports
`vlo vmid vhi prelo prehi vp vdd vss`: 12 transistors, two transmission-gate muxes
(vp = vhi when prehi, else vlo when prelo, else vmid).

- Reference (scref, architecture 5.4): C1 (65.5 fF x kc) fills to vdd while ref is high and
  empties into node x while ref is low, on non-overlapping phases made from ref; an amplifier
  holds x at vdd / 2 by driving a 10-fin reference sink, so the sink carries C1 vdd/2 fref. Each
  pump has its own 16-fin cascoded copy (1.6 times), behind two 20 kohm / 500 fF stages, with
  400 fF on the amplifier's output; the cascodes hold the reference sink and both copies at one
  drain voltage. A copy's current ib enters the pump's own 10-fin diode N3 (two 20 nm gates in
  series, as every mirror of it), which the up source mirrors: Icp = 5 ib = 8 C1 vdd/2 fref,
  about 50 uA at 250 MHz. The loop capacitor is 450 fF x kc too, so K = 8 g T Icp / C moves
  with g alone. One pump's pulses move only its own diode node, and reach the other pump only
  through a cascode.
- Both sources run always and are steered: the up source N9 (50 fins, 1 uA/fin, 5 times N3) and
  the down source N14 feed out or the dump node vd. No switch sits in series with a source, so the
  up path is the source and one 24-fin switch in the 0.215 V between vhi and vdd at ss.
- Steering, alike on both sources: the pump makes its own switch drives from the detector's up
  and dn, one first inverter each (N50/N51 on up, N58/N59 on dn, 6 fins: the detector's two
  outputs see the same load, which keeps its window flags centred). The output switch turns on
  first and the dump switch turns off one gate later (N52/N53 into N11, N56/N57 into N13), so at
  a pulse's start the source's current moves from vd to out with both paths briefly open, and is
  never cut off into a node that it then dumps into out; at the pulse's end the output switch
  opens first and the source charges its node for one gate's delay, which then goes to vd. The
  down side's drivers are the up side's scaled to N12's 16 fins (N54-N57, 4 fins). The detector's
  upb and dnb are not used by the pump.
  Before, the up source's output switch was driven by the detector's delayed complement upb and
  its dump by up, while the down source's were driven the other way round: the up source was cut
  off for the 12-13 ps of upb's delay at each pulse's start and dumped the charge it had stored
  into out (0.38 fC at coincident pins, the whole -9.9 ps offset at the flip-flop pins;
  design-review U2).
- Matching: with no pulse both currents meet at vd, and a symmetrical amplifier (N17-N25, both
  input drains on diodes) holds vd at out by setting the down source's gate ng on C1 (1 pF). The
  down current thus equals the up current on the pumping devices, at out's own voltage.
- en low stops the reference (N5, N6), turns the down source off (N16) and keeps ng on C1 (N15).
- Preset: a buffer drives out through N42/N43 only while preset is high: a preamplifier (N28-N31,
  10 kohm loads clamped by N48/N49, gain about 3; input pair 256 fins, stacks of two 20 nm
  gates) and a symmetrical stage with a 2.4-times output, its mirrors stacks of four (N32-N41). The output stage runs only while
  preset; the preamplifier runs with en, so its input pair's charge does not change at release
  and kick vp (vmid): -1.1 mV, against -2.3 mV when it was switched with preset. It reads out
  through its own gate N46/N47, so its input's charge stays off out at release, and it has its
  own bias branch vq, so its switching does not disturb vr. Its tails run at 0.25 uA/fin
  (subthreshold, full current at 0.05 V), which keeps it working with vp at 0.21 V in the cold.
  vp feeds only gates: the regulator's taps (vmid is its sense node) carry no preset current.
- Preset needs en = 1: the buffer's bias comes from the reference.

## Figures (bench `cp`, schematic transistors)

The steering alike (bench cp, `signoff sim signoff/clockmult.toml cp --corner tt,ss,ff`,
one run a corner, on the cells of the merge ed4d631; schematic). Net charge is read on the second
pump, which the bench now drives from a detector (`pfd`) whose ref and fb pins rise together every
4 ns at code 16, armed, in normal mode, so that up, upb, dn and dnb are the detector's own with
their skews; the pump under test keeps its kit-inverter drivers for the currents, the mismatch and
the preset.

| figure | tt | ss | ff |
|---|---|---|---|
| net charge a comparison, coincident detector pins (fC) | -0.004 | +0.014 | -0.019 |
| its phase equivalent, qnet / Icp (ps) | -0.08 | +0.27 | -0.49 |
| up / down current at vmid (uA) | 46.43 / 46.40 | 52.81 / 52.75 | 39.73 / 39.76 |
| up - down at vlo / vmid / vhi (%) | -0.24 / 0.06 / -0.10 | -0.07 / 0.10 / 0.08 | 0.55 / -0.08 / 0.15 |
| preset error at vlo / vmid / vhi (mV) | 0.52 / -0.09 / -0.58 | 1.17 / 0.39 / -0.37 | 0.08 / -0.71 / -1.47 |
| preset settling to 2 mV, worst level (ns) | **4.26** | **5.04** | **4.12** |
| leakage (nA) | 0.12 | 0.12 | 0.03 |
| supply power of one pump, pumping (uW) | 77.6 | 83.4 | 71.3 |

With the old steering the same pfd-driven reading is 0.38 fC at tt (design-review U2, a run of
bench spe's deck read with its slope); the kit-inverter drivers with coincident edges had read
0.008 fC there. The preset still misses its 3 ns (pending `cp_preset_settle`, unchanged by the
steering). Untrimmed offset at the flip-flop pins, at code 16 and vmid, with these cells: see
doc/spe.md (bench spe's `offset_ps`).

## Earlier figures (bench `cp`, schematic transistors)


On 20 nm gates with junctions (bench cp, one run a corner; the last column is the pump before
the stacks, with junctions, in the same bench):

| figure | tt | ss | ff | before the stacks: tt / ss / ff |
|---|---|---|---|---|
| up - down at vlo / vmid / vhi (%) | -0.21 / -0.03 / -0.35 | 0.01 / 0.04 / 0.07 | 0.48 / -0.16 / 0.38 | 0.16 / 0.17 / 0.26 worst |
| net charge, 25 ps up and dn together (fC) | 0.017 | 0.028 | 0.003 | 0.021 / 0.035 / -0.000 |
| leakage (nA) | 0.16 | 0.08 | 0.20 | 0.10 / 0.04 / 0.08 |
| up current at vmid (uA) | 49.5 | 56.1 | 42.3 | 49.8 / 56.5 / 42.3 |
| preset error at vlo / vmid / vhi (mV) | 0.48 / -0.12 / -0.70 | 1.17 / 0.36 / -0.43 | -0.01 / -0.75 / -1.55 | 0.51 / 0.06 / 0.07 at tt |
| preset settling to 2 mV, worst level (ns) | **4.10** | **4.89** | **3.92** | 4.82 / 2.99 / 6.20 |

The preset misses its 3 ns at every corner, as the pump before the stacks did at tt and ff once
it had junctions: the buffer's loop rang (phase margin 7-26 degrees) and, drawn as stacks, its
second poles (the stacks' inner nodes, the preamplifier's load) left it none. The output is now
2.4 times, which slews out at 96 uA; 3 times with 12 kohm kept 11 degrees at ff.

With the switched-capacitor reference (bench cp at each corner alone, one run each, on the
merged cells; reference at 250 MHz):

| figure | tt | ss | ff |
|---|---|---|---|
| up - down at vlo / vmid / vhi | 0.09 / -0.12 / -0.16 % | 0.18 / 0.06 / 0.05 % | 0.08 / -0.47 / -0.81 % |
| net charge, 25 ps up and dn together | 0.0078 fC | 0.030 fC | -0.015 fC |
| leakage | 0.081 nA | 0.024 nA | 0.036 nA |
| up current at vmid | 50.0 uA | 57.0 uA | 42.7 uA |
| preset settling to 2 mV, worst level | 2.18 ns | 2.08 ns | 2.25 ns |

The table below is the resistor-referenced pump's (before the switched-capacitor reference);
its crossings columns were not run again.

The bench holds the regulator (`ldo`, with a 0.35 mA line load), `vpsel`, the pump under test and
the other half's pump as vp's second load; vlo, vmid and vhi are the regulator's at that corner.
Each pump's out carries 450 fF * kc (600 fF in the older table), 2 fF of line gates and 4 units of wire.

| figure | tt 0.7 V 25 C | ss 0.665 V 105 C | ff 0.735 V 0 C | ss 0.665 V 0 C | ff 0.665 V 105 C |
|---|---|---|---|---|---|
| vlo / vmid / vhi (V) | 0.225 / 0.350 / 0.475 | 0.213 / 0.332 / 0.450 | 0.236 / 0.368 / 0.499 | 0.213 / 0.332 / 0.450 | 0.214 / 0.333 / 0.452 |
| up at vlo / vmid / vhi (uA) | 50.77 / 49.67 / 47.55 | 40.18 / 39.23 / 37.19 | 64.29 / 62.68 / 60.04 | 43.23 / 42.54 / 40.82 | 56.98 / 55.42 / 52.56 |
| down at vlo / vmid / vhi (uA) | 50.74 / 49.71 / 47.67 | 40.16 / 39.20 / 37.23 | 64.08 / 62.98 / 60.59 | 43.19 / 42.53 / 40.76 | 56.87 / 55.48 / 52.69 |
| mismatch at vlo / vmid / vhi (%) | 0.07 / -0.07 / -0.26 | 0.05 / 0.06 / -0.10 | 0.31 / -0.47 / -0.92 | 0.10 / 0.03 / 0.15 | 0.19 / -0.11 / -0.26 |
| net charge, 25 ps up and dn together (fC a cycle) | 0.0067 | 0.0131 | -0.0084 | 0.0229 | 0.0099 |
| its static phase error equivalent (ps) | 0.13 | 0.33 | -0.13 | 0.54 | 0.18 |
| leakage, out drift with no pulse (nA) | 0.07 | 0.02 | 0.05 | 0.02 | 1.3 |
| supply power of one pump, pumping (uW) | 78.8 | 59.6 | 105.3 | 62.0 | 85.8 |
| preset error at vlo / vmid / vhi, 0.9 ns after release (mV) | 0.42 / -0.07 / -0.34 | 0.69 / -0.13 / -0.81 | 0.11 / -0.27 / -0.52 | 1.53 / 0.36 / 0.44 | 0.36 / -0.40 / -1.18 |
| preset settling to 2 mV, worst of the three (ns) | 2.63 | 2.81 | 2.22 | **3.67** | 1.73 |

Targets: currents within a few % of 50 uA, mismatch 2 %, leakage 20 nA at 105 C, preset within
2 mV in 3 ns. The last two columns are the crossings, run once outside CI (`signoff sim
signoff/clockmult.toml cp --corner ss --at temp=0`, and `--corner ff --at vdd=0.665 --at
temp=105`). Mismatch and leakage hold their targets in every column, the preset in every column
but ss/0 C, where the vhi preset takes 3.67 ns (2.36 ns with the 128-fin input pair: the larger
pair that halves the preset's offset under mismatch, below, costs it); the currents are within a
few % of 50 uA at tt only (see the limits: they follow C1 vdd fref). The two pumps draw about 0.16 mW at
tt (0.1 mW before the preamplifier ran with en).

How the bench measures:
- up: the slope of out over +-0.15 ns around its crossing of the level, during a 0.8 ns up pulse
  that starts below the level; the capacitance is 450 fF * kc + 2 fF + wire + 1.3 fF of the
  cell's own (an ac run of the cell at tt, ss and ff: 1.26-1.41 fF).
- up - down: two pulses with up and dn together, 1.2 ns and 0.2 ns, taken just after the preset;
  the difference of their charges over 1 ns cancels the edges. down = up - (up - down), at the
  level itself; mismatch = (up - down) over their mean.
- One-sided pulses are not used for the down current: each swings vd to a rail and moves ng, so a
  second pulse measures a disturbed current (seen: 2.5-8 % apparent mismatch).
- leakage: 9 ns of drift, which resolves about 0.05 nA at tt. An operating-point check with out
  held (scratch deck) gives 1.5-1.7 nA at ss and 4.2-5.0 nA at ff/0.665 V/105 C, at vlo to vhi.
- 5 ps maximum step, trap. The tt run with 2.5 ps moves every current by at most 0.02 uA, the
  mismatch by 0.04 %, the preset figures by 0.01 mV and 0.001 ns, and the net charge by 0.005 fC
  (0.1 ps); 10 ps steps collapse in a kit inverter at tt. About 90 s a corner on this machine.

## Mismatch (scratch run, not a bench)

Ten seeds at tt, each transistor of the pump under test given delvtrand with sigma
18 mV * sqrt(60 nm / (nfin * l)): preset error sigma 3.0, 3.1 and 3.2 mV at vlo, vmid and vhi;
up - down sigma 0.48 uA at vlo and 0.33 uA at vhi (1.0 and 0.7 %).
The preset error goes straight into the trim: with 600 fF, 50 uA and 32 compared cycles, 3 mV is
about 1 ps of trim error. A 256-fin preamplifier input at 40 nm gave 2.3 mV but 4.1 ns settling
at ss/0 C. The pump's own up - down is inside the trim.

Twenty seeds at tt in the read-out deck of bench spe (pump, regulator, vpsel, comparator, every
transistor mismatched; out read while preset, scratch runs): out sat 4.13 mV sigma from vp with
the 128-fin pair at 40 nm, 2.23 mV with 512 fins at 40 nm (and the second stage's mirrors at
80 nm), 2.6 mV with the pair at 256 fins, 80 nm and the preamplifier on with en, as built: of it
the pair 1.7 mV and the second stage 1.6 mV (each alone over the same seeds). The release itself
moves out by under 0.1 mV. The built pair settles in 3.67 ns at ss/0 C (above).

## Limits, and what was not run

- Icp follows C1 vdd fref: 50.0 / 57.0 / 42.7 uA at vmid at tt / ss / ff at 250 MHz (bench cp;
  vdd and kc move it, kr does not), and K in the lock band 0.43-0.47 / 0.29-0.36 / 0.47-0.50
  over 225-275 MHz (bench range), where the resistor-referenced pump gave 0.40-0.52 / 0.19-0.28
  / 0.63-0.82. What still spreads K is the line's gain g (1.4-1.7 /V at ss, 2.0-2.1 at ff).
- The reference settles in about 130 ns at ff and 300 ns at ss after en; bench cp starts its
  schedule 300 ns later for it, and the other decks start the reference from its settled state
  at the corner and fref (freerun.scref_state). The noise decks feed each pump an ideal sink of
  the measured current, so the reference's own noise is not in the rj estimate.
- The up current falls about 4 % from vmid to vhi (the source near 0.19 V) and the down current
  mirrors it through the matching loop: 2-5 % from vmid at every corner.
- After a preset that changes the level by 0.12-0.25 V the matching loop needs 10-15 ns (scratch
  runs; the bench holds each preset 15 ns); from a discharged C1 (first power-up) 0.1-0.2 us.
- A one-sided pulse longer than about 40 ps swings vd to a rail, and the amplifier then moves ng
  by about 2.5 mV a ns (its current over C1), some 2 % of the down current a ns (estimate); in
  lock the pulses overlap and vd floats.
- With en = 0 after pumping, xu and vd float near vdd and leak about 50 nA into out (scratch run
  at ss).
- While preset, the buffer adds about 0.14 mA a pump at tt (0.12 at ss, 0.18 at ff; scratch
  runs of the bench to 60 ns, before the preamplifier ran with en); its preamplifier's 40 uA now
  flows whenever en is high (bench cp, pumping: 27.6 uW more a pump at tt).
- Not run: the pump inside the whole loop at ss since this change; the seeded run as a bench; the
  crossings with kc 0.8 at ss and 1.2 at ff; doubled wire loads.
