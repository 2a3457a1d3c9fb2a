* strong: a strong tone at 5.8 GHz into RF_IN; base currents, peak Vcb, reverse Vbe and Vce, the gain's recovery
.include ../spice/skarn_lna.sp
.include fixture.sp
* Code 15 (Rf2 = 310 ohm): the most gain at every corner, so the largest swing at c2 and across
* Q2's junctions (RF_OUT's, and so c2's, swing 1.8 times code 0's at ss_cold and 2.3 at ff_cold,
* from the gain per code of the CI run of commit e6f0b2c);
* c1's swing moves little over the codes (Q2's input is Rf2/(1 + loop gain), so the code hardly
* loads c1).
.param code=15
vsup vs 0 {vdd}
.include stages.sp

* --- RF_IN: a 50-ohm source. The probe, 5 mV peak EMF (-42 dBm), is on throughout; the strong
* tone, pin dBm available (-10 dBm: 200 mV peak EMF, P = at^2/(8*50 ohm)), from 60 ns for 300 ns
* (1740 periods): the bias RC (4 kOhm, 20 pF, 80 ns) settles to 2 % within it. vtb cancels vta
* exactly from 360 ns on. The power search (make power-search) sets pin. ---
.param pin=-10
.param f0=5.8e9 ap=5m ton=60n tlen=300n
.param pdbm={pin}
.param at={sqrt(8*50*1e-3)*pow(10, pdbm/20)}
.csparam tone_emf = {at}
vpr src n1 sin(0 {ap} {f0})
vta n1 n2 sin(0 {at} {f0} {ton})
vtb n2 0 sin(0 {-at} {f0} {ton+tlen})
rsrc src RF_IN 50

.control
set num_threads=1
let f0 = 5.8e9
let ton = 60n
let toff = 360n
* windows of 116 periods (20 ns): before the tone, the tone's last 100 ns, 1 us after the tone
let tb1 = 30n
let tb2 = 50n
let tt1 = toff - 100n
let ta1 = toff + 1u
let ta2 = ta1 + 20n
let tstop = ta2 + 0.1n
save v(c1) v(c2) v(xs1.b) v(xs2.b) v(VSS1) v(VSS2) v(RF_OUT) i(vib1) i(vib2)
tran 8p $&tstop 0 8p
if length(time) < 10000
  echo strong: the transient failed
  quit 1
end
if time[length(time)-1] < tstop - 1p
  echo strong: the transient stopped early
  quit 1
end
let vcb1 = v(c1) - v(xs1.b)
let vcb2 = v(c2) - v(xs2.b)
let vce1 = v(c1) - v(VSS1)
let vce2 = v(c2) - v(VSS2)
let vbe1 = v(xs1.b) - v(VSS1)
let vbe2 = v(xs2.b) - v(VSS2)
let vo = v(RF_OUT) - v(VSS2)
let wt = 2*pi*f0*time
let os = vo*sin(wt)
let oc = vo*cos(wt)
* every measure starts from a sentinel that it must overwrite; one left means the measure failed
let ib1d = -1e30
let ib2d = -1e30
let ib1t = -1e30
let ib2t = -1e30
let pcb1 = -1e30
let pcb2 = -1e30
let pce1 = -1e30
let pce2 = -1e30
let mbe1 = 1e30
let mbe2 = 1e30
let qbs = -1e30
let qbc = -1e30
let qas = -1e30
let qac = -1e30
meas tran ib1d avg i(vib1) from=$&tb1 to=$&tb2
meas tran ib2d avg i(vib2) from=$&tb1 to=$&tb2
meas tran ib1t avg i(vib1) from=$&tt1 to=$&toff
meas tran ib2t avg i(vib2) from=$&tt1 to=$&toff
meas tran pcb1 max vcb1 from=0 to=$&tstop
meas tran pcb2 max vcb2 from=0 to=$&tstop
meas tran pce1 max vce1 from=0 to=$&tstop
meas tran pce2 max vce2 from=0 to=$&tstop
meas tran mbe1 min vbe1 from=0 to=$&tstop
meas tran mbe2 min vbe2 from=0 to=$&tstop
meas tran qbs integ os from=$&tb1 to=$&tb2
meas tran qbc integ oc from=$&tb1 to=$&tb2
meas tran qas integ os from=$&ta1 to=$&ta2
meas tran qac integ oc from=$&ta1 to=$&ta2
foreach m ib1d ib2d ib1t ib2t pcb1 pcb2 pce1 pce2 qbs qbc qas qac
  if $m < -1e29
    echo strong: the measure $m failed
    quit 1
  end
end
foreach m mbe1 mbe2
  if $m > 1e29
    echo strong: the measure $m failed
    quit 1
  end
end
let abefore = sqrt(qbs^2 + qbc^2)
let aafter = sqrt(qas^2 + qac^2)
if abefore < 1e-15
  echo strong: no probe tone at the output
  quit 1
end
* mean base currents (uA): before the tone, and over the tone's last 100 ns (past the coupling
* caps' 13 ns and the bias RC's 80 ns, so the feed carries the base's own mean current)
let ib1_dc_ua = ib1d*1e6
let ib2_dc_ua = ib2d*1e6
let ib1_ua = ib1t*1e6
let ib2_ua = ib2t*1e6
let rec = 20*log10(aafter/abefore)
* the probe's gain before the tone: 2 |V(RF_OUT)| / EMF, S21 at the probe's level
let gpb = 20*log10(2*(2*abefore/20n)/5m)
* the tone's peak EMF and its available power, as the deck set them
let tone_dbm_chk = 10*log10(tone_emf^2/(8*50)/1e-3)
echo tone_emf_v = $&tone_emf
echo tone_dbm = $&tone_dbm_chk
echo ib1_dc_ua = $&ib1_dc_ua
echo ib2_dc_ua = $&ib2_dc_ua
echo ib1_ua = $&ib1_ua
echo ib2_ua = $&ib2_ua
echo vcb1_peak_v = $&pcb1
echo vcb2_peak_v = $&pcb2
echo vce1_peak_v = $&pce1
echo vce2_peak_v = $&pce2
* base minus emitter at its most negative over the run (the tone, its end and the recovery), and
* the peak reverse voltage across the junction: 0 where the junction never leaves forward bias
echo vbe1_min_v = $&mbe1
echo vbe2_min_v = $&mbe2
let rbe1 = -mbe1
let rbe2 = -mbe2
if rbe1 < 0
  let rbe1 = 0
end
if rbe2 < 0
  let rbe2 = 0
end
echo vbe1_reverse_peak_v = $&rbe1
echo vbe2_reverse_peak_v = $&rbe2
echo gain_probe_db = $&gpb
echo gain_recovery_db = $&rec
.endc
.end
