# Design notes

Each design failure met while building the stage: symptom, cause, fix. Rows still missed carry their
recorded attempts at the end. Figures name the bench and corner that gave them.

## Ringamp (cells/ringamp.spice)

- **Switch-bank resistor pulled the PMOS gate bias to 1.1 V.** Symptom: in the first transient VB3P
  (filtered) rose from 0.35 to 1.05 V during PH2, 73 µA flowing into its source. Cause: the bank's unit
  switches were written `d s g b` where the kit's MOS subcircuits take `d g s b`, so each switch's source
  sat on its gate net. Fix: `XSNAP AP GNA BP VSS ...` (drain, gate, source, bulk); a DC check of the
  cell with EN high now draws 0.2 nA from VB3N/VB3P.
- **Stage-1 common mode ran to a rail in reset.** Symptom: stage-1 outputs at 0.1 V (or 1.17 V) while EN
  was low, then a rail-to-rail common-mode oscillation of ~2 ns period through PH2. Cause: the planned
  stage 1 (a PMOS current-source tail over CMOS inverters over an NMOS tail on VCMFB) stacks two current
  sources; with the CMFB loop open in reset nothing sets the node between them. Fix: stage 1 became
  pseudo-differential NMOS inverters, each loaded by a PMOS current source from IB1, auto-zeroed (gate
  tied to drain) in reset, so O1 rests at V_GS for I1/2, the stage-2 trip point; VCMFB steers the common
  mode through two small NMOS devices on O1 (a departure from the plan's stage 1, README).
- **Rail-to-rail limit cycle with a 24 µm/12 µm output stage.** Symptom: residue oscillating by ±0.2 V
  around its target through all of PH2 at every code. Cause: the output stage slewed ~2 V/ns while the
  loop delay through stages 1 and 2 was ~0.5 ns, so each correction overshot by far more than the dead
  zone. Fix: stage 3 at 2 µm/1 µm with L = 0.26 µm, a diode load on stage 1 (gain ~4, P1 ~5x higher), and
  no PMOS input device in stage 2 (it added gate load and no transconductance under the current source):
  at tt, code 7 then settled to 2 mV and code 11 to 0.1 mV of the ideal residue (dev transient).
- **Stage 3 conducted while the ringamp was disabled.** Symptom: in PH1 the stage-3 PMOS fought the CMFB's
  output reset (outputs at 0.98 V). Cause: with the bank open the stage-2 nodes A/B floated. Fix: EN-low
  clamps pull A to VDD and B to VSS.
- **12 mV of the summing-node step lost in the auto-zero.** Symptom: the settled residue sat 12 mV off
  with the stage-1 gates 12.5 mV away from the summing nodes. Cause: the auto-zero switches opened on EN's
  rise, the same edge that moves the summing nodes, so part of the step was auto-zeroed. Fix: a separate
  AZ port driven by PH1, which falls 0.25 ns before PH2 rises.
- **Gain error at the limit (0.25 %).** Symptom: the settled residue 1.5 mV below 2·Vin at codes 11-15.
  Cause: finite loop gain (stage 1 ~2.8, stage 2 ~8, stage 3 ~43: A ~ 840). Longer stage-3 or stage-2
  devices raised it but rang at mid codes. Open: recorded under gain_error below.

## Bias (cells/cgm_bias.spice, cells/idac4.spice)

- **VB3N sagged from 0.90 to 0.73 V in the whole stage.** Symptom: stage bench at 80 MS/s, vb3n_mv = 729.
  Cause: each EN rise charges the bank's switch gates from VB3N (about 1.4 µA on average per ringamp at
  50 MS/s), more than the 2 µA replica stack could give. Fix: the stacks carry 20 µA in ten copies of the
  replica devices, each at the old density (VB3N = 0.90 V at tt, start bench).
- **VB3N 80 mV low after widening the stack.** Cause: the stage-3 copy was drawn as 2 µm fingers while the
  ringamp's device is one 1 µm finger (narrow-width VT shift). Fix: one finger per copy.
- From the bias block's first cut (kept from its notes): I2/I1 spread with the corner until every mirror
  used 0.5 µm fingers; Iu1 is 7 % high at tt (DIBL at L = 2 µm), absorbed by the calibration; the start-up
  injector leaked 37 nA at ff 125 C until it became 0.5 µm/2 µm; the start bench's reference is the bias
  without its start-up leg (review R5).

## Calibration mapping (replica, detector)

- **Flag first passed two codes below the main's best code.** Symptom (dev transients at tt, identical
  replica with the main's 200 fF load): replica error at the strobe within ±60 mV from code 5, main
  settling error 2.7 mV at code 6 and 0.4 mV at code 7. Cause: the main's residual at the end of PH2 is
  the tail of a ringing decaying with τ ≈ 2 ns; at half PH2 the identical replica is already inside
  ±60 mV, and a later strobe lands on ringing zero crossings. Tried: replica bias at 0.7 of the main's
  (second review, case 2): the replica's bank current per unit fell with it, its dead zone shrank, and its
  flag passed at code 7 and failed at codes 8-13 (non-monotonic). Replica load 100 fF: first pass at the
  best code + 1 with one switch size, two codes below after the MDAC's switches were enlarged. Fix: the
  replica's switch gates get ~60 mV more drive (VB3NR/VB3PR) and its PH2 rises ~1.5 ns late, so the
  strobe reads its first overshoot: 98, 82, 66, 54, 42 mV at codes 5-9 (dev transient), crossing 60 mV
  between 7 and 8 with the main's best code at 7.
- **The detector never reported settled in the whole stage.** Symptom: the search ran to its fail path
  (code 15 after 48 cycles) at tt, while the replica's error at the strobe was -1.2 mV. Causes, in order
  found: (1) a lost block in `phase_gate` left the detector's clock RDSTB floating at 0.61 V (restored);
  (2) with the clock restored, the strobe's kickback from the 8 µm x 1 µm input devices pulls the replica's
  high-impedance output by ~140 mV within the decision (replica-only transient, code 13: V(ROUTP) 0.83 ->
  0.69 V), below the window's low edge at every code; (3) at the window edges only the two high-side input
  devices conduct (gates near 0.84-0.9 V; the low side at 0.30-0.36 V is off), so each comparator reads
  V(ROUTP) against one tap and the replica's output common mode, ~25 mV below VCM, doubles into the
  threshold. Tried: 2 µm x 0.5 µm input devices cut the kick to ~10 mV but the latch no longer
  regenerated within the strobe. Open (pending `cal_detector`): a detector with little input kick and a
  common-mode-insensitive comparison (capacitive subtraction reset in PH1, or a preamplifier), and a
  tighter output common mode.
- **Whole-stage per-code table at tt (cal bench, CI run named in the README).** Main settling error
  60.8, 247.9, 171.7, 11.1, 63.5, 9.1, 1.58, 0.65, 0.32 ... mV at codes 0-8 (best code 7); replica error
  at the strobe 198, 113, -124, -134, -97, -54, -25, -9, -2 mV, so an ideal ±60 mV window would first pass
  at code 5, two below the best; every flag read 0 (detector, above), and the search stopped at code 1 on
  a spurious flag within its first votes (cycles = 6). The replica's strobe and dead-zone offsets need
  retuning together with the new detector.
- From the comparator block's first cut: the detector's low edge sat 35 mV low from reference kickback into
  the T240 taps (8 pF there now); a NAND latch on the precharged nodes gave 19 mV of hysteresis (inverters,
  then a NOR latch, now); the sub-ADC thresholds moved 6.5 mV from tap kickback (4 pF on T75).

## Benches and tools

- **`>` and `<` in ngspice control lines.** Symptom: files named `vh)` in run folders, wrong figures.
  Cause: in `.control`, `>`/`<` are I/O redirections. Fix: `gt`/`lt` in every control line.
- **Transient operating point failed in the whole stage.** Cause: with REP_EN low at t = 0 (before the
  logic runs) the replica's switches are all open and its nodes float; ngspice's gmin and source stepping
  gave up. Fix: `rshunt = 1e12` in the spice options (1 TΩ to ground on every node: 0.4 s time constants
  on the summing nodes, 0.6 pA on a 0.6 V node).
- **Whole-stage transients are slow.** Symptom: 15 s of CPU per 20 ns cycle at reltol 1e-4. Cause: ~620
  PSP devices (the replica's half of them even while idle) at ~500 time points a cycle; reltol 1e-3
  moved the residue by 1.5 mV. Fix: benches hold PH2 for their final values (static, cheap), count cycles
  from DONE (a held copy of DONE's time) rather than waiting a fixed 52 cycles, use a 0.5 ns print step,
  a 17-point ramp, and reltol 1e-3 (1.7 times faster than 2e-4; residues move by up to ~1 mV against
  1e-4, so figures within ~1 mV of a limit are not decided by this run). Open: a whole-stage run still takes
  15 to 25 minutes of one core, and
  CI's total stays far above its 30-minute aim (README).
- From the logic block's first cut: `$ROOT` is not expanded inside d_cosim's model string (make writes the
  model line); vlnggen exits 0 on a failed build (make tests for the library); Verilator starts flops at 0,
  so the reset state is all zeros; Icarus's `$isunknown` on a concatenation misreports.

## Crossed corners (issue 5)

`make corners-crossed` runs each block's shortest bench (detector, subadc, start, switches, idac4, and
the loop bench for the ringamp, replica and search) at the crossings the specification's ranges allow
and writes the table below, failures included.

<!-- crossed corners: begin -->
Not run yet.
<!-- crossed corners: end -->

## Rows still missed: attempts

(Filled from the CI run named in the README; each row: attempt, change, figure.)
