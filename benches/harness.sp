* harness: the macro in mission mode, as the decks share it.
.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* --- pins from the tester, through a source resistance ---
rclk nclk CLK 100
vten nten 0 0
rten nten TRIM_EN 100
vf0 nf0 0 {b0*vdd}
rf0 nf0 FUSE0 100
vf1 nf1 0 {b1*vdd}
rf1 nf1 FUSE1 100
vf2 nf2 0 {b2*vdd}
rf2 nf2 FUSE2 100
vf3 nf3 0 {b3*vdd}
rf3 nf3 FUSE3 100

* --- controller outputs (logic side), held as in mission mode, through 1 kOhm ---
vlc0 nlc0 0 {b0*vdd}
rlc0 nlc0 L_CODE0 1k
vlc1 nlc1 0 {b1*vdd}
rlc1 nlc1 L_CODE1 1k
vlc2 nlc2 0 {b2*vdd}
rlc2 nlc2 L_CODE2 1k
vlc3 nlc3 0 {b3*vdd}
rlc3 nlc3 L_CODE3 1k
vlde nlde 0 0
rlde nlde L_DETEN 1k
vldn nldn 0 0
rldn nldn L_DONE 1k
vlfl nlfl 0 0
rlfl nlfl L_FAIL 1k

* --- outputs of the netlist: small loads ---
cl1 L_CLK 0 2f
cl2 L_TRIM_EN 0 2f
cl3 L_FUSE0 0 2f
cl4 L_FUSE1 0 2f
cl5 L_FUSE2 0 2f
cl6 L_FUSE3 0 2f
cl7 L_CMP 0 2f
ct0 TRIM0 0 2f
ct1 TRIM1 0 2f
ct2 TRIM2 0 2f
ct3 TRIM3 0 2f
ctd DONE 0 2f
ctf FAIL 0 2f

* --- the chip's ground paths and pads (fixture.sp); RF_OUT's load returns to VSS2 ---
xchip RF_IN RF_OUT REF_IN VSS1 VSS2 VSSR VSS 0 tb_chip l={lgnd}

xdut RF_IN RF_OUT REF_IN IREF CLK TRIM_EN FUSE0 FUSE1 FUSE2 FUSE3
+ TRIM0 TRIM1 TRIM2 TRIM3 DONE FAIL VDD VSS1 VSS2 VSSR VSS
+ L_CLK L_TRIM_EN L_FUSE0 L_FUSE1 L_FUSE2 L_FUSE3 L_CMP
+ L_CODE0 L_CODE1 L_CODE2 L_CODE3 L_DETEN L_DONE L_FAIL skarn_lna
