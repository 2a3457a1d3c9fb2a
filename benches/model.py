#!/usr/bin/env python3
"""Model bench (a signoff command bench; method: design notes, Real-number model)."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import model_fit as fit  # noqa: E402
import trim  # noqa: E402

F0 = 5.8e9
CODES = 16
MIDCODE = 8
RF_EMF_V = 0.02                  # -30 dBm available from 50 ohm
REF_EMF_V = 0.02 * 10 ** (15.5 / 20)   # the tester's pad: REF_IN 15.5 dB above RF_IN
TESTER = (27.0, 1.2)             # the tester's trim condition: 27 C, 1.2 V
TRIMS = 1000
SEED = 1
# Offset of the detector pair and comparator referred to gain, one sigma: the offset bench's 30
# mismatch samples at tt, `signoff sim signoff/skarn_lna.toml offset --corner tt` on commit
# 8ba37fb (the clocked comparator, the bias's 91 fingers; row offset, mean +/- 3 sigma -0.621 ..
# +0.702 dB, so sigma = 1.323/6). The one figure to update when the decision path changes. The trims draw it normal, with the REF termination's error uniform in +/-10 % and the
# tester's pad (REF-to-RF ratio) error uniform in +/-0.2 dB (model_fit.draw_conditions, seed SEED).
OFFSET_SIGMA_DB = 0.220
# The comparator's own times, from the decide bench on its extraction (`signoff run
# signoff/comparator.toml`, the run the design notes' section on the clocked comparator names):
# its preamp's settling (the slower of rise and fall) and its latch's strobe-to-output time (the
# slower), per corner; the model's decision takes them (model/skarn_lna_model.sv).
COMPARATOR_NS = {"tt": (16.6, 2.28), "ss_hot": (18.4, 4.16), "ss_cold": (17.8, 3.77), "ff_cold": (16.9, 1.35)}
# Detector run: both pins step together through these amplitudes (V peak at the pins); the
# first level lasts LEVEL0_NS, the others LEVEL_NS; each is read over its last WINDOW_NS.
DET_LEVELS = [0.050, 0.055, 0.060, 0.065, 0.070]
LEVEL0_NS, LEVEL_NS, WINDOW_NS = 40.0, 20.0, 10.0
RF_DRIVE = 2.07                  # RF EMF per pin volt: the 50/50 divider and the detector's load
SETTLE_TOL_V = 0.2e-3            # 0.05 dB at the detector's slope near the trip
GRID_PS = 10


# The core's nets whose drawn straps load a block run, and the leaf ports that each joins
# (instance name in spice/skarn_core.sp, port): a strap's capacitance is the net's extracted
# capacitance in skarn_core less what the leaves' own extractions hold on those ports.
STRAP_NETS = {
    "c1": [("lna_stage1", "c1"), ("lna_stage2", "c1")],
    "c2": [("lna_stage2", "c2")],
    "rf_out": [("lna_stage2", "rfout"), ("det_pair", "rfout")],
    "rf_in": [("lna_stage1", "rfin")],
    "ref_in": [("det_pair", "refin")],
    "vb1": [("lna_stage1", "vb1"), ("bias", "vb1")],
    "vb2": [("lna_stage2", "vb2"), ("bias", "vb2")],
    "vdet": [("det_pair", "vdet"), ("bias", "vdet")],
    "ndet": [("det_pair", "ndet"), ("bias", "ndet")],
    "pcmp": [("comparator", "pcmp"), ("bias", "pcmp")],
    "deta": [("det_pair", "deta"), ("comparator", "inp")],
    "detb": [("det_pair", "detb"), ("comparator", "inn")],
    "g0": [("lna_stage2", "g0")], "g1": [("lna_stage2", "g1")],
    "g2": [("lna_stage2", "g2")], "g3": [("lna_stage2", "g3")],
    "det_en": [("bias", "det_en"), ("comparator", "det_en")],
    "det_enb": [("bias", "det_enb")],
    "cmp": [("comparator", "out")],
    "cmp_clk": [("comparator", "clk")],
}


def subckt_caps(netlist, name):
    """{net, lower case: its total capacitance} over the capacitors of one subcircuit of the
    signoff netlist (a capacitor to another signal net counts as to ground)."""
    m = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", netlist)
    if not m:
        raise fit.FitError(f"the netlist has no subcircuit {name}")
    caps = {}
    for line in m[1].splitlines():
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0].lower().startswith("c"):
            value = float(tokens[3])
            for net in tokens[1:3]:
                caps[net.lower()] = caps.get(net.lower(), 0.0) + value
    return caps


def strap_loads():
    """{core net: the top's own strap capacitance, F} from skarn_core's extraction."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    core = subckt_caps(netlist, "skarn_core")
    leaves = {}
    loads = {}
    for net, ports in STRAP_NETS.items():
        leaf_c = 0.0
        for leaf, port in ports:
            if leaf not in leaves:
                leaves[leaf] = subckt_caps(netlist, leaf)
            leaf_c += leaves[leaf].get(port, 0.0)
        if net not in core:
            raise fit.FitError(f"skarn_core's extraction has no capacitance on {net}")
        loads[net] = max(core[net] - leaf_c, 0.0)
    return loads


STRAPS = {}


def from_macro(body):
    """Each line '@NAME [net=rename ...]' of body becomes the macro's line NAME (a coil of
    spice/skarn_lna.sp, or a supply isolator or decap of spice/skarn_core.sp), nets renamed; each
    line '@strap NET [NET=rename]' becomes the drawn top's strap capacitance on that net, from
    skarn_core's extraction (strap_loads), so the block runs carry what the whole macro carries."""
    macro = {}
    for text in (trim.top_netlist(), (ROOT / "spice/skarn_core.sp").read_text()):
        for line in text.splitlines():
            tokens = line.split()
            if tokens and tokens[0].lower().startswith("x"):
                if tokens[0].lower() in macro:
                    raise fit.FitError(f"the macro has two lines {tokens[0]}")
                macro[tokens[0].lower()] = tokens

    def line_for(match):
        name = match[1].lower()
        if name == "strap":
            net, *rest = match[2].split()
            net = net.lower()
            if not STRAPS:
                STRAPS.update(strap_loads())
            if net not in STRAPS:
                raise fit.FitError(f"no strap on {net}")
            node = dict(pair.split("=", 1) for pair in rest).get(net, net)
            return f"cstrap_{node} {node} VSS {STRAPS[net]:.4g}"
        if name not in macro:
            raise fit.FitError(f"the macro has no line {name}")
        renames = {k.lower(): v for k, v in (pair.split("=", 1) for pair in (match[2] or "").split())}
        return " ".join(renames.get(t.lower(), t) for t in macro[name])
    return re.sub(r"(?m)^@(\w+)((?: \S+)*)$", line_for, body)


def deck(title, body, cond, pins="RF_IN RF_OUT REF_IN"):
    """A block run: the chip's ground paths and pads (benches/fixture.sp) at the RF pins' nodes
    `pins`, unless None (the macro's runs take them from benches/harness.sp)."""
    temp, vdd = cond
    chip_line = "" if pins is None else f"xchip {pins} VSS1 VSS2 VSSR VSS 0 tb_chip l={{lgnd}}"
    return f"""* {title}
{trim.header(temp, vdd)}
.include "{os.environ['SIGNOFF_NETLIST']}"
{trim.fixture()}
{chip_line}
{from_macro(body)}
.end
"""


def one_point(run, what, indent=""):
    """An analysis at F0 alone, then the deck's exit with an error when it gave not one point."""
    lines = [run, "if length(frequency) ne 1", f"  echo Error: model: {what} failed", "  quit 1", "end"]
    return "\n".join(indent + line for line in lines)


def print_complex(var, label, expr, indent=""):
    """Lines that print LABEL_re and LABEL_im of the one-point complex vector EXPR."""
    lines = [f"let {var}r = real({expr})", f"let {var}i = imag({expr})",
             f'echo "{label}_re = $&{var}r"', f'echo "{label}_im = $&{var}i"']
    return "\n".join(indent + line for line in lines)


def chip(det_en):
    """Supply, IREF and the bias block as the macro has them; det_en from the controller's side
    through the kit buffer and inverter. The drawn top's straps from its extraction."""
    return f"""Vsup vsrc 0 {{vdd}}
xsup vsrc VDD tb_supply
xiref IREF VDD tb_iref
xbias IREF vb1 vb2 vdet ndet pcmp det_en det_enb VDD VSS bias
xbde det_en ldeten VDD VSS sg13g2_buf_1
xide det_enb det_en VDD VSS sg13g2_inv_1
@xdcv
Vden lden 0 {'{vdd}' if det_en else 0}
Rden lden ldeten 1k
@strap vb1
@strap vb2
@strap vdet
@strap ndet
@strap pcmp
@strap det_en
@strap det_enb
"""


GATES = """.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
* the code from the controller's side (1 kOhm) through the kit buffers, as in skarn_lna.sp
Vl0 nl0 0 {b0*vdd}
Vl1 nl1 0 {b1*vdd}
Vl2 nl2 0 {b2*vdd}
Vl3 nl3 0 {b3*vdd}
Rl0 nl0 l0 1k
Rl1 nl1 l1 1k
Rl2 nl2 l2 1k
Rl3 nl3 l3 1k
xbg0 g0 l0 VDD VSS sg13g2_buf_1
xbg1 g1 l1 VDD VSS sg13g2_buf_1
xbg2 g2 l2 VDD VSS sg13g2_buf_1
xbg3 g3 l3 VDD VSS sg13g2_buf_1
@strap g0
@strap g1
@strap g2
@strap g3
"""

# The other stage as the macro puts it on the supply and the bias, off the signal path: L1
# returns stage 1's RF current through VDD, whose impedance at 5.8 GHz (bond wire, both stages'
# decaps) moves Z1 by several ohms (design notes, Real-number model).
OTHER2 = """* stage 2 on the supply and the bias, its input c1 held at AC ground
Vc1q c1q 0 0
xs2 c1q c2 RF_OUT vb2 g0 g1 g2 g3 vl2 VSS2 VSS lna_stage2
@xri2
@xl2
xdet RF_OUT REF_IN deta detb vdet ndet VDD VSSR VSS det_pair
@strap c2
@strap rf_out
@strap ref_in
Rload RF_OUT VSS2 50 noisy=0
Rref REF_IN 0 50
"""

OTHER1 = """* stage 1 on the supply and the bias, RF_IN on 50 ohm, its output c1q off the signal path
Rsq RF_IN 0 50
xs1 RF_IN c1q vb1 vl1 VSS1 VSS lna_stage1
@xri1
@xl1 c1=c1q
@strap c1 c1=c1q
@strap rf_in
"""

STAGE2 = """xs2 c1 c2 RF_OUT vb2 g0 g1 g2 g3 vl2 VSS2 VSS lna_stage2
@xri2
@xl2
xdet RF_OUT REF_IN deta detb vdet ndet VDD VSSR VSS det_pair
@strap c2
@strap rf_out
@strap ref_in
@strap deta
@strap detb
"""


def source_z(node_in, node_out, z):
    """Stage 1's output impedance z at F0 as a noiseless resistor and a reactance in series
    (a 1 Mohm DC path beside a capacitor)."""
    kind, value = fit.reactance_element(z.imag, F0)
    lines = [f"Rz {node_in} zm {max(z.real, 1e-3):.6g} noisy=0"]
    if kind == "l":
        lines.append(f"Lz zm {node_out} {value:.6g}")
    else:
        lines += [f"Cz zm {node_out} {value:.6g}", f"Rzdc zm {node_out} 1meg noisy=0"]
    return "\n".join(lines)


def stage1_deck(cond):
    """Stage 1 with L1 as a Thevenin source at c1: A1 (c1 open, 1 V EMF behind 50 ohm), Z1 (1 A
    into c1, EMF off), and its noise at c1 from a noiseless 50 ohm source."""
    return deck("model: stage 1 alone at c1", f"""{chip(False)}
{GATES}
{OTHER2}
Vin nin 0 dc 0 ac 1
Rs nin RF_IN 50 noisy=0
xs1 RF_IN c1 vb1 vl1 VSS1 VSS lna_stage1
@xri1
@xl1
Iinj 0 c1 dc 0 ac 0
@strap c1
@strap rf_in
.control
set num_threads=1
{one_point(f"ac lin 1 {F0:g} {F0:g}", "stage 1 ac run")}
{print_complex("a", "a1", "v(c1)")}
alter vin acmag = 0
alter iinj acmag = 1
{one_point(f"ac lin 1 {F0:g} {F0:g}", "stage 1 ac run")}
{print_complex("z", "z1", "v(c1)")}
alter vin acmag = 1
alter iinj acmag = 0
{one_point(f"noise v(c1) vin lin 1 {F0:g} {F0:g}", "stage 1 noise run")}
let vn = inoise_spectrum
echo "s1_vn_in = $&vn"
.endc""", cond)


def stage2_deck(cond, z1):
    """Stage 2 alone at every code, fed at c1 through stage 1's output impedance: Y2 = I/V(c1),
    T2 = V(RF_OUT)/V(c1); RF_OUT into the 50 ohm mixer and det_pair's RF input (det_en low);
    its noise from that impedance (noiseless), the mixer noiseless."""
    return deck("model: stage 2 alone at every code", f"""{chip(False)}
{GATES}
{OTHER1}
Vn nn 0 dc {{vdd}} ac 1
{source_z('nn', 'c1', z1)}
{STAGE2}
Rload RF_OUT VSS2 50 noisy=0
Rref REF_IN 0 50
.control
set num_threads=1
let nc = 0
while nc < {CODES}
  alterparam code = $&nc
  reset
{one_point(f"ac lin 1 {F0:g} {F0:g}", "stage 2 ac run at code $&nc", "  ")}
  let y = -i(vn)/v(c1)
  let t = (v(RF_OUT)-v(VSS2))/v(c1)
{print_complex("y", "c{$&nc}_y2", "y", "  ")}
{print_complex("t", "c{$&nc}_t2", "t", "  ")}
{one_point(f"noise v(RF_OUT,VSS2) vn lin 1 {F0:g} {F0:g}", "stage 2 noise run at code $&nc", "  ")}
  let vni = inoise_spectrum
  echo "c{{$&nc}}_vn_in = $&vni"
  setplot const
  let nc = nc + 1
end
.endc""", cond)


def supply_deck(cond):
    """The supply path: VDD pin to RF_OUT through the RF path's blocks (both stages with their
    coils, the bias, det_pair), code 8, over psrr.sp's range; the largest coupling is kept."""
    return deck("model: supply path", f"""Vsup VDD 0 dc {{vdd}} ac 1
xiref IREF VDD tb_iref
xbias IREF vb1 vb2 vdet ndet pcmp det_en det_enb VDD VSS bias
xbde det_en ldeten VDD VSS sg13g2_buf_1
xide det_enb det_en VDD VSS sg13g2_inv_1
@xdcv
Rden 0 ldeten 1k
{GATES}
Rsrc RF_IN 0 50
xs1 RF_IN c1 vb1 vl1 VSS1 VSS lna_stage1
@xri1
@xl1
{STAGE2}
Rload RF_OUT VSS2 50
Rref REF_IN 0 50
.control
set num_threads=1
ac dec 20 1e6 2e8
if length(frequency) < 40
  echo Error: model: supply run failed
  quit 1
end
let h = (v(RF_OUT)-v(VSS2))/v(VDD)
let m = abs(h)
let n = length(m)
let i = 0
let ib = 0
while i < n
  if m[i] > m[ib]
    let ib = i
  end
  let i = i + 1
end
{print_complex("h", "hs", "h[$&ib]")}
let hf = real(frequency[$&ib])
echo "hs_freq = $&hf"
.endc""", cond)


def det_times():
    """(start, end) of each level, ns."""
    spans, t = [], 0.0
    for i, _ in enumerate(DET_LEVELS):
        length = LEVEL0_NS if i == 0 else LEVEL_NS
        spans.append((t, t + length))
        t += length
    return spans


# CLK at 50 MHz as benches/detect.sp: falls at 10, 30, 50 ns
CLK = "pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)"


def decision_path(clk):
    """The decision path as skarn_core wires it (detector pair, gated comparator clock, comparator,
    cmp buffer, their straps), clocked by the source clk; RF_OUT's node is rfout, REF_IN's refin."""
    return f"""xdet rfout refin deta detb vdet ndet VDD VSSR VSS det_pair
Vclk ckp 0 {clk}
xbck lclk ckp VDD VSS sg13g2_buf_2
xgck cmp_clk lclk det_enb VDD VSS sg13g2_or2_1
xcmp deta detb cmp pcmp det_en cmp_clk VDD VSS comparator
xbcm lcmp cmp VDD VSS sg13g2_buf_1
@strap cmp_clk
@strap rf_out rf_out=rfout
@strap ref_in ref_in=refin
@strap deta
@strap detb
@strap cmp
xwlc lcmp VSS cparasitic c=5f"""


def tones(ref_amp, rf_amp):
    """The two tones at F0 with amplitudes ref_amp and rf_amp (expressions): REF_IN's from the
    tester's 50 ohm, and RF_OUT's node through 50 ohm into the 50 ohm mixer."""
    return f"""Bref gref 0 V = {ref_amp}*sin(2*pi*{F0:g}*time)
Rref gref refin 50
Brf grf 0 V = {rf_amp}*sin(2*pi*{F0:g}*time)
Rrf grf rfout 50
Rmix rfout VSS2 50
* RF_IN's pin at rest on the source's 50 ohm
Rsi nrfin 0 50"""


def det_deck(cond):
    """det_pair with the bias and the clocked comparator as in offset.sp, det_en high; both pins step together
    through DET_LEVELS: REF_IN from the tester's 50 ohm source, RF_OUT's node through 50 ohm
    into the 50 ohm mixer. The waveforms go to det.raw on a uniform grid."""
    spans = det_times()
    pwl = []
    for i, (t0, t1) in enumerate(spans):
        pwl += [f"{t0 + (0.2 if i else 0):g}n {DET_LEVELS[i]:g}", f"{t1:g}n {DET_LEVELS[i]:g}"]
    stop = spans[-1][1]
    return deck("model: detector pair's transfer", f"""{chip(True)}
{decision_path(CLK)}
Vamp amp 0 pwl({' '.join(pwl)})
{tones("2*V(amp)", f"{RF_DRIVE:g}*V(amp)")}
.options method=gear
.control
set num_threads=1
save v(grf) v(gref) v(rfout) v(refin) v(deta) v(detb)
tran {GRID_PS}p {stop:g}n 0 {GRID_PS}p
linearize v(grf) v(gref) v(rfout) v(refin) v(deta) v(detb)
set filetype=ascii
write det.raw v(grf) v(gref) v(rfout) v(refin) v(deta) v(detb)
echo "det_run_done = 1"
.endc""", cond, pins="nrfin rfout refin")


def trim_level_deck(cond, code, a1, z1):
    """Stage 2 alone at one code in the trim: det_en high, stage 1 as its Thevenin source for
    -30 dBm at RF_IN, REF_IN fed by the tester's tone. RF_OUT's amplitude over two windows."""
    amp = abs(a1) * RF_EMF_V
    lines = []
    for k, (t0, t1) in enumerate(((40e-9, 50e-9), (50e-9, 60e-9))):
        lines += [f"meas tran os{k} integ out_s from={t0:g} to={t1:g}",
                  f"meas tran oc{k} integ out_c from={t0:g} to={t1:g}",
                  f"let oa{k} = 2/{t1 - t0:g}*sqrt(os{k}^2+oc{k}^2)",
                  f'echo "trim_rfout{k} = $&oa{k}"']
    body = "\n".join(lines)
    return deck(f"model: stage 2 in the trim at code {code}", f"""{chip(True)}
{GATES.replace('.param code=8', f'.param code={code}')}
{OTHER1}
Vth nth 0 dc {{vdd}} sin({{vdd}} {amp:.6g} {F0:g})
{source_z('nth', 'c1', z1)}
{STAGE2}
Rload RF_OUT VSS2 50
Vref gref 0 sin(0 {REF_EMF_V:.6g} {F0:g})
Rref gref REF_IN 50
.control
set num_threads=1
save v(RF_OUT) v(VSS2)
tran 8p 60n 0 8p
let wt = 2*pi*{F0:g}*time
let out_s = (v(RF_OUT)-v(VSS2))*sin(wt)
let out_c = (v(RF_OUT)-v(VSS2))*cos(wt)
{body}
.endc""", cond)


def macro_sp_deck():
    """The whole macro in mission mode (benches/harness.sp): |S21| at 5.8 GHz at every code."""
    return deck("model: the whole macro's gain at every code", f"""{trim.top_netlist()}
vsup vs 0 {{vdd}}
xsup vs VDD tb_supply
xiref IREF vs tb_iref
vp1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
vp2 RF_OUT VSS2 dc 0 ac 1 portnum 2 z0 50
rref REF_IN 0 50
vclk nclk 0 0
{(ROOT / 'benches/harness.sp').read_text()}
.control
set num_threads=1
let nc = 0
while nc < {CODES}
  alterparam code = $&nc
  reset
{one_point(f"sp lin 1 {F0:g} {F0:g}", "the macro's .sp at code $&nc", "  ")}
  let g = db(S_2_1)
  echo "c{{$&nc}}_macro_db = $&g"
  setplot const
  let nc = nc + 1
end
.endc""", (None, None), pins=None)


def macro_noise_deck():
    """The whole macro's NF at 5.8 GHz at codes 0 and 15 (as benches/noise.sp, noiseless source)."""
    runs = []
    for code in (0, 15):
        runs.append(f"""alterparam code = {code}
reset
{one_point(f"noise v(RF_OUT,VSS2) vin lin 1 {F0:g} {F0:g}", f"the macro's noise run at code {code}")}
let vn = inoise_spectrum
echo "macro_vn_code{code} = $&vn"
setplot const""")
    return deck("model: the whole macro's noise", f"""{trim.top_netlist()}
vsup vs 0 {{vdd}}
xsup vs VDD tb_supply
xiref IREF vs tb_iref
vin nin 0 dc 0 ac 1
rs nin RF_IN 50 noisy=0
rload RF_OUT VSS2 50 noisy=0
rref REF_IN 0 50
vclk nclk 0 0
{(ROOT / 'benches/harness.sp').read_text()}
.control
set num_threads=1
{chr(10).join(runs)}
.endc""", (None, None), pins=None)


def cplx(got, name):
    return complex(got[f"{name}_re"], got[f"{name}_im"])


def block_params(folder, tag, cond):
    """Every model parameter from block runs at one condition (temp, vdd); None: the corner's."""
    params = {}
    log = trim.run(f"{tag}_stage1", stage1_deck(cond), folder)
    got = measure.values(log, ["a1_re", "a1_im", "z1_re", "z1_im", "s1_vn_in"])
    a1, z1 = cplx(got, "a1"), cplx(got, "z1")
    params.update(a1_re=a1.real, a1_im=a1.imag, z1_re=z1.real, z1_im=z1.imag)
    params["f1"] = fit.noise_factor(got["s1_vn_in"], 50.0)
    params["ga1"] = fit.available_gain(a1, z1)

    log = trim.run(f"{tag}_stage2", stage2_deck(cond, z1), folder)
    names = [f"c{c}_{n}" for c in range(CODES) for n in ("y2_re", "y2_im", "t2_re", "t2_im", "vn_in")]
    got = measure.values(log, names)
    for c in range(CODES):
        for n in ("y2_re", "y2_im", "t2_re", "t2_im"):
            params[f"{n}_code{c}"] = got[f"c{c}_{n}"]
    for c in range(CODES):
        params[f"f2_code{c}"] = fit.noise_factor(got[f"c{c}_vn_in"], z1.real)

    log = trim.run(f"{tag}_supply", supply_deck(cond), folder)
    got = measure.values(log, ["hs_re", "hs_im", "hs_freq"])
    params.update(hs_re=got["hs_re"], hs_im=got["hs_im"])
    extra = {"hs_freq_mhz": got["hs_freq"] / 1e6}

    det, det_extra = detector_params(folder, tag, cond)
    params.update(det)
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in COMPARATOR_NS:
        raise fit.FitError(f"no comparator times for corner {corner}")
    params["cmp_preamp_ns"], params["cmp_latch_ns"] = COMPARATOR_NS[corner]
    extra.update(det_extra)

    # RF_OUT's level in the trim against the cascade's mission-mode level, at the code whose
    # mission gain is nearest the target (the REF pin's amplitude after the shift).
    gains = cascade_gains(params)
    ref_pin = REF_EMF_V / abs(1 + 50.0 * complex(1 / params["r_term"], 2 * math.pi * F0 * params["c_ref"]))
    target = measure.db20(ref_pin * 10 ** (params["ref_shift_db"] / 20) / (RF_EMF_V / 2))
    code = fit.nearest_code(gains, target)
    log = trim.run(f"{tag}_trimlevel", trim_level_deck(cond, code, a1, z1), folder)
    got = measure.values(log, ["trim_rfout0", "trim_rfout1"])
    settled = measure.db20(got["trim_rfout1"] / got["trim_rfout0"])
    if abs(settled) > 0.02:
        raise fit.FitError(f"RF_OUT in the trim moved {settled:.3f} dB between its two windows")
    params["rf_trim_db"] = measure.db20(got["trim_rfout1"] / (RF_EMF_V / 2 * 10 ** (gains[code] / 20)))
    extra.update(trim_level_code=code, target_db=target)
    return params, extra


def cascade_gains(p):
    """The model's gain law, for choosing the trim-level run's code (the model itself is the SV)."""
    a1, z1 = complex(p["a1_re"], p["a1_im"]), complex(p["z1_re"], p["z1_im"])
    gains = []
    for c in range(CODES):
        y2 = complex(p[f"y2_re_code{c}"], p[f"y2_im_code{c}"])
        t2 = complex(p[f"t2_re_code{c}"], p[f"t2_im_code{c}"])
        gains.append(measure.db20(abs(2 * a1 * t2 / (1 + z1 * y2))))
    return gains


def detector_params(folder, tag, cond):
    trim.run(f"{tag}_det", det_deck(cond), folder)
    raw = fit.read_ascii_raw((folder / "det.raw").read_text())
    (folder / "det.raw").rename(folder / f"{tag}_det.raw")
    try:
        t = raw["time"]
        wave = {n: raw[f"v({n})"] for n in ("grf", "gref", "rfout", "refin", "deta", "detb")}
    except KeyError as error:
        raise fit.FitError(f"det.raw lacks {error}") from None
    a_pts, b_pts, admittances = [], [], []
    for t0, t1 in det_times():
        w0, w1 = (t1 - WINDOW_NS) * 1e-9, t1 * 1e-9
        ph = {n: fit.window_phasor(t, wave[n], F0, w0, w1) for n in ("grf", "gref", "rfout", "refin")}
        a_pts.append((abs(ph["rfout"]), fit.window_mean(t, wave["deta"], w0, w1)))
        b_pts.append((abs(ph["refin"]), fit.window_mean(t, wave["detb"], w0, w1)))
        admittances.append(fit.pin_admittance(ph["gref"], ph["refin"]))
    v0, k, asat = fit.fit_detector(a_pts)
    shift = fit.shift_db(b_pts, v0, k, asat)
    # the REF pin's admittance at the level nearest the trip's (about 60 mV)
    mid = min(range(len(DET_LEVELS)), key=lambda i: abs(DET_LEVELS[i] - 0.060))
    y = admittances[mid]
    if not y.real > 0:
        raise fit.FitError(f"REF_IN's admittance {y} S has no conductance")
    settle = max(fit.settle_time(t, wave["deta"], t0 * 1e-9, t1 * 1e-9, SETTLE_TOL_V, 1 / F0, 5e-9)
                 for t0, t1 in det_times()[1:])
    resid = max(abs(fit.det_law(a, v0, k, asat) - v) for a, v in a_pts)
    params = {"det_v0": v0, "det_k": k, "det_asat": asat, "ref_shift_db": shift,
              "r_term": 1 / y.real, "c_ref": y.imag / (2 * math.pi * F0), "det_settle_ns": settle * 1e9}
    extra = {"det_fit_resid_mv": resid * 1e3}
    return params, extra


def run_model(folder, corner_file, tester_file=None, conds_file=None):
    vvp = folder / "model_run.vvp"
    sources = [ROOT / "rtl/trim_sar.sv", ROOT / "model/skarn_lna_model.sv", ROOT / "model/model_run.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise fit.FitError(f"iverilog: {(done.stderr or done.stdout).strip()[:400]}")
    args = ["vvp", "-n", str(vvp), f"+params={corner_file}"]
    if tester_file:
        args += [f"+tester={tester_file}", f"+conds={conds_file}"]
    done = subprocess.run(args, capture_output=True, text=True, cwd=folder)
    (folder / "model_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^(fatal|error)|\$fatal", done.stdout + done.stderr):
        raise fit.FitError(f"vvp: exit {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


def trims_from(text, count):
    rows = re.findall(r"^trim (\d+) code (\d+) fail ([01]) gain (\S+)$", text, re.M)
    if len(rows) != count or [int(r[0]) for r in rows] != list(range(count)):
        raise fit.FitError(f"the model's trims printed {len(rows)} rows, {count} expected")
    return [int(r[1]) for r in rows], [int(r[2]) for r in rows], [float(r[3]) for r in rows]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    figures = {}

    params, extra = block_params(folder, "corner", (None, None))
    corner_file = folder / "model_params.txt"
    corner_file.write_text(fit.write_params(
        params, f"generated by benches/model.py (signoff bench model) at corner {corner}: block runs at "
                f"{temp:g} C, {vdd:g} V"))
    if (temp, vdd) == TESTER:
        tester_params, tester_extra = params, extra
        tester_file = corner_file
    else:
        tester_params, tester_extra = block_params(folder, "tester", TESTER)
        tester_file = folder / "model_params_tester.txt"
        tester_file.write_text(fit.write_params(
            tester_params, f"generated by benches/model.py (signoff bench model) at corner {corner}'s process, "
                           f"{TESTER[0]:g} C, {TESTER[1]:g} V (the tester's condition)"))

    log = trim.run("macro_sp", macro_sp_deck(), folder)
    got = measure.values(log, [f"c{c}_macro_db" for c in range(CODES)])
    macro = [got[f"c{c}_macro_db"] for c in range(CODES)]
    log = trim.run("macro_noise", macro_noise_deck(), folder)
    got = measure.values(log, ["macro_vn_code0", "macro_vn_code15"])
    for c in (0, 15):
        figures[f"nf_macro_code{c}_db"] = 10 * math.log10(fit.noise_factor(got[f"macro_vn_code{c}"], 50.0))

    conds = fit.draw_conditions(TRIMS, SEED, OFFSET_SIGMA_DB)
    conds_file = folder / "trim_conditions.txt"
    conds_file.write_text("".join(f"{a:.9g} {b:.9g} {c:.9g}\n" for a, b, c in conds))
    out = run_model(folder, corner_file, tester_file, conds_file)
    names = [f"gain_model_code{c}_db" for c in range(CODES)] + ["nf_model_code0_db", "nf_model_code15_db",
                                                                 "supply_out_mv_per_v"]
    got = measure.values(out, names)
    model = [got[f"gain_model_code{c}_db"] for c in range(CODES)]
    error, worst = fit.worst_abs_error(model, macro)
    codes, fails, gains = trims_from(out, TRIMS)
    low, high, sigma, outside = fit.trim_spread(gains, fails)

    figures["gain_error_db"] = error
    figures["gain_error_code"] = worst
    for c in range(CODES):
        figures[f"gain_model_code{c}_db"] = model[c]
        figures[f"gain_macro_code{c}_db"] = macro[c]
    for name in ("nf_model_code0_db", "nf_model_code15_db", "supply_out_mv_per_v"):
        figures[name] = got[name]
    figures.update(trim_gain_min_db=low, trim_gain_max_db=high, trim_gain_sigma_db=sigma,
                   trim_outside=outside, trim_fail_count=sum(fails),
                   trim_code_min=min(codes), trim_code_max=max(codes))
    for key, name in (("ref_shift_db", "ref_shift_db"), ("r_term", "r_term_ohm"), ("det_settle_ns", "det_settle_ns"),
                      ("rf_trim_db", "rf_trim_db"), ("det_k", "det_k_v_per_v2"), ("det_asat", "det_asat_v")):
        figures[f"corner_{name}"] = params[key]
        figures[f"tester_{name}"] = tester_params[key]
    figures["hs_freq_mhz"] = extra["hs_freq_mhz"]
    figures["det_fit_resid_mv"] = max(extra["det_fit_resid_mv"], tester_extra["det_fit_resid_mv"])
    figures["target_tester_db"] = tester_extra["target_db"]
    figures["trim_level_code"] = tester_extra["trim_level_code"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, fit.FitError, KeyError, OSError, ValueError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)
