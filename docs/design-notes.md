# Design notes

How each block works (the story that the files' one-line titles leave out), then each design
failure met while building skarn-lna, with its cause and its fix. Figures name the run that
made them and say whether they come from the schematic or an extracted layout.

## Blocks

### Trim controller (rtl/trim_sar.sv, rtl/trim_sar_cosim.sv)

A 4-bit successive-approximation search on stage 2's feedback. The comparator says whether
RF_OUT is above the reference tone (cmp = 1: above, so the bit is cleared); gain rises with
code, and the decision was sized to lie about half a step above the target (delta + e: det_pair's
shift and the loop's own systematic error), so that the floor that the search returns is the
code nearest the target. On the drawn top it lies 0.03 to 0.09 dB under the target at tt,
ss_hot and ff_cold (0.21 dB above it at ss_cold; trim bench, CI of commit ce9b8f6), so the
search returns the nearest code or the one under it (pending, decision_shift).

Sequence, in clock edges counted from the first edge after TRIM_EN rises:

| edges | what happens |
|---|---|
| 1, 2 | the two-flop synchroniser releases the internal reset |
| 3 | det_en = 1, code = 1000 (leaving state IDLE) |
| + W | detectors and comparator start up (SETTLE) |
| + S x 4 | per bit, MSB first: sample cmp, clear the bit if cmp = 1, set the next lower bit (STEP) |
| + S | one more compare at the final code (CHECK): FAIL if the code is 0000 with cmp = 1, or 1111 with cmp = 0 |
| then | DONE = 1 and det_en = 0; the code holds until TRIM_EN falls |

With W = 13 and S = 5 the bits are decided on edges 21, 26, 31 and 36, and DONE rises on edge
41: at 50 MHz, 0.80 to 0.82 us after TRIM_EN rises. cmp passes a two-flop synchroniser, so the
value used on edge N is the comparator's output at edge N - 2, which its latch decided on the
falling edge half a clock before: (S - 2.5) T = 50 ns after the code change for the analog path
(buffers, switches, RF, detector hold, preamp), half a clock for the latch and the cmp buffer.
W and S come from the measured start-up and settling (A faster loop, below). det_en falls with
DONE, so from DONE on the macro draws its mission-mode current and the gain a tester measures
is the gain the fused code gives. TRIM_EN low resets asynchronously: det_en = 0, DONE = FAIL = 0
and code = FUSE (through the output multiplexer, so no flop needs a variable reset value). The
outputs are also gated by TRIM_EN itself, so with TRIM_EN low they are FUSE and 0 whatever the
flops hold (see the failure below: a TRIM_EN tied low gives the reset no edge in simulation).
Code stays FUSE until the start edge (edge 3); FUSE passes bit for bit, an X too.

FAIL's window: the search returns the floor of the trip (the highest code whose comparator
says "below"), so with a steady comparator code 1111 is reached only with cmp = 0 there and
always ends with FAIL; FAIL is set exactly when the trip lies below code 0's gain or at or
above code 15's. With the trip half a step above the target, as it was sized, a target nearest
code 15 ends in FAIL while one within half a step below code 0 passes at code 0; with the trip
0.03 to 0.09 dB under the target, as on the drawn top at tt, ss_hot and ff_cold, a target less
than that above code 0's gain ends in FAIL and one up to that above code 15's passes at code
15. The spare rows (1.8 dB at each end) keep production targets far from both ends.

Power-up: the controller has no reset but TRIM_EN. Powered up with TRIM_EN high, its flops
start at random (X in Icarus): it may show DONE = 1 with a random code, or sit in STEP with no
bit under trial and never end. The integration rule is TRIM_EN low at power-up (mission mode
ties it low; the tester powers up with its drivers low) and a low pulse before each trim; DONE
counts only after a TRIM_EN rising edge. No logic without a reset input could do better.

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
ground by 0.5 pF to vdd. L2 (4 nH) tunes c2 with the drawn wiring; Cc (0.45 pF) sets the level.

### Detector pair (spice/det_pair.sp, typed out by spice/gen_det_pair.sh)

DET_A senses RF_OUT (after Cout, loaded by the 50-ohm mixer), DET_B the REF_IN pin, whose
rppd termination sits in this block (R3; sized with the detector's input beside it, see the
Real-number model). Each side is an emitter follower of 40
separately instanced npn13G2 Nx=1 units at 5 uA each, so the outputs sit at vdet - Vbe(5 uA) =
0.2 V at every corner (R6); vdet is a replica unit's Vbe plus 0.2 V from the bias block. The kit
draws 10 % emitter area a unit whatever its Nx (3.7 mV sigma of Vbe for a one-unit pair), so the
pair's offset is 3.7/sqrt(40) = 0.58 mV; with the MOS sinks, 0.64 mV sigma in 30-sample runs.
The base is AC-coupled through cin and fed from vdet through an rppd. With the emitter held by a
cap at 5.8 GHz, the junction sees the carrier while the mean emitter current stays the sink
current, so the output rises by Vt ln(I0(A/Vt)): about 14 mV, and 4.0 mV/dB, at the 58 mV peak
that the pins carry at the trim condition (tt).

Input networks (R4): the same series cap cin on both sides, 3 pF, about 16 times the units' base
capacitance (about 4.5 fF a unit), so the divider ratio is 0.94 and moves little with the HBT
corner. One side alone carries a small MIM shunt from its base to vss, so the decision is shifted
by the ratio of two MIM caps: delta = 20 log((cin + Cb + Csh)/(cin + Cb)), about 0.0028 dB a fF.
The first cut put 62 fF on the RF side (delta = +0.17 dB, RF_OUT above REF_IN at the trip); the
closed loop's own trip then lay 0.51 dB above the .sp target at tt (e = +0.34 dB, trim bench),
so the shunt moved to the REF side, 43 fF (delta = -0.12 dB), for delta + e = 0.22 dB, half of
tt's largest step (0.44 dB): see the design failures below (C4).

Hold: chold (2 pF) at the emitters, charged by the follower in C Vt/I = 0.3 ns and discharged by
the sinks at I/C = 100 mV/ns when it cuts off; then rflt (1 kohm) and cflt (0.5 pF) against the
carrier ripple. For 2 dB steps of RF_OUT, deta - detb settles to 63 % in 2.3 ns (attack) and
2.4 ns (decay), and within 0.2 mV (0.05 dB) in 8 to 9 ns: a trim bit has 8 clocks of 20 ns.
Sinks: 20 slaves a side of the bias block's NMOS master, 10 uA each (MOS, so no HBT mismatch
beyond the units'). A 200 kohm bleed at each emitter keeps the followers defined while ndet is
0 V. The collectors sit on a local 100 ohm / 2 pF node, so the supply pin sees an eighth of
their carrier-rate pulses. Drawn common-centroid by layout/det_pair.py.

### Comparator (spice/comparator.sp)

A clocked comparator: a continuous preamplifier of two stages, a PMOS StrongARM latch strobed by
the controller's clock, and a static SR stage that holds the decision for a clock. Ports: inp
inn out pcmp det_en clk vdd vss; out = 1 when inp > inn (RF_OUT's detector above REF's).

Phase plan (one 50 MHz clock, T = 20 ns): the preamp tracks all the time; while clk is high the
latch is reset (its tail off, both outputs pulled to vss; p1 and p2 follow them down through the
cross-coupled PMOS to about |Vtp|); on clk's falling edge the tail turns on and the latch
regenerates from the preamp's output; the SR stage takes the winning side (o2 sets out, o1
clears it) and holds it, statically, through the next reset, until the next falling edge. A
stopped clock leaves no node to leak: with clk high the latch stays reset and out holds; with
clk low the latch holds its decision with no current. The latch's input is the second preamp
stage's output: the stage-2 pair (Cgd about 5 fF against d1's 0.2 pF) keeps the latch's kick off
stage 1 and the detectors' hold nodes.

In the loop: the code changes just after rising edge N; the controller's decision at edge N+S
uses cmp sampled at edge N+S-2, i.e. the latch's decision of the falling edge half a clock
before, (S - 2.5) T after the code change. So detector settling + preamp settling <= (S - 2.5) T,
and the strobe-to-buffer delay <= T/2 less duty-cycle error, skew and the flop's setup (8 ns).
With S = 5: 50 ns, less 30 ns for the detectors' outputs after a code change in the closed loop
(A faster loop, below): the preamp has 20 ns.

Sizes:
- Stage 1 (as the old comparator's, at twice its current): an sg13_lv PMOS pair (inputs near
  0.2 V), 2 x 48u/2u a side drawn as a cross-quad (192 um^2: 0.16 mV sigma a device, 0.22 mV the
  pair), 80 uA from two four-finger slaves of the bias's pcmp master, rppd loads of 7.5 kohm
  (w = 6u, two series halves of 86.915 um drawn A B B A; 1040 um^2 a load). A resistor load adds
  only (dR/R)/(gm/I) of offset. Gain about 4.5; twice the current at half the load halves the
  pole at d1/d2 against the old stage's, the same gain.
- Stage 2: a PMOS pair 16u/1u (0.55 mV sigma a device, divided by stage 1's gain), 40 uA from
  four master fingers, rppd loads of 15 kohm (w = 3u, two halves, A B B A): 0.3 V of common mode
  at the latch's PMOS inputs. Gain about 3 (large signal), the preamp about 13.
- Latch: PMOS StrongARM, tail 4u/0.13u (gate clk), input pair 4u/0.5u (2 um^2: 2.2 mV sigma a
  device, divided by the preamp's gain), cross-coupled PMOS 2u/0.25u and NMOS 1u/0.25u (twice the
  least length: a quarter of its Vt spread), output resets 0.5u/0.13u. A PMOS latch because its
  inputs sit at 0.3 V, where an NMOS pair would be off.
- SR stage: out = NOR(o1, ob), ob = NOT((o2 OR out) AND det_en), kit-like 1.2u and 0.6u devices;
  o1 and o2 each see one 1.2u PMOS gate and one 0.6u NMOS gate. det_en = 0 clears out.
- Clock: skarn_core gates the controller's clock (L_CLK) with det_enb in a kit sg13g2_or2_1
  (xgck, in the buffers' row beside xbck): while det_en = 0 the comparator's clock is held high,
  so the latch stays reset and no clock edge reaches the analog blocks after the trim (50 MHz's
  115th and 116th harmonics are 5.75 and 5.8 GHz). det_en changes just after a rising edge, while
  L_CLK is high, so the gate leaves no runt pulse. An OR with det_enb rather than an AND with
  det_en: an AND would hold clk low, the latch's evaluating phase.
- det_en = 0: the bias pulls pcmp to vdd (every preamp tail off), the loads pull the preamp's
  outputs to vss, the latch is held in reset by its clock, the SR stage is static CMOS: no
  static current, out = 0.
- Supply: the preamp's tails hang from pcmp (the bias's PMOS master) and its loads go to vss, so
  its trip does not move with VDD to first order (the tails' output resistance, 2u long, is what
  is left); the latch decides from a differential signal about 13 times the input's. I expect
  VDD ripple of 20 mV p-p at 10 to 100 MHz to move the trip by well under 0.1 mV; the latch's
  own supply sensitivity is divided by the preamp's gain. Run since on the ripple bench: see The
  decision under supply ripple.

Layout (layout/comparator.py): bottom to top, the eight rppd halves (stage 1's A1 B1 B2 A2 at
w = 6u, stage 2's the same at w = 3u), channel C0, the NMOS row (the latch's NMOS drawn
mirror-symmetric: xmr1 xml5 | xml6 xmr2; the stage-2 pair in its own s2 well), C1, the PMOS row
(tails; the latch mirror-symmetric about its tail: xml3 xml1 xml0 xml2 xml4), C2, the input
cross-quad, C3, and on top the SR stage (its PMOS in a vdd well, its NMOS beside). The latch's
nets have tracks in mirrored order about clk (C0: e1 o1 clk o2 e2) with empty tracks beside
them in C1, the tracks of o1/o2, p1/p2 and e1/e2 drawn to equal lengths, and o2's track in C3
5.3 um longer to balance o1's heavier wiring (below).

### Offset bench (benches/offset.sp)

The bias block, the detector pair, the comparator and the kit buffer after it, wired as in
spice/skarn_lna.sp. REF_IN is driven by the tester's reference, -14.5 dBm available from a 50 ohm
source (119.2 mV peak EMF, 59.6 mV at a matched pin); the RF_OUT node by the same tone (same
phase) through a 50 ohm source with the 50 ohm mixer as load. Gain is referred to the loop's own
target, as the trim bench's code_error_lsb is: the ratio of RF_OUT's to REF_IN's pin amplitude,
r = 20 log(Vrf/Vref), stands for G - 15.5 dB. The designed trip is r = shift_db, det_pair's
delta (-0.12 dB); offset_db is the trip's r less shift_db, so the REF termination's tolerance is
not in it (it is in the gain row). In one run and one mismatch draw:

1. Strobed trip, the RF off: a bench current into deta moves it against detb, the clock
   running as skarn_core gives it (L_CLK through the kit OR gate). Each run holds the current
   at ipre until 10.5 ns (the first strobe decides on that side), then steps it to itry; the
   strobe at 30 ns decides (19.5 ns after the step), read at the kit buffer 8 ns later.
   Bisection on itry from below (ipre = -6 uA: 9 steps from -6 to +6 uA, after a run at +6 uA
   that must decide high) and then from above (ipre = +6 uA, 5 steps within 0.5 uA of the
   first trip, after runs at both ends of that window); each side's trip is deta - detb
   averaged over the 5 ns before the strobe, between its last low and high runs; vc is the
   two sides' mean (memory would show as their difference, printed as comp_memory_mv, not as
   offset). No DC sweep through the latch. 17 transients of 38 ns.
2. Transient: RF at r near shift_db - 0.2 dB until 30 ns, then near shift_db + 0.2 dB. Each
   level's last 10 ns (58 carrier cycles) give deta - detb, the common mode and both pin
   amplitudes: the detector pair's transfer around the trip, and its slope in mV/dB.
3. The trip is where the detector's transfer meets the comparator's trip: r_trip = rm + (vc -
   vdm)/slope (rm, vdm: the midpoint of the two levels); offset_db = r_trip - shift_db =
   det_offset_db + comp_offset_db, with det_offset_db = rm - vdm/slope - shift_db and
   comp_offset_db = vc/slope. det_cm_v is the outputs' common mode at r_trip.

Checks: every measure is preset to a mark and read back; each end run must decide its own
side; the levels must lie 0.4 dB apart at the pins (within 0.05 dB),
the first one settled (two windows within 0.02 mV), and the slope between 2 and 10 mV/dB. On
any failure the deck prints an error and no figure. With pure tones at the pins this bench reads
the trip within 0.06 dB of delta (the crossings and the four corners, no mismatch: -0.03 to +0.06 dB); the closed
loop's trip lies 0.27 to 0.41 dB higher at tt, ss_hot and ff_cold and 0.67 to 0.76 dB higher
at ss_cold, where stage 2 compresses (the trim bench's trip_db less delta, attempts 1 to 3 in
the design failures below), which is why delta was sized on
the loop and not on this bench.

### Phase run (benches/phase.sp; `make phase`, outside CI)

Does the trim's decision depend on the two tones' relative phase, now that the detectors measure
against VSS while the REF termination returns to VSSR and RF_OUT's load to VSS2?

Circuit: the offset bench's (benches/detect.sp, shared by both decks): bias, det_pair,
comparator and the kit buffer as spice/skarn_lna.sp wires them, with the chip's four ground paths
(tb_ground, 50 pH and 0.02 ohm each) and 60 fF pads; REF_IN from the tester's 50 ohm source on the
board's ground; the RF_OUT node from a 50 ohm source into the 50 ohm mixer on VSS2. Stage 2 is
left out: the detectors see RF_OUT and REF_IN against VSS only, and VSS2 reaches VSS only at the
board, so what the mixer's return does to VSS2 enters only as RF_OUT's pin voltage, which the
run measures. Stage 2 puts RF-phase current into VSS only through Q2's collector-substrate
junction (2 x 9.5 fF at zero bias, the kit's cjcp for Nx = 10) and its feedback rppd's body,
beside the 10 fF wire estimate already on RF_OUT and DET_A's own 3 pF input path.

Method: both tones pure and rising over 2 ns (raised cosine); the RF level 0.4 dB apart about
the designed trip (shift_db -/+ 0.2 dB), moving at 30 to 32 ns on a raised cosine. A first run
sets the RF EMF's amplitude and phase so that the pins see the wanted ratio and phase; then four
runs at 0, 90, 180 and 270 degrees between the tones at the pins (fundamental phasors of both
pins against the board's ground over each level's last 10 ns, 58 cycles). Each run's trip is
found as in the offset bench (the comparator's strobed trip from the bench current, the
detector pair's transfer between the two levels): the RF_OUT-to-REF_IN pin ratio in dB at which
the comparator flips. Checks as the offset bench's (levels 0.4 dB apart within 0.05 dB, first
level settled within 0.02 mV, slope 2 to 10 mV/dB); on any failure no figure is printed.
trip_spread_db is the largest less the smallest trip, row phase_spread (at most 0.1 dB) in
signoff/ground/phase.toml.

Results (schematic, no mismatch; `make phase`, i.e. `signoff sim signoff/ground/phase.toml phase
--corner CORNER --schematic`, run on the commit that adds this bench; 4.0 minutes a corner on one
thread):

  | corner | pin phase (deg) | trip (dB) at 0 / 90 / 180 / 270 | spread (dB) |
  |---|---|---|---|
  | tt | 359.95, 90.35, 179.97, 269.56 | -0.142 / -0.154 / -0.087 / -0.085 | 0.069 |
  | ss_cold | 359.95, 90.37, 179.98, 269.57 | -0.111 / -0.109 / -0.051 / -0.063 | 0.061 |

Both meet 0.1 dB, with little to spare. The four points fit a + b cos(phi) + c sin(phi) (the sums
of opposite phases agree within 0.01 dB), whose peak to peak over every phase is 0.088 dB at tt
and 0.076 dB at ss_cold: the four points read up to 0.02 dB less than the worst pair of phases.
With the ground paths at 1 fH (a scratch copy of the tt run's deck with `alterparam lgnd =
1e-15` before the four runs; the pads stay) the trips are -0.139 / -0.174 / -0.138 / -0.121 dB,
spread 0.052 dB: most of the phase dependence is the detector pair's own (both sides share vcol,
vdet and ndet), a sine term of 0.026 dB; the 50 pH ground paths add a cosine term of 0.028 dB.

**On the extracted leaves, with the macro's supply decoupling** (`make phase` on commit 3e5dfa2,
whose benches/detect.sp held that decoupling as kit parts; the plain stand-in that replaced them
read the same offset within 0.0001 dB; the detection blocks extracted, the bias from
its netlist; about 5 minutes a corner on one thread, the machine shared): the first extracted
run, with a bare VDD in the bench, read a spread of 0.100 dB at tt (trips -0.142 / -0.157 /
-0.085 / -0.057 dB), missed by 0.0004 dB, and 0.091 dB at ss_cold. The bench then lacked what
the macro puts on its VDD pin: its own 4.1 pF decap and the stages' supply decaps behind their
6.8 ohm feeds, the impedance that the detectors' collector pulses meet. With them (a scratch copy
first, then benches/detect.sp, whose decaps a test matches against the stage cells'):

  | corner | pin phase (deg) | trip (dB) at 0 / 90 / 180 / 270 | spread (dB) |
  |---|---|---|---|
  | tt | 0.04, 89.70, 180.11, 270.66 | -0.143 / -0.153 / -0.135 / -0.094 | 0.059 |
  | ss_cold | 359.98, 89.68, 180.11, 270.70 | -0.109 / -0.103 / -0.102 / -0.105 | 0.007 |

## Benches and tools

What each bench, script and test does, as its file's title line leaves out (moved from the files' openings).

### skarn-lna: top-level Makefile. Run from the repository root. (Makefile)

```
  make rtl          the trim controller as a Verilator shared library for ngspice's
                    d_cosim: build/cosim/trim_sar_cosim.so, from rtl/ (lint first)
  make logic-test   the controller's directed test (Icarus), the d_cosim smoke deck, and the
                    controller benches (tests/logic/run_logic.sh: around the model, reset test)
  make layout       the drawn core: build/layout/CELL.gds for each drawn block (layout/core.py)
  make crossings    outside CI: each block's shortest bench once at the four crossings of the
                    specification's ranges (signoff/crossings/skarn_lna.toml); the figures
                    and every row's verdict go to build/crossings/summary.txt
  make picture      docs/core_layout.png, generated from build/layout/core.gds (layout/picture.py)
  make kit-rules    the project's measure of the kit rules LU.b and wide-metal spacing on the
                    drawn GDS (layout/kit_rules.py)
  make flow         the trim controller through the kit's stock OpenROAD flow in build/flow
                    (flow/run.sh, as the signoff bench flow runs it), printing
                    route_violations, setup_slack_ns and hold_slack_ns
  make flow-picture docs/controller_layout.png, generated from the flow's 6_final.gds
                    (flow/picture.py; runs make flow first)
  make phase        outside CI: the comparator's trip with the RF tone at 0, 90, 180 and 270
                    degrees against REF_IN's (benches/phase.sp, signoff/ground/phase.toml), on
                    the schematic, at PHASE_CORNERS (tt ss_cold); logs in build/phase/
  make trim         the main job: the closed trim loop at typical (signoff sim, bench trim),
                    printing the code and the gain before and after trim
  make test         what CI runs: the measurement tests, the logic test, then signoff run
                    whole on each configuration in signoff/, and the pending list
  make clean        remove the build products in CLEAN_DIRS

Build products go under build/ and are never committed.
```

### power: supply power of skarn_lna with the trim idle, from a transient (benches/power.sp)

```
Mission mode as the controller holds it: TRIM_EN = 0, FUSE = 1000 (midcode) on the pins,
the controller's outputs L_CODE = 1000, L_DETEN = L_DONE = L_FAIL = 0 (through 1 kOhm), and
the clock running: CLK at 50 MHz from a 100-ohm source with 100 ps edges. RF_IN and REF_IN
idle (50 ohm), RF_OUT loaded by 50 ohm. VDD from {vdd} through the fixture's supply path; the
fixture's IREF source has its own supply (vir) so vsup carries the macro's current alone.
A transient, not .op (a failed operating point would silently become a transient one).
After 300 ns of settling, means over 5 whole clock periods (300 to 400 ns):
  power_mw   = mean(V(VDD) * I(VDD pin)) + vdd * IREF: the reference current is charged to
               the macro too, as the chip draws it from VDD
  ic1_ma, ic2_ma  the stages' collector currents, as the currents of their load coils (the
               only DC paths to c1 and c2)
  gm1_ms, gm2_ms  the stages' gm = Ic/Vt at the junction temperature, taken as the run's
               temperature (read from a B source on `temper`, so the corner sets it)
  iref_ua, iref_pin_v, iref_headroom_v = V(VDD) - V(IREF)
```

### kit_rules: two SG13G2 kit rules measured on each top cell of the GDS files given. (layout/kit_rules.py)

```
LU.b (latch-up): every part of an N+ active area outside an n-well lies within 20 um of a
  substrate tie. As the kit's deck derives them: N+ area = Activ not covered by pSD or
  nSD:block, in the p-well (outside NWell and PWell:block); substrate tie = Activ under pSD
  in the same p-well. The figure is the farthest distance of any N+ point from a tie.
  (The deck itself passes an N+ polygon when any part of it is near a tie; this is stricter.)
Wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR): the space beside a line wider than W
  over a parallel run above R; the wide parts are found as the deck does (shrink by W/2,
  grow back). The figure is the number of violations and the worst space.

Usage: kit_rules.py FILE.gds ...   Exit 0 when every rule holds on every top cell; 1 on a
violation, a missing or unreadable file, or a file with no top cell.
```

### stage2_span: lna_stage2 alone, its gain at 5.8 GHz at codes 0 and 15 and the span between them (benches/stage2_span.sp)

```
The stage is fed as the macro feeds it: port 1 (50 ohm, standing for stage 1's collector node)
on c1, through the stage's own Cc; L2 (spice/coil.sp, 4 nH) from vdd to c2; port 2, the 50
ohm mixer, on rfout. VDD through the fixture's supply path. The base voltage vb2 comes from a
diode-connected npn13G2 Nx=1 replica at the stage's density (0.2 mA an emitter at 27 C, PTAT
so that gm = Ic/Vt holds, as the bias block's T1), its base fed
through 20 x 2 kOhm so that its base-current drop equals the one in the stage's 2 kOhm choke
(the bias block's ratioed resistor, R7); vb2 is held at RF ground by 20 pF (the bias block's
filter cap). The gates g0..g3 are driven from the code through 1 kOhm (the kit buffers' side).
Prints s21_code0_db and s21_code15_db (S21 at 5.8 GHz), span_db = their difference, every
code's S21 (s21_codeN_db) and the steps' least and largest (step_min_db, step_max_db), and
Q2's collector current ic2_ma at code 0 (the bias check).
```

### decide: the clocked comparator alone, its preamp's and latch's times for 0.2 mV beyond the trip after 20 mV the other way (benches/decide.sp)

```
pcmp comes from a kit PMOS diode (w=4u l=2u) carrying 10 uA, as the bias block feeds it;
det_en is held high by a logic source through 1 kohm, det_enb from the kit inverter. The
clock: a 50 MHz source through the kit buffer (L_CLK, as xbck) and the kit OR gate with det_enb
(as xgck in skarn_core); strobes (falling edges) at 10, 30, 50 ns. The inputs sit at the
detectors' common mode, 0.2 V, each through 1 kohm (the detector outputs' resistance; their
filter and the comparator's 1.4 pF input take part of the preamp's time, which the detectors'
own settling already counts: the bench errs long); inn is fixed, inp - inn = va until ts,
then vb. A decision counts when the kit buffer after the comparator is on its right side 8 ns
after the strobe (the latch row's limit). Every run is a short transient from its DC point.
1. Trip: inp - inn held, the first strobe read; bisection from -4 to +4 mV to 16 uV (11 runs).
2. Preamp: from 20 mV the other way to 0.2 mV beyond the trip, the step d before the strobe
   at 50 ns; bisection on d from 0 to 40 ns to 0.31 ns for the earliest strobe that decides
   right, rising and falling (9 runs each); preamp_ns is the larger. The run at d = 40 ns (the
   step at the first strobe, which decides the old side) gives latch_ns, the delay of the strobe
   that flips the decision from L_CLK's fall to the buffer's output at vdd/2, and kick_mv,
   inp - inn against its sources 0.1 ns before that strobe (the previous decision reset since).
   The run at d = 0 must decide wrong.
3. Memory: +/-0.2 mV about the trip after +/-20 mV, 40 ns before the strobe, in all four
   orders (two are step 2's d = 40 ns runs, which must decide right); hysteresis counts the
   wrong ones.
decide_ns = preamp_ns + latch_ns. Rows (signoff/comparator.toml, S = 5, T = 20 ns, 30 ns of detector
settling): preamp at most (S - 2.5) T - 30 = 20 ns, latch at most T/2 - 2 = 8 ns, decide at
most (S - 2) T - 30 = 30 ns, hysteresis 0, kick at most 0.05 mV. 31 transients; any failed measure or check: no
figure.
```

### ripple: the decision's trip with 20 mV p-p square ripple at 10, 50 and 100 MHz against a quiet supply (benches/ripple.sp)

```
benches/detect.sp's decision path (bias, detectors, the clocked comparator on the gated clock,
the cmp buffer), its supply source in series with detect.sp's ripple node. One transient of
418 ns; the control pauses 7 ns after each of the first seven strobes to read L_CMP and set the
RF level for the next (stop, alter, resume).
1. Quiet trip: bisection of the RF level over lev0 +- 0.5 dB, seven strobes (10 to 130 ns); the
   first, 10 ns after the tones start, keeps 0.05 dB on its far side. Resolution +-0.0043 dB.
2. The level then sits at the quiet trip + b (b = 0.05 dB): strobes 7 and 8 quiet (8 is the
   reference), 9 to 20 under ripple: 100 MHz at phases 0, 3/4, 1/2, 1/4 of its period against
   CLK's fall, 50 MHz likewise, 10 MHz at 0, 1/4, 1/2, 3/4. Every one must decide 1.
3. Each ripple strobe's shift: -(e1 - e2 at the strobe, less strobe 8's) over the path's gain
   (e1 - e2 per dB, least squares over bisection strobes 1 to 6), plus the change of the pins'
   RF/REF ratio (rms over the 10 ns, 58 carrier cycles, before the strobe). The detectors'
   part likewise from deta - detb. Per frequency the largest of the four phases (signed);
   shift_worst_db the largest magnitude.
Any failed measure, unresolved or wrong decision, a trip outside the search, or a slope out of
range: no figure.
```

### stage1_match: lna_stage1 alone, its input match over the U-NII band from a 50 ohm source (benches/stage1_match.sp)

```
The stage is fed as the macro feeds it: port 1 (50 ohm) on rfin; L1 (spice/coil.sp, 0.7
nH) from vdd to c1; VDD through the fixture's supply path. Stage 2 is stood for by its input
impedance at c1 at midcode, 0.47 pF in series with a 29 ohm port (stage 2's schematic, .sp
at 5.8 GHz, tt: 29 - j59 ohm), R9's condition for Rf1. The base voltage vb1 comes from a
diode-connected npn13G2 Nx=1 replica at the stage's density (0.2 mA an emitter at 27 C, PTAT
so that gm = Ic/Vt holds, as the bias block's T1), its base fed
through 20 x 2 kOhm so that its base-current drop equals the one in the stage's 2 kOhm choke
(the bias block's ratioed resistor, R7); vb1 is held at RF ground by 20 pF (the bias block's
filter cap). Prints s11_db (worst over 5.725 to 5.825 GHz), s11_5g8_db (at 5.8 GHz) and Q1's
collector current ic1_ma (the bias check).
```

### bias_step: stability of the bias block's loop (QR, follower MPF, Cx), from a supply step (benches/bias_step.sp)

```
The bias block drives its two loads, stage 1 and stage 2 (code 8) with their coils, RF ports
on 50 ohm, detectors off (det_en = 0). VDD comes through the fixture's supply path; IREF from
the fixture's PMOS source. At 1 us the supply steps by +20 mV (100 ps edge): through Rfeed
this is a current step into bn, the node that the loop holds, and through MP1 and MPK one
into x. A loop with little phase margin answers with ringing; the figure is the ratio of
the second excursion (opposite sign) to the first, each taken from the final level (the first
may be the step itself), on bn and on x, worst of the two:
  bias_ring_db = 20 log10(|second excursion| / |first|), floored at -100 dB (no reversal)
For a second-order loop, 45 degrees of phase margin gives -12.6 dB (damping 0.42).
  bias_kick_mv  first excursion of bn (mV), to show the step reached the loop
```

### tb_trim_sar: directed, self-checking test of rtl/trim_sar.sv (Icarus, iverilog -g2012). (tests/logic/tb_trim_sar.sv)

```
The comparator is modelled from a stated gain-per-code table: cmp = 1 when the gain at
the present code is above the target plus half a step (where delta + e was sized to put the
closed loop's decision, so that the search lands on the nearest code). The model answers wrongly (the
inverse decision) until det_en has been high for T_START and for T_SETTLE after each code
change, and gives 0 while det_en is low (comparator tail off): a controller that samples
one clock early ends on a wrong code. T_START and T_SETTLE sit 10 ns inside the windows
that the controller's W and S (13 and 5, read from it) and the two-flop cmp synchroniser leave
at 50 MHz (320 ns, 60 ns).

Prints one line per case and `failures = N`; exits non-zero on any failure.
```

### Controller bench (tests/logic/tb_trim_model.sv, tests/logic/tb_trim_reset.sv, tests/logic/run_logic.sh)

```
Signoff bench `logic` (rows logic_bench and logic_reset at tt): run_logic.sh compiles both
with iverilog -g2012 -Wall (a warning fails), runs them, and prints failures (the model
bench's failed checks plus the reset test's wrong known values) and unknown_outputs. It
exits non-zero on a failed compile or run and on a missing, repeated or unknown log line.

tb_trim_model: rtl/trim_sar.sv as it is (W = 13, S = 5) at 50 MHz, its code and det_en into
the real-number model, the model's cmp back (det_settle_ns after each change). The model's
parameters come from +params=FILE (tests/cases/model_tt.params); no plusarg, an unopened
file or the model's own load failure ends the run non-zero. Cases (130 searches):
  - the tester's condition (-30 and -14.5 dBm);
  - the trip placed (REF_IN's level, by bisection on the model's det_diff) 0.01 dB above and
    below every code and at 1/4, 1/2 and 3/4 of every step; 0.3 and 3 dB outside each end;
  - R5: REF missing (cmp 1 throughout), RF missing (cmp 0), cmp stuck at 0 and at 1;
  - TRIM_EN falling at 8 points (SETTLE, each bit, CHECK, after DONE) and after DONE with
    FAIL: outputs clear with no clock edge, code follows FUSE while low, a fresh search
    gives the same result; the clock stopped for 2 us at 8 points, high and low: no output
    moves, and the search ends right on its edge count;
  - FUSE through all 16 values in mission mode, clock running and stopped: code = FUSE at
    once, det_en, DONE and FAIL low, no search;
  - a chattering comparator (fixed seed): cmp random while |det_diff| < 0.2 mV, trip at each
    code k from 1 to 14, twice: the end code is k or k - 1, FAIL low, both ends occur.
Each search checks DONE on edge 3 + W + 5 S (the 41st) after TRIM_EN's release (in that edge's time step),
det_en from edge 3 to DONE, FAIL only with DONE, the end code and FAIL, the codes it passes
through, and the outputs held 20 clocks after DONE.

Nearest-code rule: the target T is the model's own trip, the gain at which det_diff crosses
zero. The search must return r, the highest code whose det_diff is at or below zero (0000
when none), with FAIL when det_diff > 0 at 0000 or <= 0 at 1111; that is checked exactly,
with the SAR path of the model's decisions. Also checked: gain(r) <= T < gain(r + 1), so r is
the code nearest T when T lies in the lower half of r's step, the next one below it in the
upper half, and the lower code at exactly half a step. Where a pad puts T is the model's
business, not this bench's.

tb_trim_reset: five power-ups (TRIM_EN low from X with the clock stopped and running, tied
low from time 0, high from X with the clock running and stopped), each followed by mission
mode with every FUSE value and X, Z and a mix against cmp 0, 1, X and Z, the clock stopped and
running; searches with cmp at each level; TRIM_EN falling in each phase with cmp X; FUSE X
and Z during searches. Outputs are sampled 0.1 ns after each input change, at each falling
clock edge and 1 ps after each output change; every X or Z bit counts, except code passing
an X FUSE (while TRIM_EN is low and until the start edge, where code must equal FUSE bit for
bit: a fuse bank's output is a level in silicon, and an X there is an integration error the
integrator must see) and code and FAIL after a decision on an X cmp. After power-up with
TRIM_EN high nothing counts until TRIM_EN first falls (no reset; the count is printed).
```

### iip3: two-tone third-order intercept of skarn_lna at midcode, from a transient (benches/iip3.sp)

```
Two tones 10 MHz apart, 5.79 and 5.80 GHz, each -30 dBm available from RF_IN's 50-ohm source
(20 mV EMF each); RF_OUT loaded by 50 ohm; REF_IN idle; VDD through the fixture's supply
path; logic held as in mission mode at code 1000. After 20 ns of settling, 100 ns (a whole
number of cycles of every tone and product, all on a 10 MHz grid) are taken on a uniform
4 ps grid, and each tone's amplitude is fitted by correlation with cos and sin:
  A(f) = 2 sqrt(mean(v cos(2 pi f t))^2 + mean(v sin(2 pi f t))^2)
fundamentals at 5.79 and 5.80 GHz, IM3 at 5.78 and 5.81 GHz. With P the output powers into
50 ohm (dBm): iip3_dbm = Pin + (mean of the fundamentals' P - the larger IM3 P)/2.
Also prints gain_2t_db (fundamental output power minus Pin) and im3_dbc.
```

### comparator: the trim loop's clocked comparator (spice/comparator.sp) drawn from the kit's PCells. (layout/comparator.py)

```
Floorplan, bottom to top: the eight rppd halves (stage 1's loads A1 B1 B2 A2 at w = 6u, stage
2's the same at w = 3u), channel C0, the NMOS row (the latch's NMOS mirror-symmetric, xmr1 xml5 |
xml6 xmr2; the stage-2 pair in its s2 well), C1, the PMOS row in the vdd well (the tails; the
latch mirror-symmetric about its tail, xml3 xml1 xml0 xml2 xml4, the right half flipped), C2,
the input cross-quad (M2b M1b / M1a M2a, the top row mirrored) in the s1 well, C3, and the SR
stage (its PMOS in a vdd well, its NMOS beside).
Every device brings its gate, source and drain down (or up, when mirrored) on Metal2 stubs
to its channel, where each net has a Metal3 track (a name starting with '_' leaves a track
empty); a Metal4 trunk joins a net's tracks where they are shortest. The latch's pairs
(o1/o2, p1/p2, e1/e2) get tracks of equal length (MATCHED) and o2's C3 track a balancing
length (EXTRA). Ports are labelled on their Metal3 tracks; TRACKS gives the level above each
track's ends. draw(layout) returns the cell; run alone (klayout -zz -r), this writes
build/layout/comparator.gds.
```

### sparam: S-parameters of skarn_lna over the U-NII band at every trim code (benches/sparam.sp)

```
The whole macro from spice/skarn_lna.sp. RF_IN and RF_OUT are the two 50-ohm ports of the .sp
analysis; REF_IN's generator is idle (50 ohm to ground; the pin is terminated inside).
The logic side is held as the controller holds it in mission mode: L_CODE = the code under
test (also on FUSE), L_DETEN = L_DONE = L_FAIL = 0, each driven through 1 kOhm. CLK and
TRIM_EN are held low through 100 ohm. VDD comes through the fixture's supply path.
Prints (worst = highest over 5.725 to 5.825 GHz and over all 16 codes):
  s11_db, s22_db, s11_code0_db, s11_code15_db (worst over the band at that code),
  s21_codeN_db (S21 at 5.8 GHz, for each code N).
```

### stab: stability of skarn_lna from 0.1 to 20 GHz at every trim code (benches/stab.sp)

```
The whole macro from spice/skarn_lna.sp, set up as in the sparam bench (50-ohm ports on RF_IN
and RF_OUT, REF_IN's generator idle, logic held as in mission mode, VDD through the fixture's
supply path, whose 1 nH bond wire is part of what must stay stable). From the two-port
S-parameters, 40 points a decade from 0.1 to 20 GHz:
  K  = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|),  D = S11 S22 - S12 S21
  mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)   (mu > 1 alone is unconditional)
Prints k_min and mu_min (lowest over the sweep and over all 16 codes) and k_codeN at the
fixture's ground path (lgnd, 50 pH on each ground pin); then the same sweep with
`alterparam lgnd = 100p` (0.1 nH on each ground pin, the stability margin): k_ground_min,
mu_ground_min and k_ground_codeN.
```

### psrr: supply rejection of skarn_lna at every trim code (benches/psrr.sp)

```
PSRR = S21 at 5.8 GHz (dB) minus the VDD-to-RF_OUT gain (dB), worst over 1 to 200 MHz, at
each code; the bench prints the worst over all 16 codes, psrr_db, and the code where it is,
psrr_worst_code, plus psrr_codeN_db. The AC source drives the VDD pin itself (no bond wire:
the worst case for this path). RF_IN and RF_OUT are 50-ohm ports (RF_IN's idle during the
supply sweep, RF_OUT's a 50-ohm load then); REF_IN's generator is idle (50 ohm). The logic is
held as in mission mode. The VDD-to-RF_OUT gain is V(RF_OUT)/V(VDD) with RF_OUT loaded by the
port's 50 ohm.
Into a high-impedance load: the same deck then opens the 50-ohm port (a bench resistor of
1e12 ohm in series with it) and puts RF_OUT on 500 ohm || 0.2 pF to VSS2, and prints
psrr_hiz_db (worst over codes and 1 to 200 MHz, psrr_hiz_worst_code, psrr_hiz_codeN_db):
the 5.8 GHz gain into that load, 20 log(|V(RF_OUT)| / (EMF/2)) from the 50-ohm source
(gain_hiz_codeN_db; S21 itself when the load is 50 ohm), minus the VDD-to-RF_OUT gain into
the same load. The signal and the supply's leak are compared at the one load they share. In
the 50-ohm state the switch is 1 uohm in series with the port: psrr_db is unchanged (43.9737 dB
at ss_cold before and after).
```

### strong: -10 dBm at 5.8 GHz into RF_IN, base currents, peak Vcb and Vce, gain recovery (benches/strong.sp)

```
The stages, bias and coils (benches/stages.sp: supply through the fixture's path, the four
ground paths and pads of tb_chip, RF_OUT on 50 ohm to VSS2, detectors off), code 15. A 50-ohm
source carries a 5 mV peak probe (-42 dBm) throughout and a 200 mV peak tone (-10 dBm
available) from 60 to 360 ns; a second source of opposite sign starting 300 ns (1740 periods)
later cancels the tone exactly. 0 V sources between the bias block's vb1/vb2 and the stages'
base feeds carry only the base currents. Transient at 8 ps to 1.38 us. Prints:
  ib1_ua, ib2_ua      mean base currents over the tone's last 100 ns (after the coupling
                      caps' 13 ns and the bias RC's 80 ns); ib1_dc_ua, ib2_dc_ua before it
  vcb1_peak_v, ...    peak of c1 - xs1.b and c2 - xs2.b over the run
  vce1_peak_v, ...    peak of c1 - VSS1 and c2 - VSS2
  gain_recovery_db    20 log of the probe's output amplitude (I/Q integrals over 116
                      periods) from 1.36 to 1.38 us against 30 to 50 ns
  gain_probe_db       the probe's gain before the tone
Each measure starts from a sentinel that it must overwrite; a failed one, or a transient that
stops short, ends the deck with exit 1.
Code 15: .ac of this netlist at 5.8 GHz, c2's swing per volt of EMF 5.16 at code 15 against
2.85 at code 0 (ss_cold; 6.36 and 2.88 at ff_cold), Q2's Vcb 6.16 against 3.66; c1's within
5 % over the codes.
```

### p1db: input 1 dB compression point at 5.8 GHz (benches/p1db.sp; `make p1db`, outside CI)

```
The netlist of the strong bench (benches/stages.sp) at code 8; one transient at 8 ps with the
available power stepped every 200 ns (1160 periods, the phase kept): -40, -30, -25, -22, -20,
-18, -16, -14, -12, -10 dBm. The gain at each step, 2 |V(RF_OUT)| / |EMF| at the fundamental
over the step's last 20 ns, is printed as gain_at_<P>dbm_db; p1db_in_dbm is the input power,
interpolated between the two steps that straddle it, where the gain is 1 dB below the gain
at -40 dBm (gain_small_db). Run by signoff/extra/skarn_lna.toml (the project's configuration
with this bench), which CI does not run.
```

### smoke_cosim: the Verilated trim controller (build/cosim/trim_sar_cosim.so) inside ngspice (tests/logic/smoke_cosim.sp)

```
through d_cosim, between adc_bridge and dac_bridge. Run from the repository root
(`make logic-test`, after `make rtl`).

CLK 50 MHz, FUSE = 0101, TRIM_EN rising at 30 ns, cmp = 1 throughout (as with REF_IN
missing). Checks: code = FUSE = 0101 and det_en = done = fail = 0 before TRIM_EN rises;
det_en = 1 mid-search; at the end code = 0000, fail = done = 1, det_en = 0; DONE rises on
the 59th clock edge after TRIM_EN (the edge at 1205 ns). Exits non-zero on any miss.
```

### harness: the macro in mission mode, as the decks share it. (benches/harness.sp)

```
The deck defines the supply (node VDD), IREF, RF_IN, RF_OUT and REF_IN, and the clock
source vclk on node nclk; this file holds the rest. The code under test is .param code
(alterparam code = N, then reset, in a sweep): on the FUSE pins and on the controller's
outputs, as the controller holds them with TRIM_EN = 0 (L_CODE = FUSE, L_DETEN = L_DONE =
L_FAIL = 0). Pins from the tester come through 100 ohm, the controller's outputs through
1 kOhm; the macro's logic-side outputs carry small loads.
```

### det_cm: det_pair alone, its outputs' common mode with equal 60 mV peak inputs at 5.8 GHz (benches/det_cm.sp)

```
The bias comes from bench parts standing for the bias block's detector outputs (R6): vdet is
the Vbe of a replica npn13G2 Nx=1 unit at 5 uA plus 0.2 V, ndet the gate of an NMOS master
w=2u l=2u at 10 uA. REF_IN is driven from a 50 ohm source (det_pair terminates it), RF_OUT
from a 50 ohm source into the 50 ohm mixer, the same tone and phase: about 60 mV peak at each
pin, the trim condition. det_cm_v is (deta + detb)/2 over 90 to 100 ns; the deck prints it
only when 80 to 90 ns agree within 0.5 mV (settled), else an error and no figure.
```

### ring: ringing of skarn_lna after a kick at RF_IN, at every trim code (benches/ring.sp)

```
A short kick from RF_IN's 50-ohm source (a 20 mV, 30 ps pulse with 10 ps edges, at 1 ns),
RF_OUT loaded by 50 ohm, REF_IN's generator idle, VDD through the fixture's supply path, logic
held as in mission mode. decay = 20 log10(max |V(RF_OUT)| from 20 to 40 ns after the kick /
max |V(RF_OUT)| in the first 20 ns), at each code; prints the worst (highest) over all 16
codes, decay_db, and decay_codeN_db.
```

### Bench fixture shared by the decks: what the receiver chip and the tester put around the macro. (benches/fixture.sp)

```
These are bench parts, not parts of the IP.

tb_iref: the receiver's bias reference. An ideal 100 uA is mirrored 1:1 by a kit PMOS pair
on VDD, so the IREF pin is fed as the chip would feed it: a PMOS source that needs its own
headroom below VDD. At ss and -40 C it gives 97 uA at 0.6 V across it and 93 uA at 0.3 V (a
one-device sweep of this pair), so the pin must sit well below VDD.
```

### Trim bench (a signoff command bench; hand-written). (benches/trim.py)

```
At one corner (and, under signoff, one mismatch sample) it runs:
 1. the closed trim loop: the whole macro (spice/skarn_lna.sp on the cells that signoff
    netlists) in a transient, with the controller rtl/trim_sar.sv through d_cosim
    (Verilator, built by `make rtl`), the tester's tones on RF_IN (-30 dBm) and REF_IN
    (15.5 dB higher, one generator), CLK at 50 MHz with real edges, TRIM_EN rising;
    it reads the code reached, DONE, FAIL, the time to DONE and the REF_IN amplitude;
 2. .sp at 5.8 GHz at every code in the trim condition (detectors on, REF generator on
    its port), for the loop's own target: the code whose RF_OUT amplitude is nearest the
    REF_IN amplitude that the loop run measured;
 3. .sp at every code in mission mode (detectors off, REF_IN open): the gain per code, the
    gain at the reached code and at midcode (gain before trim);
 4. a code held away from the trim condition: .sp in the trim condition at this corner's
    process with 27 C and 1.2 V gives the code nearest the target there (the loop can fuse
    the code under it); the gain at this corner with that code is held_gain_db.
It prints NAME = NUMBER lines and exits non-zero when any simulation or measure fails.
Run by hand: `make trim` (the closed loop at typical through signoff sim).
```

### Measurements of the trim bench, as plain functions (hand-written; tested in tests/test_measure.py). (benches/measure.py)

```
The trim bench runs ngspice and hands the numbers that ngspice printed to these functions:
the reached code from the closed loop, the REF_IN amplitude that the same run measured, and
S21 at 5.8 GHz for every code. Every function refuses input that it cannot read, rather than
returning a zero or a guess.
```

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
- **The outputs stayed X with TRIM_EN tied low** (Icarus): a TRIM_EN that is 0 from time 0
  never makes a falling edge, so the flops kept X until the first clock edge, and with the
  clock stopped code, det_en, DONE and FAIL stayed X (reset test: 513 unknown output bits, all
  in that power-up). In silicon the asynchronous reset is a level and the function was right.
  Fix: the outputs are gated by TRIM_EN as well (code = FUSE and the rest 0 while it is low).
- **Icarus 13.0 failed an assertion in elaboration** (elaborate.cc) on a queue passed as a task's
  output argument, and printed "function argument t type=8?!" for a queue passed as a function's
  input while exiting 0. Fix: the controller bench keeps its queues in module scope.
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
- **K below 1 at code 15 with the split ground** (stab bench, schematic, on commit 97c0731):
  k_min 1.104 at tt and 0.951 at ff_cold at the fixture's 50 pH; k_ground_min (0.1 nH on each
  ground pin) 0.972 at tt and 0.905 at ff_cold, K falling with the code at both (mu_ground_min
  0.991 at tt). Cause: the schematic leaves, without the drawn wiring's capacitance, at the
  highest-gain code. Fix: none needed on the drawn core: the rows are judged extracted, where K
  is at least 2.06 and k_ground at least 1.41 with the re-sized law (CI run of commit e6f0b2c).
- **Phase bench, first cut: the first level never settled** (deta - detb drifting 0.4 mV in
  10 ns, slope 2.7 mV/dB against 4.2). Cause: the RF tone started (and changed level) at a phase
  other than its zero crossing, a step on DET_A's 3 pF input cap that decays with the 5 kohm feed
  (16 ns); the offset bench escapes it because both tones start together at zero and its level
  moves at a zero crossing (30 ns, 174 cycles). Fix: both tones rise over 2 ns and the level moves
  over 2 ns, on raised cosines.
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
- lna_stage1 and lna_stage2: the HBT pair's emitters straight down onto an emitter plane (vss1,
  vss2; 0.012 ohm each), decaps and C1x on the plane, Rf2's rows on a stacked f0 plane, the
  switches on a c2 column with a TopMetal1 spine. Metal straps of the paths that matter (D7) are under 0.1 ohm (Rf2 bands
  0.004 to 0.076, source combs 0.009 to 0.058, Rf1 0.011 and 0.012 ohm) but for the LSB
  switch's single drain finger end (0.124 ohm, 0.006 % of its 2172 ohm branch); the via stacks
  are not (stage 2's c2 stacks 0.41 to 1.84 ohm, Rf1's f1 side 0.50 ohm), traded against
  capacitance: a 10 um c2 column with 0.1 to 0.2 ohm of vias cost 1 dB of range. Only
  capacitance is extracted, so none of this is simulated.
- Split grounds drawn (design review G1, P1): signoff's extraction shorts any two grounds that
  both tap the substrate, and the stages' ptap1 ties had vias up to the emitter plane. Now the
  ties under each stage's pair are joined by their own Metal1 strip under the plane, with no
  via to it, and labelled vss at the cell's left edge (the substrate: ties and every device's
  substrate pin); the emitter plane, the decaps' and C1x's bottom plates are vss1 (lna_stage1)
  and vss2 (lna_stage2). det_pair's REF termination returns on its own pin, vssr, a Metal1 and
  Metal2 strip as wide as its head, 8.9 um long (0.044 ohm, printed by the script) and clear of
  the vss strip; everything else in det_pair stays on vss; the comparator is unchanged. The
  ties did not move: LU.b 2.10 um in each stage, 5.13 um in det_pair, 11.56 um in the
  comparator (`make kit-rules`, all rules pass). Extracted by Magic in the runs below, the
  stages' HBTs read `c1 b vss1 vss` and `c2 b vss2 vss`, xrterm `refin vssr vss`.
  Runs on the extracted layouts, 2026-12-24, `signoff run -j 1 signoff/CELL.toml`, each
  SIGNOFF PASS (DRC zero, LVS matched): lna_stage1 stage1_s11 -10.77 dB worst (ss_hot; -15.82 at
  best), 27,468 um^2, 336 fF of wiring; lna_stage2 stage2_span 4.74 to 6.82 dB (worst ss_hot),
  33,967 um^2, 484 fF; det_pair det_cm 0.206 to 0.215 V (worst ff_cold), 28,186 um^2, 730 fF,
  its planted layout fault (tests/faults/det_pair_cin_swapped.patch) failing LVS as it should;
  comparator decide 83.8 to 124.9 ns (worst ss_hot), 6,439 um^2, 375 fF.
  `signoff extract signoff/skarn_lna.toml lna_stage1 lna_stage2 det_pair comparator` wrote the
  four netlists with the new ports.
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

## Crossings (`make crossings`, outside CI)

Each block's shortest bench once at each crossing of the specification's ranges, on the drawn
blocks' extracted netlists (bias, coils and kit buffers from their SPICE netlists): the stages
by the sparam bench, the bias by the power bench, the detector pair and comparator by the
offset bench without mismatch (`--samples 0`). Corners are in signoff/crossings/skarn_lna.toml.
Figures from `make crossings` on 2026-12-24 (build/crossings/summary.txt), with the REF-side
shunt (delta -0.12 dB) and Cc 0.45 pF; every run gave its figures.

| corner | gain code 0 / 8 / 15 (dB) | steps (dB) | S11 (dB) | S22 (dB) | power (mW) | gm1 / gm2 (mS) | IREF headroom (V) | offset, no mismatch (dB) | det_cm (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv (ss, 1.32 V, -40 C, wcs passives and HBT) | 13.61 / 16.54 / 19.00 | 0.30 to 0.40 | -10.08 | -3.94 | 9.08 | 159.6 / 158.5 | 0.776 | +0.017 | 0.244 |
| ff_hot_lv (ff, 1.08 V, 85 C, bcs passives and HBT) | 12.27 / 15.63 / 18.98 | 0.38 to 0.50 | -20.45 | -2.96 | 10.69 | 152.0 / 151.4 | 0.564 | -0.028 | 0.207 |
| tt_bcs (tt, 1.2 V, 27 C, bcs passives) | 11.77 / 15.09 / 18.35 | 0.38 to 0.48 | -19.02 | -3.01 | 10.11 | 153.0 / 152.3 | 0.669 | -0.006 | 0.205 |
| tt_wcs (tt, 1.2 V, 27 C, wcs passives) | 14.21 / 17.18 / 19.70 | 0.31 to 0.43 | -10.28 | -3.87 | 10.35 | 157.2 / 156.4 | 0.669 | +0.002 | 0.245 |

Every row that these benches judge is met at every crossing (s11 at most -8 dB, power at most 16
mW, gm1 and gm2 131.5 to 177.9 mS, iref_headroom at least 0.35 V, det_cm 0.15 to 0.25 V); the
stretch row s22 (at most -10 dB) is missed at each, as at the four corners. Nothing was mended.
The trim loop itself (13 to 15 minutes a corner) was not run at the crossings.

## The closed loop on the drawn core (C4; trim bench, `signoff sim ... trim` and `signoff run`)

- **The trim bench's transient stopped at the edge that sets det_en and the first code** (tt
  and ss_hot, "timestep too small" at 65 ns, trouble at the reference HBT QR's internal
  collector node) in the first whole run on the drawn core, 2026-12-24; ss_cold and ff_cold
  ran. A 100 ns piece of the same deck passed with method gear, with reltol 1e-4, with a 5 ps
  maximum step, or with chgtol 1e-16; not with itl4 = 100 alone nor with xmu 0.45. Gear damps
  the 5.8 GHz tanks (it would bias RF_OUT against REF_IN), reltol 1e-4 took 56 % more points.
  chgtol 1e-16 over the whole run made the loop 70 to 90 % slower (23 to 32 minutes a corner,
  attempts 2 and 3 below); the bench now holds it only around det_en's two edges (to 25 ns
  after the rise, from 15 ns before the fall, with ngspice's stop and resume), at the default
  elsewhere: 13.4 to 15.1 minutes a corner in CI. QR runs at
  Vce near 0.38 V (its collector is the follower's gate, one PMOS Vgs below bn), near
  quasi-saturation; not changed.
- **The loop's systematic error e against the .sp target.** Attempt 1 (that first run, and
  `signoff sim ... trim` at tt and ss_hot; shift delta = +0.17 dB from a 62 fF shunt on the RF
  side): trip_db 0.51 (tt), 0.58 (ss_hot), 0.93 (ss_cold), 0.49 dB (ff_cold); code error 0, 2, 2
  and 1 LSB (row function missed at ss_hot and ss_cold). compression_db (the .sp level less the
  transient's, at each decision) was 0.07, 0.22, 0.38 and -0.02 dB; the rest of e, about 0.32
  to 0.41 dB, is the detectors' zero against a pure tone (the offset bench reads the trip within
  0.06 dB of delta with pure tones at the pins). Scratch transients at ss_cold, code 10:
  RF_OUT against REF_IN falls 0.23 dB from -40 to -30 dBm with the detectors off too, and at
  1.2 V as at 1.08 V; L2 with a tenth of its series resistance (the rest of its loss in parallel, Q still 10) changed it by 0.02 dB; Q2's
  base swings +/-24 mV (about 1.2 Vt at -40 C) at the trim level. So the compression is stage
  2's own junction, where its loop gain is lowest (the wcs HBT), not the supply headroom.
- Attempt 2 (`signoff sim ... trim` at the four corners): the shunt moved to the REF side,
  43 fF, delta = -0.12 dB, so that delta + e at tt is 0.21 dB, half of tt's largest step
  (0.44). trip_db 0.21, 0.25, 0.55 and 0.14 dB; code error 0, 0, 1 and 0 LSB: row function met.
  ss_cold stays the narrow case: its trip lies above one step (0.27 to 0.38 dB), so 1 or 2 LSB
  depends on where its codes fall against the target. Removing the RF side's shunt unloaded
  RF_OUT: every code's gain rose 0.2 dB and spare_low fell to 1.785 dB at ff_cold (row 1.8).
- Attempt 3 (`make signoff`, 2026-12-24): Cc from 0.46 to 0.45 pF (17.5 to 17.3 um), about
  -0.1 dB at every code, for spare_low at ff_cold. trip_db 0.21, 0.27, 0.55 and 0.15 dB; code
  error 0, 0, 1 and 1 LSB; spare_low 1.92, 2.53, 2.42 and 1.89 dB; spare_high 4.09, 2.23, 2.62
  and 5.20 dB (tt, ss_hot, ss_cold, ff_cold): every row of the trim bench met.

## Controller flow (flow/; `make flow`, the signoff bench flow)

flow/run.sh takes rtl/trim_sar.sv as it stands (its own W and S; Yosys' read_slang) through the
kit's stock OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2, `make finish` and `make drc`)
in a build folder (build/flow, or $SIGNOFF_DIR/orfs under signoff; nothing under /opt), then
times the routed design in openroad with one Liberty corner loaded at a time (flow/report.tcl:
6_final.odb, the flow's 6_final.spef from OpenRCX, the SDC read with the tree built, 5 % derate
early and late on cells and nets). What flow/config.mk and the run-time hooks set, after `signoff
help closing`:

- Clock 10 ns (twice the 50 MHz in use); CORNERS = slow fast with SLOW_LIB_FILES and
  FAST_LIB_FILES taken from $PDK_ROOT's sg13g2_stdcell (1.08 V 125 C, 1.32 V -40 C), the views
  that the timing reads: the platform's own copies are an older release (0.1.3 against 0.1.4,
  other capacitance ranges and footprints).
- SETUP_SLACK_MARGIN and HOLD_SLACK_MARGIN 0.1 ns; SKIP_CTS_REPAIR_TIMING = 1 with a POST_CTS_TCL
  that sets ::clock_tree_built, sources the SDC again (under TRIM_SAR_SDC, as SDC_FILE is unset
  by then), repairs and legalises, so that the port delays count from the built tree.
- CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100 (Liberty's fanout limit of 8 binds the tree);
  MAKE_TRACKS at 0.48 um x 0.42 um on Metal1 to Metal5; FASTROUTE_TCL with a 0.3 layer
  adjustment; FILL_CELLS sg13g2_fill_1 and _2, no decaps; NUM_CORES = 2 for CI.
- Not used, as they don't apply to a block without macros, generated clocks, scan or SRAM:
  the macro, generated-clock, scan, antenna-diode and SRAM items.
- flow/trim_sar.sdc: cmp and trim_en are asynchronous (cmp passes the two-flop synchroniser,
  trim_en resets asynchronously and is released through the reset synchroniser), so each keeps
  only a 2 ns bound to its first flop (set_max_delay -ignore_clock_latency, no hold check);
  fuse is static in mission mode and is timed as an ordinary input (2 ns outside), which bounds
  the fuse-to-code multiplexer; the outputs go to the analog side, which samples nothing on clk,
  with a 2 ns budget outside. TRIM_EN low forces the outputs through gates (code = FUSE, the
  rest 0): that path from trim_en to the outputs has the outputs' own bound, a period less the
  2 ns outside; under the 2 ns bound meant for the first flops it missed by 1.03 ns. Port
  delays come from /opt/signoff/sdc.tcl's at_mean_arrival.
  Drivers sg13g2_buf_4, 10 fF loads, uncertainty 0.2 ns setup and 0.05 ns hold.
- route_violations sums detailed routing's DRC count (5_2_route.json), the kit's KLayout deck
  (sg13g2_minimal.lydrc) on 6_final.gds less its density and coverage rules, and check_antennas
  and wireless signal nets on 6_final.odb. The deck's 15 density items (Metal1 to 5, TopMetal,
  Activ and GatPoly over a 109 um die with no fill) are logged, not counted: the chip around the
  macro is filled. `make lvs` is not used (it fails as installed).

Figures from `signoff sim signoff/skarn_lna.toml flow --corner tt` (2026-12-24, the controller
with TRIM_EN gating its outputs, and the SDC's bound on that path; `make flow-picture` gave the
same figures): 127 instances before the gating (24 flops, 5 clock buffers), die 109 x 109 um;
route_violations 0 (detailed route 0, KLayout 0, antenna 0, unrouted 0); setup slack 1.176 ns at
slow and 1.658 at fast, hold slack 0.302 ns at slow and 0.095 at fast (fuse to code, the
combinational path through the output multiplexer). The flow takes about 70 s on two threads.
The README's table gives the figures of the last CI run.
docs/controller_layout.png is generated by flow/picture.py (`make flow-picture`); don't edit it.

- **The first timing script printed no slack**: OpenSTA's with_output_to_variable runs its
  body in its own scope and swallows errors, so `report_worst_slack -$side` inside a braced
  body failed silently and the parse stopped the script. Fix: the body is built with list, and
  a returned value is taken from the command's result (check_antennas).
- **The picture wrote Python bytecode into the kit**: with KLAYOUT_PATH, klayout loads the
  kit's PCell libraries, and in an empty environment (no PYTHONDONTWRITEBYTECODE) they left
  __pycache__ folders under $PDK_ROOT (removed). Fix: `make flow-picture` sets
  PYTHONDONTWRITEBYTECODE=1, as every klayout target of the Makefile now does.

## Real-number model (model/skarn_lna_model.sv; model bench, benches/model.py)

The model is the macro at 5.8 GHz as a few equations whose parameters come from block runs
at the same corner; it holds no whole-macro result. model/model_run.sv is its Icarus top in
the model bench (the model's figures at a corner, and trims around rtl/trim_sar.sv).

Gain: stage 1 is a Thevenin source at c1 (open-circuit voltage A1 per source EMF behind
50 ohm, output impedance Z1); stage 2 at code k is an input admittance Y2(k) at c1 and a
transfer T2(k) = V(RF_OUT)/V(c1) into the 50 ohm mixer and det_pair's RF input (det_en low):

    S21(k) = 2 A1 T2(k) / (1 + Z1 Y2(k))

Noise (Friis): F(k) = F1 + (F2(k) - 1)/Ga1, with Ga1 = |A1|^2 50 / Re(Z1) the available gain of
stage 1, F1 its noise factor from 50 ohm and F2(k) stage 2's from Z1 (T0 = 290 K, noiseless
source and mixer in the runs). Supply: V(RF_OUT) = Hs V(VDD pin). Detectors: each side's output
is det_v(a) = v0 + k a^2 / (1 + (a/asat)^2) of its pin amplitude a; RF_OUT's amplitude in the
trim is the mission-mode one times 10^(rf_trim_db/20); REF_IN's pin amplitude is the tester's
EMF over |1 + 50 (1/(r_term (1 + term_error)) + j w c_ref)|, and its detector sees it times
10^(ref_shift_db/20). cmp = det_en and det_v(RF) + det_offset_v - det_v(REF shifted) +
cmp_offset_v > 0, det_settle_ns after each change.

| parameter | block run (one ngspice run each, `set num_threads=1`) |
|---|---|
| a1, z1, f1, ga1 | stage 1 with L1, bias, supply through tb_supply: AC at 5.8 GHz with 1 V EMF behind 50 ohm and c1 open (A1), then 1 A into c1 with the EMF off (Z1); .noise at c1 (F1); Ga1 from A1 and Z1 |
| y2, t2, f2 per code | stage 2 with L2, det_pair on RF_OUT (det_en low), REF_IN on 50 ohm, fed at c1 from a source behind Z1 (a noiseless resistor and a reactance): Y2 = I/V(c1), T2; .noise at RF_OUT (F2) |
| hs | the RF path's blocks (both stages, coils, bias, det_pair) at code 8, VDD pin to RF_OUT, 1 to 200 MHz as psrr.sp sweeps; the largest coupling is kept (at 200 MHz at every corner) |
| det_v0, det_k, det_asat, ref_shift_db, r_term, c_ref, det_settle_ns | det_pair with the bias, comparator and kit buffer as in offset.sp, det_en high; both pins step together through 50, 55, 60, 65, 70 mV peak (REF_IN from the tester's 50 ohm source, the RF node through 50 ohm into the mixer); each level's last 10 ns gives the pin phasors and the outputs' means: the law fitted on DET_A, the shift as the mean dB offset of DET_B's points against it, the REF pin's admittance from EMF and pin phasors at 60 mV, the settling to 0.2 mV after each step |
| rf_trim_db | stage 2 at the code nearest the target, det_en high, fed from stage 1's Thevenin source for -30 dBm at RF_IN, REF_IN fed by the tester's tone: RF_OUT's amplitude (40 to 60 ns, two windows within 0.02 dB) against the cascade's mission-mode amplitude at that code. It is the detector's large-signal load and stage 2's compression: the loop's systematic error e of the trim bench |

Each stage's run has the other stage on the supply and the bias, off the signal path (stage 2's
input c1 held at AC ground; stage 1's output on a node of its own): see the design failure below.
The coils and wire loads are spice/skarn_lna.sp's own lines. At a corner other than tt the
blocks run twice: at the corner, and at its process with 27 C and 1.2 V (the tester).

The bench compares the model's gain at every code with the whole macro's (.sp at 5.8 GHz in
mission mode, as sparam.sp, on the extracted drawn blocks) and prints gain_error_db, the worst
|model - macro|. Its trim records: 1,000 fixed-seed trims (seed 1) of the model around
rtl/trim_sar.sv (its W and S, 50 MHz) with the tester's parameters, the fused code's gain then
taken from the corner's: REF termination +/-10 % (uniform), the detector pair and comparator's
offset normal with sigma 0.19 dB referred to gain (the offset bench, 30 mismatch samples at tt,
in CI on commit 1bf2883: mean +/- 3 sigma -0.576 .. +0.536 dB), the tester's REF-to-RF ratio
+/-0.2 dB (uniform), and the drift from 27 C, 1.2 V to the corner at the fused code. A trim
that ends with FAIL counts as outside 14 to 17 dB.

Figures (`signoff sim signoff/skarn_lna.toml model --corner C` on commit b104f9c, whose decks
are the same as the later ones', drawn blocks extracted, bias, coils and kit buffers from SPICE;
2026-12-24; run time on one thread, two corners at a time):

| corner | gain_error_db (code) | model gain code 0 / 15 (macro) | NF code 0, model / macro | rf_trim_db | ref_shift_db | r_term | trims: least .. greatest, sigma | outside 14 to 17 dB | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.030 (12) | 13.14 / 19.13 (13.13 / 19.15) | 2.81 / 2.81 | -0.32 | -0.104 | 48.7 ohm | 14.24 .. 15.83, 0.35 dB | 0 | 1.8 min |
| ss_hot | 0.039 (15) | 12.93 / 17.75 (12.95 / 17.71) | 3.52 / 3.52 | -0.31 (tester -0.34) | -0.112 | 52.8 ohm | 13.89 .. 15.63, 0.31 dB | 1 | 3.1 min |
| ss_cold | 0.033 (15) | 13.00 / 18.09 (13.01 / 18.05) | 2.56 / 2.56 | -0.37 (tester -0.34) | -0.113 | 52.7 ohm | 14.00 .. 15.79, 0.33 dB | 0 | 3.1 min |
| ff_cold | 0.070 (15) | 12.80 / 19.82 (12.79 / 19.89) | 2.15 / 2.15 | -0.32 (tester -0.30) | -0.097 | 44.7 ohm | 14.02 .. 16.23, 0.37 dB | 0 | 2.9 min |

The model meets its row (0.5 dB) and the architecture's budget (0.25 dB) at every corner. The
trim records miss their row at ss_hot by one trim of 1,000 (13.89 dB): the drift from 27 C,
1.2 V to ss_hot at the fused code (the stretch row drift, -0.69 dB there) on top of a low draw
of the termination, offset and tester together (attempt 1: recorded, not mended). The model's
trip (delta plus -rf_trim_db: 0.21 to 0.23 dB at the tester's condition) agrees with the trim
bench's trip_db at tt (0.21 dB).

- **The trims sat 0.45 dB below the window's centre** (trim_spread, attempt 2). The 1,000 trims
  spanned 14.24 to 15.83 dB at tt: 0.24 dB of margin below, 1.17 dB above. The target that the
  loop trims to was 15.07 dB at tt, not the plan's 15.5: REF_IN's pin carried 56.7 mV peak
  (trim bench at tt, ref_amp_mv, `.ci/run` of commit 7099a56) where a matched 50 ohm load
  takes 59.6 mV of the tester's -14.5 dBm,
  0.43 dB low. The model's fit of the REF pin gives the cause: the 50 ohm rppd (48.7 ohm at tt)
  has the detector's input beside it, c_ref = 0.29 pF through the 3 pF input cap into DET_B's
  bases, 94 ohm of reactance at 5.8 GHz; the pin's amplitude, the EMF times 2 |Z / (50 + Z)|,
  is then 0.954 of a matched load's. Fix: the termination resistor sized so that |2 Z / (50 +
  Z)| = 1 with that capacitance, that is |1 + 50 Y| = 2, or 2500 (G^2 + B^2) + 100 G = 3 for
  the pin's admittance Y = G + jB, which gives 1/G = 53.9 ohm with the fit's c_ref; rppd w = 10 um, l = 1.85 um (55.0 ohm at DC in a sweep at
  res_typ, 49.8 ohm at 1.65 um), drawn and netlisted together; REF_IN's return loss stays
  near -11 dB. The decision shift delta stays as it was: it acts on the detectors, not on the
  pin. det_pair's own configuration ends SIGNOFF PASS with it (DRC, LVS).
  Figures (`signoff sim signoff/skarn_lna.toml model --corner C` on the change before its
  commit, and the same figures in `.ci/run` on a clean clone of commit 2799dd4; drawn blocks
  extracted):

  | corner | r_term (fit) | target at the tester | trims: least .. greatest, sigma | codes | outside 14 to 17 dB | gain_error_db |
  |---|---|---|---|---|---|---|
  | tt | 53.6 ohm | 15.36 dB | 14.64 .. 16.26, 0.34 dB | 4 .. 8 | 0 | 0.030 |
  | ss_hot | 58.2 ohm | 15.59 dB | 14.57 .. 15.94, 0.31 dB | 5 .. 9 | 0 | 0.039 |
  | ss_cold | 58.0 ohm | 15.59 dB | 14.71 .. 16.13, 0.31 dB | 5 .. 9 | 0 | 0.033 |
  | ff_cold | 49.1 ohm | 15.07 dB | 14.45 .. 16.23, 0.36 dB | 4 .. 8 | 0 | 0.070 |

  The closed loop (`signoff sim ... trim` before the commit, and that CI run): tt reaches code
  6 (nearest 6), 15.44 dB against a target of 15.46 dB, REF_IN at 59.3 mV peak; ff_cold reaches
  5 (nearest 6), 14.88 dB against 15.07 dB. The least margin of the trims is now 0.45 dB
  (ff_cold, below) and 0.74 dB (tt, above); what is left off-centre is the termination's process
  spread (target 15.07 to 15.59 dB), not mended. trim_spread is met. The raised target costs
  spare_high at ss_hot: 1.87 dB (row 1.8; 2.25 dB before).

- **The cascade read 0.30 to 0.42 dB low at tt** (codes 0 to 15) in the first model bench, with
  stage 1's run alone on the supply. The joined RF path (both stages, coils, bias, det_pair;
  scratch deck, .sp) matched the macro within 0.002 dB, and the cascade of the same runs with
  stage 2 on the supply beside stage 1 came within 0.02 dB: Z1 moved from 36.1 - j6.9 to
  38.9 - j12.8 ohm. L1 returns stage 1's RF current through VDD, whose impedance at 5.8 GHz is
  the bond wire against both stages' decaps; with one stage's decaps the node differs. Fix: each
  stage's run has the other stage on the supply and the bias, off the signal path.

The planted fault of the model (tests/faults/det_pair_rterm_double_length.patch): det_pair's
REF termination drawn at twice its length, layout and netlist together, since the extracted
det_pair is what is simulated. Before the termination was resized (1.65 um drawn as 3.3 um), on
a patched copy with det_pair's layout rebuilt, `signoff sim ... model --corner tt` gave r_term
88.3 ohm, the target 16.98 dB (14.99 unpatched), the trims 16.26 to 17.94 dB, trim_outside 785;
gain_error_db stayed 0.030 dB, as the model and the macro carry the same slip. With the
termination at 1.85 um (drawn as 3.7 um), in signoff's own fault copy in `.ci/run` on commit
2799dd4 (det_pair's layout rebuilt by the fault's build, only trim_spread run): r_term 97.7 /
106.5 / 105.4 / 88.8 ohm and trim_outside 967 / 345 / 784 / 977 of 1,000 at tt / ss_hot /
ss_cold / ff_cold (the trims 16.3 to 18.3 dB); signoff counts the fault caught. It was listed
as open while trim_spread failed without it (attempt 1 above).

## Supply rejection into a high impedance, strong input, P1dB (schematic; `signoff sim ... --schematic`)

Runs of `signoff sim signoff/skarn_lna.toml psrr|strong --corner X --schematic` on the
commit after dc212d3 (every leaf from its SPICE netlist: the drawn leaves' layouts were not yet
split into the new ground pins, so no extracted run was made).

Supply rejection (psrr bench), worst over the codes (code 0 at every corner) and 1 to 200 MHz:

| corner | psrr_db, 50 ohm | psrr_hiz_db, 500 ohm ∥ 0.2 pF | gain into 500 ohm ∥ 0.2 pF, code 0 | psrr_hiz at code 15 |
|---|---|---|---|---|
| tt | 45.21 | 28.75 | 13.55 dB | 36.31 |
| ss_hot | 43.67 | 27.75 | 13.87 dB | 34.12 |
| ss_cold | 43.97 | 28.01 | 13.85 dB | 34.78 |
| ff_cold | 46.17 | 29.24 | 12.69 dB | 37.64 |

Into the high impedance the supply's path to RF_OUT rises by 16 to 17 dB (c2 follows VDD
through L2, and Cout into 500 ohm no longer divides it down as into 50 ohm) while the 5.8 GHz
gain rises by about 1 dB (code 0, tt: S21 12.51 dB, 13.55 dB into the high impedance). The
stretch row psrr_hiz (30 dB) is missed by up to 2.2 dB at code 0 (ss_hot); open, with no fix
made here (the stages' supply decoupling and c2's bias path are the circuit worker's).

Strong input (strong bench), -10 dBm available at 5.8 GHz for 300 ns, code 15:

| figure | ss_cold | ff_cold |
|---|---|---|
| Q1 mean base current, before / over the tone's last 100 ns | 3.44 / 8.10 uA | 1.06 / 2.50 uA |
| Q2 mean base current, before / over the tone's last 100 ns | 3.44 / 12.72 uA | 1.10 / 11.95 uA |
| peak Vcb, Q1 / Q2 | 0.71 / 0.98 V | 1.06 / 1.38 V |
| peak Vce, Q1 / Q2 | 1.51 / 1.53 V | 1.84 / 2.01 V |
| gain 1 us after the tone against before it | -0.005 dB | +0.001 dB |
| probe gain before the tone | 18.60 dB | 19.92 dB |
| run time, one thread (the machine shared) | 4.5 min | 6.0 min |

The base currents rise under drive (the junctions rectify; no reversal), so the bases stay fed
from the bias block; the peaks of Vcb and Vce fall within 15 ns of the tone's abrupt start
(61 to 74 ns at ss_cold, 65 to 71 ns at ff_cold), before the coupling caps settle. Peak Vcb is far below 5.1 V, the kit's vbc_max for
npn13G2 (models/sg13g2_hbt_mod.lib; the kit's process specification, a PDF, could not be read
here, so no BVcbo from it). Peak Vce reaches 2.0 V at ff_cold, above the model card's vce_max
(1.6 V) and BVceo-like figures for an open base: printed, not judged, as the bases return
through 6 kOhm and their mean current stays positive.

Input P1dB (`make p1db`: `signoff sim signoff/extra/skarn_lna.toml p1db --corner tt
--schematic`, 10.1 minutes on one thread), tt, code 8, the stages, bias and coils without the
detectors and kit buffers: gain 16.55 dB at -40 dBm, 16.41 at -30, 16.07 at -25, 15.68 at -22,
15.31 at -20, 14.86 at -18, 14.35 at -16, 13.81 at -14, 13.28 at -12 and 12.74 dB at -10 dBm;
**input P1dB -21.3 dBm**. Rerun on the drawn stages (extracted, after the ground re-sizing: `make p1db` on the commit that
isolates the stages' supplies): 17.28 dB at -40 dBm, 17.12 at -30, 16.02 at -20, 13.22 dB at -10
dBm; **input P1dB -21.4 dBm**. The compression is gradual (0.14 dB already at -30 dBm), so the figure
moves with the small-signal reference: against the gain at -30 dBm it would be -20.5 dBm.
The first run of this deck printed its gains and then failed: `compose pin values -40 -30 ...`
read the list as one expression (-40 - 30 ...), a scalar, so indexing pin failed and no P1dB
was printed; fix: the steps' powers set element by element after the transient.

## The chip's ground and pads: split ground pins, the stages' supplies isolated, the trim law re-sized

Every bench now feeds the macro through the fixture's ground paths (benches/fixture.sp, tb_chip:
50 pH and 0.02 ohm from each of VSS1, VSS2, VSSR and VSS to the board's ground, where the RF and
REF sources return) and pads (60 fF at RF_IN, RF_OUT and REF_IN to VSS1, VSS2 and VSSR); RF_OUT's
load returns to VSS2. The leaves' ports: stage 1 `vss1` (emitters, C1x, decap plates) and `vss`
(the substrate: taps, device substrate pins), stage 2 `vss2` and `vss`, det_pair `vssr` (the REF
termination's return) and `vss`; coils take `sub` for their winding capacitance.

**The range at 0, 50 and 100 pH, first** (`signoff sim signoff/ground/skarn_lna.toml range
--corner C --schematic` on the commit that split the grounds, before any re-sizing: schematic
leaves, Rb 260 ohm, Cc 0.45 pF, Rf1 370 ohm, L1 0.7 nH). Gain at 5.8 GHz, codes 0 and 15:

| corner | 0 pH | 50 pH | 100 pH | steps at 50 pH | S11 at 50 pH |
|---|---|---|---|---|---|
| tt | 13.41 to 20.52 | 13.04 to 19.44 | 11.89 to 17.86 | 0.35 to 0.50 | -14.6 |
| ss_hot | 13.31 to 19.24 | 12.97 to 18.30 | 11.51 to 16.76 | 0.31 to 0.45 | -10.0 |
| ss_cold | 13.35 to 19.57 | 13.02 to 18.60 | 11.57 to 17.00 | 0.33 to 0.44 | -10.0 |
| ff_cold | 12.95 to 21.02 | 12.48 to 19.83 | 11.55 to 18.19 | 0.39 to 0.60 | -26.4 |

The schematic is no guide to the drawn top codes: the review's extracted runs put ss_hot's code
15 at 16.57 dB, 1.7 dB under the schematic's 18.30 (the switch column's wiring: 80 fF on c2 and
52 fF on f0). The law was therefore sized on extracted netlists. Until the leaves' split drawing
landed, a stand-in served: the extracted netlists of commit fb0033d's drawing, its emitters and
MIM bottom plates moved onto vss1 and vss2 (and the termination's return onto vssr) by a scratch
script, sizes edited in place, run with `--schematic` through a scratch configuration (a
command bench that runs the trim bench's two .sp decks, the target from REF_IN's amplitude at
midcode). Where both were run the stand-in and the split drawing agreed within 0.06 dB (ss_hot,
spare_high 2.02 against 1.96 dB, smallest step 0.205 against 0.206 dB).

**Attempts at the law** (stand-in unless "extracted"; 50 pH; spare and steps in dB):

| attempt | change | result |
|---|---|---|
| 1 | as drawn (Cc 0.45 pF, Rb 260, LSB branch 2172 ohm) | ss_hot spare_high 1.15, ss_cold 1.50 (all spare_low at least 3.03): the level must rise by 0.65 to 1.07 dB |
| 2 | Cc 0.51 or 0.54 pF | ff_cold gains twice what ss_hot gains: ss_hot spare_high 1.67 when ff_cold spare_low is 2.01 |
| 3 | L2 3.4 or 4.6 nH | ss_hot's top within 0.07 dB: not a knob |
| 4 | Rb 300 or 330 ohm (branches kept), Cc up | code 0 rises with Rb (it is in parallel with every branch); ff_cold spare_low 1.77 |
| 5 | Rb 300 or 310 ohm, branches scaled so that code 0 stays, Cc 0.50 to 0.53 pF | ss_hot's top saturates near 17.5 dB whatever Rb: spare_high 1.96, top step 0.206 (extracted, Cc 0.53 pF) |
| 6 | the MSB switch halved | top +0.4 dB, but its Ron's spread then moves the 7-to-8 step to 0.75 dB at ff_cold: dropped |
| 7 | attempt 5 extracted at every corner | all four rows met (spare 1.96 to 5.00, steps 0.206 to 0.544) but S11 -7.95 dB at ss_hot, code 0: failed (below) |
| 8 | Rf1 290 ohm, L1 0.9 nH with C1x 0.87 pF, Cc 0.50 pF | extracted: spare 2.30 to 4.67, steps 0.228 to 0.546, S11 -11.49 dB, K 3.04; the model row failed (below) |
| 9 | each stage's supply isolated (6.8 ohm), Cc 0.45 pF, LSB branch 2100 ohm | stand-in: spare 2.10 (tt, low end) to 4.85, steps 0.245 to 0.537; extracted (CI run of commit e6f0b2c): spare 2.11 to 4.90, steps 0.246 to 0.536, S11 -12.1 dB, K 2.06, k_ground 1.41, NF 3.72 dB, model 0.30 dB, code error 0 at tt, ss_hot, ss_cold and 1 at ff_cold |

**S11 -7.95 dB at ss_hot** (attempt 7, extracted): Zin 72 - j46 ohm at code 0. Cause: the 50 pH
under Q1's emitter adds about wT Le to the input's real part, with the 60 fF pad beside it; the
larger Cc loads c1. Fix: Rf1 290 ohm (Rin = Rf1/(1 + |Av1|)) and a higher c1 tank impedance (L1
0.9 nH, Q = 10: 328 ohm; C1x 0.87 pF to keep it tuned), which lowers Rin = (Rf1 + ZL)/(1 + gm ZL)
while it raises stage 1's gain: Zin 70 - j26 ohm, S11 -11.5 dB. Stage 1's share of the noise
rises (Rf1's 4kT/Rf1 is 0.17 of the source's): NF 3.80 dB at ss_hot (extracted), against the row's
4.5 and the plan's 3.5 (pending).

**The model row failed: 0.501 dB at tt, code 15** (attempt 8). The model composes the stages at
c1 from block runs; it read 0.05 dB high at code 0 and 0.50 at code 15. With the ground paths at
1 fH (a scratch copy of the fixture) the same run read 0.049 dB, and the macro's code 15 rose
from 19.12 to 19.74 dB while the model moved 0.08 dB: the whole loss was coupling between the
stages that no block run holds. Cause: both stages' coils and decaps sat on the one VDD node, so
stage 2's tank current (c2, L2, VDD) returned partly through stage 1's decap, VSS1's and VSS2's
pins (about a third, from the decaps' 4 ohm each against the two pins' 1.8 ohm each at
5.8 GHz), feeding back into Q1's emitter. Fix (reviewed before it was built, docs/review.md,
I1 to I5): each stage's coil supply end and decaps on a node of its own (vl1, vl2), fed from VDD
through a 6.8 ohm rppd (27 mV at 4 mA), and a 4.1 pF decap on the VDD pin for what stays on it.
Scratch runs on the stand-in at tt: 5 ohm gave +0.60 dB at code 15 and +0.34 dB at code 0, S11
-18.6 against -17.4 dB; 10 ohm +0.77 dB at code 15. The model then read 0.26 dB at tt (extracted,
before the re-centring), the remaining fifth of the tank current still crossing through 2 x 6.8
ohm.

**K fell with the isolation**: 3.04 to 1.56 at ff_cold, code 15, at 50 pH (extracted, attempt 8
against attempt 9 before re-centring); with 0.1 nH on each pin 1.32 to 1.27. The coupling that the
isolation removed was negative feedback. The rows (K above 1, k_ground above 1) hold; the plan's
budget of K at least 2 at the condition does not (pending).

**A failed operating point printed a stale figure** (trim bench's .sp decks, a stand-in run with
L1 1.0 nH at ss_hot): "AC operating point failed" at code 5, then code 4's S21 printed again as
code 5's; the bench's log scan knew only errors, aborts, failed measures and time steps. Fix:
benches/trim.py's log_errors voids a log with a failed operating point (tests/test_trim_log.py);
the model bench runs through the same scan.

**The offset bench's tt run timed out in CI** (clean-clone `.ci/run` of commit c66a9cc, whose
benches/detect.sp held the VDD pin's decoupling as kit parts): the decision path's
transient took 158 s at tt on one thread alone against 75 s before, and more than its 3 minutes
while the trim corners shared the machine (row det_cm: no value at tt; the whole run 52
minutes). Cause: the six kit rppds of the stand-in (self-heating nodes), not the decoupling. Fix:
the stages' decaps and feeds stand in as plain parts with the stage cells' values (84 s, offset
at tt within 0.0001 dB of the kit parts' run; a test holds the values to the stage cells'); the
VDD pin's own decap stays the kit part; the bench's allowance 6 minutes; the strong bench listed
beside the trim bench so that it starts early. The VDD pin's 4.1 pF alone, with no damped decap
beside it, rang with the bond wire (Q about 50) and the phase deck did not finish in 10 minutes.

## The bias and the top drawn: skarn_core with its pins, straps and the detector taps at the pins

**The bias as its own leaf** (layout/bias.py, signoff/bias.toml; 356.6 x 177.4 um since its
mirrors were redrawn with fewer, wider fingers; 356.6 x 185.0 um as first drawn). Each MOS
finger is one PSP instance in the extraction, so the mirrors' fingers are as wide as the kit's
PMOS card keeps its current per width (below): 91 extracted MOS fingers against 136 as first
drawn. The L = 4 um PMOS mirrors (MP0, MPA, MPB, MPK, MP1) are 16 pieces in one mirror-symmetric
row (D K A D C D B D, then the same reversed), so the five share one centroid: MP0, MPA and MPB
2 x 2 x 10 um each, MPK 2 x 3 x 10.75 um, MP1 4 x 2 x (11.06 + 11.065) um for its 177 um on the
5 nm grid. The L = 1 um family (MPE, MPN, MPV) is one mirror-symmetric row in the same n-well
(V E V N V E V V, then reversed): MPE 4 x 2 x 10 um, MPN 2 x 2 x 10 um, MPV 10 x 2 x 11 um. MPF
(the follower, no matching) is 5 x 2 x 10 um. MN0, MN1 and MNE are drawn A B E B A (fingers of
10, 10 and 8 um). spice/bias.sp's ng follows the drawn finger counts; LVS merges the pieces. The
HBTs sit in two rows with a dummy at each end (D QR QB QA QB D, D QV1 .. QV10 D), dummies
shorted, which LVS drops (43 devices and 10 ports match). Cx, Cf1 and Cf2 are four MIM quarters
each (MIM.g allows 5625 um^2 a plate), bottom plates on one vss Metal5 plane. The vdd Metal5
plane over the PMOS rows and channel G is 22.75 um tall, notched round x's stack (0.825 ohm to
B's far end, the script's path report). The top's height follows the bias's: `make layout`
draws skarn_core 542 x 643.4 um with it (signoff/skarn_core.toml not run on it). Row `gm_stage` (bias alone, an npn13G2 Nx=20 on vb1
through the stage's 2 kOhm choke; `signoff run signoff/bias.toml` on this drawing, SIGNOFF PASS,
extracted): 156.2 mS at tt, 143.5 at ss_hot, 169.5 at ff_cold (131.5 to 177.9), against 156.2,
143.6 and 169.3 mS as first drawn. The bias loop with the extracted bias as first drawn
(bias_step, `signoff sim` through a scratch copy of the configuration): -22.7 dB at tt, -23.4
ss_hot, -20.5 ss_cold, -22.5 ff_cold, against -21.2, -21.7, -19.7 and -21.3 dB from the
schematic bias.

Failures met drawing the bias, each with its cause and fix:
- Cnt.g on the 0.13 um gates: the gate contact stuck out of a poly bar ending at the gate's
  edge; the bar now runs 0.15 um past the last contact's centre.
- V1 and M2 spacing: straps joining the PMOS array's two source buses overlapped both, so two
  via arrays overlapped; the straps now run only between the buses.
- M3.d: 0.29 um square Metal3 pads where row II's stubs turn were too small; 0.29 x 0.52 um.
- V3.a/b: the script's Metal4 column finder let a net share a column with itself; columns now
  keep 0.5 um from any Metal4.
- Off-grid Metal1, Metal2 and Via1 at half of a 5.375 or 4.915 um finger; snapped to 5 nm.
- TV1.d: 14 TopVia1 on the vss strap left 0.24 um of TopMetal1 at its end; 13, centred.
- LU.b (layout/kit_rules.py): the NMOS row's A E A group had no tie for 54 um (27.4 um from a
  tie against 20); ties placed around groups of at most two pieces.
- rb loaded by the routing: QR at one end of row I and Rcomp at the other end of row II put
  rb's track beside x for 320 um, 54.5 fF on rb (27 fF to x); behind Rcomp's 124 kOhm that pole
  would sit near the loop's 5 to 28 MHz crossover (spice/bias.sp places it above 100 MHz). The
  QR, QB, QA row moved under Rcomp; rb is now 6.7 fF (0.7 fF to x).
- The vdd rail of 2.9 um Metal5 measured 6.4 ohm to its far end; a 22.75 um plane (0.82 ohm),
  under the 30 um width that needs slits; row II's vss rail from 3.4 to 1.14 ohm.
- Wide fingers changed the PMOS card's current per width. A first redraw with fewer fingers
  (71 extracted, fingers up to 22 um: MPE and MPN 20 um, MPV 22 um, the L = 4 um mirrors 8.06
  to 11.065 um) moved gm_stage to 157.5, 144.4 and 171.5 mS (tt, ss_hot, ff_cold, extracted).
  Cause: the kit's PMOS card does not scale with the finger width beyond about 12 um. Against a
  10 um finger at equal VGS and VDS (scratch DC run, tt, 27 C), L = 1 um at MPE's 2.5 uA a
  finger: 1.009 at 8 um, 0.994 at 12, 0.944 at 16, 0.682 at 20, 0.497 at 22 um; L = 4 um: 0.995
  at 12, 0.909 at 22 um. Mirrors whose master and slaves had fingers of different widths (MPV 22
  against MPE 20 um: 0.73 of its ratio) drifted. The NMOS card rises with the finger width
  instead (0.910 at 5 um, 0.975 at 8 um against 10 um, L = 8 um). Fix: each mirror's master and
  slaves at one finger width, 10.0 to 11.065 um (within 0.3 % of each other on the PMOS card);
  MNE's 8 um against MN0's 10 um keeps the first drawing's ratio of 0.8 (4 and 5 um); the L = 4
  um mirrors in one row. 91 extracted fingers, gm_stage back within 0.2 mS of the first drawing.

**The top, skarn_core** (spice/skarn_core.sp, layout/skarn_core.py; 542 x 651 um as first drawn, 542 x 643.4 um with the bias's 91 fingers). The drawn
leaves, the two supply isolators (xri1, xri2), the VDD pin's decap (xdcv) and the 19 kit buffers
(one row, their own substrate and well ties on their rails), the straps, every port on the edge
or, for the coils, on its site's edge. The bottom row: stage 1 (mirrored top to bottom) with
RF_IN on the left edge straight onto Cin's plate and VSS1 off its emitter plane (8.4 um); the
stage gap with xdcv and the VDD pin on the bottom edge; stage 2 with VSS2 on the bottom edge
through its decaps' bottom plates; det_pair turned 90 degrees at the right edge, so its two
inputs face the right edge, where the pins are, bottom to top, RF_OUT, VSS, REF_IN, VSSR. DET_A's
input plate is at the RF_OUT pin and the REF termination with DET_B's plate at the REF_IN pin,
each through TopMetal1 24.1 um long and 17 um wide (0.026 ohm; 8 pH as a flat bar, 24 pH at the
upper bound of 1 pH/um); the script stops if the two routes differ or exceed 30 um. The coil
sites: L1 150 um square over stage 1, L2 250 um over stage 2 (terminals VL1, C1 and C2, VL2 on
their bottom edges), nothing drawn inside (the script stops otherwise); above them the comparator
(over det_pair), the bias turned so its pads face down, the buffers and the logic pins on the top
edge. c1 and c2 run on TopMetal1. Each coil's value in the level above absorbs its straps to the
site: L1 52 to 106 pH (C1 67.2 um, VL1 39.4 um), L2 44 to 85 pH (C2 68.7 um, VL2 16.5 um); the
spirals are to be drawn at 0.80 to 0.85 nH and 3.92 to 3.96 nH. Strap resistances are under 0.1
ohm each but VDD's run to xri2 (0.3 ohm in all, in series with its 6.8 ohm) and RF_OUT from Cout
to its pin (0.12 ohm, 0.2 % of the load); extraction carries capacitance only, so neither is in
any simulation. Extracted: 537 devices, 892 capacitors, 4.77 pF of wiring (c1 104 fF, c2 102
fF). Row `core_gain` (skarn_core with its coils and the fixture, code 8, `signoff run
signoff/skarn_core.toml`, extracted): 16.20 dB at tt, 15.78 at ss_hot, 15.92 at ff_cold.

Listing. In signoff/skarn_core.toml only skarn_core is listed: its LVS follows spice/skarn_core.sp's
`.include` lines for the leaves and takes the buffers from the kit, so the leaves' DRC and LVS
are not run again there. In signoff/skarn_lna.toml skarn_core is listed with its layout beside
the leaves (settled with `signoff validate` and a `signoff sim` of a stand-in core holding one
leaf, whose run's cells netlist held both skarn_core's flat extraction and the leaf's own): the
whole-macro benches (spice/skarn_lna.sp: skarn_core and the two coils) simulate the core's flat
extraction, and the benches on a few blocks (stages.sp, detect.sp, the model's block runs) the
leaves' own. The model's block runs take the top's strap capacitance from the core's extraction
(the net's capacitance in skarn_core less the leaves' own on its ports), in place of the
estimated wire loads, which went. The flat core renumbers its devices, so the noise bench's
groups assign each core device to a stage by its nets (the extraction names a stage's inner
nets xs1_*, xs2_*; the isolators and decaps by VL1, C1, VL2, C2).

What extraction cannot carry, bounded on scratch decks (the `signoff sim` run folders of
sparam at tt and stab at ff_cold on the extracted core, commit 2177ed1; ngspice by hand):

| case | tt, 50 pH: S21 codes 0 / 8 / 15 (dB) | tt: K min, code 15 | ff_cold, 50 pH: S21 0 / 15 | ff_cold, 0.1 nH: K min |
|---|---|---|---|---|
| as simulated | 12.87 / 16.20 / 19.06 | 2.86 | 12.18 / 19.65 | 1.30 |
| c1 between the stages 50 pH, RF_OUT from Cout to its pin 43 pH (flat-bar estimates) | 13.12 / 16.40 / 19.21 | 2.50 | 12.47 / 19.83 | - |
| the same at 1 pH/um: 91 and 150 pH | 13.52 / 16.73 / 19.44 | 2.10 | - | 1.40 |
| L1 and L2 coupled, k = +0.05 / -0.05 (sites 16 um apart) | 12.80 / 16.15 / 19.18; 12.93 / 16.22 / 18.89 | 2.74; 2.78 | - | 1.27; 1.32 |

The two series straps raise the gain at every code by 0.15 to 0.28 dB (flat-bar) or 0.4 to 0.67
dB (1 pH/um), which the closed loop trims out at the pin but which comes off the spare at the
low end; they stay in the pending list (`series_straps`) with these figures. The coils'
coupling moves the gain by at most 0.17 dB and K by 0.12.

Failures met drawing the top, each with its cause and fix:
- Overlapping via arrays: a stack drawn twice, or over a leaf's own vias, broke via size and
  space rules; one helper draws only the cuts, on boxes kept apart from each other and from the
  leaves' vias.
- Slits: Metal2 to Metal4 and TopMetal1 wider than 30 um need them (the VSS2 sheets, 73 and
  52 um; the VL1 strap, 30.5 um); strips of at most 24.5 um, 3 um apart, and VL1 at 28 um.
- Off-grid shapes at the buffers' pin centres and the VSS2 strips' widths; snapped to 5 nm.
- VDD shorted to vdet, ndet, pcmp and det_en: the VDD riser crossed the top channel's Metal4
  tracks on Metal4; Metal5 only above the coil site (found with a flattened metal-only probe).
- deta shorted to detb: deta's Metal3 riser ran through detb's TopMetal1-to-Metal3 landing;
  netgen named stage 2's gate nets as unmatched and pointed at the comparator's inputs. Pads
  placed clear of the other riser.
- M4.f: vdet's riser 0.5 um from the wide VDD band (0.6 needed); moved.
- TopMetal1 to MIM: the deta and detb lines stopped 0.4 um short of their filter plates; they
  now overlap the plates.
- A wrong coordinate for det_pair's far vss strip (134.5 for 140.5) gave a Metal1 via enclosure
  error.
- core_gain's deck indexed the single point of a one-point `.sp` (S_2_1[0], "indexing a
  scalar"); vecmax(db(...)).
- The first `.ci/run` of the drawn top (clean clone of commit 2d53c97) timed out: the trim bench
  at ss_cold and ff_cold (40 minutes), the model bench at three corners (10) and the strong bench
  (15). Cause: the drawn bias is extracted finger by finger, 117 PMOS and 19 NMOS in place of
  the schematic's 17 devices, most of them PSP models: a scratch run of the trim loop's first
  200 ns at ss_cold took 11.7 ms a timepoint (33,740 points, 395 s) against 7.4 ms (35,490
  points, 263 s) on the netlists of the run before the bias was drawn. Fix for now: the
  benches' time-outs raised (trim 75, model 30, strong 30 minutes); the trim time and the CI
  time stay in the pending list. Merging each mirror's parallel fingers into one device a
  group for simulation (the kit's `m`) would take the count back under the old one.
- The bias's planted net slip (Rf2 fed from vb1) was a patch of spice/bias.sp, caught by gm2 in
  the power bench; with the bias drawn, every bench simulates its extracted layout, which that
  patch does not reach. The same slip is now planted in layout/bias.py
  (tests/faults/bias_rf2_from_vb1_drawn.patch, signoff/bias.toml): row gm_stage falls to 114.4 mS
  at ss_hot (limit 131.5; `signoff run signoff/bias.toml`, faults group).

On the drawn top (`.ci/run` on a clean clone of commit a7da6bb, extracted): every row of
signoff/skarn_lna.toml met at the four corners, 34 of 34. The closed loop lands on the nearest
code at tt (6, 15.34 dB), ss_cold (7, 15.55 dB) and ff_cold (6, 14.97 dB) and one below at ss_hot
(7, 15.39 dB against 8), trip_db -0.03, -0.07, +0.24 and -0.02 dB; spare_low at least 2.45 dB
(tt), spare_high at least 2.22 dB (ss_hot); steps 0.23 to 0.54 dB; NF at most 3.73 dB; S11 at
most -11.73 dB; K at least 2.20 and 1.30 with 0.1 nH on each ground pin (ff_cold); PSRR at least
45.6 dB; offset -0.67 to +0.54 dB; model 0.23 to 0.33 dB. The stretch row psrr_hiz fell from
30.47 to 29.80 dB at ss_hot and is missed.

## The clocked comparator (design review, fourth round, Q1)

The continuous three-stage comparator took 84 to 125 ns to resolve 0.2 mV after 20 mV the other
way, against a real window of (S - 2) T less the detectors' settling (the controller samples cmp
through two flops). It is now a preamp of two stages, a PMOS StrongARM latch strobed on the
clock's falling edge and a static SR stage (Comparator, above); rows preamp, latch, decide,
hysteresis and kick in signoff/comparator.toml (20, 8, 30 ns, 0, 0.05 mV: first set for S = 4
with 10 ns of detector settling, now S = 5 with the 30 ns the closed loop showed).

Figures, extracted (`signoff run signoff/comparator.toml` on the commit that adds these notes'
last section: DRC, LVS and the five rows met at four corners):

  | corner | trip (mV) | preamp rise / fall (ns) | latch rise / fall (ns) | decide_ns | kick (mV) | wrong |
  |---|---|---|---|---|---|---|
  | tt | +0.18 | 16.6 / 16.6 | 2.28 / 1.99 | 18.8 | < 0.01 | 0 |
  | ss_hot | +0.01 | 18.4 / 15.9 | 4.16 / 3.25 | 22.6 | < 0.01 | 0 |
  | ss_cold | +0.09 | 16.9 / 17.8 | 3.77 / 3.44 | 21.6 | < 0.01 | 0 |
  | ff_cold | +0.35 | 15.6 / 16.9 | 1.35 / 1.24 | 18.2 | < 0.01 | 0 |

The schematic reads 12.8 / 13.8 ns of preamp at tt / ss_hot and 1.0 / 1.6 ns of latch: the
drawn wiring costs 3 to 5 ns of preamp. With S = 4 the strobe comes 30 ns after the code change;
the detectors' 10 ns and the worst preamp (18.4 ns, ss_hot) leave 1.6 ns; the latch's worst
4.2 ns leaves 3.8 ns of its 8. S = 4 holds at every corner with that margin; S = 5 gives 21.6 ns
more. Current (tt, extracted comparator alone, 50 MHz clock, a scratch deck of the decide
bench's circuit): 117.7 uA with det_en = 1 (80 + 40 uA of preamp tails; the latch's share is
small), 1.1 nA with det_en = 0 and pcmp's source off (the bias then pulls pcmp to vdd).

Recovery from saturation (the first decision after det_en, the detectors rising from zero;
scratch deck of the decide bench's circuit on the extracted comparator at ss_hot): from 200 mV
the other way to 0.2 mV beyond the trip, the strobe decides right 25 ns after the step (also at
30 and 35) and wrong at 20 ns, both ways; the 1 kohm and the pair's 1.4 pF take about 4 ns more
than from 20 mV. The first decision's window (W) must give it 25 ns after the detectors' outputs
are in place.

Offset bench with the strobed trip (`signoff sim signoff/skarn_lna.toml offset --corner tt
--samples 0 -j 1`, extracted leaves, no mismatch; the first version of the trip search, 20 runs
of 58 ns): offset_db +0.014 dB, det_offset_db -0.007, comp_offset_db +0.021 (0.08 mV), det_cm_v
0.227 V, slope 3.81 mV/dB. The 30-sample mismatch run was not made here (below).

Design failures met on the way, each with its cause and fix:
- The preamp first took 20 ns at tt on the schematic (stage 1 at 40 uA and 15 kohm, its pole
  at d1 about 3.3 ns, and the 1.4 pF input pair behind the bench's 1 kohm). Fix: stage 1 at
  80 uA on 7.5 kohm (w = 6u loads): the same gain, half the time constant; 12.8 ns.
- The first drawn latch decided low at +5 mV: an o1 track beside p2's in C1 (4.3 fF against
  o2-p1's 0.7) kicked o1 up as p2 rose first. Fix: the latch's tracks in mirrored order about
  clk, so that each couples to its own side's only.
- The trip then sat at -1.2 mV (schematic +0.04): the reset devices on p1 and p2 brought those
  nets into the NMOS row, 1.2 fF heavier on p1, with 0.3 fF more of it to clk and ts, the two
  nets that swing at the strobe. Fix: no reset devices on p1 and p2 (they follow o1 and o2 down
  through the cross-coupled PMOS to about |Vtp|; the memory rows stay at 0), the latch drawn
  mirror-symmetric about its tail, empty tracks beside o1, p1, p2, o2 in C1, matched track
  lengths; o1 still carried 1.8 fF more wiring (its C1 track nearer vdd, its C3 neighbours):
  o2's C3 track drawn 5.3 um longer (the trip moves 0.11 mV a um; -0.44 to +0.18 mV at tt).
- With o1 and o2 balanced, tt and ss_hot still differed by 0.8 mV: e1 carried 3.3 fF more than
  e2, and the latch's common-mode kick on the stage-2 outputs (its input pair's Cgs as ts
  rises) became differential. Fix: e1 and e2 between like neighbours in C0 (an empty track and
  o1, o2 and an empty track) and of matched length: 0.3 mV apart.
- rppd of w = 1u and 2u extracted 0.07 um narrow (W = 0.93, 1.93): LVS refused the stage-2
  loads. Fix: w = 3u halves of 86.915 um, the old stage-1 loads' drawing.
- The cell came out 97 um wide, past the core's right-margin straps. Fix: the SR stage in its
  own row on top (stubs down into C3, above the quad's tracks); the stage-2 loads' right-head
  stubs 0.55 um apart; skarn_core's vss feed at the comparator moved 1.3 um right.
- skarn_core's first netlist named the gated clock `clk`: SPICE is case-blind, so it was the CLK
  pin and LVS found the OR gate's output on it. Fix: `cmp_clk`.
- The extracted decide bench took 17 s a run on the shared machine against 1.6 s on the
  schematic (about 90 MOS fingers against 40). Fix: short runs (18 ns for the trip, 58 ns for
  the steps) and 31 runs; about 5 minutes a corner while other work shares the machine.
- The latch time read -20 ns at ss_hot (falling): the DC point may leave the SR stage at its
  balance until the first strobe sets it, and the first crossing after 10 ns was that one. Fix:
  the flip is sought from 18 ns.
- The planted slow preamp (tests/faults/comparator_slow_preamp.patch: xmt2's fingers 1.33 um
  for 4, stage 1 at 53 uA) moved the trip to +2 mV at ss_hot, past the first ±2 mV search. Fix:
  the trip search spans ±4 mV; the faulted comparator then fails the step that must decide right
  40 ns after 20 mV the other way, so the decide bench prints no figure and the preamp row fails
  (ss_hot; `signoff sim` on a patched copy).
- In the first whole `signoff run signoff/comparator.toml` (`.ci/run` of commit afdfa16) the
  fault was not caught: a run with no figure is an error, not a row that goes from pass to fail,
  and at tt, ss_cold and ff_cold the faulted preamp still settles within its 20 ns (16.9, 17.5
  and 15.6 ns). Fix: the bench skips the flip's measures when the run at 40 ns does not decide
  right and prints preamp_ns as that bound, 40 ns (at least), with a line saying why; latch_ns,
  decide_ns, kick_mv and hysteresis, which that flip gives, are then not printed, so their rows
  have no value and fail. The fault is caught at ss_hot (preamp 40 ns against 20); the
  unfaulted figures are the same to the last digit (`signoff run signoff/comparator.toml`,
  SIGNOFF PASS).
- `signoff sim ... offset` ran its 30 mismatch samples eight at a time by default; stopped, and
  run again with `--samples 0 -j 1`.

## Breakdown limits and the strong tone's power search (strong bench; `make power-search`)

The limits come from the kit's own process specification, *SG13G2 Process Specification*
Rev. 1.2 (2023-12-20), section 3.1 "npn13g2" (measurement conditions in its Attachment A:
BVCE0 extrapolated from the Vce(Ic) characteristic, BVCB0 at Ie = 0 and 0.1 µA, BVEB0 at Ic = 0
and 1 µA), read with Debian's poppler-utils (`pdftotext -layout`; no CI step uses it). For
NPN13G2 (AE 0.07 x 0.9 µm²), minimum / typical: BVceo 1.4 / 1.6 V, BVcbo 3.8 / 4.8 V, BVebo
1.0 / 1.6 V. The model card's vbe_max, vbc_max and vce_max (1.6, 5.1, 1.6 V) are safe-operating
figures, not breakdown voltages. The strong bench's rows: peak Vcb of Q1 and Q2 at most 3.8 V
(BVcbo minimum); peak reverse base-emitter voltage of Q1 and Q2 at most 1.0 V (BVebo minimum:
base minus emitter at its most negative over the whole run, printed as a reverse voltage, 0
when the junction stays forward; the signed minimum is printed beside it as vbeN_min_v); peak
Vce printed (stretch) beside BVceo, which holds for an open base (the bases here return
through 6 kOhm). The tone's power is the deck's parameter pin (dBm available from 50 ohm);
the deck prints the EMF and power it set.

`make power-search` (benches/power_search.py, outside CI) runs `signoff sim
signoff/skarn_lna.toml strong --corner C --at pin=P` at ss_cold and ff_cold and bisects on whole
dB between -10 and +5 dBm: a step fails on a mean base current of Q1 or Q2 below zero over the
tone's last 100 ns, a peak Vcb of 3.8 V or more, a peak reverse Vbe of 1.0 V or more, the gain
1 µs after the tone outside ±0.1 dB of the gain before it, or a run that gave no figure (or a
tone other than the one asked for). It prints a table and build/power-search/summary.txt.

The recorded search, on commit 8ba37fb (the circuits of 2f4a3bb: the clocked comparator, the
bias's 91 fingers), each step one `signoff sim ... strong --corner C --at pin=P -j 1` into
build/power-search/C/pin_P and the table by `python3 benches/power_search.py ss_cold ff_cold
--reuse` (extracted stages and bias, lumped coils, code 15):

| corner | tone | mean Ib1, Ib2 (uA) | peak Vcb1, Vcb2 (V) | peak reverse Vbe1, Vbe2 (V) | peak Vce1, Vce2 (V) | gain 1 us after (dB) | verdict |
|---|---|---|---|---|---|---|---|
| ss_cold | -10 dBm | 7.87, 14.74 | 0.64, 0.84 | 0, 0 | 1.40, 1.45 | -0.005 | clean |
| ss_cold | 0 dBm | 30.53, 34.59 | 1.28, 1.16 | 0, 0.01 | 1.84, 1.56 | -0.005 | clean |
| ss_cold | +5 dBm | 62.29, 27.19 | 1.88, 1.18 | 0.41, 0.02 | 1.92, 1.56 | -0.005 | clean |
| ff_cold | -10 dBm | 2.72, 15.59 | 0.94, 1.29 | 0, 0 | 1.74, 1.86 | +0.004 | clean |
| ff_cold | 0 dBm | 22.18, 51.28 | 1.81, 1.75 | 0, 0.26 | 2.36, 1.95 | +0.004 | clean |
| ff_cold | +5 dBm | 59.93, 55.56 | 2.23, 1.75 | 0.21, 0.32 | 2.50, 1.94 | +0.004 | clean |

Nothing fails up to +5 dBm at either corner, so the highest clean step, +5 dBm, bounds the
lowest failing power from below, and the datasheet's absolute maximum RF input is +2 dBm (3 dB
under it). The nearest limit at +5 dBm is Vcb1 at ff_cold, 2.23 V against 3.8 V. Peak Vce
passes BVceo (1.4 V minimum) from -10 dBm up, as before: BVceo is the open-base figure, and the
bases return through the bias's feed (6 kOhm), so it is printed and not judged. Each step took
12 to 19 minutes of one thread with seven other runs on the machine.

Design failures met on the way:
- The first search's runs at -10 dBm put a tone of -40 dBm on RF_IN: the EMF was written
  sqrt(0.4e-3)·10^(P/20) for sqrt(8·50 ohm·1 mW)·10^(P/20) (0.63 V at 0 dBm); Vce peaked at
  1.07 V and the base currents did not move. Fix: the formula, and the deck prints the tone's
  EMF and power, which the search checks against the power asked for.

## The decks' strap loads held to the extraction (tests/test_deck_straps.py)

benches/stages.sp and benches/detect.sp carry the drawn top's strap capacitances as typed
capacitors (cw*), to the nearest fF. The unit test reads the skarn_core extraction that a signoff
run simulated (a run folder's cells.spice under build/signoff/skarn_lna/ holding skarn_core and
its leaves; the model and trim benches have one), computes each net's strap as
benches/model.py does for the block runs (the core's capacitance on the net less the leaves'
own on its ports, `strap_loads`), and fails when a typed value is more than 0.5 fF from it,
when a deck's strap has no net, or when no extraction is found (it never skips). So that CI
has the extraction without a run of its own, `make test` runs the unit tests after `make
signoff` (all parts run; the target fails if one failed). Checked on this branch's
extraction (`signoff sim` of a scratch command bench listing skarn_core and its leaves at tt,
commit f034e43's layout): c1 50.96, c2 22.47, RF_OUT 65.48, RF_IN 1.94, REF_IN 7.14, vb1
43.81, vb2 45.20, vdet 87.93, ndet 64.60, pcmp 44.66, deta 37.56, detb 20.27, det_en 69.21,
det_enb 39.05, cmp 28.85 fF: every typed value within 0.5 fF, the test passes.
With the clocked comparator and the bias's mirrors redrawn (the skarn_core extraction of the trim
bench's run at tt on commit 66969fe) five values moved past it: pcmp 43.10, deta 41.54, detb
23.37, det_en 65.95, det_enb 40.37 fF (cmp 44.94, cmp_clk 43.11); benches/detect.sp follows,
and the test passes on that extraction.

## The fused gain's error budget: the offset in the model's trims (benches/model.py)

The model's 1,000 trims (seed 1) draw, per trim, the REF termination's relative error uniform
in ±10 %, the decision's offset normal with OFFSET_SIGMA_DB, and the tester's pad (the REF-to-RF
ratio) uniform in ±0.2 dB (model_fit.draw_conditions; the pad term was already drawn).
OFFSET_SIGMA_DB was 0.19 dB, from the offset bench of an earlier design, then 0.200 dB, the
offset row of the CI run of commit a7da6bb on the drawn core (30 samples at tt, mean ± 3σ
-0.665 .. +0.536 dB). With the clocked comparator and the bias's 91 fingers it is 0.220 dB: the
offset bench's 30 samples at tt, `signoff sim signoff/skarn_lna.toml offset --corner tt -j 3` on
commit 8ba37fb, mean ± 3σ -0.621 .. +0.702 dB (σ = 1.323/6 dB; the detector pair's part -0.494
.. +0.455, the comparator's -0.432 .. +0.552; at the nominal sample 0.017 dB). One constant,
with its run named, to update when the decision path changes.

## Stage 2's switch column at c2 (swcap bench, signoff/extra; on stage 2's extraction)

The budget (architecture, Budgets): the switches' capacitance to AC ground at c2 at most
1/(10 ω Rf2) at 5.8 GHz. benches/swcap.py takes lna_stage2 from its extraction, moves the 30
extracted switch fingers' terminals on c2 onto a port closed by a 0 V source, holds c2 at VDD
with 1 V AC on it (L2 holds c2 at the supply at DC), Q2's base at 0.9 V, c1 on 100 ohm, RF_OUT
into 50 ohm, and reads the column's admittance at 5.8 GHz (its imaginary part over ω) and Rf2
(a 10 µA test current out of f0, c2 held). `signoff sim signoff/extra/skarn_lna.toml swcap
--corner tt` (extracted stage 2, commit f034e43):

| code | Rf2 | column's C at c2 | its G | budget 1/(10 ω Rf2) | C / budget |
|---|---|---|---|---|---|
| 0 (all four switches on) | 96.5 ohm | 268.2 fF | 4.44 mS | 28.4 fF | 9.4 |
| 15 (all off) | 310.2 ohm | 94.8 fF | 0.00 mS | 8.8 fF | 10.7 |

The budget is missed about ten times at both codes: the switches' drain junctions to their
n-wells (on vl2, an AC ground) and gate overlaps (the gates sit on 18.3 µm MIM caps to VDD) are
AC-grounded, where the budget assumed gates and wells floated. Open; no change made here (the
stage's gain and match already carry this capacitance in every run, so no signed-off row moves).

## The decision under supply ripple (design review, fourth round, V9; ripple bench)

The macro shares its supply with the receiver's digital baseband. Requirement: with 20 mV p-p
square ripple (1 ns edges) at the supply source at 10, 50 and 100 MHz, the decision path's trip
(bias, detectors, comparator, cmp buffer) within 0.1 dB of the quiet supply's (row
decision_ripple). The first ripple deck was written for the continuous comparator: a ramp of the
RF level at 5.3 dB/us read at L_CMP's first rise, four ramps of 230 ns, about 50 minutes. With
the clocked comparator a ramp's trip is quantised to the ramp rate times 20 ns (0.1 dB), and
50 and 100 MHz ripple is synchronous with the strobes, so one ramp sees one phase only.

Method (benches/ripple.sp; the wiring is benches/detect.sp's, now with a ripple node in series
with the supply source, 0 V for the other decks):
- Cost sets the method: the deck runs at about 1.3 s of one thread per ns of transient (the
  5.8 GHz tones hold the step near 5 ps), so a corner affords about 20 strobes. One transient,
  the tones and det_en on from the start (at tt the latch's input is within 0.03 dB of its
  settled value 10 ns after the tones start; vdet and the bias start at their DC point).
- The quiet trip by bisection of the RF level on the real decisions: the control pauses 7 ns
  after each strobe (stop, alter, resume), reads L_CMP and sets the next level; seven strobes
  over +-0.5 dB leave it within +-0.0043 dB.
- Then the level stays at the quiet trip + 0.05 dB: two quiet strobes (the second is the
  reference) and twelve under ripple: 100 MHz and 50 MHz each at four phases (0, T/4, T/2, 3T/4
  against CLK's falling edge; between strobes the wave's phase is held for T/4 on a flat part,
  so it stays a clean square wave with 1 ns edges), and 10 MHz at its four quarter phases (the
  phase run at twice the rate for 5 ns on a flat part). Handovers between frequencies sit where
  both waves are on the same level.
- Each ripple strobe gives a real measure and a decision. The measure: the change of the
  latch's input (e1 - e2, the preamp's output, at the strobe instant) against the reference
  strobe, over the path's gain (e1 - e2 per dB, fitted over the bisection's strobes), plus the
  change of the pins' RF/REF ratio: the shift of the trip through bias, vdet, detectors and
  preamp. The decision must stay 1: that bounds the whole path's shift upwards, latch, SR stage
  and buffer included, by 0.05 + 0.0043 = 0.054 dB at every phase; a wrong or unresolved
  decision, a failed measure or a trip outside the search gives no figure.
- Trapezoidal integration: 40 ns of the quiet deck took 43 s against gear's 71 s (tt, a scratch
  run); e1 - e2 at the strobe differed by 0.19 mV (0.004 dB) between the two, the same in the
  quiet and ripple strobes of one run, so the shift keeps only differences.

Figures (`signoff sim signoff/skarn_lna.toml ripple --corner C --out build/rip-C -j 1`, on the
working tree of the commit that adds this section; bias, det_pair and comparator extracted by
Magic, the kit's buffer, inverter and OR gate from their schematics; signoff reports the row as
"met on the schematic" because of those kit cells). Shift: the largest of the four phases at
each frequency, signed (+: RF_OUT must be higher to trip):

| corner | quiet trip (pins, dB) | path gain (mV/dB) | 10 MHz | 50 MHz | 100 MHz | detectors' part, worst | shift_worst_db | decisions | one thread |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.082 | 38.1 | +0.0050 | +0.0033 | +0.0055 | +0.0054 | 0.0055 | 12 of 12 right | 9.3 min |
| ss_hot | -0.102 | 27.7 | +0.0042 | +0.0036 | +0.0044 | +0.0032 | 0.0044 | 12 of 12 right | 9.5 min |
| ss_cold | -0.112 | 56.7 | +0.0045 | +0.0038 | +0.0028 | +0.0040 | 0.0045 | 12 of 12 right | 9.6 min |
| ff_cold | -0.044 | 53.3 | -0.0045 | -0.0012 | +0.0018 | -0.0040 | 0.0045 | 12 of 12 right | 9.2 min |

Wall-clock 10.4 to 10.6 minutes a corner for tt, ss_hot and ss_cold, run at once beside other
work; 9.2 for ff_cold, run after them. The shifts are at the measure's own floor: the two
quiet strobes at one level differ by 0.0015 to 0.0047 dB (strobe 7 still settling 13 ns after
the level's step), and the phases' shifts scatter by about as much with no pattern of the
ripple's sign (at tt all twelve are positive). What moves with the ripple, from scratch runs of
the same circuit at tt (extracted leaves, RF fixed, gear, the ripple from t = 0 at one phase of
each frequency, 150 ns, against a quiet run), at the strobes: the VDD pin by up to 10 mV, pcmp
by 8.4 to 9.0 mV (it follows VDD, so the preamp's tails keep their Vsg), vdet by 0.6 to 1.1 mV,
each detector output by 0.42 to 0.68 mV in common mode, deta - detb by under 0.011 mV
(0.003 dB), e1 - e2 by under 0.11 mV (0.0024 dB). The 0.26 dB that the review's closed loop
found with the continuous comparator does not appear with the clocked one.

Open: the decisions check upward shifts only (the level sits above the quiet trip). The
measure at the latch's input covers bias, vdet, detectors and preamp both ways; a downward move
of the latch's (and SR stage's) own trip is checked by no decision, only argued from the square
wave's symmetry (phase p + T/2 is phase p's wave negated, and both pass upwards). Checking both
sides needs the twelve ripple strobes again at the quiet trip - 0.05 dB with their own settled
reference: about 280 ns more, 6 minutes a corner.

Design failures on the way:
- The old deck no longer ran: it wired the comparator with the continuous one's ports, and
  ngspice stopped on the clocked comparator's extra port (clk). Fix: the deck includes
  benches/detect.sp, skarn_core's wiring with the gated clock, rather than repeating it.
- The first run stopped at its last read: strobe 20 read at 417.4 ns against a 417 ns stop,
  "measure out of interval", no figure (as the bench must). Fix: the transient runs to 418 ns.

## Start-up of the decision path (benches/det_timing.py, outside CI; extracted leaves)

The controller's W (clock cycles from det_en's rise to the first bit's count) wants the time the
decision path takes to start. benches/det_timing.py runs bias, det_pair, the clocked comparator
and the kit buffers as the model bench's detector run has them (the leaves' extractions and the
drawn top's strap loads from the folder of `signoff sim signoff/skarn_lna.toml model --corner C
--out build/dt-C` on 52e305e, stopped once it held header.spice and cells.spice), CLK at 50 MHz
through the kit buffer and OR gate as benches/detect.sp, both pins at the trip's level (60 mV
peak), det_en raised on a rising edge of CLK. Times from det_en's rise at the bias; tolerance 0.2
mV (the model's). "Mean": the one-period mean stays within it; "strobe": the mean over the 1 ns
before each strobe, as the comparator sees it, stays within it from that strobe on.

| corner | deta - detb, mean | deta - detb, strobe | deta, strobe | detb, strobe | vdet, strobe | deta - detb final |
|---|---|---|---|---|---|---|
| tt | 213.7 ns | 229.9 ns | 449.9 ns | 449.9 ns | 429.9 ns | 0.08 mV |
| ss_hot | 245.9 ns | 249.9 ns | 529.9 ns | 529.9 ns | 489.9 ns | -0.92 mV |
| ss_cold | 262.4 ns | 269.9 ns | 489.9 ns | 489.9 ns | 469.9 ns | -1.09 mV |
| ff_cold | 187.3 ns | 190.0 ns | 370.0 ns | 370.0 ns | 350.0 ns | 1.46 mV |

deta, detb and vdet never stay within 0.2 mV by the one-period mean: each strobe kicks deta and
detb alike by 1.0 to 1.5 mV of that mean (1.2 to 1.5 us; 1.0 at the slow corners), vdet by 0.5
to 1.4 mV; their difference moves by 0.02 mV at most. The first strobe comes 9.9 ns after det_en.
At 20 ns a cycle, the difference is settled at the 12th to 14th strobe and deta, detb and vdet at
the 27th (ss_hot, 530 ns) at most.

## A faster loop: the profile, W and S, the step (design review, fourth round, V6 and Q1)

**Profile** (short copies of the trim bench's loop deck at tt, stopped at 300 ns, on signoff's
extraction of commit 200a1e0 with the bias as first drawn and the clocked comparator; ngspice
45 with KLU, one thread, `rusage all` at 90 and 300 ns; run beside other work, so the
milliseconds are a loaded machine's). In the steady stretch (90 to 300 ns, det_en high) a
timepoint took 12.6 ms at 3.1 Newton iterations; per iteration 2.74 ms of device load, 1.00 ms
of LU factor, 0.17 ms of solve. The step sits at the deck's 8 ps limit: 2,546 timepoints a 20 ns
clock (3,070 to 3,240 in the first 90 ns, where chgtol is tighter around det_en's edge). The
circuit has 2,471 equations, about 2,000 of them the models' internal nodes (3 a PSP finger, 9 an
npn13G2). skarn_core is extracted flat, one PSP instance a finger: 390 fingers (bias 136,
comparator 90, the kit cells 94, det_pair 40, stage 2's switches 30), 92 HBTs, 44 rppd, 35 MIM.
Cost per evaluation from synthetic decks of one device kind: PSP 4.2 to 5.9 us, npn13G2 2.3 to
3.4 us, rppd 0.7 us; with the counts, the PSP fingers carry about three quarters of the load
(bias 29 %, comparator 19 %, kit cells 15 %, det_pair 13 % of it, half of that its 80 HBTs).
Merging exactly parallel fingers in a scratch copy of the netlist (never in a signoff run: the
simulated netlist stays signoff's extraction) took a timepoint from 12.6 to 5.0 ms, so the
levers are the drawn finger count and the number of clocks; a wider step is not one (tmax 16 ps
rejected four times as many points and took as long).

**W and S.** S first: the comparator resolves 0.2 mV in at most 22.6 ns (ss_hot; its section
above), and in the closed loop the detectors' outputs come within 0.2 mV of their new level up
to 30 ns after a code change (the first bit's step of 1.4 dB at ss_hot, about 20 ns at tt; trim
bench on commit 200a1e0 with W = 8 and S = 4 set in the working tree, `signoff sim ... trim
--corner tt` and `--corner ss_hot`, deta - detb in the loop's waveform): at S = 4 the strobe comes (S - 2.5) T = 30 ns after the change, and the
settled row read 0.26 mV of movement over the last 5 ns at ss_hot (dec1). S = 5 gives 50 ns: 20
ns of preamp after 30 of detector settling, the comparator rows' window. W: the decision path's
start-up (Start-up of the decision path, above) leaves deta - detb within 0.2 mV 190 to 270 ns
after det_en (ss_cold slowest); the first strobe comes (W + S - 2.5) T after det_en, so W = 13
puts it at 310 ns, 40 ns (two clocks) after the slowest corner. 3 + W + 5 S = 41 clocks from
TRIM_EN to DONE, against 59.

**The step.** `make trim-step` on commit 8ba37fb (the loop with W = 13, S = 5 at tt, the trim
bench's 8 ps and TRIM_STEP_PS=4 side by side): code 5 at both, DONE at 805.19 and 805.19 ns,
settle_mv 0.0062 and 0.0061, no unresolved decision, trip_db -0.0315 and -0.0085 dB: the trip
moves by 0.023 dB at half the step, inside the 0.05 dB that the step may cost. The 4 ps loop
took 30 minutes beside the 8 ps one's 17.

**Time per corner.** The trim bench on commit 8ba37fb with W = 13 and S = 5, one thread a run
(`signoff sim signoff/skarn_lna.toml trim --corner C`, /usr/bin/time): with seven other runs on
the 8 cores, tt 18.5 (beside the 4 ps run), ss_hot 18.3, ss_cold 20.7, ff_cold 21.5 minutes;
the same four at once with three offset workers beside them, 19.4, 19.0, 20.9 and 21.6; tt and
ff_cold with at most four runs beside them, 18.0 minutes (the loop 16.3, the four .sp sweeps
1.7) and 20.5. CPU time equals
wall-clock time within 1 %, and the machine's load moves it by a few per cent only, so the
bench alone takes about 18 minutes at tt and 21 at ff_cold against the budget of 15
(signoff/pending, trim_time). The bench prints its own time as bench_cpu_min and
bench_wall_min: in `.ci/run` on a clean clone of commit ce9b8f6, beside the rest of CI, 20.0 to
23.1 minutes a corner (17.5 to 20.6 of CPU; the whole run 53 minutes). At the deck's first stop (90 ns, where chgtol is relaxed) ngspice prints
"doAnalyses: Too many iterations without convergence" and "run simulation interrupted" at every
corner, and the run resumes; its cause in ngspice was not traced, but the waveforms run on
through 90 ns without a jump (RF_OUT, deta, detb and the supply node at tt, alone-tt run above)
and the loop at half the step agrees (The step, above). Every corner's loop met the rows settled (largest movement 0.002 to 0.010 mV
over the 5 ns before a strobe) and resolved (none), with DONE at 805.2 ns; the code is the
nearest at ss_cold and ff_cold and one under it at tt and ss_hot (trip_db -0.03 and -0.09 dB:
the trip lies just under the nearest code's gain; row function, at most 1 LSB; the decision
shift is the next piece of work's).

## Time-outs and the machine's pace

**The CI of record on commit 01fc4d3 failed** in `make signoff` after 4981 s; the part of its
output on record (the pending list and the unit tests) does not name the failing item. A
`.ci/run` of the same commit on a clean clone here (2026-12-26, empty HOME) passed in 4019 s with
the figures of the ce9b8f6 run. Its run folders (first to last file of each run) give the slowest
run of each bench against its time-out: the offset samples 5.0 minutes (time-out 6), the trim
corners 31.2 (40; 23.4 to 28.4 minutes of CPU, against 17.5 to 20.6 for the same deck on
2026-12-25), strong 12.9 (20), model 11.2 (20), ripple 8.6 (20), and the comparator's decide 5.7
in its planted fault's reruns (10). At the CI of record's pace, 1.24 times slower, the slowest
offset sample (6.2 minutes) passes its time-out and the trim bench at ff_cold (38.7) comes within
1.3 minutes of its own; the offset's time-out is the likeliest cause, not read from that run's
output. Cause: the offset, trim, strong and model benches' time-outs were set at no more than 2.1
times the figures of the day each was set, while the machine's pace moves by a third from day to
day (the same trim deck's CPU time above). Fix: every time-out at least 2.5 times the slowest run
of its bench in the run here (trim 80, strong 35, model 30, offset 15, ripple 25, the
comparator's decide 15 minutes). A time-out only guards against a hung run, since every bench's
length is fixed by counts; speed is judged by the budgets, trim_time and ci_time in
signoff/pending.
