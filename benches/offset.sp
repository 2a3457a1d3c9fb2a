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
* a failed measure keeps its old value: preset each one to a mark, and check it afterwards
* --- Comparator's static trip first (plot dc1): the bench current sweeps deta against detb
* (+-6 uA moves deta by +-6.8 mV, about 9 sigma of the two blocks' offsets together)
dc Iinj -6u 6u 10n
let mark = -1e30
let half = vddc/2
let vdiffdc = v(deta) - v(detb)
let vc = mark
meas dc vc find vdiffdc when v(lcmp)=half
* polarity: low with deta below detb, high above
let npts = length(v(lcmp))
let lo_end = v(lcmp)[0]
let hi_end = v(lcmp)[npts - 1]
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
let vct = dc1.vc
let ok = (vct gt mark) and (vd0 gt mark) and (vd1 gt mark) and (cm0 gt mark) and (cm1 gt mark) and (vd0a gt mark)
let ok = ok and (arf0 gt 0) and (arf1 gt 0) and (aref0 gt 0) and (aref1 gt 0)
let ok = ok and (dc1.lo_end lt 0.1*vddc) and (dc1.hi_end gt 0.9*vddc)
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
else
  echo "Error: offset bench: a measure failed or fell outside its check; no figure printed"
end
.endc
.end
