* power: supply power of skarn_lna with the trim idle, from a transient
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply and reference ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
vir vsi 0 {vdd}
xiref irx vsi tb_iref
vmi irx IREF 0

* --- RF ports idle ---
rsrc RF_IN 0 50
rload RF_OUT VSS2 50
rref REF_IN 0 50

* --- clock (the rest of the tester and the controller's side: harness.sp) ---
* the run's temperature as a voltage (1 V a kelvin), for Vt = k T / q
btj ntj 0 v=temper+273.15
rtj ntj 0 1meg
vclk nclk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
.include harness.sp

.control
set num_threads=1
save VDD IREF ntj vsup#branch vmi#branch l.xdut.xl1.l1#branch l.xdut.xl2.l1#branch
tran 20p 400n
if length(time) < 100
  echo power: the transient failed
  quit 1
end
let ppin = -v(VDD)*vsup#branch
meas tran pmac avg ppin from=300n to=400n
meas tran ir avg vmi#branch from=300n to=400n
meas tran i1 avg l.xdut.xl1.l1#branch from=300n to=400n
meas tran i2 avg l.xdut.xl2.l1#branch from=300n to=400n
meas tran vpin avg v(IREF) from=300n to=400n
meas tran vdp avg v(VDD) from=300n to=400n
meas tran tjk avg v(ntj) from=300n to=400n
if pmac <= 0
  echo power: no supply current
  quit 1
end
if tjk < 200
  echo power: no junction temperature
  quit 1
end
let vt = 1.380649e-23*tjk/1.602176634e-19
let g1 = i1/vt*1e3
let g2 = i2/vt*1e3
let pw = (pmac + vdp*ir)*1e3
let i1m = i1*1e3
let i2m = i2*1e3
let iru = ir*1e6
let hd = vdp - vpin
echo power_mw = $&pw
echo ic1_ma = $&i1m
echo ic2_ma = $&i2m
echo gm1_ms = $&g1
echo gm2_ms = $&g2
echo iref_ua = $&iru
echo iref_pin_v = $&vpin
echo iref_headroom_v = $&hd
.endc
.end
