* bias_step: stability of the bias block's loop (QR, follower MPF, Cx), from a supply step
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply with its step, and the reference ---
vsup vs 0 pwl(0 {vdd} 1u {vdd} 1.0001u {vdd+0.02})
xsup vs VDD tb_supply
xiref IREF VDD tb_iref

* --- the bias block and its loads ---
xbias IREF vb1 vb2 vdet ndet pcmp den denb VDD VSS bias
xs1 RF_IN c1 vb1 VDD VSS1 VSS lna_stage1
xl1 VDD c1 VSS coil l=0.7n
xs2 c1 c2 RF_OUT vb2 g0 g1 g2 g3 VDD VSS2 VSS lna_stage2
xl2 VDD c2 VSS coil l=4n
rsrc RF_IN 0 50
rload RF_OUT VSS2 50
* the chip's ground paths and pads (fixture.sp)
xchip RF_IN RF_OUT REF_IN VSS1 VSS2 VSSR VSS 0 tb_chip l={lgnd}
rref REF_IN VSSR 50
* detectors off, as in mission mode; their loads on vdet, ndet, pcmp are small and held off
rden den 0 1k
rdenb denb VDD 1k
cvd vdet 0 0.1p
cnd ndet 0 0.1p
cpc pcmp 0 0.1p
* code 8 on the switch gates, through 1 kOhm as from the kit buffers
rg0 g0 0 1k
rg1 g1 0 1k
rg2 g2 0 1k
rg3 g3 VDD 1k

.control
set num_threads=1
save v(xbias.bn) v(xbias.x) v(VDD)
tran 50p 1.6u 0 50p
if length(time) < 1000
  echo bias_step: the transient failed
  quit 1
end
let kw = -1000
foreach nd xbias.bn xbias.x
  meas tran vfin avg v($nd) from=1.45u to=1.6u
  let d = v($nd) - vfin
  meas tran p1 max d from=1u to=1.45u
  meas tran n1 min d from=1u to=1.45u
  * the first excursion is the larger in size; the second, of opposite sign, follows it
  if abs(n1) > abs(p1)
    let d = -d
    let e1 = -n1
  else
    let e1 = p1
  end
  let eh = e1/2
  meas tran t1 when d=eh cross=1 from=1u
  meas tran e2 min d from=t1 to=1.45u
  if e1 < 1e-5
    echo bias_step: no excursion at $nd
    quit 1
  end
  let e2n = -e2
  if e2n < e1*1e-5
    let e2n = e1*1e-5
  end
  let rdb = 20*log10(e2n/e1)
  echo bias_ring_{$nd}_db = $&rdb
  if rdb > kw
    let kw = rdb
  end
  if $nd eq xbias.bn
    let kick = e1*1e3
  end
end
echo bias_kick_mv = $&kick
echo bias_ring_db = $&kw
.endc
.end
