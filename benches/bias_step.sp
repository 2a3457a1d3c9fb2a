* bias_step: stability of the bias block's loop (QR, follower MPF, Cx), from a supply step
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply with its step; the stages, bias and coils (stages.sp) at code 8 ---
vsup vs 0 pwl(0 {vdd} 1u {vdd} 1.0001u {vdd+0.02})
.param code=8
.include stages.sp
* RF_IN at rest on its 50-ohm source
rsrc RF_IN 0 50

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
