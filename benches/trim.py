#!/usr/bin/env python3
"""Trim bench (a signoff command bench; hand-written)."""
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402

COSIM = ROOT / "build/cosim/trim_sar_cosim.so"
MIDCODE = 8
TRIM_EN_RISE_NS = 20.0
REF_OVER_RF_DB = 15.5        # the tester's pad between the two tones
FUSE_CODE = 5                # the code the FUSE pins hold during the run (seen while TRIM_EN = 0)
CLOCK_NS = 20.0
# The controller's counts as rtl/trim_sar.sv declares them: it decides bit 3 to bit 0 on clock
# edges 3 + W + S, ... and compares the final code once more S edges later (DONE), each time with
# the comparator's output as the cmp synchroniser took it two edges earlier. Edge N (the Nth
# after TRIM_EN rises) is the bench clock's rise N + 1 (its first rise, at 5 ns, comes before
# TRIM_EN). The comparator's latch decides on the falling edge before that sample, which is the
# bench clock's fall N - 2 for the decision on edge N.
W, S = measure.sar_counts((ROOT / "rtl/trim_sar.sv").read_text())
DECISION_EDGES = measure.decision_edges(W, S)
DONE_EDGE = DECISION_EDGES[-1]
# det_en rises on edge 3 and falls with DONE: the bench clock's rises 4 and DONE_EDGE + 1
DETEN_ON_NS = 5.0 + CLOCK_NS * 3
DETEN_OFF_NS = 5.0 + CLOCK_NS * DONE_EDGE
STOP_NS = DETEN_OFF_NS + 55.0  # DONE, then the held code read 54 ns later
# The code under trial changes on edge N - S and the latch decides (S - 2.5) clocks later: the
# amplitudes are read over the second half of that stretch, ending at the strobe; deta - detb as
# its mean over the last 12 periods of 5.8 GHz (2.07 ns) before the strobe, and the same 5 ns
# earlier, for the settling row.
WINDOW_NS = (S - 2.5) * CLOCK_NS / 2
DDET_NS = 12 / 5.8
SETTLE_LOOK_NS = 5.0
# The controller's sample of cmp, and the level it had this long before (the resolution row).
RESOLVE_LOOK_NS = 2.0
# The loop deck's largest time step (ps); `make trim-step` runs it at half this step.
STEP_PS = float(os.environ.get("TRIM_STEP_PS", "8"))
DRIFT_CODES = [0, 7, 8, 15]


def top_netlist():
    """spice/skarn_lna.sp without its .include lines: signoff's netlist already holds the leaves."""
    text = (ROOT / "spice/skarn_lna.sp").read_text()
    return "\n".join(line for line in text.splitlines() if not re.match(r"(?i)^\s*\.include\b", line))


def fixture():
    return (ROOT / "benches/fixture.sp").read_text()


def header(temp=None, vdd=None):
    """signoff's header for this corner and sample; optionally at another temperature and supply."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text, found = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
        if found != 1:
            raise measure.MeasureError("the header has no single .temp line to change")
    if vdd is not None:
        text, found = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        if found != 1:
            raise measure.MeasureError("the header has no single .param vdd line to change")
    return text


MACRO = """
* The chip around the macro: supply through the bond wire, IREF from a PMOS mirror on VDD,
* each ground pin through its own path to the board's ground, the pads beside the RF pins.
xchip RF_IN RF_OUT REF_IN VSS1 VSS2 VSSR VSS 0 tb_chip l={lgnd}
Vsup vsrc 0 {vdd}
xsup vsrc vddp tb_supply
xiref iref vddp tb_iref
xdut RF_IN RF_OUT REF_IN iref CLK TRIM_EN FUSE0 FUSE1 FUSE2 FUSE3 TRIM0 TRIM1 TRIM2 TRIM3 DONE FAIL vddp
+ VSS1 VSS2 VSSR VSS
+ l_clk l_trim_en l_fuse0 l_fuse1 l_fuse2 l_fuse3 l_cmp l_code0 l_code1 l_code2 l_code3 l_deten l_done l_fail skarn_lna
* The tester's loads on the logic pins.
Ct0 TRIM0 0 1p
Ct1 TRIM1 0 1p
Ct2 TRIM2 0 1p
Ct3 TRIM3 0 1p
Cdn DONE 0 1p
Cfl FAIL 0 1p
"""

LOGIC_PINS = """
* FUSE pins held by the fuse bank through its source resistance.
Vfuse0 fs0 0 {fuse0*vdd}
Vfuse1 fs1 0 {fuse1*vdd}
Vfuse2 fs2 0 {fuse2*vdd}
Vfuse3 fs3 0 {fuse3*vdd}
Rfuse0 fs0 FUSE0 200
Rfuse1 fs1 FUSE1 200
Rfuse2 fs2 FUSE2 200
Rfuse3 fs3 FUSE3 200
"""


def loop_deck(vdd):
    bits = {f"fuse{n}": (FUSE_CODE >> n) & 1 for n in range(4)}
    period = 20e-9
    return f"""* closed trim loop
{header()}
.include "{os.environ['SIGNOFF_NETLIST']}"
{top_netlist()}
{fixture()}
.param {' '.join(f'{k}={v}' for k, v in bits.items())}
{MACRO}
{LOGIC_PINS}
* The tester: one generator, splitter and a fixed pad. RF_IN: -30 dBm available (20 mV peak
* open-circuit EMF behind 50 ohm); REF_IN: 15.5 dB higher; RF_OUT into the 50-ohm mixer.
Vrf grf 0 dc 0 sin(0 20m 5.8g)
Rrf grf RF_IN 50
Vref gref 0 dc 0 sin(0 {{20m*10**({REF_OVER_RF_DB}/20)}} 5.8g)
Rref gref REF_IN 50
Rload RF_OUT VSS2 50
* CLK: 50 MHz, 100 ps edges, through 100 ohm. TRIM_EN rises at {TRIM_EN_RISE_NS:g} ns.
Vclk gclk 0 pulse(0 {{vdd}} 5n 100p 100p {period / 2 - 100e-12:.4g} {period:.4g})
Rclk gclk CLK 100
Vten gten 0 pwl(0 0 {TRIM_EN_RISE_NS:g}n 0 {TRIM_EN_RISE_NS + 0.1:g}n {{vdd}})
Rten gten TRIM_EN 100
* The controller: rtl/trim_sar.sv in Verilator through d_cosim, between bridges with 50 ps edges.
* din = {{cmp, fuse[3:0], trim_en, clk}}, dout = {{fail, done, det_en, code[3:0]}} (rtl/trim_sar_cosim.sv).
aadc [l_clk l_trim_en l_fuse0 l_fuse1 l_fuse2 l_fuse3 l_cmp] [d_clk d_ten d_f0 d_f1 d_f2 d_f3 d_cmp] tolog
.model tolog adc_bridge(in_low={{0.3*vdd}} in_high={{0.7*vdd}} rise_delay=10p fall_delay=10p)
* d_cosim maps the first node of each list to the vector's most significant bit.
asar [d_cmp d_f3 d_f2 d_f1 d_f0 d_ten d_clk] [d_fail d_done d_den d_c3 d_c2 d_c1 d_c0] sar
.model sar d_cosim(simulation="{COSIM}" delay=10p)
adac [d_c0 d_c1 d_c2 d_c3 d_den d_done d_fail] [l_code0 l_code1 l_code2 l_code3 l_deten l_done l_fail] toana
.model toana dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p)
* ngspice's default reltol here (the project's 1e-4 serves the small-signal benches): about
* 1.3 ms a Newton iteration for the whole macro, most of it the PSP MOS models, and the
* truncation error keeps the step near 10 ps at 5.8 GHz anyway. chgtol 1e-16 (default 1e-14)
* around the edges that switch det_en (on at the third clock, off with DONE): with the default
* the step collapsed at det_en's rising edge (tt and ss_hot, "timestep too small" at the
* reference HBT QR); held over the whole run the tighter tolerance took 70 to 90 % longer.
.option reltol=1e-3 chgtol=1e-16
.tran {STEP_PS:g}p {STOP_NS:g}n 0 {STEP_PS:g}p
.save v(REF_IN) v(RF_OUT) v(VSS2) v(xdut.xcore.deta) v(xdut.xcore.detb) v(l_cmp) v(l_clk) v(l_done) v(l_fail)
+ v(l_code0) v(l_code1) v(l_code2) v(l_code3) v(l_deten) v(vddp)
.control
set num_threads=1
stop when time > {DETEN_ON_NS + 25:g}n
run
option chgtol=1e-14
delete all
stop when time > {DETEN_OFF_NS - 15:g}n
resume
option chgtol=1e-16
delete all
resume
write loop.raw
meas tran t_done when v(l_done)={vdd / 2:g} rise=1
let t2 = t_done - 20n
let t1 = t2 - 100n
let wt = 2*pi*5.8e9*time
let ref_s = v(REF_IN)*sin(wt)
let ref_c = v(REF_IN)*cos(wt)
meas tran ref_si integ ref_s from=$&t1 to=$&t2
meas tran ref_ci integ ref_c from=$&t1 to=$&t2
let ref_amp = 2/(t2-t1)*sqrt(ref_si^2+ref_ci^2)
let tend = {STOP_NS - 1:g}n
meas tran b0 find v(l_code0) at=$&tend
meas tran b1 find v(l_code1) at=$&tend
meas tran b2 find v(l_code2) at=$&tend
meas tran b3 find v(l_code3) at=$&tend
meas tran fl find v(l_fail) at=$&tend
meas tran dn find v(l_done) at=$&tend
echo "loop_t_done = $&t_done"
echo "loop_ref_amp = $&ref_amp"
echo "loop_b0 = $&b0"
echo "loop_b1 = $&b1"
echo "loop_b2 = $&b2"
echo "loop_b3 = $&b3"
echo "loop_fail = $&fl"
echo "loop_done = $&dn"
{decisions(vdd)}
.endc
.end
"""


def decisions(vdd):
    """Control lines that print, for each decision, the controller's sample of cmp and the
    latch's strobe before it, the code under trial, RF_OUT's and REF_IN's amplitudes over the
    window before the strobe, deta - detb at the strobe and SETTLE_LOOK_NS before it (means over
    DDET_NS), and the comparator's output at the sample and RESOLVE_LOOK_NS before it."""
    lines = ["let wt = 2*pi*5.8e9*time", "let out_s = (v(RF_OUT)-v(VSS2))*sin(wt)", "let out_c = (v(RF_OUT)-v(VSS2))*cos(wt)",
             "let ddet = v(xdut.xcore.deta) - v(xdut.xcore.detb)",
             f"meas tran te_done when v(l_clk)={vdd / 2:g} rise={DONE_EDGE + 1}",
             'echo "edge_done = $&te_done"']
    for k, edge in enumerate(DECISION_EDGES):
        lines += [
            f"meas tran ts{k} when v(l_clk)={vdd / 2:g} rise={edge - 2 + 1}",
            f"meas tran tl{k} when v(l_clk)={vdd / 2:g} fall={edge - 2}",
            f"let ta{k} = tl{k} - {WINDOW_NS:g}n",
            f"let tb{k} = tl{k} - {DDET_NS:.6g}n",
            f"let tc{k} = tl{k} - {SETTLE_LOOK_NS + DDET_NS:.6g}n",
            f"let td{k} = tl{k} - {SETTLE_LOOK_NS:g}n",
            f"let tr{k} = ts{k} - {RESOLVE_LOOK_NS:g}n",
            f"meas tran os{k} integ out_s from=$&ta{k} to=$&tl{k}",
            f"meas tran oc{k} integ out_c from=$&ta{k} to=$&tl{k}",
            f"meas tran rs{k} integ ref_s from=$&ta{k} to=$&tl{k}",
            f"meas tran rc{k} integ ref_c from=$&ta{k} to=$&tl{k}",
            f"meas tran dd{k} avg ddet from=$&tb{k} to=$&tl{k}",
            f"meas tran de{k} avg ddet from=$&tc{k} to=$&td{k}",
            f"meas tran cm{k} find v(l_cmp) at=$&ts{k}",
            f"meas tran cr{k} find v(l_cmp) at=$&tr{k}",
        ] + [f"meas tran cb{k}{n} find v(l_code{n}) at=$&ts{k}" for n in range(4)] + [
            f"let oa{k} = 2/{WINDOW_NS:g}n*sqrt(os{k}^2+oc{k}^2)",
            f"let ra{k} = 2/{WINDOW_NS:g}n*sqrt(rs{k}^2+rc{k}^2)",
            f'echo "dec{k}_t = $&ts{k}"', f'echo "dec{k}_strobe = $&tl{k}"',
            f'echo "dec{k}_out = $&oa{k}"', f'echo "dec{k}_ref = $&ra{k}"',
            f'echo "dec{k}_ddet = $&dd{k}"', f'echo "dec{k}_ddet_early = $&de{k}"',
            f'echo "dec{k}_cmp = $&cm{k}"', f'echo "dec{k}_cmp_early = $&cr{k}"',
        ] + [f'echo "dec{k}_b{n} = $&cb{k}{n}"' for n in range(4)]
    return "\n".join(lines)


def sp_deck(condition, temp=None, vdd=None):
    """.sp at 5.8 GHz at every code. condition 'trim': detectors on, REF_IN's generator as port 3;
    'mission': detectors off, REF_IN open (its 50-ohm termination is inside the macro)."""
    if condition == "trim":
        ref = "Vp3 REF_IN 0 dc 0 ac 1 portnum 3 z0 50"
        deten = "{vdd}"
        ports = 3
    else:
        ref = "* REF_IN open in mission mode"
        deten = "0"
        ports = 2
    runs = []
    for code in range(measure.CODES):
        sets = "\n".join(f"alterparam b{n}={(code >> n) & 1}" for n in range(4))
        prints = [f'let g = abs(S_2_1)\necho "c{code}_s21 = $&g"']
        if ports == 3:
            prints.append(f'let r = abs(1 + S_3_3)\necho "c{code}_ref = $&r"')
        runs.append(f"{sets}\nreset\nsp lin 1 5.8g 5.8g\n" + "\n".join(prints))
    bits = " ".join(f"b{n}=0" for n in range(4))
    return f"""* .sp at every code, {condition}
{header(temp, vdd)}
.include "{os.environ['SIGNOFF_NETLIST']}"
{top_netlist()}
{fixture()}
.param {bits} fuse0=0 fuse1=0 fuse2=0 fuse3=0
{MACRO}
{LOGIC_PINS}
Vp1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
Vp2 RF_OUT VSS2 dc 0 ac 0 portnum 2 z0 50
{ref}
* The controller's outputs held as it holds them: the code, det_en, done and fail.
Vc0 lc0 0 {{b0*vdd}}
Vc1 lc1 0 {{b1*vdd}}
Vc2 lc2 0 {{b2*vdd}}
Vc3 lc3 0 {{b3*vdd}}
Rc0 lc0 l_code0 100
Rc1 lc1 l_code1 100
Rc2 lc2 l_code2 100
Rc3 lc3 l_code3 100
Vden lden 0 {deten}
Rden lden l_deten 100
Rdone l_done 0 100
Rfail l_fail 0 100
Vclk CLK 0 0
Vten TRIM_EN 0 0
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def log_errors(log):
    """The lines of an ngspice log that void its figures: errors, aborts, failed measures and
    failed operating points (after which an analysis leaves the previous plot's vectors)."""
    return [line for line in log.splitlines()
            if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|meas\w* .*failed"
                         r"|no such vector|operating point failed", line)]


def run(name, deck, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = log_errors(log)
    if done.returncode != 0 or bad:
        raise measure.MeasureError(f"ngspice {name}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def per_code(log, name):
    got = measure.values(log, [f"c{code}_{name}" for code in range(measure.CODES)])
    return [got[f"c{code}_{name}"] for code in range(measure.CODES)]


def main():
    start = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not COSIM.exists():
        raise measure.MeasureError(f"{COSIM.relative_to(ROOT)} is missing: run `make rtl` first")

    loop_log = run("loop", loop_deck(vdd), folder)
    loop = measure.values(loop_log, ["loop_t_done", "loop_ref_amp", "loop_b0", "loop_b1", "loop_b2", "loop_b3",
                                     "loop_fail", "loop_done", "edge_done"])
    names = [f"dec{k}_{n}" for k in range(len(DECISION_EDGES))
             for n in ("t", "strobe", "out", "ref", "ddet", "ddet_early", "cmp", "cmp_early", "b0", "b1", "b2", "b3")]
    dec = measure.values(loop_log, names)
    # The edge numbering above is the controller's: DONE must follow the edge it names.
    lag_ns = (loop["loop_t_done"] - loop["edge_done"]) * 1e9
    if not 0 <= lag_ns < CLOCK_NS / 2:
        raise measure.MeasureError(f"DONE rose {lag_ns:.2f} ns after clock edge {DONE_EDGE}: the decision instants are off")
    if loop["loop_done"] < 0.7 * vdd:
        raise measure.MeasureError("DONE did not rise")
    reached = measure.code_from_bits([loop[f"loop_b{n}"] for n in range(4)], vdd)
    fail = 1 if loop["loop_fail"] > 0.7 * vdd else 0 if loop["loop_fail"] < 0.3 * vdd else None
    if fail is None:
        raise measure.MeasureError(f"FAIL sits at {loop['loop_fail']:.3f} V")

    trim_log = run("sp_trim", sp_deck("trim"), folder)
    trim_gains = measure.gains_db(per_code(trim_log, "s21"))
    best = measure.nearest_code(trim_gains, loop["loop_ref_amp"])
    target = measure.target_gain_db(loop["loop_ref_amp"])

    mission = measure.gains_db(per_code(run("sp_mission", sp_deck("mission"), folder), "s21"))

    held_log = run("sp_held", sp_deck("trim", temp=27, vdd=1.2), folder)
    held_gains = measure.gains_db(per_code(held_log, "s21"))
    held_ref = per_code(held_log, "ref")
    held_target_amp = measure.RF_INCIDENT_PEAK_V * 10 ** (REF_OVER_RF_DB / 20) * held_ref[MIDCODE]
    held_code = measure.nearest_code(held_gains, held_target_amp)

    # Each decision against the .sp target: the code under trial, both amplitudes, deta - detb.
    points, compression, rows = [], [], []
    for k in range(len(DECISION_EDGES)):
        code = measure.code_from_bits([dec[f"dec{k}_b{n}"] for n in range(4)], vdd)
        level = measure.db20(dec[f"dec{k}_out"] / dec[f"dec{k}_ref"])
        sp_level = trim_gains[code] - target
        points.append((sp_level, dec[f"dec{k}_ddet"]))
        compression.append(sp_level - level)
        rows.append((k, code, dec[f"dec{k}_out"], dec[f"dec{k}_ref"], dec[f"dec{k}_ddet"],
                     1 if dec[f"dec{k}_cmp"] > vdd / 2 else 0, level, sp_level))

    # Drift at a fixed code: mission-mode gain at this corner against 27 C and 1.2 V, same process.
    mission27 = measure.gains_db(per_code(run("sp_mission27", sp_deck("mission", temp=27, vdd=1.2), folder), "s21"))
    drifts = {code: mission[code] - mission27[code] for code in DRIFT_CODES}

    steps = measure.steps_db(mission)
    low, high = measure.spare_db(mission, target)
    figures = {
        "code": reached,
        "code_best": best,
        "code_error_lsb": measure.code_error_lsb(reached, best),
        "gain_db": mission[reached],
        "gain_before_db": mission[MIDCODE],
        "done_ns": loop["loop_t_done"] * 1e9 - TRIM_EN_RISE_NS,
        "fail": fail,
        "target_db": target,
        "ref_amp_mv": loop["loop_ref_amp"] * 1e3,
        "spare_low_db": low,
        "spare_high_db": high,
        "step_min_db": measure.smallest(steps),
        "step_max_db": measure.largest(steps),
        "held_code": held_code,
        "held_gain_db": mission[held_code],
    }
    for code, gain in enumerate(mission):
        figures[f"gain_code{code}_db"] = gain
    for code, drift in drifts.items():
        figures[f"drift_code{code}_db"] = drift
    figures["drift_db"] = measure.worst_signed(drifts.values())
    figures["compression_db"] = sum(compression) / len(compression)
    # Each decision's input had settled and its output had resolved before the controller took it.
    figures["settle_mv"] = measure.unsettled_mv((dec[f"dec{k}_ddet"], dec[f"dec{k}_ddet_early"])
                                                for k in range(len(DECISION_EDGES)))
    figures["unresolved"] = measure.unresolved(((dec[f"dec{k}_cmp"], dec[f"dec{k}_cmp_early"])
                                                for k in range(len(DECISION_EDGES))), vdd)
    for k, code, out, ref, ddet, cmp, level, sp_level in rows:
        figures[f"dec{k}_code"] = code
        figures[f"dec{k}_rfout_mv"] = out * 1e3
        figures[f"dec{k}_ref_mv"] = ref * 1e3
        figures[f"dec{k}_ddet_mv"] = ddet * 1e3
        figures[f"dec{k}_cmp"] = cmp
        figures[f"dec{k}_level_db"] = level
        figures[f"dec{k}_sp_level_db"] = sp_level
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    # The trip against the .sp target (the shift delta and the loop's systematic error e together),
    # when the search's decisions bracket it; a search that ended at an end of the range does not.
    try:
        print(f"trip_db = {measure.trip_db(points):.6g}")
    except measure.MeasureError as error:
        print(f"trim bench: no trip figure: {error}")
    # The bench's own time (architecture, budgets: 15 minutes a corner on one thread alone): the
    # CPU time of its ngspice runs, and the wall-clock time, which other runs on the machine stretch.
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.3g}")
    print(f"bench_wall_min = {(time.monotonic() - start) / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"trim bench: error: {error}", file=sys.stderr)
        sys.exit(1)
