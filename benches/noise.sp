* noise: NF over the band at every code from .noise; each block's share at code 0 (noise_groups.py)
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply and reference ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
xiref IREF vs tb_iref

* --- RF source and load ---
vin nin 0 dc 0 ac 1
rs nin RF_IN 50
* the mixer's 50 ohm, noiseless: its own noise is not charged to the LNA
rload RF_OUT VSS2 50 noisy=0
rref REF_IN 0 50

* --- clock (the rest of the tester and the controller's side: harness.sp) ---
vclk nclk 0 0
.include harness.sp

.control
set num_threads=1
let kb = 1.380649e-23
let nc = 0
let nfw = -1000
let nc = 0
while nc < 16
  alterparam code = $&nc
  reset
  noise v(RF_OUT,VSS2) vin lin 5 5.725e9 5.825e9 1
  setplot previous
  if length(frequency) ne 5
    echo noise: the .noise analysis failed at code $&nc
    quit 1
  end
  * NF = 10 log(1 + (Vn_in^2 - Vn_src^2)/(4 k T0 Rs)), T0 = 290 K: the source's share of the
  * input-referred noise, at the run's temperature, is replaced by a 290 K source's
  let vsrc2 = inoise_spectrum^2*(onoise_rs/onoise_spectrum)^2
  let fct = 1 + (inoise_spectrum^2 - vsrc2)/(4*kb*290*50)
  let nfc = vecmax(10*log10(fct))
  * NF at each of the five frequencies at codes 0, 8 and 15, for the datasheet's plot
  if (nc = 0) or (nc = 8) or (nc = 15)
    let nff = 10*log10(fct)
    let nf = 0
    while nf < 5
      let v1 = nff[nf]
      echo nf_code{$&nc}_f{$&nf}_db = $&v1
      let nf = nf + 1
    end
  end
  echo nf_code{$&nc}_db = $&nfc
  * every device's output noise at code 0 (the worst code) for the groups
  if nc = 0
    set filetype=ascii
    write noise_code0.raw
  end
  set nfs = "$&nfc"
  setplot const
  let cur = $nfs
  if cur > nfw
    let nfw = cur
  end
  let nc = nc + 1
end
echo nf_db = $&nfw
.endc
.end
