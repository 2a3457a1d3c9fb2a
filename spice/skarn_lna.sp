* skarn_lna: the macro: the drawn core (spice/skarn_core.sp) and its two lumped coils
* The core and the coil are included for running by hand; signoff takes its own copies of them.
.include skarn_core.sp
.include coil.sp

* Macro pins, then the logic side: buffered pins and the comparator's decision into the
* controller (L_CLK .. L_CMP), the controller's outputs into this netlist (L_CODE0 .. L_FAIL).
.subckt skarn_lna RF_IN RF_OUT REF_IN IREF CLK TRIM_EN FUSE0 FUSE1 FUSE2 FUSE3
+ TRIM0 TRIM1 TRIM2 TRIM3 DONE FAIL VDD VSS1 VSS2 VSSR VSS
+ L_CLK L_TRIM_EN L_FUSE0 L_FUSE1 L_FUSE2 L_FUSE3 L_CMP
+ L_CODE0 L_CODE1 L_CODE2 L_CODE3 L_DETEN L_DONE L_FAIL
* Ground pins: VSS1 stage 1's emitters and decaps; VSS2 stage 2's, and the return of RF_OUT's
* load; VSSR the REF termination's return; VSS the one substrate net (every tap and device
* substrate pin), the bias, detectors, comparator and kit buffers.
xcore RF_IN RF_OUT REF_IN IREF CLK TRIM_EN FUSE0 FUSE1 FUSE2 FUSE3
+ TRIM0 TRIM1 TRIM2 TRIM3 DONE FAIL VDD VSS1 VSS2 VSSR VSS
+ L_CLK L_TRIM_EN L_FUSE0 L_FUSE1 L_FUSE2 L_FUSE3 L_CMP
+ L_CODE0 L_CODE1 L_CODE2 L_CODE3 L_DETEN L_DONE L_FAIL
+ vl1 c1 vl2 c2 skarn_core
* Each coil's value is the whole inductance from the stage to its supply end: the drawn spiral
* plus the core's straps to its site, which capacitance-only extraction leaves as one net each
* (layout/skarn_core.py prints them: a flat bar's estimate, then 1 pH/um as the upper bound).
* L1: stage 1's collector load from vl1 (value set with stage 1, see lna_stage1.sp); straps C1
* 67.2 um and VL1 39.4 um of TopMetal1, 52 to 106 pH: the spiral drawn at 0.80 to 0.85 nH
xl1 vl1 c1 VSS coil l=0.9n
* L2: stage 2's collector load from vl2; 4 nH tunes c2's capacitance (Q2, the switch column,
* Cout's share and the drawn wiring) near 5.8 GHz and widens the trim range at ss_hot; straps
* C2 68.7 um and VL2 16.5 um, 44 to 85 pH: the spiral drawn at 3.92 to 3.96 nH
xl2 vl2 c2 VSS coil l=4n
.ends skarn_lna
