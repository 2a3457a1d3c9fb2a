* skarn_core: the drawn top of the macro (layout/skarn_core.py); no ideal element, coils outside
.include lna_stage1.sp
.include lna_stage2.sp
.include bias.sp
.include det_pair.sp
.include comparator.sp

* Macro pins, the logic side (L_*: buffered pins and the comparator's decision into the
* controller; the controller's outputs into the core), then each coil site's two terminals:
* VL1/C1 for L1 (supply end, collector end), VL2/C2 for L2.
.subckt skarn_core RF_IN RF_OUT REF_IN IREF CLK TRIM_EN FUSE0 FUSE1 FUSE2 FUSE3
+ TRIM0 TRIM1 TRIM2 TRIM3 DONE FAIL VDD VSS1 VSS2 VSSR VSS
+ L_CLK L_TRIM_EN L_FUSE0 L_FUSE1 L_FUSE2 L_FUSE3 L_CMP
+ L_CODE0 L_CODE1 L_CODE2 L_CODE3 L_DETEN L_DONE L_FAIL
+ VL1 C1 VL2 C2
* --- RF path -------------------------------------------------------------------------------
* Each stage's local supply (its coil's supply end, its decaps; stage 2's switch wells and
* gate-hold caps too) is fed from VDD through 6.8 ohm (rppd 29.6 x 0.5 um, the least length;
* 27 mV at 4 mA): against each local decap's 4 ohm at 5.8 GHz it keeps each tank's current on
* its own decap and ground pin, out of the other stage's.
xri1 VDD VL1 VSS rppd w=29.6u l=0.5u
xri2 VDD VL2 VSS rppd w=29.6u l=0.5u
xs1 RF_IN C1 vb1 VL1 VSS1 VSS lna_stage1
xs2 C1 C2 RF_OUT vb2 g0 g1 g2 g3 VL2 VSS2 VSS lna_stage2
* The VDD pin's own decap for the bias, detectors, comparator and kit buffers, which reach the
* stages' decaps only through 3.4 ohm: 4.1 pF (52 um square, 6.7 ohm at 5.8 GHz) to VSS.
xdcv VDD VSS cap_cmim w=52u l=52u

* --- Bias, detectors, comparator -------------------------------------------------------------
xbias IREF vb1 vb2 vdet ndet pcmp det_en det_enb VDD VSS bias
* DET_A's input at the RF_OUT pin, the REF termination and DET_B's input at the REF_IN pin
xdet RF_OUT REF_IN deta detb vdet ndet VDD VSSR VSS det_pair
* the comparator's clock: the controller's (L_CLK) held high while det_en = 0 (the kit OR gate
* with det_enb): the latch then stays reset and no clock edge reaches the analog blocks after the
* trim (50 MHz's 115th and 116th harmonics are 5.75 and 5.8 GHz); det_en changes just after a
* rising edge, while L_CLK is high, so the gate leaves no runt pulse
xcmp deta detb cmp pcmp det_en cmp_clk VDD VSS comparator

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
xgck cmp_clk L_CLK det_enb VDD VSS sg13g2_or2_1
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
.ends skarn_core
