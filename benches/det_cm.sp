* det_cm: det_pair alone, its outputs' common mode with equal 60 mV peak inputs at 5.8 GHz
.include fixture.sp
.include ../spice/det_pair.sp

Vsup vsrc 0 {vdd}
xsup vsrc VDD tb_supply

* --- bias: replica unit diode at 5 uA, 0.2 V above it; NMOS master diode at 10 uA
Iq VDD qb 5u
xqr qb qb VSS VSS npn13G2 Nx=1
Vdo vdet qb 0.2
In VDD ndet 10u
xmn ndet ndet VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- the chip's ground paths and the pads at RF_OUT and REF_IN ---
xg2 VSS2 0 tb_ground l={lgnd}
xgr VSSR 0 tb_ground l={lgnd}
xg0 VSS 0 tb_ground l={lgnd}
cpo rfout VSS2 60f
cpr refin VSSR 60f

xdet rfout refin deta detb vdet ndet VDD VSSR VSS det_pair

* --- equal inputs: 120 mV peak EMF, 50 ohm sources; the mixer's 50 ohm on RF_OUT
Vref gref 0 sin(0 120m 5.8g)
Rref gref refin 50
Vrf grf 0 sin(0 120m 5.8g)
Rrf grf rfout 50
Rmix rfout VSS2 50

.options method=gear
.control
set num_threads=1
save v(deta) v(detb) v(rfout) v(refin)
tran 10p 100n 0 10p
let vcm = (v(deta) + v(detb))/2
let mark = -1e30
let cm0 = mark
let cm1 = mark
let arf = mark
let aref = mark
meas tran cm0 avg vcm from=80n to=90n
meas tran cm1 avg vcm from=90n to=100n
meas tran arf rms v(rfout) from=90n to=100n
meas tran aref rms v(refin) from=90n to=100n
let ok = (cm0 gt mark) and (cm1 gt mark) and (arf gt 0) and (aref gt 0)
if ok
  let ok = abs(cm1 - cm0) lt 0.5m
end
if ok
  let det_cm_v = cm1
  let pin_rf_mv = 1000*sqrt(2)*arf
  let pin_ref_mv = 1000*sqrt(2)*aref
  echo "pin_rf_mv = $&pin_rf_mv"
  echo "pin_ref_mv = $&pin_ref_mv"
  echo "det_cm_v = $&det_cm_v"
else
  echo "error: det_cm: a measure failed or the common mode had not settled"
end
.endc
.end
