* lna_stage1: input stage, npn13G2 common emitter with shunt feedback. Ports: rfin c1 vb1 vdd vss1 vss
* vss1 (pin VSS1): emitters, C1x and the decaps' bottom plates; vss: the substrate (taps, device substrate pins).
.subckt lna_stage1 rfin c1 vb1 vdd vss1 vss
* Cin: 3.43 pF (1.5 fF/um^2), 8 ohm at 5.8 GHz.
xcin rfin b cap_cmim w=47.8u l=47.8u
* Q1: 2 x Nx=10, 2.0 mA each at 27 C (0.2 mA an emitter, the bias block's reference density;
* two units halve each one's self-heating against one Nx=20).
xq1a c1 b vss1 vss npn13G2 Nx=10
xq1b c1 b vss1 vss npn13G2 Nx=10
* Rf1 = 290 ohm (w = 4 um: 64.6 ohm/um plus 17.5 ohm of heads): Rin = Rf1/(1 + |Av1|) plus
* wT Le, the real part that the 50 pH of the VSS1 pin adds under Q1's emitter: Zin 70 - j26 ohm
* at ss_hot, code 0 (S11 -12 dB); its current noise, 4kT/Rf1, is 0.17 of the source's.
xrf1 c1 f1 vss rppd w=4u l=4.218u
* Cf1: 3.0 pF, blocks DC (9 ohm at 5.8 GHz).
xcf1 f1 b cap_cmim w=44.7u l=44.7u
* Base feed: 2 kOhm choke from vb1 (40 x Z0); carries only the base current, whose drop the bias
* block cancels with a ratioed resistor in its reference.
xrb vb1 b vss rppd w=0.5u l=3.62u
* C1x: 0.87 pF to VSS1, tunes c1 with L1 (0.9 nH, in skarn_lna.sp) at 5.8 GHz (L1 C1x as with
* 0.7 nH and 1.2 pF, less c1's own 0.27 pF); the tank's loss (Q = 10, 328 ohm) and stage 2's input
* through Cc are c1's only load, so stage 1 carries 9 to 10 dB of the gain, and the higher tank
* impedance lowers Rin = (Rf1 + ZL)/(1 + gm ZL) while it raises the gain (design review D4).
xc1x c1 vss1 cap_cmim w=24.1u l=24.1u
* Supply decap at L1's supply end: 4.1 pF direct, 8.1 pF through 6.8 ohm (29.6 x 0.5 um, the
* rppd's least length; damps the supply path's resonance (bond wire and the level above's 6.8 ohm
* feed) against the decap, near sqrt(L/C)).
xdc1 vdd vss1 cap_cmim w=52u l=52u
xrdc vdd dd vss rppd w=29.6u l=0.5u
xdc2 dd vss1 cap_cmim w=73u l=73u
.ends lna_stage1
