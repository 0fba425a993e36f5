# The logic through the kit's stock OpenROAD flow (bench flow)

`flow/run.sh WORK_DIR` runs the OpenROAD flow scripts of this machine ($FLOW_HOME, platform
asap7) on the logic's top `cmu_ctrl`, with `flow/config.mk` and `flow/constraint.sdc`:
synthesis from `rtl/*.sv` with yosys's built-in read_slang, floorplan, placement, clock tree,
global and detailed routing, fill, and the final report on OpenRCX's extraction. The command
bench `flow` (`benches/flow.py`, no corners of its own: the flow times its two Liberty corners
itself) runs it in its run folder and prints the figures that the rows read. `make flow` runs
the bench alone.

## Settings

| item | value | why |
|---|---|---|
| cells | asap7sc7p5t LVT (ASAP7_USE_VT = LVT) | the IP's analog blocks and the kit cells around them are LVT |
| synthesis corner | CORNER = WC (slow Liberty) | the flow's default is the fast one |
| corners repaired and timed | CORNERS = slow fast, slow = $(WC_NLDM_LIB_FILES), fast = $(BC_NLDM_LIB_FILES) | the stock flow repairs one corner otherwise |
| ref_clk | 3636 ps (275 MHz, the top of the reference's range) | |
| pclk | 1000 ps (1 GHz) | above the 0.90 GHz that div16 gives at 1.2 x the fastest band's top at ff (bench range, CI run 3: 14.4 GHz) |
| clock uncertainty | 20 ps | |
| clock groups | ref_clk and pclk asynchronous | every crossing has a two-flop synchroniser or a held handshake (doc/logic.md) |
| derate | set_timing_derate -early 0.95, -late 1.05 | the specification's 5 % |
| inputs, outputs | 727 ps (a fifth of the reference cycle) of input and output delay on ref_clk; 20 ps input transition; 2 fF output load | the analog flags settle, and the controls reach the analog top, within the rest of the cycle |
| floorplan | core utilisation 30 %, placement density 0.45, 1 um core margin | |
| repair margins | HOLD_SLACK_MARGIN = SETUP_SLACK_MARGIN = 20 ps | hold repaired with room at both corners |
| router threads | OMP_NUM_THREADS (signoff allots one core to a command bench) | |

## The figures and where they come from

After the final report, in the flow's own session (its extraction read, its constraints in
force), `flow/corners.tcl` (the flow's POST_FINAL_REPORT_TCL) writes `corners.rpt`: the worst
setup and hold slack in each corner's scene, with the path, and the derate that the timer
applies. The derate is measured, not read from the SDC's text: the slow corner's worst setup
path and the fast corner's worst hold path are timed once more with the derate removed, and
the ratio of the two arrival spans (launch to endpoint; an input delay is not derated) is the
late and the early factor; `derate_pct` is the smaller of late - 1 and 1 - early, in %. The
derate is then set back, as measured. `route_violations` is the detailed router's final count
(`5_2_route.json`); the area and the cell counts come from the final report's metrics
(`6_report.json`) and yosys's statistics (`synth_stat.txt`). A figure that these reports do not
hold stops the bench with an error (tests/test_flow.py).

## Results (bench flow, routed layout)

| figure | value | row |
|---|---|---|
| worst setup slack, slow corner (`setup_slack_slow_ns`) | 0.464 ns | flow_setup_slow, at least 0 |
| worst hold slack, slow corner (`hold_slack_slow_ns`) | 0.056 ns | flow_hold_slow, at least 0 |
| worst setup slack, fast corner (`setup_slack_fast_ns`) | 0.721 ns | flow_setup_fast, at least 0 |
| worst hold slack, fast corner (`hold_slack_fast_ns`) | 0.016 ns | flow_hold_fast, at least 0 |
| derate applied, late / early (`derate_pct`) | 1.0500 / 0.9500: 5.00 % | flow_derate, at least 5 % |
| violations after detailed routing (`route_violations`) | 0 | flow_violations, at most 0 |
| cells after synthesis (yosys, asap7 LVT) | 1178, of which 188 flops (DFFASRHQNx1) | |
| cells placed and routed, without fill and tap cells | 1553 (191 tie cells, most of them one per flop's unused set input) | |
| standard-cell area; core; die | 192.6 um2; 530.4 um2; 633.4 um2 (25.2 x 25.2 um) | |

The worst setup path at both corners is the pclk counter's carry (`u_band.u_pc.count`), 1 GHz;
the worst hold path at the fast corner runs from the reference domain's reset synchroniser to
a flop's reset pin (removal). Bench run: `signoff sim signoff/clockmult.toml flow`, build/s2
(this machine, one router thread, empty HOME): 820 s of wall time, of which the flow's steps
776 s and detailed routing 514 s (252 violations after the router's first iteration, 14, 19,
then 0 after the fourth). With the fault `flow_derate_dropped` applied to a copy (the same
bench, build/s3 of that copy): derate 1.0000 / 1.0000, `derate_pct` 0, the row flow_derate
missed; the slacks 0.488 / 0.055 / 0.735 / 0.017 ns, 1508 cells, 804 s. In CI run 3 (d4b9d25, beside the release run) bench flow gave the same figures in 1105 s (in
CI run 4, alone, in 10.6 minutes), and
the fault flow_derate_dropped was caught (derate_pct 0 % against at least 5). The layout: [flow_layout.png](flow_layout.png) (`benches/plot_layout.py`
from the run's 6_final.gds).

## Traps met

- Inside a command bench, signoff sets OMP_NUM_THREADS to the one core it allots; `nproc`
  follows it, so the router runs on one thread. A lower utilisation (30 % against 40 %) helped a
  little; one or two sites of padding around each cell did not shorten routing: the first iteration leaves about
  250-290 violations on M1-M3 in each case (doc/failures.md, flow).
- A path end that OpenSTA returns lasts only until the next search: reading its points after
  another find_timing_paths crashed openroad (signal 11); corners.tcl takes each path's figures
  at once and keeps the pin names.
- `report_worst_slack` has no corner option in this OpenROAD; the scenes that define_corners
  makes are named after the corners and `find_timing_paths -scenes` takes them.
