* coil: lumped model of a spiral load inductor, outside the drawn core.
* Series loss sized for Q = 10 at 5.8 GHz: R = 2*pi*5.8e9*l/10. Magic extracts no
* inductance and the kit ships no inductor model for ngspice, so this stays a model.
* A shunt capacitance of 20 fF a nH to the substrate stands for the winding's
* capacitance to ground (an estimate, not an extraction).
.subckt coil a b l=1n
.param rs = {2*3.14159265*5.8e9*l/10}
.param cw = {20f*l/1n}
L1 a m {l}
R1 m b {rs}
C1 a 0 {cw/2}
C2 b 0 {cw/2}
.ends coil
