* bias_alone: the bias block alone, the stage current it sets in a replica of a stage's input transistor
.include fixture.sp
.include ../spice/bias.sp

Vsup vsrc 0 {vdd}
xsup vsrc VDD tb_supply
* IREF from the chip's reference on its own supply, so vsup carries the block's current alone
Vir vsi 0 {vdd}
xiref IREF vsi tb_iref
xg0 VSS 0 tb_ground l={lgnd}

* --- replicas of the stages' input transistors (npn13G2 Nx=20, collector at VDD), each fed
* through its stage's 2 kOhm choke; emitters on their own ground pins, as the stages'
vc1 VDD c1 0
xq1 c1 b1 VSS1 VSS npn13G2 Nx=20
xrb1 vb1 b1 VSS rppd w=0.5u l=3.62u
xg1 VSS1 0 tb_ground l={lgnd}
vc2 VDD c2 0
xq2 c2 b2 VSS2 VSS npn13G2 Nx=20
xrb2 vb2 b2 VSS rppd w=0.5u l=3.62u
xg2 VSS2 0 tb_ground l={lgnd}

* --- trim idle: det_en low, det_enb high (the kit buffers' levels)
Ven det_en VSS 0
Venb det_enb VSS {vdd}

xdut IREF vb1 vb2 vdet ndet pcmp det_en det_enb VDD VSS bias

* the run's temperature as a voltage (1 V a kelvin), for Vt = k T / q
btj ntj 0 v=temper+273.15
rtj ntj 0 1meg

.options method=gear
.control
set num_threads=1
save vc1#branch vc2#branch ntj vb1 vb2
tran 2n 6u 0 2n
let mark = -1e30
let ia = mark
let ib = mark
let i2 = mark
let tjk = mark
meas tran ia avg vc1#branch from=4u to=5u
meas tran ib avg vc1#branch from=5u to=6u
meas tran i2 avg vc2#branch from=5u to=6u
meas tran tjk avg v(ntj) from=5u to=6u
let ok = (ia gt mark) and (ib gt mark) and (i2 gt mark) and (tjk gt 200)
if ok
  let ok = (ib gt 1m) and (abs(ib - ia) lt 1e-3*ib)
end
if ok
  let vt = 1.380649e-23*tjk/1.602176634e-19
  let gm_ms = ib/vt*1e3
  let gm2_ms = i2/vt*1e3
  let ic_ma = ib*1e3
  let ic2_ma = i2*1e3
  echo "ic_ma = $&ic_ma"
  echo "ic2_ma = $&ic2_ma"
  echo "gm2_ms = $&gm2_ms"
  echo "gm_ms = $&gm_ms"
else
  echo "error: bias_alone: a measure failed, the current is below 1 mA or had not settled"
end
.endc
.end
