# skarn-lna review table

Every finding of the reviews of this design, with its fix (or the reason for none) and the test
or run that covers it. "Covered" means the bench, row or test exists and runs in CI (`make
test`) unless a one-off run is named; where a figure misses, `signoff/pending` lists it with the
figure. Figures are in the README's results, which name their run.

## Design review of the plan (R1 to R10)

| finding | what it guards | covered by | not covered yet |
|---|---|---|---|
| R1 trim switches against small segments | steps 0.2-0.6 dB, monotonic, switch Ron and capacitance | the trim bench prints the gain at every code (`gain_code0_db` to `gain_code15_db`, `step_min_db`, `step_max_db`) at every corner; rows `steps` and `steps_max`. No switch is in series with Rf2 any more (stage 2's parallel-conductance trim). One-off run of stage 2 alone, extracted (`signoff sim signoff/lna_stage2.toml stage2_span --corner ff_cold`, and `--corner ss_hot --at temp=-40` for ss_cold): codes 0 / 15 give 3.93 / 8.82 dB at ss_cold (steps 0.30 to 0.35) and 1.79 / 8.43 dB at ff_cold (steps 0.37 to 0.51) | the switch-capacitance budget 1/(10 w Rf2) is not checked by a run (the kit's PMOS model has no well-to-substrate diode) |
| R2 detector-pair offset with the kit's HBT mismatch | offset row at 3 sigma | the offset bench, 30 fixed-seed samples at tt (row `offset`), with the split `det_offset_db` and `comp_offset_db` (stretch rows); det_pair drawn common-centroid (ABBA rows, mirrored) and the comparator's input pair as a cross-quad, both extracted in every whole-macro bench | - |
| R3 REF_IN reference plane | gain after trim with the termination's spread | the REF termination inside det_pair at REF_IN: an rppd sized (55 ohm at DC) so that with the detector's 0.29 pF beside it the pin carries the tester's available amplitude, as a matched 50 ohm load would (a 50 ohm rppd left it 0.43 dB low, design notes, Real-number model); the gain row from the trim bench at every corner; the model's trims with the termination's ±10 % (row `trim_spread`) | - |
| R4 the search returns the floor | nearest code | the decision shift δ by a ratio of two MIM caps at det_pair's inputs, sized on the closed loop's own trip (C4): δ = -0.12 dB (a 43 fF shunt on the REF side); rows `function_tt` and `function`; the trim bench prints each decision and `trip_db` | - |
| R5 a search that cannot converge reports done | FAIL with DONE | the logic bench (tests/logic/tb_trim_model.sv around the real-number model; row `logic_bench`): missing REF, missing RF, cmp stuck at 0 and at 1, targets outside the range at both ends; the directed Icarus test (`make logic-test`) too. Planted fault tests/faults/sar_fail_ends_swapped.patch (FAIL's ends swapped) fails `logic_bench` | - |
| R6 comparator input common mode at ss_cold | detector outputs 0.15-0.25 V | row `det_cm` (offset bench, every corner) and det_pair's own row `det_cm` (signoff/det_pair.toml, extracted) | - |
| R7 the bias mirror misses 4 mA | the stages' bias with self-heating | rows `gm1`, `gm2` (gm = Ic/Vt at the corner's temperature, 154.7 mS +/-15 %, power bench, every corner); the power bench still prints `ic1_ma`, `ic2_ma` | - |
| R8 supply rejection at the lowest-gain code | psrr row at the worst code | the psrr bench, worst over every code, prints `psrr_worst_code` | - |
| R9 the input match moves with the code | s11 at codes 0 and 15 | the sparam bench, worst over every code, prints `s11_code0_db` and `s11_code15_db`; stage 1's own row `stage1_s11` (signoff/lna_stage1.toml, extracted) | the budget of -11 dB is missed at ss_hot and ss_cold (row -8 dB met) |
| R10 tester ratio accuracy | trim condition | the README's trim condition; the trim bench drives both tones from one generator; the model's 1,000 trims with the tester's ratio +/-0.2 dB (row `trim_spread`, from the model) | - |

## Second review of the plan, first round (S1 to S4)

| case | what held | covered by | state |
|---|---|---|---|
| S1 the beta helper lifts IREF above VDD; an ideal bench source hides it | a helper HBT puts the pin at two Vbe | every bench feeds IREF from a kit PMOS mirror on VDD (benches/fixture.sp); row `iref_headroom` at every corner | met |
| S2 the fused code is never checked away from its trim condition | the trim bench searched again at every corner | `held_gain_db`, row `gain_held` (the code nearest the target at 27 C, 1.2 V, held at the corner); the loop's own code held at the corner in the model's trims (row `trim_spread`, from the model); the drift at codes 0, 7, 8, 15 (`drift_db`, stretch row `drift`) | see the results |
| S3 both stages share an undecoupled VDD, and no bench gives the supply an impedance | no decoupling and an ideal supply | damped decaps at L1's and L2's supply ends; every bench but psrr feeds VDD through 1 nH and 0.3 ohm | met |
| S4 FAIL can reject good parts | two spare codes do not cover the target's own errors | rows `trim_fail`, `spare_low`, `spare_high` (1.8 dB) | see the results |

## Second review of the plan, second round (D1 to D7)

| finding | fix | covered by |
|---|---|---|
| D1 a gm band is not a drift budget | the bias holds gain, not gm: tuned on stage runs at -40, 27 and 85 C at fixed codes (T1) | row `gain_held`; the trim bench's `drift_code0/7/8/15_db` and `drift_db` (stretch row `drift`, +/-0.33 dB) at every corner |
| D2 the switches' Ron moves the fused gain | no switch in series with Rf2: each switch is about 9 % of its own branch, in parallel with a fixed Rb, so Ron's +34/-31 % moves code 0's Rf2 by about 1.5 % | `drift_code0_db` against `drift_code15_db` (every switch in against every switch out) at every corner |
| D3 segments where stage 2 no longer follows Rf2 | slope measured first with an ideal Rf2 at four corners (design notes, stage 2); the range placed at 93 to 260 ohm | rows `steps`, `steps_max`; stage 2's own row `stage2_span` (extracted) |
| D4 the noise budget as a sum | stage 1 carries more of the gain (Rf1 370 ohm, no AC load on c1) | the noise bench prints each block's share at code 0 in 290 K source units (`noise_stage1_units`, `noise_stage2_units`, and the largest devices), row `nf` at every corner |
| D5 one decision shift cannot serve a 3:1 step band | steps 0.24 to 0.54 dB over the corners (s_max/s_min at most 1.65, at ss_hot); δ sized from the loop's own trip at tt so δ + e is half of tt's largest step | the trim bench prints `trip_db` (δ + e against the .sp target), `compression_db` and each decision; rows `function_tt`, `function`. ss_cold's trip (0.55 dB, 0.33 of it compression) lies above one of its steps, so its code error of 1 LSB is narrow; the step budget (0.3 to 0.45 dB) is pending |
| D6 the trim bench is twice its CPU budget | measured, not mended: 13.4 to 15.1 minutes a corner on one thread in CI (chgtol 1e-16 only around det_en's edges; over the whole run it took 23 to 32) | the CI time in the README; pending row `trim_time` |
| D7 capacitance-only extraction misses metal resistance | wide straps and emitters straight onto an emitter plane (vss1, vss2) | the layout scripts print each critical path's squares and resistance (`make layout`); the figures are in the design notes |

## Architecture changes T1 to T3

| change | what was built | covered by |
|---|---|---|
| T1 gain held over temperature | the stage currents from IREF with a PTAT share (QA/QB exp(-k Vbe/Vt) branch plus a constant slice) into QR at the stages' density; no self-biased cell, so no start-up bench; the bias loop's stability shown by a supply step | rows `gm1`, `gm2`, `gain_held`, `bias_ring`; stretch row `drift` |
| T2 a trim law linear in dB | parallel-conductance trim: gain ~ 1/conductance, whose dB steps grow with the code while the stage's following of Rf2 falls | rows `steps`, `steps_max`, `spare_low`, `spare_high` |
| T3 the error budget after trim | δ sized from the closed loop's trip at tt (δ + e = 0.21 dB against half of 0.44); e, compression included, printed at every corner | `trip_db`, `compression_db`, the gain row; the model's trim records over the budget's spreads (row `trim_spread`; the model's rf_trim_db is the loop's e) |

## Review of the first cut (C1 to C8)

| case | severity | fix | covered by |
|---|---|---|---|
| C1 gain drifts with temperature at a fixed code | serious | T1's bias; the fused code's drift printed at codes 0, 7, 8, 15 | rows `gain_held`, `trim_fail`, `spare_low`, `spare_high`, `gm1`, `gm2` (in place of `ic1`, `ic2`); stretch row `drift`. Drift over supply (+/-0.2 to 0.5 dB from the mirrors' drain voltages and the stages' self-heating) is not mended: pending |
| C2 trim law | serious | slope measured first; parallel-conductance trim at 93 to 260 ohm | rows `steps`, `steps_max` |
| C3 NF 4.76 dB at ss_hot | serious | Rf1 370 ohm, no AC load on c1, L1 0.7 nH; groups printed | row `nf`; the noise bench's groups |
| C4 the loop's decision against the .sp target | serious | the trim bench prints every decision (code, RF_OUT and REF_IN amplitudes, deta - detb, cmp), the trip against the .sp target (`trip_db`) and the compression; δ moved from +0.17 dB (RF side) to -0.12 dB (REF side) from tt's trip of 0.51 dB; three recorded attempts in the design notes (the closed loop on the drawn core) | `trip_db`, `compression_db`, `decN_*`; rows `function_tt`, `function` at every corner |
| C5 "The temperature limiting function received NaN" | moderate | none: it comes from the self-heating limiter of every npn13G2 (VBIC in this kit) at Vbe <= 0 in the first Newton iterations; two convergence paths (gmin stepping, source stepping) give the same operating point within 10 nV on bn, 0.24 mK on the thermal nodes and 2.7 ppm on the stage current (scratch decks of the bias with its loads) | the one-off comparison named here; not in CI |
| C6 the bias loop's stability is shown by no bench | serious | bias_step bench (a 20 mV supply step); the 1 pF bypass of QR's base resistor made a pole-zero pair under the crossover and was removed | row `bias_ring` (at most -12.6 dB, a second-order loop's 45 degrees) at every corner |
| C7 style | moderate | one harness include for seven decks (benches/harness.sp); every SPICE, RTL, bench, layout and test file opens with a title line (the generated det_pair.sp with its generator's line too), the reasons for sizes beside the devices, the story of each block and bench in the design notes (Blocks; Benches and tools) | read, not tested |
| C8 stretch rows | minor | not traded against a binding row | stretch rows `iip3`, `s22` (figures in the README) |

## Review of the T1 and D2 change before it was built (F1 to F5)

One reviewer, who read only the specification, the architecture and the change (the divider
shift as the PTAT element; each stage-2 segment's switch in series with an rppd equal to the
segment); no simulation. Neither proposal was built as reviewed.

| fault | case | fix | covered by |
|---|---|---|---|
| F1 the series-switch segments cannot reach the range | an on-segment of 0.545 R caps Rf2's ratio at 1.83 (1.61 with R0), 2.9 to 3.7 dB of range | the trimmed element moved: a fixed Rb in parallel with switched branches, Rf2 93 to 260 ohm (2.8:1) | rows `spare_low`, `spare_high` |
| F2 the divider shift breaks the base-current cancellation | the stage-to-QR ratio moves 8.9 to 13.7 over temperature; 10 to 20 mV residuals | the PTAT share put into QR's current instead, with QR at the stages' density, so the ratio is fixed | rows `gm1`, `gm2`; the drift figures |
| F3 the Ron residual counted against a step, not Rf2 | +/-2.2 to 2.6 % of Rf2 at code 0 | each switch about 9 % of a branch that is itself in parallel with Rb: about 1.5 % of Rf2 at code 0 | `drift_code0_db` against `drift_code15_db` |
| F4 equal-ohm steps break D5 | s_max/s_min 1.6 to 1.8 | conductance law against the falling slope | rows `steps`, `steps_max` (the ratio over the corners is printed in the README) |
| F5 the ic rows replaced | "a row once met fails when missed" | not a fault of the change: ic1 and ic2 were the project's rows, not the lock's; T1 puts the gm rows in their place, and the ic figures are still printed | rows `gm1`, `gm2` |

## Findings of the controller bench and the model bench

| finding | fix | covered by |
|---|---|---|
| L1 with TRIM_EN tied low from power-up the controller's outputs stayed X in Icarus (no falling edge for the asynchronous reset) | the outputs are gated by TRIM_EN itself (code = FUSE, the rest 0 while it is low); the SDC bounds trim_en's path to the outputs as the outputs are | row `logic_reset` (tests/logic/tb_trim_reset.sv, five power-ups); rows `flow_setup`, `flow_hold` |
| L2 powered up with TRIM_EN high the flops start at random | none in logic without a reset input: the integration rule is TRIM_EN low at power-up and a low pulse before each trim (design notes, Trim controller) | the reset test prints those samples without counting them |
| L3 a target within half a step above code 15 ends with FAIL | kept: the spare rows (1.8 dB at each end) keep production targets from the ends | rows `spare_low`, `spare_high`; the logic bench's targets outside the range |
| M1 the model read 0.30 to 0.42 dB low with each stage alone on the supply | each stage's block run has the other stage on the supply and bias, off the signal path | row `model` (0.03 to 0.07 dB over the corners, model bench) |
| M2 the REF termination drawn at twice its length (planted) | - | tests/faults/det_pair_rterm_double_length.patch fails `trim_spread` in signoff's fault copy (967 of 1,000 trims outside at tt, 345 to 977 over the corners; CI of commit 2799dd4) |

## Review of the drawn core (G1 to G6) and of the plan for the macro drawn whole (P1 to P5)

Figures are those of the CI run that the README's results name, unless a run is named here.

| finding | severity | fix, or the reason for none | covered by |
|---|---|---|---|
| G1 the ground is ideal: 0.1 nH common to the macro gives K 0.58 | serious | ground pins VSS1, VSS2, VSSR, VSS on one substrate net; every bench's fixture puts 50 pH and 0.02 ohm on each (benches/fixture.sp, tb_chip); RF_OUT's load returns to VSS2; the stages' supplies isolated from VDD (I1 to I5 below) so each tank's current stays on its own pin | every row, through the fixture; row `k_ground` (0.1 nH on each pin, stab bench's second pass, every code and corner); the range at 0, 50, 100 pH (`make ground-range`, outside CI; design notes) |
| G2 the detector tap sits nowhere in particular | serious | the drawn top (layout/skarn_core.py) takes DET_A's input at the RF_OUT pin and the REF termination with DET_B's input at the REF_IN pin, through like routes of TopMetal1 24.1 um long and 17 um wide (0.026 ohm; 8 pH as a flat bar, 24 pH at 1 pH/um), printed by the script, which stops the build if the two routes differ or exceed 30 um (30 pH at 1 pH/um) | the script's strap table and its limit (`make layout`); rows `function`, `gain`, `trim_fail` on skarn_core's extracted netlist; the phase run (`make phase`, outside CI, on det_pair's own extraction) |
| G3 supply rejection judged into 50 ohm only | moderate | the psrr bench also prints the rejection into 500 ohm ∥ 0.2 pF (`psrr_hiz_db`): 27.9 dB at ss_hot before the stages' supplies were isolated (extracted, `signoff sim ... psrr --corner ss_hot`), 30.5 dB after, 29.8 dB on the drawn top; the datasheet gives both loads | stretch row `psrr_hiz` (30 dB: met before the top was drawn, 29.80 dB at ss_hot on the drawn top, missed; README) |
| G4 no pads | moderate | 60 fF of pad at each RF pin to its ground in every bench (tb_chip); S11 re-sized with Rf1 290 ohm, L1 0.9 nH | row `s11`; the datasheet's integration conditions |
| G5 strong input bounded by no bench | moderate | bench `strong` on the stages, bias and coils (benches/stages.sp): -10 dBm at code 15, ss_cold and ff_cold | rows `strong_ib1`, `strong_ib2` (mean base currents positive), `strong_vcb1`, `strong_vcb2` (peak Vcb; limit BVcbo's minimum, 3.8 V, since the fourth round's V1), `strong_vbe1`, `strong_vbe2` (reverse Vbe under BVebo's 1.0 V), `strong_recovery` (within 0.1 dB 1 us after); stretch rows `strong_vce1`, `strong_vce2`; input P1dB at tt from `make p1db` (outside CI) |
| G6 output match and linearity | moderate | for the step after the top is drawn (margins and modes) | stretch rows `s22`, `iip3` |
| P1 split grounds merge through the substrate | serious | taps and every device's substrate pin on `vss`; emitter planes and MIM plates on `vss1`, `vss2`; the REF termination's return on `vssr`; no tap on a split ground | LVS of lna_stage1, lna_stage2 and det_pair in their own configurations (the extracted netlists carry `c1 b vss1 vss`, `c2 b vss2 vss`, `refin vssr vss`); skarn_core's LVS (its four ground pins apart; the planted fault `skarn_core_vss1_tapped` ties VSS1 to the substrate and LVS catches it) |
| P2 the ground path shrinks the trim range | serious | range measured first at 0, 50, 100 pH (schematic); then the law re-sized on extracted netlists (nine recorded attempts, design notes): Rb 310 ohm, branches 2100/2^i ohm, Cc 0.45 pF, and the supply isolation | rows `spare_low`, `spare_high`, `steps`, `steps_max`, `gain`, `function`, `k_ground` at every corner |
| P3 the detectors measure against a ground that carries REF_IN's return | serious | the REF termination returns to VSSR, RF_OUT's load to VSS2; VSS carries no RF return of its own | the phase run (`make phase`, outside CI): the trip at 0, 90, 180, 270 degrees between the tones at the pins within 0.1 dB (row `phase_spread` in signoff/ground/phase.toml); design notes, Phase run |
| P4 a 1.7 V peak-Vce limit tests the wrong thing | serious | the strong bench judges the mean base currents and the peak Vcb, prints the peak Vce | the `strong_*` rows |
| P5 the drawn top cannot be signed off as first written | serious | skarn_core (spice/skarn_core.sp, layout/skarn_core.py) holds no ideal element: the two coils are lumped in the level above (spice/skarn_lna.sp), their sites' terminals VL1, C1, VL2, C2 are skarn_core's ports, and each coil's value absorbs its straps to the site (52 to 106 pH for L1, 44 to 85 pH for L2, printed); the listing settled with `signoff validate` and one `signoff sim` (skarn_core listed with its layout stands for its leaves in the whole-macro benches; the leaves keep theirs for the benches on a few blocks) | DRC and LVS of skarn_core in signoff/skarn_core.toml (row `core_gain`); every whole-macro row of signoff/skarn_lna.toml on its extracted netlist; the planted fault `skarn_core_vss1_tapped` (a substrate tie under VSS1's strap: LVS finds VSS1 and VSS shorted) |

## Review of the stages' supply isolation before it was built (I1 to I5)

One fresh reviewer read the specification and the change (each stage's coil and decaps on a node
of its own fed from VDD through a 6.8 ohm rppd) with the circuit files; hand estimates, no
simulation.

| fault | case | fix | covered by |
|---|---|---|---|
| I1 the range not re-centred; shown only at tt with an ideal 5 ohm | ff_cold's spare_low and steps_max near their limits; the kit rppd at the other corners unrun | re-centred: Cc 0.45 pF and the LSB branch 2100 ohm; run at the four corners with the kit rppd (stand-in, then extracted) | rows `spare_low`, `spare_high`, `steps`, `steps_max`, `s11`, `k`, `k_ground` at every corner |
| I2 the phase and P1dB targets dropped `--schematic` but build no layout | a clean clone's `make p1db` finds no GDS | both targets depend on `layout`; their comments name the extracted leaves | `make phase`, `make p1db` (recorded runs) |
| I3 the VDD pin loses its direct decoupling | the detectors' collector pulses on VDD rise from about 2 to 4 to 6 mV | a 4.1 pF decap on the VDD pin to VSS (xdcv) | rows `bias_ring`, `offset`, `det_cm`, `function`; the phase run |
| I4 records and comments | the change's story in a netlist comment; stale "to VDD" and "bond wire" comments; no wire load on vl1, vl2 | comments give the reason; the story in the design notes; 10 fF estimated on vl1 and vl2 | read, not tested |
| I5 the noise groups miss the new resistors | xri1, xri2 counted as "rest" | noise_groups.py counts each with its stage | tests/test_noise_groups.py (a known share for each) |

## Fourth round: review of the macro drawn whole (V1 to V9) and of the plan for a faster loop (Q1 to Q5)

The findings as the fourth round of the design review numbers them. V2, V8 and Q2 to Q4 belong
to the next piece of work (stage 2's output and linearity, the straps in the signed-off runs);
`signoff/pending` lists them until they are built.

| finding | severity | fix, or the reason for none | covered by |
|---|---|---|---|
| V1 the strong bench's limits are not the kit's breakdown voltages | high | the Vcb rows take BVcbo's minimum, 3.8 V, and new rows hold the reverse base-emitter voltage of Q1 and Q2 under BVebo's minimum, 1.0 V (SG13G2 Process Specification, section 3.1 npn13g2); peak Vce printed beside BVceo (1.4 V minimum, 1.6 V typical); the tone's power is the deck's parameter; the datasheet's absolute maximum RF input lies 3 dB under the lowest failing power | rows `strong_vcb1`, `strong_vcb2`, `strong_vbe1`, `strong_vbe2`, `strong_ib1`, `strong_ib2`, `strong_recovery`; stretch rows `strong_vce1`, `strong_vce2`; `make power-search` (recorded run, outside CI; Q5) |
| V2 ground straps in series with the emitters are in no run | high | not built here: the next piece of work puts each pin's strap into the fixture's path, or moves the pins under the emitters | pending rows `series_straps`, `emitter_straps` |
| V3 the fused gain's budget leaves out the tester and uses an old offset | medium | the model's 1,000 trims draw the tester's pad uniform within ±0.2 dB and the offset normal with the sigma of the offset bench's 30 samples on the clocked comparator (benches/model.py names the run); the trims' spread and worst gain are printed at each corner. The decision shift is re-sized in the next piece of work, once stage 2's output is settled | row `trim_spread` (model bench, every corner); pending row `decision_shift` |
| V4 the coils' winding capacitance returns to node 0 | low | spice/coil.sp returns C1 and C2 through the coil's `sub` port (VSS in the macro) | every whole-macro row (the coils are in every bench) |
| V5 a pending reason is untrue | medium | the switch-capacitance budget is checked on stage 2's extraction at codes 0 and 15 (benches/swcap.py): 268 fF at code 0 and 95 fF at code 15 against 28 and 9 fF (tt); the pending row keeps the figure with its true reason (the switches' junctions and overlaps sit on AC grounds) | bench `swcap` (signoff/extra/skarn_lna.toml, outside CI); pending row `switch_capacitance` |
| V6 the loop is slow | high | profiled first (design notes, A faster loop): the PSP models of the drawn fingers take most of a timepoint; the search cut from 59 to 41 clocks (W = 13, S = 5 from the measured start-up and settling at four corners, the comparator made fast first, Q1); the bias's mirrors drawn with 91 extracted fingers for 136; the loop's step checked against half of it; the netlist stays signoff's extraction | the trim bench's time at each corner (CI log); `make trim-step`; pending rows `trim_time`, `ci_time` where a budget is missed |
| V7 strap capacitances copied by hand | low | a unit test holds the typed strap capacitors of benches/stages.sp and benches/detect.sp to skarn_core's extraction from the signoff run, within 0.5 fF | tests/test_deck_straps.py (`make test` runs it after signoff) |
| V8 output match and linearity | high | not built here: the next piece of work compares the options and redesigns stage 2's output | stretch rows `s22`, `iip3`; pending row `output_linearity` |
| V9 the trim's decision moves with the baseband's ripple on the shared supply | high | the clocked comparator's preamp tails are biased from pcmp, which follows VDD, and the detectors move only in common mode: the trip moves by at most 0.006 dB with 20 mV p-p of square ripple at 10, 50 and 100 MHz at four phases against the strobe | bench `ripple`, row `decision_ripple` (at most 0.1 dB, every corner); pending row `ripple_downward` for the latch's own trip in the downward direction |
| Q1 the comparator fills the window | high | the comparator is a two-stage preamp, a clocked StrongARM latch strobed on the controller's falling clock edge and a static SR hold; its rows take the real window, (S - 2.5) T less the detectors' settling for the preamp, T/2 less 2 ns for the latch, (S - 2) T less the settling for both; W and S from the closed loop's measured start-up and settling at four corners | rows `preamp`, `latch`, `decide`, `hysteresis`, `kick` (signoff/comparator.toml, extracted, four corners) with the planted slow preamp; rows `settled` and `resolved` (trim bench, every decision of the closed loop, every corner) |
| Q2 more stage 2 units defeat the bias's base-current cancellation | high | not built here (stage 2's current is the next piece of work's) | pending row `stage2_feed` |
| Q3 the straps pull both ways; one bound hides the other | high | not built here | pending rows `series_straps`, `emitter_straps` |
| Q4 the next piece of work moves what this one settles | medium | the decision shift is left for the next piece of work; the bias work here is the mirrors' fingers only; the power search is repeated there | pending rows `decision_shift`, `power_search_after_stage2` |
| Q5 the stepped tone is too coarse for a 3 dB margin | medium | `make power-search` bisects on whole dB between -10 and +5 dBm at ss_cold and ff_cold for the lowest failing power (a base current reversed, Vcb at 3.8 V, reverse Vbe at 1.0 V, or the gain not back within 0.1 dB 1 us after) | the recorded power search (design notes, Breakdown limits); the datasheet's absolute maximum |

## Review of the clocked comparator before it was built (L1 to L5)

One fresh reviewer read the specification and the change (a clocked latch after the preamp,
clocked by the controller) and reported five faults, each with its failing case.

| fault | case | fix | covered by |
|---|---|---|---|
| L1 one decide row hides which part is slow | a slow preamp with a fast latch passes a 30 ns row, yet samples a stale input | separate rows for the preamp (at most (S - 2.5) T less the detectors' settling), the latch (T/2 less 2 ns) and both; the closed-loop row counts only decisions with their input beyond 0.2 mV | rows `preamp`, `latch`, `decide`; the planted slow preamp (tests/faults/comparator_slow_preamp.patch) fails `preamp` |
| L2 the phases of a clocked comparator are not stated | a latch that tracks its input while deciding, or a reset that leaves state, decides on the wrong instant | the preamp runs all the time; the latch is reset while the clock is high and decides on its falling edge; its input is the second preamp stage's output; a static SR stage holds the decision through the next reset | the decide bench's steps (design notes, The clocked comparator) |
| L3 memory and kickback act as hysteresis | a latch that keeps part of its last decision, or kicks its input, moves the trip by the previous decision's sign | the latch is reset every cycle; 0.2 mV beyond the trip after 20 mV each way in all four orders must decide right; the kick left at the next strobe bounded; the offset bench finds the trip from both sides | rows `hysteresis` (0 wrong of 4) and `kick` (at most 0.05 mV); the offset bench's strobed trip from both sides |
| L4 a running latch clock puts 50 MHz harmonics into the band after trim | the latch clocked in mission mode couples its edges to RF_OUT | the comparator's clock is the controller's, held high (latch in reset) by a kit OR gate while det_en is low, so it stops with DONE; supply ripple at 10, 50 (synchronous with the strobes) and 100 MHz tried against the decision at four phases each | skarn_core's LVS (the gate in the netlist); bench `ripple`, row `decision_ripple`. No run measures RF_OUT's spurs with CLK running in mission mode: pending row `clock_spurs` |
| L5 W from one corner, the first decision after a 200 mV overdrive | the first decision after det_en follows the detectors' start-up from zero, the preamp saturated | W and S from the closed loop's start-up and settling at the four corners with margin; recovery from 200 mV the other way measured (decides right 25 ns after the step at ss_hot); a stopped clock holds the decision statically | rows `settled`, `resolved` (every decision of the closed loop, every corner); the controller's reset test with the clock stopped |

## Findings on the documents

| finding | fix | covered by |
|---|---|---|
| N1 gain_held's code was called the fused one; it is the nearest at 27 C, 1.2 V, and the loop can fuse the one under it | the documents name what the bench computes | row `gain_held`; the datasheet's gain per code |
