* p1db: input 1 dB compression point at 5.8 GHz, a staircase of available power into RF_IN
.include ../spice/skarn_lna.sp
.include fixture.sp
.param code=8
vsup vs 0 {vdd}
.include stages.sp

* --- RF_IN: a 50-ohm source; the tone steps up every 200 ns (1160 periods, so every step keeps the
* phase): -40, -30, -25, -22, -20, -18, -16, -14, -12, -10 dBm available. EMF peak for P dBm:
* 2 sqrt(2 * 50 ohm * P). 200 ns is 2.5 times the bias RC's 80 ns, and each step moves the
* base feeds' mean current by a fraction of the last, so a step's last 20 ns is within 0.02 dB
* of its steady gain ---
.param f0=5.8e9
.func emf(p) {2*sqrt(100*1e-3*pwr(10, p/10))}
v0 src n1 sin(0 {emf(-40)} {f0})
v1 n1 n2 sin(0 {emf(-30)-emf(-40)} {f0} 200n)
v2 n2 n3 sin(0 {emf(-25)-emf(-30)} {f0} 400n)
v3 n3 n4 sin(0 {emf(-22)-emf(-25)} {f0} 600n)
v4 n4 n5 sin(0 {emf(-20)-emf(-22)} {f0} 800n)
v5 n5 n6 sin(0 {emf(-18)-emf(-20)} {f0} 1000n)
v6 n6 n7 sin(0 {emf(-16)-emf(-18)} {f0} 1200n)
v7 n7 n8 sin(0 {emf(-14)-emf(-16)} {f0} 1400n)
v8 n8 n9 sin(0 {emf(-12)-emf(-14)} {f0} 1600n)
v9 n9 0 sin(0 {emf(-10)-emf(-12)} {f0} 1800n)
rsrc src RF_IN 50

.control
set num_threads=1
let f0 = 5.8e9
save v(RF_OUT) v(VSS2) v(src)
tran 8p 2000.1n 0 8p
if length(time) < 10000
  echo p1db: the transient failed
  quit 1
end
if time[length(time)-1] < 2000n
  echo p1db: the transient stopped early
  quit 1
end
let wt = 2*pi*f0*time
let vo = v(RF_OUT) - v(VSS2)
let os = vo*sin(wt)
let oc = vo*cos(wt)
let is = v(src)*sin(wt)
let ic = v(src)*cos(wt)
* the steps' available power (dBm)
let pin = vector(10)
let pin[0] = -40
let pin[1] = -30
let pin[2] = -25
let pin[3] = -22
let pin[4] = -20
let pin[5] = -18
let pin[6] = -16
let pin[7] = -14
let pin[8] = -12
let pin[9] = -10
let gain = vector(10)
let k = 0
while k < 10
  let t2 = (k + 1)*200n
  let t1 = t2 - 20n
  * a sentinel that each measure must overwrite
  let qos = -1e30
  let qoc = -1e30
  let qis = -1e30
  let qic = -1e30
  meas tran qos integ os from=$&t1 to=$&t2
  meas tran qoc integ oc from=$&t1 to=$&t2
  meas tran qis integ is from=$&t1 to=$&t2
  meas tran qic integ ic from=$&t1 to=$&t2
  foreach m qos qoc qis qic
    if $m < -1e29
      echo p1db: the measure $m failed at step $&k
      quit 1
    end
  end
  * power gain into 50 ohm: 2 |V(RF_OUT)| / |EMF| at the fundamental
  let g = 20*log10(2*sqrt(qos^2 + qoc^2)/sqrt(qis^2 + qic^2))
  let gain[k] = g
  let pk = -pin[k]
  echo gain_at_m{$&pk}dbm_db = $&g
  let k = k + 1
end
* the 1 dB point: interpolated in input power between the two steps that straddle gain[0] - 1 dB
let g1 = gain[0] - 1
let p1 = 1e30
let k = 1
while k < 10
  if gain[k] <= g1
    let km = k - 1
    let p1 = pin[km] + (pin[k] - pin[km])*(gain[km] - g1)/(gain[km] - gain[k])
    break
  end
  let k = k + 1
end
if p1 > 1e29
  echo p1db: the gain falls by less than 1 dB up to -10 dBm
  quit 1
end
let g0 = gain[0]
echo gain_small_db = $&g0
echo p1db_in_dbm = $&p1
.endc
.end
