* offset: detector pair and comparator offset referred to gain, before trim; one sample a run (method: design notes, Offset bench)
.include fixture.sp
.include detect.sp

.param shift_db = -0.12
* shift_db: the designed trip, det_pair's REF-side shunt (delta); half_db: the two RF levels' spacing
.param half_db = 0.2
.param eref = 119.2m

* --- One generator, same phase: REF through 50 ohm; RF through 50 ohm into the 50 ohm mixer.
* The RF source's EMF follows the REF pin's voltage: twice it (the 50/50 divider), times the
* level, times 1.035 for the detector's own load on the RF node (0.3 dB at tt). So the two
* levels sit near the wanted pin ratios whatever the REF termination's corner value; the
* figures use the pin amplitudes that the run measures. The level steps at 30 ns (174
* carrier cycles) over 0.2 ns.
Vref gref 0 sin(0 {eref} 5.8g)
.param g0 = {2*1.035*pow(10, (shift_db - half_db)/20)}
.param g1 = {2*1.035*pow(10, (shift_db + half_db)/20)}
Brf grf 0 V = V(refin)*({g0} + ({g1} - {g0})*min(max((time - 30n)/0.2n, 0), 1))

.options method=gear
.csparam vddc = {vdd}
.csparam shiftc = {shift_db}

.control
set num_threads=1
save v(deta) v(detb) v(rfout) v(refin) v(lcmp)
* every scalar lives in the const plot; each run's measures are copied there and its plot dropped
setplot const
let mark = -1e30
let half = vddc/2
let ok = 1
* --- Comparator's trip by strobed decisions, the RF off (eref = 0): the bench current into
* deta is ipre until 10.5 ns, then itry; the strobe at 30 ns decides (19.5 ns after the step),
* read at 38 ns (the buffer at 8 ns). From below first (ipre = -6 uA, side 1): bisection on itry
* from -6 to +6 uA (+-6 uA moves deta by +-6.8 mV, about 9 sigma of the two blocks' offsets
* together) to 23 nA (0.03 mV), after a run at +6 uA that must decide high; then from above
* (ipre = +6 uA, side 2) within 0.5 uA of side 1's trip, after runs at both ends of that window,
* to 31 nA. Any memory of the last decision shows as the two sides' difference (printed) and not
* as offset; the trip is their mean, in deta - detb just before the strobe.
alterparam eref = 0
let vcs1 = mark
let vcs2 = mark
let itrip1 = 0
let side = 1
while side lt 3
  let ipv = -6u
  let lo = -6u
  let hi = 6u
  let nbis = 9
  if side = 2
    let ipv = 6u
    let lo = itrip1 - 0.5u
    let hi = itrip1 + 0.5u
    let nbis = 5
  end
  alterparam ipre = $&ipv
  let vdlo = mark
  let vdhi = mark
  let nchk = side
  let k = 0
  while k lt nbis + nchk
    let itv = (lo + hi)/2
    if k lt nchk
      * the window's ends first: each must decide its own side
      let itv = hi
      if (side = 2) and (k = 1)
        let itv = lo
      end
    end
    alterparam itry = $&itv
    reset
    tran 20p 38n 0 100p
    let ddm = mark
    let vdm = mark
    let vdiffr = v(deta) - v(detb)
    meas tran ddm find v(lcmp) at=38n
    meas tran vdm avg vdiffr from=25n to=29.9n
    set ddv = "$&ddm"
    set vdv = "$&vdm"
    setplot const
    destroy all
    let dd = $ddv
    let vd = $vdv
    let ok = ok and (dd gt mark) and (vd gt mark)
    if k lt nchk
      if itv = hi
        let ok = ok and (dd gt half)
        let vdhi = vd
      else
        let ok = ok and (dd lt half)
        let vdlo = vd
      end
    else
      if dd gt half
        let hi = itv
        let vdhi = vd
      else
        let lo = itv
        let vdlo = vd
      end
    end
    let k = k + 1
  end
  let ok = ok and (vdlo gt mark) and (vdhi gt mark)
  if side = 1
    let vcs1 = (vdlo + vdhi)/2
    let itrip1 = (lo + hi)/2
  else
    let vcs2 = (vdlo + vdhi)/2
  end
  let side = side + 1
end
let vct = (vcs1 + vcs2)/2
alterparam eref = 119.2m
alterparam ipre = 0
alterparam itry = 0
reset
* --- Detector pair's transfer around the trip (plot tran1)
tran 10p 60n 0 10p
let mark = -1e30
let vdiff = v(deta) - v(detb)
let vcm = (v(deta) + v(detb))/2
let vd0 = mark
let vd0a = mark
let vd1 = mark
let cm0 = mark
let cm1 = mark
let arf0 = mark
let arf1 = mark
let aref0 = mark
let aref1 = mark
meas tran vd0 avg vdiff from=20n to=30n
meas tran vd0a avg vdiff from=15n to=20n
meas tran vd1 avg vdiff from=50n to=60n
meas tran cm0 avg vcm from=20n to=30n
meas tran cm1 avg vcm from=50n to=60n
meas tran arf0 rms v(rfout) from=20n to=30n
meas tran arf1 rms v(rfout) from=50n to=60n
meas tran aref0 rms v(refin) from=20n to=30n
meas tran aref1 rms v(refin) from=50n to=60n
let ok = ok and (vd0 gt mark) and (vd1 gt mark) and (cm0 gt mark) and (cm1 gt mark) and (vd0a gt mark)
let ok = ok and (arf0 gt 0) and (arf1 gt 0) and (aref0 gt 0) and (aref1 gt 0)
let r0 = 0
let r1 = 0
let slope = 0
if ok
  let r0 = 20*log10(arf0/aref0)
  let r1 = 20*log10(arf1/aref1)
  * the levels must be 0.4 dB apart at the pins (within 0.05), the first settled (0.02 mV)
  let ok = ok and (abs(r1 - r0 - 0.4) lt 0.05) and (abs(vd0 - vd0a) lt 20u)
end
if ok
  let slope = (vd1 - vd0)/(r1 - r0)
  let ok = ok and (slope gt 2m) and (slope lt 10m)
end
if ok
  let rm = (r0 + r1)/2
  let vdm = (vd0 + vd1)/2
  let rtrip = rm + (vct - vdm)/slope
  let offset_db = rtrip - shiftc
  let det_offset_db = rm - vdm/slope - shiftc
  let comp_offset_db = vct/slope
  let det_cm_v = (cm0 + cm1)/2 + (cm1 - cm0)*(rtrip - rm)/(r1 - r0)
  let det_slope_mv_db = slope*1000
  let det_offset_mv = (vdm - slope*(rm - shiftc))*1000
  let comp_offset_mv = vct*1000
  echo "offset_db = $&offset_db"
  echo "det_offset_db = $&det_offset_db"
  echo "comp_offset_db = $&comp_offset_db"
  echo "det_cm_v = $&det_cm_v"
  echo "det_slope_mv_db = $&det_slope_mv_db"
  echo "det_offset_mv = $&det_offset_mv"
  echo "comp_offset_mv = $&comp_offset_mv"
  let comp_memory_mv = (vcs1 - vcs2)*1000
  echo "comp_memory_mv = $&comp_memory_mv"
else
  echo "Error: offset bench: a measure failed or fell outside its check; no figure printed"
end
.endc
.end
