* decide: the comparator alone, time to resolve 0.2 mV beyond its trip after 20 mV the other way
.include fixture.sp
.include ../spice/comparator.sp

* --- supply through the chip's supply path
Vsup vsrc 0 {vdd}
xsup vsrc VDD tb_supply
* --- pcmp: the bias block's master diode, 10 uA
Ipc pcmp 0 10u
XMpc pcmp pcmp VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- det_en from logic through 1 kohm
Vden den_s 0 {vdd}
Rden den_s det_en 1k
* --- inputs at 0.2 V through 1 kohm; Vstep is -20 mV at t = 0 (and in DC), +0.2 mV after 100 ns
Vinn ginn 0 0.2
Rinn ginn inn 1k
Vinp ginp mid 0.2
Vstep mid 0 pwl(0 -20m 100n -20m 100.1n 0.2m)
Rinp ginp inp 1k

* the comparator's ground pin through the chip's ground path
xg0 VSS 0 tb_ground l={lgnd}
xcmp inp inn cmp pcmp det_en VDD VSS comparator
xbuf lcmp cmp VDD VSS sg13g2_buf_1
* the controller's input on L_CMP: about 5 fF of gate and wire
xwlc lcmp 0 cparasitic c=5f

.options method=gear
.csparam vddc = {vdd}

.control
set num_threads=1
save v(inp) v(inn) v(lcmp)
let mark = -1e30
* --- trip: inp - inn from -10 to +10 mV
dc Vinp 0.21 0.23 10u
let half = vddc/2
let vdiffdc = v(inp) - v(inn)
let vc = mark
meas dc vc find vdiffdc when v(lcmp)=half
let npts = length(v(lcmp))
let lo_end = v(lcmp)[0]
let hi_end = v(lcmp)[npts - 1]
let ok = (vc gt mark) and (lo_end lt 0.1*vddc) and (hi_end gt 0.9*vddc)
if ok
  let vinpdc = 0.2 + vc
  alter vinp dc = vinpdc
  tran 20p 400n 0 50p
  let mark = -1e30
  let half = vddc/2
  let tcross = mark
  let before = mark
  meas tran before find v(lcmp) at=99n
  meas tran tcross when v(lcmp)=half rise=1 from=100n
  let ok = (tcross gt mark) and (before gt mark)
  let ok = ok and (tran1.before lt 0.1*vddc)
end
if ok
  let decide_ns = (tcross - 100n)*1e9
  let trip_mv = dc1.vc*1000
  echo "comparator trip at $&trip_mv mV (inp - inn)"
  echo "decide_ns = $&decide_ns"
else
  echo "Error: decide bench: a measure failed or fell outside its check; no figure printed"
end
.endc
.end
