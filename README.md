# rubringamp-biascal

The first stage of the 10-bit current-sense ADC of an automotive motor-control chip, in IHP SG13G2 (1.2 V
devices): a fully differential 1.5-bit switched-capacitor MDAC of gain two, driven by a three-stage ring
amplifier whose first two stages are biased by a 4-bit current DAC that a calibration search sets. A
constant-Gm beta multiplier holds the third stage; the search steps the code up until a replica ringamp's
settling detector (two StrongARM comparators behind a capacitive front end) reports the replica within
±60 mV of its target at two instants around half the amplify phase. Target: residue settled to 1.2 mV at
50 MS/s from -40 to 125 C on 1.08 to 1.32 V, over corners and mismatch, with its core drawn and extracted.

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
            └─► replica: phase_gate, ringamp + cmfb + mdac_rep + load ─► detector:
                det_frontend (capacitive subtraction) ─► strongarm_det ×2 ─► det_logic (two decisions)
```

## Results

RESULTS

Only `SIGNOFF PASS` is signed off; this stage ends `SIGNOFF OPEN`, with every unmet item in
`signoff/pending` (printed by CI).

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

BUDGET
