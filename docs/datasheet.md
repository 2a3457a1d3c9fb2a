# skarn-lna datasheet

skarn-lna is a 5.8 GHz low-noise amplifier hard macro in IHP SG13G2 for a WiMAX receiver on
the U-NII band (5.725 to 5.825 GHz). Two npn13G2 common-emitter stages with resistive shunt
feedback give a power gain that a production trim sets to 14 to 17 dB at every corner: on the
tester, matched detectors compare RF_OUT with a reference tone on REF_IN, a comparator and a
4-bit successive-approximation controller set stage 2's feedback conductance, and the tester
fuses the code. In mission mode the controller is idle, the detectors and the comparator are
off, and the code comes from the fuse bank.

Every figure below names its source: **extracted** means the drawn core's four blocks (both
stages, the detector pair, the comparator) from their extracted netlists (capacitance only),
with the bias, the two coils, the stages' supply-isolating rppds, the VDD pin's decap and the
kit buffers from their SPICE netlists, every bench with the chip's ground paths, pads and supply
path (Operating conditions); **model** means the
real-number model, fitted at the same corner on block runs of those netlists; **RTL** and
**flow** are the controller's. Unless a run is named, figures come from `signoff run
signoff/skarn_lna.toml` in `.ci/run` on a clean clone of commit e6f0b2c (2026-12-25), at the
four corners tt (27 C, 1.2 V), ss_hot (85 C, 1.08 V), ss_cold (-40 C, 1.08 V) and ff_cold
(-40 C, 1.32 V), with the mismatch run's 30 fixed-seed samples at tt.

## Pins

| pin | direction | what it is |
|---|---|---|
| RF_IN | RF input | from a 50 ohm source (the antenna's filter); DC-blocked inside (Cin) |
| RF_OUT | RF output | into a 50 ohm mixer input, through the macro's own coupling capacitor (Cout) |
| REF_IN | RF input | the trim's reference tone; terminated inside by an rppd (55 ohm at DC) that, with the detector's input beside it, takes the amplitude of a matched 50 ohm load at 5.8 GHz; in mission mode the detectors are off (the benches hold REF_IN on 50 ohm) |
| IREF | analog input | 100 uA sunk into the pin from a PMOS source on VDD; the pin sits at least 0.35 V below VDD |
| CLK | digital input | the controller's clock, 50 MHz (closes at 100 MHz) |
| TRIM_EN | digital input | 1: trim (the search starts on its rising edge); 0: mission mode, the controller held reset, code = FUSE |
| FUSE3..FUSE0 | digital inputs | the fused code, static; used while TRIM_EN = 0 |
| TRIM3..TRIM0 | digital outputs | the code in use (the search's code during trim, FUSE in mission mode) |
| DONE | digital output | 1: the search has ended; TRIM3..0 hold its result until TRIM_EN falls |
| FAIL | digital output | with DONE: the target lies outside the trim range (the part is rejected) |
| VDD | supply | 1.08 to 1.32 V, shared with the receiver's digital baseband; inside, each stage's coil and decaps take it through 6.8 ohm (vl1, vl2) |
| VSS1 | ground | stage 1's emitters, C1x and decaps only |
| VSS2 | ground | stage 2's emitters and decaps, and the return of RF_OUT's load (the mixer's ground) |
| VSSR | ground | the REF termination's return, beside REF_IN |
| VSS | ground | the substrate (every tap and device substrate pin), the bias, detectors, comparator, kit buffers and the controller; the VDD pin's 4.1 pF decap |

The digital pins are the kit's sg13g2_stdcell levels (VDD and VSS). Inside, kit buffers
connect the pins to the controller and the controller's code to stage 2's switch gates.

## Operating conditions

| quantity | range | note |
|---|---|---|
| VDD | 1.08 to 1.32 V | |
| supply impedance | at most 1 nH in series with 0.3 ohm | the bond wire and pad; the benches feed VDD through exactly that, but for the supply-rejection runs (psrr, the model's supply path), which drive the pin itself |
| junction temperature | -40 to 85 C | |
| IREF | 100 uA | from a PMOS mirror on VDD (the benches use a kit PMOS pair) |
| CLK | 50 MHz | only needed during trim; may stop in mission mode |
| RF source and load | 50 ohm | the source returns to the board's ground; the load (the mixer on the same chip) returns to VSS2 |
| ground path | each of VSS1, VSS2, VSSR and VSS through at most 50 pH and 0.02 ohm to the board's ground, each on its own path | every bench puts exactly that on each pin (benches/fixture.sp, tb_chip); stability is shown with 0.1 nH on each (row k_ground); the ground pins join only at the board and through the one substrate net |
| pads | 60 fF beside each RF pin, to that pin's ground (RF_IN to VSS1, RF_OUT to VSS2, REF_IN to VSSR) | the chip's pads, in every bench (the kit's bondpad model is an empty placeholder) |
| coils | L1 on the site over stage 1 (150 um square, terminals VL1 supply end, C1 collector end), L2 on the site over stage 2 (250 um square, terminals C2, VL2); spirals of 0.80 to 0.85 nH and 3.92 to 3.96 nH, Q at least 10 at 5.8 GHz | drawn by the integrator; with the core's straps to the sites (52 to 106 pH and 44 to 85 pH, printed by layout/skarn_core.py) they make the 0.9 nH and 4 nH, Q = 10, that every bench simulates; nothing of the core lies inside a site; the two sites are 16 um apart, and a coupling of k = +/-0.05 between the coils moves the gain by at most 0.17 dB (scratch runs, design notes) |
| power-up | TRIM_EN low | the controller's only reset is TRIM_EN: power up with TRIM_EN low and pulse it low before each trim |

## Trim procedure and test condition

1. Power up with TRIM_EN low, CLK running at 50 MHz, at 27 C and VDD 1.2 V.
2. Apply one generator's 5.8 GHz tone through a splitter and a fixed 15.5 dB pad: -30 dBm
   available at RF_IN and -14.5 dBm at REF_IN, the ratio calibrated at the macro's pins to
   +/-0.2 dB. RF_OUT into the 50 ohm load. (Two independent generators, +/-0.5 dB each, would
   spend the whole gain window.)
3. Raise TRIM_EN. The controller turns on the detectors and the comparator, waits 16 clocks,
   then decides the four bits MSB first from code 1000, 8 clocks a bit, and compares once more
   at the final code. DONE rises on the 59th clock edge after TRIM_EN, about 1.17 us.
4. Read TRIM3..TRIM0 and FAIL with DONE. FAIL = 1 (the code is 0000 with RF_OUT above the
   reference, or 1111 with it below) rejects the part; otherwise fuse TRIM3..TRIM0 into
   FUSE3..FUSE0.
5. Lower TRIM_EN: mission mode, code = FUSE, detectors and comparator off.

The comparator decides RF_OUT against REF_IN with a designed shift (det_pair's REF-side shunt,
-0.12 dB), sized on the loop's own trip at typical before the chip's ground path and pads were
in the benches, so that the decision lay half of typical's largest step above the target. With
them (run named above) the decision lies 0.01 dB above the target at tt, -0.01 at ss_hot, 0.30
at ss_cold and 0.02 at ff_cold: the search's floor is the nearest code at tt, ss_hot and
ss_cold, and one code below it at ff_cold (1 LSB, the row's limit). Re-sizing the shift for the
ground path is open (pending list). The controller is clocked only
by CLK; with TRIM_EN low it is held reset and the code is FUSE, so power-up needs no other reset
pin.

## Results

| quantity | condition | figure | limit | source |
|---|---|---|---|---|
| power gain after trim, 5.8 GHz | closed trim loop, every corner | 14.74 (ff_cold) to 15.81 dB (ss_cold) | 14 to 17 dB | extracted, trim bench |
| code reached against the nearest code | closed loop | 0 LSB at tt, ss_hot and ss_cold, 1 LSB at ff_cold | at most 1 LSB | extracted, trim bench |
| power gain with the code fused at 27 C, 1.2 V | held at each corner's temperature and supply | 15.19 (tt) to 15.45 dB (ss_cold) | 14 to 17 dB | extracted, trim bench |
| power gain before trim | midcode (1000) | 16.04 to 16.47 dB | - | extracted, trim bench |
| trim range | codes 0 and 15 | 12.50 to 13.28 dB; 18.16 to 19.86 dB | target at least 1.8 dB inside each end: 2.11 (tt, low end) and 2.55 dB (ss_hot, high end) at the least | extracted, trim bench |
| gain step between neighbouring codes | every code, monotonic | 0.25 (ss_hot) to 0.54 dB (ff_cold) | 0.2 to 0.6 dB | extracted, trim bench |
| noise figure | 5.725 to 5.825 GHz, every code | at most 3.72 dB (ss_hot, code 0) | at most 4.5 dB | extracted, noise bench |
| S11 | 5.725 to 5.825 GHz, every code | at most -12.11 dB (ss_hot, code 0) | at most -8 dB | extracted, sparam bench |
| S22 | 5.725 to 5.825 GHz, every code | at most -2.77 dB (ff_cold) | stretch: at most -10 dB (missed) | extracted, sparam bench |
| stability factor K | 0.1 to 20 GHz, every code | at least 2.06 (ff_cold) | above 1 | extracted, stab bench |
| stability factor K with 0.1 nH on each ground pin | 0.1 to 20 GHz, every code | at least 1.41 (ff_cold) | above 1 | extracted, stab bench |
| supply rejection | gain minus VDD-to-RF_OUT gain, 1 to 200 MHz, every code | at least 46.3 dB (ss_hot) | at least 30 dB | extracted, psrr bench |
| supply rejection into 500 ohm ∥ 0.2 pF | the 5.8 GHz gain into that load minus VDD-to-RF_OUT gain, 1 to 200 MHz, every code | at least 30.47 dB (ss_hot) | stretch: at least 30 dB (met) | extracted, psrr bench |
| strong input, -10 dBm at 5.8 GHz for 300 ns | code 15, ss_cold and ff_cold | mean base currents 2.61 to 15.45 uA (positive); peak Vcb 1.26 V, peak Vce 1.83 V (ff_cold); gain 1 us after within 0.005 dB | base currents above 0, Vcb below 5.1 V (the model card's vbc_max), recovery within 0.1 dB | extracted stages, bias and coils, strong bench |
| ringing after a kick at RF_IN | 20 to 40 ns after it, every code | at most -130 dB | at most -40 dB | extracted, ring bench |
| input P1dB | 5.8 GHz, tt, code 8, against the gain at -40 dBm | -21.4 dBm | - | extracted stages, bias and coils, p1db bench (`make p1db`, outside CI, on commit 9c0715d) |
| IIP3 | two tones near 5.8 GHz, tt, midcode | -11.88 dBm | stretch: at least -10 dBm (missed) | extracted, iip3 bench |
| detector and comparator offset, referred to gain | before trim, mean +/- 3 sigma, 30 samples at tt | -0.55 to +0.41 dB | within +/-0.8 dB | extracted, offset bench |
| decision against the tones' relative phase | 0, 90, 180, 270 degrees at the pins | spread 0.059 dB (tt), 0.007 dB (ss_cold) | within 0.1 dB | extracted detection blocks, phase bench (`make phase`, outside CI, on commit 3e5dfa2) |
| power from VDD | tt, trim idle | 10.20 mW | at most 16 mW | extracted, power bench |
| gain drift at a fixed code | codes 0, 7, 8, 15 against 27 C, 1.2 V | -0.68 (ss_hot) to +0.49 dB (ff_cold) | stretch: within +/-0.33 dB (missed) | extracted, trim bench |
| trimmed gain over the production spreads | 1,000 trims a corner: REF termination +/-10 %, offset sigma 0.19 dB, tester ratio +/-0.2 dB, drift to the corner | 14.41 to 16.36 dB, none outside 14 to 17 dB | none outside | model, model bench |
| model against the transistors | gain at every code | at most 0.30 dB (tt) | at most 0.5 dB | model against extracted |
| trim time | TRIM_EN rising to DONE, CLK 50 MHz | 1165 ns | - | extracted, trim bench (controller in d_cosim) |
| controller timing | 100 MHz, slow and fast Liberty, 5 % derate | setup slack 1.18 ns, hold slack 0.095 ns, no route violations | at least 0 | flow |
| controller bench and reset | around the model's tt parameters | 0 failed checks, 0 unknown outputs after reset | 0 | RTL |
| core area | the four drawn blocks | stage 1 26,819, stage 2 33,967, detector pair 28,186, comparator 6,439 um^2 | - | layout |

The closed loop at each corner (trim bench, same run): the target is the gain at which RF_OUT's
amplitude equals the one measured at REF_IN; trip_db is where the comparator decides, against
the target (the shift and the loop's own error together).

| corner | code reached / nearest | gain after trim | target | REF_IN amplitude | trip_db | code trimmed at the corner's process at 27 C, 1.2 V: gain at the corner |
|---|---|---|---|---|---|---|
| tt | 5 / 5 | 15.19 dB | 15.31 dB | 58.3 mV | 0.01 dB | 5: 15.19 dB |
| ss_hot | 7 / 7 | 15.66 dB | 15.60 dB | 60.3 mV | -0.01 dB | 6: 15.32 dB |
| ss_cold | 7 / 7 | 15.81 dB | 15.58 dB | 60.1 mV | 0.30 dB | 6: 15.45 dB |
| ff_cold | 5 / 6 | 14.74 dB | 14.96 dB | 56.0 mV | 0.02 dB | 6: 15.24 dB |

The production part is trimmed at 27 C and 1.2 V only; the rows at ss_hot, ss_cold and ff_cold
are the loop's check at the other corners. At ss_cold stage 2 compresses at the trim level
(0.32 dB), so its decision lies 0.30 dB above the target.

## Gain per code at each corner

The power gain at 5.8 GHz (.sp, mission mode, 50 ohm source and load) at every code, trim bench,
extracted. The table is printed by `python3 docs/plots.py RUN --tables` from that run's trim
bench logs; the plot is drawn by `make plots` (docs/plots.py) from the same logs.

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 13.20 | 13.25 | 13.28 | 12.50 |
| 1 | 13.58 | 13.58 | 13.63 | 12.93 |
| 2 | 13.97 | 13.92 | 13.99 | 13.37 |
| 3 | 14.37 | 14.26 | 14.34 | 13.81 |
| 4 | 14.78 | 14.62 | 14.72 | 14.27 |
| 5 | 15.19 | 14.96 | 15.08 | 14.74 |
| 6 | 15.62 | 15.32 | 15.45 | 15.24 |
| 7 | 16.04 | 15.66 | 15.81 | 15.74 |
| 8 | 16.47 | 16.04 | 16.19 | 16.17 |
| 9 | 16.89 | 16.37 | 16.54 | 16.69 |
| 10 | 17.33 | 16.71 | 16.90 | 17.23 |
| 11 | 17.75 | 17.02 | 17.25 | 17.76 |
| 12 | 18.18 | 17.35 | 17.59 | 18.30 |
| 13 | 18.58 | 17.63 | 17.91 | 18.83 |
| 14 | 18.97 | 17.91 | 18.21 | 19.36 |
| 15 | 19.34 | 18.16 | 18.48 | 19.86 |

![gain per code](plot_gain_per_code.png)

## S11 and NF over the band

S11 and NF at the benches' five points over the band, codes 0, 8 and 15 (sparam and noise
benches, extracted; the noise bench's source and load are noiseless resistors). Printed by the
same `--tables` run; the plot shows code 0, where NF is worst at every corner and S11 at all
but ff_cold (worst there at code 15, -15.5 dB).

| corner | code | dB | 5.725 GHz | 5.750 GHz | 5.775 GHz | 5.800 GHz | 5.825 GHz |
|---|---|---|---|---|---|---|---|
| tt | 0 | S11 | -22.15 | -21.58 | -21.03 | -20.50 | -20.01 |
| tt | 0 | NF | 3.06 | 3.06 | 3.06 | 3.07 | 3.07 |
| tt | 8 | S11 | -20.25 | -20.02 | -19.77 | -19.51 | -19.24 |
| tt | 8 | NF | 2.92 | 2.92 | 2.92 | 2.92 | 2.92 |
| tt | 15 | S11 | -18.55 | -18.68 | -18.79 | -18.87 | -18.94 |
| tt | 15 | NF | 2.81 | 2.81 | 2.82 | 2.82 | 2.82 |
| ss_hot | 0 | S11 | -12.68 | -12.54 | -12.39 | -12.25 | -12.11 |
| ss_hot | 0 | NF | 3.70 | 3.71 | 3.71 | 3.71 | 3.72 |
| ss_hot | 8 | S11 | -13.12 | -13.01 | -12.91 | -12.80 | -12.70 |
| ss_hot | 8 | NF | 3.54 | 3.55 | 3.55 | 3.56 | 3.56 |
| ss_hot | 15 | S11 | -14.75 | -14.68 | -14.62 | -14.55 | -14.47 |
| ss_hot | 15 | NF | 3.44 | 3.44 | 3.44 | 3.45 | 3.45 |
| ss_cold | 0 | S11 | -13.00 | -12.83 | -12.67 | -12.52 | -12.37 |
| ss_cold | 0 | NF | 2.72 | 2.72 | 2.73 | 2.73 | 2.74 |
| ss_cold | 8 | S11 | -13.44 | -13.32 | -13.20 | -13.08 | -12.96 |
| ss_cold | 8 | NF | 2.59 | 2.60 | 2.60 | 2.60 | 2.61 |
| ss_cold | 15 | S11 | -15.19 | -15.12 | -15.05 | -14.97 | -14.89 |
| ss_cold | 15 | NF | 2.51 | 2.51 | 2.51 | 2.51 | 2.52 |
| ff_cold | 0 | S11 | -17.25 | -17.73 | -18.23 | -18.75 | -19.30 |
| ff_cold | 0 | NF | 2.44 | 2.44 | 2.44 | 2.44 | 2.44 |
| ff_cold | 8 | S11 | -17.95 | -18.47 | -19.03 | -19.61 | -20.22 |
| ff_cold | 8 | NF | 2.30 | 2.30 | 2.30 | 2.30 | 2.30 |
| ff_cold | 15 | S11 | -15.52 | -15.84 | -16.17 | -16.50 | -16.84 |
| ff_cold | 15 | NF | 2.20 | 2.20 | 2.20 | 2.20 | 2.20 |

![S11 and NF over the band](plot_s11_nf.png)

## The trim sequence

The closed loop at tt (trim bench, extracted, the controller through d_cosim): the code, DONE
and det_en at the controller's pins against the bench's time; TRIM_EN rises at 20 ns. FUSE =
0101 holds the code at 5 until the synchroniser passes TRIM_EN and the search loads 1000 with
det_en; the four decisions are taken at 1000, 0100, 0110 and 0101 (clear, keep, clear, keep),
the search ends at 0101, and after the final compare DONE rises 1165 ns after TRIM_EN as det_en
falls. The code's first 20 ns (0 before the controller's first evaluation) are the bench's
start. Drawn by `make plots` from the run's loop waveform.

![trim sequence](plot_trim_sequence.png)

## Layout

The drawn core, skarn_core, 542 x 651 um: both stages, the detector pair, the comparator, the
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
