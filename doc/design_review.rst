Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification (no simulation behind them), kept
where they held for the plan as written. Each one's state and the run that answers it are
in the project's review table, ``doc/review.md`` (rows C1 and C2).

C1. A missed arm leaves a phase detector mispaired
--------------------------------------------------
In the plan, only preset and free run reset the phase detectors. If a half is released in
the middle of a reference cycle (or one reference half is short), its arming counter can
miss an edge, leaving a detector latched with UP or DN. Because each run allows only one
armed edge, the pairing of detector edges never slips back into place. The half then stays
at one end of its tuning range. The transistor loop starts within +-30 ps, and the model
counts charge per comparison, so neither would show the fault.

Rule adopted: each phase detector is cleared together with its arming counter at its own
half's g rise. After preset or free run, both stay cleared until that edge (``clr`` of the
arming block).

Still to build: the model keeps the detector's state, and a case with a short reference
half.

C2. A band chosen at one temperature runs out of tuning at the other
--------------------------------------------------------------------
The plan's margin, h >= s/2 + 5 %, leaves about 5 % for count error and everything else.
A ring on this kit slows by about 9 % from 0 to 105 C at the slow corner. A band kept at
0 C with the target midway between bands can therefore need about 18 % of tuning at 105 C,
more than it has. Every bench runs at one fixed temperature with a band suited to it, so no
row shows this.

Rule adopted: h >= s/2 + count error + the line's measured 0-105 C drift, made by wider
vctrl tuning. The range bench is to check that a band chosen at either end of the
temperature range still reaches the target at the other end.
