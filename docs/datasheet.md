# skarn-lna datasheet

skarn-lna is a 5.8 GHz low-noise amplifier hard macro in IHP SG13G2 for a WiMAX receiver on
the U-NII band (5.725 to 5.825 GHz). Two npn13G2 common-emitter stages with resistive shunt
feedback give a power gain that a production trim sets to 14 to 17 dB at every corner: on the
tester, matched detectors compare RF_OUT with a reference tone on REF_IN, a comparator and a
4-bit successive-approximation controller set stage 2's feedback conductance, and the tester
fuses the code. In mission mode the controller is idle, the detectors and the comparator are
off, and the code comes from the fuse bank.

Every figure below names its source: **extracted** means the drawn core, skarn_core, from its
flat extracted netlist (capacitance only) with the two lumped coils, or, for the benches on a
few blocks (strong, bias_step, offset, the model's block runs), the drawn leaves' own extracted
netlists; the coils, and the kit buffers in those few-block benches, come from their SPICE
netlists; every bench has the chip's ground paths, pads and supply path (README, Trim test
condition and Integration conditions);
**model** means the real-number model, fitted at the same corner on block runs of those
netlists; **RTL** and **flow** are the controller's. Unless a run is named, figures come from
`signoff run signoff/skarn_lna.toml` in `.ci/run` on a clean clone of commit ce9b8f6
(2026-12-25), at the four corners tt (27 C, 1.2 V), ss_hot (85 C, 1.08 V), ss_cold (-40 C,
1.08 V) and ff_cold (-40 C, 1.32 V), with the mismatch run's 30 fixed-seed samples at tt.

## Results

| quantity | condition | figure | limit | source |
|---|---|---|---|---|
| power gain after trim, 5.8 GHz | closed trim loop, every corner | 14.88 (tt) to 15.53 dB (ss_cold) | 14 to 17 dB | extracted, trim bench |
| code reached against the nearest code | closed loop | 0 LSB at ss_cold and ff_cold, 1 LSB (one under) at tt and ss_hot | at most 1 LSB | extracted, trim bench |
| power gain at the code nearest the target at 27 C, 1.2 V | held at each corner's temperature and supply (the loop can fuse the code under it, as at tt: code 5, 14.88 dB) | 15.02 (ss_hot) to 15.46 dB (ff_cold) | 14 to 17 dB | extracted, trim bench |
| power gain before trim | midcode (1000) | 15.75 to 16.17 dB | - | extracted, trim bench |
| trim range | codes 0 and 15 | 12.17 to 12.97 dB; 17.81 to 19.62 dB | target at least 1.8 dB inside each end: 2.46 (tt, low end) and 2.21 dB (ss_hot, high end) at the least | extracted, trim bench |
| gain step between neighbouring codes | every code, monotonic | 0.23 (ss_hot) to 0.54 dB (ff_cold) | 0.2 to 0.6 dB | extracted, trim bench |
| noise figure | 5.725 to 5.825 GHz, every code | at most 3.73 dB (ss_hot, code 0) | at most 4.5 dB | extracted, noise bench |
| S11 | 5.725 to 5.825 GHz, every code | at most -11.71 dB (ss_hot, code 0) | at most -8 dB | extracted, sparam bench |
| S22 | 5.725 to 5.825 GHz, every code | at most -2.54 dB (ff_cold) | stretch: at most -10 dB (missed) | extracted, sparam bench |
| stability factor K | 0.1 to 20 GHz, every code | at least 2.08 (ff_cold) | above 1 | extracted, stab bench |
| stability factor K with 0.1 nH on each ground pin | 0.1 to 20 GHz, every code | at least 1.18 (ff_cold) | above 1 | extracted, stab bench |
| supply rejection | gain minus VDD-to-RF_OUT gain, 1 to 200 MHz, every code | at least 45.6 dB (ss_hot) | at least 30 dB | extracted, psrr bench |
| supply rejection into 500 ohm ∥ 0.2 pF | the 5.8 GHz gain into that load minus VDD-to-RF_OUT gain, 1 to 200 MHz, every code | at least 29.80 dB (ss_hot) | stretch: at least 30 dB (missed at ss_hot) | extracted, psrr bench |
| strong input, -10 dBm at 5.8 GHz for 300 ns | code 15, ss_cold and ff_cold | mean base currents 2.72 to 15.59 uA (positive); peak Vcb 1.29 V (Q2, ff_cold); no reverse base-emitter voltage; peak Vce 1.86 V (Q2, ff_cold; printed beside BVceo, 1.4 V minimum, an open-base figure); gain 1 us after within 0.005 dB | base currents above 0, Vcb at most 3.8 V (BVcbo's minimum), reverse Vbe at most 1.0 V (BVebo's minimum; *SG13G2 Process Specification*, section 3.1), recovery within 0.1 dB | extracted stages and bias, lumped coils, strong bench |
| ringing after a kick at RF_IN | 20 to 40 ns after it, every code | at most -129.6 dB | at most -40 dB | extracted, ring bench |
| input P1dB | 5.8 GHz, tt, code 8, against the gain at -40 dBm | -21.4 dBm | - | extracted stages, schematic bias, lumped coils, p1db bench (`make p1db`, outside CI, on commit 9c0715d, before the top was drawn) |
| IIP3 | two tones near 5.8 GHz, tt, midcode | -12.36 dBm | stretch: at least -10 dBm (missed) | extracted, iip3 bench |
| detector and comparator offset, referred to gain | before trim, mean +/- 3 sigma, 30 samples at tt | -0.62 to +0.70 dB (detector pair's part -0.49 to +0.46, the comparator's -0.43 to +0.55) | within +/-0.8 dB | extracted, offset bench |
| the decision in the closed loop | every decision, every corner | deta - detb moved at most 0.010 mV (ss_cold) over the 5 ns before the strobe; no decision taken from a comparator output off its rail | at most 0.1 mV; none | extracted, trim bench |
| the decision under supply ripple | 20 mV p-p square ripple (1 ns edges) at the supply source, 10, 50 and 100 MHz, four phases each, every corner | the trip moves by at most 0.0055 dB (tt) | at most 0.1 dB | extracted decision path (detect.sp wiring), ripple bench |
| decision against the tones' relative phase | 0, 90, 180, 270 degrees at the pins | spread 0.059 dB (tt), 0.007 dB (ss_cold) | within 0.1 dB | extracted detection blocks, phase bench (`make phase`, outside CI, on commit 3e5dfa2, before the top was drawn) |
| power from VDD | tt, trim idle | 10.23 mW | at most 16 mW | extracted, power bench |
| gain drift at a fixed code | codes 0, 7, 8, 15 against 27 C, 1.2 V | -0.70 (ss_hot) to +0.51 dB (ff_cold) | stretch: within +/-0.33 dB (missed) | extracted, trim bench |
| trimmed gain over the production spreads | 1,000 trims a corner: REF termination +/-10 %, offset sigma 0.22 dB, tester ratio +/-0.2 dB, drift to the corner | 14.13 to 16.44 dB, none outside 14 to 17 dB | none outside | model, model bench |
| model against the transistors | gain at every code | at most 0.39 dB (ff_cold) | at most 0.5 dB | model against extracted |
| trim time | TRIM_EN rising to DONE, CLK 50 MHz | 805 ns (41 clocks) | - | extracted, trim bench (controller in d_cosim) |
| controller timing | 100 MHz, slow and fast Liberty, 5 % derate | setup slack 1.17 ns, hold slack 0.097 ns, no route violations | at least 0 | flow |
| controller bench and reset | around the model's tt parameters | 0 failed checks, 0 unknown outputs after reset | 0 | RTL |
| area | the drawn core and its leaves | skarn_core 542 x 643.4 um (348,720 um^2, the coil sites inside it); leaves: stage 1 26,819, stage 2 33,967, detector pair 28,186, comparator 10,999, bias 63,261 um^2 | - | layout |

The closed loop at each corner (trim bench, same run): the target is the gain at which RF_OUT's
amplitude equals the one measured at REF_IN; trip_db is where the comparator decides, against
the target (the shift and the loop's own error together).

| corner | code reached / nearest | gain after trim | target | REF_IN amplitude | trip_db | the code nearest the target at the corner's process, 27 C, 1.2 V, held at the corner (row gain_held; the loop can fuse the code under it, as at tt: code 5, 14.88 dB): gain at the corner |
|---|---|---|---|---|---|---|
| tt | 5 / 6 | 14.88 dB | 15.31 dB | 58.3 mV | -0.03 dB | 6: 15.31 dB |
| ss_hot | 7 / 8 | 15.37 dB | 15.60 dB | 60.3 mV | -0.09 dB | 6: 15.02 dB |
| ss_cold | 7 / 7 | 15.53 dB | 15.58 dB | 60.1 mV | 0.21 dB | 6: 15.16 dB |
| ff_cold | 6 / 6 | 14.95 dB | 14.97 dB | 56.1 mV | -0.03 dB | 7: 15.46 dB |

The production part is trimmed at 27 C and 1.2 V only; the rows at ss_hot, ss_cold and ff_cold
are the loop's check at the other corners. At ss_cold stage 2 compresses at the trim level
(0.34 dB), so its decision lies 0.21 dB above the target; at tt and ss_hot the decision lies
0.03 and 0.09 dB under it, just under the nearest code's gain, and the loop lands one code under
the nearest (the decision shift is not yet re-sized: signoff/pending). The code one under the last
column's, held at the corner, gives 14.88 (tt, code 5), 14.67 (ss_hot, code 5), 14.79 (ss_cold,
code 5) and 14.95 dB (ff_cold, code 6) (Gain per code at each corner, same run).

## Absolute maximum ratings

| quantity | rating | basis |
|---|---|---|
| RF input power at RF_IN, 5.8 GHz, any code, trim idle or running | +2 dBm | 3 dB under +5 dBm, the highest step of the power search with nothing failing at ss_cold and ff_cold (no mean base current of Q1 or Q2 reversed, peak Vcb at most 2.23 V against BVcbo's minimum 3.8 V, peak reverse Vbe at most 0.41 V against BVebo's minimum 1.0 V, gain back within 0.005 dB 1 us after the tone); nothing failed up to +5 dBm, the top of the search, so the lowest failing power is above +5 dBm. Extracted stages and bias, lumped coils, code 15: `make power-search` (benches/power_search.py), commit 8ba37fb; design notes, Breakdown limits |

The breakdown voltages are the *SG13G2 Process Specification*'s minima for npn13G2 (section 3.1).
Peak Vce reaches 2.50 V at +5 dBm (ff_cold), above BVceo's 1.4 V, which holds for an open base;
the bases here return through the bias's 6 kOhm feed, so Vce is printed beside it and not
judged.

## Gain per code at each corner

The power gain at 5.8 GHz (.sp, mission mode, 50 ohm source and load) at every code, trim bench,
extracted. The table is printed by `python3 docs/plots.py RUN --tables` from that run's trim
bench logs; the plot is drawn by `make plots` (docs/plots.py) from the same logs.

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 12.85 | 12.93 | 12.97 | 12.17 |
| 1 | 13.24 | 13.26 | 13.32 | 12.60 |
| 2 | 13.64 | 13.61 | 13.68 | 13.05 |
| 3 | 14.04 | 13.95 | 14.04 | 13.50 |
| 4 | 14.46 | 14.32 | 14.42 | 13.97 |
| 5 | 14.88 | 14.67 | 14.79 | 14.45 |
| 6 | 15.31 | 15.02 | 15.16 | 14.95 |
| 7 | 15.74 | 15.37 | 15.53 | 15.46 |
| 8 | 16.17 | 15.75 | 15.90 | 15.90 |
| 9 | 16.60 | 16.08 | 16.26 | 16.43 |
| 10 | 17.04 | 16.41 | 16.62 | 16.97 |
| 11 | 17.46 | 16.72 | 16.96 | 17.51 |
| 12 | 17.89 | 17.04 | 17.30 | 18.05 |
| 13 | 18.29 | 17.31 | 17.60 | 18.59 |
| 14 | 18.68 | 17.58 | 17.89 | 19.12 |
| 15 | 19.03 | 17.81 | 18.15 | 19.62 |

![gain per code](plot_gain_per_code.png)

## S11 and NF over the band

S11 and NF at the benches' five points over the band, codes 0, 8 and 15 (sparam and noise
benches, extracted; the noise bench's source and load are noiseless resistors). Printed by the
same `--tables` run; the plot shows code 0, where NF is worst at every corner and S11 at ss_hot
and ss_cold (over all 16 codes, S11 is worst at code 8 at tt, -18.17 dB, 0.02 dB above code 0,
and at code 15 at ff_cold, -17.63 dB).

| corner | code | dB | 5.725 GHz | 5.750 GHz | 5.775 GHz | 5.800 GHz | 5.825 GHz |
|---|---|---|---|---|---|---|---|
| tt | 0 | S11 | -20.02 | -19.52 | -19.05 | -18.61 | -18.19 |
| tt | 0 | NF | 3.06 | 3.07 | 3.07 | 3.07 | 3.07 |
| tt | 8 | S11 | -19.37 | -19.06 | -18.76 | -18.46 | -18.17 |
| tt | 8 | NF | 2.91 | 2.92 | 2.92 | 2.92 | 2.92 |
| tt | 15 | S11 | -19.19 | -19.23 | -19.24 | -19.23 | -19.21 |
| tt | 15 | NF | 2.81 | 2.81 | 2.81 | 2.81 | 2.81 |
| ss_hot | 0 | S11 | -12.23 | -12.09 | -11.96 | -11.83 | -11.71 |
| ss_hot | 0 | NF | 3.71 | 3.71 | 3.72 | 3.72 | 3.73 |
| ss_hot | 8 | S11 | -12.82 | -12.72 | -12.62 | -12.52 | -12.42 |
| ss_hot | 8 | NF | 3.55 | 3.55 | 3.56 | 3.56 | 3.57 |
| ss_hot | 15 | S11 | -14.72 | -14.65 | -14.58 | -14.50 | -14.43 |
| ss_hot | 15 | NF | 3.43 | 3.44 | 3.44 | 3.45 | 3.45 |
| ss_cold | 0 | S11 | -12.47 | -12.32 | -12.17 | -12.03 | -11.90 |
| ss_cold | 0 | NF | 2.73 | 2.73 | 2.73 | 2.74 | 2.74 |
| ss_cold | 8 | S11 | -13.07 | -12.95 | -12.84 | -12.73 | -12.63 |
| ss_cold | 8 | NF | 2.60 | 2.60 | 2.60 | 2.61 | 2.61 |
| ss_cold | 15 | S11 | -15.13 | -15.05 | -14.97 | -14.89 | -14.81 |
| ss_cold | 15 | NF | 2.50 | 2.51 | 2.51 | 2.51 | 2.52 |
| ff_cold | 0 | S11 | -19.58 | -20.13 | -20.70 | -21.28 | -21.87 |
| ff_cold | 0 | NF | 2.44 | 2.44 | 2.44 | 2.44 | 2.44 |
| ff_cold | 8 | S11 | -21.21 | -21.95 | -22.75 | -23.61 | -24.55 |
| ff_cold | 8 | NF | 2.30 | 2.30 | 2.30 | 2.30 | 2.30 |
| ff_cold | 15 | S11 | -17.63 | -17.99 | -18.36 | -18.74 | -19.13 |
| ff_cold | 15 | NF | 2.20 | 2.20 | 2.20 | 2.20 | 2.20 |

![S11 and NF over the band](plot_s11_nf.png)

## The trim sequence

The closed loop at tt (trim bench, extracted, the controller through d_cosim): the code, DONE
and det_en at the controller's pins against the bench's time; TRIM_EN rises at 20 ns. FUSE =
0101 holds the code at 5 until the synchroniser passes TRIM_EN and the search loads 1000 with
det_en; the four decisions are taken at 1000, 0100, 0110 and 0101 (clear, keep, clear, keep;
at 0110 deta - detb was -0.05 mV, 0.01 dB from the trip, inside the comparator's own 0.09 mV at the
nominal sample of the offset bench, and it decided high), the
search ends at 0101, and after the final compare DONE rises 805 ns after TRIM_EN as det_en
falls. The code's first 20 ns (0 before the controller's first evaluation) are the bench's
start. Drawn by `make plots` from the run's loop waveform.

![trim sequence](plot_trim_sequence.png)

## Layout

The drawn core, skarn_core, 542 x 643.4 um: both stages, the detector pair, the comparator, the
bias, the stages' supply isolators, the VDD pin's decap, the kit buffers, the straps and the
pins, with the two coil sites left empty (generated from build/layout/skarn_core.gds by
layout/picture.py, `make picture`). Pins on its edge, in um from its lower left corner:

| edge | pins |
|---|---|
| left | RF_IN (y 8 to 36, TopMetal1), VSS1 (y 69 to 80) |
| bottom | VDD (x 195 to 212, TopMetal1), VSS2 (x 250 to 290, Metal5) |
| right, bottom to top | RF_OUT (y 99 to 116, TopMetal1), VSS (y 155 to 175), REF_IN (y 214 to 231, TopMetal1), VSSR (y 233 to 243) |
| top | IREF (x 382), the logic pins and the controller's side (L_*) at x 391 to 429 (Metal2) |
| coil sites | L1 at x 12 to 162, y 172 to 322 (VL1 at x 112 to 140, C1 at x 148.5 to 161.5, on its bottom edge); L2 at x 178 to 428, y 197 to 447 (C2 at x 388 to 401, VL2 at x 410 to 428) |

DET_A takes its input at the RF_OUT pin and the REF termination with DET_B's input sits at the
REF_IN pin, each through TopMetal1 24.1 um long and 17 um wide (8 to 24 pH). Two straps lie in
series inside one net each, where the capacitance-only extraction cannot hold their inductance:
c1 between the stages (50 to 91 pH) and RF_OUT from Cout to its pin (43 to 150 pH); scratch runs
put them at +0.15 to +0.67 dB of gain at every code (the loop trims it out at the pin; listed in
signoff/pending).

![core layout](core_layout.png)

The macro's floorplan, the trim controller placed beside skarn_core (`make picture`):

![macro floorplan](macro_floorplan.png)

The trim controller through the kit's stock OpenROAD flow on sg13g2_stdcell, generated from the
flow's 6_final.gds by flow/picture.py (`make flow-picture`):

![controller layout](controller_layout.png)

The plots plot_gain_per_code.png, plot_s11_nf.png and plot_trim_sequence.png are generated by
docs/plots.py (`make plots`) from the signoff run named above.
