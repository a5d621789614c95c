# rubringamp-biascal

The first stage of the 10-bit current-sense ADC of an automotive motor-control chip, in IHP SG13G2 (1.2 V
devices): a fully differential 1.5-bit switched-capacitor MDAC of gain two, driven by a three-stage ring
amplifier whose first two stages are biased by a 4-bit current DAC that a calibration search sets. A
constant-Gm beta multiplier holds the third stage; the search steps the code up until a replica ringamp's
settling detector (two StrongARM comparators) reports the replica within ±60 mV of its target at half the
amplify phase. Target: residue settled to 1.2 mV at 50 MS/s from -40 to 125 C on 1.08 to 1.32 V, over
corners and mismatch, with its core drawn and extracted.

This is the first cut (issue 2): every block on transistors, the search running in ngspice through
d_cosim and Verilator, and a bench for every transistor row of the specification, run by `signoff` at
every corner and in the mismatch runs. Corners, mismatch and the drawn core are the next issue; the model,
the logic's flow and the datasheet the one after.

## Block diagram

```
 VINP/VINN ─┬───────────► mdac (Cs = Cf = 200 fF a side) ◄── VREFP VCM VREFN (bench)
            │               │ SUMP/SUMN      ▲ OUTP/OUTN ──────────► residue (bench: 200 fF a side)
            │               ▼                │
            │          ringamp (main) ◄── cmfb ◄── VBCM_M
            │               ▲ IB1M IB2M       ▲ VB3N/VB3P (filtered in each ringamp)
 ref_ladder ┼─► subadc: strongarm ×2 ─► DP DN DV ─► mdac
 (rppd)     │
            │   cgm_bias ─► IREF ─► idac4 ─► IB1/IB2/VBCM for main and replica
            │   (beta multiplier,     ▲ CODE<3:0>, REP_EN
            │    start-up leg)        │
            │                   cal_search (SystemVerilog, d_cosim + Verilator in ngspice)
            │                         ▲ SETTLED
            └─► replica: ringamp + cmfb + mdac + 200 fF ─► detector (strongarm_det ×2)
                (VB3NR/VB3PR, PH2 1.5 ns late; phase_gate stops it with REP_EN low)
```

## Results

Every row of the locked limits and the project's own rows, from the CI run of `.ci/run` on a clean clone of commit 0deb076 (2026-12-20 03:14 UTC; `signoff run signoff/rubringamp.toml`, on the schematic, reltol 1e-3), verdict SIGNOFF FAIL, against the provisional pending list that run carried. The committed `signoff/pending` is generated from its report with every failed item on it, so the same figures give SIGNOFF OPEN. Each figure is the worst over the corners and samples that the row holds, with where it occurred, as signoff printed it.

| row | status | figure (worst, where) |
|---|---|---|
| residue_settling | fail | 584.646 mV (at most 1.2) at tt; 4 values from 0.0378 to 584.65, 3 outside |
| gain_error | fail | 101.752 % (at least -0.25, at most 0.25) at tt; 4 values from -91.059 to 101.75, 3 outside |
| gain_error_mismatch | fail | 71.485 % (at least -0.25, at most 0.25) at tt sample 3; 8 values from -0.40108 to 71.485, 7 outside |
| phase_margin | error | 4 of 4 runs gave no value: at tt, the command of bench loop exited with 1: ERROR: the PH2 operating point differs from the transient's by 30.13 mV (more than 5 mV, review R9); see build/signoff/rubringamp/spec/loop/tt/command.log |
| cal_code_error | fail | 9 codes (at least -1, at most 1) at ss_hot; 4 values from -6 to 9, 3 outside |
| cal_code_error_mismatch | fail | 11 codes (at least -1, at most 1) at tt sample 6; 8 values from -5 to 11, 8 outside |
| cal_cycles | pass | 48 cycles (at most 64) at ss_hot; 4 values from 6 to 48 |
| cal_cycles_mismatch | pass | 48 cycles (at most 64) at tt sample 1; 8 values from 6 to 48 |
| subadc_hi_error | pass | 0.55 mV (at least -40, at most 40) at ss_cold; 4 values from 0.05 to 0.55 |
| subadc_hi_error_mismatch | pass | -21.45 mV (at least -40, at most 40) at tt sample 27; 30 values from -21.45 to 16.05 |
| subadc_lo_error | pass | 0.05 mV (at least -40, at most 40) at tt; 4 values from 0.05 to 0.05 |
| subadc_lo_error_mismatch | pass | 30.05 mV (at least -40, at most 40) at tt sample 8; 30 values from -17.45 to 30.05 |
| power | pass | 0.292905 mW (at most 2.4) at tt |
| model_residue | fail | there is no [[bench]] named model yet |
| stage_in_range | fail | 4 points (at most 0) at tt; 4 values from 0 to 4, 1 outside |
| start_up | pass | 100.188 % (at least 90, at most 110) at ff_cold temp=125; 8 values from 99.999 to 100.19 |
| cm_phase_margin | error | 4 of 4 runs gave no value: at tt, the command of bench loop exited with 1: ERROR: the PH2 operating point differs from the transient's by 30.13 mV (more than 5 mV, review R9); see build/signoff/rubringamp/spec/loop/tt/command.log |
| force_agreement | fail | 7 codes (at most 0) at tt; 4 values from 0 to 7, 3 outside |
| force_agreement_mismatch | fail | 9 codes (at most 0) at tt sample 3; 8 values from 7 to 9, 8 outside |
| logic_bench | fail | 1 of 1 runs gave no value: at tt, no line 'failures = number' was printed (only: reset_unknown, rtl_failures); see build/signoff/rubringamp/spec/logic/tt/command.log |
| logic_reset | pass | 0 outputs (at most 0) at tt |
| flow_violations | fail | there is no [[bench]] named flow yet |
| flow_setup_slow | fail | there is no [[bench]] named flow yet |
| flow_hold_slow | fail | there is no [[bench]] named flow yet |
| flow_setup_fast | fail | there is no [[bench]] named flow yet |
| flow_hold_fast | fail | there is no [[bench]] named flow yet |
| stage_settling_tt | fail | 584.646 mV (at most 1.2) at tt |
| stage_gain_tt | fail | 101.752 % (at least -0.25, at most 0.25) at tt |
| cal_code_tt | fail | -6 codes (at least -1, at most 1) at tt |
| stage_in_range_tt | fail | 4 points (at most 0) at tt |
| stage_power_tt | pass | 0.292905 mW (at most 2.4) at tt |
| startup_leg_off | pass | 0.0156646 uA (at most 0.2) at ff_cold temp=125; 8 values from 2.2421e-07 to 0.015665 |
| switch_ron | fail | 12346.7 Ohm (at most 300) at ss_cold; 4 values from 496.28 to 12347, 4 outside |
| detector_low_edge | pass | -5.05 mV (at least -10, at most 10) at ff_cold; 4 values from -5.05 to -2.55 |
| detector_high_edge | pass | -0.05 mV (at least -10, at most 10) at tt; 4 values from -0.05 to -0.05 |
| idac_monotonic | pass | 0.00854015 LSB (at most 0.5) at ss_cold; 4 values from 0.0033594 to 0.0085401 |
| replica_off | pass | 0.0049361 uA (at most 0.01) at ss_hot; 4 values from 3.0144e-06 to 0.0049361 |
| logic_rtl_selfcheck | pass | 0 checks (at most 0) at tt |
| residue_settling_80MSps | stretch | stretch row residue_settling_80MSps, missed on the schematic: 459.978 mV (at most 1.2) at ff_cold fs=80000000.0; 4 values from 0.7474 to 459.98, 2 outside |
| pipeline_sndr | stretch | stretch row pipeline_sndr, not measured: there is no [[bench]] named pipeline yet |


Only `SIGNOFF PASS` is signed off; this first cut ends `SIGNOFF OPEN`, with every unmet item in
`signoff/pending` (printed by CI).

Status by view:

| view / check | status | shown by |
|---|---|---|
| schematic (cells/) | every block on kit devices | `signoff run signoff/rubringamp.toml` (kind models) |
| schematic simulation | every locked transistor row measured at every corner and sample; calibration not working (detector) | same run, `spec` |
| logic | Icarus self-check and reset test pass; d_cosim in the stage | `make logic-sim`, `logic` bench |
| layout, extraction, DRC, LVS | not drawn yet (next issue) | pending `core_layout` |
| extracted simulation | not yet: every row is judged on the schematic | pending `core_layout` |

## Set-up

On a fresh machine of this project's kind (the EDA tools and the IHP kit are on it), from the root:

    make stage     # the main job: builds the logic's d_cosim library, runs the whole stage at tt
    make check     # the tests: logic bench, d_cosim smoke test, signoff run on every configuration

`make check` is what `.ci/run` calls. `make sim BENCH=cal CORNER=ss_hot` runs one bench at one corner.

## Tools the project needs

- `signoff` (the project's sign-off; `signoff help`): it runs every bench at every corner and mismatch
  sample and judges each figure against the locked limits. Its last line is the verdict; only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure stands on the pending list.
- ngspice 45 with d_cosim and `ngspice vlnggen` (Verilator 5), Icarus Verilog (logic bench), Yosys with
  read_slang (`make logic-synth`), Tcl (command benches), GNU make, the IHP SG13G2 kit under `$PDK_ROOT`.

## Interface (stage)

| port | dir | domain | description |
|---|---|---|---|
| VINP, VINN | in | analog | differential input, 1.2 Vpp full scale about VCM |
| OUTP, OUTN | out | analog | residue, 2·Vin − D·(VREFP − VREFN), valid at the end of PH2 |
| VREFP, VREFN, VCM | in | reference | 0.9, 0.3, 0.6 V from the bench |
| PH1, PH1E, PH2, DSTB | in | logic | phases (architecture, timing): track, sample, amplify, detector strobe |
| CODE3..0 | in | logic | bias code from the search logic (or forced by the tester through it) |
| REP_EN | in | logic | replica and its bias on (calibration, forced mode) |
| SETTLED | out | logic | detector's flag, held from strobe to strobe |
| DP, DN, DV | out | logic | sub-ADC decision and its valid flag, zero in PH1 |
| VDD, VSS | supply | | 1.08 to 1.32 V |

The search logic (`rtl/cal_search.sv`): clk, rst_n, cal_start, force_en, force_code[3:0], settled →
code[3:0], rep_en, done, fail, settled_o (the tester's pin).

## Where the design departs from the plan

- **Stage 1.** The plan's stage 1 stacks a PMOS current-source tail, CMOS inverters and an NMOS tail on
  VCMFB; with the CM loop open in reset nothing defines the node between the two current sources, and the
  stage-1 outputs ran to a rail, then into a common-mode limit cycle. Stage 1 is now a pair of NMOS
  inverters, each loaded by a PMOS current source from IB1 (I1/2 a side), AC-coupled from the summing
  nodes and auto-zeroed (gate to drain) while PH1 is high. There is no stack, so no bias enhancement is
  needed; VCMFB steers the common mode through two small NMOS devices on the stage-1 outputs. The ringamp
  gained a port AZ (PH1): the auto-zero must end before PH2 moves the summing nodes.
- **Stage 2** has no PMOS input device under its current source (it added gate load and no gm).
- **CMFB.** Sense capacitors always on, refresh capacitors charged to VCM − VBCM in PH1, outputs reset to
  VCM in PH1 by the CMFB's own switches. VBCM is a diode copy of the CM steering device (review R8).
- **Replica.** Two design quantities (review R3) differ from the main: ~60 mV more switch-gate drive
  (VB3NR/VB3PR, from cgm_bias, which gained two outputs) and a PH2 that rises 1.5 ns late (phase_gate), so
  the detector reads the replica's first overshoot. The replica's bias is the main's (the second review's
  0.7 fraction made the flag non-monotonic; design notes).
- **Stage bench ramp:** 17 points (67 mV apart, none within 16 mV of a threshold) instead of 33, to keep
  whole-stage transients inside CI's time (review R13); each D region keeps 5 to 6 points for its slope.
- **Loop bench DC point:** 10 MΩ paths instead of 1 GΩ (at 1 GΩ junction leakage moved the operating point
  by 260 mV), and VCMFB held at its transient value rather than through VCM − VBCM (that put the outputs'
  common mode 19 mV from the transient's, which is still moving at the end of PH2); design notes.
- **Leaf cells added:** `phase_gate` (replica phases and their delay), `strongarm_det` (the detector's
  holding copy), `subadc_logic`, `det_logic`; parent `detector`.

## Files

| folder | what |
|---|---|
| `cells/` | one block a file: ringamp, cmfb, mdac, cgm_bias, idac4, strongarm, strongarm_det, subadc_logic, det_logic, ref_ladder, phase_gate; parents subadc, detector, replica, stage |
| `rtl/` | cal_search.sv, its d_cosim top, `Makefile.inc` (Verilator build, logic tests) |
| `benches/` | stage, loop (Tcl), cal (Tcl), subadc, start, switches, detector, idac4; `lib/` shared bench code |
| `signoff/` | `rubringamp.limits.toml` (locked copy), `rubringamp.toml` (benches, cells, project rows, faults), `pending` |
| `tests/` | `check.sh` (the test command), `cases/` (logic bench, d_cosim smoke deck), `faults/` (planted faults) |
| `docs/` | design notes, review table; `doc/design_review.rst` (second review's cases) |

## Bench run times

Wall time of each run in the CI run above (8 cores, signoff running up to 8 at once):

| bench | runs | tt (min) | longest (min) |
|---|---|---|---|
| cal | 12 | 21.3 | 39.8 |
| detector | 4 | 0.3 | 0.3 |
| idac4 | 4 | 0.0 | 0.0 |
| logic | 1 | 0.0 | 0.0 |
| loop | 4 | 4.6 | 18.4 |
| stage | 16 | 14.4 | 17.9 |
| start | 8 | - | 0.0 |
| subadc | 34 | 0.4 | 0.5 |
| switches | 4 | 0.0 | 0.0 |

CI's total was far above the plan's 30 minutes: whole-stage transients cost 15 to 25 minutes of one core each.

