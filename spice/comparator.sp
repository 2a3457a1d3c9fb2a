* comparator: the trim loop's clocked decision, RF_OUT's detector (inp) against REF_IN's (inn)
.subckt comparator inp inn out pcmp det_en clk vdd vss

* --- Preamp stage 1 tail: 80 uA, two slaves of four fingers each of the bias's PMOS master
* (4u/2u, 10 uA a finger): twice the old comparator's current at half its load, the same gain
* and half its time constant
xmt1 s1 pcmp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=2.72p ad=2.72p ps=20.7u pd=20.7u
xmt2 s1 pcmp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=2.72p ad=2.72p ps=20.7u pd=20.7u
* --- Stage 1 pair, 40 uA a side, W/L = 48 a device (weak inversion: inputs near 0.2 V);
* two halves a device (a cross-quad when drawn), 192 um^2 a side: 0.16 mV sigma a device
xm1a d1 inp s1 s1 sg13_lv_pmos w=48u l=2u ng=12 as=8.16p ad=8.16p ps=62.0u pd=62.0u
xm1b d1 inp s1 s1 sg13_lv_pmos w=48u l=2u ng=12 as=8.16p ad=8.16p ps=62.0u pd=62.0u
xm2a d2 inn s1 s1 sg13_lv_pmos w=48u l=2u ng=12 as=8.16p ad=8.16p ps=62.0u pd=62.0u
xm2b d2 inn s1 s1 sg13_lv_pmos w=48u l=2u ng=12 as=8.16p ad=8.16p ps=62.0u pd=62.0u
* --- Stage 1 loads: 7.5 kohm rppd (w=6u, 173.8 um in all: 1040 um^2, so dR/R is small) -> 0.3 V
* at 40 uA, gain gm R about 4.5. Each load is two series halves of 86.915 um, the length of one
* b=1 resistor of l=85.2u (2 l + 2 w/kappa + ps), so the four legs interleave A B B A when drawn.
xr1a d1 r1m vss rppd w=6u l=86.915u b=0
xr1b r1m vss vss rppd w=6u l=86.915u b=0
xr2a d2 r2m vss rppd w=6u l=86.915u b=0
xr2b r2m vss vss rppd w=6u l=86.915u b=0

* --- Preamp stage 2 tail: 40 uA, four fingers of the master
xmt3 s2 pcmp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=2.72p ad=2.72p ps=20.7u pd=20.7u
* --- Stage 2 pair, 16 um^2 a device (0.55 mV sigma, divided by stage 1's gain): d1 drives e1.
* It also isolates the latch's kick from stage 1 (its Cgd, 5 fF, against d1's 0.2 pF).
xm3 e1 d1 s2 s2 sg13_lv_pmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=20.7u pd=20.7u
xm4 e2 d2 s2 s2 sg13_lv_pmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=20.7u pd=20.7u
* --- Stage 2 loads: 15 kohm rppd (0.3 V at 20 uA: the latch's PMOS pair sees 0.3 V, as stage 2
* sees stage 1), the old comparator's stage-1 loads: two series halves of w=3u l=86.915u each,
* drawn A B B A; their mismatch is divided by stage 1's gain
xr3a e1 r3m vss rppd w=3u l=86.915u b=0
xr3b r3m vss vss rppd w=3u l=86.915u b=0
xr4a e2 r4m vss rppd w=3u l=86.915u b=0
xr4b r4m vss vss rppd w=3u l=86.915u b=0

* --- Latch: a PMOS StrongARM, reset while clk is high (tail off, outputs to vss), deciding
* on clk's falling edge. Inputs at 0.3 V: a PMOS pair at 0.8 V of Vsg is fast at 1.08 V.
* Input pair 4u/0.5u (2 um^2: 2.2 mV sigma a device, divided by the preamp's gain of ~13)
xml0 ts clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u
xml1 p1 e1 ts vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u
xml2 p2 e2 ts vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u
* cross-coupled pairs at l=0.25u (twice the kit's least length: a quarter of its Vt spread)
xml3 o1 o2 p1 vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml4 o2 o1 p2 vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml5 o1 o2 vss vss sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml6 o2 o1 vss vss sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset: both outputs to vss while clk is high (no memory from one decision to the next); p1 and
* p2 follow them down through xml3 and xml4 to about |Vtp|, alike on both sides. Reset devices
* on p1 and p2 too would bring their wiring into the NMOS row, and its coupling to clk and ts
* (0.3 fF more on one side than the other) shifted the trip by 1.2 mV when drawn.
xmr1 o1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2 o2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --- Static SR stage: holds the decision while the latch is reset; out = NOR(o1, ob),
* ob = NOT((o2 OR out) AND det_en): o2 high sets out, o1 high clears it, det_en = 0 clears it.
* Both gates' inputs on o1 and o2 are alike (one 1.2u PMOS and one 0.6u NMOS each), so the
* latch's two sides see the same load.
xms1 nq1 o1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xms2 out ob nq1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xms3 out o1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xms4 out ob vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xms5 nq2 o2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xms6 ob out nq2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xms7 ob det_en vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xms8 ob o2 nq3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xms9 ob out nq3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xms10 nq3 det_en vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u

.ends comparator
