* skarn_lna: the level above the leaf blocks: stages, coils, bias, detectors, comparator, kit
* buffers to and from the controller (pins, and the L_* nodes of the logic side).
* The leaves are included for running by hand; signoff takes its own copies of them.
.include lna_stage1.sp
.include lna_stage2.sp
.include bias.sp
.include det_pair.sp
.include comparator.sp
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

* --- RF path -------------------------------------------------------------------------------
* Each stage's local supply, vl1 and vl2 (its coil's supply end, its decaps; stage 2's switch
* wells and gate-hold caps too), fed from VDD through 6.8 ohm (rppd 29.6 x 0.5 um, the least
* length; 27 mV at 4 mA): against each local decap's 4 ohm at 5.8 GHz, it keeps each tank's
* current on its own decap and ground pin, out of the other stage's.
xri1 VDD vl1 VSS rppd w=29.6u l=0.5u
xri2 VDD vl2 VSS rppd w=29.6u l=0.5u
xs1 RF_IN c1 vb1 vl1 VSS1 VSS lna_stage1
* L1: stage 1's collector load from vl1 (value set with stage 1, see lna_stage1.sp)
xl1 vl1 c1 VSS coil l=0.9n
xs2 c1 c2 RF_OUT vb2 g0 g1 g2 g3 vl2 VSS2 VSS lna_stage2
* L2: stage 2's collector load from vl2; 4 nH tunes c2's capacitance (Q2, the switch column,
* Cout's share and the drawn wiring) near 5.8 GHz and widens the trim range at ss_hot
xl2 vl2 c2 VSS coil l=4n
* The VDD pin's own decap for the bias, detectors, comparator and kit buffers, which reach the
* stages' decaps only through 3.4 ohm: 4.1 pF (52 um square, 6.7 ohm at 5.8 GHz) to VSS, their
* ground.
xdcv VDD VSS cap_cmim w=52u l=52u

* --- Bias, detectors, comparator -------------------------------------------------------------
xbias IREF vb1 vb2 vdet ndet pcmp det_en det_enb VDD VSS bias
xdet RF_OUT REF_IN deta detb vdet ndet VDD VSSR VSS det_pair
xcmp deta detb cmp pcmp det_en VDD VSS comparator

* --- Kit buffers between logic and the analog blocks -------------------------------------------
* Code to the stage-2 switch gates (each gate has its own >= 10 kOhm feed inside lna_stage2,
* so a 1x buffer is ample: it charges well under 100 fF).
xbg0 g0 L_CODE0 VDD VSS sg13g2_buf_1
xbg1 g1 L_CODE1 VDD VSS sg13g2_buf_1
xbg2 g2 L_CODE2 VDD VSS sg13g2_buf_1
xbg3 g3 L_CODE3 VDD VSS sg13g2_buf_1
* Detector and comparator enable, both senses for the bias switches.
xbde det_en L_DETEN VDD VSS sg13g2_buf_1
xide det_enb det_en VDD VSS sg13g2_inv_1
* Comparator decision to the controller.
xbcm L_CMP cmp VDD VSS sg13g2_buf_1
* Pins into the controller.
xbck L_CLK CLK VDD VSS sg13g2_buf_2
xbte L_TRIM_EN TRIM_EN VDD VSS sg13g2_buf_1
xbf0 L_FUSE0 FUSE0 VDD VSS sg13g2_buf_1
xbf1 L_FUSE1 FUSE1 VDD VSS sg13g2_buf_1
xbf2 L_FUSE2 FUSE2 VDD VSS sg13g2_buf_1
xbf3 L_FUSE3 FUSE3 VDD VSS sg13g2_buf_1
* Controller outputs to the pins (the tester's load is off chip: 2x drive).
xbt0 TRIM0 L_CODE0 VDD VSS sg13g2_buf_2
xbt1 TRIM1 L_CODE1 VDD VSS sg13g2_buf_2
xbt2 TRIM2 L_CODE2 VDD VSS sg13g2_buf_2
xbt3 TRIM3 L_CODE3 VDD VSS sg13g2_buf_2
xbdn DONE L_DONE VDD VSS sg13g2_buf_2
xbfl FAIL L_FAIL VDD VSS sg13g2_buf_2

* --- Estimated wire loads (cparasitic: the kit's wire capacitor, which follows the corner) ----
* Logic nets: about 50 um of Metal2 each, 5 fF.
xwg0 g0 VSS cparasitic c=5f
xwg1 g1 VSS cparasitic c=5f
xwg2 g2 VSS cparasitic c=5f
xwg3 g3 VSS cparasitic c=5f
xwde det_en VSS cparasitic c=5f
xwdb det_enb VSS cparasitic c=5f
xwcm cmp VSS cparasitic c=5f
* RF nets between blocks: about 30 um of wide TopMetal each, 10 fF.
xwc1 c1 VSS cparasitic c=10f
xwc2 c2 VSS cparasitic c=10f
* Local supplies from the isolating rppds to the coils' supply ends and the stages' vdd ports:
* about 30 um of wide TopMetal each, 10 fF.
xwvl1 vl1 VSS cparasitic c=10f
xwvl2 vl2 VSS cparasitic c=10f
xwro RF_OUT VSS cparasitic c=10f
xwri RF_IN VSS cparasitic c=10f
xwrf REF_IN VSS cparasitic c=10f
* Bias and detector nets: about 40 um of Metal2, 4 fF.
xwv1 vb1 VSS cparasitic c=4f
xwv2 vb2 VSS cparasitic c=4f
xwvd vdet VSS cparasitic c=4f
xwnd ndet VSS cparasitic c=4f
xwpc pcmp VSS cparasitic c=4f
xwda deta VSS cparasitic c=4f
xwdb2 detb VSS cparasitic c=4f
.ends skarn_lna
