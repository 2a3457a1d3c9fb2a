# skarn-lna

A 5.8 GHz low-noise amplifier hard macro in IHP SG13G2 for a WiMAX receiver on the U-NII band
(5.725 to 5.825 GHz): two npn13G2 shunt-feedback stages, with a production gain trim. Matched
detectors compare RF_OUT with a reference tone on REF_IN, a comparator and a SystemVerilog
successive-approximation controller set stage 2's feedback resistance (a 4-bit code), so
that the trimmed gain is 14 to 17 dB at every corner. The tester runs the loop once at 27 C
and fuses the code. VDD 1.08 to 1.32 V, junction -40 to 85 C, IREF 100 uA and CLK 50 MHz from
the chip. The datasheet, with its pins, operating conditions, trim procedure and curves, is
[docs/datasheet.md](docs/datasheet.md).

The core, `skarn_core`, is drawn whole from the kit's PCells and cells: both stages, the
detector pair, the comparator and the bias (each its own leaf), the stages' supply-isolating
rppds, the VDD pin's decap, the kit buffers, the straps between them and the pins on its edge,
with DET_A's input at the RF_OUT pin and the REF termination with DET_B's input at the REF_IN
pin. It is clean in the kit's DRC and matched by LVS, and every row below is simulated on its
extracted netlist (capacitance only). The two coils are lumped (Q = 10) on the core's two coil
sites, and the trim controller is its own block from the kit's OpenROAD flow, placed beside the
core. Every bench puts the chip around the macro: the supply path, each ground pin's own path
and the pads (Integration conditions below).

## Block diagram

```
       VDD ─ 6.8 Ω ─ vl1    VDD ─ 6.8 Ω ─ vl2          VDD ─ 4.1 pF ─ VSS (bias, detectors, buffers)
                      │                     │
                   L1 (coil)             L2 (coil)
                      │                     │
 RF_IN ─ Cin ─┬─ Q1 ┤c1 ─ Cc ─┬─ Q2 ──┤c2 ─ Cout ─┬─ RF_OUT ──────── 50 Ω mixer (returns to VSS2)
              └Rf1─Cf1┘       └Cf2─ Rf2 ─┘         │
              ▲ vb1  ⏚ VSS1   ▲ vb2  ⏚ VSS2   Rf2 = Rb ∥ four branches (2100, 1050, 525, 262 Ω),
              │               │                each an rppd with a PMOS switch at the c2 end
 IREF ──▶ BIAS ───────────────┘                     ├─ DET_A ─┐
   (PTAT share, IREF scale) └─ vdet, det/comp currents (det_en)  ├─ COMP ─ cmp ─┐
                   REF_IN ── REF termination (rppd, to VSSR) ── DET_B ─┘              │
 CLK, TRIM_EN, FUSE[3:0] ──▶ TRIM_SAR ──▶ code ──▶ kit buffers ──▶ switch gates       │
                                 ├──▶ TRIM[3:0], DONE, FAIL, det_en                   │
                                 └─────────────────── kit buffer ◀────────────────────┘
 Ground pins: VSS1 (stage 1's emitters, decaps, C1x), VSS2 (stage 2's emitters and decaps, RF_OUT's
 load), VSSR (the REF termination), VSS (the substrate: every tap and device substrate pin; bias,
 detectors, comparator, buffers, logic). Each stage's coil and decaps sit on its own supply node
 (vl1, vl2), fed from VDD through 6.8 Ω, so each tank's current stays on its own ground pin.
```

| block | file | drawn |
|---|---|---|
| stage 1 | spice/lna_stage1.sp | layout/lna_stage1.py |
| stage 2 with the 4-bit feedback trim | spice/lna_stage2.sp | layout/lna_stage2.py |
| detector pair, REF termination | spice/det_pair.sp (typed out by spice/gen_det_pair.sh) | layout/det_pair.py (common-centroid) |
| comparator | spice/comparator.sp | layout/comparator.py (input pair a cross-quad) |
| bias | spice/bias.sp | layout/bias.py (mirrors common-centroid, HBTs with dummies) |
| the drawn top: the leaves, supply isolators, VDD decap, kit buffers, straps, pins, coil sites | spice/skarn_core.sp | layout/skarn_core.py |
| the macro: skarn_core and the two lumped coils (Q = 10) | spice/skarn_lna.sp, spice/coil.sp | coils outside the core, on its sites |
| trim controller | rtl/trim_sar.sv (rtl/trim_sar_cosim.sv for d_cosim) | the kit's OpenROAD flow (flow/) |

The drawn core, skarn_core (542 x 651 um; `make picture`, generated from
build/layout/skarn_core.gds by layout/picture.py): stages at the bottom with the coil sites above
them (L1 150 um, L2 250 um square, empty), det_pair at the right edge between RF_OUT and REF_IN,
the comparator above it, the bias, kit buffers and logic pins along the top:

![core layout](docs/core_layout.png)

The macro's floorplan, the controller (the flow's GDS) placed beside skarn_core (`make picture`):

![macro floorplan](docs/macro_floorplan.png)

## Results

From `.ci/run` (`make test`) in a clean clone of commit a7da6bb with an empty HOME on
2026-12-25; CI makes them again and leaves them in build/signoff/skarn_lna/spec/table.md. Every
whole-macro figure is from the drawn core's **extracted** netlist (skarn_core flat, capacitance
only) with the two lumped coils; the benches on a few blocks (strong, bias_step, offset, the
model's block runs) use the leaves' own extracted netlists; the coils and, in those benches, the
kit buffers come from their SPICE netlists, so signoff labels the runs "on the schematic". Worst
over the four corners tt, ss_hot, ss_cold, ff_cold unless a corner is named; the offset is 30
fixed-seed mismatch samples at tt; the strong rows are at ss_cold and ff_cold. Rows from
gain_held on are the project's own.

| row | limit | worst | where | least .. greatest | status |
|---|---|---|---|---|---|
| function_tt: code error of the closed loop at tt | at most 1 LSB | 0 | tt | 0 .. 0 | met |
| function: code error of the closed loop | at most 1 LSB | 1 | ss_hot | 0 .. 1 | met |
| gain after trim, 5.8 GHz | at least 14, at most 17 dB | 14.967 | ff_cold | 14.967 .. 15.546 | met |
| gain before trim (midcode) | no limit dB | 16.195 | tt | 15.775 .. 16.195 | measured (stretch) |
| NF over the band, every code | at most 4.5 dB | 3.7299 | ss_hot | 2.4428 .. 3.7299 | met |
| S11 over the band, every code | at most -8 dB | -11.725 | ss_hot | -18.245 .. -11.725 | met |
| K, 0.1 to 20 GHz, every code | at least 1 | 2.1987 | ff_cold | 2.1987 .. 3.2462 | met |
| PSRR, 1 to 200 MHz, every code | at least 30 dB | 45.597 | ss_hot | 45.597 .. 47.52 | met |
| offset, mean +/- 3 sigma, 30 samples at tt | at least -0.8, at most 0.8 dB | -0.66507 | tt, 3sigma of 30 samples | -0.66507 .. 0.53564 | met |
| power, tt, trim idle | at most 16 mW | 10.228 | tt | 10.228 .. 10.228 | met |
| ringing 20 to 40 ns after a kick | at most -40 dB | -129.48 | ff_cold | -136.12 .. -129.48 | met |
| model against the transistors | at most 0.5 dB | 0.3335 | ff_cold | 0.23475 .. 0.3335 | met |
| logic bench failures | at most 0 | 0 | tt | 0 .. 0 | met |
| reset test: unknown outputs | at most 0 | 0 | tt | 0 .. 0 | met |
| flow: route violations | at most 0 | 0 | tt | 0 .. 0 | met |
| flow: setup slack | at least 0 ns | 1.1759 | slow Liberty | 1.1759 .. 1.1759 | met |
| flow: hold slack | at least 0 ns | 0.0952 | fast Liberty | 0.0952 .. 0.0952 | met |
| IIP3 at tt (stretch) | at least -10 dBm | -12.307 | tt | -12.307 .. -12.307 | missed (stretch) |
| S22 over the band (stretch) | at most -10 dB | -2.5535 | ff_cold | -4.1045 .. -2.5535 | missed (stretch) |
| gain_held: code fused at 27 C, 1.2 V | at least 14, at most 17 dB | 15.049 | ss_hot | 15.049 .. 15.477 | met |
| psrr_hiz: PSRR into 500 ohm ∥ 0.2 pF (stretch) | at least 30 dB | 29.797 | ss_hot | 29.797 .. 30.743 | missed (stretch) |
| strong_ib1, strong_ib2: mean base currents, -10 dBm | at least 0 uA | 2.7213 | ff_cold (Q1) | 2.7213 .. 16.165 | met |
| strong_vcb1, strong_vcb2: peak Vcb, -10 dBm | at most 5.1 V | 1.2921 | ff_cold (Q2) | 0.63746 .. 1.2921 | met |
| strong_vce1, strong_vce2: peak Vce (stretch) | no limit V | 1.8556 | ff_cold (Q2) | 1.404 .. 1.8556 | measured (stretch) |
| strong_recovery: gain 1 us after the tone | at least -0.1, at most 0.1 dB | -0.0042 | ss_cold | -0.0042 .. 0.0040 | met |
| drift at codes 0, 7, 8, 15 (stretch) | at least -0.33, at most 0.33 dB | -0.6977 | ss_hot | -0.6977 .. 0.50334 | missed (stretch) |
| trim_fail: FAIL after the loop | at most 0 | 0 | tt | 0 .. 0 | met |
| spare_low: target minus code 0 | at least 1.8 dB | 2.4507 | tt | 2.4507 .. 2.7989 | met |
| spare_high: code 15 minus target | at least 1.8 dB | 2.2187 | ss_hot | 2.2187 .. 4.6637 | met |
| steps: smallest step | at least 0.2 dB | 0.23068 | ss_hot | 0.23068 .. 0.43232 | met |
| steps_max: largest step | at most 0.6 dB | 0.54464 | ff_cold | 0.38114 .. 0.54464 | met |
| k_ground: K with 0.1 nH on each ground pin | at least 1 | 1.2966 | ff_cold | 1.2966 .. 2.6435 | met |
| gm1: stage 1 Ic/Vt | at least 131.5, at most 177.9 mS | 166.19 | ff_cold | 143.34 .. 166.19 | met |
| gm2: stage 2 Ic/Vt | at least 131.5, at most 177.9 mS | 143.22 | ss_hot | 143.22 .. 164.45 | met |
| bias_ring: bias loop after a supply step | at most -12.6 dB | -20.448 | ss_cold | -23.277 .. -20.448 | met |
| iref_headroom | at least 0.35 V | 0.49346 | ss_hot | 0.49346 .. 0.84517 | met |
| det_cm: detector common mode | at least 0.15, at most 0.25 V | 0.23399 | ss_hot | 0.21703 .. 0.23399 | met |
| offset_det (stretch) | at least -0.8, at most 0.8 dB | -0.48685 | tt, 3sigma of 30 samples | -0.48685 .. 0.46824 | met (stretch) |
| offset_comp (stretch) | at least -0.8, at most 0.8 dB | -0.31771 | tt, 3sigma of 30 samples | -0.31771 .. 0.2069 | met (stretch) |
| trim_spread: model trims outside 14 to 17 dB, of 1,000 (from the model) | at most 0 | 0 | tt | 0 .. 0 | met (from the model) |

The closed loop at each corner (trim bench, same run):

| corner | code reached / nearest | gain after trim (dB) | target (dB) | trip_db (delta + e) | compression (dB) | steps (dB) | spare low / high (dB) |
|---|---|---|---|---|---|---|---|
| tt | 6 / 6 | 15.34 | 15.32 | -0.03 | 0.14 | 0.35 to 0.44 | 2.45 / 3.74 |
| ss_hot | 7 / 8 | 15.39 | 15.62 | -0.07 | 0.27 | 0.23 to 0.38 | 2.66 / 2.22 |
| ss_cold | 7 / 7 | 15.55 | 15.59 | 0.24 | 0.33 | 0.26 to 0.38 | 2.61 / 2.58 |
| ff_cold | 6 / 6 | 14.97 | 14.98 | -0.02 | -0.02 | 0.43 to 0.54 | 2.80 / 4.66 |

DONE rises 1165 ns after TRIM_EN at every corner, FAIL = 0. The target is the loop's own: the
gain at which RF_OUT's amplitude equals REF_IN's (14.98 to 15.62 dB over the corners). The trim
law (Rb 310 ohm, branches 2100/2^i ohm, Cc 0.45 pF), the input match (Rf1 290 ohm, L1 0.9 nH) and
each stage's 6.8 ohm supply isolation were sized with the chip's ground path (design notes, The
chip's ground and pads); on the drawn top the gain at every code is about 0.3 dB lower than on
the leaves under the schematic level above (tt; the straps beyond the leaves' own capacitance
carry 51 fF on c1, 22 fF on c2 and 65 fF on RF_OUT). The decision shift was not re-sized: the decision
lies 0.02 to 0.07 dB under the target at tt, ss_hot and ff_cold, and ss_hot lands one code low
(row function: 1 LSB, its limit; pending). Two straps lie in series inside one extracted net each
(c1 between the stages, RF_OUT from Cout to its pin): scratch runs put them at +0.15 to +0.67 dB
of gain at every code, in no signed-off run (pending). Outside CI, recorded before the top was
drawn: the range at 0, 50 and 100 pH (`make ground-range`), the decision at 0, 90, 180 and 270
degrees between the tones (`make phase`: spread 0.059 dB at tt, 0.007 at ss_cold, on det_pair's
own extraction), input P1dB -21.4 dBm at tt (`make p1db`). `signoff/pending` lists the part not
built (the Vcb limit's source) and every budget of the architecture not met. The planted faults
are caught in the same CI run: in signoff/skarn_lna.toml the REF termination drawn at twice its
length (fails trim_spread) and the controller's FAIL ends swapped (fails logic_bench); in the
leaves' and the top's own configurations det_pair's input caps wired to the other side's bases
and a substrate tie under skarn_core's VSS1 strap (both fail LVS), and the drawn bias's Rf2 fed
from vb1 (fails gm_stage). The six drawn configurations (five leaves and skarn_core; DRC, LVS,
one row each) end SIGNOFF PASS.

## Two commands

    make trim    # the main job: the closed trim loop at typical; prints the code reached,
                 # gain_before_db (midcode) and gain_db (after trim)
    make test    # what CI runs (.ci/run): the unit tests, the logic test, the kit-rule script,
                 # then `signoff run` whole on each configuration, and the pending list

Both build what they need (the controller's library, the layout) themselves. Others:
`make flow` (the controller through the kit's stock OpenROAD flow), `make flow-picture`,
`make picture` (docs/core_layout.png and docs/macro_floorplan.png, from the drawn core and the
flow's GDS),
`make model-params` (tests/cases/model_tt.params from the model bench at tt), `make plots`
(the datasheet's plots from the last `make signoff`; ImageMagick; `python3 docs/plots.py RUN
--tables` prints the datasheet's gain and band tables from a run folder RUN), and the recorded
runs outside CI: `make ground-range` (the gain at every code at 0, 50 and 100 pH on each ground
pin), `make phase` (the decision at four relative phases of the tones), `make p1db`, `make
crossings`; their configurations sit in subfolders of signoff/, which CI does not run.

## Sign-off

The project needs the sign-off command `signoff` (installed on the design machine; `signoff
help`). It runs every bench at the four corners of the specification (tt; ss_hot; ss_cold;
ff_cold) and the 30-sample mismatch run, holds each figure to the locked limits, and runs DRC,
LVS and extraction of each drawn block in its own configuration (signoff/CELL.toml: the
five leaves and the drawn top, skarn_core, each with one row on it alone). Its last
line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that
failed is on the pending list, `signoff/pending`, which CI prints: every row not yet met,
with its figure and reason, and every part not built yet.

## Trim test condition

The tester applies both tones from one generator through a splitter and a fixed 15.5 dB
pad, calibrated at the macro's pins to +/-0.2 dB: -30 dBm at 5.8 GHz into RF_IN and -14.5 dBm
into REF_IN (terminated inside the macro by an rppd that, with the detector's input beside it,
takes a matched 50-ohm load's amplitude). Two independent generators
(+/-0.5 dB each) would spend the whole gain window. CLK runs at 50 MHz; TRIM_EN rising
starts the search, DONE rises about 0.82 us later (41 clocks), and the tester fuses TRIM[3:0]
unless FAIL is set with DONE. Supply: the VDD pin is fed through at most 1 nH and 0.3 ohm
(the benches use exactly that); IREF is 100 uA sunk into the pin from a PMOS source on VDD.

## Integration conditions

Each ground pin (VSS1, VSS2, VSSR, VSS) reaches the board's ground, where the RF source and the
tester's REF source return, through its own path of at most 50 pH and 0.02 ohm; RF_OUT's load
(the mixer, on the same chip) returns to VSS2; each RF pin has the chip's pad beside it, 60 fF
to its own ground (RF_IN to VSS1, RF_OUT to VSS2, REF_IN to VSSR). Every bench puts exactly
these around the macro (benches/fixture.sp, tb_chip), with the supply path above; stability is
also shown with 0.1 nH on each ground pin (row k_ground). The two coils are drawn by the
integrator on skarn_core's two sites (L1 150 um square over stage 1, terminals VL1 and C1; L2
250 um square over stage 2, terminals C2 and VL2; nothing of the core lies inside a site): the
spirals at 0.80 to 0.85 nH and 3.92 to 3.96 nH with Q of at least 10 at 5.8 GHz, so that with
the core's straps to the sites (printed by layout/skarn_core.py) they make the 0.9 nH and 4 nH
that every bench simulates. The pins on the core's edge: RF_IN, VSS1 on the left; VDD and VSS2
on the bottom; RF_OUT, VSS, REF_IN, VSSR on the right, bottom to top; IREF and the logic pins
on the top. The datasheet gives the rest.

## Layout of the project

`spice/` one block a file; `rtl/` the controller; `model/` the real-number model
(model/skarn_lna_model.sv) and its Icarus top; `flow/` the controller's OpenROAD script; `layout/` the core's klayout.db scripts (one
module a block, `core.py` writes the leaves, `skarn_core.py` the drawn top, `kit_rules.py` the
project's measure of two kit rules, `picture.py` the pictures); `benches/` decks and the trim command bench (with `measure.py`, its measurements, and
`fixture.sp` and `harness.sp`, the chip and tester around the macro); `signoff/` the
configurations, the locked limits and `pending`; `tests/` the unit tests, the logic test
(`tests/logic/`) and planted faults (`tests/faults/`); `docs/` the datasheet with its plots and their generator
(docs/plots.py), design notes, the review table and the layout pictures.

## CI

`.ci/run` installs the Debian packages it calls, checks that the machine's tools are there,
and runs `make test`. The whole run took 62 minutes (3734 s) on 8 cores, in a clean clone of
commit a7da6bb with an empty HOME on 2026-12-25: SIGNOFF PASS for skarn_lna (34 of 34 spec
items, its two planted faults caught) and for the six drawn configurations (the five leaves and
skarn_core, with their three planted faults caught). The trim bench's four corners, in
parallel, are the long pole (29 to 34 minutes each, the drawn bias's extracted fingers making
each timepoint 1.6 times as costly), then the faults' reruns (10 minutes): the 45-minute budget
is not held (pending rows ci_time and trim_time). `.ci/run` on a clean clone of commit 48144fb
(documents and tests/test_model_straps.py added) ended the same, SIGNOFF PASS everywhere, in 66
minutes (3933 s); later commits change documents only.
