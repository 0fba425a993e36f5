# pfd: armed tri-state phase detector

Leaf `cells/pfd/pfd.sch`, ports `ref fb arm rst cal trim4 trim3 trim2 trim1 trim0 up dn upb dnb
late early vdd vss` (vdd domain), as planned. 94 transistors, 10 trim capacitors, 2 delay
capacitors and 52 wire loads.

- Two matched TSPC flops. The fb flop samples `arm` on fb's rise; the ref flop has the same D gate,
  tied on (the dummy arm gate). The set is sticky (D = arm | cal | Q): once dn is set, later
  unarmed fb edges cannot clear it, so a half that runs fast holds DN until the reset.
- Reset: NAND(up, dn), then NAND(., !rst). The reset clears both flops through their precharge
  nodes. rst = 1 clears both flops and both flags, and holds them clear.
- cal = 1: the fb flop's clock comes from ref through a transmission-gate mux, and its D is forced
  high. The ref side has the same mux as a dummy that always passes ref. The mux is inside the
  cell, after the level-ups; the plan puts it ahead of them.
- trim: binary capacitors (0.25 fF x 2^i) switched onto the ref side's clock node, balanced by a
  replica held at code 16 on the fb side.
- late / early: pulse latches, open while the later edge's output is high. Each samples the other
  output, delayed by W + t_rst. The latch feedback is a clocked inverter.

| figure (bench `pfd`, schematic, tt 0.7 V 25 C) | value | target |
|---|---|---|
| reset width at e = 0, up / dn (`t_rst_ps`, `t_rst_dn_ps`) | 28.0 / 28.6 ps | 20-30 ps |
| transfer slope over +-30 ps (`slope_pspps`) | 1.008 | 1 |
| transfer slope over +-3 ps (`slope_small_pspps`) | 1.021 | 1, no dead zone |
| up - dn at e = 0 (`up_minus_dn_0_ps`) | -0.61 ps | ~0 |
| up - dn with cal = 1, code 16 (`cal_offset_ps`) | +0.26 ps | ~0 |
| trim LSB, normal mode, (code 0 - code 31)/31 (`trim_lsb_ps`) | 0.90 ps | ~1 ps |
| trim LSB, cal mode (`cal_lsb_ps`) | 0.85 ps | |
| trim reach, code 0 / code 31 against 16 (`trim_lo_ps`, `trim_hi_ps`) | -16.0 / +12.0 ps | +-16 ps |
| trim steps 15->16 / 16->17 (`trim_step_15_16_ps`, `trim_step_16_17_ps`) | 3.09 / 0.67 ps | ~1 ps |
| code 16 measured again later in the run (`trim_repeat_16_ps`) | 0.02 ps | 0 |
| late set at e = +20, +30; clear at +15 and below, and at the later e = 0 | yes | W ~ 10 ps |
| early set at e = -10 ... -30; clear at -3 and above | yes | W ~ 10 ps |
| peak dn on an unarmed fb edge, fraction of vdd (`dn_unarmed_frac`) | 0.045 | 0 |
| up after rst, fraction of vdd (`up_after_rst_frac`) | 0.0003 | 0 |
| supply power, ref and fb at 250 MHz (`pfd_power_uw`) | 1.8 uW | |

![transfer and trim](pfd_transfer.png)

Open:
- The trim has a 3.1 ps step at the 15->16 carry. Its high side reaches only +12 ps: the clock
  edge slows as the capacitance grows. The cause of the carry step has not been isolated.
- The flag windows are not symmetric: late between 15 and 20 ps, early between 3 and 10 ps.
- At e = 0 the fb side is 0.6 ps faster. The trim absorbs this.
- Runs need `.option abstol=1e-10` (in the bench): at the default 1 pA the run stalled.

Not run: ss and ff corners, doubled wire loads, mismatch seeds, fb at the product's 4 GHz toggle
rate with arm from the counter, and the step halved to 0.5 ps.
