# Logic: sequencer, band search, trim, lock detector, registers

Synthesisable SystemVerilog in `rtl/`, one module a file, top `cmu_ctrl` (ports as fixed for
every branch). Clocked by the reference; pclk (ckout / 16, up to about 0.8 GHz) has its own
domain. Asynchronous active-low reset `rst_n`, released synchronously in each domain; every
flop is reset (checked by `make rtl-lint`: yosys `synth`, no flop without its asynchronous
reset, no latch, no `initial` or delay in `rtl/`).

| module | does |
|---|---|
| cmu_ctrl | top: reset synchronisers, the blocks below; `lock` and `lol` also follow the pclk watchdog |
| cmu_seq | start-up sequencer: reset, ldo, band search, trim, loop; owns ldo_en, frun, preset, cpen |
| cmu_band | band search: 3-step SAR at vmid, both brackets, end band at the end of its span; owns band, prelo, prehi, cal_fail |
| cmu_pcount | pclk-domain edge counter behind a req/ack handshake |
| cmu_trim | detector-offset trim, both halves at once, 5-bit SAR each; owns cal, cmpclk, trim_u, trim_l |
| cmu_lock | lock and loss-of-lock detector from the window flags; reference watchdog |
| cmu_wdog | pclk-domain watchdog: the reference still toggles |
| cmu_regs | register block |
| cmu_sync, cmu_rsync | two-flop synchroniser; reset synchroniser |

## Registers

8-bit port `addr[3:0] wdata[7:0] we rdata[7:0]`, in the reference domain. A write takes
effect at the reference rise where `we` is high. `rdata` is registered: it shows the register
at `addr` one reference cycle later. Unmapped addresses read 0. The reset synchroniser holds
the logic for the first two reference rises after `rst_n` rises, so accesses start after that.

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0x0 | CTRL | [0] restart: writing 1 starts a new band search and trim (reads 0); the same write sets bits 1-3, so write them as they are to stay | 0 | W |
| | | [1] auto_recal: a loss of lock, or a stopped reference, starts a new calibration | 1 | RW |
| | | [2] band_force: the band search is skipped and BAND's written value used | 0 | RW |
| | | [3] trim_force: the trim search is skipped and TRIM_U/TRIM_L's written values used | 0 | RW |
| 0x1 | BAND | [2:0] write: the forced band; read: the band in use | 4 | RW |
| 0x2 | TRIM_U | [4:0] write: the forced upper trim; read: the code in use (16 = zero offset) | 16 | RW |
| 0x3 | TRIM_L | [4:0] the same for the lower half | 16 | RW |
| 0x4 | STATUS | [0] lock | 0 | R |
| | | [1] lol: loss of lock since last cleared (sticky; write 1 to clear) | 0 | R/W1C |
| | | [2] cal_fail: the reference is outside every band | 0 | R |
| | | [3] the reference stopped since last cleared (sticky; write 1 to clear) | 0 | R/W1C |
| | | [6:4] phase: 0 reset, 1 ldo, 2 band search, 3 trim, 4 loop about to be released (one cycle), 5 loop running, 6 cal_fail parked, 7 restarting | 0 | R |
| 0x5 | COUNT | [7:0] last pclk count of the band search (32 cycles = 32 at 16x) | 0 | R |
| 0x6 | ID | 0x16 | 0x16 | R |

The overrides are applied at the next pass through their step (after a reset, a restart, or
an automatic recalibration), not at the write: a band or trim code changes only under preset
or free run. The output `lol` is STATUS[1] or the watchdog's own flag (below); `lock` is the
detector's flag, dropped at once by the watchdog.

## Start-up sequence

Every control to the analog top (ldo_en, frun, preset, cpen, cal, cmpclk, prelo, prehi,
band, trims) is a flop output clocked by the reference rise. So preset, frun and cal are always
released just after a rise, while the reference is high: the lower half's first compared run
starts at the next fall, whole, and the upper half's detector stays clear until its own g rises
at the next rise (the arming block's clr). Releasing while the reference is low would start the
lower half mid-run (the loop bench met exactly this: doc/failures.md, "The lower loop was
thrown 130 mV"). Every change of band, trim code, cal or frun happens while preset or frun is
high, so both detectors and arming counters are reset at every mode change (R8).

| step | what | cycles |
|---|---|---|
| reset release | two-flop reset synchroniser, then one cycle in reset state | 3 |
| ldo | ldo_en = 1, cpen = 1 from here on (the pump's preset buffer takes its bias from the pump's reference); frun = 0, preset = 1 (vmid): once vreg is up the halves restart at every reference edge, detectors held; a half whose g stayed high since power-up might never start | 32 |
| band search, SAR | frun = 1 (raised at a rise: the upper half runs on free from it), preset = 1 at vmid: band 4, then 2 or 6, then the last bit; each band counted for 16 reference cycles; a count below 16 keeps the bit | 3 x about 21 |
| band search, brackets | the SAR's result c and c + 1 (6 and 7 when c = 7) counted for 32 cycles each; the nearer is kept, nearer in frequency ratio since the loop tunes ln T: with n_c < 32 < n_c+1, c + 1 when n_c n_c+1 <= 32 x 32 | 2 x about 37 |
| band search, end band | only when the kept band is 0 and still counts above 32, or 7 and below 32: that band preset to vlo (prelo) or vhi (prehi), 3 cycles to settle, counted for 32: still on the wrong side is cal_fail, parked in free run under preset | 0 (or about 40) |
| trim | frun = 0 under preset; cal = 1; per bit, both halves at once: preset 1 cycle, release, 33 cycles of pumping (32 comparisons of each half), cmpclk strobe for 1 cycle, then cmp_u/cmp_l read: 1 keeps the bit (net up charge: the reference side is early, more trim delay); codes start at 16 | 5 x 35 + 3 |
| loop | cal = 0 under preset, preset released | 1 |
| lock | 4 cycles for the first compared runs to reach the flags, then 32 clean cycles in a row of all four window flags | 36 + acquisition |

Counting. The reference side raises `req` for exactly N reference cycles; pclk's side
synchronises it (two flops), counts its own edges while the synchronised `req` is high, and
returns it as `ack` (two flops back). The reference side reads the count only once `ack` has
fallen, when it has been still for a reference cycle; the multi-bit count is never sampled while
it moves. The synchroniser delay is the same at both ends of the window, so the count is the
number of pclk edges in the N reference cycles (within one). No ack, or one that never falls
within 31 cycles, reads as 0 (no oscillator: the search climbs to band 7 and flags cal_fail).
Each count costs about 5 cycles of handshake at pclk near the reference.

Cycles from the release of `rst_n` to `lock`, from the **model** (`model/`, real-number block
models) with the committed parameter sets `tests/cases/model_{tt,ss,ff}.svh` (bench `logic`,
cases `cold_*` and `w10_cold_*`, run with `signoff sim signoff/clockmult.toml logic`):

| parameter set | 225 MHz | 250 MHz | 275 MHz |
|---|---|---|---|
| tt | no lock | no lock | no lock |
| ss | 414 cycles, 1.840 us (e = -17 ps) | 394, 1.576 us (e = -17 ps) | 392, 1.425 us (e = -17 ps) |
| ff | no lock | no lock | no lock |
| tt, windows 10 ps (w10_) | 390, 1.733 us | 394, 1.576 us | 396, 1.440 us |
| ss, windows 10 ps | 402, 1.787 us (e = -17 ps) | 404, 1.616 us (e = -17 ps) | 392, 1.425 us (e = -17 ps) |
| ff, windows 10 ps | 390, 1.733 us | 392, 1.568 us | 392, 1.425 us |

With the committed tt and ff sets the detector's early flag is set in every locked cycle (its
window, PFD_WE, lies at -0.42 and -3.4 ps, inside the phase error where the loop settles), so
32 clean cycles never come; the acquisition timeout then starts a new calibration every 255
cycles. At ss the trim lands on code 7 (the set's trim is not monotonic: bit 3 weighs more
than bit 4), so the loop locks with e = -17 ps at the flip-flop pins and the model's
assertion fires. Both are open for the detector (doc/failures.md). The w10_ rows rerun the
same starts with both windows at the specified 10 ps, all else the committed set's.

Phase starts in the w10_ tt run at 225 MHz: band search at cycle 36, trim at 174, loop
released at 354, lock at 390 (band search 138 cycles, trim 180, acquisition and the 32 clean
cycles 36): 1.733 us. The plan's estimate was 406 cycles (1.80 us at 225 MHz); the limit is
2 us.

## Lock, loss of lock and the watchdog

- The upper half's flags change tens of ps after the reference falls: sampled at the rise and
  again (two flops). The lower half's change after the rise: sampled at the fall, then at the
  rise (R14). A cycle is flagged when any of late_u, early_u, late_l, early_l is set.
- Lock: 32 clean cycles in a row, counted from 4 cycles after the loop's release.
- Loss of lock: 4 flagged cycles in the last 16 (a 16-cycle window kept as a shift register
  and a running count), or no lock 255 cycles after the release (acquisition takes about 40:
  a loop that cannot reach, or flags that never clear, would otherwise wait with lock low and
  lol low for ever). lol is sticky. With auto_recal set the sequencer goes back to the band
  search; without it the loop keeps running and lock returns after 32 clean cycles.
- Watchdog (R11): a reference-domain flop toggles at every rise; pclk's domain synchronises it
  and counts pclk cycles with no change. 15 in a row (4 times the most pclk cycles a reference
  cycle can hold, 0.8 GHz against 225 MHz) sets its flag, which drops `lock` and raises `lol`
  at once, with the reference domain frozen. When the reference returns, its domain sees the
  flag (two flops), makes lol sticky and STATUS[3] set, and hands back a clear (two flops).
  During a calibration, or with auto_recal set, it starts a new one; otherwise it releases the
  loop again from preset (with no reference edges the detectors held a pump on, so vctrl went
  to a rail within a few ns, long before the watchdog could act) and acquires lock again.
- A stopped reference leaves one half running free, so pclk runs on. Below about 60 MHz at the
  fastest band the watchdog would fire on a running reference; the product's range is
  225-275 MHz.

## Clock domains (for the flow's constraints)

Two clocks, asynchronous to each other: `ref_clk` (275 MHz at most; one negative-edge flop
samples the lower flags) and `pclk` (0.8 GHz at most). Every crossing goes through a
two-flop synchroniser (`cmu_sync`) except the count bus `u_band.u_pc.count` into the
reference domain, which the handshake holds still when it is read. Crossings: `u_band.req` to
pclk; `u_band.u_pc.ack` back; `u_lock.ref_tog` to pclk; `u_lock.lost_sd` (the clear) to pclk;
`u_lock.u_wd.lost` to the reference domain, and into `lock`/`lol` directly. `rst_n` reaches each
domain through its own reset synchroniser.

## Bench `logic`

`make logic` (the bench's command): `make rtl-lint`, then `benches/logic.py`, which compiles
`tb/logic_tb.sv` with the model and the RTL once per corner set, runs each case in its own
`vvp`, and runs `tb/reset_tb.sv` (the reset test: every input unknown and pclk still while
reset is held, then the outputs checked in reset and for four cycles after; any unknown or
high-impedance output bit counts). The bench drives the model through a 50 ps clock-to-output
delay on every logic output. Case `probe` drives the model alone (logic held in reset) in free
run under preset and measures pclk: each band at vmid, band 0 at vlo and band 7 at vhi; the
other cases of that corner take its figures, so their frequencies and expected bands come from
the model's behaviour, not from its parameters' names. The bench sets the model's `lock_seen`
from `lock`, so the model asserts |e| < 10 ps in every run while lock is flagged. After a
disturbance the bench makes on purpose (a stopped reference, a short half, a step, a swinging
duty), the model's assertions are excused until lock rises again, and counted
(`model_asserts_excused` in each case's log); any other assertion, or any `$error`, fails the
case. Every case also checks that each release of preset, frun or cal lands while the
reference is high (C1) and that band, trims, cal and frun change only under preset or free run
(R8).

| case | corner sets | checks |
|---|---|---|
| probe | tt ss ff | the bands as the search sees them: each faster than the one below, the span's ends beyond the end bands |
| cold_225, cold_250, cold_275 | tt ss ff | lock from reset within 2 us, no cal_fail, the kept band the nearer bracket by the probe (in frequency ratio; its neighbour too where the two differ by less than two counts in 32, the counts' resolution), lock held 200 cycles, 16 output edges every reference cycle |
| sweep | tt ss ff | references 4 % apart from 4 % above band 0's bottom to 4 % below band 7's top (about 36 points): the search ends in the nearer band (as above) with no cal_fail (R4: both ends of every band); the loop is not run |
| reach_ends | tt ss ff | 3 % inside band 0's bottom and band 7's top: the end band kept, no cal_fail, lock |
| w10_cold_*, w10_reach_ends | tt ss ff | as cold_* and reach_ends, windows 10 ps |
| w10_trim_*, w10_stop_*, w10_short_half, w10_lol_*, w10_regs | tt | as the cases without w10_, windows 10 ps |
| out_of_band | tt ss ff | 6 % and 25 % beyond each end: cal_fail, no lock, parked in free run under preset on the end band |
| trim_0, trim_31 | tt | the parameter set with the detector's offset beyond the trim's reach (calibration -18 and +18 ps, the loop's the opposite): codes 0 and 31 exactly in both halves, lock |
| stop_high, stop_low | tt | reference stopped high (auto_recal on) and low (off) for 500 ns: lol and no lock while stopped; lock again, with a new search only when auto_recal is set; lol sticky; STATUS[3] |
| short_half | tt | a high half of 40 % at every release edge: releases in the high half, lock; then one short low and one short high half in lock: lock again |
| lol_recal, lol_norecal | tt | a 12 % reference step in lock: lol; lock again, with a new search only when auto_recal is set; lol cleared by writing 1 |
| acq_timeout | tt | a reference whose duty swings 45/55 % every other cycle (about 100 ps of phase error each way, the loop does not rail): no lock, lol from the acquisition timeout, a new calibration |
| regs | tt | ID, CTRL reset value, unmapped address, STATUS, BAND/TRIM_U/TRIM_L read the codes in use, COUNT, forced band and trims applied at a restart (lock without a search), a restart without forcing searches again |
| reset_x | - | x_after_reset = 0 |

The `w10_` cases (cold starts at the three sets; reach_ends at the three; trim, stop,
short-half, loss-of-lock and register cases at tt) run the same checks with the detector's
late and early windows set to the specified 10 ps, all else the committed set's.

Results (`signoff sim signoff/clockmult.toml logic`, model with the committed sets): 51 case
runs, 24 listed misses, calfail_flagged = 1, x_after_reset = 0; 132 s. The misses: at tt and
ff every case that needs lock (no lock: the early window); at ss every case that locks,
w10_ included (e = -17 ps from the trim). Every w10_ case at tt and ff passes; probe, sweep,
out_of_band and acq_timeout pass at every set they run at. With the fault
`logic_sar_wrong_half` applied (the SAR keeps the wrong half): 46 misses and calfail_flagged
= 0 (a reference below every band climbs to band 6 and is not flagged), 197 s.

Synthesis (yosys `synth`, generic cells, `make rtl-lint`): 1028 cells, 189 of them flops.
