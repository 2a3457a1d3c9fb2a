* lna_stage2: trimmed transimpedance stage. Ports: c1 c2 rfout vb2 g0 g1 g2 g3 vdd vss2 vss
* vss2 (pin VSS2): emitters and the decaps' bottom plates; vss: the substrate (taps, device substrate pins).
.subckt lna_stage2 c1 c2 rfout vb2 g0 g1 g2 g3 vdd vss2 vss
* Cc: 0.45 pF (17.3 um square, 1.5 fF/um^2) feeds Q2's base a current; it sets the gain's level,
* placed with the chip's ground path (50 pH a pin) so the target sits at least 1.8 dB inside
* both ends of the range at every corner (tt's low end against ss_hot's high end); a smaller Cc
* also lets the stage follow Rf2 further (larger steps at ff_cold).
xcc c1 b cap_cmim w=17.3u l=17.3u
* Q2: 2 x Nx=10, 2.0 mA each at 27 C (the bias block's reference density).
xq2a c2 b vss2 vss npn13G2 Nx=10
xq2b c2 b vss2 vss npn13G2 Nx=10
* Base feed: 2 kOhm choke from vb2, base current only.
xrb vb2 b vss rppd w=0.5u l=3.62u
* Cf2: 3.0 pF, DC block on the base side of the feedback (9 ohm at 5.8 GHz).
xcf2 b f0 cap_cmim w=44.7u l=44.7u
* Rf2 = Rb || every branch whose bit is 0: 96 ohm at code 0, 310 ohm at code 15. Gain ~
* 1/conductance, so the dB steps grow with the code while the loop's following falls: the two
* nearly cancel. At ss_hot the stage follows Rf2 less and less above about 300 ohm (its top step
* 0.25 dB against 0.45 at ff_cold), so Rb is raised only as far as ss_hot's top needs.
* Rb = 310 ohm: w = 2 um, 129 ohm/um of body plus 35 ohm of heads.
xrfb f0 c2 vss rppd w=2u l=2.132u
* Branch i: an rppd in series with an sg13_lv PMOS, 2100/2^i ohm in all (the LSB 2100 ohm, 0.15 of
* Rb's conductance: the top step), the PMOS about 9 % of it (Ron 2.05 kOhm*um at l = 0.13 um,
* |Vgs| = 1.2 V), so Ron's spread over the corners (+34 % / -31 %) moves a branch by about 3 %; no
* switch is ever in series with Rf2.
* g<i> = 0: branch in (less gain); g<i> = VDD: branch out.
xrs0 f0 n0 vss rppd w=2u l=14.558u
xrs1 f0 n1 vss rppd w=2u l=7.14u
xrs2 f0 n2 vss rppd w=2u l=3.434u
xrs3 f0 n3 vss rppd w=2u l=1.585u
* Switches at the c2 end, n-well on vdd; fingers of 5.47 um, Ron 187, 94, 47, 23 ohm at tt.
xm0 n0 gg0 c2 vdd sg13_lv_pmos w=10.94u l=0.13u ng=2 as=2.95p ad=2.95p ps=24.0u pd=24.0u
xm1 n1 gg1 c2 vdd sg13_lv_pmos w=21.88u l=0.13u ng=4 as=5.91p ad=5.91p ps=48.1u pd=48.1u
xm2 n2 gg2 c2 vdd sg13_lv_pmos w=43.76u l=0.13u ng=8 as=11.8p ad=11.8p ps=96.2u pd=96.2u
xm3 n3 gg3 c2 vdd sg13_lv_pmos w=87.52u l=0.13u ng=16 as=23.6p ad=23.6p ps=192u pd=192u
* Gates: fed from the code buffers through 10.4 kOhm, held at AC ground by 0.5 pF to vdd, so an
* off switch couples its branch to c2 only through Cds (a floating gate coupled it through Cgd
* and Cgs: 2.5 dB of the range lost at tt).
xrg0 g0 gg0 vss rppd w=0.5u l=20u
xrg1 g1 gg1 vss rppd w=0.5u l=20u
xrg2 g2 gg2 vss rppd w=0.5u l=20u
xrg3 g3 gg3 vss rppd w=0.5u l=20u
xcg0 gg0 vdd cap_cmim w=18.3u l=18.3u
xcg1 gg1 vdd cap_cmim w=18.3u l=18.3u
xcg2 gg2 vdd cap_cmim w=18.3u l=18.3u
xcg3 gg3 vdd cap_cmim w=18.3u l=18.3u
* Cout: 0.83 pF in series with the 50-ohm load; with L2 the output network (R8).
xco c2 rfout cap_cmim w=23.6u l=23.6u
* Supply decap at L2's supply end: 4.1 pF direct, 8.1 pF through 6.8 ohm (29.6 x 0.5 um, the rppd's
* least length; damps the supply path's resonance, as in stage 1).
xdc1 vdd vss2 cap_cmim w=52u l=52u
xrdc vdd dd vss rppd w=29.6u l=0.5u
xdc2 dd vss2 cap_cmim w=73u l=73u
.ends lna_stage2
