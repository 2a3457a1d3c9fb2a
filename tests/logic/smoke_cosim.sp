* smoke_cosim: the Verilated trim controller (build/cosim/trim_sar_cosim.so) inside ngspice

.param vdd=1.2

* --- Stimulus: CLK rises at 5 ns + k * 20 ns (50 ps edges); TRIM_EN rises at 30 ns.
Vclk clk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
Vten trim_en 0 pwl(0 0 30n 0 30.05n {vdd})
Vf0 fuse0 0 {vdd}
Vf1 fuse1 0 0
Vf2 fuse2 0 {vdd}
Vf3 fuse3 0 0
Vcmp cmp 0 {vdd}

* --- Analog to digital: threshold at VDD/2, 10 ps delay (XSPICE's default is 1 ns).
aadc [clk trim_en fuse0 fuse1 fuse2 fuse3 cmp] [d_clk d_ten d_f0 d_f1 d_f2 d_f3 d_cmp] tolog
.model tolog adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* --- The controller. din = {cmp, fuse[3:0], trim_en, clk}, dout = {fail, done, det_en,
* code[3:0]}; the first node of each list is the vector's MSB. Output delay 10 ps.
asar [d_cmp d_f3 d_f2 d_f1 d_f0 d_ten d_clk] [d_fail d_done d_den d_c3 d_c2 d_c1 d_c0] sar
.model sar d_cosim(simulation="build/cosim/trim_sar_cosim.so" delay=10p)

* --- Digital to analog: 0 / VDD with 50 ps edges.
adac [d_c0 d_c1 d_c2 d_c3 d_den d_done d_fail] [code0 code1 code2 code3 det_en done fail] toana
.model toana dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
Rl0 code0 0 100k
Rl1 code1 0 100k
Rl2 code2 0 100k
Rl3 code3 0 100k
Rl4 det_en 0 100k
Rl5 done 0 100k
Rl6 fail 0 100k

.tran 0.5n 900n
.save v(code0) v(code1) v(code2) v(code3) v(det_en) v(done) v(fail)

.control
set num_threads=1
run
let nbad = 0
* A failed meas keeps the old value: start every measure at a sentinel and look for it.
let r_c0 = -99
let r_c1 = -99
let r_c2 = -99
let r_c3 = -99
let r_de = -99
let r_dn = -99
let r_fl = -99
let m_de = -99
let m_dn = -99
let e_c0 = -99
let e_c1 = -99
let e_c2 = -99
let e_c3 = -99
let e_de = -99
let e_dn = -99
let e_fl = -99
let t_done = -99

* Before TRIM_EN: code = FUSE = 0101, outputs low.
meas tran r_c0 find v(code0) at=20n
meas tran r_c1 find v(code1) at=20n
meas tran r_c2 find v(code2) at=20n
meas tran r_c3 find v(code3) at=20n
meas tran r_de find v(det_en) at=20n
meas tran r_dn find v(done) at=20n
meas tran r_fl find v(fail) at=20n
* Mid-search: det_en high, done low.
meas tran m_de find v(det_en) at=445n
meas tran m_dn find v(done) at=445n
* End.
meas tran e_c0 find v(code0) at=890n
meas tran e_c1 find v(code1) at=890n
meas tran e_c2 find v(code2) at=890n
meas tran e_c3 find v(code3) at=890n
meas tran e_de find v(det_en) at=890n
meas tran e_dn find v(done) at=890n
meas tran e_fl find v(fail) at=890n
meas tran t_done when v(done)=0.6 rise=1

let nfailed = 0
foreach m r_c0 r_c1 r_c2 r_c3 r_de r_dn r_fl m_de m_dn e_c0 e_c1 e_c2 e_c3 e_de e_dn e_fl t_done
  if $m = -99
    echo "MISS: measure $m failed"
    let nfailed = nfailed + 1
  end
end
if nfailed > 0
  echo "smoke failures = $&nfailed (failed measures)"
  quit 1
end

echo "reset:  code3..0 = $&r_c3 $&r_c2 $&r_c1 $&r_c0 V  det_en = $&r_de  done = $&r_dn  fail = $&r_fl"
echo "search: det_en = $&m_de  done = $&m_dn  (at 445 ns)"
echo "end:    code3..0 = $&e_c3 $&e_c2 $&e_c1 $&e_c0 V  det_en = $&e_de  done = $&e_dn  fail = $&e_fl"
echo "t_done = $&t_done s"

if r_c0 < 1.1 | r_c1 > 0.1 | r_c2 < 1.1 | r_c3 > 0.1
  echo "MISS: code is not FUSE = 0101 before TRIM_EN"
  let nbad = nbad + 1
end
if r_de > 0.1 | r_dn > 0.1 | r_fl > 0.1
  echo "MISS: det_en, done or fail not low before TRIM_EN"
  let nbad = nbad + 1
end
if m_de < 1.1 | m_dn > 0.1
  echo "MISS: det_en not high or done not low mid-search"
  let nbad = nbad + 1
end
if e_c0 > 0.1 | e_c1 > 0.1 | e_c2 > 0.1 | e_c3 > 0.1
  echo "MISS: code did not end at 0000"
  let nbad = nbad + 1
end
if e_fl < 1.1 | e_dn < 1.1 | e_de > 0.1
  echo "MISS: fail and done not high, or det_en not low, at the end"
  let nbad = nbad + 1
end
if t_done < 840n | t_done > 850n
  echo "MISS: DONE did not rise on the clock edge at 845 ns"
  let nbad = nbad + 1
end
echo "smoke failures = $&nbad"
if nbad > 0
  quit 1
end
quit 0
.endc
.end
