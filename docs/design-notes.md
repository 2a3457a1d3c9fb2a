# Design notes

How each block works (the story that the files' one-line titles leave out), then each design
failure met while building skarn-lna, with its cause and its fix. Figures name the run that
made them and say whether they come from the schematic or an extracted layout.

## Blocks

### Trim controller (rtl/trim_sar.sv, rtl/trim_sar_cosim.sv)

A 4-bit successive-approximation search on stage 2's feedback. The comparator says whether
RF_OUT is above the reference tone (cmp = 1: above, so the bit is cleared); gain rises with
code, and the detectors move the decision up by half a step, so the floor that the search
returns is the code nearest the target.

Sequence, in clock edges counted from the first edge after TRIM_EN rises:

| edges | what happens |
|---|---|
| 1, 2 | the two-flop synchroniser releases the internal reset |
| 3 | det_en = 1, code = 1000 (leaving state IDLE) |
| + W | detectors and comparator start up (SETTLE) |
| + S x 4 | per bit, MSB first: sample cmp, clear the bit if cmp = 1, set the next lower bit (STEP) |
| + S | one more compare at the final code (CHECK): FAIL if the code is 0000 with cmp = 1, or 1111 with cmp = 0 |
| then | DONE = 1 and det_en = 0; the code holds until TRIM_EN falls |

With W = 16 and S = 8 the bits are decided on edges 27, 35, 43 and 51, and DONE rises on edge
59: at 50 MHz, 1.16 to 1.18 us after TRIM_EN rises. cmp passes a two-flop synchroniser, so the
value used on edge N is the comparator's output at edge N - 2: the analog path (buffers,
switches, RF, detector hold, comparator) has S - 2 periods, 120 ns, to settle. det_en falls with
DONE, so from DONE on the macro draws its mission-mode current and the gain a tester measures
is the gain the fused code gives. TRIM_EN low resets asynchronously: det_en = 0, DONE = FAIL = 0
and code = FUSE (through the output multiplexer, so no flop needs a variable reset value).

trim_sar_cosim puts the controller behind one input and one output vector for ngspice's
d_cosim (vlnggen reorders a module's ports): din = {cmp, fuse[3:0], trim_en, clk}, dout =
{fail, done, det_en, code[3:0]}. d_cosim's Verilator shim maps the first node of each list to
the vector's MSB, so a deck lists the nodes MSB first: `[cmp fuse3 fuse2 fuse1 fuse0 trim_en
clk] [fail done det_en code3 code2 code1 code0]`. The Verilated model is two-state and starts
every flop at 0, trim_sar's reset state; the bridges' first values at t = 0 make it evaluate,
so code = FUSE from the start even with CLK stopped.

### The level above (spice/skarn_lna.sp) and the coils (spice/coil.sp)

skarn_lna joins the leaves, the two load coils and kit buffers (sg13g2_stdcell, as
transistors) between the analog blocks and the controller. The controller joins at the L_*
nodes: in the chip the synthesised controller, in the benches the same SystemVerilog through
d_cosim, or sources that hold its outputs (benches/harness.sp). The nets between blocks keep
estimated wire loads (the kit's cparasitic), since the level above is not drawn. The coils are
lumped: the kit ships no inductor model for ngspice and Magic extracts no inductance; the
series loss sets Q = 10 at 5.8 GHz and 20 fF a nH stands for the winding's capacitance.

### Stage 1 (spice/lna_stage1.sp)

Q1 (two Nx=10 units, 0.2 mA an emitter at 27 C) with Rf1 in series with Cf1 from c1 to the
base. Rin = (Rf1 + Zc1)/(1 + gm Zc1), so Rf1 = 370 ohm matches 50 ohm with a voltage gain near 7;
c1's only loads are L1's tank (0.7 nH with C1x 1.2 pF, Q = 10) and stage 2's input through Cc,
so stage 1 carries 9 to 10 dB of the gain (design review D4). The first cut loaded c1 with a
70 ohm AC resistor to match with Rf1 = 269 ohm; removing it and raising Rf1 moved the noise
groups at ss_hot, code 0, from 1.05 (stage 1) and 0.58 (stage 2) to 0.83 and 0.35 source units.

### Bias (spice/bias.sp)

IREF (100 uA into the pin) goes into an NMOS diode, so the pin sits 0.47 to 0.59 V above VSS,
well below VDD for the chip's PMOS source. The stages' current is QR's, mirrored by equal
density: QR (one unit) carries the sum of a branch of the form 2 I exp(-k Vbe/Vt) (QA, QB and the
rppd divider RK1/RK2, k = 0.042: QB's base sits k Vbe below QA's, and k Vbe/Vt falls with
temperature, so the branch rises about as T) and a constant IREF slice (MPK, about 40 %) that
flattens the cold end. IREF stays the only scale; the stage-to-QR ratio is fixed, so QR's base
resistor, ratioed to the stages' base feed, cancels the base-current drop at every temperature.
QR's collector drives the gate of the PMOS follower MPF, whose source is the common base node bn
(fed from VDD through Rfeed); Cx sets the loop's dominant pole. vdet (Vbe of ten replica units
plus 0.2 V) and the detector and comparator currents are on only while det_en = 1.

### Stage 2 and its trim (spice/lna_stage2.sp)

Q2 is driven as a transimpedance stage: Cc feeds its base a current, which the shunt feedback
(Cf2 on the base side, then Rf2) turns into the output voltage, so the gain follows Rf2 while
the stage's loop gain lasts. A sweep of an ideal Rf2 (scratch decks of the whole macro, .sp at
5.8 GHz, the first cut's bias) measured the slope d(G)/d(20 log Rf2): at ss_hot 0.99 from 100 to
140 ohm, 0.82 to 200, 0.60 to 280, 0.37 to 400 ohm, and at tt 1.03, 0.91, 0.73, 0.49; the first
cut's 140 to 305 ohm sat where the stage no longer follows Rf2 (its top steps 0.07 dB).

Trim element: Rf2 is a fixed rppd Rb = 260 ohm in parallel with four binary branches (2172,
1086, 543, 272 ohm), each an rppd in series with an sg13_lv PMOS that is about 9 % of the
branch; bit i = 1 takes branch i out, so Rf2 runs from 93 ohm (code 0) to 260 ohm (code 15). No
switch is ever in series with Rf2, so Ron's spread over the corners (+34 % / -31 %) moves only
its branch, by about 3 %, and code 0's Rf2 by about 1.5 %. Gain goes as 1/conductance, so the dB
steps grow with the code (20 log(1 + Gu/G)), while the stage's following of Rf2 falls at the top:
the two nearly cancel, where equal-ohm series segments made both shrink together. The switches
sit at the c2 end, their n-wells on vdd, and their gates are fed through 10.4 kOhm and held at AC
ground by 0.5 pF to vdd. L2 (4 nH) tunes c2 with the drawn wiring; Cc (0.46 pF) sets the level.

## Trim controller and d_cosim

- **vlnggen named the library ".so".** Cause: ngspice's vlnggen script names the library after
  the first `.v` argument, and the sources are `.sv`; it also exits 0 when a step fails. Fix:
  the Makefile checks that the library exists and renames it to build/cosim/trim_sar_cosim.so.
- **Verilator read a comment as a pragma** (BADVLTPRAGMA): a comment began with the word
  "Verilator". Fix: the comment was reworded.
- **Icarus rejected an enum assigned from a `?:` expression.** Fix: written as if/else.
- **Icarus 13.0's `$isunknown` returned 1 on a concatenation of known bits**, so the first X/Z
  check of the directed test reported 2044 false events. Fix: the check uses an XOR reduction
  compared with `1'bx`.
- **A failed `meas` went unnoticed** in the first smoke deck (`length()` does not show it).
  Fix: every measure starts from a sentinel and the deck checks for it.
- **d_cosim's node lists are most significant bit first.** The trim bench's first draft listed
  the nodes bit 0 first; with that order the clock landed on the cmp bit, DONE never rose and
  the smoke deck showed det_en and fail set at reset. Fix: both lists are written MSB first
  (`[d_cmp d_f3 ... d_clk]`, `[d_fail d_done ... d_c0]`), as ngspice's Verilator shim maps them.

## Stages and bias (schematic, tt unless stated; runs of `signoff sim` and scratch decks)

- **Stage 2's gain hardly followed Rf2** (0.56 dB over all codes with Rf2 of 400 to 520 ohm).
  Cause: stage 1's output impedance, about 25 ohm, left stage 2 no loop gain. Fix: stage 2
  is driven with a current through a small Cc (0.41 pF), Q2 runs at 0.2 mA an emitter, and
  Rf2 spans 140 to 305 ohm. This leaves Rf2 at midcode at 228 ohm, under the plan's 300 ohm
  (above about 250 ohm the gain barely follows Rf2); it stays open in the pending list.
- **NF was 4.6 to 5.0 dB at tt with Rf1 = 105 ohm** (Rf1 gave 28 % of the output noise).
  Fix: Rf1 = 269 ohm, with an AC load RL1 on c1 that keeps Rin at 50 ohm. NF at ss_hot is
  still 4.76 dB against 4.5 (pending).
- **The bias loop saturated at ss_hot with 12 kohm of base feed**: 0.17 V was left across the
  feed, the follower cut off, and the reference HBT got 176 uA. Fix: 6 kohm of base feed, a
  5.5 kohm feed resistor, and the ratioed cancellation resistor to match.
- **The IREF pin sat above what a PMOS source on VDD can feed** (the plan's beta helper puts it
  at two Vbe, about 1.7 V at -40 C). Fix: IREF goes into an NMOS diode, W/L = 5 at L = 8 um, so
  the pin sits at 0.47 to 0.58 V at the four corners and the bench's PMOS mirror delivers 98 to
  100.5 uA (power bench: iref_pin_v, iref_ua). At W/L = 10 the diode sat in weak inversion
  and its slave gained 6 % at ff_cold from DIBL.
- **vdet took over 2 us to rise after det_en**, while the controller decides its first bit
  about 500 ns after TRIM_EN. Cause: 5.5 uA charging the detectors' two 3 pF input caps by
  0.9 V. Found in a transient of bias, det_pair and comparator (deta still at 0.190 of 0.2 V
  2.9 us after det_en). Fix: ten times the current into ten replica units and 4 kohm, so deta
  is within 5 mV of its final level 320 ns after det_en at all four corners (scratch transient).
  A first try widened MPV by fingers alone: in the kit's PSP subcircuit w is the total width,
  so ng=20 at the same w gave the same current; w is now scaled with it.
- **The noise bench printed nothing at first**: ngspice keeps per-device noise vectors only
  with a points-per-summary argument, and the spectrum plot must be selected with
  `setplot previous`.
- **The ring bench took 9 minutes at a 4 ps step**; 16 ps gives the same decay within 0.2 dB
  in 2.5 minutes.

## Detector pair and comparator (scratch decks; offset from `signoff sim ... offset`)

- **Mirror-loaded first stage**: the NMOS mirror's mismatch reached the input at 0.8 times
  its Vt mismatch (0.75 mV of offset). Fix: rppd loads on the first stage, the mirror moved
  to the second stage. A longer mirror (4u/16u) needed 0.66 V of Vgs and pushed the input
  pair into triode.
- **Stage-3 device size**: at 2u/1u against the mirror the systematic offset was 1.4 mV; at
  the mirror's full size (8u/4u) its gate slowed the internal node and 0.2 mV took 210 to 380
  ns. Fix: 5u/2u, and 40 uA in stage 2.
- **Slow first-stage pole**: at 10 uA and 30 kohm it was about 17 ns and 0.2 mV took about
  155 ns. Fix: 20 uA and 15 kohm; the input pair and loads were enlarged to bring sigma back
  from 0.50 to 0.40 mV (100-sample DC mismatch run of the comparator alone).
- **Supply ripple**: the VDD pin rang at 115 mV peak to peak, the 1 nH supply against the
  on-chip capacitance driven by the detector collectors' 5.8 GHz pulses. Fix: the collectors
  sit on a local 100 ohm / 2 pF node; the ripple is now 2 mV.
- **Slow common-mode drift** with a 40 ns time constant from 20 kohm base feeds. Fix: 5 kohm.
- **Offset bench windows off the trip** by up to 0.45 dB at the slow and fast corners (the
  termination's spread) with a fixed RF level. Fix: the RF source follows the REF pin.
- **Offset bench, ngspice**: in `let` lines `>` is a redirect and wrote stray files (fix: `gt`,
  `lt`); a DC sweep after the transient failed its operating point (fix: the sweep runs first
  and is read by its plot's name).

## Trim bench

- **The whole macro's transient is slow**: about 1.3 ms a Newton iteration (1577 equations),
  most of it the PSP models of about 180 MOS (kit buffers, comparator, detector sinks); the
  truncation error holds the step near 10 ps at 5.8 GHz whatever the maximum step. The closed
  loop (1.24 us) takes about 10 minutes a corner, against the plan's 5 minutes. Not mended.
- **`{vdd/2}` in a .control measure is not evaluated** (control lines see vectors, not
  parameters); the first full run lost 10 minutes to it. Fix: the script writes the number.
- **Kit cells in a command bench**: signoff's netlist holds only the cells that the bench
  lists, so the kit buffers are listed in the trim bench's `cell` too.

## Review of the first cut before landing

- **Rows that the plan wanted at every corner were printed only at tt in CI.** The power
  bench (ic1_ma, ic2_ma, iref_headroom_v) ran only for the power row, which the specification
  takes at tt, and the offset bench (det_cm_v) only for its 30 samples at tt. Fix: project
  rows ic1, ic2, iref_headroom and det_cm, judged at every corner. Single runs before the
  change (`signoff sim ... offset --samples 0`, after the vdet fix): det_cm_v 0.226 V at tt,
  0.233 at ss_hot, 0.218 at ss_cold, 0.215 at ff_cold.
- **The trim bench's own log check** looked for "measure ... failed", while ngspice writes
  "meas tran NAME ... failed!". A failed measure still failed the bench (its figure printed
  empty and the reader refuses it), but the check now names it directly.

## Gain over temperature, trim law and noise (second cut; schematic unless stated)

- **Gain drifted -0.028 dB/K at a fixed code** (midcode 17.38 dB at ss_cold, 13.82 at ss_hot).
  Cause: constant collector currents, so gm fell as 1/T. Fix: QR's current is an IREF-scaled
  branch of the form exp(-k Vbe/Vt) (k = 0.042) plus a constant slice of about 40 %, with QR at
  the stages' density, so the ratioed base-current cancellation holds at every temperature. A
  pure exponential branch (k = 0.0255) left the gain 0.2 to 0.6 dB low at -40 C; the constant
  slice mended it. Runs: `signoff sim ... sparam --corner tt,ss_hot,ff_cold --at temp=-40,27,85`.
- **A divider shift of the stages' bases as the PTAT element** (the first proposal) was not
  built: a reading review found that the stage-to-QR current ratio would move 8.9 to 13.7 over
  temperature, which no fixed base resistor can cancel (10 to 20 mV in the stages' Vbe).
- **The bias loop "rang" after a supply step at ss_hot (-10.7 dB).** Cause: the 1 pF bypass
  of QR's base resistor made a pole-zero pair at 1.3 and 5 MHz under the loop's 16 MHz
  crossover (phase margin was 99 degrees): a slow settling tail overshot its final level and the
  bench read it as ringing; a larger Cx or a smaller Rfeed could not move it. Fix: no bypass; one
  pole at x, crossover 5 to 28 MHz, 76 to 86 degrees (.ac with the loop broken at MPF's gate;
  bias_step bench -19.5 to -21.6 dB).
- **A PMOS feed into bn instead of Rfeed** drew 49 uA less at tt and did not depend on the
  supply, but the supply's 1 GHz ring reached bn through its capacitance (bias_ring -8.8 dB at
  tt). Not used; the bias draws 0.54 mA with IREF against the 0.4 mA budget (pending).
- **Gain drift over supply** (+/-0.2 to 0.5 dB at a fixed code between 1.08 and 1.32 V): the
  stage current moves -4.8 / +5.1 % at tt. Shares from a DC sweep of the bias with its loads:
  the fixture's own source 0.5 %, MN1 against MN0 1.5 %, MPA against MP0 (near triode at
  1.08 V) 1.5 %, QB against MPA 0.7 %, the stages' self-heating against the cool QR -1.1 / +2.5 %.
  Self-cascodes did nothing (DIBL passes the drain's movement on); a true cascode does not fit at
  1.08 V and -40 C (pg at 0.36 V). Not mended (pending).
- **"The temperature limiting function received NaN"**: from the self-heating of npn13G2 (VBIC
  in this kit) at Vbe <= 0, printed by every HBT in the first Newton iterations; .nodeset,
  noopiter, gminsteps and srcsteps all still print it. Gmin stepping and source stepping reach
  the same operating point within 10 nV on bn, 0.24 mK and 2.7 ppm of the stage current.
- **Series segments with their switch in series with an rppd** (the first proposal against D2)
  cap Rf2's ratio at 1/0.545: too little range. Fix: the parallel-conductance trim.
- **Off switches still coupled their branches to c2.** With floating gates (10 kOhm feeds, the
  first cut's choice) an off PMOS couples drain to source through Cgd and Cgs in series: the
  range at tt fell from 5.6 dB (ideal switches) to 2.5 dB. Fix: each gate held at AC ground by
  0.5 pF to vdd, the n-wells on vdd: 4.5 dB.
- **NF 4.76 dB at ss_hot, code 0.** Groups there (noise bench, 290 K source units): stage 1 1.05
  (Q1 0.61, Rf1 0.33), stage 2 0.58. Fix: the 70 ohm AC load on c1 removed and Rf1 raised to
  370 ohm with L1 0.7 nH and C1x 1.2 pF, so stage 1's own gain makes the match: NF 3.41 dB, stage
  1 0.83, stage 2 0.35 (schematic). With Rf1 400 ohm and no retune S11 fell to -6.8 dB at ss.
- **The noise bench named one resistor (Rf1) by its schematic name**, which a drawn stage
  renames. Fix: each block's share is summed by instance path from every device's total
  (benches/noise_groups.py), and any poly resistor's noise shows that rppd makes noise.
- **Stage 2's range fell on the drawn core** (tt 5.4 to 4.2 dB, ss_hot 3.9 dB, smallest step
  0.19 dB): the drawn c2 wiring (44 fF) and f0 plane load the output and the base side. Fix: L2
  from 8.27 to 4 nH (tunes c2 with its wiring; +0.3 dB of range at ss_hot), Rb 215 to 260 ohm
  (+0.7 dB), Cc 0.42 to 0.46 pF (+0.4 dB of level): ss_hot 4.8 dB, steps 0.24 to 0.55 dB over
  the corners (extracted, sparam bench).
- **The trim bench timed out at 15 and then 25 minutes** at tt while other runs shared the
  machine: the closed loop is 1.24 us of the whole macro at a step near 10 ps; a 150 ns piece
  took 2.3 to 2.5 minutes of CPU with the first cut's stage 2 or this one alike, and a larger
  maximum step saved 10 %. The bench now has 40 minutes a corner.

## Drawn core (layout/, signoff/CELL.toml; figures from `signoff run signoff/CELL.toml`)

Each block is drawn by its own module through the shared helpers in layout/kit.py and
written by layout/core.py (`make layout`); each has a kind-analog configuration with one row on
the block alone, where DRC and LVS are judged: det_pair (row det_cm), comparator (decide),
lna_stage1 (stage1_s11), lna_stage2 (stage2_span).

- det_pair: two rows of 40 units, ABBA and mirrored, point-symmetric about the centre;
  emitter straps on Metal3 outside the rows, base straps on Metal2 between them, sinks above,
  caps in one mirrored row below. 28,186 um^2, 724 fF of wiring (the base nets 58 and 56 fF to
  vss against the estimate of 15 fF). Straps (layout script): emitter strap 20.1 ohm a row,
  collector strap 10.2 ohm a half row, equal on both sides, none critical (0.4 mA at most).
- comparator: input pair a cross-quad, loads as two b = 0 halves each drawn A B B A (a b = 1
  PCell fills the inside of its U with SalBlock and pSD, so another leg cannot sit in it; the
  schematic follows, xr1a/xr1b and xr2a/xr2b). 6,439 um^2, 375 fF of wiring; decide 98 / 125 /
  84 ns at tt / ss_hot / ff_cold extracted (limit 160 ns).
- lna_stage1 and lna_stage2: the HBT pair's emitters straight down onto a VSS plane (0.012 ohm
  each), decaps on the plane, Rf2's rows on a stacked f0 plane, the switches on a c2 column with
  a TopMetal1 spine. Metal straps of the paths that matter (D7) are under 0.1 ohm (Rf2 bands
  0.004 to 0.076, source combs 0.009 to 0.058, Rf1 0.011 and 0.012 ohm) but for the LSB
  switch's single drain finger end (0.124 ohm, 0.006 % of its 2172 ohm branch); the via stacks
  are not (stage 2's c2 stacks 0.41 to 1.84 ohm, Rf1's f1 side 0.50 ohm), traded against
  capacitance: a 10 um c2 column with 0.1 to 0.2 ohm of vias cost 1 dB of range. Only
  capacitance is extracted, so none of this is simulated.
- DRC traps met: via arrays over 3 x 3 need 0.29 um spacing one way (V*.b1); arrays of
  abutting stacks overlapped (an inset now); rppd lengths off the 5 nm grid (drawn rounded, LVS
  within 1 %) and pads grown to a minimum width off the grid (grow() now snaps); pSD gaps of 0.11
  and 0.2 um (bridged); M2.f beside the wide emitter plane (the strip split in two); minimum
  areas of via pads on rppd heads (pads grown to 0.4 um); the kit's extra rules between
  interleaved resistor halves (one pSD/EXTBlock/SalBlock fill). The npn13G2 PCell's p+ ring has
  no contacts (ptap1 ties placed); the nmos and pmos PCells leave gate fingers unconnected (the
  script draws the poly bar). The rppd PCell draws 0.5 um for any shorter length (Rppd.e): the
  decaps' damping resistors were written 20 x 0.25 um and are now 29.6 x 0.5 um (6.8 ohm).
- LVS refused ideal elements: the blocks' estimated wire loads (cparasitic) went with their
  layouts; the nets between blocks (c1, c2, RF pins, bias and logic nets) keep theirs in the
  level above, which is not drawn.
- The comparator's first routing ran every Metal3 track across the cell (648 fF): 192 ns at
  ss_hot against 160. Fix: tracks only as long as their stubs (375 fF, 125 ns). The offset
  bench's own settling check then tripped (27 uV against 20) from uneven coupling of the
  big-swing nodes into d1/d2; Metal4 trunks 2 um apart brought it to 14 uV.
