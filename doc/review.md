# Review table

Each finding of the design reviews (R1–R16 on the plan, R17–R29 on the first cut, R30–R38 on the fourth cut) and the second
review's two cases, with the bench, figure or test that answers it in this project and where it stands.
"Printed" means the bench prints it at every corner and sample it runs; the figures themselves are in
the README's results table and in the run it names.

| finding | answered by | status |
|---|---|---|
| R1 stage 3 leaves its bias as the code steps I2 | `cells/ringamp.spice`: stage 3's gates AC-coupled and reset to the constant-Gm levels VB3N/VB3P in every reset, so its quiescent current does not follow the code; per-code main settling in the `cal` bench (`main_err_mv<k>`) | see the design notes' ringamp table; a per-code print of stage 3's current in a CI bench is pending (`r1_stage3_table`) |
| R2 replica load | `cells/replica.spice`: the replica's load is a design quantity (R19); with the main's 200 fF a side its flags passed only at codes 1 and 2 at tt, so it carries the detector's front end alone (design notes, calibration mapping) | departs; `cal` per-code table |
| R3 detector criterion vs residue row | `cal` bench: per code `main_err_mv<k>`, `flag<k>`, `rep_err_mv<k>`, then `best_code`, `code_err`; `stage` bench settles at the calibrated code | printed |
| R4 cycles to done | `rtl/cal_search.sv` (12-cycle wait, three cycles a code, done on edge 60 at the worst); `cal.cycles`, `stage.cycles`; `make logic-sim` | printed |
| R5 start-up leg and reset timing | `start` bench: reference without the leg, `startup_leg_ua` under `startup_leg_off`; the planted fault `tests/faults/startup_leg_stuck.patch` | built |
| R6 enable kicks the stage-3 bias | `cells/ringamp.spice`: VB3N/VB3P filtered in each ringamp; `stage.settle_err_mv` measured after DONE with the replica off; `stage.vb3n_mv` | printed |
| R7 main-to-replica spread, detector offset | `cells/strongarm_det.spice`: an NMOS second stage under a precharged latch, so the latch acts only after the input stage integrates (offset sigma >100 mV -> 2.3 mV, dev run); `cells/det_frontend.spice` edge capacitors trimmed for the comparators' kick on each other; the `cal` mismatch rows print each sample's per-code table | built; the calibrated code's spread over the samples narrowed (design notes, fourth cut); the mapping itself still misses (pending `cal_code_error_mismatch`, `force_agreement_mismatch`) |
| R8 VBCM | `cells/idac4.spice`: diode copy of the CM steering device at its balance density; `stage.vout_cm_mv`, `loop.vout_cm_mv` | printed |
| R9 loop bench DC point | `benches/loop.tcl`: each summing node at its offset from Cf's bottom plate and every AC-coupled gate held through 10 MOhm at the transient's values 2.5 T into a held PH2; the stage-1 offsets from a servo on each output (read at the servo's source) and VCMFB from a servo on the outputs' common mode (held through 1 MOhm); fails when the .op differs from the transient by more than 5 mV at the outputs, VCMFB and the stage-1 and stage-2 outputs (`op_dev_mv`) | printed |
| R10 stale D, short time to PH2 | `strongarm` returns to zero in PH1; `mdac` waits for DV; the sub-ADC fires on the main MDAC's own sampling phase PS, 2 ns before PH2 (`benches/lib/sample.inc`), so D is valid before PH2 rises (`stage.dv_lead_min_ps`); `subadc.dv_delay_ps` | printed |
| R11 switches at VCM, stage-1 headroom | `switches` bench (`ron_max_ohm`, project row `switch_ron`) | printed |
| R12 SNDR budget | the model carries each code's settling and DC gain from its own block runs (`model` bench, model_residue 0.010 to 0.267 mV); the pipeline bench builds eight stages and a back end from it (stretch row pipeline_sndr) | run in the CI run of commit 38bfbdf: 50.0 dB at -40 C and 35.3 dB at 125 C, the stage's settling at its flag's code setting both |
| R13 CI time | README: budget and measured CPU-minutes per bench | printed |
| R14 replica off, leaving force mode | `idac4.ib1r_off_ua` (`replica_off`); `phase_gate`; `cal.i_after_done_ua`; REP_EN checks in `benches/lib/bench.tcl` (search) and the logic bench's force cases | printed |
| R15 ramp points on thresholds | `stage` bench: 11 points 107 mV apart, none within 40 mV of +-150 mV | built |
| R16 four-input comparators far from balance | replaced: capacitive subtraction into two-input StrongARMs (`cells/det_frontend.spice`); `detector` bench | printed |
| R17 the search votes before the replica runs | `rtl/cal_search.sv`: a 12-cycle wait after every rise of rep_en, the held flag cleared; the logic bench (`make logic-sim`, lying detector model for 8 cycles after each rise); `stage` and `cal` print the replica's output CM at every vote | printed |
| R18 the detector kicks the replica and reads its CM | `cells/det_frontend.spice` (capacitive subtraction, fixed CM); `detector` bench: edges through the replica's output impedance with +-50 mV of CM, `kick_mv` | printed |
| R19 the flag's mapping rests on an RC delay | `cells/phase_gate.spice` has no delay; the replica's design quantities (4/25 of the bias from `idac4`, stage 3 at the main's density from `cgm_bias`'s replica legs, no extra load; the tables in the design notes, third and fourth cuts); `cal` per-code table at every corner and sample | printed; at tt the search lands one above the best code; the other corners miss (pending `cal_code_error`, `cal_mapping`) |
| R20 the ringamp fails at 1.08 V, -40 C | `cells/ringamp.spice`: every stage reset at its own level, no stacked V_GS; the rest-level table in the design notes; `stage` at ss_cold | built; see the results |
| R21 no gain margin | `loop.a0_db`; the gain rows | printed |
| R22 creep after lock | `stage` prints the residue at half PH2 (`vhalf_mv`), at its end (`vend_mv`) and after the hold (`vfin_mv`); the stage-3 gates released on AZ (design notes, third cut: the stored levels no longer follow the step) | printed |
| R23 switches at mid-rail | `cells/mdac.spice`, `cells/bootsw.spice`: bootstrapped switches; `switches` bench | printed |
| R24 power leaves out the references | `stage.power_mw`: V·I over VDD, VREFP, VREFN, VCM after DONE at the calibrated code (`power_vdd_mw`, `power_ref_mw` beside it) | printed |
| R25 the residue figure is not converged | `benches/converge.tcl` (`make convergence CODE=n CORNER=c`): the convergence tables in the design notes chose `[spice]` on the first cut and the largest step (`tmax`, 0.25 ns) on this one; at code 15 trapezoidal reltol 1e-3 at 0.25 ns lies within 0.031 mV and 0.0008 % of reltol 1e-4 at 0.1 ns at ss_cold, 0.004 mV and 0.0007 % at tt, where a 2 ns step read the turn-round residue 0.31 mV high | recorded |
| R26 CI's CPU time | README: budget, then each bench's measured CPU-minutes; transients hold only the blocks that act (`cal`: search, flags, main table; `loop`: main path) | recorded |
| R27 no phase margin | `loop.pm_deg`, `loop.cm_pm_deg` at the calibrated code at every corner; the CM margin from the cmfb's lead network and 500 fF on the main's bias lines (design notes, fourth cut) | printed |
| R28 one instant does not map the code | `det_logic`: two decisions of the same comparators (DSTB2, DSTB 1.8 ns apart since the fifth cut, 1.3 ns before), SETTLED only when both pass; `cal.flag_reversals` | printed |
| R29 force mode skips the wait | `rtl/cal_search.sv`: entering force mode runs the wait, leaving it before done restarts the search; logic bench cases; `cal_flags.sp` reads each forced code only after the wait | printed |
| R30 the DAC cannot reach ss_cold's current | `cells/idac4.spice`: I1pin = (code + 7) Iu, Iu = Iref/2; the cal bench's main table (`main_err_mv<k>`, `best_code`) at every corner and sample; the choice from two dev tables covering 3 to 24 units (design notes, fifth cut) | built; best codes in the README's results |
| R31 the replica's mapping rests on a current fraction | `cells/replica.spice`: the same ringamp at the main's bias, every capacitance its loop sees krep = 1.4 times the main's (mdac_rep, output load, summing nodes, O1 and X through the ringamp's new pins); the cal bench's per-code table (`rep_e1_mv<k>`, `rep_e2_mv<k>`, `flag<k>`, `first_flag`) at every corner and sample; the krep sweep 1.1 to 1.4 in the design notes | built; the flag does not follow the code (pending `cal_mapping`, `cal_code_error`) |
| R32 two decisions can both fall on a ringing replica's crossings | `benches/lib/strobe.inc` (read by every bench, the cal and model benches' replica reads and the flow's SDC): DSTB2 and DSTB 5 ns -+ 0.9 ns after PH2 rises (3T/4 - tadv, `benches/lib/sample.inc`; half the replica's ringing period apart); `det_logic` passes only when both decisions pass; `cal.flag_reversals` | built; 3 ns was one whole period at ss_cold (design notes) |
| R33 no schematic carries wire loads | CW elements on every node of every cell: ringamp and cmfb from the drawn core's extraction, the rest by the rule in the design notes; the LVS views (`build/lvs/`) are the drawn cells less their CW lines | built; the wire-load table in the design notes |
| R34 no CMOS-switch resistor in stage 2 | the ringamp's next cut: stage 2's resistor with its gates boosted about its ends, and the rest-level table | pending (`ringamp_stage2_resistor`) |
| R35 CI's CPU time | the stage bench stops after its last held step and carries no ramp or turn-round steps above 60 MS/s (`sim_cycles`); the README's per-bench CPU table from the final CI run | recorded |
| R36 the settling budget at the calibrated code | the cal bench's per-code main table at each corner (design notes, fifth cut): the calibrated code's margin | recorded |
| R37 the gain depends on the driver's impedance | every bench drives the input through 50 Ohm a side (`bench_input`, `stage.sp`) and the phases through 100 Ohm (`rdrv`); the sub-ADC is clocked from the MDAC's sampling edge PE (from PS) through three inverters; the gain with and without 50 Ohm in the design notes | built |
| R38 the core's floor plan sets its wiring | `layout/core.tcl` redrawn for the new sizes (rows wider, rings from the rows); the wiring a node of the new extraction in the design notes | the floor plan by stage is the ringamp's next cut (pending `core_extracted_rows`) |
| Turn-round steps missed 1.2 mV at ss_cold | `stage` turn-round steps (row residue_turn_round); sub-ADC on PS, 2 ns before PH2; PH2 1 ns longer; cmfb PH2 gates 3/6 um; largest step 0.25 ns | met at tt, ss_cold; ff_cold, ss_hot pending |
| case 1: detector result cleared on the reading edge | the detector holds its decision until the next pair of decisions; only the sub-ADC's comparators return to zero | fixed; the flow's SDC holds SETTLED from DSTB's rise to 2.6 ns after it (the detector's decision at ss_cold), setup slack 0.662 ns at the slow corner (flow bench, CI run of commit 38bfbdf); its single capture in the logic is open (`settled_capture`) |
| case 2: flag passes below the best code | `cal` per-code table and `code_err` | see results |
| crossed corners | `make corners-crossed` (`benches/crossed/`): each block's shortest bench at sf, fs, ss 1.08 V hot and cold with typical passives, ff hot at 1.08 V, ff with slow passives, ss with fast passives; the table in the design notes | run; the replica's leakage at ff 1.08 V 125 C mended and kept as row `replica_off_hot_low_supply` |
| the core drawn | `layout/core.tcl`, `signoff/core.toml` (DRC, LVS, `ringamp_x` row on the extracted ringamp, layout fault `tests/faults/layout_pair_finger.patch`) | built; the stage's rows on the extraction pending (`core_extracted_rows`) |
