# skarn-lna

A 5.8 GHz low-noise amplifier hard macro in IHP SG13G2 for a WiMAX receiver on the U-NII band
(5.725 to 5.825 GHz): two npn13G2 shunt-feedback stages, with a production gain trim. Matched
detectors compare RF_OUT with a reference tone on REF_IN, a comparator and a SystemVerilog
successive-approximation controller set stage 2's feedback resistance (a 4-bit code), so
that the trimmed gain is 14 to 17 dB at every corner. The tester runs the loop once at 27 C
and fuses the code. VDD 1.08 to 1.32 V, junction -40 to 85 C, IREF 100 uA and CLK 50 MHz from
the chip. The datasheet (results, ratings, curves, the pins' places) is [docs/datasheet.md](docs/datasheet.md);
the trim procedure and the conditions around the macro are this file's sections Trim test
condition and Integration conditions.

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

The drawn core, skarn_core (542 x 643.4 um; `make picture`, generated from
build/layout/skarn_core.gds by layout/picture.py): stages at the bottom with the coil sites above
them (L1 150 um, L2 250 um square, empty), det_pair at the right edge between RF_OUT and REF_IN,
the comparator above it, the bias, kit buffers and logic pins along the top:

![core layout](docs/core_layout.png)

The macro's floorplan, the controller (the flow's GDS) placed beside skarn_core (`make picture`):

![macro floorplan](docs/macro_floorplan.png)

## Results

From `.ci/run` (`make test`) in a clean clone of commit ce9b8f6 with an empty HOME on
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
| function_tt: code error of the closed loop at tt | at most 1 LSB | 1 | tt | 1 .. 1 | met |
| function: code error of the closed loop | at most 1 LSB | 1 | tt, ss_hot | 0 .. 1 | met |
| gain after trim, 5.8 GHz | at least 14, at most 17 dB | 14.879 | tt | 14.879 .. 15.529 | met |
| gain before trim (midcode) | no limit dB | 16.17 | tt | 15.749 .. 16.17 | measured (stretch) |
| NF over the band, every code | at most 4.5 dB | 3.7299 | ss_hot | 2.4417 .. 3.7299 | met |
| S11 over the band, every code | at most -8 dB | -11.707 | ss_hot | -18.152 .. -11.707 | met |
| K, 0.1 to 20 GHz, every code | at least 1 | 2.0833 | ff_cold | 2.0833 .. 3.3118 | met |
| PSRR, 1 to 200 MHz, every code | at least 30 dB | 45.607 | ss_hot | 45.607 .. 47.55 | met |
| offset, mean +/- 3 sigma, 30 samples at tt | at least -0.8, at most 0.8 dB | 0.70181 | tt, 3sigma of 30 samples | -0.62094 .. 0.70181 | met |
| power, tt, trim idle | at most 16 mW | 10.232 | tt | 10.232 .. 10.232 | met |
| ringing 20 to 40 ns after a kick | at most -40 dB | -129.65 | ff_cold | -136.01 .. -129.65 | met |
| model against the transistors | at most 0.5 dB | 0.38881 | ff_cold | 0.259 .. 0.38881 | met |
| logic bench failures | at most 0 | 0 | tt | 0 .. 0 | met |
| reset test: unknown outputs | at most 0 | 0 | tt | 0 .. 0 | met |
| flow: route violations | at most 0 | 0 | tt | 0 .. 0 | met |
| flow: setup slack | at least 0 ns | 1.1673 | slow Liberty | 1.1673 .. 1.1673 | met |
| flow: hold slack | at least 0 ns | 0.0969 | fast Liberty | 0.0969 .. 0.0969 | met |
| IIP3 at tt (stretch) | at least -10 dBm | -12.363 | tt | -12.363 .. -12.363 | missed (stretch) |
| S22 over the band (stretch) | at most -10 dB | -2.5422 | ff_cold | -4.0864 .. -2.5422 | missed (stretch) |
| gain_held: code nearest the target at 27 C, 1.2 V, held at the corner (the loop can fuse the code under it, as at tt: code 5, 14.88 dB) | at least 14, at most 17 dB | 15.024 | ss_hot | 15.024 .. 15.459 | met |
| psrr_hiz: PSRR into 500 ohm ∥ 0.2 pF (stretch) | at least 30 dB | 29.8 | ss_hot | 29.8 .. 30.77 | missed (stretch) |
| strong_ib1, strong_ib2: mean base currents, -10 dBm | at least 0 uA | 2.7241 | ff_cold (Q1) | 2.7241 .. 15.586 | met |
| strong_vcb1, strong_vcb2: peak Vcb, -10 dBm (BVcbo minimum) | at most 3.8 V | 1.2925 | ff_cold (Q2) | 0.63659 .. 1.2925 | met |
| strong_vbe1, strong_vbe2: peak reverse Vbe, -10 dBm (BVebo minimum) | at most 1 V | 0 | ss_cold, ff_cold | 0 .. 0 | met |
| strong_vce1, strong_vce2: peak Vce, printed beside BVceo (stretch) | no limit V | 1.86 | ff_cold (Q2) | 1.4038 .. 1.86 | measured (stretch) |
| strong_recovery: gain 1 us after the tone | at least -0.1, at most 0.1 dB | -0.0047 | ss_cold | -0.0047 .. 0.0041 | met |
| drift at codes 0, 7, 8, 15 (stretch) | at least -0.33, at most 0.33 dB | -0.70323 | ss_hot | -0.70323 .. 0.50997 | missed (stretch) |
| trim_fail: FAIL after the loop | at most 0 | 0 | tt | 0 .. 0 | met |
| settled: deta - detb's change over the 5 ns before each strobe | at most 0.1 mV | 0.009619 | ss_cold | 0.00188 .. 0.009619 | met |
| resolved: decisions sampled off a rail | at most 0 | 0 | tt | 0 .. 0 | met |
| spare_low: target minus code 0 | at least 1.8 dB | 2.4589 | tt | 2.4589 .. 2.807 | met |
| spare_high: code 15 minus target | at least 1.8 dB | 2.206 | ss_hot | 2.206 .. 4.6422 | met |
| steps: smallest step | at least 0.2 dB | 0.23089 | ss_hot | 0.23089 .. 0.43224 | met |
| steps_max: largest step | at most 0.6 dB | 0.54373 | ff_cold | 0.38072 .. 0.54373 | met |
| k_ground: K with 0.1 nH on each ground pin | at least 1 | 1.1771 | ff_cold | 1.1771 .. 2.5112 | met |
| gm1: stage 1 Ic/Vt | at least 131.5, at most 177.9 mS | 166.39 | ff_cold | 143.31 .. 166.39 | met |
| gm2: stage 2 Ic/Vt | at least 131.5, at most 177.9 mS | 143.19 | ss_hot | 143.19 .. 164.64 | met |
| bias_ring: bias loop after a supply step | at most -12.6 dB | -20.287 | ss_cold | -22.948 .. -20.287 | met |
| iref_headroom | at least 0.35 V | 0.5113 | ss_hot | 0.5113 .. 0.86111 | met |
| det_cm: detector common mode | at least 0.15, at most 0.25 V | 0.23329 | ss_hot | 0.21553 .. 0.23329 | met |
| decision_ripple: trip's shift with 20 mV p-p supply ripple at 10, 50, 100 MHz | at most 0.1 dB | 0.0054828 | tt | 0.0041771 .. 0.0054828 | met |
| offset_det (stretch) | at least -0.8, at most 0.8 dB | -0.49403 | tt, 3sigma of 30 samples | -0.49403 .. 0.455 | met (stretch) |
| offset_comp (stretch) | at least -0.8, at most 0.8 dB | 0.55205 | tt, 3sigma of 30 samples | -0.43215 .. 0.55205 | met (stretch) |
| trim_spread: model trims outside 14 to 17 dB, of 1,000 (from the model) | at most 0 | 0 | tt | 0 .. 0 | met (from the model) |

The closed loop at each corner (trim bench, same run):

| corner | code reached / nearest | gain after trim (dB) | target (dB) | trip_db (delta + e) | compression (dB) | steps (dB) | spare low / high (dB) |
|---|---|---|---|---|---|---|---|
| tt | 5 / 6 | 14.88 | 15.31 | -0.03 | 0.13 | 0.35 to 0.44 | 2.46 / 3.72 |
| ss_hot | 7 / 8 | 15.37 | 15.60 | -0.09 | 0.27 | 0.23 to 0.38 | 2.67 / 2.21 |
| ss_cold | 7 / 7 | 15.53 | 15.58 | 0.21 | 0.34 | 0.26 to 0.38 | 2.61 / 2.57 |
| ff_cold | 6 / 6 | 14.95 | 14.97 | -0.03 | -0.02 | 0.43 to 0.54 | 2.81 / 4.64 |

DONE rises 805 ns after TRIM_EN (41 clocks) at every corner, FAIL = 0. The target is the loop's
own: the gain at which RF_OUT's amplitude equals REF_IN's (14.97 to 15.60 dB over the corners).
The trim law (Rb 310 ohm, branches 2100/2^i ohm, Cc 0.45 pF), the input match (Rf1 290 ohm, L1
0.9 nH) and each stage's 6.8 ohm supply isolation were sized with the chip's ground path (design
notes, The chip's ground and pads); on the drawn top the gain at every code is about 0.3 dB lower
than on the leaves under the schematic level above (tt; the straps beyond the leaves' own
capacitance carry 51 fF on c1, 22 fF on c2 and 65 fF on RF_OUT). The decision shift was not
re-sized: the decision lies 0.03 to 0.09 dB under the target at tt, ss_hot and ff_cold, just
under the nearest code's gain at tt and ss_hot, which land one code low (row function: 1 LSB,
its limit; pending). Every decision of the closed loop at every corner had its input settled
(row settled) and its output resolved (row resolved) before the controller took it; with 20 mV
p-p of square ripple on the supply at 10, 50 and 100 MHz the decision's trip moves by at most
0.0055 dB (row decision_ripple). Two straps lie in series inside one extracted net each (c1
between the stages, RF_OUT from Cout to its pin): scratch runs put them at +0.15 to +0.67 dB of
gain at every code, in no signed-off run (pending). Outside CI: the lowest failing input power
(`make power-search`: nothing fails up to +5 dBm at ss_cold and ff_cold, so the absolute maximum
RF input is +2 dBm; commit 8ba37fb), the loop at half its step (`make trim-step` on commit 8ba37fb: the trip within
0.023 dB), and, recorded before the top was drawn, the range at 0, 50 and 100 pH (`make
ground-range`), the decision at 0, 90, 180 and 270 degrees between the tones (`make phase`:
spread 0.059 dB at tt, 0.007 at ss_cold, on det_pair's own extraction), input P1dB -21.4 dBm at
tt (`make p1db`). `signoff/pending` lists the parts not built (the next piece of work's: stage
2's output and linearity, the straps in the signed-off runs) and every budget of the
architecture not met (the trim bench's and CI's times among them). The planted faults are caught
in the same CI run: in signoff/skarn_lna.toml the REF termination drawn at twice its length
(fails trim_spread) and the controller's FAIL ends swapped (fails logic_bench); in the leaves'
and the top's own configurations det_pair's input caps wired to the other side's bases and a
substrate tie under skarn_core's VSS1 strap (both fail LVS), the drawn bias's Rf2 fed from vb1
(fails gm_stage), and the comparator's stage-1 tail drawn at a third of one slave's width (fails
preamp at ss_hot). The six drawn configurations (five leaves and skarn_core; DRC, LVS, their
rows) end SIGNOFF PASS.

## Two commands

    make trim    # the main job: the closed trim loop at typical; prints the code reached,
                 # gain_before_db (midcode) and gain_db (after trim)
    make test    # what CI runs (.ci/run): the logic test, the kit-rule script, `signoff run`
                 # whole on each configuration with the pending list, then the unit tests

Both build what they need (the controller's library, the layout) themselves. Others:
`make flow` (the controller through the kit's stock OpenROAD flow), `make flow-picture`,
`make picture` (docs/core_layout.png and docs/macro_floorplan.png, from the drawn core and the
flow's GDS),
`make model-params` (tests/cases/model_tt.params from the model bench at tt), `make plots`
(the datasheet's plots from the last `make signoff`; ImageMagick; `python3 docs/plots.py RUN
--tables` prints the datasheet's gain and band tables from a run folder RUN), and the recorded
runs outside CI: `make ground-range` (the gain at every code at 0, 50 and 100 pH on each ground
pin), `make phase` (the decision at four relative phases of the tones), `make p1db`, `make
crossings`, `make power-search` (the lowest failing input power at ss_cold and ff_cold, for the
absolute maximum rating), `make trim-step` (the closed loop at tt at the trim bench's step and at
half of it); the ones with their own configuration keep it in a subfolder of signoff/, which CI
does not run.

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
on the top; the datasheet's section Layout gives each pin's place.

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
and runs `make test`. The whole run took 53 minutes (3197 s) on 8 cores, in a clean clone of
commit ce9b8f6 with an empty HOME on 2026-12-25: SIGNOFF PASS for skarn_lna (39 of 39 spec
items, its two planted faults caught) and for the six drawn configurations (the five leaves and
skarn_core, with their four planted faults caught), and the unit tests passed. The spec group
took 43.5 minutes: the trim bench's four corners, in parallel, are the long pole (20.0 to 23.1
minutes each, 17.5 to 20.6 of CPU, as the bench prints them), then the faults' reruns (9
minutes): the 45-minute budget is not held (pending rows ci_time and trim_time). The run before
it, on commit afdfa16, gave the same figures in 57.5 minutes (3449 s) and failed only in the
comparator's configuration, whose planted slow preamp was not caught (design notes, The clocked
comparator; fixed in ce9b8f6, which changes the decide bench and documents).
The CI of record on commit 01fc4d3 (documents only) failed in `make signoff` after 4981 s; the
output on record does not name the item. A clean-clone run of the same commit here passed in 67
minutes (4019 s, 2026-12-26) with the same figures, on a machine a third slower than the day
before (the trim deck's CPU minutes); at that CI's pace, 1.24 times slower again, the slowest
offset sample passes its 6-minute time-out and the trim bench at ff_cold comes within 1.3
minutes of its 40. Every bench's time-out is now at least 2.5 times its slowest run there; a
time-out guards only against a hung run (design notes, Time-outs and the machine's pace).
