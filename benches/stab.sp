* stab: stability of skarn_lna from 0.1 to 20 GHz at every trim code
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
* pass 0: the fixture's ground path (lgnd, 50 pH: the datasheet's condition): k_min, mu_min;
* pass 1: 0.1 nH on each ground pin, the stability margin only: k_ground_min, mu_ground_min
let kw = 1e9
let muw = 1e9
let kgw = 1e9
let mugw = 1e9
let pass = 0
while pass < 2
  if pass = 1
    alterparam lgnd = 100p
  end
  let nc = 0
  while nc < 16
    alterparam code = $&nc
    reset
    sp dec 40 1e8 2e10
    if length(frequency) < 90
      echo stab: the .sp analysis failed at code $&nc, pass $&pass
      quit 1
    end
    let dlt = S_1_1*S_2_2 - S_1_2*S_2_1
    let kf = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(dlt)^2)/(2*mag(S_1_2*S_2_1))
    let muf = (1 - mag(S_1_1)^2)/(mag(S_2_2 - dlt*conj(S_1_1)) + mag(S_1_2*S_2_1))
    let kc = vecmin(kf)
    let muc = vecmin(muf)
    if pass = 0
      echo k_code{$&nc} = $&kc
    else
      echo k_ground_code{$&nc} = $&kc
    end
    set ks = "$&kc"
    set mus = "$&muc"
    setplot const
    let cur = $ks
    if pass = 0
      if cur < kw
        let kw = cur
      end
    else
      if cur < kgw
        let kgw = cur
      end
    end
    let cur = $mus
    if pass = 0
      if cur < muw
        let muw = cur
      end
    else
      if cur < mugw
        let mugw = cur
      end
    end
    let nc = nc + 1
  end
  let pass = pass + 1
end
echo k_min = $&kw
echo mu_min = $&muw
echo k_ground_min = $&kgw
echo mu_ground_min = $&mugw
.endc
.end
