# rubringamp-biascal

The first stage of the 10-bit current-sense ADC of an automotive motor-control chip, in IHP SG13G2 (1.2 V
devices): a fully differential 1.5-bit switched-capacitor MDAC of gain two, driven by a three-stage ring
amplifier whose first two stages are biased by a 4-bit current DAC that a calibration search sets. A
constant-Gm beta multiplier holds the third stage; the search steps the code up until a replica ringamp's
settling detector (two StrongARM comparators behind a capacitive front end) reports the replica within
±60 mV of its target at two instants around half the amplify phase. Target: residue settled to 1.2 mV at
50 MS/s from -40 to 125 C on 1.08 to 1.32 V, over corners and mismatch, with its core drawn and extracted.

This is the second cut (the repairs of issue 7, part 1): every block on transistors and redesigned where
the first cut failed (ringamp at 1.08 V and -40 C, switches at mid-rail, a detector that does not kick
the replica or read its common mode, the search's wait), the benches cut to the blocks that act, and the
simulator's options chosen by a convergence run. The calibration does not yet map the code: the flags
rise once with the code but two codes above the best at tt (design notes, calibration mapping). Corners,
mismatch and the drawn core are still open; every unmet row is on the pending list.

## Block diagram

```
 VINP/VINN ─┬─► mainpath: subadc (strongarm ×2) ─► DP DN DV ─► mdac (Cs = Cf = 200 fF a side,
            │             bootstrapped switches, bootsw) ◄── VREFP VREFN
            │             mdac ⇄ ringamp (main) ◄── cmfb ◄── VBCM_M      OUTP/OUTN ──► residue
            │                        ▲ IB1M IB2M, VB3N/VB3P                      (bench: 200 fF a side)
 ref_ladder ┼─► T75 (sub-ADC), T285 (replica input)
 (rppd)     │   cgm_bias ─► IREF ─► idac4 ─► IB1/IB2/VBCM for main and replica
            │   (beta multiplier,      ▲ CODE<3:0>, REP_EN
            │    start-up leg)         │
            │                    cal_search (SystemVerilog; d_cosim + Verilator in ngspice)
            │                          ▲ SETTLED
            └─► replica: phase_gate, ringamp + cmfb + mdac_rep (¼ bias) ─► detector:
                det_frontend (capacitive subtraction) ─► strongarm_det ×2 ─► det_logic (two decisions)
```

## Results

Every locked row and the project's own rows, from the CI run of `.ci/run` on a clean clone of commit
27967ff (2026-12-20, 11:11 to 12:04 UTC, 52.6 minutes on 8 cores; `signoff run signoff/rubringamp.toml`
on the schematic, trapezoidal integration, reltol 1e-3, trtol 1). Its verdict was SIGNOFF FAIL against
the pending list it carried: four rows failed that the list did not yet hold (phase_margin and
cm_phase_margin, no value at ss_hot; force_agreement and its mismatch run). The committed
`signoff/pending` holds them, with every other failed item, so the same figures give SIGNOFF OPEN. Each
figure is the worst over the corners and samples its row holds, where it occurred, as signoff printed it.

| row | status | figure (worst, where) |
|---|---|---|
| residue_settling | fail (pending) | 9.6201 mV (at most 1.2) at ff_cold; 4 values from 0.3795 to 9.6201, 2 outside |
| gain_error | fail (pending) | -1.15941 % (at least -0.25, at most 0.25) at ff_cold; 4 values from -1.1594 to 0.44421, 4 outside |
| gain_error_mismatch | fail (pending) | -0.667642 % (at least -0.25, at most 0.25) at tt sample 4; 8 values from -0.66764 to -0.45553, 8 outside |
| phase_margin | no value at ss_hot (pending added after the run) | 1 of 4 runs gave no value: at ss_hot, the command of bench loop exited with 1: ERROR: the PH2 operating point differs from the transient's by 5.89 mV (more than 5 mV, review R9); see build/signoff/rubringamp/spec/loop/ss_hot/command.log |
| cal_code_error | fail (pending) | 15 codes (at least -1, at most 1) at ss_cold; 4 values from -1 to 15, 3 outside |
| cal_code_error_mismatch | fail (pending) | 13 codes (at least -1, at most 1) at tt sample 7; 8 values from -3 to 13, 8 outside |
| cal_cycles | pass | 60 cycles (at most 64) at ss_cold; 4 values from 21 to 60 |
| cal_cycles_mismatch | pass | 60 cycles (at most 64) at tt sample 4; 8 values from 27 to 60 |
| subadc_hi_error | pass | -0.45 mV (at least -40, at most 40) at ss_hot; 4 values from -0.45 to 0.05 |
| subadc_hi_error_mismatch | pass | -20.95 mV (at least -40, at most 40) at tt sample 27; 30 values from -20.95 to 15.55 |
| subadc_lo_error | pass | -0.45 mV (at least -40, at most 40) at ss_cold; 4 values from -0.45 to 0.05 |
| subadc_lo_error_mismatch | pass | 26.55 mV (at least -40, at most 40) at tt sample 8; 30 values from -15.45 to 26.55 |
| power | pass | 0.880042 mW (at most 2.4) at tt |
| model_residue | fail (pending) | there is no [[bench]] named model yet |
| stage_in_range | pass | 0 points (at most 0) at tt; 4 values from 0 to 0 |
| start_up | pass | 100.188 % (at least 90, at most 110) at ff_cold temp=125; 8 values from 99.999 to 100.19 |
| cm_phase_margin | no value at ss_hot (pending added after the run) | 1 of 4 runs gave no value: at ss_hot, the command of bench loop exited with 1: ERROR: the PH2 operating point differs from the transient's by 5.89 mV (more than 5 mV, review R9); see build/signoff/rubringamp/spec/loop/ss_hot/command.log |
| force_agreement | fail (pending added after the run) | 2 codes (at most 0) at ss_cold; 4 values from 0 to 2, 3 outside |
| force_agreement_mismatch | fail (pending added after the run) | 9 codes (at most 0) at tt sample 7; 8 values from 0 to 9, 7 outside |
| logic_bench | fail (pending) | 1 of 1 runs gave no value: at tt, no line 'failures = number' was printed (only: reset_unknown, rtl_failures); see build/signoff/rubringamp/spec/logic/tt/command.log |
| logic_reset | pass | 0 outputs (at most 0) at tt |
| flow_violations | fail (pending) | there is no [[bench]] named flow yet |
| flow_setup_slow | fail (pending) | there is no [[bench]] named flow yet |
| flow_hold_slow | fail (pending) | there is no [[bench]] named flow yet |
| flow_setup_fast | fail (pending) | there is no [[bench]] named flow yet |
| flow_hold_fast | fail (pending) | there is no [[bench]] named flow yet |
| stage_settling_tt | pass | 0.3795 mV (at most 1.2) at tt |
| stage_gain_tt | fail (pending) | -0.48188 % (at least -0.25, at most 0.25) at tt |
| cal_code_tt | fail (pending) | 2 codes (at least -1, at most 1) at tt |
| stage_in_range_tt | pass | 0 points (at most 0) at tt |
| stage_power_tt | pass | 0.880042 mW (at most 2.4) at tt |
| startup_leg_off | pass | 0.0156645 uA (at most 0.2) at ff_cold temp=125; 8 values from 2.2421e-07 to 0.015665 |
| switch_ron | pass | 235.6 Ohm (at most 300) at ss_cold; 4 values from 136.61 to 235.6 |
| detector_low_edge | pass | -1.45245 mV (at least -10, at most 10) at ff_cold; 4 values from -1.4525 to -0.74295 |
| detector_high_edge | pass | 4.3289 mV (at least -10, at most 10) at ss_hot; 4 values from -4.06 to 4.3289 |
| idac_monotonic | pass | 0.000912731 LSB (at most 0.5) at ss_cold; 4 values from 0.00052464 to 0.00091273 |
| replica_off | pass | 0.00105328 uA (at most 0.01) at ss_hot; 4 values from 7.3068e-07 to 0.0010533 |
| logic_rtl_selfcheck | pass | 0 checks (at most 0) at tt |

The whole stage at each corner, from the same run (stage, cal and loop benches; best code from the cal
bench's main table):

| corner | calibrated code (best) | cycles | settling (mV) | gain error (%) | power (mW) | PM / CM PM (deg) |
|---|---|---|---|---|---|---|
| tt | 10 (8) | 45 | 0.38 | -0.48 | 0.88 | 52.7 / 51.9 |
| ss_hot | 2 (3) | 21 | 3.71 | +0.44 | 0.38 | no value (R9 missed by 5.89 mV) |
| ss_cold | 15 (0) | 60 | 0.97 | +0.27 | 0.62 | 43.4 / 44.9 |
| ff_cold | 9 (3) | 42 | 9.62 | -1.16 | 0.97 | 51.6 / 51.9 |

At 80 MS/s (stretch) the settling reaches 102.7 mV at ff_cold (2.9 mV at best). At ss_cold the main's
table meets 1.2 mV at code 0 (0.40 mV) and then not again until code 14, so the best code there is a
lucky one.

Status by view:

| view / check | status | shown by |
|---|---|---|
| schematic (cells/) | every block on kit devices, second cut | `signoff run signoff/rubringamp.toml` (kind models) |
| schematic simulation | every locked transistor row measured at every corner and sample; the calibration's flags monotonic at tt but two codes above the best | the run above, `spec` |
| logic | Icarus self-check (190 checks) and reset test pass; d_cosim smoke test passes; in the stage through d_cosim | `make logic-sim`, `make cosim-smoke`, `logic` bench |
| layout, extraction, DRC, LVS | not drawn yet (issue 7, part 3) | pending `core_layout` |
| extracted simulation | not yet: every row is judged on the schematic | pending `core_layout` |

Only `SIGNOFF PASS` is signed off; with the committed pending list this stage ends `SIGNOFF OPEN`, every
unmet item on `signoff/pending` (printed by CI).

## Set-up

On a fresh machine of this project's kind (the EDA tools and the IHP kit are on it), from the root:

    make stage     # the main job: builds the logic's d_cosim library, runs the whole stage at tt
    make check     # the tests: logic bench, d_cosim smoke test, signoff run on every configuration

`make check` is what `.ci/run` calls. `make sim BENCH=cal CORNER=ss_hot` runs one bench at one corner;
`make convergence CODE=n` runs the convergence study (R25); `make corners-crossed` runs each block's
shortest bench at the crossed corners and writes its table into the design notes.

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
| PH1, PH1E, PH2 | in | logic | phases: track, sample, amplify |
| DSTB, DSTB2 | in | logic | the detector's two strobes around half the amplify phase (replica only) |
| CODE3..0 | in | logic | bias code from the search logic (or forced by the tester through it) |
| REP_EN | in | logic | replica and its bias on (calibration, forced mode) |
| SETTLED | out | logic | detector's flag: both decisions inside the window, held to the next pair |
| DP, DN, DV | out | logic | sub-ADC decision and its valid flag, zero in PH1 |
| VDD, VSS | supply | | 1.08 to 1.32 V |

The search logic (`rtl/cal_search.sv`): clk, rst_n, cal_start, force_en, force_code[3:0], settled →
code[3:0], rep_en, done, fail, settled_o (the tester's pin). After every rise of rep_en (reset release,
cal_start, entering force mode) it waits 12 cycles before a flag counts; three cycles a code; done on
edge 60 at the worst.

## Where the design departs from the plan

- **Ringamp (R1, R20).** No CMOS-switch resistor bank: each side is three stages, every one reset at its
  own level while PH1 is high (stages 1 and 2 auto-zeroed, AC-coupled from the stage before), and stage 3's
  gates AC-coupled from stage 2 and reset to VB3N/VB3P, the gate levels at which a 100-fold replica in
  cgm_bias carries the constant-Gm current. Once settled every stage returns to its reset level, so stage
  3's quiescent current (and the dead zone) does not follow the code and no V_GS is stacked on another at
  1.08 V. The ringamp's CODE pins are kept in its port list and unused inside (I1 and I2 follow the code
  through IB1/IB2). VB3N/VB3P are stage-3 gate levels now, not switch-gate biases.
- **MDAC (R23).** Bootstrapped NMOS input and flip switches (leaf `bootsw`), summing nodes reset to VREFN
  (the ringamp is AC-coupled), D = 0 by a split Cs (one half to each reference, no mid-rail switch); the
  MDAC's VCM port is unused. The replica has its own lean copy, `mdac_rep` (D fixed at +1).
- **Detector (R16, R18, R28).** A capacitive-subtraction front end (`det_frontend`) whose reference plates
  swap between VREFP and VREFN, so each window edge is a capacitor ratio times the reference span and
  the ladder's T240 taps are no longer used; two-input double-tail comparators (a StrongARM latch behind
  a separate input stage) at a fixed common mode; two decisions, on a new strobe DSTB2 (3T/4 - 0.65 ns)
  and on DSTB (now 3T/4 + 0.65 ns), SETTLED only when both pass.
- **Replica (R2, R19).** Half the main's I1/I2 from idac4, stage-3 reset levels at 1.5 times the main's
  current, and no load beyond the detector's front end (with the main's 200 fF the flags passed only at
  codes 1 and 2 at tt; design notes). Its phases have no added delay.
- **Search logic (R17, R29).** A 12-cycle wait after every rise of rep_en; done on edge 60 at the worst.
- **Benches (R13, R26).** The stage bench's ramp has 11 points (3 to 4 a D region) and a PH2 held 8 T;
  the cal bench runs three transients that each hold only the blocks that act (the search on the replica
  loop with the logic; the flags on the replica loop with the code forced by the bench at the logic's
  timing, the force pins being the logic bench's to test; the main's table on the main path); the loop
  bench takes its code from the search and its DC point from servos described in its header.
- **Simulator options (R25).** Trapezoidal integration, reltol 1e-3, trtol 1 in every deck (the
  convergence table in the design notes).


## Files

| folder | what |
|---|---|
| `cells/` | one block a file: ringamp, cmfb, mdac (and mdac_rep), bootsw, cgm_bias, idac4, strongarm, strongarm_det, det_frontend, det_logic, subadc_logic, ref_ladder, phase_gate; parents subadc, detector, replica, mainpath, stage |
| `rtl/` | cal_search.sv, its d_cosim top, `Makefile.inc` (Verilator build, logic tests) |
| `benches/` | stage, subadc, start, switches, detector, idac4 (decks); cal, loop (Tcl); logic; `lib/` shared deck pieces and Tcl; `converge.tcl` (R25) and `crossed/` (issue 5), outside CI |
| `signoff/` | `rubringamp.limits.toml` (locked copy), `rubringamp.toml` (benches, cells, project rows, faults), `pending` |
| `tests/` | `check.sh` (the test command), `cases/` (logic bench, d_cosim smoke deck), `faults/` (planted faults) |
| `doc/` | design notes, review table, second review's cases |

## CPU budget and bench run times

The plan (R26) before the benches were rewritten: about 620 PSP devices cost ~8 ms a Newton iteration;
a 20 ns cycle takes ~300 time points, most of them at the phases' edges (profile of the search deck,
design notes). Measured CPU a cycle on the first cut, tt: the whole stage with the logic 13 s, the
replica loop with the logic 7 s, the replica loop without it 4.7 s, the main path 5 s.

| bench | runs | cycles a run | budget (CPU-min) |
|---|---|---|---|
| stage | 16 (4 corners, 8 samples, 4 at 80 MS/s) | 4 + 12 + 3 a code searched (21-60) + 15 + 8 T held (~4) | 16 x 8-15 min = 130-240 |
| cal | 12 (4 corners, 8 samples) | search 21-60 (replica loop, logic); flags 64 (replica loop); main 84, half held | 12 x 15-17 min = 180-200 |
| loop | 4 | search 21-60; main path 13; two DC points and four AC sweeps | 4 x 5-8 min = 20-30 |
| subadc, detector, switches, start, idac4, logic | 34, 4, 4, 8 (and 8 for the fault), 4, 1 | short decks | ~25 |
| all | | | 355-495, against the aim of 240 |

Measured in the CI run above (wall minutes of each run, 8 at once on 8 cores, so CPU-minutes):

| bench | runs | tt (min) | longest (min) | CPU-minutes |
|---|---|---|---|---|
| cal | 12 | 15.1 | 17.1 | 173.7 |
| stage | 16 | 10.7 | 12.9 | 167.1 |
| loop | 4 | 5.5 | 7.2 | 22.4 |
| subadc | 34 | 0.5 | 0.6 | 17.2 |
| detector | 4 | 1.8 | 2.1 | 7.6 |
| switches | 4 | 0.2 | 0.2 | 0.8 |
| start | 8 | - | 0.0 | 0.1 |
| idac4 | 4 | 0.0 | 0.0 | 0.1 |
| logic | 1 | 0.0 | 0.0 | 0.0 |
| all | | | | 389.2 |

CI's total: 52.6 minutes on 8 cores (inside the 60-minute bar), 389 CPU-minutes (over the aim of 240;
pending `ci_cpu_time`). The first cut's CI took 91 minutes.
