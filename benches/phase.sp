* phase: the comparator's trip in dB at four phases of the RF tone against REF_IN's (method: design notes, Phase run)
.include fixture.sp
.include detect.sp

* shift_db: the designed trip (det_pair's delta); half_db: the two RF levels' spacing
.param shift_db = -0.12
.param half_db = 0.2
.param eref = 119.2m
.param fc = 5.8g
* --- Two pure tones. REF_IN: the tester's -14.5 dBm from 50 ohm, the board's ground.
* RF: EMF krf*lev(t)*sin(2 pi fc t + phr), lev 10^((shift_db -/+ half_db)/20). Both tones rise
* over 2 ns and the level moves at 30 to 32 ns on raised-cosine ramps (11.6 carrier cycles): a
* step of a tone that is not at its zero crossing leaves a DC step on the detectors' input caps,
* which decays with their 16 ns feed (design notes, Phase run). The control block sets krf and
* phr from a first run, so that the pins see the two levels about the trip and the wanted phase;
* the figures use the phasors that each run measures at the pins (against the board's ground).
* krf: twice the matched REF pin amplitude (59.6 mV), times 1.035 for the detector's load on RF
.param krf = 123.4m
.param phr = 0
.param l0 = {pow(10, (shift_db - half_db)/20)}
.param l1 = {pow(10, (shift_db + half_db)/20)}
Bref gref 0 V = {eref}*(0.5 - 0.5*cos(3.14159265358979*min(time/2n, 1)))*sin(2*3.14159265358979*{fc}*time)
Brf grf 0 V = {krf}*(0.5 - 0.5*cos(3.14159265358979*min(time/2n, 1)))*({l0} + ({l1} - {l0})*(0.5 - 0.5*cos(3.14159265358979*min(max((time - 30n)/2n, 0), 1))))*sin(2*3.14159265358979*{fc}*time + {phr})

.options method=gear
.csparam vddc = {vdd}
.csparam shiftc = {shift_db}
.csparam fcc = {fc}
.csparam krf0 = {krf}

.control
set num_threads=1
save v(deta) v(detb) v(rfout) v(refin) v(lcmp)
let mark = -1e30
let pi = 3.14159265358979
setplot const
let half = vddc/2
let ok = 1
* --- Comparator's trip by strobed decisions, the RF off (eref = krf = 0): the bench current into
* deta is ipre until 10.5 ns, then itry; the strobe at 30 ns decides (19.5 ns after the step),
* read at 38 ns (the buffer at 8 ns). From below first (ipre = -6 uA, side 1): bisection on itry
* from -6 to +6 uA (+-6 uA moves deta by +-6.8 mV, about 9 sigma of the two blocks' offsets
* together) to 23 nA (0.03 mV), after a run at +6 uA that must decide high; then from above
* (ipre = +6 uA, side 2) within 0.5 uA of side 1's trip, after runs at both ends of that window,
* to 31 nA. Any memory of the last decision shows as the two sides' difference (printed) and not
* as offset; the trip is their mean, in deta - detb just before the strobe.
alterparam eref = 0
alterparam krf = 0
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
if ok = 0
  echo "Error: phase bench: the comparator's strobed trip was not found; no figure printed"
  quit 1
end
alterparam eref = 119.2m
alterparam ipre = 0
alterparam itry = 0
* --- runs: 0 calibrates (level 1 at the wanted 0 degrees, EMF phase 0), then 0, 90, 180, 270
* degrees at the pins. Per run: phasors at fc of both pins over each level's last 10 ns (58
* cycles), deta - detb's mean there, and the trip by the offset deck's interpolation.
let t0 = mark
let t90 = mark
let t180 = mark
let t270 = mark
let p0 = mark
let p90 = mark
let p180 = mark
let p270 = mark
let krfc = krf0
let thcal = 0
let tmax = -1e30
let tmin = 1e30
let run = 0
while run < 5
  let phw = 90*(run - 1)
  if run = 0
    let phw = 0
  end
  let phe = (phw - thcal)*pi/180
  alterparam phr = $&phe
  alterparam krf = $&krfc
  reset
  tran 10p 60n 0 10p
  let cw = cos(2*pi*fcc*time)
  let sw = sin(2*pi*fcc*time)
  let rf_s = v(rfout)*sw
  let rf_c = v(rfout)*cw
  let rr_s = v(refin)*sw
  let rr_c = v(refin)*cw
  let vdiff = v(deta) - v(detb)
  let m = mark
  let rs0 = m
  let rc0 = m
  let qs0 = m
  let qc0 = m
  let rs1 = m
  let rc1 = m
  let qs1 = m
  let qc1 = m
  let vd0 = m
  let vd0a = m
  let vd1 = m
  meas tran rs0 avg rf_s from=20n to=30n
  meas tran rc0 avg rf_c from=20n to=30n
  meas tran qs0 avg rr_s from=20n to=30n
  meas tran qc0 avg rr_c from=20n to=30n
  meas tran rs1 avg rf_s from=50n to=60n
  meas tran rc1 avg rf_c from=50n to=60n
  meas tran qs1 avg rr_s from=50n to=60n
  meas tran qc1 avg rr_c from=50n to=60n
  meas tran vd0 avg vdiff from=20n to=30n
  meas tran vd0a avg vdiff from=15n to=20n
  meas tran vd1 avg vdiff from=50n to=60n
  let okr = (rs0 gt m) and (rc0 gt m) and (qs0 gt m) and (qc0 gt m) and (rs1 gt m) and (rc1 gt m)
  let okr = okr and (qs1 gt m) and (qc1 gt m) and (vd0 gt m) and (vd0a gt m) and (vd1 gt m)
  if okr = 0
    echo "Error: phase bench: a measure failed in run $&run; no figure printed"
    quit 1
  end
  * amplitudes and phases (sine reference) of the fundamental at both pins
  let arf0 = 2*sqrt(rs0^2 + rc0^2)
  let arf1 = 2*sqrt(rs1^2 + rc1^2)
  let aref0 = 2*sqrt(qs0^2 + qc0^2)
  let aref1 = 2*sqrt(qs1^2 + qc1^2)
  let zrf = rs1 + j(rc1)
  let zref = qs1 + j(qc1)
  let dph = (ph(zrf) - ph(zref))*180/pi
  let dph = dph - 360*floor(dph/360)
  let r0 = 20*log10(arf0/aref0)
  let r1 = 20*log10(arf1/aref1)
  let okr = (abs(r1 - r0 - 0.4) lt 0.05) and (abs(vd0 - vd0a) lt 20u)
  let slope = (vd1 - vd0)/(r1 - r0)
  let okr = okr and (slope gt 2m) and (slope lt 10m)
  if run = 0
    * the calibration run needs only the pin phasors
    let okr = 1
  end
  if okr = 0
    echo "phase: run $&run: r0 $&r0 r1 $&r1 dB, vd0 $&vd0 vd0a $&vd0a vd1 $&vd1 V, slope $&slope V/dB"
    echo "Error: phase bench: run $&run outside its checks (levels, settling or slope); no figure printed"
    quit 1
  end
  let rm = (r0 + r1)/2
  let vdm = (vd0 + vd1)/2
  let rtrip = rm + (const.vct - vdm)/slope
  set s_trip = "$&rtrip"
  set s_dph = "$&dph"
  set s_r1 = "$&r1"
  set s_shift = "$&const.shiftc"
  setplot const
  if run = 0
    * calibration: level 1 should sit half_db above the trip's design value at the pins
    let krfc = krfc*10^(($s_shift + 0.2 - $s_r1)/20)
    let thcal = $s_dph
    echo phase: calibration run, pin ratio $s_r1 dB, pin phase $s_dph degrees at EMF phase 0
  else
    if run = 1
      let t0 = $s_trip
      let p0 = $s_dph
    end
    if run = 2
      let t90 = $s_trip
      let p90 = $s_dph
    end
    if run = 3
      let t180 = $s_trip
      let p180 = $s_dph
    end
    if run = 4
      let t270 = $s_trip
      let p270 = $s_dph
    end
    let tcur = $s_trip
    if tcur gt tmax
      let tmax = tcur
    end
    if tcur lt tmin
      let tmin = tcur
    end
  end
  let run = run + 1
end
let ok = (t0 gt mark) and (t90 gt mark) and (t180 gt mark) and (t270 gt mark)
if ok = 0
  echo "Error: phase bench: a run left no trip; no figure printed"
  quit 1
end
let spread = tmax - tmin
echo pin_phase_0_deg = $&p0
echo pin_phase_90_deg = $&p90
echo pin_phase_180_deg = $&p180
echo pin_phase_270_deg = $&p270
echo trip_0_db = $&t0
echo trip_90_db = $&t90
echo trip_180_db = $&t180
echo trip_270_db = $&t270
echo trip_spread_db = $&spread
.endc
.end
