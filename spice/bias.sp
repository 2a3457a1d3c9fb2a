* bias: skarn-lna bias block (stage currents from IREF with a PTAT share; detector and comparator bias)
* Ports: iref vb1 vb2 vdet ndet pcmp det_en det_enb vdd vss
.subckt bias iref vb1 vb2 vdet ndet pcmp det_en det_enb vdd vss
* --- IREF input --------------------------------------------------------------------------
* MN0: IREF diode, 100 uA; W/L = 5 at L = 8 um keeps it out of weak inversion (slave within 4 %
* over DIBL) and the pin 0.47 to 0.59 V, well below VDD for the chip's PMOS source.
xmn0 iref iref vss vss sg13_lv_nmos w=40u l=8u ng=4 as=10.4p ad=10.4p ps=48u pd=48u
* MN1: 50 uA into the PMOS master MP0.
xmn1 pg iref vss vss sg13_lv_nmos w=20u l=8u ng=2 as=5.2p ad=5.2p ps=24u pd=24u
xmp0 pg pg vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.4p ad=10.4p ps=48u pd=48u
* --- PTAT shaping: I(QB) = 2 I(QA) exp(-k Vbe(QA)/Vt) -------------------------------------
* MPA: copy of MP0, 50 uA into the diode QA (about 4.5 uA of it into the divider).
xmpa ba pg vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.4p ad=10.4p ps=48u pd=48u
xqa ba ba vss vss npn13G2 Nx=1
* Divider RK1/RK2, k = RK1/(RK1+RK2): QB's base sits k Vbe below QA's. k Vbe/Vt falls as
* (k Vg0)/Vt, so QB's current rises about as T (k set on runs at -40, 27, 85 C). A ratio of
* rppds of one width; RK1's 4 kOhm against QB's 0.1 uA base current is under 0.5 mV.
xrk1 ba bk vss rppd w=0.5u l=7.55u
xrk2 bk vss vss rppd w=0.5u l=177u
* QB: 2 units' area, about 25 uA at tt, 27 C into the PMOS diode MPB (DC run of the block with
* its loads).
xqb pb bk vss vss npn13G2 Nx=2
xmpb pb pb vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.4p ad=10.4p ps=48u pd=48u
* MP1: 4.4 x MPB, 111 uA, and MPK 80 uA: 191 uA into QR at tt, 27 C. QR's current, and so
* the stages', has IREF as its scale and QB's PTAT share as its temperature law. The ratio to
* the stages stays fixed (equal density), so the base-current cancellation below holds at every
* temperature.
xmp1 x pb vdd vdd sg13_lv_pmos w=177u l=4u ng=16 as=46.0p ad=46.0p ps=196u pd=196u
xmpk x pg vdd vdd sg13_lv_pmos w=64.5u l=4u ng=6 as=16.8p ad=16.8p ps=73u pd=73u
* --- Reference HBT and its PMOS-follower helper --------------------------------------------
* QR: one unit at the stages' density (Q1, Q2: 20 units each).
xqr x rb vss vss npn13G2 Nx=1
* Rcomp = 124 kOhm: 20.6 x the stages' 6 kOhm base feed (Rf + the stage's 2 kOhm choke), the
* stage-to-QR current ratio at 27 C with the stages' self-heating. Not bypassed: a 1 pF bypass
* made a pole-zero pair at 1.3 and 5 MHz (Rcomp against QR's r_pi, about 3:1) under the loop's
* 16 MHz crossover, whose slow tail read as -10.7 dB of ringing at ss_hot (bias_step bench).
xrcomp bn rb vss rppd w=0.5u l=241u
* MPF: follower, gate x, source (and its own n-well) bn, drain vss; sinks what Rfeed gives
* beyond the base currents.
xmpf vss x bn bn sg13_lv_pmos w=100u l=0.5u ng=10 as=26p ad=26p ps=110u pd=110u
* Rfeed: 3 kOhm from vdd to bn: base currents up to about 34 uA at ss_hot (4.4 mA a stage at
* VDD = 1.08 V) with about 34 uA still in the follower there, and its gm kept up for the pole
* at bn. A PMOS feed from pg (75 uA) drew 49 uA less at tt but let the supply's 1 GHz ring
* reach bn through its drain and gate capacitance: -8.8 dB of ringing at tt (bias_step bench).
xrfeed vdd bn vss rppd w=1u l=11.2u
* Cx: dominant pole of the loop at x: crossover 5 to 28 MHz over the corners, 76 to 86 degrees of
* phase margin (.ac with the loop broken at MPF's gate); the next poles, at bn and QR's base
* (Rcomp against its input capacitance), lie above 100 MHz.
xcx x vss cap_cmim w=116u l=116u
* --- Outputs to the stages: RC filter Rf = 4 kOhm, Cf = 20 pF (2 MHz) ----------------------
xrf1 bn vb1 vss rppd w=0.5u l=7.55u
xcf1 vb1 vss cap_cmim w=115.5u l=115.5u
xrf2 bn vb2 vss rppd w=0.5u l=7.55u
xcf2 vb2 vss cap_cmim w=115.5u l=115.5u
* --- Detector and comparator bias (det_en = 1) -----------------------------------------------
* MNE: slave of MN0, 20 uA, through the enable switch MNS into the PMOS master MPE.
xmne de1 iref vss vss sg13_lv_nmos w=8u l=8u ng=1 as=2.1p ad=2.1p ps=10u pd=10u
xmns pe det_en de1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* MPE: wide, long PMOS master in weak inversion, so its slaves keep their current with about
* 80 mV across them (vdet at ss_cold is 1.0 V against VDD = 1.08 V).
xmpe pe pe vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=20.8p ad=20.8p ps=90u pd=90u
xmpeu pe det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* ndet master: 10 uA (MPN, half of MPE) into sg13_lv_nmos w=2u l=2u; pulled down when off.
xmpn ndet pe vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.4p ad=10.4p ps=46u pd=46u
xmnd ndet ndet vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmndd ndet det_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* vdet: 55 uA (MPV, ten times MPE's density) into 4 kOhm and ten replica units QV1-10 at
* 5.5 uA each (the detector units' density); the detector bases draw up to about 0.5 uA of it.
* The current is set by start-up, not by the DC level: after det_en rises, vdet must charge the
* detectors' two 3 pF input caps by 0.9 V before the controller's first decision (W + S + 2
* synchroniser clocks, about 500 ns). With 5.5 uA that took over 2 us; with 55 uA deta is
* within 5 mV of its final level 320 ns after det_en at every corner (scratch transient of
* bias, det_pair and comparator). Pulled down when off.
xmpv vdet pe vdd vdd sg13_lv_pmos w=220u l=1u ng=20 as=57p ad=57p ps=260u pd=260u
xrlift vdet vr vss rppd w=0.5u l=7.42u
xqv1 vr vr vss vss npn13G2 Nx=1
xqv2 vr vr vss vss npn13G2 Nx=1
xqv3 vr vr vss vss npn13G2 Nx=1
xqv4 vr vr vss vss npn13G2 Nx=1
xqv5 vr vr vss vss npn13G2 Nx=1
xqv6 vr vr vss vss npn13G2 Nx=1
xqv7 vr vr vss vss npn13G2 Nx=1
xqv8 vr vr vss vss npn13G2 Nx=1
xqv9 vr vr vss vss npn13G2 Nx=1
xqv10 vr vr vss vss npn13G2 Nx=1
xmvd vdet det_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* pcmp master: MNC (slave of the ndet master, 10 uA) into sg13_lv_pmos w=4u l=2u on vdd;
* pulled up when off.
xmnc pcmp ndet vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpc pcmp pcmp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmpcu pcmp det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
.ends bias
