* decide: the clocked comparator alone, its preamp's and latch's times for 0.2 mV beyond the trip after 20 mV the other way (method: design notes, decide)
.include fixture.sp
.include ../spice/comparator.sp

* --- supply through the chip's supply path
Vsup vsrc 0 {vdd}
xsup vsrc VDD tb_supply
* --- pcmp: the bias block's master diode, 10 uA
Ipc pcmp 0 10u
XMpc pcmp pcmp VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- det_en from logic through 1 kohm, its inverse from the kit inverter (as skarn_core)
Vden den_s 0 {vdd}
Rden den_s det_en 1k
xide det_enb det_en VDD VSS sg13g2_inv_1
* --- the controller's clock: the CLK pin's 50 MHz through the kit buffer (L_CLK), gated with
* det_enb by the kit OR gate as in skarn_core. Falling edges (strobes) at 10, 30 and 50 ns.
Vclk ckp 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
xbck lclk ckp VDD VSS sg13g2_buf_2
xgck clk lclk det_enb VDD VSS sg13g2_or2_1
* --- inputs at 0.2 V through 1 kohm (the detector outputs' source resistance); inn fixed,
* inp - inn = va until ts, then vb (a 0.1 ns edge): trip, step and size set by the control block
.param va = 0
.param vb = 0
.param ts = 10n
Vinn ginn 0 0.2
Rinn ginn inn 1k
Vinp ginp mid 0.2
Vstep mid 0 pwl(0 {va} {ts} {va} {ts + 0.1n} {vb})
Rinp ginp inp 1k

* the comparator's ground pin through the chip's ground path
xg0 VSS 0 tb_ground l={lgnd}
xcmp inp inn cmp pcmp det_en clk VDD VSS comparator
xbcm lcmp cmp VDD VSS sg13g2_buf_1
* the controller's input on L_CMP: about 5 fF of gate and wire
xwlc lcmp 0 cparasitic c=5f

.options method=gear
.csparam vddc = {vdd}

.control
set num_threads=1
save v(inp) v(inn) v(ginp) v(ginn) v(lcmp) v(lclk)
* every scalar lives in the const plot; each run's measures are copied there and its plot dropped
setplot const
let mark = -1e30
let half = vddc/2
* a decision counts when the kit buffer's output is on its right side 8 ns after the strobe (the
* latch row's limit)
let ok = 1
* --- 1. trip by strobed decisions: inp - inn held from the DC point, the first strobe (L_CLK's
* fall at 10 ns) read at 18 ns; bisection from -4 to +4 mV to 16 uV (11 runs)
let lo = -4m
let hi = 4m
let nrun = 0
let dlo = mark
let dhi = mark
let k = 0
while k < 11
  if k = 0
    let vtry = lo
  end
  if k = 1
    let vtry = hi
  end
  if k gt 1
    let vtry = (lo + hi)/2
  end
  alterparam va = $&vtry
  alterparam vb = $&vtry
  reset
  tran 20p 18n 0 50p
  let ddm = mark
  meas tran ddm find v(lcmp) at=18n
  set ddv = "$&ddm"
  setplot const
  destroy all
  let dd = $ddv
  let nrun = nrun + 1
  if dd lt mark + 1
    let ok = 0
  end
  if k = 0
    let dlo = dd
  end
  if k = 1
    let dhi = dd
  end
  if k gt 1
    if dd gt half
      let hi = vtry
    else
      let lo = vtry
    end
  end
  let k = k + 1
end
* polarity: low 4 mV below, high 4 mV above
let ok = ok and (dlo lt 0.1*vddc) and (dhi gt 0.9*vddc)
let vt = (lo + hi)/2
* --- 2. preamp: the step from 20 mV the other way to 0.2 mV beyond the trip comes d before the
* strobe under test (L_CLK's fall at 50 ns; ts = 50 ns - d), read at 58 ns; bisection on d from
* 0 to 40 ns to 0.31 ns (9 runs) for the earliest strobe that decides right, rising (dir 1) and
* falling (dir -1). With d = 40 ns (the step at the first strobe, which decides the old side) the
* delay of the strobe that flips the decision (at 30 or 50 ns), from L_CLK's fall to the
* buffer's output at vdd/2, is latch_ns (the flip sought from 18 ns: the DC point may leave the
* SR stage anywhere until the first strobe has set it).
let pre_up = mark
let pre_dn = mark
let lat_up = mark
let lat_dn = mark
let kick_up = mark
let kick_dn = mark
* a direction whose run at d = 40 ns does not decide right has no strobe within 40 ns that does:
* its preamp time is printed as that bound (at least 40 ns), and the latch's figures, which that
* run's flip gives, are not printed (their rows then have no value and fail)
let nflip = 0
let okl = 1
let dir = 1
while dir gt -2
  let vav = vt - dir*20m
  let vbv = vt + dir*0.2m
  alterparam va = $&vav
  alterparam vb = $&vbv
  let dlo = 0
  let dhi = 40n
  let k = 0
  while k < 9
    if k = 0
      let dly = dhi
    end
    if k = 1
      let dly = dlo
    end
    if k gt 1
      let dly = (dlo + dhi)/2
    end
    let tsv = 50n - dly
    alterparam ts = $&tsv
    reset
    tran 20p 58n 0 50p
    let ddm = mark
    meas tran ddm find v(lcmp) at=58n
    let tck = mark
    let tout = mark
    let kv = mark
    let ksrc = mark
    let flipped = dir*(ddm - half) gt 0
    if k = 0 and flipped
      * the flipping strobe's delay, L_CLK's fall to the buffer's output at vdd/2; the kick:
      * inp - inn against its source 0.1 ns before that strobe, the latch's decision of the
      * strobe before it (20 mV the other way or 0.2 mV this way) reset since
      if dir = 1
        meas tran tout when v(lcmp)=half rise=1 from=18n
      else
        meas tran tout when v(lcmp)=half fall=1 from=18n
      end
      let tf2 = mark
      let tf3 = mark
      meas tran tf2 when v(lclk)=half fall=2
      meas tran tf3 when v(lclk)=half fall=3
      let tck = tf3
      if tout lt tf3
        let tck = tf2
      end
      let vdiff = v(inp) - v(inn)
      let vsrc = v(ginp) - v(ginn)
      let tk = tck - 0.1n
      meas tran kv find vdiff at=$&tk
      meas tran ksrc find vsrc at=$&tk
    end
    set ddv = "$&ddm"
    set tckv = "$&tck"
    set toutv = "$&tout"
    set kvv = "$&kv"
    set ksrcv = "$&ksrc"
    setplot const
    destroy all
    let dd = $ddv
    let tck = $tckv
    let tout = $toutv
    let kv = $kvv
    let ksrc = $ksrcv
    let nrun = nrun + 1
    let right = (dir*(dd - half) gt 0) and (dd gt mark + 1)
    if k = 0
      let ok = ok and (dd gt mark + 1)
      if right
        let okl = okl and (tout gt mark) and (tck gt mark)
        let okl = okl and (kv gt mark) and (ksrc gt mark)
        if dir = 1
          let lat_up = (tout - tck)*1e9
          let kick_up = abs(kv - ksrc)*1000
        else
          let lat_dn = (tout - tck)*1e9
          let kick_dn = abs(kv - ksrc)*1000
        end
      else
        * no strobe within 40 ns decides right: no bisection; the preamp's time is dhi, 40 ns
        let nflip = nflip + 1
        let k = 9
      end
    end
    if k = 1
      * the step at the strobe itself must not decide right
      let ok = ok and (right = 0) and (dd gt mark + 1)
    end
    if k gt 1
      if right
        let dhi = dly
      else
        let dlo = dly
      end
    end
    let k = k + 1
  end
  if dir = 1
    let pre_up = dhi*1e9
  else
    let pre_dn = dhi*1e9
  end
  let dir = dir - 2
end
* --- 3. memory: 0.2 mV beyond the trip after 20 mV each way, 40 ns before the strobe (two
* reset phases between): all four orders must decide on the side of the new input. The first two
* are step 2's runs at d = 40 ns (right there, or no figure); the other two run here.
let nwrong = 0
let order = 2
while order < 4
  * orders: -20 then +0.2, +20 then -0.2, -20 then -0.2, +20 then +0.2 (mV about the trip)
  let sa = -1
  let sb = 1
  if order = 1
    let sa = 1
    let sb = -1
  end
  if order = 2
    let sb = -1
  end
  if order = 3
    let sa = 1
  end
  let vav = vt + sa*20m
  let vbv = vt + sb*0.2m
  alterparam va = $&vav
  alterparam vb = $&vbv
  alterparam ts = 10n
  reset
  tran 20p 58n 0 50p
  let ddm = mark
  meas tran ddm find v(lcmp) at=58n
  set ddv = "$&ddm"
  setplot const
  destroy all
  let dd = $ddv
  let nrun = nrun + 1
  let ok = ok and (dd gt mark + 1)
  if sb*(dd - half) lt 0
    let nwrong = nwrong + 1
  end
  let order = order + 1
end
if ok
  let trip_mv = vt*1000
  let preamp_ns = pre_up
  if pre_dn gt pre_up
    let preamp_ns = pre_dn
  end
  let latch_ns = lat_up
  if lat_dn gt lat_up
    let latch_ns = lat_dn
  end
  let decide_ns = preamp_ns + latch_ns
  let kick_mv = kick_up
  if kick_dn gt kick_up
    let kick_mv = kick_dn
  end
  let hysteresis = nwrong
  echo "trip search ends $&dlo $&dhi"
  echo "comparator trip at $&trip_mv mV (inp - inn), $&nrun transients"
  echo "preamp rising $&pre_up ns, falling $&pre_dn ns; latch rising $&lat_up ns, falling $&lat_dn ns"
  echo "preamp_ns = $&preamp_ns"
  if nflip = 0 and okl
    echo "latch_ns = $&latch_ns"
    echo "decide_ns = $&decide_ns"
    echo "kick_mv = $&kick_mv"
    echo "hysteresis = $&hysteresis"
  else
    echo "decide bench: $&nflip direction(s) with no strobe within 40 ns deciding right (preamp_ns printed as that bound: at least 40 ns); latch_ns, decide_ns, kick_mv and hysteresis not printed"
  end
else
  echo "Error: decide bench: a measure failed or fell outside its check; no figure printed"
end
.endc
.end
