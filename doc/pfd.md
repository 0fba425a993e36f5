# pfd: armed tri-state phase detector

**On 20 nm gates with junctions** (bench pfd, schematic, tt / ss / ff, the cell of this commit;
work runs, not committed). Trim capacitors 6/12/24/48/96 fins at 20 nm (a 6-fin unit, exactly
binary), half units 3 fins, window capacitors 26 fins; the arm inverter, the qb keepers and
ck0's pull-ups two-gate stacks; the reset path (up-dn stack and reset pull-up 4 fins, y reset 3,
qb 4, pull-downs 4) and the clock buffers' pull-ups (6 fins) resized for the junctions; arm delay
2.7 fF. 174 transistors.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| reset width t_rst | 29.0 ps | 41.6 ps | 21.6 ps | 20-30 ps (missed at ss: pending `pfd_t_rst`) |
| trim LSB, worst / least step | 1.144 ps, 1.17 / 1.13 | 1.213 ps, 1.23 / 1.19 | 1.149 ps, 1.17 / 1.12 | monotonic |
| trim reach, code 0 / 31 | -18.3 / +17.1 ps | -19.5 / +18.1 ps | -18.4 / +17.2 ps | covers the offset |
| window: late from / early from | +8 / -10 ps | +10 / -12 ps | +6 / -8 ps | 7-13 ps |
| cal offset | 0.61 ps | 0.66 ps | 0.61 ps | |
| power | 42.6 uW | 38.2 uW | 50.1 uW | |

The reset loop's delay moves 1.92 times from ff to ss; 20-30 ps at every corner needs at most
1.5, which no plain gate loop gives (doc/failures.md). At ss the flags now change 166-187 ps
after the reference edge; the bench's hold windows open at 150 ps, so its held-flag figures at
ss read the change itself (read from 200 ps: early 0.9986, late 0.0035). The text below
describes the cell before the 20 nm redraw (56 nm units, 168 transistors).

Leaf `cells/pfd/pfd.sch`, ports `ref fb arm rst cal trim4 trim3 trim2 trim1 trim0 up dn upb dnb
late early vdd vss` (vdd domain), as planned. 168 transistors, one capacitor (the arm delay)
and a wire load on every inner net. Its inputs come from the two level-ups of a loop, each behind
a cal mux (`cells/calmux`, below); the cal mux is no longer inside this cell.

- Clock buffers, both sides alike: a (2 fins) drives the trim node, b (3 fins) gives the flop a
  sharp edge whatever the code.
- Trim: offset binary, code 16 = zero, higher code = ref side later. A bank of unit gate
  capacitors (nmos, 2 fins, 56 nm) on the ref side's trim node; a unit is on while its bit line
  is low; bit i is 2^i units with a bit-line inverter of 2^i fins, so every unit has the same
  driver and no node floats. The fb side carries the same bank held at code 16.
- A half unit on each side; the ref side's is off while cal = 1. The search ends at the largest
  code still early (a floor), so this moves its end to the code nearest the null.
- Two matched TSPC-style flops with a sticky set (D = arm | cal | Q); qb keepers and an nq
  precharge leave both dynamic nodes at vdd before every edge, whatever came before.
- arm is delayed inside the cell (1 fin at 40 nm into 2 fF): the arming counter is clocked by fb
  ahead of the clock buffers, and its arm must reach D after the edge that raised it.
- Reset: NAND(up, dn), then NAND(., !rst); rst = 1 clears both flops and both flags.
- cal = 1 forces the fb flop's D high (in cal the counter never arms).
- late / early: sampled as the reset starts. ck = up & dn (a NAND, a 1-fin stage, then ckb and
  ck, one inverter apart); one master-slave flop a flag, its data up (late) or dn (early)
  through a 2-fin inverter into 15 fins of gate cap (56 nm) and a second 2-fin inverter. A flag
  sets when its output led the other by more than W, the data's delay less the clock's. The
  master is open while ck is low, the slave while ck is high; both hold with clocked keepers,
  so a flag holds to the next comparison however long. rst clears the slave through its nor;
  the output inverter (3 fins) hangs on the slave's node. The 1-fin clock stage is there
  on purpose: its wire load slows it at ss about as much as the gate cap slows the data, so W
  stays 8-12 ps at tt, ss and ff. A separate inverter (mx) feeds the slave, so a slave that
  must change does not pull the master while it decides.
- Load of the flags on the outputs: up and dn each drive the clock NAND (1 + 2 fins) and one
  2-fin inverter; upb and dnb drive nothing of the flags (before: 3 fins on up, 5 on upb).

## Figures (bench `pfd`, schematic transistors)

A comparison every 0.5 ns: ref and fb from kit INVx2 cells with 10 ps edges; loads as in the
product (pump switches 1 fF each, flag samplers 0.5 fF). Trim figures: up minus dn, integrated
over each comparison at e = 0, for codes 0 to 31 in order and code 16 again after 31 and 0.
Flags: after the trim codes, at code 16, e = 0, +-5, +-7, +-9, +-11, +-13, +-15, +-20 ps in that
order (each read 150-480 ps after its edge), then 4.5 ns with no edge (a reference period at
225 MHz is 4.44 ns) and e = +20 ps. A flag's threshold is midway between the nearest e where it
is clear and where it is set, so it is known to +-1 ps.

Every figure below is bench `pfd`, schematic transistors, at the corner of its column, with the
flag circuit described above; in brackets, the same bench with the previous flag circuit (pulse
latches), as this page gave them before.

| figure | tt 0.7 V 25 C | ss 0.665 V 105 C | ff 0.735 V 0 C | target |
|---|---|---|---|---|
| trim LSB, (code 31 - code 0)/31 (`trim_lsb_ps`) | 1.055 (1.057) ps | 1.068 (1.061) ps | 1.107 (1.100) ps | ~1 ps |
| worst step, any code to the next (`trim_worst_step_ps`) | 1.083 (1.175) ps | 1.098 (1.083) ps | 1.129 (1.176) ps | within 1 LSB of the next |
| least step (`trim_least_step_ps`) | 1.021 ps | 1.015 ps | 1.074 ps | > 0 |
| largest step error, in LSB (`trim_dnl_lsb`) | 0.03 | 0.05 | 0.03 | |
| reach, code 0 / code 31 against 16 (`trim_lo_ps`, `trim_hi_ps`) | -16.97 / +15.73 ps | -17.25 / +15.85 ps | -17.86 / +16.47 ps | +-16 ps |
| code 16 again after 31 and after 0 (`trim_repeat_16_ps`) | 0.007 ps | 0.021 ps | 0.006 ps | 0 |
| up - dn at e = 0, code 16 (`up_minus_dn_0_ps`) | -0.002 (-0.03) ps | +0.002 (-0.04) ps | -0.003 (+0.03) ps | ~0 |
| cal against normal at e = 0, code 16 (`cal_offset_ps`) | 0.557 ps | 0.572 ps | 0.575 ps | half an LSB, by design |
| transfer slope over +-30 / +-3 ps (`slope_pspps`, `slope_small_pspps`) | 1.014 / 1.043 (1.009 / 1.020) | 1.020 / 1.050 (1.021 / 1.016) | 1.011 / 1.026 (1.009 / 1.030) | 1 |
| reset width at e = 0 (`t_rst_ps`) | 28.8 (27.8) ps | 41.8 (40.6) ps | 21.5 (20.6) ps | 20-30 ps at tt |
| arm 15 ps after fb: dn peak, fraction of vdd (`dn_early_arm_frac`) | 0.002 | 0.002 | 0.003 | 0 |
| arm falling 15 ps after the armed edge: that edge still sets dn (`up_minus_dn_again0_ps`) | -0.22 ps | -0.30 ps | -0.21 ps | ~0 |
| late sets from (`late_from_ps`; clear at / set at) | +8 ps (+7 / +9) (+15) | +10 ps (+9 / +11) (+30) | +8 ps (+7 / +9) (+10) | +W, W 7-13 ps |
| early sets from (`early_from_ps`; clear at / set at) | -10 ps (-9 / -11) (-10) | -12 ps (-11 / -13) (-10) | -8 ps (-7 / -9) (-3) | -W |
| late + early (`window_asym_ps`) | -2 ps | -2 ps | 0 ps | within 3 ps |
| set at e = 0 (`flags_at_0`); both set in one comparison (`flags_both_set`) | 0; 0 | 0; 0 | 0; 0 | 0 |
| the older e list, 0.5 ns apart (-30 ... +30, then 0): set at | <= -10, >= +10 | <= -10, >= +15 | <= -10, >= +10 | |
| early, set at -20 ps, over 4.5 ns with no edge: lowest level, fraction of vdd (`early_held_min_frac`) | 0.9999 | 0.9986 | 1.0000 | held |
| then e = +20 ps: late / early (`late_after_hold_frac`, `early_after_hold_frac`) | 1.000 / 0.000 | 1.000 / 0.000 | 1.000 / 0.000 | 1 / 0 |
| late crosses half vdd after dn's rise, e = +15 (`flag_after_later_rise_ps`); dn's pulse (`later_pulse_ps`) | 32.8 / 27.3 ps | 48.7 / 38.9 ps | 24.3 / 20.4 ps | within the pulse: not met |
| cell supply at 2 comparisons a ns (`pfd_power_uw`) | 29.5 (24.9) uW | 26.2 (22.5) uW | 35.8 (29.6) uW | |

The previous bank (capacitors on switched bottom nodes) stepped 3.09 ps at code 15 -> 16 and
reached +12.0 ps (same bench, tt): the small bits' fixed wire load and unscaled switches made them
weaker per unit, and floating bottom nodes kept the last code (doc/failures.md, pfd).

Arming in the product's loop path (bench `spe`, normal mode, the arming counter clocked by the fb
level-up): arm reaches D 26.6 ps after the flop's 7th clock at tt, 9.0 ps at ff, 55.6 ps at ss
(hold), and 222, 240, 192 ps before its 8th (setup).

At ss the threshold moves with the comparison before by about 2 ps: in the older list early is
set at -10 ps after -15 ps, in the finer sweep clear at -11 ps after +11 ps.

Step halved once, tt: the same netlist in a deck of the flag sweep alone (uncommitted; e = 0,
+-5, +-7 to +-11 ps in 1 ps steps, flags read at each slot's end) gives late clear at +8 and set
at +9 ps, early clear at -9 and set at -10 ps, at 1 ps and at 0.5 ps steps alike.

In the product's path (bench `model`, ss, schematic transistors: the detector driven from the
flip-flop pins through the cal muxes and level-ups, with the pump on up, dn, upb, dnb; its sweep
is -40 -25 -10 -7 -5 -3 3 10 15 20 25 40 ps) early is set at -5 ps and below, clear at -3; late
clear at +10, set at +15 (`pfd_early_e_ps` -4.0, `pfd_late_e_ps` +12.5). There dn - up = e - 1.8
ps, so the window is about 4 ps towards late of the one in bench `pfd` (the pump loads up and dn
unequally). The model reads the flags against its zero, the charge's zero (`PFD_E0` = -7.17 ps,
7.8 ps from up and dn's timing zero): `PFD_WL` = 19.7 ps and `PFD_WE` = -3.1 ps, so the model's
early flag is set at its own lock point and the 225 MHz lock run did not flag lock in 6 us.

Open:
- A flag crosses half vdd 4-10 ps after the later output's pulse ends, not within it: it is
  sampled when ck rises, and ck comes through the slow clock stage that keeps W the same at
  every corner (32.8 ps after dn's rise at tt, against a 27.3 ps pulse). It still changes once
  a comparison, tens of ps after the later edge, and holds to the next.
- The flags add about 1 ps to the reset width (27.8 to 28.8 ps at tt): the NAND and the data
  inverter load up and dn more than the old latches did.
- The window is centred on up and dn's timing; the loop locks at the charge's zero, 7.8 ps away
  in bench `model` at ss (the pump). Until the two agree the model's lock detector sees early
  in lock at ss. Either the pump's offset or the flags' centre must move; neither is done here.
- Convergence: the trim figures at tt with the step halved (0.5 ps): see doc/spe.md.

Not run here: doubled wire loads, the crossings of the specification's ranges, mismatch seeds in
this bench (bench `spe_mm` holds the cell under mismatch).

## calmux (the cal mux, leaf `cells/calmux`)

Ports `x y sel out vreg vdd vss`: out = x while sel = 0, y while sel = 1; two pass gates of 3
fins whose gates swing 0 to vdd (sel buffered on vdd), pmos bodies on vreg. Each loop has two:
the fb side's takes a (x) or, in cal, the other half's gi (y); the ref side's copy has sel tied
low and passes gi, its off gate facing a, so both sides carry the same gates and loads. In cal
both level-ups see one gi edge, so the trim nulls the level-ups' mismatch too. With the gates on
vreg the pass gates worked near threshold mid swing: the normal path against the cal path of one
mux read about 2 ps sigma over two seeds; on vdd gates it reads the figure in doc/spe.md.
