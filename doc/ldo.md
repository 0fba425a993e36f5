# ldo: oscillator-domain regulator

Cell `cells/ldo/ldo.sch`, bench `benches/ldo.sp` (bench `ldo`). Ports, supplies last:
`en vreg vmid vlo vhi vdd vss`, as planned. 12 transistors, 7 ideal R, 2 ideal C (plus 11 wire loads).

## Circuit

- Reference: vref = vdd/2 from 600 kohm / 600 kohm, filtered by 10 pF (53 kHz corner, -51 dB at
  10 MHz). It is always on (0.6 uA) so that it has settled before en rises; it needs about 15 us
  (5 time constants) after vdd comes up.
- Loop: a one-stage OTA (nmos pair, 20 fins l = 40 nm, on vmid and vref; pmos mirror 10 fins;
  20 uA tail) drives the gate of a 480-fin pmos pass device. The feedback divider
  3.75k / 6.25k / 6.25k / 11.25k (27.5 kohm, 20 uA) sets vreg = vref / 0.6364 and gives the taps
  vhi / vmid / vlo = 0.8636 / 0.6364 / 0.4091 of vreg. The output pole (pass ro with 1 nF, about
  80 kHz) is dominant.
- Supply rejection: the pass gate is held to vdd by the pmos mirror and by the pass device's own
  gate-source capacitance, so 10 MHz ripple on vdd leaves its Vgs nearly unchanged and reaches vreg
  only through the pass device's drain conductance into 1 nF (16 ohm at 10 MHz). The pass device
  runs subthreshold (0.1 uA/fin at the line's 45 uA), saturated at the 0.115 V dropout.
- en = 0: the bias is cut (N3), the pass gate is tied to vdd (N10) and N12 (8 fins) discharges vreg
  at about 0.35 V/us (measured, tt), so vreg is near 0 about 2 us after en falls (extrapolated, not
  run to the end). vmid, vlo and vhi follow vreg down. The reference divider stays on.
- Line regulation is 1 %/% by construction: vreg = (0.55 / 0.7) vdd. A bandgap is outside this
  cell. At ss (0.665 V) vreg is 0.5225 V nominal, at ff (0.735 V) 0.5775 V: the band plan must take
  vreg from this table, not a fixed 0.55 V.
- Temperature: the ideal resistors carry no temperature coefficient, so vreg moves with temperature
  only through the OTA's finite gain and offset (not run across temperature at tt).

## Figures (schematic transistors, ideal R and C)

Bench `ldo`, corners tt (0.7 V, 25 C, kr = kc = 1) and ss (0.665 V, 105 C, kr = kc = 1.2), maximum
step 5 ps (20 ps in the load-step run). Load: 25 uA dc plus a 4 GHz pulse current (20 uA mean),
45 uA in all, the current that one running half and the output combiner draw (46 / 33 / 65 uA at
tt / ss / ff in bench loop's restart fit). ff was not run.

| figure | tt | ss | note |
|---|---|---|---|
| vreg_v | 0.5536 V | 0.5277 V | mean, 180-240 ns |
| vmid_v / vlo_v / vhi_v | 0.3523 / 0.2265 / 0.4781 V | 0.3358 / 0.2159 / 0.4558 V | |
| startup_ns | 43.1 ns | 85.6 ns | en rise to vreg within 1 % for good (limit 128 ns), with 2 fF on vmid; not met in the top (below) |
| psrr_10meg_db | -50.2 dB | -52.9 dB | .ac, 45 uA load (target -26 dB at ss/0.665 V) |
| psrr_tran_db | -50.2 dB | -48.6 dB | 20 mV pk-pk 10 MHz ripple, two cycles read from the transient |
| psrr_1meg_db | -27.6 dB | -31.1 dB | inside the loop; the reference passes vdd at low frequency by design |
| iq_ua | 41.8 uA | 44.3 uA | regulator's own: bias 4, tail 20, divider 20, reference 0.6 (tt) |
| pin_mw | 0.061 mW | 0.059 mW | everything drawn from vdd, load included |
| ripple_4g_mv | 0.005 mV | 0.56 mV | vreg pk-pk over 180-240 ns; at ss that window still holds the start-up's tail |
| load_step_mv | -0.64 mV | -1.70 mV | the 4 GHz part (20 uA) switched on at 5 ns, en high throughout |
| load_step_settle_ns | 56 ns | 173 ns | to within 10 % of that shift |
| zmid / zhi / zlo | 35 ohm / 33 ohm / 4.03 kohm | 95 ohm / 84 ohm / 4.86 kohm | at 10 kHz; 2 uA moves vlo by 8-10 mV |
| line regulation | 793 mV/V, 1.00 %/% | 799 mV/V, 1.01 %/% | op at the corner's vdd -5 % and +5 % |
| off_v_per_us | 0.35 V/us | 0.20 V/us | vreg discharge with en low |

The load is a sixth of the 0.2-0.5 mA the regulator was sized for. The pass device then runs at
0.1 uA a fin and the loop's gain-bandwidth falls with its transconductance: a change of load
settles in 56 ns at tt and 173 ns at ss (14 and 43 reference cycles), and load regulation is
32 mV/mA at tt and 85 mV/mA at ss. A locked loop holds the load steady, so this costs nothing
in lock, but a deck must start the regulator at its real load (bench loop does, from its restart
fit) or vreg creeps for tens of cycles. Sizing the loop for this load is open.

Start-up in the top. The bench loads each tap with 2 fF; in the top vmid also carries both
comparators' inn, a 450 fF x kc hold capacitor each and the input stacks' gates, behind the
divider's 6.4 kohm. The sense then lags vreg, the OTA keeps the pass device on until vreg has
overshot, and the pass device cannot sink the excess from the 1 nF, which decays at the load
current alone. A work run at tt (this bench's circuit, 45 uA dc load, vmid loaded by two `cmp`
instances with clk low and inp at 0.35 V plus 0.6 fF of wire, en stepped after 3 us low;
schematic) read: peak +6.8 %, +5.9 % at 128 ns, within 1 % after 542 ns; the same run with
2 fF read +0.07 %, within 1 % after 43 ns. So vreg is still several percent high when the band
search starts and the sequencer's 128 ns allowance is not met (pending ldo_startup_top). ss and
ff were not run so, nor the whole top.

Loop gain at the planned 0.35 mA (sizing runs on the same circuit, ac with the loop broken at the
vmid input, wire loads left out): 50 dB, unity gain 23 MHz, phase margin 74 degrees at tt;
42 dB, 16 MHz, 76 degrees at ss/0.665 V/105 C, 0.5 mA, kr = kc = 1.2. Not rerun at 45 uA.

## Area

Output capacitor 1 nF and reference capacitor 10 pF, ideal: at 10 fF/um2 they would take about
0.1 mm2, which dwarfs the 12 transistors.
