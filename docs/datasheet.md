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
with the bias, the two coils and the kit buffers from their SPICE netlists; **model** means the
real-number model, fitted at the same corner on block runs of those netlists; **RTL** and
**flow** are the controller's. Unless a run is named, figures come from `signoff run
signoff/skarn_lna.toml` in `.ci/run` on a clean clone of commit 2799dd4 (2026-12-24), at the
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
-0.12 dB): with the loop's own error (the detector's load on RF_OUT and stage 2's compression,
about -0.3 dB) the decision lies about 0.2 dB above the target, half of the largest step at
typical, so the search's floor is the code nearest the target. The controller is clocked only
by CLK; with TRIM_EN low it is held reset and the code is FUSE, so power-up needs no other reset
pin.

## Results

| quantity | condition | figure | limit | source |
|---|---|---|---|---|
| power gain after trim, 5.8 GHz | closed trim loop, every corner | 14.88 (ff_cold) to 16.14 dB (ss_cold) | 14 to 17 dB | extracted, trim bench |
| code reached against the nearest code | closed loop | 0 LSB at tt and ss_hot, 1 LSB at ss_cold and ff_cold | at most 1 LSB | extracted, trim bench |
| power gain with the code fused at 27 C, 1.2 V | held at each corner's temperature and supply | 15.24 (ss_hot) to 15.82 dB (ff_cold) | 14 to 17 dB | extracted, trim bench |
| power gain before trim | midcode (1000) | 15.64 to 16.28 dB | - | extracted, trim bench |
| trim range | codes 0 and 15 | 12.79 to 13.14 dB; 17.71 to 19.89 dB | target at least 1.8 dB inside each end | extracted, trim bench |
| gain step between neighbouring codes | every code, monotonic | 0.24 (ss_hot) to 0.54 dB (ff_cold) | 0.2 to 0.6 dB | extracted, trim bench |
| noise figure | 5.725 to 5.825 GHz, every code | at most 3.53 dB (ss_hot, code 0) | at most 4.5 dB | extracted, noise bench |
| S11 | 5.725 to 5.825 GHz, every code | at most -9.39 dB (ss_hot, code 0) | at most -8 dB | extracted, sparam bench |
| S22 | 5.725 to 5.825 GHz, every code | at most -2.66 dB (ff_cold) | stretch: at most -10 dB (missed) | extracted, sparam bench |
| stability factor K | 0.1 to 20 GHz, every code | at least 3.97 (ff_cold) | above 1 | extracted, stab bench |
| supply rejection | gain minus VDD-to-RF_OUT gain, 1 to 200 MHz, every code | at least 44.0 dB (ss_hot) | at least 30 dB | extracted, psrr bench |
| supply rejection into 500 ohm ∥ 0.2 pF | the 5.8 GHz gain into that load minus VDD-to-RF_OUT gain, 1 to 200 MHz, every code | at least 27.75 dB (ss_hot, code 0) | stretch: at least 30 dB (missed) | schematic, psrr bench |
| strong input, -10 dBm at 5.8 GHz for 300 ns | code 15, ss_cold and ff_cold | mean base currents 2.50 to 12.72 uA (positive); peak Vcb 1.38 V, peak Vce 2.01 V (ff_cold); gain 1 us after within 0.005 dB | base currents above 0, Vcb below 5.1 V, recovery within 0.1 dB | schematic (stages, bias, coils), strong bench |
| ringing after a kick at RF_IN | 20 to 40 ns after it, every code | at most -136 dB | at most -40 dB | extracted, ring bench |
| input P1dB | 5.8 GHz, tt, code 8, against the gain at -40 dBm | -21.3 dBm | - | schematic (stages, bias, coils), p1db bench (make p1db, outside CI) |
| IIP3 | two tones near 5.8 GHz, tt, midcode | -11.96 dBm | stretch: at least -10 dBm (missed) | extracted, iip3 bench |
| detector and comparator offset, referred to gain | before trim, mean +/- 3 sigma, 30 samples at tt | -0.53 to +0.50 dB | within +/-0.8 dB | extracted, offset bench |
| power from VDD | tt, trim idle | 10.24 mW | at most 16 mW | extracted, power bench |
| gain drift at a fixed code | codes 0, 7, 8, 15 against 27 C, 1.2 V | -0.69 (ss_hot) to +0.50 dB (ff_cold) | stretch: within +/-0.33 dB (missed) | extracted, trim bench |
| trimmed gain over the production spreads | 1,000 trims a corner: REF termination +/-10 %, offset sigma 0.19 dB, tester ratio +/-0.2 dB, drift to the corner | 14.45 to 16.26 dB, none outside 14 to 17 dB | none outside | model, model bench |
| model against the transistors | gain at every code | at most 0.070 dB (ff_cold) | at most 0.5 dB | model against extracted |
| trim time | TRIM_EN rising to DONE, CLK 50 MHz | 1165 ns | - | extracted, trim bench (controller in d_cosim) |
| controller timing | 100 MHz, slow and fast Liberty, 5 % derate | setup slack 1.18 ns, hold slack 0.095 ns, no route violations | at least 0 | flow |
| controller bench and reset | around the model's tt parameters | 0 failed checks, 0 unknown outputs after reset | 0 | RTL |
| core area | the four drawn blocks | stage 1 27,468, stage 2 33,967, detector pair 28,186, comparator 6,439 um^2 | - | layout |

The closed loop at each corner (trim bench, same run): the target is the gain at which RF_OUT's
amplitude equals the one measured at REF_IN; trip_db is where the comparator decides, against
the target (the shift and the loop's own error together).

| corner | code reached / nearest | gain after trim | target | REF_IN amplitude | trip_db | code trimmed at the corner's process at 27 C, 1.2 V: gain at the corner |
|---|---|---|---|---|---|---|
| tt | 6 / 6 | 15.44 dB | 15.46 dB | 59.3 mV | 0.23 dB | 6: 15.44 dB |
| ss_hot | 9 / 9 | 15.95 dB | 15.84 dB | 61.9 mV | 0.34 dB | 7: 15.24 dB |
| ss_cold | 9 / 8 | 16.14 dB | 15.81 dB | 61.7 mV | 0.63 dB | 7: 15.43 dB |
| ff_cold | 5 / 6 | 14.88 dB | 15.07 dB | 56.7 mV | 0.18 dB | 7: 15.82 dB |

The production part is trimmed at 27 C and 1.2 V only; the rows at ss_hot, ss_cold and ff_cold
are the loop's check at the other corners. At ss_cold stage 2 compresses at the trim level
(0.35 dB), so its decision lies above one of its steps and the loop ends one code high.

## Gain per code at each corner

The power gain at 5.8 GHz (.sp, mission mode, 50 ohm source and load) at every code, trim bench,
extracted. The table is printed by `python3 docs/plots.py RUN --tables` from that run's trim
bench logs; the plot is drawn by `make plots` (docs/plots.py) from the same logs.

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 13.14 | 12.95 | 13.01 | 12.79 |
| 1 | 13.49 | 13.25 | 13.34 | 13.19 |
| 2 | 13.87 | 13.59 | 13.68 | 13.60 |
| 3 | 14.24 | 13.90 | 14.02 | 14.01 |
| 4 | 14.65 | 14.26 | 14.38 | 14.44 |
| 5 | 15.03 | 14.58 | 14.72 | 14.88 |
| 6 | 15.44 | 14.92 | 15.08 | 15.35 |
| 7 | 15.84 | 15.24 | 15.43 | 15.81 |
| 8 | 16.28 | 15.64 | 15.81 | 16.24 |
| 9 | 16.68 | 15.95 | 16.14 | 16.73 |
| 10 | 17.11 | 16.28 | 16.50 | 17.25 |
| 11 | 17.53 | 16.58 | 16.83 | 17.76 |
| 12 | 17.97 | 16.91 | 17.18 | 18.29 |
| 13 | 18.37 | 17.19 | 17.48 | 18.82 |
| 14 | 18.78 | 17.47 | 17.78 | 19.36 |
| 15 | 19.15 | 17.71 | 18.05 | 19.89 |

![gain per code](plot_gain_per_code.png)

## S11 and NF over the band

S11 and NF at the benches' five points over the band, codes 0, 8 and 15 (sparam and noise
benches, extracted; the noise bench's source and load are noiseless resistors). Printed by the
same `--tables` run; the plot shows code 0, where NF is worst at every corner and S11 at all
but ff_cold (worst there at code 15, -20.8 dB).

| corner | code | dB | 5.725 GHz | 5.750 GHz | 5.775 GHz | 5.800 GHz | 5.825 GHz |
|---|---|---|---|---|---|---|---|
| tt | 0 | S11 | -14.77 | -14.50 | -14.25 | -13.99 | -13.75 |
| tt | 0 | NF | 2.79 | 2.80 | 2.80 | 2.81 | 2.81 |
| tt | 8 | S11 | -15.25 | -15.01 | -14.77 | -14.54 | -14.31 |
| tt | 8 | NF | 2.65 | 2.65 | 2.66 | 2.66 | 2.66 |
| tt | 15 | S11 | -16.89 | -16.65 | -16.41 | -16.17 | -15.92 |
| tt | 15 | NF | 2.54 | 2.55 | 2.55 | 2.55 | 2.56 |
| ss_hot | 0 | S11 | -9.83 | -9.72 | -9.61 | -9.50 | -9.39 |
| ss_hot | 0 | NF | 3.49 | 3.50 | 3.51 | 3.52 | 3.53 |
| ss_hot | 8 | S11 | -10.38 | -10.27 | -10.16 | -10.05 | -9.94 |
| ss_hot | 8 | NF | 3.33 | 3.33 | 3.34 | 3.35 | 3.36 |
| ss_hot | 15 | S11 | -11.36 | -11.23 | -11.09 | -10.96 | -10.83 |
| ss_hot | 15 | NF | 3.21 | 3.22 | 3.23 | 3.23 | 3.24 |
| ss_cold | 0 | S11 | -9.94 | -9.82 | -9.70 | -9.59 | -9.47 |
| ss_cold | 0 | NF | 2.54 | 2.55 | 2.55 | 2.56 | 2.57 |
| ss_cold | 8 | S11 | -10.50 | -10.38 | -10.26 | -10.15 | -10.03 |
| ss_cold | 8 | NF | 2.41 | 2.42 | 2.42 | 2.43 | 2.43 |
| ss_cold | 15 | S11 | -11.56 | -11.42 | -11.27 | -11.13 | -10.99 |
| ss_cold | 15 | NF | 2.32 | 2.32 | 2.33 | 2.33 | 2.34 |
| ff_cold | 0 | S11 | -27.36 | -29.15 | -31.13 | -33.04 | -34.18 |
| ff_cold | 0 | NF | 2.15 | 2.15 | 2.15 | 2.15 | 2.15 |
| ff_cold | 8 | S11 | -24.44 | -25.58 | -26.76 | -27.93 | -28.95 |
| ff_cold | 8 | NF | 2.02 | 2.02 | 2.02 | 2.03 | 2.03 |
| ff_cold | 15 | S11 | -20.83 | -21.63 | -22.49 | -23.39 | -24.35 |
| ff_cold | 15 | NF | 1.93 | 1.93 | 1.93 | 1.93 | 1.93 |

![S11 and NF over the band](plot_s11_nf.png)

## The trim sequence

The closed loop at tt (trim bench, extracted, the controller through d_cosim): the code, DONE
and det_en at the controller's pins against the bench's time; TRIM_EN rises at 20 ns. FUSE =
0101 holds the code at 5 until the synchroniser passes TRIM_EN and the search loads 1000 with
det_en; the four decisions are taken at 1000, 0100, 0110 and 0111 (clear, keep, keep, clear),
the search ends at 0110, and after the final compare DONE rises 1165 ns after TRIM_EN as det_en
falls. The code's first 20 ns (0 before the controller's first evaluation) are the bench's
start. Drawn by `make plots` from the run's loop waveform.

![trim sequence](plot_trim_sequence.png)

## Layout

The drawn core (both stages with their segments and switches, the detector pair, the
comparator), generated from build/layout/core.gds by layout/picture.py (`make picture`):

![core layout](core_layout.png)

The trim controller through the kit's stock OpenROAD flow on sg13g2_stdcell, generated from the
flow's 6_final.gds by flow/picture.py (`make flow-picture`):

![controller layout](controller_layout.png)

The plots plot_gain_per_code.png, plot_s11_nf.png and plot_trim_sequence.png are generated by
docs/plots.py (`make plots`) from the signoff run named above.
