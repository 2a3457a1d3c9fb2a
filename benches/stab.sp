* stab: stability of skarn_lna from 0.1 to 20 GHz at every trim code
*
* The whole macro from spice/skarn_lna.sp, set up as in the sparam bench (50-ohm ports on RF_IN
* and RF_OUT, REF_IN's generator idle, logic held as in mission mode, VDD through the fixture's
* supply path, whose 1 nH bond wire is part of what must stay stable). From the two-port
* S-parameters, 40 points a decade from 0.1 to 20 GHz:
*   K  = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|),  D = S11 S22 - S12 S21
*   mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)   (mu > 1 alone is unconditional)
* Prints k_min and mu_min (lowest over the sweep and over all 16 codes) and k_codeN.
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
let kw = 1e9
let muw = 1e9
let nc = 0
while nc < 16
  alterparam code = $&nc
  reset
  sp dec 40 1e8 2e10
  if length(frequency) < 90
    echo stab: the .sp analysis failed at code $&nc
    quit 1
  end
  let dlt = S_1_1*S_2_2 - S_1_2*S_2_1
  let kf = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(dlt)^2)/(2*mag(S_1_2*S_2_1))
  let muf = (1 - mag(S_1_1)^2)/(mag(S_2_2 - dlt*conj(S_1_1)) + mag(S_1_2*S_2_1))
  let kc = vecmin(kf)
  let muc = vecmin(muf)
  echo k_code{$&nc} = $&kc
  set ks = "$&kc"
  set mus = "$&muc"
  setplot const
  let cur = $ks
  if cur < kw
    let kw = cur
  end
  let cur = $mus
  if cur < muw
    let muw = cur
  end
  let nc = nc + 1
end
echo k_min = $&kw
echo mu_min = $&muw
.endc
.end
