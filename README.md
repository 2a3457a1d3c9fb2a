# skarn-lna

A 5.8 GHz low-noise amplifier hard macro in IHP SG13G2 for a WiMAX receiver on the U-NII band
(5.725 to 5.825 GHz): two npn13G2 shunt-feedback stages, with a production gain trim. Matched
detectors compare RF_OUT with a reference tone on REF_IN, a comparator and a SystemVerilog
successive-approximation controller set stage 2's feedback resistance (a 4-bit code), so
that the trimmed gain is 14 to 17 dB at every corner. The tester runs the loop once and
fuses the code. VDD 1.08 to 1.32 V, junction -40 to 85 C, IREF 100 uA and CLK 50 MHz from
the chip.

This is the first cut: every block is hand-written transistors on the kit's devices, the
trim loop closes through d_cosim and Verilator, and every row of the specification has its
bench. No block is drawn yet; every figure below is from the schematic (with junction areas
and estimated wire loads).

## Block diagram

```
                VDD ─┬─────────────────┬───────────────────────────┐
                    L1 (coil)         L2 (coil)                    │
 RF_IN ─ Cin ─┬─ Q1 ┤c1 ─ Cc ─┬─ Q2 ──┤c2 ─ Cout ─┬─ RF_OUT ─────── 50 Ω mixer
              └Rf1─Cf1┘       └Cf2─[R0 + R,2R,4R,8R]┘                │
              ▲ vb1           ▲ vb2  PMOS across each segment,   ├─ DET_A ─┐
 IREF ──▶ BIAS ───────────────┘      gate and well fed through R │         ├─ COMP ─ cmp ─┐
              └─ vdet, det/comp currents (on only with det_en)  │         │              │
                          REF_IN ── 50 Ω rppd termination ───────┴─ DET_B ─┘              │
 CLK, TRIM_EN, FUSE[3:0] ──▶ TRIM_SAR ──▶ code ──▶ kit buffers ──▶ switch gates           │
                                 ├──▶ TRIM[3:0], DONE, FAIL, det_en                       │
                                 └─────────────────── kit buffer ◀────────────────────────┘
```

| block | file |
|---|---|
| stage 1 | spice/lna_stage1.sp |
| stage 2 with the 4-bit feedback trim | spice/lna_stage2.sp |
| bias | spice/bias.sp |
| detector pair, REF termination | spice/det_pair.sp (typed out by spice/gen_det_pair.sh) |
| comparator | spice/comparator.sp |
| load coils (lumped, Q = 10) | spice/coil.sp |
| the level above, kit buffers | spice/skarn_lna.sp |
| trim controller | rtl/trim_sar.sv (rtl/trim_sar_cosim.sv for d_cosim) |

## Results

From `signoff run signoff/skarn_lna.toml` on 2026-12-24 (the whole run in CI makes them again
and leaves them in build/signoff/skarn_lna/spec/table.md). Every figure is from the **schematic**
(transistors with junction areas and estimated wire loads; nothing is drawn or extracted
yet), worst over the four corners tt, ss_hot, ss_cold, ff_cold unless a corner is named; the
offset is 30 fixed-seed mismatch samples at tt.

| row | limit | worst | where | least .. greatest | status |
|---|---|---|---|---|---|
| function_tt: code error of the closed loop at tt | at most 1 LSB | 1 | tt | 1 | met |
| function: code error at every corner | at most 1 LSB | 1 | tt | 0 .. 1 | met |
| gain after trim, 5.8 GHz | 14 to 17 dB | 14.69 | ss_hot | 14.69 .. 16.16 | met |
| gain before trim (midcode) | reported | 15.62 at tt | - | 13.79 .. 17.36 | - |
| NF over the band, every code | at most 4.5 dB | 4.76 | ss_hot | 2.91 .. 4.76 | **missed** (pending) |
| S11 over the band, every code | at most -8 dB | -9.49 | ss_hot | -15.54 .. -9.49 | met |
| K, 0.1 to 20 GHz, every code | above 1 | 7.70 | ff_cold | 7.70 .. 9.52 | met |
| PSRR, 1 to 200 MHz, every code | at least 30 dB | 46.1 | ss_hot | 46.1 .. 51.9 | met |
| offset, mean +/- 3 sigma | +/-0.8 dB | -0.47 | tt, 30 samples | -0.47 .. +0.47 | met |
| power, tt, trim idle | at most 16 mW | 10.37 | tt | - | met |
| ringing 20 to 40 ns after a kick | at most -40 dB | -137.7 | ff_cold | -142.1 .. -137.7 | met |
| IIP3 (stretch) | at least -10 dBm | -11.03 | tt | - | missed (stretch) |
| S22 (stretch) | at most -10 dB | -2.57 | ff_cold | -8.33 .. -2.57 | missed (stretch) |
| model, logic bench, reset test, flow | - | - | - | - | not built (pending) |

The project's own rows, from the second review of the plan: FAIL stays 0 (**missed** at
ss_hot, where the target lies above code 15), spare range at least 1.8 dB beyond the target
at each end (**missed**: 0.61 dB at ss_cold, -0.92 dB at ss_hot), steps 0.2 to 0.6 dB
(**missed**: 0.07 at ss_hot, 0.82 at ff_cold), gain with the code fused at 27 C and 1.2 V held
at the corner (**missed**: 17.36 dB at ss_cold). Met at every corner: stage currents 3.78 to 4.28 mA (rows ic1, ic2: 4.0 mA +/-15 %), IREF
pin at least 0.49 V below VDD (row iref_headroom, at least 0.35 V), detector common mode 0.215
to 0.233 V (row det_cm, 0.15 to 0.25 V). The offset's split (stretch rows): detector
pair +/-0.45 dB, comparator +/-0.27 dB at 3 sigma. `signoff/pending` lists every miss with
its figure. The verdict is SIGNOFF OPEN: not signed off.

## Two commands

    make trim    # the main job: the closed trim loop at typical; prints the code reached,
                 # gain_before_db (midcode) and gain_db (after trim)
    make test    # what CI runs (.ci/run): the measurement tests, the logic test, then
                 # `signoff run` whole on each configuration, and the pending list

Both need `make rtl` first for the controller's library (they build it themselves).

## Sign-off

The project needs the sign-off command `signoff` (installed on the design machine; `signoff
help`). It runs every bench at the four corners of the specification (tt; ss_hot; ss_cold;
ff_cold) and the 30-sample mismatch run, and holds each figure to the locked limits. Its last
line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that
failed is on the pending list, `signoff/pending`, which CI prints: every row not yet met,
with its figure and reason, and every part not built yet.

## Trim test condition

The tester applies both tones from one generator through a splitter and a fixed 15.5 dB
pad, calibrated at the macro's pins to +/-0.2 dB: -30 dBm at 5.8 GHz into RF_IN and -14.5 dBm
into REF_IN (terminated inside the macro by a 50-ohm rppd). Two independent generators
(+/-0.5 dB each) would spend the whole gain window. CLK runs at 50 MHz; TRIM_EN rising
starts the search, DONE rises about 1.18 us later (59 clocks), and the tester fuses TRIM[3:0]
unless FAIL is set with DONE. Supply: the VDD pin is fed through at most 1 nH and 0.3 ohm
(the benches use exactly that); IREF is 100 uA sunk into the pin from a PMOS source on VDD.

## Layout of the project

`spice/` one block a file; `rtl/` the controller; `benches/` decks and the trim command bench
(with `measure.py`, its measurements, and `fixture.sp`, the chip and tester around the
macro); `signoff/` the configuration, the locked limits and `pending`; `tests/` the
measurement tests, the logic test (`tests/logic/`) and planted faults (`tests/faults/`);
`docs/` design notes and the review table.

## CI

`.ci/run` installs the Debian packages it calls, checks that the machine's tools are there,
and runs `make test`. A whole run took 13.6 minutes (813 s) on 8 cores, in a clean clone with an empty HOME on 2026-12-24 (the trim bench about 10
minutes a corner, the corners in parallel).
