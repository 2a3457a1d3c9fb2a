* psrr: supply rejection of skarn_lna at every trim code
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply at the pin, with the AC excitation; the reference from the same supply ---
vsup VDD 0 dc {vdd} ac 1
xiref IREF VDD tb_iref

* --- RF ports ---
vp1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
vp2 np2 VSS2 dc 0 ac 1 portnum 2 z0 50
rref REF_IN 0 50
* --- the high-impedance load, 500 ohm || 0.2 pF to VSS2; bench switches (ideal resistors) put
* RF_OUT on the 50-ohm port (rs2 1 uohm, rshz open) or on this load (rs2 open, rshz 1 uohm) ---
rs2 RF_OUT np2 1e-6
rshz RF_OUT nhz 1e12
rhz nhz VSS2 500
chz nhz VSS2 0.2p

* --- clock (the rest of the tester and the controller's side: harness.sp) ---
vclk nclk 0 0
.include harness.sp

.control
set num_threads=1
let pw = 1e9
let pwc = -1
let pzw = 1e9
let pzc = -1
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
  let hs = vecmax(db((v(RF_OUT)-v(VSS2))/v(VDD)))
  set hss = "$&hs"
  * into 500 ohm || 0.2 pF: the supply's path, then the 5.8 GHz gain into the same load. The gain
  * subtracted is 20 log(|V(RF_OUT)| / (EMF/2)) from a 50-ohm source, which is S21 when the load
  * is 50 ohm: the signal and the supply's leak then reach the one load they share.
  alter rs2 = 1e12
  alter rshz = 1e-6
  ac dec 20 1e6 2e8
  if length(frequency) < 40
    echo psrr: the .ac analysis into the high-impedance load failed at code $&nc
    quit 1
  end
  let hz = vecmax(db((v(RF_OUT)-v(VSS2))/v(VDD)))
  set hzs = "$&hz"
  alter vsup acmag = 0
  alter vp1 acmag = 1
  ac lin 1 5.8e9 5.8e9
  if length(frequency) ne 1
    echo psrr: the 5.8 GHz .ac into the high-impedance load failed at code $&nc
    quit 1
  end
  let gz = vecmax(db(2*(v(RF_OUT)-v(VSS2))))
  set gzs = "$&gz"
  alter rs2 = 1e-6
  alter rshz = 1e12
  setplot const
  let pc = $gs - $hss
  let pz = $gzs - $hzs
  echo psrr_code{$&nc}_db = $&pc
  echo psrr_hiz_code{$&nc}_db = $&pz
  echo gain_hiz_code{$&nc}_db = $gzs
  if pc < pw
    let pw = pc
    let pwc = nc
  end
  if pz < pzw
    let pzw = pz
    let pzc = nc
  end
  let nc = nc + 1
end
echo psrr_db = $&pw
echo psrr_worst_code = $&pwc
echo psrr_hiz_db = $&pzw
echo psrr_hiz_worst_code = $&pzc
.endc
.end
