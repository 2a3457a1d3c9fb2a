* comparator: the trim loop's decision, RF_OUT's detector (inp) against REF_IN's (inn).
*
* Ports: inp inn out pcmp det_en vdd vss
*   inp, inn  detector outputs deta (RF) and detb (REF), common mode 0.05 to 0.3 V (R6)
*   out       VDD when inp is above inn, else 0; held at 0 while det_en = 0
*   pcmp      gate of the bias block's PMOS master diode (w=4u l=2u, 10 uA from vdd); vdd when off
*   det_en    VDD CMOS enable from the kit buffer
*
* Stage 1: sg13_lv PMOS pair (inputs near ground, so PMOS; n-well on the common source) in
*   weak inversion, with rppd loads. A load resistor adds only (dR/R)/(gm/I) of offset, where
*   an NMOS mirror that fits under the pair's 0.3 V of drain headroom would add its own Vt
*   mismatch times gm_n/gm_p (about 0.8, measured on a first cut: 0.75 mV of the offset).
*   Gain gm*R, about 4.6 at tt; its pole, R times stage 2's gates, about 10 ns.
* Stage 2: PMOS pair (its input sits at 0.3 V) into an NMOS mirror; its offset is divided by
*   stage 1's gain.
* Stage 3: NMOS common source at the mirror's W/L (so the mirror's drains balance and the
*   systematic offset stays under 0.15 mV at tt, ss_cold and ff_cold), a pcmp slave load, a
*   footer, then an inverter to the rail.
* Polarity: inp up -> d1 down, d2 up -> x up -> y down -> out up.
* Offset: each stage-1 device is two separately instanced halves (a cross-quad when drawn),
*   2 x 48u x 2u = 192 um^2: 2.2 mV*um/sqrt(192) = 0.16 mV a device, 0.22 mV for the pair;
*   loads, stage 2 and the rest bring the whole to 0.40 mV sigma (a 100-sample DC mismatch
*   run of this block alone at tt, inputs at 0.22 V).
* Speed: 0.2 mV beyond the trip, after 20 mV the other way, reaches the kit buffer's
*   threshold in 95 to 125 ns at tt, ss_cold, ff_cold (inputs through 2 kohm), inside the
*   8 clocks of 20 ns that the controller waits a bit.
* Current while on: 40 + 40 + 20 uA of tails and stage-3 load, plus the inverter near balance.
* det_en = 0: the bias block pulls pcmp to vdd (tails and stage-3 load off), the footer mf
*   opens stage 3, and mpu pulls y to vdd, so out is held at 0 and no static current flows.
* Junction areas and perimeters (as, ad, ps, pd) are estimates for the drawn fingers. Drawn by
*   layout/comparator.py; wire loads come from its extraction.
.subckt comparator inp inn out pcmp det_en vdd vss

* --- Stage 1 tail: four slaves of the PMOS master, 40 uA
xmt1 s1 pcmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt2 s1 pcmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt3 s1 pcmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt4 s1 pcmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- Stage 1 pair, 20 uA a side, W/L = 48 a device (weak inversion); two halves a device
xm1a d1 inp s1 s1 sg13_lv_pmos w=48u l=2u ng=12 as=8.16p ad=8.16p ps=62.0u pd=62.0u
xm1b d1 inp s1 s1 sg13_lv_pmos w=48u l=2u ng=12 as=8.16p ad=8.16p ps=62.0u pd=62.0u
xm2a d2 inn s1 s1 sg13_lv_pmos w=48u l=2u ng=12 as=8.16p ad=8.16p ps=62.0u pd=62.0u
xm2b d2 inn s1 s1 sg13_lv_pmos w=48u l=2u ng=12 as=8.16p ad=8.16p ps=62.0u pd=62.0u
* --- Stage 1 loads: 15 kohm rppd (w=3u, 173.8 um in all: 510 um^2, so dR/R is small) -> 0.3 V at
* 20 uA. Each load is two series halves of 86.915 um, the length of one b=1 resistor of
* l=85.2u (2 l + 2 w/kappa + ps), so the four legs interleave A B B A when drawn.
xr1a d1 r1m vss rppd w=3u l=86.915u b=0
xr1b r1m vss vss rppd w=3u l=86.915u b=0
xr2a d2 r2m vss rppd w=3u l=86.915u b=0
xr2b r2m vss vss rppd w=3u l=86.915u b=0

* --- Stage 2 tail: four slaves, 40 uA (its gm over the x node's capacitance sets the speed)
xmt5 s2 pcmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt6 s2 pcmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt7 s2 pcmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt8 s2 pcmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- Stage 2 pair, 32 um^2 a device: d1 drives the output side, d2 the diode side
xm3 da d2 s2 s2 sg13_lv_pmos w=16u l=2u ng=4 as=2.72p ad=2.72p ps=20.7u pd=20.7u
xm4 x d1 s2 s2 sg13_lv_pmos w=16u l=2u ng=4 as=2.72p ad=2.72p ps=20.7u pd=20.7u
* --- Stage 2 mirror load, 20 uA a side, long (lower gm/I, 32 um^2)
xm5 da da vss vss sg13_lv_nmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u
xm6 x da vss vss sg13_lv_nmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u

* --- Stage 3: common source, 20 uA, W/L 2.5 at l=2u (the mirror's density, short of its
* length effects; a quarter of its gate, for speed at x), footer, two pcmp slaves as load
xm7 y x f vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmf f det_en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u
xm8a y pcmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm8b y pcmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pull-up: y to vdd while det_en = 0
xmpu y det_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* --- Inverter to the rail (l=0.5u limits its crowbar current near balance)
xm9 out y vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 out y vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
