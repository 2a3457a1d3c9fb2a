* noise: noise figure of skarn_lna over the U-NII band at every trim code, from .noise
*
* The whole macro from spice/skarn_lna.sp. RF_IN is driven by vin through a 50-ohm source
* resistor (the only noise source that the noise factor counts as the source's); RF_OUT is
* loaded by a noiseless 50 ohm (noisy=0), so the load's own noise is not charged to the LNA.
* REF_IN's generator is idle (50 ohm). The logic side is held as in mission mode (L_CODE = the
* code under test, L_DETEN = L_DONE = L_FAIL = 0, through 1 kOhm); CLK, TRIM_EN and FUSE pins
* through 100 ohm. VDD through the fixture's supply path. The default solver (KLU breaks .noise).
*
* NF = 10 log10(1 + (Vn_in^2 - Vn_src^2) / (4 k T0 Rs)), T0 = 290 K: Vn_in is ngspice's
* input-referred noise density, which includes the source resistor at the run's temperature;
* that share (Vn_in^2 times rs's share of the output noise) is taken out and the standard 290 K
* source put in its place.
* Prints nf_db (worst over 5.725 to 5.825 GHz and over all 16 codes), nf_codeN_db (worst over
* the band at each code), and, to show that the kit's poly resistors make noise, the thermal
* noise of Rf1 (rppd) at RF_OUT: rf1_noise_nv (nV/sqrt(Hz), at 5.8 GHz, midcode) and its share
* of the output noise, rf1_noise_pct.
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply and reference ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
xiref IREF vs tb_iref

* --- RF source and load ---
vin nin 0 dc 0 ac 1
rs nin RF_IN 50
rload RF_OUT 0 50 noisy=0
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
  noise v(RF_OUT) vin lin 5 5.725e9 5.825e9 1
  setplot previous
  if length(frequency) ne 5
    echo noise: the .noise analysis failed at code $&nc
    quit 1
  end
  let vsrc2 = inoise_spectrum^2*(onoise_rs/onoise_spectrum)^2
  let fct = 1 + (inoise_spectrum^2 - vsrc2)/(4*kb*290*50)
  let nfc = vecmax(10*log10(fct))
  echo nf_code{$&nc}_db = $&nfc
  if nc = 8
    let rfn = onoise_n.xdut.xs1.xrf1.nr1[2]
    let rfp = 100*(onoise_n.xdut.xs1.xrf1.nr1[2]/onoise_spectrum[2])^2
    if length(rfn) ne 1
      echo noise: no noise contribution found for Rf1
      quit 1
    end
    let rfnv = rfn*1e9
    echo rf1_noise_nv = $&rfnv
    echo rf1_noise_pct = $&rfp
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
