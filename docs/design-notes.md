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
5.8 GHz, first-cut bias) measured the slope d(G)/d(20 log Rf2): at ss_hot 0.99 from 100 to
140 ohm, 0.82 to 200, 0.60 to 280, 0.37 to 400 ohm, and at tt 1.03, 0.91, 0.73, 0.49; the first
cut's 140 to 305 ohm sat where the stage no longer follows Rf2 (its top steps 0.07 dB). Rf2 now
spans 93 to 230 ohm.

Trim element: Rf2 is a fixed rppd Rb = 230 ohm in parallel with four binary branches (2342,
1171, 586, 293 ohm), each an rppd in series with an sg13_lv PMOS that is 8 % of the branch; bit
i = 1 takes branch i out. No switch is ever in series with Rf2, so Ron's spread over the corners
(+34 % / -31 %) moves only its branch, by under 3 %. Gain goes as 1/conductance, so the dB steps
grow with the code (20 log(1 + Gu/G)), while the stage's following of Rf2 falls at the top: the
two nearly cancel, where equal-ohm series segments made both shrink together. The switches sit
at the c2 end, their n-wells on vdd, and their gates are fed through 10.4 kOhm and held at AC
ground by 0.5 pF to vdd: with floating gates (the first cut's choice for series switches) an off
switch still coupled its branch to c2 through Cgd and Cgs in series, and the range at tt fell
from 5.6 dB (ideal switches) to 2.5 dB.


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
