* coil: lumped spiral load inductor (Q = 10 at 5.8 GHz), outside the drawn core. Ports: a b sub
.subckt coil a b sub l=1n
* Series loss for Q = 10 at 5.8 GHz: R = 2 pi 5.8 GHz l / 10.
.param rs = {2*3.14159265*5.8e9*l/10}
* Winding capacitance to the substrate, 20 fF a nH, half at each end (an estimate); it returns
* through sub, the substrate's pin (the macro ties it to VSS), not the ideal board ground.
.param cw = {20f*l/1n}
L1 a m {l}
R1 m b {rs}
C1 a sub {cw/2}
C2 b sub {cw/2}
.ends coil
