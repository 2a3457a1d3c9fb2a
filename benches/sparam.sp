* sparam: S-parameters of skarn_lna over the U-NII band at every trim code
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply and reference ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
xiref IREF vs tb_iref

* --- RF ports ---
vp1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
vp2 RF_OUT VSS2 dc 0 ac 1 portnum 2 z0 50
rref REF_IN 0 50

* --- clock (the rest of the tester and the controller's side: harness.sp) ---
vclk nclk 0 0
.include harness.sp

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
  * S11 at each of the five frequencies at codes 0, 8 and 15, for the datasheet's plot
  if (nc = 0) or (nc = 8) or (nc = 15)
    let s11f = db(S_1_1)
    let nf = 0
    while nf < 5
      let v1 = s11f[nf]
      echo s11_code{$&nc}_f{$&nf}_db = $&v1
      let nf = nf + 1
    end
  end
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
