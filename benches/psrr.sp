* psrr: supply rejection of skarn_lna at every trim code
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply at the pin, with the AC excitation; the reference from the same supply ---
vsup VDD 0 dc {vdd} ac 1
xiref IREF VDD tb_iref

* --- RF ports ---
vp1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
vp2 RF_OUT VSS2 dc 0 ac 1 portnum 2 z0 50
rref REF_IN 0 50

* --- clock (the rest of the tester and the controller's side: harness.sp) ---
vclk nclk 0 0
.include harness.sp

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
  let hs = vecmax(db((v(RF_OUT)-v(VSS2))/v(VDD)))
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
