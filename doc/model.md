# The model

Real-number SystemVerilog of the clock multiplier, one block a file in `model/`, pin for pin
with the analog top (`model/clockmult_model.sv`; `ref` is `ref_clk`, no vdd or vss). It runs
in Icarus Verilog 13 (`iverilog -g2012`). Its numbers are the `localparam real` lines of
`model_params.svh`, found by `-I`, which bench `model` writes at each corner from block runs
on schematic transistors at that corner. Three uses:

- bench `model` (`benches/model.py`): block runs, parameters, then the model's figures;
- bench `loop`: the model's trim search and its side of the step comparison, at the codes that
  the transistors' search found (below);
- the logic bench: the three committed sets `tests/cases/model_{tt,ss,ff}.svh`, written by
  `tests/cases/gen_model_params.py` from the bench's run folders (`make model-params`), each
  under the sha256 of the sources it came from; `tests/test_params_fresh.py` fails when a set
  is stale (tests/cases/README.md). The model includes its file by the name `model_params.svh`: copy the chosen set to that name in a
  folder of the build and give that folder to `-I`.

## Equations

Times in the parameters are seconds; inside the model, ps (timescale 1 ps / 1 fs).

**Supply.** vdd(t) = VDD_DC + (RIP_PP/2) sin(2 pi RIP_F t), the top's parameters (VDD_DC
defaults to the corner's VDD0, RIP_PP to 0).

**Regulator** (`ldo.sv`). vreg = env(t) [VREG0 + LDO_K (VDD_DC - VDD0) + (RIP_PP/2) |H(f)|
sin(2 pi f t + arg H(f))], with |H| and arg H measured at 10 kHz, 100 kHz, 1, 10 and 100 MHz and
interpolated (dB and phase linear in log f). After ldo_en rises, env = 1 - exp(-t/tau), tau =
LDO_TSU / ln 100 (LDO_TSU: en to within 1 %). vmid, vlo, vhi = LDO_RMID, LDO_RLO, LDO_RHI times
vreg. With en low vreg is 0 at once (the discharge is not modelled). LDO_TSU is measured with
2 fF on each tap: the overshoot that both comparators' load on vmid gives in the top (doc/ldo.md)
is not modelled.

**Reference gate** (`refgate.sv`). g_u = ref + frun, g_l = !ref . !frun, after RG_T0 + RG_DVDD
(vdd - VDD0).

**Half** (`ghalf.sv`). gi = g after GI_T0 + GI_DVREG (vreg - VREG0) + GI_DVDD (vdd - VDD0).
When gi rises (and a is high), a falls L = T/2 + HALF_DL later, then toggles every T/2; each
half period is timed at its start by

    T = T_b exp(-g_b x - h_b x^2 + HALF_SVREG (vreg - VREG0)),   x = vctrl - VC0

with (T_b, g_b, h_b) = (TR_Bb, GR_Bb, HR_Bb), the restarted law, for a run's first eight periods,
and (TF_Bb, GF_Bb, 0), the free-running law, after them (a half held running by frun). So the period
modulation of a supply ripple accumulates over a run and the restart clears it. When gi falls,
a half period under way ends (a late 8th rise still comes) and a stops at 1. If gi falls
while a is high, d = AND(gi, a) leaves a pulse in the line as wide as the time since d rose: a
pulse wider than a quarter of T/2 comes out as a runt on a (a falls when due and rises that
width later), a narrower one dies. Below half of VREG0 the line does not run. The last two
rules are estimates, not measured.

**Combiner** (`ocomb.sv`). ckout = NOT(a_u AND a_l), after OC_T0 + OC_DVDD (vdd - VDD0) +
OC_DVREG (vreg - VREG0). **Prescaler** (`div16.sv`): pclk toggles at every 8th rise of ckout,
never reset. **Preset level** (`vpsel.sv`): vp = vhi if prehi, else vlo if prelo, else vmid.

**Arming counter** (`edgecnt.sv`). Counts a's rises (its level-up's); arm rises ARM_LAT after
the 7th and falls ARM_LAT after the 8th, so the detector's fb side takes the 8th rise alone.
clr is a 25 ps pulse at the half's own g rise, or held from rst = preset + frun until that
pulse (as `spice/edgecnt.spice`; cal does not clear it, as on the transistors). clr clears the
count and the half's detector.

**Detector** (`pfd.sv`), as charge per comparison. The ref side is the other half's gi, the fb
side this half's a (both level-ups are in the measured offset). UP opens when the ref side
arrives, DN when an armed fb edge arrives; each stays set until the other comes (a missed arm
leaves UP open until rst), and both reset PFD_TRST after the later. With

    e_eff = t_fb - (t_ref + PFD_E0 + s(trim)),   s(trim) = sum_i trim_i PFD_Wi - PFD_W4

the pump sees w_up = PFD_TRST + PFD_G max(0, e_eff - PFD_DZ) and w_dn = PFD_TRST + PFD_G
max(0, -e_eff - PFD_DZ). cal = 1: both sides take the ref edge, e_eff = PFD_ECAL - s(trim).
rst ends a set side (it has pumped until then) and clears the flags. Flags, set at the reset
and held until rst: late when e_eff > PFD_WL, early when e_eff < -PFD_WE. PFD_ECAL is the
offset under which this law pumps the charge that the trim search's cal-mode decks measured
on the loops' own paths; PFD_E0 keeps the width runs' normal less cal mode (below).

**Pump** (`cp.sv`). Each comparison moves vctrl by (I_up(v) w_up - I_dn(v) w_dn) / CP_C, the
currents linear between vlo, vmid and vhi (where they were measured), extended past them and
never below 0; vctrl stays in 0..VDD0. preset holds vctrl at vp; cpen = 0 pumps nothing.
The loop gain per reference cycle is K = 8 g_b T PFD_G I_cp / CP_C.

**Comparator** (`cmp.sv`). On cmpclk's rise, cmp = (vctrl - vmid > CMP_OFF), after CMP_TDEC.
The model's preset releases vctrl with no step, so CMP_OFF is the read-out's threshold: the
comparator's offset less the pump preset's release step, as the transistors' search decides.

**Phase error and assertions** (`clockmult_model.sv`). e of a half = its 8th a rise after its
gi rise minus the other half's next gi rise (at the flip-flop pins), kept in e_u / e_l with
their count ne_u / ne_l. The bench around the model sets `lock_seen` from the logic's lock flag
(a hierarchical assignment, `always @* dut.lock_seen = lock;`). Each failed assertion prints
`MODEL ASSERT name: ...` (the first five of each name) and counts in `failures`:

| name | fails when |
|---|---|
| runt_in_lock | lock_seen and a ckout pulse (high or low) shorter than 30 ps |
| vctrl_in_span | cpen, no preset, vreg settled, and a vctrl outside vlo..vhi (+-1 mV), checked every ns |
| lock_with_large_e | lock_seen and a half's e of 10 ps or more, or a compared run with no e |
| one_armed_edge | more than one armed fb edge in one run of a half (frun, preset and cal aside) |

## Parameters and their block runs

Every parameter comes from a block run on schematic transistors at the same corner, in the same
bench (`benches/blockruns.py`); no result is shared with another bench. Each deck includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST; clocks come from kit cells (BUFx4 for the reference, INVx2
elsewhere) fed by PWL sources with 10 ps edges; every block carries its next stage as load.
Decks of oscillators start with uic from the regulator's own operating point.

| parameters | run | how |
|---|---|---|
| VREG0, LDO_RMID/RLO/RHI, LDO_K, LDO_F/M/Pk, LDO_TSU | `regulator`: the ldo alone, 0.1 mA load stepped on with en (from a kit inverter) | op at the corner's vdd; d vreg/d vdd from ops at vdd +-1 %; .ac of vdd to vreg at five frequencies; start-up = en's rise to the last exit from +-1 % of the final vreg (transient to 250 ns, 50 ps steps) |
| TF_Bb, GF_B0, GF_B7 | `free_slow`, `free_fast`: free-running upper halves (frun holds g high), each with its regulator, level-up and combiner; every band at vmid, band 0 at vlo, band 7 at vhi | mean period of a after 0.45 ns (2 ps steps) |
| TR_Bb, GR_Bb (bands the loop keeps at 225, 250, 275 MHz) | `realigned`: halves stopped 0.35 ns, then restarted by a reference edge through the kit's BUFx4 and held running 8.6 periods, one run each; vctrl on the 450 fF x kc loop capacitor (floating, as between pump pulses); per band the lock points themselves and 25 mV past the outer ones, one more at the 250 MHz lock point | T_run = (8th rise - 1st fall) / 7.5; least squares ln T against vctrl, a parabola where a band has three points (HR_Bb; the local gain at vctrl is GR_Bb + 2 HR_Bb x): at ff band 0 holds 225 and 250 MHz, about 0.1 V apart, and one exponential put g at 1.92 /V against the 2.21 /V of the loop's restart fit at 250 MHz, the decay ratio at 0.75 (bench loop, ff); other bands: the free-running period times the mean restarted/free ratio, g interpolated over the band code |
| HALF_DL, GI_T0, RG_T0, ARM_LAT | the same run, the 250 MHz point with the arming counter itself as the level-up's load | L - T/2 = 1st fall - gi rise - T/2; ref to g, g to gi; a's 7th level-up rise to arm |
| HALF_SVREG, GI_DVREG, OC_DVREG | the 250 MHz point with the regulator's vdd alone raised 20 mV (vreg +16 mV) | differences against the nominal point, over the measured vreg step |
| RG_DVDD, GI_DVDD, OC_DVDD, OC_T0 | the 250 MHz point with the vdd-side cells' vdd (refgate, level-up, combiner) alone raised 10 mV | differences over 10 mV; OC_T0 = a's fall to ckout's rise |
| CP_IUP/IDN_LO/MID/HI, CP_C | `pump`: six pumps, each from its op at vlo, vmid or vhi, one 300 ps up or down pulse from kit inverters into (602 fF + wire) kc | C dV/dt over the pulse's middle 200 ps |
| PFD_G, PFD_E0, PFD_TRST, PFD_DZ, PFD_Wi, PFD_ECAL, PFD_WL, PFD_WE | `detector` and `trims`: the detector driven from the flip-flop pins (kit inverters on the regulator's vreg, each pin held high 120 ps, about a's high phase, and loaded by a combiner input and a 4-unit wire as in the top), both cal muxes and level-ups, the pump and the loop capacitor. One instance sweeps e = -40 ... +40 ps at code 16, fifteen comparisons 350 ps apart; one instance for each of codes 16, 0, 17, 18, 20, 24 and one in cal mode, each with its bits static from the start and one comparison at e = 0 | everything from the up and dn pulse widths (the charge read off the pump's output drifts by up to 0.06 fC a comparison while the pump settles from its start): PFD_G and PFD_E0 from a line of width difference against e through the sweep's points with 3.5 < abs(e) <= 20.5 ps; trim weights against the code-16 instance; PFD_ECAL from the cal instance's width difference; flags read 0.25 ns after each comparison's edge, each threshold at the midpoint of the two e points where the flag changes (the sweep's end where one never sets) |
| PFD_ECAL, PFD_E0 (moved), PFD_WL, PFD_WE (kept where the widths put them), CMP_OFF | `readout0`, `readout1`, `search`, `search_l`: bench spe's read-out (the pump preset and released, the comparator strobed, the threshold by bisection after a 0 and after a 1) and its cal-mode trim search on each loop's path deck (refgate, flip-flop pins, cal muxes, level-ups, counter, detector, pump, loop capacitor, comparator; `benches/spe.py`, the lower half's deck with the halves' names swapped and the reference inverted), one compared cycle a trial, as the logic decides its bits, at 1 ps steps | each cycle's charge (its vctrl move times 450 fF x kc) inverted through the model's charge law at that cycle's code; PFD_ECAL the mean over both halves' cycles (`blockruns.with_search_offset`); PFD_E0, PFD_WL, PFD_WE moved so that normal less cal mode and the flags' own e stay the width runs'; CMP_OFF the mean of the two thresholds as charge over CP_C |
| CMP_TDEC | `comparator`: the comparator, inp on the loop capacitor preset until 0.3 ns before one strobe | decision time at +10 mV, clk to out (its offset by 7 halvings over +-8 mV is printed, cmp_offset_mv) |

The free-running and restarted decks run at 2 ps steps, the detector at 1 ps. Halving the
step once at tt moved: T by 0.1 % (0.25 ps), g by 0.4 %, HALF_SVREG by 0.5 %, L - T/2 by
0.12 ps, the delays by at most 0.27 ps (free-running and restarted decks at 1 ps); the
detector's zero-charge e by 0.005 ps, the trim weights by at most 0.02 ps and the cal-mode e by
0.002 ps (detector decks at 0.5 ps). The vdd-side sensitivities, differences of about 0.05 ps
over 10 mV, moved by up to 25 %, which moves the supply figure by under 0.05 ps.

## Figures

All from bench `model` (`make model-params`: `signoff sim signoff/clockmult.toml model --corner
tt,ss,ff`, the runs that write tests/cases/model_*.svh), run on commit ca9b6cf (the switched-capacitor reference), whose sources
the committed sets' hash then matched; make model-params on 2917fb5, after a change that left every deck's text the same, wrote the same values. One run at each corner: tt 0.7 V 25 C; ss 0.665 V 105 C, kr = kc = 1.2; ff 0.735 V
0 C, kr = kc = 0.8; wire_k 1. "Schematic" figures are the block runs' (schematic transistors);
"model" figures come from the model in Icarus with that corner's parameters.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| supply_pp_ps: 20 mV pk-pk at 10 MHz on vdd, loop locked, worst of 225/250/275 MHz (limit 6 ps) | 0.813 | 1.456 | 0.444 | model |
| rj_ps, 1 MHz-2 GHz at the 250 MHz lock point (limit 4 ps; estimate, model/noise.py) | 0.96 | 1.18 | 0.78 | estimate |
| lock_us: from reset, band search and trim, worst of 225/250/275 MHz (limit 2 us) | 1.73 | 1.73 | 1.91 | model around the RTL |
| dj_per_duty_ps: DJ(51 %) - DJ(50 %) at 250 MHz | the datasheet's loop table (CI run 9) | | | model |
| dj_lock_ps; with the combiner's 6 sigma skew (dj_lock_skew_ps) | 1.07; 5.19 | 1.86; 7.62 | 1.59; 4.44 | model |
| area_um2 (devices and ideal capacitors) | 101802 | 101802 | 101802 | netlists |
| K a cycle at 250 MHz, 8 g T G Icp / C | 0.466 | 0.343 | 0.489 | schematic parameters |
| trim code the model's search finds; locked e then | 15, -0.37 ps | 14, -1.10 ps | 15, -0.34 ps | model |
| vreg; PSRR at 10 MHz; at dc | 0.552 V; -46.6 dB; -2.0 dB | 0.526 V; -47.7 dB; -2.0 dB | 0.580 V; -43.9 dB; -2.0 dB | schematic (regulator) |
| regulator start-up to 1 %, 2 fF on vmid (the top's comparators left out: doc/ldo.md) | 43.0 ns | 83.1 ns | 24.6 ns | schematic |
| bands kept at 225 / 250 / 275 MHz | 1 / 2 / 3 | 3 / 4 / 5 | 0 / 0 / 1 | schematic (free-running) |
| L - T/2; arming latency | -0.15 ps; 24.3 ps | -0.56 ps; 36.8 ps | -0.51 ps; 17.1 ps | schematic |
| ref to g; g to gi; a to ckout | 15.6; 24.7; 31.0 ps | 23.5; 35.4; 42.7 ps | 11.0; 18.3; 23.6 ps | schematic |
| pump up / down at vlo, vmid, vhi (uA) | 50.8/50.0, 49.5/49.4, 47.1/47.7 | 57.9/56.9, 56.1/56.2, 51.8/52.9 | 43.3/42.8, 41.9/42.1, 40.0/40.8 | schematic |
| detector gain (width per e); reset width; zero-charge e at code 16 | 1.05; 27.2 ps; +0.69 ps | 1.07; 38.5 ps; +1.17 ps | 1.04; 20.7 ps; +0.80 ps | schematic (detector) |
| cal-mode e at code 16 | -1.23 ps | -2.26 ps | -0.63 ps | schematic |
| trim weights bit 0..4 (ps) | 1.03 2.06 4.10 8.12 16.38 | 1.02 2.04 4.07 8.08 16.46 | 1.09 2.18 4.34 8.61 17.36 | schematic |
| late / early flag thresholds in e | +9.0 / -4.5 ps | +11.0 / -4.5 ps | +9.1 / -7.0 ps | schematic |
| comparator offset; decision at 10 mV | 0.44 mV; 182 ps | 1.69 mV; 238 ps | 0.69 mV; 142 ps | schematic |
| wall time of the bench, one thread (about five runs on the machine) | 210 s | 206 s | 212 s |  |

Step response (model, 250 MHz, trims at 16, rising edges +20 ps): each half's e in the 8 runs
from the first after the step (ps):

| corner | upper half | lower half (before: e_l_before) |
|---|---|---|
| tt | 20.7 11.4 6.4 3.7 2.3 1.6 1.1 0.9 | (-19.3) -10.1 -5.0 -2.4 -0.9 -0.2 0.2 0.4 0.5 |
| ss | 21.0 14.2 9.6 6.7 4.8 3.5 2.7 2.1 | (-19.0) -12.1 -7.6 -4.6 -2.6 -1.4 -0.5 -0.0 0.3 |
| ff | 20.8 11.2 6.2 3.6 2.3 1.6 1.2 1.0 | (-19.2) -9.4 -4.4 -1.8 -0.5 0.1 0.5 0.7 0.7 |

Each decays toward the locked e by about 1 - K a cycle (successive moves of the upper half
shrink by 0.53 at tt, 0.65 at ss, 0.52 at ff; K at 250 MHz 0.47 / 0.34 / 0.49). The
regulator fault (tests/faults/ldo_comp_wrong_node.patch, run on a patched copy at tt) moved
the PSRR at 10 MHz to -2.5 dB and supply_pp_ps to 31.5 ps (limit 6); no other parameter or
figure moved (an earlier run, on the resistor-referenced pump).

## The supply jitter alone (bench supply)

`benches/supply.py` prints supply_pp_ps as bench model does, from `model.block_runs(corner,
supply=True)`: the same regulator, free-running, restarted-half, pump and detector-sweep decks,
but not the detector's trim and cal deck or the comparator, whose parameters (PFD_Wi,
PFD_ECAL, CMP_OFF, CMP_TDEC) the ripple runs never read (trims at code 16, cal 0, no comparator
clock); they are written as 0 and a test holds that they do not move the figure. Then the
same quiet and rippled model runs at 225, 250 and 275 MHz. Its project row (supply_ripple, 6
ps at every corner) is the one the regulator's fault names. Schematic block runs and model:

| run | supply_pp_ps (225 / 250 / 275 MHz) | wall |
|---|---|---|
| bench model, tt | 0.844 (0.844 / 0.826 / 0.817) | 514 s; 417 s |
| bench supply, tt | 0.844 (0.844 / 0.826 / 0.817) | 225 s; 216 s |
| bench supply, ss | 1.505 (1.505 / 1.478 / 1.449) | 169 s |
| bench supply, ss, regulator fault applied | 69.4 (69.4 / 62.5 / 56.8), PSRR at 10 MHz -0.38 dB | 173 s |

With the fault the rippled run gains or loses output edges, so each figure is the floor of a
quarter output period. Wall times on this machine with one other run beside each (the second
tt pair ran side by side). Bench supply takes about half of bench model's time, and its row
runs it at every corner besides the fault's reruns, so the sign-off's time stays about where
it was (-15 to +64 s a corner from these two pairs). An ideal detector (gain 1, no offset or
dead zone) in place of the sweep (54 s) would move the figure +1.3 %, and the restarted laws
of the 250 MHz band alone (the others by the model's rule for bands without a fit, 4 fewer
instances) +2 %; both +3.6 % (model runs on tt's parameters, doc/failures.md, model).

## The trim search and the step comparison (for bench loop)

Bench loop runs the cal-mode trim search on transistors itself (`blockruns.cal_search`: the
read-out, then the search on the upper and the lower loop's path), holds both trims at the
codes found in its runs, and hands the same result to `model.parameters(corner, folder,
cal=cal)`, so the model's offset comes from the same decks. The model's trim search is the
logic's: `modelsim.trim_search` runs the lock testbench (the RTL around the model, from reset,
250 MHz) with its trace and reads trim_u and trim_l on the first reference rise after the
sequencer leaves the trim phase for lock; `trim_code_diff`, the worse half's distance from
the transistors' code, is the project row trim_code_agree (at most 1).

The step comparison: `modelsim.step_response(model, 250e6, 0.5005, band, trims, step)` at the
transistors' codes, from the model's lock point, 30 reference cycles, then every rising edge
moved by the step that the transistors' record shows (`loop.rise_step`: the stepped rise's
period less the one before, about 20 ps; falling edges stay). Each half's response is taken
against its own last run before the step, so a static offset between model and transistors
is not counted; bench loop prints both locked e (e_u_ps, e_u_model_ps) beside each other.

### Figures of the offset from the search (bench model, tt)

One run of bench model at tt (0.7 V, 25 C) on this branch after the rewired pump's merge
(commit f765450), run folder build/signoff/model_tt3; schematic block runs, then the model in
Icarus. The table above is the older run's; these rows replace its detector and trim rows.

| figure | value | source |
|---|---|---|
| cal-mode offset: width run / each half's search (pfd_cal_e_width_ps, pfd_cal_e_u_ps, pfd_cal_e_l_ps) | -1.79 / -3.22 / -3.26 ps | schematic |
| the offsets of the search's ten cycles against their mean, worst (pfd_cal_e_spread_ps) | 0.55 ps | schematic |
| read-out threshold (CMP_OFF); the comparator's own offset | -0.40 mV; -2.19 mV | schematic |
| trim codes: the transistors' search / the logic's search on the model, upper and lower | 14, 14 / 14, 14 | schematic / model around the RTL |
| locked e at code 16 / at the model's codes (e_untrimmed_ps, e_after_trim_ps) | +0.19 / -1.83 ps | model |
| supply_pp_ps; lock_us; dj_lock_ps | 1.82 ps; 1.74 us; 7.56 ps | model |
| wall time: search / block runs / bench | 91 / 265 / 354 s |  |

The trimmed model locks 1.8 ps early, as the transistor loop does at the same codes (bench
loop, tt, build/signoff/loop_final2: e -1.85 / -1.95 ps in run 2's seventh cycle, still
moving 0.2 ps a cycle): the search nulls cal mode, and the
feedback mux's normal path is slower than its cal path (1.68 ps at tt and 2.51 ps at ss,
`spe.tg_shifts` without mismatch, 1 ps and 0.5 ps steps within 3 fs), which the width runs'
normal less cal mode carries.

## Not modelled

The regulator's discharge, the comparator's hysteresis and kickback, the prescaler's speed
limit, random noise (model/noise.py is its own estimate), mismatch, and the reference's own
jitter. The runt and vreg-collapse rules of the half are stated estimates.
