# pfd: armed tri-state phase detector

Leaf `cells/pfd/pfd.sch`, ports `ref fb arm rst cal trim4 trim3 trim2 trim1 trim0 up dn upb dnb
late early vdd vss` (vdd domain), as planned. 130 transistors, 3 capacitors (flag and arm delays)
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
- late / early: pulse latches open while the later output is high, sampling the other output
  delayed (1 fin into 0.7 fF, then 2 fins).

## Figures (bench `pfd`, schematic transistors)

A comparison every 0.5 ns: ref and fb from kit INVx2 cells with 10 ps edges; loads as in the
product (pump switches 1 fF each, flag samplers 0.5 fF). Trim figures: up minus dn, integrated
over each comparison at e = 0, for codes 0 to 31 in order and code 16 again after 31 and 0.

| figure | tt 0.7 V 25 C | ss 0.665 V 105 C | ff 0.735 V 0 C | target |
|---|---|---|---|---|
| trim LSB, (code 31 - code 0)/31 (`trim_lsb_ps`) | 1.057 ps | 1.061 ps | 1.100 ps | ~1 ps |
| worst step, any code to the next (`trim_worst_step_ps`) | 1.175 ps | 1.083 ps | 1.176 ps | within 1 LSB of the next |
| least step (`trim_least_step_ps`) | 0.987 ps | 1.020 ps | 0.992 ps | > 0 |
| largest step error, in LSB (`trim_dnl_lsb`) | 0.11 | 0.04 | 0.10 | |
| reach, code 0 / code 31 against 16 (`trim_lo_ps`, `trim_hi_ps`) | -16.98 / +15.79 ps | -17.14 / +15.76 ps | -17.77 / +16.33 ps | +-16 ps |
| code 16 again after 31 and after 0 (`trim_repeat_16_ps`) | 0.075 ps | 0.021 ps | 0.047 ps | 0 |
| up - dn at e = 0, code 16 (`up_minus_dn_0_ps`) | -0.03 ps | -0.04 ps | +0.03 ps | ~0 |
| cal against normal at e = 0, code 16 (`cal_offset_ps`) | 0.556 ps | 0.568 ps | 0.534 ps | half an LSB, by design |
| transfer slope over +-30 / +-3 ps | 1.009 / 1.020 | 1.021 / 1.016 | 1.009 / 1.030 | 1 |
| reset width at e = 0 (`t_rst_ps`) | 27.8 ps | 40.6 ps | 20.6 ps | 20-30 ps at tt |
| arm 15 ps after fb: dn peak, fraction of vdd (`dn_early_arm_frac`) | 0.002 | 0.002 | 0.003 | 0 |
| arm falling 15 ps after the armed edge: that edge still sets dn (`up_minus_dn_again0_ps`) | -0.32 ps | -0.45 ps | -0.27 ps | ~0 |
| early flag sets at e = (of -3 -10 -15 -20 -30) | -10 | -10 | -3 | about -10 |
| late flag sets at e = (of +3 +10 +15 +20 +30) | +15 | +30 | +10 | about +10 |
| cell supply at 2 comparisons a ns (`pfd_power_uw`) | 24.9 uW | 22.5 uW | 29.6 uW | |

The previous bank (capacitors on switched bottom nodes) stepped 3.09 ps at code 15 -> 16 and
reached +12.0 ps (same bench, tt): the small bits' fixed wire load and unscaled switches made them
weaker per unit, and floating bottom nodes kept the last code (doc/failures.md, pfd).

Arming in the product's loop path (bench `spe`, normal mode, the arming counter clocked by the fb
level-up): arm reaches D 26.6 ps after the flop's 7th clock at tt, 9.0 ps at ff, 55.6 ps at ss
(hold), and 222, 240, 192 ps before its 8th (setup).

Open:
- The flag windows move with the corner (early from -3 ps at ff; late only from +30 ps at ss).
  The window is the later output's pulse against a fixed delay, and the two scale apart;
  sampling at the start of the reset would make them track. Not done here.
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
