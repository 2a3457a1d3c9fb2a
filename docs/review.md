# skarn-lna review table

Each finding of the plan's design review (R1 to R10), and each case of the second review of
the plan (S1 to S4), with the test or run that covers it in this project, and what is not
covered yet. "Covered" here means the bench or test exists and runs in CI (`make test`);
where a figure misses, `signoff/pending` lists it with the figure.

## Design review of the plan

| finding | what it guards | covered by | not covered yet |
|---|---|---|---|
| R1 trim switches against small segments | steps 0.2-0.6 dB, monotonic, switch Ron and capacitance | the trim bench prints the gain at every code (`gain_code0_db` to `gain_code15_db`, `step_min_db`, `step_max_db`) at every corner; project rows `steps` and `steps_max` | the one-off stage-2 .sp at codes 0 and 15 at ss_cold and ff_cold has not been run |
| R2 detector-pair offset with the kit's HBT mismatch | offset row at 3 sigma | the offset bench, 30 fixed-seed samples at tt (row `offset`); it prints the split `det_offset_db` and `comp_offset_db`, judged as 3-sigma stretch rows `offset_det` and `offset_comp` | common-centroid drawing (the core is not drawn yet) |
| R3 REF_IN reference plane | gain after trim with the termination's spread | the 50-ohm rppd termination inside det_pair; the gain row from the trim bench at every corner (ss_hot, ss_cold with wcs resistors, ff_cold with bcs) | - |
| R4 the search returns the floor | nearest code | the half-step shift by the ratio of det_pair's input caps; rows `function_tt` and `function` (code_error_lsb, counted from the code whose RF_OUT amplitude is nearest the REF_IN amplitude of the same run) at every corner | - |
| R5 a search that cannot converge reports done | FAIL with DONE | `make logic-test`: the directed Icarus test of missing REF, missing RF, cmp stuck at 0 and at 1, each ending in FAIL with DONE | the self-checking bench around the model (row `logic_bench`) is not built |
| R6 comparator input common mode at ss_cold | detector outputs 0.15-0.25 V | the offset bench prints `det_cm_v`, judged at every corner without mismatch by the project row `det_cm` (0.15 to 0.25 V); the function row at ss_cold and ff_cold | - |
| R7 the bias mirror misses 4 mA | Ic1, Ic2 4.0 mA +/- 15 % with self-heating | the power bench prints `ic1_ma` and `ic2_ma`, judged at every corner by the project rows `ic1` and `ic2` (3.4 to 4.6 mA) | - |
| R8 supply rejection at the lowest-gain code | psrr row at the worst code | the psrr bench, worst over every code, prints `psrr_worst_code` | - |
| R9 the input match moves with the code | s11 at codes 0 and 15 | the sparam bench, worst over every code, prints `s11_code0_db` and `s11_code15_db` | - |
| R10 tester ratio accuracy | trim condition | the README's trim condition (one generator, splitter, fixed pad, +/-0.2 dB at the pins); the trim bench drives both tones from one generator | the model's trim statistics with +/-0.2 dB (the model is not built) |

## Second review of the plan (cases found by reading, not by simulation)

| case | what held | covered by | state |
|---|---|---|---|
| S1 the beta helper lifts IREF above VDD; an ideal bench source hides it | held: a helper HBT puts the pin at two Vbe, above 1.08 V at -40 C | every bench feeds IREF from a kit PMOS mirror on VDD (benches/fixture.sp, tb_iref); the power bench prints `iref_pin_v`, `iref_headroom_v` and `iref_ua`, and the project row `iref_headroom` (at least 0.35 V) judges it at every corner; the bias block keeps the pin below VDD (see spice/bias.sp) | see the result table and pending list |
| S2 the fused code is never checked away from its trim condition | held: the trim bench searched again at every corner | the trim bench prints `held_gain_db`: the code a tester would fuse at the corner's process, 27 C and 1.2 V, held at the corner's temperature and supply; project row `gain_held` (14 to 17 dB) | bias shaped over temperature is later work; see pending |
| S3 both stages share an undecoupled VDD, and no bench gives the supply an impedance | held: no decoupling and an ideal supply in the plan | cap_cmim decoupling at the supply ends of L1 and L2 inside the stage blocks; every bench but psrr feeds VDD through 1 nH and 0.3 ohm (tb_supply, the datasheet's maximum supply impedance); psrr drives the VDD pin itself | - |
| S4 FAIL can reject good parts | held: two spare codes do not cover the target's own errors | the trim bench prints `fail`, judged by the project row `trim_fail` (max 0), and the spare range in dB at each end, `spare_low_db` and `spare_high_db`, judged by rows `spare_low` and `spare_high` (at least 1.8 dB: termination 0.45 + offset 0.53 + tester 0.2 + a step of 0.6) | see pending |
