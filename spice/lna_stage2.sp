* lna_stage2: second stage of skarn-lna, the trimmed one. Hand-written.
*
* Q2 npn13G2 common emitter driven as a transimpedance stage: a small Cc (0.41 pF, 67 ohm at
* 5.8 GHz) from c1 feeds it a current, which the shunt feedback turns into the output voltage.
* The feedback is Cf2 on the base side, then Rf2 = R0 + four binary rppd segments (R, 2R, 4R, 8R)
* at the collector end, so every segment rests at the collector's DC level (VDD through L2) and
* each switch has full gate drive. Each segment is shunted by an sg13_lv_pmos whose gate comes
* from g<i> and whose n-well comes from vdd, each through a 10 kOhm rppd, so the gate and well
* capacitances float at RF. g<i> = 0 V: PMOS on, segment shorted; g<i> = VDD: segment in.
* Code 0 shorts every segment (lowest gain); gain rises with code.
*
* Sizing: R = 16.5 ohm (LSB); each switch's Ron is half its segment (about 2.05 kOhm*um at tt for
* l = 0.13 um, width in proportion to 1/segment), so a shorted segment keeps a third of its value
* and each code adds 2/3 R = 11 ohm: Rf2 = 140, 228, 305 ohm at codes 0, 8, 15 (tt). Above about
* 250 ohm the stage's loop gain at 5.8 GHz is too low for the gain to follow Rf2, so the top
* steps shrink. Q2: 2 x Nx=10 at 2.0 mA each.
* Cout (cap_cmim, 0.83 pF) in series with the 50-ohm load; with L2 (8.27 nH, in skarn_lna.sp) it
* is the output network, and it bounds VDD-to-RF_OUT coupling at low frequency (R8).
*
* Ports: c1 c2 rfout vb2 g0 g1 g2 g3 vdd vss
.subckt lna_stage2 c1 c2 rfout vb2 g0 g1 g2 g3 vdd vss
* Cc: 0.41 pF interstage coupling.
xcc c1 b cap_cmim w=16.5u l=16.5u
* Q2: 2 x Nx=10 at 2.0 mA each (bias block reference density).
xq2a c2 b vss vss npn13G2 Nx=10
xq2b c2 b vss vss npn13G2 Nx=10
* Base feed: 2 kOhm choke from vb2, base current only.
xrb vb2 b vss rppd w=0.5u l=3.62u
* Cf2: 3.0 pF, DC block on the base side of the feedback.
xcf2 b f0 cap_cmim w=44.7u l=44.7u
* R0 = 58 ohm.
xr0 f0 n3 vss rppd w=10u l=1.959u
* Segments, all 1.48 um long, width halving: 132, 66, 33, 16.5 ohm (8R .. R).
xs3 n3 n2 vss rppd w=3.44u l=1.479u
xs2 n2 n1 vss rppd w=6.875u l=1.477u
xs1 n1 n0 vss rppd w=13.75u l=1.477u
xs0 n0 c2 vss rppd w=27.5u l=1.476u
* Switches: Ron = segment/2 at tt (66, 33, 16.5, 8.3 ohm), fingers about 3.9 um.
xm3 n3 gg3 n2 w3 sg13_lv_pmos w=31.06u l=0.13u ng=8 as=8.08p ad=8.08p ps=15.8u pd=15.8u
xm2 n2 gg2 n1 w2 sg13_lv_pmos w=62.12u l=0.13u ng=16 as=16.2p ad=16.2p ps=23.8u pd=23.8u
xm1 n1 gg1 n0 w1 sg13_lv_pmos w=124.24u l=0.13u ng=32 as=32.3p ad=32.3p ps=39.8u pd=39.8u
xm0 n0 gg0 c2 w0 sg13_lv_pmos w=248.48u l=0.13u ng=64 as=64.6p ad=64.6p ps=71.8u pd=71.8u
* Gate feeds from the code buffers and well feeds from vdd: 10.4 kOhm each.
xrg3 g3 gg3 vss rppd w=0.5u l=20u
xrg2 g2 gg2 vss rppd w=0.5u l=20u
xrg1 g1 gg1 vss rppd w=0.5u l=20u
xrg0 g0 gg0 vss rppd w=0.5u l=20u
xrw3 vdd w3 vss rppd w=0.5u l=20u
xrw2 vdd w2 vss rppd w=0.5u l=20u
xrw1 vdd w1 vss rppd w=0.5u l=20u
xrw0 vdd w0 vss rppd w=0.5u l=20u
* Cout: 0.83 pF.
xco c2 rfout cap_cmim w=23.6u l=23.6u
* Supply decap at L2's supply end: 4.1 pF direct, 8.1 pF through 7 ohm (damping).
xdc1 vdd vss cap_cmim w=52u l=52u
xrdc vdd dd vss rppd w=20u l=0.25u
xdc2 dd vss cap_cmim w=73u l=73u
.ends lna_stage2
