* stage2_span: lna_stage2 alone, its gain at 5.8 GHz at codes 0 and 15 and the span between them
.include fixture.sp
.include ../spice/coil.sp
.include ../spice/lna_stage2.sp

.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* --- supply: the chip's supply path, the stage's local supply vl2 (as in skarn_lna.sp), L2 from it ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
xri2 VDD vl2 VSS rppd w=29.6u l=0.5u
vic vl2 vl 0
xl2 vl c2 VSS coil l=4n

* --- bias: replica unit at 0.2 mA at 27 C, PTAT (gm held, T1), base-current drop matched ---
biq VDD nbq I={200u*(temper+273.15)/300.15}
vbq nbq bn 0
xqr bn rbq VSS VSS npn13G2 Nx=1
rbq bn rbq 40k
cvb bn VSS 20p

* --- code on the gate feeds through 1 kOhm ---
vg0 ng0 0 {b0*vdd}
rg0 ng0 g0 1k
vg1 ng1 0 {b1*vdd}
rg1 ng1 g1 1k
vg2 ng2 0 {b2*vdd}
rg2 ng2 g2 1k
vg3 ng3 0 {b3*vdd}
rg3 ng3 g3 1k

* --- RF ports: c1 (the stage-1 side) and rfout (the mixer) ---
vp1 c1 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout VSS2 dc 0 ac 1 portnum 2 z0 50

* --- the chip's ground paths and the pad at RF_OUT; the mixer returns to VSS2 ---
xg2 VSS2 0 tb_ground l={lgnd}
xg0 VSS 0 tb_ground l={lgnd}
cpo rfout VSS2 60f

xdut c1 c2 rfout bn g0 g1 g2 g3 vl2 VSS2 VSS lna_stage2

.control
set num_threads=1
let g = vector(16)
let nc = 0
while nc < 16
  alterparam code = $&nc
  reset
  sp lin 5 5.725e9 5.825e9
  if length(frequency) ne 5
    echo error: stage2_span: the .sp analysis failed at code $&nc
    quit 1
  end
  let s21c = db(S_2_1[3])
  set s21s = "$&s21c"
  setplot const
  let g[nc] = $s21s
  echo s21_code{$&nc}_db = $s21s
  if nc = 0
    op
    let ic2 = 1000*(i(vic) - i(vbq))
    echo ic2_ma = $&ic2
    setplot const
  end
  let nc = nc + 1
end
let smin = 1000
let smax = -1000
let k = 1
while k < 16
  let st = g[k] - g[k - 1]
  if st < smin
    let smin = st
  end
  if st > smax
    let smax = st
  end
  let k = k + 1
end
let span = g[15] - g[0]
echo step_min_db = $&smin
echo step_max_db = $&smax
echo span_db = $&span
.endc
.end
