* iip3: two-tone third-order intercept of skarn_lna at midcode, from a transient
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply and reference ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
vir vsi 0 {vdd}
xiref IREF vsi tb_iref

* --- two tones from a 50-ohm source, 50-ohm load ---
vt1 nt1 0 dc 0 sin(0 20m 5.79e9 0 0 0)
vt2 nt2 nt1 dc 0 sin(0 20m 5.80e9 0 0 0)
rs nt2 RF_IN 50
rload RF_OUT VSS2 50
rref REF_IN 0 50

* --- clock (the rest of the tester and the controller's side: harness.sp) ---
vclk nclk 0 0
.include harness.sp

.control
set num_threads=1
save RF_OUT VSS2
tran 4p 120n 20n 4p
if length(time) < 1000
  echo iip3: the transient failed
  quit 1
end
linearize v(RF_OUT) v(VSS2)
let vo = v(RF_OUT)-v(VSS2)
let tt = time
let c1 = mean(vo*cos(2*pi*5.79e9*tt))
let s1 = mean(vo*sin(2*pi*5.79e9*tt))
let c2 = mean(vo*cos(2*pi*5.80e9*tt))
let s2 = mean(vo*sin(2*pi*5.80e9*tt))
let c3 = mean(vo*cos(2*pi*5.78e9*tt))
let s3 = mean(vo*sin(2*pi*5.78e9*tt))
let c4 = mean(vo*cos(2*pi*5.81e9*tt))
let s4 = mean(vo*sin(2*pi*5.81e9*tt))
let a1 = 2*sqrt(c1^2 + s1^2)
let a2 = 2*sqrt(c2^2 + s2^2)
let a3 = 2*sqrt(c3^2 + s3^2)
let a4 = 2*sqrt(c4^2 + s4^2)
if a1 <= 0 or a2 <= 0 or a3 <= 0 or a4 <= 0
  echo iip3: a tone is missing
  quit 1
end
let pin = 10*log10(0.020^2/(8*50)/1e-3)
let p1 = 10*log10(a1^2/(2*50)/1e-3)
let p2 = 10*log10(a2^2/(2*50)/1e-3)
let p3 = 10*log10(a3^2/(2*50)/1e-3)
let p4 = 10*log10(a4^2/(2*50)/1e-3)
let pf = (p1 + p2)/2
let pim = p3
if p4 > p3
  let pim = p4
end
if pf - pim > 120
  echo iip3: IM3 below the numerical floor
  quit 1
end
let iip = pin + (pf - pim)/2
let g2 = pf - pin
let dbc = pim - pf
echo iip3_dbm = $&iip
echo gain_2t_db = $&g2
echo im3_dbc = $&dbc
.endc
.end
