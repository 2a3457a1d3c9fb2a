* power: supply power of skarn_lna with the trim idle, from a transient
*
* Mission mode as the controller holds it: TRIM_EN = 0, FUSE = 1000 (midcode) on the pins,
* the controller's outputs L_CODE = 1000, L_DETEN = L_DONE = L_FAIL = 0 (through 1 kOhm), and
* the clock running: CLK at 50 MHz from a 100-ohm source with 100 ps edges. RF_IN and REF_IN
* idle (50 ohm), RF_OUT loaded by 50 ohm. VDD from {vdd} through the fixture's supply path; the
* fixture's IREF source has its own supply (vir) so vsup carries the macro's current alone.
* A transient, not .op (a failed operating point would silently become a transient one).
* After 300 ns of settling, means over 5 whole clock periods (300 to 400 ns):
*   power_mw   = mean(V(VDD) * I(VDD pin)) + vdd * IREF: the reference current is charged to
*                the macro too, as the chip draws it from VDD
*   ic1_ma, ic2_ma  the stages' collector currents, as the currents of their load coils (the
*                only DC paths to c1 and c2)
*   iref_ua, iref_pin_v, iref_headroom_v = V(VDD) - V(IREF)
.include ../spice/skarn_lna.sp
.include fixture.sp

* --- supply and reference ---
vsup vs 0 {vdd}
xsup vs VDD tb_supply
vir vsi 0 {vdd}
xiref irx vsi tb_iref
vmi irx IREF 0

* --- RF ports idle ---
rsrc RF_IN 0 50
rload RF_OUT 0 50
rref REF_IN 0 50

* --- pins from the tester: clock running, trim off, fuse = 1000 ---
vclk nclk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk nclk CLK 100
vten nten 0 0
rten nten TRIM_EN 100
vf0 nf0 0 0
rf0 nf0 FUSE0 100
vf1 nf1 0 0
rf1 nf1 FUSE1 100
vf2 nf2 0 0
rf2 nf2 FUSE2 100
vf3 nf3 0 {vdd}
rf3 nf3 FUSE3 100

* --- controller outputs, held as in mission mode, through 1 kOhm ---
vlc0 nlc0 0 0
rlc0 nlc0 L_CODE0 1k
vlc1 nlc1 0 0
rlc1 nlc1 L_CODE1 1k
vlc2 nlc2 0 0
rlc2 nlc2 L_CODE2 1k
vlc3 nlc3 0 {vdd}
rlc3 nlc3 L_CODE3 1k
vlde nlde 0 0
rlde nlde L_DETEN 1k
vldn nldn 0 0
rldn nldn L_DONE 1k
vlfl nlfl 0 0
rlfl nlfl L_FAIL 1k

* --- outputs of the netlist: small loads ---
cl1 L_CLK 0 2f
cl2 L_TRIM_EN 0 2f
cl3 L_FUSE0 0 2f
cl4 L_FUSE1 0 2f
cl5 L_FUSE2 0 2f
cl6 L_FUSE3 0 2f
cl7 L_CMP 0 2f
ct0 TRIM0 0 2f
ct1 TRIM1 0 2f
ct2 TRIM2 0 2f
ct3 TRIM3 0 2f
ctd DONE 0 2f
ctf FAIL 0 2f

xdut RF_IN RF_OUT REF_IN IREF CLK TRIM_EN FUSE0 FUSE1 FUSE2 FUSE3
+ TRIM0 TRIM1 TRIM2 TRIM3 DONE FAIL VDD 0
+ L_CLK L_TRIM_EN L_FUSE0 L_FUSE1 L_FUSE2 L_FUSE3 L_CMP
+ L_CODE0 L_CODE1 L_CODE2 L_CODE3 L_DETEN L_DONE L_FAIL skarn_lna

.control
set num_threads=1
save VDD IREF vsup#branch vmi#branch l.xdut.xl1.l1#branch l.xdut.xl2.l1#branch
tran 20p 400n
if length(time) < 100
  echo power: the transient failed
  quit 1
end
let ppin = -v(VDD)*vsup#branch
meas tran pmac avg ppin from=300n to=400n
meas tran ir avg vmi#branch from=300n to=400n
meas tran i1 avg l.xdut.xl1.l1#branch from=300n to=400n
meas tran i2 avg l.xdut.xl2.l1#branch from=300n to=400n
meas tran vpin avg v(IREF) from=300n to=400n
meas tran vdp avg v(VDD) from=300n to=400n
if pmac <= 0
  echo power: no supply current
  quit 1
end
let pw = (pmac + vdp*ir)*1e3
let i1m = i1*1e3
let i2m = i2*1e3
let iru = ir*1e6
let hd = vdp - vpin
echo power_mw = $&pw
echo ic1_ma = $&i1m
echo ic2_ma = $&i2m
echo iref_ua = $&iru
echo iref_pin_v = $&vpin
echo iref_headroom_v = $&hd
.endc
.end
