* bias: the bias block of skarn-lna. Hand-written.
*
* IREF (100 uA into the pin) is taken by an NMOS diode, so the pin sits at one NMOS Vgs (about
* 0.47 to 0.59 V over the corners), at least 0.45 V below VDD for the PMOS source that feeds it. An NMOS
* slave and a PMOS mirror (1/2 then x5.07) feed 254 uA into the reference HBT QR (npn13G2 Nx=1),
* which sets the stages' current density: 0.2 mA per emitter at tt, Q1 and Q2 being 2 x Nx=10
* units each. QR's collector x drives the gate of a PMOS source follower MPF whose source is
* the common base node bn (fed from vdd by an rppd that supplies all the base currents); the
* loop forces QR's collector current to 200 uA and keeps QR's Vce near Vbe - |Vgs| (0.4 V+).
* From bn each stage is fed through the RC filter Rf (4 kOhm) / Cf (20 pF) (2 MHz) and the
* stage's own 2 kOhm choke: 6 kOhm of base feed, whose drop (up to 70 mV at ss_hot, beta 330)
* is what bn's headroom can afford. QR's base is fed from bn through 15.7 x 5.96 kOhm, so its
* base-current drop equals the stages' and cancels (R7).
*
* Detector and comparator bias, on only while det_en = 1 (trim running):
*   vdet  = Vbe of ten replica npn13G2 Nx=1 units at 5.5 uA each + 55 uA x 4 kOhm (0.2 V) (R6)
*   ndet  = gate of the NMOS master diode sg13_lv_nmos w=2u l=2u, 10 uA
*   pcmp  = gate of the PMOS master diode sg13_lv_pmos w=4u l=2u, 10 uA, source on vdd
* With det_en = 0 their feed is cut (series switch), their PMOS gate line is pulled to vdd,
* ndet and vdet are pulled to vss and pcmp to vdd: no current flows in these branches.
*
* Ports: iref vb1 vb2 vdet ndet pcmp det_en det_enb vdd vss
.subckt bias iref vb1 vb2 vdet ndet pcmp det_en det_enb vdd vss
* --- IREF input and the x2 current for the reference ----------------------------------------
* MN0: IREF diode, 100 uA. W/L = 5 with 8 um channels: at W/L = 10 (weak inversion) its slave
* MN1, at another Vds, gained 6 % at ff_cold from DIBL; now within 4 %. Pin at 0.47 to 0.59 V.
xmn0 iref iref vss vss sg13_lv_nmos w=40u l=8u ng=8 as=10.4p ad=10.4p ps=48u pd=48u
* MN1: 50 uA into the PMOS master MP0.
xmn1 pg iref vss vss sg13_lv_nmos w=20u l=8u ng=4 as=5.2p ad=5.2p ps=24u pd=24u
xmp0 pg pg vdd vdd sg13_lv_pmos w=40u l=4u ng=8 as=10.4p ad=10.4p ps=48u pd=48u
* MP1: 5.07 x MP0, 254 uA into QR's collector x: the stages run at exp(-dV/Vt) = 0.72 of QR's
* density at tt (dV below), and their self-heating, 1 to 3 K above QR, adds 3 % at tt and 8 %
* at ff_cold.
xmp1 x pg vdd vdd sg13_lv_pmos w=203u l=4u ng=42 as=52.8p ad=52.8p ps=226u pd=226u
* --- Reference HBT and its PMOS-follower helper --------------------------------------------
xqr x rb vss vss npn13G2 Nx=1
* Rcomp = 93.6 kOhm (15.7 x the stages' 5.96 kOhm base feed: Rf || Ry + the stage's 2 kOhm),
* bypassed by 1 pF so that at the loop's frequencies QR's base follows bn.
xrcomp bn rb vss rppd w=0.5u l=182.0u
xccomp bn rb cap_cmim w=25.8u l=25.8u
* MPF: follower, gate x, source (and its own n-well) bn, drain vss; about 10 to 60 uA.
xmpf vss x bn bn sg13_lv_pmos w=100u l=0.5u ng=10 as=26p ad=26p ps=110u pd=110u
* Rfeed: 5.5 kOhm from vdd to bn; supplies the base currents (up to 25 uA at ss_hot), the two
* Ry dividers and the follower's current. VDD - V(bn) is about 0.16 V at ss_cold.
xrfeed vdd bn vss rppd w=1u l=21.0u
* Cx: dominant pole of the loop at x (QR's gm 7.7 mS against 10 pF).
xcx x vss cap_cmim w=82u l=82u
* --- Outputs to the stages: RC filter, Rf = 4 kOhm, Cf = 20 pF (2 MHz) -------------------
* Ry = 400 kOhm from each vb to vss divides bn by 1.01: the stages' Vbe sits dV = V(bn) Rf/(Rf+Ry)
* (8.3 mV at tt, a ratio of rppds times a Vbe) below QR's. As Ic ~ exp(-dV/Vt), and dV falls
* with temperature while Vt rises, Ic moves against a plain mirror by +1.5 % at ss_hot, -3 % at
* ss_cold and -7 % at ff_cold (power bench, both versions): the stages' gm, and so the gain,
* moves a little less with temperature (0.4 dB of the 4 dB spread at midcode).
xrf1 bn vb1 vss rppd w=0.5u l=7.55u
xcf1 vb1 vss cap_cmim w=115.5u l=115.5u
xry1 vb1 vss vss rppd w=0.5u l=778u
xrf2 bn vb2 vss rppd w=0.5u l=7.55u
xcf2 vb2 vss cap_cmim w=115.5u l=115.5u
xry2 vb2 vss vss rppd w=0.5u l=778u
* --- Detector and comparator bias (det_en = 1) -----------------------------------------------
* MNE: slave of MN0, 20 uA, through the enable switch MNS into the PMOS master MPE.
xmne de1 iref vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.1p ad=2.1p ps=10u pd=10u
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
