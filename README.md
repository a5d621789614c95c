# rubringamp-biascal

The first stage of the 10-bit current-sense ADC of an automotive motor-control chip, in IHP SG13G2 (1.2 V
devices): a fully differential 1.5-bit switched-capacitor MDAC of gain two, driven by a three-stage ring
amplifier whose first two stages are biased by a 4-bit current DAC that a calibration search sets. A
constant-Gm beta multiplier holds the third stage; the search steps the code up until a replica ringamp's
settling detector (two StrongARM comparators behind a capacitive front end) reports the replica within
±60 mV of its target at two instants around half the amplify phase. Target: residue settled to 1.2 mV at
50 MS/s from -40 to 125 C on 1.08 to 1.32 V, over corners and mismatch, with its core drawn and extracted.

This is the sixth cut. Every schematic carries its estimated wiring (the ringamp and the cmfb their
drawn core's extraction). The main MDAC samples on a phase of its own, 2 ns before the amplify phase,
so the sub-ADC's decision is ready when the amplify phase starts, and that phase is 1 ns longer than
the track phase. The replica is the main slowed by one factor (krep = 1.4 on every capacitance its loop
sees, at the main's bias), and the stage is driven through 50 Ohm a side and 100 Ohm phase drivers. The
calibration does not map the code: the replica's error at the first decision barely moves with the
code, because stage 3's slew, which the code does not set, fills the first 4 ns. The search therefore
fails to code 15 at tt, ss_hot and ss_cold and stops at code 0 at ff_cold.

Residue settling, the gain and the residue after steps that turn the output round (the project's row
residue_turn_round) are met at tt (1.2 V, 27 C) and ss_cold, and the gain over the mismatch samples.
With typical devices at 1.32 V and -40 C (the search keeps code 0) and fast devices at 1.32 V and 125 C
(the search fails) the residue and gain rows fail (fifth cut). The phase margins are met at every
corner; ss_hot, ff_cold, the power at the fail path's code and the calibration rows miss, each on the
pending list. A real-number model follows the transistors' settled residue within 0.27 mV at every
corner, the search logic passes its bench around the model and goes through the kit's OpenROAD flow
with no violation and positive slack, and the datasheet (`doc/datasheet.md`) gives every figure by
corner. The core (ringamp twice and the cmfb) is DRC- and LVS-clean; the extracted ringamp rings
(4.9 mV on its own row), so the stage's rows are still judged on the schematic with its wiring. On the
extracted core the stage fails the residue row at ss_cold, the gain row at tt and ss_cold, and both
phase-margin rows at ff_cold (fifth cut; not rerun on this cut).

## 1. Block diagram

```
 VINP/VINN ─┬─► mainpath: subadc (strongarm ×2, clocked by PS) ─► DP DN DV ─► mdac (Cs = Cf = 200 fF,
            │             bootstrapped switches, bootsw) ◄── VREFP VREFN
            │             mdac ⇄ ringamp (main) ◄── cmfb ◄── VBCM_M      OUTP/OUTN ──► residue
            │                        ▲ IB1M IB2M, VB3N/VB3P                      (bench: 200 fF a side)
 ref_ladder ┼─► T75 (sub-ADC), T285 (replica input)
 (rppd)     │   cgm_bias ─► IREF ─► idac4 ─► IB1/IB2/VBCM for main and replica
            │   (beta multiplier,      ▲ CODE<3:0>, REP_EN
            │    start-up leg)         │
            │                    cal_search (SystemVerilog; d_cosim + Verilator in ngspice)
            │                          ▲ SETTLED
            └─► replica: phase_gate, ringamp + cmfb + mdac_rep (main's bias, loads x1.4) ─► detector:
                det_frontend (capacitive subtraction) ─► strongarm_det ×2 ─► det_logic (two decisions)
```

## 2. Results

Every locked row and the project's own rows, from `.ci/run` on a clean clone of commit 38bfbdf with
`../shared` beside it and an empty HOME (2026-12-22, 01:34 to 02:14 UTC, 40 minutes on 8 cores;
schematic with estimated wiring, trapezoidal integration, reltol 1e-3, trtol 1, largest step 0.25 ns).
It exited 0 with SIGNOFF OPEN for both configurations: every failure stands on `signoff/pending`. Each
figure is the worst over the corners and samples its row holds, where it occurred, as signoff printed
it. The datasheet (`doc/datasheet.md`, section 4) gives the same rows corner by corner.

| row | status | figure (worst, where) |
|---|---|---|
| residue_settling | fail (pending) | 85.4554 mV (at most 1.2) at ss_hot; 4 values from 0.0805 to 85.455, 2 outside |
| gain_error | fail (pending) | -23.1845 % (at least -0.25, at most 0.25) at ss_hot; 4 values from -23.184 to -0.11833, 2 outside |
| gain_error_mismatch | pass | -0.239316 % (at least -0.25, at most 0.25) at tt sample 2; 8 values from -0.23932 to -0.13293 |
| phase_margin | pass | 60.2338 deg (at least 50) at ff_cold; 4 values from 60.234 to 88.208 |
| cal_code_error | fail (pending) | 13 codes (at least -1, at most 1) at ss_hot; 4 values from -1 to 13, 3 outside |
| cal_code_error_mismatch | fail (pending) | 15 codes (at least -1, at most 1) at tt sample 1; 8 values from 8 to 15, 8 outside |
| cal_cycles | pass | 60 cycles (at most 64) at tt; 4 values from 15 to 60 |
| cal_cycles_mismatch | pass | 60 cycles (at most 64) at tt sample 1; 8 values from 60 to 60 |
| subadc_hi_error | pass | 0.05 mV (at least -40, at most 40) at tt; 4 values from 0.05 to 0.05 |
| subadc_hi_error_mismatch | pass | -19.45 mV (at least -40, at most 40) at tt sample 27; 30 values from -19.45 to 15.05 |
| subadc_lo_error | pass | 0.05 mV (at least -40, at most 40) at tt; 4 values from 0.05 to 0.05 |
| subadc_lo_error_mismatch | pass | 23.55 mV (at least -40, at most 40) at tt sample 8; 30 values from -13.95 to 23.55 |
| power | fail (pending) | 2.62293 mW (at most 2.4) at tt |
| model_residue | pass | 0.2665 mV (at most 0.4) at ss_hot; 4 values from 0.0102 to 0.2665 |
| main_function_tt | pass | 0.432 mV (at most 1.2) at tt |
| stage_in_range | pass | 0 points (at most 0) at tt; 4 values from 0 to 0 |
| start_up | pass | 100.189 % (at least 90, at most 110) at ff_cold temp=125; 8 values from 99.999 to 100.19 |
| cm_phase_margin | pass | 61.8564 deg (at least 50) at ff_cold; 4 values from 61.856 to 87.191 |
| force_agreement | fail (pending) | 7 codes (at most 0) at tt; 4 values from 0 to 7, 2 outside |
| force_agreement_mismatch | fail (pending) | 10 codes (at most 0) at tt sample 6; 8 values from 7 to 10, 8 outside |
| logic_bench | pass | 0 checks (at most 0) at tt |
| logic_reset | pass | 0 outputs (at most 0) at tt |
| flow_violations | pass | 0 violations (at most 0) at tt |
| flow_setup_slow | pass | 0.6616 ns (at least 0) at tt |
| flow_hold_slow | pass | 0.3825 ns (at least 0) at tt |
| flow_setup_fast | pass | 1.3218 ns (at least 0) at tt |
| flow_hold_fast | pass | 0.1002 ns (at least 0) at tt |
| residue_turn_round | fail (pending) | 83.0211 mV (at most 1.2) at ss_hot; 4 values from 0.4432 to 83.021, 2 outside |
| stage_gain_tt | pass | -0.160634 % (at least -0.25, at most 0.25) at tt |
| cal_code_tt | fail (pending) | 8 codes (at least -1, at most 1) at tt |
| stage_in_range_tt | pass | 0 points (at most 0) at tt |
| stage_power_tt | fail (pending) | 2.62293 mW (at most 2.4) at tt |
| startup_leg_off | pass | 0.0156645 uA (at most 0.2) at ff_cold temp=125; 8 values from 2.2421e-07 to 0.015665 |
| switch_ron | pass | 235.45 Ohm (at most 300) at ss_cold; 4 values from 136.62 to 235.45 |
| detector_low_edge | pass | -9.73395 mV (at least -10, at most 10) at ss_cold; 4 values from -9.734 to 3.7557 |
| detector_high_edge | pass | 6.62895 mV (at least -10, at most 10) at ff_cold; 4 values from -1.9365 to 6.6289 |
| model_gain_tt | pass | -0.0947 % (at least -0.25, at most 0.25) at tt |
| idac_monotonic | pass | 0.000456162 LSB (at most 0.5) at ss_cold; 4 values from 0.00022461 to 0.00045616 |
| replica_off | pass | 9.14391e-05 uA (at most 0.01) at ff_cold; 4 values from 2.8076e-06 to 9.1439e-05 |
| replica_off_hot_low_supply | pass | 0.000215619 uA (at most 0.01) at ff_cold temp=125 vdd=1.08; 4 values from 6.1797e-05 to 0.00021562 |
| logic_rtl_selfcheck | pass | 0 checks (at most 0) at tt |
| residue_settling_80MSps | stretch, missed | 140.253 mV (at most 1.2) at ss_hot fs=80000000.0; 4 values from 0.8092 to 140.25, 3 outside |
| pipeline_sndr | stretch, missed | 35.3202 dB (at least 58) at tt temp=125; 2 values from 35.32 to 49.977, 2 outside (model) |

The planted faults are all caught in the same run: startup_leg_stuck by start_up (837 % at ff_cold), the
MDAC's Cf unit by model_gain_tt (-0.76 %), the early vote by logic_bench (50 failed checks), and the
layout's swapped finger by LVS of the ringamp (`signoff run signoff/core.toml`).

The whole stage at each corner, from the same run (stage, cal, loop and model benches; the best code is
the cal bench's, from its main table):

| corner | calibrated code (best) | cycles | settling (mV) | gain error (%) | power (mW) | PM / CM PM (deg) | model vs transistors (mV) |
|---|---|---|---|---|---|---|---|
| tt | 15, search failed (7) | 60 | 0.43 | -0.16 | 2.62 | 79.9 / 76.0 | 0.179 |
| ss_hot | 15, search failed (2) | 60 | 85.5 | -23.2 | 2.23 | 88.2 / 87.2 | 0.267 |
| ff_cold | 0 (1) | 15 | 1.66 | -4.90 | 1.34 | 60.2 / 61.9 | 0.010 |
| ss_cold | 15, search failed (9) | 60 | 0.08 | -0.12 | 1.36 | 76.4 / 72.4 | 0.110 |

No flag passes at any code at tt, ss_hot and ss_cold, and every flag passes at ff_cold (the per-code
tables are in the design notes and the datasheet's Figure 1). Over the 8 mismatch samples at tt the search
fails in every one (code 15) and the gain error is -0.133 to -0.239 % (met by 0.011 %; at tt the
options lie within 0.001 % of the convergence reference). The residue after the turn-round steps is
0.44 mV at tt and 0.84 mV at ss_cold, 24.8 mV at ff_cold and 83.0 mV at ss_hot, with D valid 0.46 ns
(ss_cold) to 1.36 ns (ff_cold) before PH2 rises; over the mismatch samples at tt, which that row does
not judge, the falling full-scale step leaves up to 2.06 mV (sample 6). The logic's flow has 0 violations (15 global
density markers counted apart, see section 5) and setup and hold slacks of 0.662 and 0.383 ns at the
slow corner, 1.322 and 0.100 ns at the fast one. The drawn core: DRC and LVS of ringamp, cmfb and
core clean, `ringamp_x` 4.92 mV on the extracted ringamp at tt (pending). The crossed corners (`make
corners-crossed` on commit fcef13f, the fifth cut's circuits and timing; not rerun on this cut) met every
row of the blocks' short benches and of the loop bench at all seven crossings (design notes).

Status by view:

| view / check | status | shown by |
|---|---|---|
| schematic (cells/) | every block on kit devices with its estimated wiring, sixth cut | `signoff run signoff/rubringamp.toml` (kind models) |
| schematic simulation | every locked transistor row measured at every corner and sample; the search fails at tt, ss_hot and ss_cold and stops at code 0 at ff_cold | the run above, `spec` |
| model | parameters from its own block runs at each corner; settled residue within 0.27 mV of the transistors'; the pipeline estimate from it | `model` and `pipeline` benches |
| logic | Icarus self-check (190 checks), reset test and the bench around the model (three parameter files, 0 failures) pass; d_cosim smoke test passes; in the stage through d_cosim | `logic` bench, `make logic-sim`, `make cosim-smoke` |
| logic's flow | ORFS (ihp-sg13g2) to a routed, DRC-checked block; OpenSTA at the slow and fast corners with a 5 % derate | `flow` bench |
| layout, extraction, DRC, LVS | ringamp (main and replica) and cmfb in `layout/core.tcl`; DRC clean and LVS matched for ringamp, cmfb and core; the layout fault caught (`doc/core-layout.png`) | `signoff run signoff/core.toml` |
| extracted simulation | the ringamp alone (`ringamp_x`, tt, 4.92 mV, pending); the stage's rows on the schematic | pending `core_extracted_rows` |

Only `SIGNOFF PASS` is signed off; with the committed pending list this stage ends `SIGNOFF OPEN`, every
unmet item on `signoff/pending` (printed by CI).

## 3. Set-up

On a fresh machine of this project's kind (the EDA tools and the IHP kit are on it), two commands from the
project's root do all that is needed:

    make stage     # the main job: builds the logic's d_cosim library, runs the whole stage at tt
    make check     # the tests: logic benches, d_cosim smoke test, signoff run on every configuration

`make check` is what `.ci/run` calls. `make sim BENCH=cal CORNER=ss_hot` runs one bench at one corner,
`make convergence CODE=n CORNER=c` the convergence study (R25; CORNER defaults to tt), `make
corners-crossed` each block's shortest bench at the crossed corners, and `make plots RUN=folder
LABEL="..."` the datasheet's plots and tables from a run's folder (it installs numpy and matplotlib
into a venv under build/ the first time).

## 4. Tools the project needs

- `signoff` (the project's sign-off; `signoff help`) runs every bench at every corner and mismatch sample
  and judges each figure against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS`
  is signed off. `SIGNOFF OPEN` means every failure stands on the pending list.
- ngspice 45 with d_cosim and `ngspice vlnggen` (Verilator 5), Icarus Verilog (the logic's benches and the
  model), OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2) and KLayout (the logic's
  flow and its DRC), Yosys with read_slang, Magic (the drawn core; `$PYTHON_EXE` with the klayout module
  for its picture), Tcl, GNU make and the IHP SG13G2 kit under `$PDK_ROOT`.

The stage's pins and the search logic's ports are tabulated in the datasheet (`doc/datasheet.md`,
section 2).

## 5. Where the design departs from the plan

- **Ringamp (R1, R20, R22, R34).** No CMOS-switch resistor in stage 2 yet (pending
  `ringamp_stage2_resistor`): each side is three stages, every one reset at its own level while PH1 (AZ)
  is high (stages 1 and 2 auto-zeroed, AC-coupled from the stage before through 200 fF), and stage 3's
  gates AC-coupled from stage 2 (240 fF) and reset to VB3N/VB3P, the gate levels at which a 150-fold
  replica in cgm_bias carries the constant-Gm current. Every stage is released on AZ, before PH2 steps the
  summing nodes. The stage-1 and stage-2 outputs are pins (O1P O1N XP XN), so that the replica's parent
  can load them. The CODE and EN pins are kept in the port list and unused inside.
- **Wiring (R33).** Every schematic carries its estimated wiring as CW elements: the ringamp and the cmfb
  their drawn core's extraction a node, the other cells 1 fF + 0.5 fF a device terminal, and 5 fF on each
  net between two blocks. The LVS views of the drawn cells (`build/lvs/`, written by `make layout`) are
  the cells less their CW lines.
- **DAC (R30).** I1pin = (code + 7) Iu with Iu = Iref/2 (5 uA at tt), I2pin = I1pin/2. The replica's
  branches are the main's devices at the main's currents.
- **MDAC (R23, R37).** Bootstrapped NMOS input and flip switches (leaf `bootsw`), summing nodes reset to
  VREFN (the ringamp is AC-coupled), D = 0 by a split Cs (one half to each reference, no mid-rail switch);
  the MDAC's VCM port is unused. It brings its sampling edge PE out, and the sub-ADC is clocked from PE
  through three inverters, so its comparators' kick lands after the sample is frozen. The replica has its
  own lean copy, `mdac_rep` (D fixed at +1).
- **Timing (R10).** The plan's PH1E (T/2 - 0.40 ns) now samples the replica alone. The main MDAC samples
  on a phase of its own, PS, 2 ns before PH2, so the sub-ADC's D is valid when PH2 rises and the Cs
  plates no longer float into the amplify phase (with them floating, steps that turn the output round
  missed 1.2 mV at ss_cold). PH2 and the strobes come 1 ns before T/2 and 3T/4, so the amplify phase is
  10.75 ns and the track phase 8.75 ns at 50 MS/s; the strobes keep their place after PH2's rise.
- **Replica (R19, R31).** The same ringamp at the main's bias, with every capacitance its loop sees 1.4
  times the main's (krep): mdac_rep's capacitors, its output load, its summing nodes, and its stage-1 and
  stage-2 outputs through dummy devices and cap_cmim. Its phases have no added delay.
- **Detector (R16, R18, R28, R32).** A capacitive-subtraction front end (`det_frontend`) whose reference
  plates swap between VREFP and VREFN, so each window edge is a capacitor ratio times the reference span;
  two-input double-tail comparators (a StrongARM latch behind a separate input stage) at a fixed common
  mode; two decisions, on DSTB2 (3T/4 - 0.9 ns) and DSTB (3T/4 + 0.9 ns), about half the replica's
  ringing period apart, SETTLED only when both pass.
- **Bias lines and CMFB (R27).** 500 fF from each IB1/IB2 mirror gate line to VDD (in idac4, main and
  replica), and in the cmfb a lead network on VCMFB (500 fF in series with ~20 kOhm to VSS) with a PH1
  switch that sets VCMFB to VBCM. The cmfb's PH2 gates that put the refresh capacitors across the sense
  capacitors are 3/6 um, so that the refresh charge reaches the outputs during the slew at ss_cold.
- **Search logic (R17, R29).** A 12-cycle wait after every rise of rep_en; done on edge 60 at the worst.
- **Benches (R13, R26, R35, R37).** The input reaches the stage through 50 Ohm a side and every phase
  through 100 Ohm with 50 ps edges. The stage bench's ramp has 11 points (3 to 4 a D region) and a PH2 held
  8 T, then nine turn-round steps (after the opposite full scale, each PH2 held 4 T); it stops one cycle
  after the last held step and carries neither the ramp nor the turn-round steps above 60 MS/s. The cal bench runs three
  transients that each hold only the blocks that act; the loop bench takes its code from the search and its
  DC point from servos described in its header.
- **Simulator options (R25).** Trapezoidal integration, reltol 1e-3, trtol 1 in every deck, and a
  largest step of 0.25 ns (`tmax`) in every deck that reads the residue (the convergence tables in the
  design notes; on this cut at code 15, where the failed search leaves the bias, these lie within
  0.031 mV and 0.0008 % of reltol 1e-4 at 0.1 ns at ss_cold and within 0.004 mV at tt, where a 2 ns
  step read the turn-round residue 0.31 mV high).
- **Model (R12).** `model/rubringamp_model.sv` takes its parameters at each corner from the model bench's
  own block runs, one temperature a corner; the sub-ADC's thresholds are read at the MDAC's input (within
  8 mV of ±150 mV since PS), and the detector's window is its design value (±60 mV). The pipeline bench
  (stretch) builds eight stages and a 2-bit back end from the model at the stage's calibrated code, with
  noise from `.noise` of the sampling network only.
- **Logic's flow.** The flow counts the KLayout deck's global density and coverage markers apart
  (`density_markers`), since the block gets its fill with the chip's logic around it; every other rule,
  routing and antenna violation is in `flow.violations`. SETTLED's input budget spans DSTB's rise plus
  the detector's decision time at ss_cold (2.5 ns).
- **Layout.** `layout/core.tcl` draws the ringamp (main and replica) and the cmfb at this cut's sizes;
  `signoff/core.toml` (kind analog) checks DRC, LVS, one row on the extracted ringamp alone and the
  planted layout fault. The layout keys are not yet in `signoff/rubringamp.toml` (pending
  `core_extracted_rows`).

## 6. Files

The project's folders hold the following.

| folder | what |
|---|---|
| `cells/` | one block a file: ringamp, cmfb, mdac (and mdac_rep), bootsw, cgm_bias, idac4, strongarm, strongarm_det, det_frontend, det_logic, subadc_logic, ref_ladder, phase_gate; parents subadc, detector, replica, mainpath, stage |
| `rtl/` | cal_search.sv, its d_cosim top, `Makefile.inc` (Verilator build, logic tests) |
| `model/` | rubringamp_model.sv, the stage's real-number model |
| `benches/` | stage, subadc, start, switches, detector, idac4, ringamp_x (decks); cal, loop, model, pipeline (Tcl); logic; `lib/` shared deck pieces, Tcl and the model's fit procedures; `converge.tcl` (R25) and `crossed/` (crossed corners), outside CI |
| `flow/` | the search logic through OpenROAD-flow-scripts and OpenSTA: `flow.tcl`, its config, SDC and hooks |
| `signoff/` | `rubringamp.limits.toml` (locked copy), `rubringamp.toml` (benches, cells, project rows, faults), `core.toml` (the drawn core, kind analog), `pending` |
| `layout/` | `core.tcl` (Magic Tcl with the kit's device generators), `Makefile.inc` (`make layout`), `core.spice` (the core's netlist for LVS), `png.py` (writes `doc/core-layout.png`) |
| `tests/` | `check.sh` (the test command), `bench_timing.sh`, `cases/` (the logic's and the model's benches and their inputs, d_cosim smoke deck, the flow's known reports), `faults/` (planted faults) |
| `doc/` | datasheet and its plots (`plots.py`, `Makefile.inc`, `plots/`, generated from a named run), design notes, review table, second review's cases, the layout's picture |

## 7. CPU budget and bench run times

The plan (R26, R35): about 620 PSP devices cost ~8 ms a Newton iteration; a 20 ns cycle takes ~300 time
points, most of them at the phases' edges. Measured CPU a cycle on the first cut, tt: the whole stage
with the logic 13 s, the replica loop with the logic 7 s, the replica loop without it 4.7 s, the main
path 5 s. Cycles a run in this cut, and the budget that the plan set for each bench before it was written:

| bench | runs | cycles a run | budget (CPU-min) |
|---|---|---|---|
| stage | 16 (4 corners, 8 samples, 4 at 80 MS/s) | 4 + search (15-60) + 15 after DONE + 8 T held + 9 turn-round steps of 2 cycles and 4 T held + 1 (80 MS/s: 4 after DONE, no ramp or turn-round steps) | 16 x 6-17 min |
| cal | 12 (4 corners, 8 samples) | search 15-60 (replica loop, logic); flags 64 (replica loop); main 84, half held | 12 x 12-17 min |
| loop | 4 | search 15-60; main path 13; two DC points and four AC sweeps | 4 x 5-8 min |
| subadc, detector, switches, start, idac4, logic | 34, 4, 4, 8 (and 8 for the fault), 4, 1 | short decks | ~35 |
| model | 4 | sub-ADC at the MDAC's input; MDAC loop at 5 codes; fit at code 8; replica at 3 codes; main path at code 8 (87 cycles in all) | 4 x 4 min |
| pipeline | 2 (tt, -40 and 125 C) | the model bench's runs, then the model in Icarus (1024 samples) | 2 x 7 min |
| flow | 1 | ORFS on the search logic, 2 threads, then OpenSTA twice | 4 min |

Measured in the CI run of commit 38bfbdf above (wall minutes of each run from its files' times, 8 at
once on 8 cores with nothing else running, so CPU-minutes):

| bench | runs | tt (min) | longest (min) | CPU-minutes |
|---|---|---|---|---|
| stage | 16 | 9.6 | 10.0 | 138.0 |
| cal | 12 | 7.8 | 7.9 | 88.6 |
| loop | 4 | 3.3 | 3.4 | 12.0 |
| model | 4 | 2.9 | 2.9 | 10.3 |
| subadc | 34 | 0.3 | 0.3 | 9.2 |
| pipeline | 2 | 4.0 | 4.0 | 7.7 |
| detector | 4 | 1.3 | 1.5 | 5.1 |
| flow | 1 | 1.1 | 1.1 | 1.1 (2 threads) |
| switches, start, idac4, logic | 4, 8, 8, 1 | 0.1 | 0.2 | 0.8 |
| faults (start, model, logic) | | | | about 3 |
| all | | | | about 276 |

The failed searches run to 60 cycles in every stage, cal and loop run at tt, ss_hot and ss_cold and in
every mismatch sample, so the stage and cal benches take 227 CPU-minutes. The run took 40 minutes on
8 cores, within the bar of 60 minutes and over the aim of 240 CPU-minutes (pending `ci_cpu_time`). The
turn-round steps add 54 cycles to each 50 MS/s stage run, most of them held; with the 0.25 ns largest step the
model bench went from 6.3 to 10.3 CPU-minutes and the stage bench from 128.7 to 138.0 (CI run of commit
d0e736f against this one). `signoff run signoff/core.toml` (layout, DRC, LVS, the extracted ringamp's
row and the layout fault) takes about a minute.
