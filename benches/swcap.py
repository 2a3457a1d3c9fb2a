#!/usr/bin/env python3
"""swcap: stage 2's switch column at c2 on its extraction, against 1/(10 w Rf2) (signoff bench, outside CI)."""
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import trim  # noqa: E402

F0 = 5.8e9
CODES = (0, 15)
# Q2's base held by a source: the bias's vb2 is about 0.9 V; the column's junctions see c2 and the
# gates, which the source does not move; the base only sets what f0 sees beyond the segments
VB2 = 0.9
ITEST = 10e-6                    # into f0 for Rf2, c2 held


def sense_subckt(netlist):
    """lna_stage2 of the extraction as lna_stage2_sw: the switch MOS terminals on c2 moved to a
    new port c2sw (a 0 V source closes it outside), and f0 brought out as a port."""
    m = re.search(r"(?ims)^\.subckt\s+lna_stage2\s+(.*?)$(.*?)^\.ends\b", netlist)
    if not m:
        raise measure.MeasureError("the netlist has no subcircuit lna_stage2")
    ports = m[1].split()
    if [p.lower() for p in ports] != "c1 c2 rfout vb2 g0 g1 g2 g3 vdd vss2 vss".split():
        raise measure.MeasureError(f"lna_stage2's ports changed: {' '.join(ports)}")
    body, moved, f0_seen = [], 0, False
    for line in m[2].splitlines():
        tokens = line.split()
        if tokens and "f0" in (t.lower() for t in tokens[1:]):
            f0_seen = True
        if len(tokens) > 5 and tokens[5].lower() == "sg13_lv_pmos":
            for k in (1, 3):
                if tokens[k].lower() == "c2":
                    tokens[k] = "c2sw"
                    moved += 1
            line = " ".join(tokens)
        body.append(line)
    if moved == 0 or not f0_seen:
        raise measure.MeasureError(f"lna_stage2: {moved} switch terminals on c2, f0 {'found' if f0_seen else 'missing'}")
    return (f".subckt lna_stage2_sw {' '.join(ports)} c2sw f0\n" + "\n".join(body) + "\n.ends lna_stage2_sw\n",
            moved)


def deck(code, subckt, vdd):
    bits = [(code >> n) & 1 for n in range(4)]
    return f"""* swcap: stage 2's switch column at c2, code {code}
{trim.header()}
.include "{os.environ['SIGNOFF_NETLIST']}"
{subckt}
vdd vdd 0 {vdd}
* c2 at the supply, as L2 holds it at DC; 1 V AC on it; the column's current through vsw
vc2 c2 0 dc {vdd} ac 1
vsw c2 c2sw 0
xs2 c1 c2 rfout vb2 g0 g1 g2 g3 vdd 0 0 c2sw f0 lna_stage2_sw
* c1: stage 1's collector, an AC ground through its tank; RF_OUT into the 50 ohm mixer
rc1 c1 vdd 100
rout rfout 0 50
vb2 vb2 0 {VB2}
vg0 g0 0 {bits[0] * vdd}
vg1 g1 0 {bits[1] * vdd}
vg2 g2 0 {bits[2] * vdd}
vg3 g3 0 {bits[3] * vdd}
* Rf2: a test current out of f0 (open at AC), c2 held
itest f0 0 {ITEST}
.control
set num_threads=1
op
let rf2 = (v(c2) - v(f0))/{ITEST}
echo rf2_ohm = $&rf2
ac lin 1 {F0} {F0}
if length(frequency) ne 1
  echo Error: swcap: the ac run failed
  quit 1
end
let ysw = i(vsw)
let csw = imag(ysw)/(2*pi*{F0})
let gsw = real(ysw)
let ctot = -imag(i(vc2))/(2*pi*{F0})
echo csw_f = $&csw
echo gsw_s = $&gsw
echo ctot_f = $&ctot
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    subckt, moved = sense_subckt(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    print(f"switch_terminals_on_c2 = {moved}")
    for code in CODES:
        log = trim.run(f"swcap_code{code}", deck(code, subckt, vdd), folder)
        got = measure.values(log, ["rf2_ohm", "csw_f", "gsw_s"])
        budget = 1.0 / (10 * 2 * math.pi * F0 * got["rf2_ohm"])
        print(f"code{code}_rf2_ohm = {got['rf2_ohm']:.6g}")
        print(f"code{code}_switch_c_ff = {got['csw_f'] * 1e15:.6g}")
        print(f"code{code}_switch_g_ms = {got['gsw_s'] * 1e3:.6g}")
        print(f"code{code}_budget_c_ff = {budget * 1e15:.6g}")
        print(f"code{code}_c_over_budget = {got['csw_f'] / budget:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"swcap bench: error: {error}", file=sys.stderr)
        sys.exit(1)
