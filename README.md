# skarn-lna

A 5.8 GHz low-noise amplifier hard macro in IHP SG13G2 for a WiMAX receiver on the U-NII band
(5.725 to 5.825 GHz): two npn13G2 shunt-feedback stages, with a production gain trim. Matched
detectors compare RF_OUT with a reference tone on REF_IN, a comparator and a SystemVerilog
successive-approximation controller set stage 2's feedback resistance (a 4-bit code), so
that the trimmed gain is 14 to 17 dB at every corner. The tester runs the loop once at 27 C
and fuses the code. VDD 1.08 to 1.32 V, junction -40 to 85 C, IREF 100 uA and CLK 50 MHz from
the chip.

The core's four blocks (both stages, the detector pair, the comparator) are drawn from the
kit's PCells, clean in the kit's DRC and matched by LVS, and every row below is simulated on
their extracted netlists (capacitance only); the bias, the two coils (lumped, Q = 10, outside
the core) and the kit buffers are simulated from their SPICE netlists.

## Block diagram

```
                VDD ─┬─────────────────┬────────────────────────────┐
                    L1 (coil)         L2 (coil)                     │
 RF_IN ─ Cin ─┬─ Q1 ┤c1 ─ Cc ─┬─ Q2 ──┤c2 ─ Cout ─┬─ RF_OUT ──────── 50 Ω mixer
              └Rf1─Cf1┘       └Cf2─ Rf2 ─┘         │
              ▲ vb1           ▲ vb2   Rf2 = Rb ∥ four branches (2172, 1086, 543, 272 Ω),
              │               │       each an rppd with a PMOS switch at the c2 end
 IREF ──▶ BIAS ───────────────┘                     ├─ DET_A ─┐
   (PTAT share, IREF scale) └─ vdet, det/comp currents (det_en)  ├─ COMP ─ cmp ─┐
                          REF_IN ── 50 Ω rppd termination ─── DET_B ─┘              │
 CLK, TRIM_EN, FUSE[3:0] ──▶ TRIM_SAR ──▶ code ──▶ kit buffers ──▶ switch gates       │
                                 ├──▶ TRIM[3:0], DONE, FAIL, det_en                   │
                                 └─────────────────── kit buffer ◀────────────────────┘
```

| block | file | drawn |
|---|---|---|
| stage 1 | spice/lna_stage1.sp | layout/lna_stage1.py |
| stage 2 with the 4-bit feedback trim | spice/lna_stage2.sp | layout/lna_stage2.py |
| detector pair, REF termination | spice/det_pair.sp (typed out by spice/gen_det_pair.sh) | layout/det_pair.py (common-centroid) |
| comparator | spice/comparator.sp | layout/comparator.py (input pair a cross-quad) |
| bias | spice/bias.sp | not drawn |
| load coils (lumped, Q = 10) | spice/coil.sp | outside the core |
| the level above, kit buffers | spice/skarn_lna.sp | not drawn |
| trim controller | rtl/trim_sar.sv (rtl/trim_sar_cosim.sv for d_cosim) | not drawn |

The drawn core (`make picture`; generated from build/layout/core.gds by layout/picture.py):

![core layout](docs/core_layout.png)

## Results

From `.ci/run` (`make test`) in a clean clone of commit 1bf2883 with an empty HOME on
2026-12-24; CI makes them again and leaves them in build/signoff/skarn_lna/spec/table.md. Every
figure is from the drawn blocks' **extracted** netlists (both stages, the detector pair and the
comparator, capacitance only), with the bias, the coils and the kit buffers from their SPICE
netlists; signoff labels such mixed runs "on the schematic". Worst over the four corners tt,
ss_hot, ss_cold, ff_cold unless a corner is named; the offset is 30 fixed-seed mismatch samples
at tt. Rows gain_held to det_cm are the project's own (second review of the plan, T1).

| row | limit | worst | where | least .. greatest | status |
|---|---|---|---|---|---|
| function_tt: code error of the closed loop at tt | at most 1 LSB | 0 | tt | 0 .. 0 | met |
| function: code error of the closed loop | at most 1 LSB | 1 | ss_cold | 0 .. 1 | met |
| gain after trim, 5.8 GHz | at least 14, at most 17 dB | 14.443 | ff_cold | 14.443 .. 15.807 | met |
| gain before trim (midcode) | no limit dB | 16.276 | tt | 15.639 .. 16.276 | measured (stretch) |
| NF over the band, every code | at most 4.5 dB | 3.526 | ss_hot | 2.1549 .. 3.526 | met |
| S11 over the band, every code | at most -8 dB | -9.3919 | ss_hot | -20.829 .. -9.3919 | met |
| K, 0.1 to 20 GHz, every code | at least 1  | 3.97 | ff_cold | 3.97 .. 4.225 | met |
| PSRR, 1 to 200 MHz, every code | at least 30 dB | 44.006 | ss_hot | 44.006 .. 47.151 | met |
| offset, mean +/- 3 sigma, 30 samples at tt | at least -0.8, at most 0.8 dB | -0.57598 | tt, 3sigma of 30 samples | -0.57598 .. 0.53639 | met |
| power, tt, trim idle | at most 16 mW | 10.24 | tt | 10.24 .. 10.24 | met |
| ringing 20 to 40 ns after a kick | at most -40 dB | -135.98 | ff_cold | -152.07 .. -135.98 | met |
| model against the transistors | at most 0.5 dB | 0.070 | ff_cold | 0.030 .. 0.070 | met (model bench, `signoff sim` at each corner, commit b104f9c) |
| logic bench failures | at most 0  | 0 | tt | 0 .. 0 | met (`signoff sim ... logic`, commit facb65b) |
| reset test: unknown outputs | at most 0  | 0 | tt | 0 .. 0 | met (same run) |
| flow: route violations | at most 0  | 0 | tt | 0 .. 0 | met (`signoff sim ... flow`, commit a5a42e3) |
| flow: setup slack | at least 0 ns | 1.176 | slow Liberty | 1.176 .. 1.658 | met (same run) |
| flow: hold slack | at least 0 ns | 0.095 | fast Liberty | 0.095 .. 0.302 | met (same run) |
| IIP3 at tt (stretch) | at least -10 dBm | -11.964 | tt | -11.964 .. -11.964 | missed (stretch) |
| S22 over the band (stretch) | at most -10 dB | -2.6636 | ff_cold | -4.4536 .. -2.6636 | missed (stretch) |
| gain_held: code fused at 27 C, 1.2 V | at least 14, at most 17 dB | 14.924 | ss_hot | 14.924 .. 15.348 | met |
| drift at codes 0, 7, 8, 15 (stretch) | at least -0.33, at most 0.33 dB | -0.68903 | ss_hot | -0.68903 .. 0.49713 | missed (stretch) |
| trim_fail: FAIL after the loop | at most 0  | 0 | tt | 0 .. 0 | met |
| spare_low: target minus code 0 | at least 1.8 dB | 1.8794 | ff_cold | 1.8794 .. 2.514 | met |
| spare_high: code 15 minus target | at least 1.8 dB | 2.249 | ss_hot | 2.249 .. 5.2122 | met |
| steps: smallest step | at least 0.2 dB | 0.24 | ss_hot | 0.24 .. 0.39015 | met |
| steps_max: largest step | at most 0.6 dB | 0.54339 | ff_cold | 0.38248 .. 0.54339 | met |
| gm1: stage 1 Ic/Vt | at least 131.5, at most 177.9 mS | 167.63 | ff_cold | 143.16 .. 167.63 | met |
| gm2: stage 2 Ic/Vt | at least 131.5, at most 177.9 mS | 143.01 | ss_hot | 143.01 .. 165.43 | met |
| bias_ring: bias loop after a supply step | at most -12.6 dB | -18.821 | ss_cold | -21.382 .. -18.821 | met |
| iref_headroom | at least 0.35 V | 0.49348 | ss_hot | 0.49348 .. 0.84516 | met |
| det_cm: detector common mode | at least 0.15, at most 0.25 V | 0.23156 | ss_hot | 0.21404 .. 0.23156 | met |
| offset_det (stretch) | at least -0.8, at most 0.8 dB | -0.52866 | tt, 3sigma of 30 samples | -0.52866 .. 0.49996 | met (stretch) |
| offset_comp (stretch) | at least -0.8, at most 0.8 dB | -0.23992 | tt, 3sigma of 30 samples | -0.23992 .. 0.22902 | met (stretch) |
| trim_spread: model trims outside 14 to 17 dB, of 1,000 (from the model) | at most 0 | 1 | ss_hot | 0 .. 1 | missed (pending; model bench, commit b104f9c) |

The closed loop at each corner (trim bench, same run):

| corner | code reached / nearest | gain after trim (dB) | target (dB) | trip_db (delta + e) | compression (dB) | steps (dB) | spare low / high (dB) |
|---|---|---|---|---|---|---|---|
| tt | 5 / 5 | 15.03 | 15.07 | 0.21 | 0.08 | 0.35 to 0.44 | 1.94 / 4.08 |
| ss_hot | 8 / 8 | 15.64 | 15.46 | 0.30 | 0.27 | 0.24 to 0.40 | 2.51 / 2.25 |
| ss_cold | 8 / 7 | 15.81 | 15.44 | 0.59 | 0.36 | 0.27 to 0.38 | 2.42 / 2.61 |
| ff_cold | 4 / 5 | 14.44 | 14.67 | 0.16 | -0.05 | 0.39 to 0.54 | 1.88 / 5.21 |

DONE rises 1165 ns after TRIM_EN at every corner, FAIL = 0. ss_cold is the narrow case: its trip
lies above one of its steps (stage 2 compresses at the trim level there), so its 1 LSB depends
on where its codes fall against the target (design notes, the closed loop on the drawn core).
The rows model, logic_bench, logic_reset, flow_* and trim_spread came after that CI run; their
figures are from the single-bench runs named in the table, and `.ci/run` on a clean clone of
commit facb65b gave the same figures for every row of the table (the model's from the extracted drawn
blocks; the logic's from the model's tt parameters; the flow's from sg13g2_stdcell's slow and fast
Liberty). trim_spread misses at ss_hot by one model trim of 1,000; `signoff/pending` lists it, with every budget
of the architecture that is not met (NF 3.53 dB against 3.5 at ss_hot, S11 -9.3 against -11
at ss_cold, the bias current, the trim bench's time, via stacks, drift over supply). The four
drawn blocks' own configurations (DRC, LVS, one row each) end SIGNOFF PASS; the crossings
(`make crossings`, outside CI) are tabled in the design notes.

## Two commands

    make trim    # the main job: the closed trim loop at typical; prints the code reached,
                 # gain_before_db (midcode) and gain_db (after trim)
    make test    # what CI runs (.ci/run): the unit tests, the logic test, the kit-rule script,
                 # then `signoff run` whole on each configuration, and the pending list

Both build what they need (the controller's library, the layout) themselves. Others:
`make flow` (the controller through the kit's stock OpenROAD flow), `make flow-picture`,
`make model-params` (tests/cases/model_tt.params from the model bench at tt), `make plots`
(the datasheet's plots from the last `make signoff`; ImageMagick).

## Sign-off

The project needs the sign-off command `signoff` (installed on the design machine; `signoff
help`). It runs every bench at the four corners of the specification (tt; ss_hot; ss_cold;
ff_cold) and the 30-sample mismatch run, holds each figure to the locked limits, and runs DRC,
LVS and extraction of each drawn block in its own configuration (signoff/CELL.toml). Its last
line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that
failed is on the pending list, `signoff/pending`, which CI prints: every row not yet met,
with its figure and reason, and every part not built yet.

## Trim test condition

The tester applies both tones from one generator through a splitter and a fixed 15.5 dB
pad, calibrated at the macro's pins to +/-0.2 dB: -30 dBm at 5.8 GHz into RF_IN and -14.5 dBm
into REF_IN (terminated inside the macro by a 50-ohm rppd). Two independent generators
(+/-0.5 dB each) would spend the whole gain window. CLK runs at 50 MHz; TRIM_EN rising
starts the search, DONE rises about 1.17 us later (59 clocks), and the tester fuses TRIM[3:0]
unless FAIL is set with DONE. Supply: the VDD pin is fed through at most 1 nH and 0.3 ohm
(the benches use exactly that); IREF is 100 uA sunk into the pin from a PMOS source on VDD.

## Layout of the project

`spice/` one block a file; `rtl/` the controller; `model/` the real-number model
(model/skarn_lna_model.sv) and its Icarus top; `flow/` the controller's OpenROAD script; `layout/` the core's klayout.db scripts (one
module a block, `core.py` writes them all, `kit_rules.py` the project's measure of two kit
rules); `benches/` decks and the trim command bench (with `measure.py`, its measurements, and
`fixture.sp` and `harness.sp`, the chip and tester around the macro); `signoff/` the
configurations, the locked limits and `pending`; `tests/` the unit tests, the logic test
(`tests/logic/`) and planted faults (`tests/faults/`); `docs/` design notes, the review table
and the layout picture.

## CI

`.ci/run` installs the Debian packages it calls, checks that the machine's tools are there,
and runs `make test`. The whole run took 23.6 minutes (1418 s) on 8 cores, in a clean clone of
commit 374e4c2 with an empty HOME on 2026-12-24 (SIGNOFF OPEN for skarn_lna, every open item on
the pending list; SIGNOFF PASS for the four drawn blocks' own configurations); the trim bench's
four corners, in parallel, are the long pole.
