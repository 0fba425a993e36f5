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
| band search, end band | only when the kept band is 0 and still counts above 32, or 7 and below 32: that band preset to vlo (prelo) or vhi (prehi), 3 cycles to settle, counted for 32: still on the wrong side is cal_fail, parked in free run under preset; band 7 on the right side at vhi starts the loop there (below) | 0 (or about 40) |
| trim | frun = 0 under preset; cal = 1; per bit, both halves at once: preset 1 cycle, release, 33 cycles of pumping (32 comparisons of each half), cmpclk strobe for 1 cycle, then cmp_u/cmp_l read: 1 keeps the bit (net up charge: the reference side is early, more trim delay); codes start at 16 | 5 x 35 + 3 |
| loop | cal = 0 under preset, preset released; the preset level is vhi from the trim's last strobe (3 cycles before the release) where band 7 reached the reference only towards vhi, vmid otherwise | 1 |
| lock | 4 cycles for the first compared runs to reach the flags, then 32 clean cycles in a row of all four window flags | 36 + acquisition |

The loop's start. A half that starts more than 1/16 slow loses its 8th edge within its run,
and its detector then holds UP until the half's next start, as a frequency detector would: a
kick of the pump's whole half-cycle charge, C_ref V_ref / 2C, about 0.2 V (K / g). From vmid
that lies beyond vhi, and band 7 is the band whose reference can sit near the top of its span
(up to its half tuning from vmid, 14 % at ff). Started fast, the detector's error stays linear,
so band 7, when the end-band check found the reference towards vhi, starts at vhi, on its fast
side. Band 0 kept after the end-band check counts fast at vmid, so vmid is its fast side and it
starts there. Every other band starts at vmid within half a band step of the reference.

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
cases `cold_*`, `make logic` at 295fec9):

| parameter set | 225 MHz | 250 MHz | 275 MHz |
|---|---|---|---|
| tt | 390 cycles, 1.733 us | 390, 1.560 us | 388, 1.411 us |
| ss | 406, 1.804 us | 412, 1.648 us | 392, 1.425 us |
| ff | 434, 1.929 us | 390, 1.560 us | 394, 1.433 us |

At ff, 225 MHz falls in band 0, whose end-band check adds about 40 cycles. Cold starts from 222
to 279 MHz in 3 MHz steps at each set (scratch runs of the same bench, not in CI) all locked
within 436 cycles with no model assertion.

Cases. The `w10_` cases (cold starts, reach ends and the trim cases past the bank's ends at the
three sets; trim, stop, short-half, loss-of-lock and register cases at tt) run the same checks
with the detector's late and early windows set to the specified 10 ps, all else the committed
set's. A case whose premise is a block's figure takes it from the set it runs on: `reach_ends`
puts its references 3 % inside the reach that the probe measures on the set's model, and
`trim_past_0` / `trim_past_31` put the detector's offset past the bank's low or high end (code 0:
-W4; code 31: W0 + W1 + W2 + W3) by a margin from the same set: the pump's mismatch through the
reset width, t_rst |I_up - I_dn| / (G I), and the comparator's offset over the 32 comparisons,
|V_off| C / (32 G I), which both move the search's null, plus two LSBs (4.3, 4.0 and 4.6 ps at
tt, ss and ff).

Listed misses. `benches/logic.py` keeps a list of known misses by case and corner, each with its
reason: they run and print, are counted as `listed_misses`, not as `failures`; one that passes
is printed as such and counted as `listed_passes`; a listed case that did not run stops the
bench. Listed now: `trim_0` and `w10_trim_0` at tt, whose 18 ps offset was set beyond the bank
before the 20 nm redraw (-16 / +12 ps) and lies inside the 20 nm bank (-17.9 / +16.8 ps at tt),
so the search ends at code 1.

Results (`make logic` at 295fec9, model with the committed sets): 64 case runs, 0 failures,
2 listed misses, 0 listed passes, calfail_flagged = 1, x_after_reset = 0, 58-71 s on the
shared machine. With the fault `logic_sar_wrong_half` applied (the SAR keeps the wrong half),
run on a copy of this tree with `python3 benches/logic.py`, not through signoff's fault rerun:
57 failures and calfail_flagged = 0 (a reference below every band climbs to band 6 and is not
flagged), 104 s.

Synthesis (yosys `synth`, generic cells, `make rtl-lint`): 1039 cells, 192 of them flops.
