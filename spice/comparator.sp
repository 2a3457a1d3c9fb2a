* comparator: the trim loop's decision, RF_OUT's detector (inp) against REF_IN's (inn). Ports: inp inn out pcmp det_en vdd vss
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
