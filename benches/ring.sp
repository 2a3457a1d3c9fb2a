* ring: ringing of skarn_lna after a kick at RF_IN, at every trim code
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply and reference ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
xiref IREF vs tb_iref

* --- kick source and load ---
vkick nk 0 dc 0 pulse(0 20m 1n 10p 10p 30p 1)
rs nk RF_IN 50
rload RF_OUT VSS2 50
rref REF_IN 0 50

* --- clock (the rest of the tester and the controller's side: harness.sp) ---
vclk nclk 0 0
.include harness.sp

.control
set num_threads=1
save RF_OUT VSS2
let dw = -1000
let nc = 0
while nc < 16
  alterparam code = $&nc
  reset
  tran 16p 41n 0 16p
  if length(time) < 1000
    echo ring: the transient failed at code $&nc
    quit 1
  end
  let av = abs(v(RF_OUT)-v(VSS2))
  meas tran pk max av from=1n to=21n
  meas tran rg max av from=21n to=41n
  if pk <= 0
    echo ring: no response at code $&nc
    quit 1
  end
  let dc = 20*log10(rg/pk)
  echo decay_code{$&nc}_db = $&dc
  set dss = "$&dc"
  setplot const
  let cur = $dss
  if cur > dw
    let dw = cur
  end
  let nc = nc + 1
end
echo decay_db = $&dw
.endc
.end
