* core_gain: skarn_core with its two coils and the chip around it, S21 at 5.8 GHz, code 8
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply and reference ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
xiref IREF vs tb_iref

* --- RF ports: RF_OUT's 50 ohm returns to VSS2 (the mixer's ground), REF_IN on 50 ohm ---
vp1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
vp2 RF_OUT VSS2 dc 0 ac 1 portnum 2 z0 50
rref REF_IN 0 50

* --- clock held (the tester's pins, the chip's ground paths and pads, code 8: harness.sp) ---
vclk nclk 0 0
.include harness.sp

.control
set num_threads=1
sp lin 1 5.8e9 5.8e9
if length(frequency) ne 1
  echo core_gain: the .sp analysis failed
  quit 1
end
let s21 = vecmax(db(S_2_1))
let s11 = vecmax(db(S_1_1))
echo s11_db = $&s11
echo s21_db = $&s21
.endc
.end
