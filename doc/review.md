# Review table

Each finding of the design review of the plan (R1-R16) and of the second review (cases 1 and 2), with the
bench, figure or test that answers it in this project and where it stands. "Printed" means the bench
prints it at every corner it runs; the figures themselves are in the README's results table and in the
named run.

| finding | answered by | status |
|---|---|---|
| R1 stage 3 leaves its bias as the code steps I2 | `cells/ringamp.spice`: bank of unit switches, code + 1 on, 10 µA a unit at every code; `stage` bench prints `vb3n_mv`; per-code main settling in the `cal` bench (`main_err_mv<k>`) | built; stage-3 current and gm at all 16 codes not yet printed (pending `r1_stage3_table`) |
| R2 replica load | `cells/replica.spice`: 200 fF a side of cap_cmim, as the main's | built |
| R3 detector criterion vs residue row | `cal` bench: per code `main_err_mv<k>`, `flag<k>`, `rep_err_mv<k>`, then `best_code`, `code_err`; `stage` bench settles at the calibrated code | built; the replica's strobe (1.5 ns late PH2) and dead zone (VB3NR/VB3PR) are the chosen design quantities |
| R4 cycles to done | `rtl/cal_search.sv`, three cycles a code; `cal.cycles`, `stage.cycles`; `make logic-sim` (fail path done on edge 48) | built |
| R5 start-up leg and reset timing | `start` bench: reference without the leg, `startup_leg_ua` under the project row `startup_leg_off`; the planted fault `tests/faults/startup_leg_stuck.patch`; the stage and cal benches release reset after a 1 µs start-up wait with REP_EN high from reset | built |
| R6 enable kicks VB3N/VB3P | `cells/ringamp.spice`: local rppd + 2 pF filter, EN on the switch gates only; cgm_bias stacks at 20 µA; `stage.settle_err_mv` measured after DONE with the replica off; `stage.vb3n_mv` | built |
| R7 main-to-replica spread, detector offset | detector comparators sized for σ ≤ 4 mV (`cells/strongarm_det.spice`); cal mismatch rows (`cal_code_error_mismatch`, `force_agreement_mismatch`) print each sample's per-code table | built; corners and mismatch closed in the next issue |
| R8 VBCM | `cells/idac4.spice`: diode copy of the CM steering device at the balance density, tracks the code; `idac4.vbcm_err_mv`; `stage.vout_cm_mv`, `stage.rep_cm_mv`, `loop.vout_cm_mv` | built |
| R9 loop bench DC point | `benches/loop.tcl`: 10 MΩ across Cf, VCMFB and the stage-1 gates held at the transient's values through 10 MΩ (the plan's 1 GΩ forms gave a point 260 mV and 19 mV off: design notes); fails when the .op differs from the transient by more than 5 mV (`op_dev_mv`) | built |
| R10 stale D, short time to PH2 | `strongarm` returns to zero in PH1; `mdac` waits for DV; `subadc.dv_delay_ps`; settling counted from PH2's start | built |
| R11 switches at VCM, stage-1 headroom | `switches` bench (`ron_max_ohm`, project row `switch_ron` ≤ 300 Ω); stage 1 no longer stacks (design notes) | bootstrapping not built (pending `switch_ron`) |
| R12 SNDR budget | the model's issue (pipeline_sndr) | not built (pending) |
| R13 CI time | benches start from nodesets, hold PH2 only where a final value is read, count from DONE; README lists run times | built; CI total above the 30-minute aim (README) |
| R14 replica off, leaving force mode | `idac4.ib1r_off_ua` (project row `replica_off`), phase_gate; `cal.i_after_force_ua` and the REP_EN checks of the cal bench | built |
| R15 ramp points on thresholds | `stage` bench ramp: 17 points 67 mV apart, none within 16 mV of ±150 mV (17 rather than the plan's 33, for CI time) | built |
| R16 four-input comparators far from balance | `detector` bench: `det_lo_err_mv`, `det_hi_err_mv` under project rows `detector_low_edge`, `detector_high_edge` (ideal drive) | held in the whole stage: only the high-side inputs conduct at the window edges, and the strobe's kick moves the replica's output by ~140 mV; the flag never rises (pending `cal_detector`, design notes) |
| case 1: detector result cleared on the reading edge | `cells/strongarm_det.spice` holds its decision in a latch until the next strobe; the sub-ADC copies alone return to zero | fixed; the flow's input constraint for SETTLED belongs to the flow (pending `flow_settled_constraint`) |
| case 2: flag passes below the best code | `cal` bench per-code table | held in dev transients with an identical replica; the proposed 0.7 bias fraction made the flag non-monotonic; the replica's strobe and dead zone were moved instead, but the in-circuit detector (R16) does not yet report settled at any code, so the mapping is not shown on the whole stage (pending `cal_detector`) |
