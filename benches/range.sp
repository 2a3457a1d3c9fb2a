* range: skarn_lna's gain at 5.8 GHz at every code with each ground pin's path at 0, 50 and 100 pH
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply and reference ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
xiref IREF vs tb_iref

* --- RF ports: the source returns to the board's ground, the mixer to VSS2 ---
vp1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
vp2 RF_OUT VSS2 dc 0 ac 1 portnum 2 z0 50

* --- clock (the rest of the tester and the controller's side: harness.sp) ---
vclk nclk 0 0
.include harness.sp

.control
set num_threads=1
* "0 pH" is 1 fH: ngspice takes no inductor of zero value
let lset = vector(3)
let lset[0] = 1e-15
let lset[1] = 50e-12
let lset[2] = 100e-12
let li = 0
while li < 3
  let lv = lset[li]
  let lph = floor(lv*1e12 + 0.5)
  alterparam lgnd = $&lv
  let nc = 0
  while nc < 16
    alterparam code = $&nc
    reset
    sp lin 1 5.8e9 5.8e9
    if length(frequency) ne 1
      echo range: the .sp analysis failed at code $&nc
      quit 1
    end
    let g = db(S_2_1)
    let s11 = db(S_1_1)
    echo s21_l{$&const.lph}_code{$&const.nc}_db = $&g
    echo s11_l{$&const.lph}_code{$&const.nc}_db = $&s11
    setplot const
    let nc = nc + 1
  end
  let li = li + 1
end
.endc
.end
