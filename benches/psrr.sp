* psrr: supply rejection of skarn_lna at every trim code
*
* PSRR = S21 at 5.8 GHz (dB) minus the VDD-to-RF_OUT gain (dB), worst over 1 to 200 MHz, at
* each code; the bench prints the worst over all 16 codes, psrr_db, and the code where it is,
* psrr_worst_code, plus psrr_codeN_db. The AC source drives the VDD pin itself (no bond wire:
* the worst case for this path). RF_IN and RF_OUT are 50-ohm ports (RF_IN's idle during the
* supply sweep, RF_OUT's a 50-ohm load then); REF_IN's generator is idle (50 ohm). The logic is
* held as in mission mode. The VDD-to-RF_OUT gain is V(RF_OUT)/V(VDD) with RF_OUT loaded by the
* port's 50 ohm.
.include ../spice/skarn_lna.sp
.include fixture.sp

.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* --- supply at the pin, with the AC excitation; the reference from the same supply ---
vsup VDD 0 dc {vdd} ac 1
xiref IREF VDD tb_iref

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
let pw = 1e9
let pwc = -1
let nc = 0
while nc < 16
  alterparam code = $&nc
  reset
  alter vsup acmag = 0
  alter vp1 acmag = 1
  alter vp2 acmag = 1
  sp lin 1 5.8e9 5.8e9
  if length(frequency) ne 1
    echo psrr: the .sp analysis failed at code $&nc
    quit 1
  end
  let g = vecmax(db(S_2_1))
  set gs = "$&g"
  alter vsup acmag = 1
  alter vp1 acmag = 0
  alter vp2 acmag = 0
  ac dec 20 1e6 2e8
  if length(frequency) < 40
    echo psrr: the .ac analysis failed at code $&nc
    quit 1
  end
  let hs = vecmax(db(v(RF_OUT)/v(VDD)))
  set hss = "$&hs"
  setplot const
  let pc = $gs - $hss
  echo psrr_code{$&nc}_db = $&pc
  if pc < pw
    let pw = pc
    let pwc = nc
  end
  let nc = nc + 1
end
echo psrr_db = $&pw
echo psrr_worst_code = $&pwc
.endc
.end
