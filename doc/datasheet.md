# Datasheet: clockmult, 16x forwarded-clock multiplier (ASAP7, 0.7 V)

First cut. Every figure is from **schematic transistors** (xschem leaf netlists, stated wire
loads, ideal R and C scaled by kr and kc), in ngspice through `signoff sim` or `signoff run`,
at the corner named. Nothing here comes from the model (not built) or from a layout (none on
ASAP7). Figures of corners other than those named were not run. The loop's figures are in the
README's table.

## Interface

| port | dir | meaning |
|---|---|---|
| ref | in | reference, 225-275 MHz, vdd level (from the kit's BUFx4 in the benches) |
| ckout | out | 16 x ref, drives the link's clock driver (kit BUFx12f into 20 fF in the benches) |
| frun | in | 1: realignment held off (g_u high, g_l low), both pfds and arming counters reset |
| cpen | in | 1: both pumps enabled |
| preset | in | 1: both vctrl forced to vmid; pfds and arming counters reset |
| cal | in | 1: each pfd's fb side takes the ref edge (trim search) |
| cmpclk | in | strobe of both comparators |
| band2..0 | in | band code, 0 slowest, 7 fastest |
| trim_u4..0, trim_l4..0 | in | pfd offset trims, offset binary, 16 = zero |
| ldo_en | in | regulator enable |
| pclk | out | ckout / 16 for the band search |
| late_u, early_u, late_l, early_l | out | pfd window flags for the lock detector |
| cmp_u, cmp_l | out | vctrl above vmid |
| vdd, vss | supply | 0.7 V +-5 % |

## Blocks (bench, corner)

### refgate (bench `refgate`)
g_u/g_l rising-edge skew: -0.04 ps at tt, +0.82 ps at ss, -0.72 ps at ff (budget 2 ps). 16 devices.

### ghalf = lsff + 4 x dstage (bench `ghalf`, tt, ideal vreg; bench `range`, tt, with the ldo)
- lsff 14 devices; dstage 7 devices (falling edge starved: vctrl foot 4 fins l 40 nm beside a
  2-fin foot at vreg; band loads are nmos gate capacitors of 3/6/12 fins at l 220 nm, on when
  their bit is 0); ghalf 42 devices.
- Range (bench `range`, tt): 2.11 GHz (band 0, vlo) to 8.43 GHz (band 7, vhi), least overlap
  28.2 %; with every wire load doubled 1.96-6.85 GHz, overlap 40.2 %.
- g = |d ln T/d vctrl| 1.63-2.42 /V over the bands; K = 8 g T Icp / C 0.15-0.62 (the two slowest
  bands above the plan's 0.5).
- Start latency L - T/2: -1.03 ps at tt in band 4 (bench `range`, realigned, with the product's
  loads); -0.53 ps with the ghalf bench's lighter loads.
- Current from vreg at 4 GHz: 0.043 mA per half (bench `ghalf`).

### ldo (bench `ldo`; also doc/ldo.md)
vreg 0.5495 V at tt (0.5209 V at ss/0.665 V), PSRR at 10 MHz -42.4 dB at tt, -39.8 dB at ss
(limit of the plan: -26 dB at ss), start-up 43.5 ns at tt, 83.2 ns at ss (32 reference cycles:
128 ns), quiescent 41.6 uA. vreg follows vdd (1.01 %/%): its reference is a filtered vdd/2.
12 devices, 1 nF ideal output capacitor.

### lvlup, ocomb (bench `ocomb`)
lvlup delay 9.2/9.6 ps (rise/fall, 1 fF) at tt, 2.1 ps/fF load sensitivity, 0.1 uA leakage with
the input at vreg. ocomb delay 23.4 ps from either input, match < 0.001 ps, ckout edge 5.3 ps
(20-80 %), duty 50.06 % at tt (50.58 % at ss). lvlup 4 devices, ocomb 14.

### tspc, div16, edgecnt (bench `counters`)
tspc toggles to 40 GHz at tt (25 GHz at ss); div16 counts at 4 and 9 GHz; edgecnt arms between
the 7th and 8th rise, arming latency 20.6 ps at tt, 30.3 ps at ss (T/4 = 57 ps at 4.4 GHz; the 8th rise comes a whole period after the 7th), clear
pulse 21.3 ps at tt, hold after reset released mid-cycle until the next g rise. tspc 13 devices,
div16 52 plus two kit inverters, edgecnt 82.

### cp (bench `cp`)
Icp 46.3 uA up and down at 0.35 V (tt; the plan's 50 uA is not met: R1 to about 18.5 kohm is
the untried cure), mismatch 0.06 % at 0.35 V, worst 2.54 % at 0.225 V (plan: 2 %), leakage
0.008 nA at tt and 0.063 nA at ss, net charge with 25 ps up and dn together 0.0065 fC (0.14 ps
of static phase error), preset settles in 3.0 ns. At ss the up current fails (open). 22 devices.

### cmp (bench `cmp`; also doc/cmp.md)
Resolves +-2 mV, decision 192 ps at 10 mV, kickback 1.8 fC, offset sigma 2.10 mV computed from
each device's sensitivity and the stated mismatch (plan: 2.5 mV), 1.1 uW at 250 MHz. 19 devices.

### pfd (bench `pfd`; also doc/pfd.md)
Reset width 28.0 / 28.6 ps, transfer slope 1.008 over +-30 ps (1.021 over +-3 ps, no dead zone),
offset -0.61 ps at e = 0, trim LSB 0.90 ps with a 3.1 ps step at code 15 -> 16 and a range of
-16.0 to +12.0 ps (plan: +-16 ps), late/early trip at about +17 / -7 ps (plan: 10 ps), no dn
from an unarmed fb edge (4.5 % of vdd glitch), 1.8 uW at 250 MHz. 94 devices. The cal mux sits
after the level-ups (stated in the cell's header).

### The loop (bench loop)
See the README's table: locked at tt and ff from +-30 ps, DJ 4.1 / 5.1 ps, spurs below -34 dBc,
0.23 / 0.30 mW; not locked at ss (pending).
