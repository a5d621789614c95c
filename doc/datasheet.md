# rubringamp-biascal: datasheet

## 1. Description

rubringamp-biascal is the first stage of a 10-bit pipelined current-sense ADC in IHP SG13G2 (1.2 V
devices). A fully differential 1.5-bit switched-capacitor MDAC of gain two is driven by a three-stage ring
amplifier (ringamp). The ringamp's third stage is biased from a constant-Gm beta multiplier. Its first and
second stages take their current from a 4-bit current DAC whose code is set by a calibration search. The
search steps the code up from 0 until the settling detector of a replica ringamp reports the replica
inside ±60 mV of its target at two instants about half the amplify phase. The replica is the main
ringamp at the main's bias with every capacitance its loop sees 1.4 times larger, so that it is a
time-scaled copy of the main.

The residue must settle to 1.2 mV at the end of the amplify phase at 50 MS/s, from -40 to 125 °C on a
1.08 to 1.32 V supply. Every figure below says whether it comes from the schematic (kit devices with
estimated wiring), the extracted core or the model.

The block diagram shows the main path, the bias and the calibration loop.

```
 VINP/VINN ─┬─► subadc (2 × strongarm, clocked from the MDAC's sampling edge) ─► DP DN DV
            │        │ D
            ├─► mdac (Cs = Cf = 200 fF a side, bootstrapped switches) ◄── VREFP VREFN
            │        ⇅ SUMP/SUMN, OUTP/OUTN ──────────────────────────────────► residue
            │     ringamp (main) ◄── cmfb
            │        ▲ IB1M IB2M VBCM_M            ▲ VB3N VB3P
 ref_ladder ┼─► T75 (sub-ADC thresholds), T285 (replica input)
            │   cgm_bias ─► IREF ─► idac4 ─► main and replica bias
            │                         ▲ CODE3..0, REP_EN
            │                   cal_search (logic) ◄── SETTLED
            └─► replica: ringamp + cmfb + mdac_rep (loads × 1.4) ─► detector (det_frontend,
                2 × strongarm_det, det_logic: two decisions) ─► SETTLED
```

## 2. Pins

The stage (`cells/stage.spice`, subcircuit `stage`) has the following pins, in the order of its port list.

| pin | direction | domain | description |
|---|---|---|---|
| VINP, VINN | input | analog | differential input, 1.2 Vpp full scale about VCM |
| OUTP, OUTN | output | analog | residue 2·Vin − D·(VREFP − VREFN), valid at the end of PH2 |
| VREFP, VREFN | input | reference | MDAC references and the resistor ladder's ends |
| VCM | input | reference | common-mode level, to which the main and replica cmfbs reset their outputs |
| PH1, PS, PH1E, PH2 | input | logic | track and reset, the main MDAC's sampling edge, the replica's sampling edge, amplify |
| DSTB, DSTB2 | input | logic | the detector's two strobes, 5 ns ∓ 0.9 ns after PH2 rises |
| CODE3..CODE0 | input | logic | bias code from the search logic |
| REP_EN | input | logic | replica and its bias branches on |
| SETTLED | output | logic | the detector's flag, high when both decisions lie inside the window |
| DP, DN, DV | output | logic | sub-ADC decision and its valid flag, low during PH1 |
| VDD, VSS | supply | | 1.08 to 1.32 V |

The search logic (`rtl/cal_search.sv`, module `cal_search`) drives the code and REP_EN. Its ports are
listed below.

| port | direction | description |
|---|---|---|
| clk | input | logic clock, rising at the start of PH1 |
| rst_n | input | asynchronous reset, active low |
| cal_start | input | restarts the search |
| force_en, force_code[3:0] | input | tester's forced code |
| settled | input | SETTLED from the stage |
| code[3:0] | output | to CODE3..CODE0 |
| rep_en | output | to REP_EN, high from reset until done |
| done, fail | output | the search has finished (done), or found no settled code and left code 15 (fail) |
| settled_o | output | registered flag for the tester |

After every rise of rep_en the logic waits 12 cycles before a flag counts, then judges each code for three
cycles. The search ends at the first settled code, so done comes at most 60 cycles after reset is
released.

## 3. Operating conditions

The stage is judged at four corners. The mismatch runs use 8 fixed-seed samples at tt (30 for the
sub-ADC).

| corner | process | VDD (V) | temperature (°C) | resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 | 27 | typical |
| ss_hot | slow | 1.08 | 125 | worst case |
| ff_cold | fast | 1.32 | -40 | best case |
| ss_cold | slow | 1.08 | -40 | worst case |

The testbench supplies references, clocks and load as follows.

| quantity | value |
|---|---|
| VREFP, VREFN, VCM | 0.9 V, 0.3 V, 0.6 V |
| sample rate | 50 MS/s (T = 20 ns), and 80 MS/s for the stretch row |
| input source | 50 Ω a side |
| phase drivers | 100 Ω output resistance, 50 ps edges |
| load | 200 fF a side of cap_cmim (the next stage's sampling capacitors) |
| power | every source that feeds the stage (VDD, VREFP, VREFN, VCM), averaged over ten cycles after done |

The phases are given in the next table, with t = 0 at the start of a cycle.

| signal | high from | high until |
|---|---|---|
| PH1 | 0 | T/2 − 1.25 ns |
| PS | 0 | T/2 − 3.0 ns |
| PH1E | 0 | T/2 − 1.40 ns |
| PH2 | T/2 − 1.0 ns | T − 0.25 ns |
| DSTB2 | 3T/4 − 1.9 ns | 3T/4 − 1.0 ns |
| DSTB | 3T/4 − 0.1 ns | T − 0.25 ns |
| clk | 0 | T/2 |

The main MDAC samples on the fall of PS and the sub-ADC decides from there, so D is valid before PH2
rises and the Cs plates go to their references as the amplify phase starts. PH1E samples the replica
alone. The amplify phase (10.75 ns at 50 MS/s) is 2 ns longer than the track phase.

## 4. Results

The table holds every locked row of the specification and the project's own rows. Each cell is the worst
value at that corner (over the temperatures, supplies or rates the row names), and the mismatch column
gives the range over the samples. A row marked pending is on the project's list of open items
(`signoff/pending`). The view column says what was simulated: schematic means kit devices with estimated
wiring, and RTL means the search logic alone. The rows model_residue, model_gain_tt and pipeline_sndr
come from the model, whose parameters are taken from block runs on the schematic.

<!-- plots.py: results -->
| row | limit | unit | tt | ss_hot | ff_cold | ss_cold | mismatch (tt) | view | status |
|---|---|---|---|---|---|---|---|---|---|
| residue_settling | ≤ 1.2 | mV | 0.432 | 85.46 | 1.655 | 0.0805 |  | schematic | **missed** (2 of 4), pending |
| gain_error | ≥ -0.25, ≤ 0.25 | % | -0.1606 | -23.18 | -4.904 | -0.1183 |  | schematic | **missed** (2 of 4), pending |
| gain_error_mismatch | ≥ -0.25, ≤ 0.25 | % |  |  |  |  | -0.2393 to -0.1329 (8) | schematic | met |
| phase_margin | ≥ 50 | deg | 79.92 | 88.21 | 60.23 | 76.41 |  | schematic | met on the schematic, failing on the extracted core at ff_cold |
| cal_code_error | ≥ -1, ≤ 1 | codes | 8 | 13 | -1 | 6 |  | schematic | **missed** (3 of 4), pending |
| cal_code_error_mismatch | ≥ -1, ≤ 1 | codes |  |  |  |  | 8 to 15 (8) | schematic | **missed** (8 of 8), pending |
| cal_cycles | ≤ 64 | cycles | 60 | 60 | 15 | 60 |  | schematic | met |
| cal_cycles_mismatch | ≤ 64 | cycles |  |  |  |  | 60 to 60 (8) | schematic | met |
| subadc_hi_error | ≥ -40, ≤ 40 | mV | 0.05 | 0.05 | 0.05 | 0.05 |  | schematic | met |
| subadc_hi_error_mismatch | ≥ -40, ≤ 40 | mV |  |  |  |  | -19.45 to 15.05 (30) | schematic | met |
| subadc_lo_error | ≥ -40, ≤ 40 | mV | 0.05 | 0.05 | 0.05 | 0.05 |  | schematic | met |
| subadc_lo_error_mismatch | ≥ -40, ≤ 40 | mV |  |  |  |  | -13.95 to 23.55 (30) | schematic | met |
| power | ≤ 2.4 | mW | 2.623 |  |  |  |  | schematic | **missed** (1 of 1), pending |
| model_residue | ≤ 0.4 | mV | 0.1787 | 0.2665 | 0.0102 | 0.1096 |  | schematic | met |
| main_function_tt | ≤ 1.2 | mV | 0.432 |  |  |  |  | schematic | met |
| stage_in_range | ≤ 0 | points | 0 | 0 | 0 | 0 |  | schematic | met |
| start_up | ≥ 90, ≤ 110 | % | 100.1 | 100 | 100.2 | 100 |  | schematic | met |
| cm_phase_margin | ≥ 50 | deg | 75.99 | 87.19 | 61.86 | 72.41 |  | schematic | met on the schematic, failing on the extracted core at ff_cold |
| force_agreement | ≤ 0 | codes | 7 | 0 | 0 | 3 |  | schematic | **missed** (2 of 4), pending |
| force_agreement_mismatch | ≤ 0 | codes |  |  |  |  | 7 to 10 (8) | schematic | **missed** (8 of 8), pending |
| logic_bench | ≤ 0 | checks | 0 |  |  |  |  | RTL | met |
| logic_reset | ≤ 0 | outputs | 0 |  |  |  |  | RTL | met |
| flow_violations | ≤ 0 | violations | 0 |  |  |  |  | RTL | met |
| flow_setup_slow | ≥ 0 | ns | 0.6616 |  |  |  |  | RTL | met |
| flow_hold_slow | ≥ 0 | ns | 0.3825 |  |  |  |  | RTL | met |
| flow_setup_fast | ≥ 0 | ns | 1.322 |  |  |  |  | RTL | met |
| flow_hold_fast | ≥ 0 | ns | 0.1002 |  |  |  |  | RTL | met |
| residue_settling_80MSps | ≤ 1.2 | mV | 0.8092 | 140.3 | 2.905 | 20.71 |  | schematic | **missed** (3 of 4), stretch |
| pipeline_sndr | ≥ 58 | dB | 35.32 |  |  |  |  | schematic | **missed** (2 of 2), stretch |
| residue_turn_round | ≤ 1.2 | mV | 0.4432 | 83.02 | 24.79 | 0.8353 |  | schematic | **missed** (2 of 4), pending |
| stage_gain_tt | ≥ -0.25, ≤ 0.25 | % | -0.1606 |  |  |  |  | schematic | met |
| cal_code_tt | ≥ -1, ≤ 1 | codes | 8 |  |  |  |  | schematic | **missed** (1 of 1), pending |
| stage_in_range_tt | ≤ 0 | points | 0 |  |  |  |  | schematic | met |
| stage_power_tt | ≤ 2.4 | mW | 2.623 |  |  |  |  | schematic | **missed** (1 of 1), pending |
| startup_leg_off | ≤ 0.2 | uA | 0.00447 | 0.00114 | 0.01566 | 0.00114 |  | schematic | met |
| switch_ron | ≤ 300 | Ohm | 172.3 | 231.6 | 136.6 | 235.4 |  | schematic | met |
| detector_low_edge | ≥ -10, ≤ 10 | mV | -0.4571 | -4.924 | 3.756 | -9.734 |  | schematic | met |
| detector_high_edge | ≥ -10, ≤ 10 | mV | 2.245 | 5.595 | 6.629 | -1.937 |  | schematic | met |
| model_gain_tt | ≥ -0.25, ≤ 0.25 | % | -0.0947 |  |  |  |  | schematic | met |
| idac_monotonic | ≤ 0.5 | LSB | 0.00029 | 0.000409 | 0.000225 | 0.000456 |  | schematic | met |
| replica_off | ≤ 0.01 | uA | 2.79e-05 | 6.18e-05 | 9.14e-05 | 2.81e-06 |  | schematic | met |
| replica_off_hot_low_supply | ≤ 0.01 | uA | 9.2e-05 | 6.18e-05 | 0.000216 | 6.18e-05 |  | schematic | met |
| logic_rtl_selfcheck | ≤ 0 | checks | 0 |  |  |  |  | RTL | met |

Generated by doc/plots.py from CI run of commit 38bfbdf.
<!-- plots.py: end results -->

The calibration and the whole stage at each corner are summarised below. The best code is the lowest code
at which the main ringamp meets 1.2 mV (cal bench), and the settling and gain error are those of the stage
bench at the calibrated code.

<!-- plots.py: corners -->
| corner | calibrated code | best code | cycles | settling (mV) | gain error (%) | PM / CM PM (deg) | flag passes at codes |
|---|---|---|---|---|---|---|---|
| tt | 15 (search failed) | 7 | 60 | 0.432 | -0.1606 | 79.9 / 76.0 | none |
| ss_hot | 15 (search failed) | 2 | 60 | 85.46 | -23.18 | 88.2 / 87.2 | none |
| ff_cold | 0 | 1 | 15 | 1.655 | -4.904 | 60.2 / 61.9 | 0 to 15 |
| ss_cold | 15 (search failed) | 9 | 60 | 0.0805 | -0.1183 | 76.4 / 72.4 | none |

Generated by doc/plots.py from CI run of commit 38bfbdf.
<!-- plots.py: end corners -->

The following are not met on this cut (CI run of commit 38bfbdf):

- The calibration does not map the code. The replica's error at the first decision barely moves with the
  code, because stage 3's slew, which the code does not set, fills the replica's first 4 ns. No flag
  passes at any code at tt, ss_hot and ss_cold, so the search ends there at code 15 with FAIL set. Every
  flag passes at ff_cold, so the search stops at code 0. The calibration rows (cal_code_error,
  force_agreement, their mismatch rows and cal_code_tt) miss at tt, ss_hot and ss_cold (cal_code_error
  is met at ff_cold). Residue settling, the gain and the residue after steps that turn the output round
  are met at tt (1.2 V, 27 °C) and ss_cold. With typical devices at 1.32 V and −40 °C (the search keeps
  code 0) and fast devices at 1.32 V and 125 °C (the search fails) the residue and gain rows fail (fifth
  cut; not rerun on this cut).
- At ss_hot the main meets 1.2 mV at code 2 alone (0.50 mV; cal bench), and at code 15, where the failed
  search leaves the bias, the residue misses by far (85.5 mV, gain error −23 %). At ff_cold the code 0
  that the search leaves misses on the full-scale step (1.66 mV) and rings on mid-size steps (gain error
  −4.9 %, 24.8 mV after the turn-round steps); from code 1 the main meets 1.2 mV.
- The residue after steps that turn the output round (residue_turn_round) misses at ff_cold (24.8 mV)
  and ss_hot (83.0 mV), where the calibration's misses set it. Over the mismatch samples at tt, which
  the row does not judge, the falling full-scale step leaves up to 2.06 mV (one sample of 8; the next
  worst leaves 1.18 mV).
- The power at tt is that of code 15, where the failed search leaves the bias (power, stage_power_tt).
- The stretch rows miss: the residue at 80 MS/s, and the pipeline built from the model (50.0 dB at
  −40 °C and 35.3 dB at 125 °C, where this stage's settling at the flag's code sets it).
- Every stage row is judged on the schematic with estimated wiring, not on the extracted core (section 8).
  On the extracted core the stage fails the residue row at ss_cold, the gain row at tt and ss_cold, and
  both phase-margin rows at ff_cold (fifth cut; not rerun on this cut).

## 5. Calibration

Figure 1 shows, at every forced code, the main ringamp's residue error at the end of PH2 (top), the
replica's error at the two decisions with the ±60 mV window shaded (middle) and the flag that the detector
returns (bottom). Open circles mark each corner's best code and triangles the code that the search
calibrated to.

![Figure 1: settling error, replica error and flag against the bias code](plots/calibration.png)

<!-- plots.py: figures -->
Figures 1 and 2 are generated by doc/plots.py from CI run of commit 38bfbdf.
<!-- plots.py: end figures -->

The main's error is not monotonic in the code. The full-scale step overshoots and then returns slowly with
stage 3 near its rest current, so the error at the end of PH2 changes sign as the code rises and the
lowest passing code can be a zero crossing. The replica's error at the first decision is nearly the same at
every code, which is why the flag does not follow the code on this cut.

## 6. Step response

Figure 2 shows the differential residue for a −0.595 V step followed by a +0.595 V step whose amplify
phase is held (shaded). The time axis starts at the rise of PH2 of the second step. The lower plot shows the
distance from the held final value on a log scale, with the 1.2 mV limit dotted and the end of the normal
amplify phase marked for each trace.

![Figure 2: residue step response and its settling error](plots/step-response.png)

The residue at the end of the amplify phase and its held final value are read from the same traces in
the next table. The error is the residue row's figure.

<!-- plots.py: steps -->
| corner | rate (MS/s) | code | residue at the end of PH2 (mV) | held final value (mV) | error (mV) |
|---|---|---|---|---|---|
| tt | 50 | 15 | 588.84 | 589.27 | 0.432 |
| ss_hot | 50 | 15 | 501.00 | 586.46 | 85.455 |
| ff_cold | 50 | 0 | 587.90 | 589.55 | 1.655 |
| ss_cold | 50 | 15 | 589.83 | 589.75 | 0.080 |
| tt | 80 | 15 | 590.05 | 589.24 | 0.809 |
| ss_hot | 80 | 15 | 445.68 | 585.93 | 140.252 |
| ff_cold | 80 | 15 | 586.52 | 589.42 | 2.905 |
| ss_cold | 80 | 15 | 568.16 | 588.88 | 20.711 |

Generated by doc/plots.py from CI run of commit 38bfbdf.
<!-- plots.py: end steps -->

## 7. Model

The real-number SystemVerilog model (`model/rubringamp_model.sv`) gives the residue, the closed-loop gain,
the settling error and the replica's flag as functions of the code and the temperature. It reads its
parameters from a text file (`name temp_c value` a line). A name given at several temperatures is
interpolated linearly, and the per-code names may carry a code suffix (`settle_mv_7`). The parameters are
listed below.

| name | per code | meaning |
|---|---|---|
| vref_v | | reference span VREFP − VREFN (V) |
| vth_hi_mv, vth_lo_mv | | sub-ADC thresholds, differential (mV) |
| cs_cf | | sampling to feedback capacitor ratio |
| cp_cf | | summing-node parasitic capacitance over Cf |
| a0_db | yes | ringamp DC gain (dB) |
| offset_mv | yes | residue offset, output referred (mV) |
| settle_mv | yes | main's residue error at the end of PH2 (mV) |
| rep_e1_mv, rep_e2_mv | yes | replica's error at the first and second decision (mV) |
| window_lo_mv, window_hi_mv | | detector window edges about the replica's target (mV) |

The model writes its equations as follows. The sub-ADC decides d = +1 above vth_hi, −1 below vth_lo and
0 between. The loop factor is k = Aβ/(1 + Aβ) with β = 1/(1 + Cs/Cf + Cp/Cf), so the residue is
k·((1 + Cs/Cf)·vin − d·(Cs/Cf)·Vref) + offset and the closed-loop gain is (1 + Cs/Cf)·k. The settling
error at a code is |settle_mv|, and the flag is set when both of the replica's errors lie inside the
window. A name given at several codes or temperatures is interpolated linearly between them.

The model bench (`benches/model.tcl`) takes the parameters at each corner from short block runs: the
sub-ADC at the MDAC's input, ramped through 50 Ω (thresholds); the MDAC loop at codes 0, 2, 8, 12 and 15
with a held full-scale step (settling and each code's DC gain); six held points at code 8 (Cs/Cf, Cp/Cf,
offset); and the replica at codes 0, 8 and 15 (errors at both decisions). It then compares the model's
settled residue with the whole main path's at code 8, at six inputs that were not fit points. The
parameters and figures at each corner are given below.

<!-- plots.py: model -->
| corner | threshold (mV) | Cs/Cf | Cp/Cf | A0 at code 8 (dB) | offset (mV) | gain error (%) | best code | flag's code | residue against transistors (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | +152.8 | 1.0001 | 0.76 | 68.8 | -0.00 | -0.095 | 7 | 15 | 0.179 |
| ss_hot | +152.8 | 1.0001 | 0.39 | 57.0 | -0.00 | -0.330 | 2 | 15 | 0.267 |
| ff_cold | +157.8 | 1.0001 | 1.03 | 71.8 | -0.01 | -0.074 | 1 | 0 | 0.010 |
| ss_cold | +152.8 | 1.0000 | 0.44 | 72.8 | +0.06 | -0.054 | 7 | 15 | 0.110 |

Generated by doc/plots.py from CI run of commit 38bfbdf.
<!-- plots.py: end model -->

The thresholds at the MDAC's input read ±152.8 mV (±157.8 mV at ff_cold; the model bench's ramp moves in
5 mV steps). The comparators fire on PS, 1.75 ns before the input switches open, on settled pins; the
1.5-bit redundancy absorbs the few millivolts, and the residue stays inside the next stage's range at
every corner.

## 8. Layout

The main and replica ringamps and the cmfb are drawn in Magic from the kit's device generators
(`layout/core.tcl`). The replica is placed beside the main ringamp in the same orientation, so that their
stage 3 devices match, and the cmfb is turned over below the main, joined to its outputs and VCMFB in M5.
Each ringamp is floor-planned by stage, with the input pair common-centroid on the centre line.

![Figure 3: the drawn core (ringamp twice and the cmfb)](core-layout.png)

The picture is written by `layout/png.py` (`make layout-png`) from the core's GDS. The DRC, LVS and
extraction results of the drawn cells are given in the next table.

<!-- plots.py: layout -->
| cell | DRC | LVS | area (um²) | extracted wiring (fF) |
|---|---|---|---|---|
| cmfb | no violation | 46 devices and 9 ports match | 3874 | 272 |
| core | no violation | 142 devices and 44 ports match | 32137 | 1302 |
| ringamp | no violation | 48 devices and 21 ports match | 9998 | 506 |

The rows on the extracted core:

| row | status | figure |
|---|---|---|
| ringamp_x_err | **missed**, pending | 4.9239 mV (at most 2) at tt |
| fault layout_pair_finger | caught | caught by lvs:ringamp: XM1NP is sg13_lv_nmos W=8 L=0.13 in the schematic and W=6 L=0.13 in the layout |

Generated by doc/plots.py from CI run of commit 38bfbdf.
<!-- plots.py: end layout -->

The extracted ringamp rings with its own wiring (ringamp_x_err), so the stage's rows in section 4 are
judged on the schematic with estimated wiring. On the extracted core the stage fails the residue row at
ss_cold, the gain row at tt and ss_cold, and both phase-margin rows at ff_cold (fifth cut). On the
schematic the ringamp and the cmfb carry their
extraction's wiring a node, and every other cell carries 1 fF plus 0.5 fF a device terminal on each node
and 5 fF on each net between two blocks.

## 9. Search logic and its flow

The search logic is synthesised and routed by the kit's stock OpenROAD flow (platform ihp-sg13g2) from
`flow/flow.tcl`, then timed by OpenSTA with one Liberty corner loaded at a time (slow 1.08 V 125 °C and
fast 1.32 V −40 °C) and a 5 % derate. Its figures are rows flow_violations to flow_hold_fast in
section 4. The port budgets in `flow/cal_search.sdc` are given in the next table, with times from the
rise of CLK.

| port | budget |
|---|---|
| clk | 20 ns period, 0.2 ns setup and 0.1 ns hold uncertainty |
| settled | changes from DSTB's rise (15.9 ns) until 18.5 ns: the detector's decision at ss_cold with 0.5 mV at a comparator (2.5 ns) and its latch |
| rst_n, cal_start, force_en, force_code | from the tester, 1 to 8 ns |
| code, rep_en | valid 2 ns after CLK, early in PH1; loaded with idac4's switch gates (20 to 100 fF, rep_en 560 fF) |

The KLayout deck's global density and coverage rules judge a chip after its fill, which a block gets
with the chip's logic around it, so their markers are printed apart (density_markers) and every other
marker, routing and antenna violation counts in flow_violations.

The logic's bench around the model (`tests/cases/cal_search_model_tb.sv`, row logic_bench) drives the
search with the model's flag at the code on the pins, presented with the detector's timing, from three
parameter files: a flag whose first passing code moves with temperature (codes 4, 8, 10 and 12 at −40,
27, 80 and 125 °C), one where no code passes at 27 °C (the fail path), and one where every code passes.
It checks the calibrated code, the cycle count, rep_en at done, the flag held low through the start-up
wait, force mode at every code, and restarts by cal_start during and after a search.

## 10. Pipeline estimate

The pipeline bench (`benches/pipeline.tcl`, stretch row pipeline_sndr) builds a 10-bit converter from
the model: eight 1.5-bit stages, each the model at its calibrated code (stages 2 to 8 with their noise scaled),
and a 2-bit back end, driven by a 1024-point sine at 509/1024 of the sample rate. Its parameters come from the model
bench's block runs at tt at each temperature end. Noise is an estimate: ngspice has no periodic noise
analysis, so the sampling network's `.noise` is integrated and drawn as seeded values a sample; the
ringamp's amplify-phase noise is not included.

Its SNDR is 50.0 dB at −40 °C and 35.3 dB at 125 °C (CI run of commit 38bfbdf), against the stretch
row's 58 dB. The stage's settling error at the code its flag gives sets both: at 125 °C no flag passes
and code 15 misses by 30 mV, and at −40 °C the flag first passes at code 7, where the error interpolated
between codes 2 and 8 (−41.1 and +2.0 mV) is −5.2 mV (the model bench's runs inside the pipeline bench,
tt).
