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

* --- supply and reference ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
xiref IREF vs tb_iref

* --- RF ports ---
vp1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
vp2 RF_OUT 0 dc 0 ac 1 portnum 2 z0 50
rref REF_IN 0 50

* --- clock (the rest of the tester and the controller's side: harness.sp) ---
vclk nclk 0 0
.include harness.sp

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
