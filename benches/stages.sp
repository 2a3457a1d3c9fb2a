* stages: the two stages, the bias block and the coils around the fixture, for the large-signal decks
* The deck sets .param code, gives the supply's source (vsup, from vs to 0) and drives RF_IN (a
* 50-ohm source returning to the board's ground, 0). The coils' values are spice/skarn_lna.sp's.
* --- supply through the chip's path (fixture.sp), and the reference ---
xsup vs VDD tb_supply
xiref IREF VDD tb_iref

* --- the bias block; 0 V sources between its outputs and the stages' base feeds, which carry
* only the base current (the bias RC's 20 pF sits on the bias side) ---
xbias IREF vb1o vb2o vdet ndet pcmp den denb VDD VSS bias
vib1 vb1o vb1 0
vib2 vb2o vb2 0
* each stage's local supply through its isolating rppd, as spice/skarn_core.sp has it
xri1 VDD vl1 VSS rppd w=29.6u l=0.5u
xri2 VDD vl2 VSS rppd w=29.6u l=0.5u
xdcv VDD VSS cap_cmim w=52u l=52u
xs1 RF_IN c1 vb1 vl1 VSS1 VSS lna_stage1
xl1 vl1 c1 VSS coil l=0.9n
xs2 c1 c2 RF_OUT vb2 g0 g1 g2 g3 vl2 VSS2 VSS lna_stage2
xl2 vl2 c2 VSS coil l=4n
* the drawn top's straps on the RF nets, beyond the leaves' own capacitance: skarn_core's
* extraction (benches/model.py's strap_loads), to the nearest fF; tests/test_deck_straps.py holds
* them to the extraction of the last signoff run
cwc1 c1 VSS 51f
cwc2 c2 VSS 22f
cwro RF_OUT VSS 65f
cwri RF_IN VSS 2f
rload RF_OUT VSS2 50
* the chip's ground paths and pads (fixture.sp)
xchip RF_IN RF_OUT REF_IN VSS1 VSS2 VSSR VSS 0 tb_chip l={lgnd}
rref REF_IN VSSR 50
* detectors off, as in mission mode; their loads on vdet, ndet, pcmp are small and held off
rden den 0 1k
rdenb denb VDD 1k
cvd vdet 0 0.1p
cnd ndet 0 0.1p
cpc pcmp 0 0.1p

* --- the code on the switch gates, through 1 kOhm as from the kit buffers ---
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
vg0 ng0 0 {b0*vdd}
rg0 ng0 g0 1k
vg1 ng1 0 {b1*vdd}
rg1 ng1 g1 1k
vg2 ng2 0 {b2*vdd}
rg2 ng2 g2 1k
vg3 ng3 0 {b3*vdd}
rg3 ng3 g3 1k
