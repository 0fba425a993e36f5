# Design failures

Each failure met while building the IP: what was seen, its cause, and the fix. Figures are from
schematic transistors at tt unless a line says otherwise; the run is named.

## Kit cells and the simulator
- **Operating point fails with the kit's BUFx4 in a deck** (refgate bench, tt). Cause: the kit's
  extracted cell netlists hold nodes that only capacitors reach, so the DC matrix is singular.
  Fix: `rshunt=1e12` in the sign-off options (a 1 Tohm shunt on every node: 0.7 pA at 0.7 V,
  far below the pump's 20 nA leakage budget).
- **Operating point of the half with the kit's drivers does not converge** (ghalf bench). Each
  part converges alone; together gmin and source stepping both fail. Fix: the ghalf bench runs
  with `uic` and lets the half settle for 0.3 ns with g low before measuring.

## refgate
- **g_l rose 2.4 ps after g_u** (refgate bench, tt): g_l's path has three stages against g_u's two.
  Fix: a 0.65 fF balancing load on g_u's inner node y; skew -0.04 ps at tt, +0.82 ps at ss,
  -0.72 ps at ff (same bench, run once at each corner).

## ghalf (lsff, dstage)
- **pmos band switches to vreg left a floating node**: gates at 0.7 V held an off switch 0.15 V
  above its source, and the operating point went to NaN. An nmos switch to vss under the
  capacitor also floated. Fix: nmos gate capacitors with source and drain on the band bit.
- **Switched capacitors cost 24-30 % of the top frequency**: each capacitor's bottom node carries
  its wire load and switch drain in series with the band load. Fix: gate-capacitor loads, whose
  off-state load is small.
- **L measured one reference period off**: under `uic`, gi's power-up rise counted as an edge.
  Fix: gi's rise is measured after the stop period.
- **A 3-fin fixed foot overshot**: the 4 GHz band no longer held 4 GHz at vmid (4.06-5.19 GHz,
  g about 1.0/V). Fix: 2 fins kept; g is 2.05/V in that band (open: above 1.5/V +-30 %).

## lvlup, ocomb
- **A feedback level-up was slow and load-sensitive** (16 ps into 1 fF, 3.6 ps/fF at tt): the
  input nmos fought the keeper. Fix: a plain two-inverter chain on vdd (11 ps, 2.1 ps/fF), its
  pmos leakage stated (about 0.1 uA with the input at vreg).
- **ckout duty off by +-0.3 %** with the NAND nmos at 3 or 4 fins. Fix: 3 fins kept, duty trimmed
  with the last inverter's nmos (6 fins): 50.06 % at tt.
- **Level-up fall 1.15 ps slower than rise**: weak output nmos. Fix: 4 to 5 fins, -0.40 ps.

## cp
- **Plain mirrored sources mismatched by about 20 % at the span's ends**: the LVT devices' current
  still moves 9-12 % over 0.25 V of drain voltage, even at L = 200 nm, with no headroom for a
  cascode. Fix: both sources run always (current steering), and an amplifier holds the dump node
  at out by trimming the down source's gate, so up and down match on the devices that pump.
- **That loop first trimmed the pmos gate** (0.22-0.26 V), below its amplifier's tail when
  out >= 0.45 V: 4-10 % mismatch. Fix: it trims the nmos source's gate (about 0.35 V).
- **The matching loop rang for over 20 ns** (two lightly damped integrators). Fix: Cc 1 pF,
  Cd 30 fF.
- **Bench artefact**: presetting 30 mV away from the timing window made the loop trim at the
  wrong point. Fix: preset to the window's start.

## Measurement code
- **A file's layout was guessed from its column count**: a two-vector file read with three names
  was taken as a single-time-column file. Fix: that layout is read only under a header that
  shows it; otherwise 2 columns per vector are required.
- **i(vdd) matched the node vdd**, so the supply current could have been read from the voltage
  column. Fix: currents keep the form i(...), which never matches a node.
- **A test's bound was wrong**: a single-bin DFT at the edge times leaves a second-order trace of
  about -90 dBc, above the -100 dBc the test first asked. Fix: the bound is -80 dBc, with the
  reason in the test.

## Behavioural stand-ins
- **The phase integrator of the behavioural half ran away at the operating point** (8e9 V on a
  1 pF node: with g high at t = 0, a current source charged a capacitor with no DC path but
  the 1 Tohm shunt). Fix: the integrator is held at zero at the operating point.
