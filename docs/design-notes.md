# Design notes

Each design failure met while building skarn-lna, with its cause and its fix. Figures name
the run that made them; all are from the schematic (no block is drawn yet).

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
