* ripple: the decision's trip with a quiet supply and with 20 mV p-p square ripple at the supply source (method: design notes, Decision under supply ripple)
.include ../spice/bias.sp
.include ../spice/det_pair.sp
.include ../spice/comparator.sp
.include fixture.sp

* --- Supply: the source's DC in series with the ripple (a square wave of amplitude {arip}, 1 ns
* edges, period 1/frip; arip = 0 is the quiet supply), then the chip's path (fixture.sp)
.param arip=0 frip=50meg
Vsup vsrc vrip {vdd}
Vrip vrip 0 pulse({-arip} {arip} 0 1n 1n {0.5/frip - 1n} {1/frip})
xsup vsrc VDD tb_supply
xiref IREF VDD tb_iref
* --- The VDD pin's decoupling and the stages' supply decaps behind their 6.8 ohm feeds, as
* benches/detect.sp has them
xdcv VDD VSS cap_cmim w=52u l=52u
rri1 VDD vl1 6.8
rri2 VDD vl2 6.8
cd1a vl1 VSS1 4.1p
rd1r vl1 dd1 6.8
cd1b dd1 VSS1 8.1p
cd2a vl2 VSS2 4.1p
rd2r vl2 dd2 6.8
cd2b dd2 VSS2 8.1p

* --- The blocks, wired as in skarn_core.sp (benches/detect.sp)
xbias IREF vb1 vb2 vdet ndet pcmp det_en det_enb VDD VSS bias
xdet rfout refin deta detb vdet ndet VDD VSSR VSS det_pair
* the comparator: one line. A clocked comparator takes lclk (below) on its clock port.
xcmp deta detb cmp pcmp det_en VDD VSS comparator
xbcm lcmp cmp VDD VSS sg13g2_buf_1
xbde det_en ldeten VDD VSS sg13g2_buf_1
xide det_enb det_en VDD VSS sg13g2_inv_1
Vden lden_s 0 {vdd}
Rden lden_s ldeten 1k
* CLK as the tester gives it (50 MHz, 100 ps edges, through 100 ohm) and the macro's kit buffer
* to lclk; the controller reads L_CMP on CLK's rising edge
Vclk gclk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk gclk CLK 100
xbck lclk CLK VDD VSS sg13g2_buf_2

* --- The drawn top's straps, as benches/detect.sp has them (skarn_core's extraction)
cwv1 vb1 VSS 44f
cwv2 vb2 VSS 45f
cwro rfout VSS 65f
cwrf refin VSS 7f
cwvd vdet VSS 88f
cwnd ndet VSS 65f
cwpc pcmp VSS 45f
cwda deta VSS 38f
cwdb detb VSS 20f
cwde det_en VSS 69f
cwdb2 det_enb VSS 39f
cwcm cmp VSS 29f
xwlc lcmp VSS cparasitic c=5f

* --- The tester's REF source through 50 ohm to the board's ground; the RF node through 50 ohm
* into the 50 ohm mixer on VSS2; the chip's ground paths and pads; RF_IN's pin at rest
Rref gref refin 50
Rrf grf rfout 50
Rmix rfout VSS2 50
xchip nrfin rfout refin VSS1 VSS2 VSSR VSS 0 tb_chip l={lgnd}
rsi nrfin 0 50

* --- Both tones at the trim condition: REF_IN's -14.5 dBm EMF; the RF EMF follows the REF pin's
* voltage (twice it, times 1.035 for the detector's load, as the offset deck), at a level x dB
* about the designed trip shift_db: x0 until t1, a ramp to x1 over [t1, t2], then x1. The pin
* ratio is read over [t1 - 20n, t1] and [t2 + 10n, t2 + 30n] (whole periods of 50 and 100 MHz).
* The ramp, 5.3 dB/us, leaves the comparator's delay in the trip (about 0.15 dB at tt); the
* shift, a difference of two ramps, keeps it only as far as the ripple changes it.
.param shift_db=-0.12 eref=119.2m x0=-0.2 x1=0.6
.param t1=40n t2=190n
Vref gref 0 sin(0 {eref} 5.8g)
Brf grf 0 V = V(refin)*2*1.035*pow(10, ({shift_db} + {x0} + ({x1} - {x0})*min(max((time - {t1})/({t2} - {t1}), 0), 1))/20)
Iinj 0 deta dc 0

.options method=gear
.csparam vddc = {vdd}

.control
set num_threads=1
save v(deta) v(detb) v(rfout) v(refin) v(lcmp)
setplot const
let halfv = vddc/2
set s_half = "$&halfv"
let t1 = 40n
let t2 = 190n
let ta = t1 - 20n
let tb = t2 + 10n
let tc = t2 + 30n
let tstop = tc + 0.1n
* one run a supply: quiet, then 20 mV p-p at 10, 50 and 100 MHz
let fr = vector(4)
let ar = vector(4)
let trip = vector(4)
let vdm0 = vector(4)
let slp = vector(4)
let fr[0] = 50e6
let fr[1] = 10e6
let fr[2] = 50e6
let fr[3] = 100e6
let ar[0] = 0
let ar[1] = 10m
let ar[2] = 10m
let ar[3] = 10m
let k = 0
while k < 4
  let a = ar[k]
  let f = fr[k]
  alterparam arip = $&a
  alterparam frip = $&f
  reset
  tran 10p $&const.tstop 0 10p
  let vdiff = v(deta) - v(detb)
  let m = -1e30
  let vd0 = m
  let vd1 = m
  let arf0 = m
  let arf1 = m
  let aref0 = m
  let aref1 = m
  let tx = m
  let lo0 = m
  let hi1 = m
  meas tran vd0 avg vdiff from=$&const.ta to=$&const.t1
  meas tran vd1 avg vdiff from=$&const.tb to=$&const.tc
  meas tran arf0 rms v(rfout) from=$&const.ta to=$&const.t1
  meas tran arf1 rms v(rfout) from=$&const.tb to=$&const.tc
  meas tran aref0 rms v(refin) from=$&const.ta to=$&const.t1
  meas tran aref1 rms v(refin) from=$&const.tb to=$&const.tc
  meas tran lo0 max v(lcmp) from=$&const.ta to=$&const.t1
  meas tran hi1 min v(lcmp) from=$&const.tb to=$&const.tc
  meas tran tx when v(lcmp)=$s_half rise=1 from=$&const.t1
  let ok = (vd0 gt m) and (vd1 gt m) and (arf0 gt 0) and (arf1 gt 0) and (aref0 gt 0) and (aref1 gt 0)
  let ok = ok and (tx gt m) and (lo0 gt m) and (hi1 gt m)
  if ok
    * the decision 0 through the first window, 1 through the second, the first 1 on the ramp
    let ok = (lo0 lt 0.1*const.vddc) and (hi1 gt 0.9*const.vddc) and (tx lt const.t2)
  end
  if ok = 0
    echo "ripple: run $&k: vd0 $&vd0 vd1 $&vd1 V, L_CMP $&lo0 then $&hi1 V, first 1 at $&tx s"
    echo "Error: ripple bench: run $&k: a measure failed or the decision was not 0 then 1 on the ramp"
    quit 1
  end
  let r0 = 20*log10(arf0/aref0)
  let r1 = 20*log10(arf1/aref1)
  * the pin ratio follows the ramp's dB: the trip is the ratio at the first L_CMP rise
  let rtrip = r0 + (r1 - r0)*(tx - const.t1)/(const.t2 - const.t1)
  let sl = (vd1 - vd0)/(r1 - r0)
  echo "ripple: run $&k ($&a V at $&f Hz): pins $&r0 .. $&r1 dB, deta-detb $&vd0 .. $&vd1 V, trip $&rtrip dB"
  set s_trip = "$&rtrip"
  set s_sl = "$&sl"
  set s_vd0 = "$&vd0"
  setplot const
  let trip[k] = $s_trip
  let slp[k] = $s_sl
  let vdm0[k] = $s_vd0
  let k = k + 1
end
* the quiet run's slope; each ripple run's shift of the trip; the detectors' part at 50 and
* 100 MHz: their mean output at x0 (a whole number of ripple periods) over the slope
let slope = slp[0]
if (slope lt 2m) or (slope gt 10m)
  echo "Error: ripple bench: detector slope $&slope V/dB outside 2 to 10 mV/dB"
  quit 1
end
let tripq = trip[0]
let sh10 = trip[1] - trip[0]
let sh50 = trip[2] - trip[0]
let sh100 = trip[3] - trip[0]
let dd50 = -(vdm0[2] - vdm0[0])/slope
let dd100 = -(vdm0[3] - vdm0[0])/slope
let worst = abs(sh10)
if abs(sh50) gt worst
  let worst = abs(sh50)
end
if abs(sh100) gt worst
  let worst = abs(sh100)
end
let slmv = slope*1000
echo "trip_quiet_db = $&tripq"
echo "det_slope_mv_db = $&slmv"
echo "shift_10mhz_db = $&sh10"
echo "shift_50mhz_db = $&sh50"
echo "shift_100mhz_db = $&sh100"
echo "det_part_50mhz_db = $&dd50"
echo "det_part_100mhz_db = $&dd100"
echo "shift_worst_db = $&worst"
.endc
.end
