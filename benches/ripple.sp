* ripple: the decision's trip with 20 mV p-p square ripple at 10, 50 and 100 MHz against a quiet supply (method: design notes, The decision under supply ripple)
.include fixture.sp
.include detect.sp

* --- Both tones at the trim condition: REF_IN's -14.5 dBm EMF; the RF EMF follows the REF pin's
* voltage (twice it, times 1.035 for the detector's load, as the offset deck) at lev dB about
* the designed trip shift_db; lev is the control's, set between strobes (0.2 ns of smoothing)
.param shift_db=-0.12 eref=119.2m lev0=0.15
Vref gref 0 sin(0 {eref} 5.8g)
Vlev levs 0 {lev0}
Rlev levs lev 1k
Clev lev 0 0.2p
Brf grf 0 V = V(refin)*2*1.035*pow(10, ({shift_db} + V(lev))/20)

* --- The ripple (detect.sp's node rip, 1 V per A): +-10 mV, 1 ns linear edges; a phase p = 0 is
* a rising edge starting at CLK's falling edge (strobes near 10 + 20 k ns). Off until 180.5 ns
* (mid-edge, so it starts from 0 V); 100 MHz for strobes 9 to 12 (190 to 250 ns), 50 MHz for 13
* to 16, 10 MHz for 17 to 20, at phases 0, 3/4, 1/2, 1/4 of the period (100, 50 MHz) and 0, 1/4,
* 1/2, 3/4 (10 MHz). Between strobes the phase moves by holding it T/4 (100, 50 MHz) or running
* it at twice the rate for 5 ns (10 MHz), always on a flat part of the wave; each handover sits
* where both waves are on the same flat level. The wave is continuous throughout.
.param arip=10m
.func rclip(x) {min(max(x, 0), 1)}
.func sq(p, e) {2*(rclip((p - floor(p))/e) - rclip((p - floor(p) - 0.5)/e)) - 1}
.func ph1(t) {(t - 190n - 2.5n*(rclip((t - 191.75n)/2.5n) + rclip((t - 211.75n)/2.5n) + rclip((t - 231.75n)/2.5n)))/10n}
.func ph2(t) {(t - 270n - 5n*(rclip((t - 273n)/5n) + rclip((t - 293n)/5n) + rclip((t - 313n)/5n)))/20n}
.func ph3(t) {(t - 350n + 5n*(rclip((t - 358n)/5n) + rclip((t - 378n)/5n) + rclip((t - 398n)/5n)))/100n}
Brip 0 rip I = arip*(u(time - 180.5n)*u(259.25n - time)*sq(ph1(time), 0.1)
+ + u(time - 259.25n)*u(336.5n - time)*sq(ph2(time), 0.05) + u(time - 336.5n)*sq(ph3(time), 0.01))

.options method=trap
.csparam vddc = {vdd}
.csparam levc = {lev0}

.control
set num_threads=1
* Strobes k = 0 .. 20 near 10 + 20 k ns, each read 7 ns after CLK's fall. k = 0 .. 6: the quiet
* trip by bisection of lev (lev0 +- 0.5 dB; the first test at 10 ns, before the detectors have
* fully settled, keeps 0.05 dB on its far side). k = 7 .. 20 at the quiet trip + b: 7, 8 quiet
* (8 is the reference), 9 .. 20 under ripple; each must decide 1. The shift at each ripple strobe:
* the change of the latch's input (e1 - e2) at the strobe against strobe 8, over the path's gain
* (e1 - e2 per dB of lev, from the bisection), plus the change of the pins' ratio.
save v(deta) v(detb) v(rfout) v(refin) v(lcmp) v(cmp_clk) v(xcmp.e1) v(xcmp.e2) v(rip)
let k = 0
while k < 7
  let tstop = 17n + 20n*k
  stop when time = $&tstop
  let k = k + 1
end
tran 10p 418n 0 10p
* --- paused at each bisection read: the decision, then the next level
let vdc = vddc
let bb = 0.05
let ccen = levc
let lv = vector(21)
let dq = vector(21)
let lo = ccen - 0.5
let hi = ccen + 0.5
let lvn = ccen
let ok = 1
let k = 0
while k < 7
  let np = length(time)
  let dv = v(lcmp)[np - 1]
  let lv[k] = lvn
  if dv gt 0.9*vdc
    let dq[k] = 1
    let hi = lvn
    if k = 0
      let lo = lo
      let hi = lvn + 0.05
    end
  else
    if dv lt 0.1*vdc
      let dq[k] = 0
      let lo = lvn
      if k = 0
        let lo = lvn - 0.05
      end
    else
      let ok = 0
      echo "ripple: bisection strobe $&k: L_CMP at $&dv V, not at a rail"
    end
  end
  let lvn = (lo + hi)/2
  if k = 6
    let lvn = lvn + bb
  end
  alter vlev dc = $&lvn
  let k = k + 1
  resume
end
if ok = 0
  echo "Error: ripple bench: a bisection decision was unresolved"
  quit 1
end
* the bracket must have met both sides (the trip inside the search)
if (lo lt ccen - 0.49) or (hi gt ccen + 0.49)
  echo "Error: ripple bench: the quiet trip lies outside lev $&ccen +- 0.5 dB (bracket $&lo .. $&hi)"
  quit 1
end
let t0 = (lo + hi)/2
let u0 = (hi - lo)/2
* --- after the run: every strobe's time, decision, latch input, detector difference, pins' ratio
let halfv = vdc/2
set s_half = "$&halfv"
let ve = v(xcmp.e1) - v(xcmp.e2)
let vd = v(deta) - v(detb)
let ts = vector(21)
let vel = vector(21)
let vdl = vector(21)
let rpin = vector(21)
let dd = vector(21)
let m = -1e30
let k = 0
while k < 21
  let kk = k + 1
  let tsm = m
  meas tran tsm when v(cmp_clk)=$s_half fall=$&kk
  if tsm lt 0
    echo "Error: ripple bench: no strobe $&k"
    quit 1
  end
  let ts[k] = tsm
  let tr = tsm + 7n
  let ta = tsm - 10n
  let vem = m
  let vdm = m
  let dlm = m
  let arf = m
  let arr = m
  meas tran vem find ve at=$&tsm
  meas tran vdm avg vd from=$&ta to=$&tsm
  meas tran dlm find v(lcmp) at=$&tr
  meas tran arf rms v(rfout) from=$&ta to=$&tsm
  meas tran arr rms v(refin) from=$&ta to=$&tsm
  if (vem le m) or (vdm le m) or (dlm le m) or (arf le 0) or (arr le 0)
    echo "Error: ripple bench: strobe $&k: a measure failed"
    quit 1
  end
  let vel[k] = vem
  let vdl[k] = vdm
  let rpin[k] = 20*log10(arf/arr)
  let dd[k] = -1
  if dlm gt 0.9*vdc
    let dd[k] = 1
  end
  if dlm lt 0.1*vdc
    let dd[k] = 0
  end
  if k gt 6
    let lv[k] = t0 + bb
  end
  let k = k + 1
end
* the bisection's decisions read again after the run must agree; 7 .. 20 must all be 1
let k = 0
while k < 21
  let want = 1
  if k lt 7
    let want = dq[k]
  end
  let dk = dd[k]
  let lk = lv[k]
  let vk = vel[k]*1000
  let tk = ts[k]
  echo "ripple: strobe $&k at $&tk s: lev $&lk dB, decision $&dk, e1-e2 $&vk mV"
  if dd[k] ne want
    let ok = 0
  end
  let k = k + 1
end
if ok = 0
  echo "Error: ripple bench: a decision was wrong or unresolved (a shift beyond b - u = the check's margin, or a bisection read that changed)"
  quit 1
end
* the path's gain: least squares of e1 - e2 (and deta - detb) on lev over bisection strobes 1 .. 6
let sx = 0
let sy = 0
let sz = 0
let sxx = 0
let sxy = 0
let sxz = 0
let k = 1
while k < 7
  let sx = sx + lv[k]
  let sy = sy + vel[k]
  let sz = sz + vdl[k]
  let sxx = sxx + lv[k]*lv[k]
  let sxy = sxy + lv[k]*vel[k]
  let sxz = sxz + lv[k]*vdl[k]
  let k = k + 1
end
let gve = (6*sxy - sx*sy)/(6*sxx - sx*sx)
let gvd = (6*sxz - sx*sz)/(6*sxx - sx*sx)
if (gvd lt 2m) or (gvd gt 10m) or (gve lt 5*gvd) or (gve gt 40*gvd)
  echo "Error: ripple bench: detector slope $&gvd V/dB or path gain $&gve V/dB out of range"
  quit 1
end
* the latch input's move from quiet strobe 7 (13 ns after the step to t0 + b) to 8 (33 ns)
let dset = (vel[8] - vel[7])/gve
* shifts: the trip moves by -(change of e1 - e2)/gain in lev, plus the pins' ratio change
let sh = vector(21)
let shd = vector(21)
let k = 9
while k < 21
  let sh[k] = -(vel[k] - vel[8])/gve + (rpin[k] - rpin[8])
  let shd[k] = -(vdl[k] - vdl[8])/gvd + (rpin[k] - rpin[8])
  let k = k + 1
end
let fq = vector(3)
let fq[0] = 100
let fq[1] = 50
let fq[2] = 10
let wst = vector(3)
let wsd = vector(3)
let worst = 0
let j = 0
while j < 3
  let w = 0
  let wd = 0
  let k = 9 + 4*j
  while k < 13 + 4*j
    let p = k - 9 - 4*j
    let shk = sh[k]
    let shdk = shd[k]
    let fj = fq[j]
    echo "ripple: $&fj MHz, phase $&p (strobe $&k): shift $&shk dB, detectors' part $&shdk dB"
    if abs(sh[k]) gt abs(w)
      let w = sh[k]
    end
    if abs(shd[k]) gt abs(wd)
      let wd = shd[k]
    end
    let k = k + 1
  end
  let wst[j] = w
  let wsd[j] = wd
  if abs(w) gt worst
    let worst = abs(w)
  end
  let j = j + 1
end
let tq = t0 + rpin[8] - lv[8]
let gvem = gve*1000
let gvdm = gvd*1000
let bound = bb + u0
let s100 = wst[0]
let s50 = wst[1]
let s10 = wst[2]
let d100 = wsd[0]
let d50 = wsd[1]
let d10 = wsd[2]
echo "trip_quiet_db = $&tq"
echo "trip_resolution_db = $&u0"
echo "det_slope_mv_db = $&gvdm"
echo "path_gain_mv_db = $&gvem"
echo "check_bound_db = $&bound"
echo "settle_7_8_db = $&dset"
echo "shift_10mhz_db = $&s10"
echo "shift_50mhz_db = $&s50"
echo "shift_100mhz_db = $&s100"
echo "det_part_10mhz_db = $&d10"
echo "det_part_50mhz_db = $&d50"
echo "det_part_100mhz_db = $&d100"
echo "shift_worst_db = $&worst"
.endc
.end
