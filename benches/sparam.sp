* sparam: S-parameters of skarn_lna over the U-NII band at every trim code
*
* The whole macro from spice/skarn_lna.sp. RF_IN and RF_OUT are the two 50-ohm ports of the .sp
* analysis; REF_IN's generator is idle (50 ohm to ground; the pin is terminated inside).
* The logic side is held as the controller holds it in mission mode: L_CODE = the code under
* test (also on FUSE), L_DETEN = L_DONE = L_FAIL = 0, each driven through 1 kOhm. CLK and
* TRIM_EN are held low through 100 ohm. VDD comes through the fixture's supply path.
* Prints (worst = highest over 5.725 to 5.825 GHz and over all 16 codes):
*   s11_db, s22_db, s11_code0_db, s11_code15_db (worst over the band at that code),
*   s21_codeN_db (S21 at 5.8 GHz, for each code N).
.include ../spice/skarn_lna.sp
.include fixture.sp

.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* --- supply and reference ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
xiref IREF vs tb_iref

* --- RF ports ---
vp1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
vp2 RF_OUT 0 dc 0 ac 1 portnum 2 z0 50
rref REF_IN 0 50

* --- pins from the tester, through a source resistance ---
vclk nclk 0 0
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

xdut RF_IN RF_OUT REF_IN IREF CLK TRIM_EN FUSE0 FUSE1 FUSE2 FUSE3
+ TRIM0 TRIM1 TRIM2 TRIM3 DONE FAIL VDD 0
+ L_CLK L_TRIM_EN L_FUSE0 L_FUSE1 L_FUSE2 L_FUSE3 L_CMP
+ L_CODE0 L_CODE1 L_CODE2 L_CODE3 L_DETEN L_DONE L_FAIL skarn_lna

.control
set num_threads=1
let s11w = -1000
let s22w = -1000
let s11c0 = 0
let s11c15 = 0
let nc = 0
while nc < 16
  alterparam code = $&nc
  reset
  sp lin 5 5.725e9 5.825e9
  if length(frequency) ne 5
    echo sparam: the .sp analysis failed at code $&nc
    quit 1
  end
  let s11 = vecmax(db(S_1_1))
  let s22 = vecmax(db(S_2_2))
  let s21c = db(S_2_1[2])
  set s11s = "$&s11"
  set s22s = "$&s22"
  echo s21_code{$&nc}_db = $&s21c
  setplot const
  let cur = $s11s
  if cur > s11w
    let s11w = cur
  end
  if nc = 0
    let s11c0 = cur
  end
  if nc = 15
    let s11c15 = cur
  end
  let cur = $s22s
  if cur > s22w
    let s22w = cur
  end
  let nc = nc + 1
end
echo s11_db = $&s11w
echo s22_db = $&s22w
echo s11_code0_db = $&s11c0
echo s11_code15_db = $&s11c15
.endc
.end
