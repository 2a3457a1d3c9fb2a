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

.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* --- supply and reference ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
xiref IREF vs tb_iref

* --- RF source and load ---
vin nin 0 dc 0 ac 1
rs nin RF_IN 50
rload RF_OUT 0 50 noisy=0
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

* --- controller outputs, held as in mission mode, through 1 kOhm ---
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
