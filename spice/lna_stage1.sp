* lna_stage1: first stage of skarn-lna. Hand-written.
*
* Q1 npn13G2 common emitter with resistive shunt feedback (Rf1 in series with Cf1) from the
* collector c1 to the base, DC-blocked input Cin, base fed from vb1 (the bias block's RC output)
* through a choke resistor. The load coil L1 (VDD to c1, 0.456 nH) is in skarn_lna.sp; with
* C1x and the devices' capacitance it resonates at 5.8 GHz, and RL1 sets c1's load so that
* Rin = (Rf1 + Zc1)/(1 + gm Zc1) is 50 ohm with Rf1 large enough for the noise figure.
*
* Q1 is two separately instanced Nx=10 units, 2.0 mA each (0.2 mA per emitter, the bias block's
* reference density; separate units halve each one's self-heating against one Nx=20 device).
* Rf1 is set with stage 2 at midcode (R9). Values from a search over the whole macro at tt
* (gain per code, S11, noise figure).
* Supply decoupling at L1's supply end: cap_cmim from VDD to VSS, part of it through a small
* rppd that damps the bond-wire (1 nH) resonance against the decap.
*
* Ports: rfin c1 vb1 vdd vss
.subckt lna_stage1 rfin c1 vb1 vdd vss
* Cin: 3.43 pF (1.5 fF/um^2), 8 ohm at 5.8 GHz.
xcin rfin b cap_cmim w=47.8u l=47.8u
* Q1: 2 x Nx=10 at 2.0 mA each, collector on c1 (VDD through L1).
xq1a c1 b vss vss npn13G2 Nx=10
xq1b c1 b vss vss npn13G2 Nx=10
* Rf1 = 269 ohm (260 ohm/sq, 4 um wide, plus heads); Cf1 = 3.0 pF blocks DC (9 ohm at 5.8 GHz).
xrf1 c1 f1 vss rppd w=4u l=3.875u
xcf1 f1 b cap_cmim w=44.7u l=44.7u
* Base feed: 2 kOhm choke from vb1 (40x Z0: about 0.1 dB of noise figure); carries only the
* base current, whose drop the bias block cancels with a ratioed resistor in its reference.
xrb vb1 b vss rppd w=0.5u l=3.62u
* C1x: 1.94 pF to VSS, tunes c1 with L1.
xc1x c1 vss cap_cmim w=36u l=36u
* RL1: 70 ohm AC load on c1 (through 3 pF, so it carries no DC: the coil current is Ic1).
xrl1 c1 rl vss rppd w=4u l=0.809u
xcl1 rl vss cap_cmim w=44.7u l=44.7u
* Supply decap at L1's supply end: 4.1 pF direct, 8.1 pF through 7 ohm (damping, near the bond
* wire and decap's sqrt(L/C)).
xdc1 vdd vss cap_cmim w=52u l=52u
xrdc vdd dd vss rppd w=20u l=0.25u
xdc2 dd vss cap_cmim w=73u l=73u
.ends lna_stage1
