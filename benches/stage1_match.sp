* stage1_match: lna_stage1 alone, its input match over the U-NII band from a 50 ohm source
.include fixture.sp
.include ../spice/coil.sp
.include ../spice/lna_stage1.sp

* --- supply: the chip's supply path, the stage's local supply vl1 (as in skarn_lna.sp), L1 from it ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
xri1 VDD vl1 VSS rppd w=29.6u l=0.5u
vic vl1 vl 0
xl1 vl c1 VSS coil l=0.9n

* --- stage 2 as a load: its input impedance at midcode, 0.47 pF into port 2 of 29 ohm ---
cl2 c1 nl2 0.47p
vp2 nl2 VSS2 dc 0 ac 1 portnum 2 z0 29

* --- bias: replica unit at 0.2 mA at 27 C, PTAT (gm held, T1), base-current drop matched ---
biq VDD nbq I={200u*(temper+273.15)/300.15}
vbq nbq bn 0
xqr bn rbq VSS VSS npn13G2 Nx=1
rbq bn rbq 40k
cvb bn VSS 20p

* --- RF port ---
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50

* --- the chip's ground paths (stage 2's emitters return to VSS2) and the pad at RF_IN ---
xg1 VSS1 0 tb_ground l={lgnd}
xg2 VSS2 0 tb_ground l={lgnd}
xg0 VSS 0 tb_ground l={lgnd}
cpi rfin VSS1 60f

xdut rfin c1 bn vl1 VSS1 VSS lna_stage1

.control
set num_threads=1
op
let ic1 = 1000*(i(vic) - i(vbq))
echo ic1_ma = $&ic1
sp lin 5 5.725e9 5.825e9
if length(frequency) ne 5
  echo error: stage1_match: the .sp analysis failed
  quit 1
end
let s11 = db(S_1_1)
let s11w = vecmax(s11)
let s11c = s11[3]
let s21c = db(S_2_1[3])
let s21w = vecmin(db(S_2_1))
echo s11_db = $&s11w
echo s11_5g8_db = $&s11c
echo s21_5g8_db = $&s21c
echo s21_min_db = $&s21w
.endc
.end
