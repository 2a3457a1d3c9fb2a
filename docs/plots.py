#!/usr/bin/env python3
"""Datasheet plots from a signoff run of signoff/skarn_lna.toml (generator of docs/plot_*.png);
with --tables, the datasheet's gain-per-code and band tables from the same run, as Markdown."""
import argparse
import re
import struct
import subprocess
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "#000000", "ss_hot": "#c0392b", "ss_cold": "#2471a3", "ff_cold": "#1e8449"}
BAND_GHZ = [5.725, 5.75, 5.775, 5.8, 5.825]  # the benches' five points over the U-NII band
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def figures(log):
    """Every 'name = number' line of a bench's log; a missing log fails."""
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def bench_log(run, bench, corner):
    folder = run / "spec" / bench / corner
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise PlotError(f"no log of bench {bench} at {corner} under {folder}")


def need(found, name, where):
    if name not in found:
        raise PlotError(f"{where}: no figure {name}")
    return found[name]


def read_raw(path, names):
    """Vectors of an ngspice binary raw file (real data), by name."""
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise PlotError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    npoints = nvars = None
    variables, in_vars = [], False
    for line in header:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise PlotError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            variables.append(line.split()[1].lower())
    if nvars is None or npoints is None or len(variables) != nvars:
        raise PlotError(f"{path}: unreadable header")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * nvars * npoints:
        raise PlotError(f"{path}: {len(body)} bytes of data, {8 * nvars * npoints} expected")
    values = struct.unpack(f"<{nvars * npoints}d", body[:8 * nvars * npoints])
    out = {}
    for name in names:
        key = name.lower()
        if key not in variables:
            raise PlotError(f"{path}: no vector {name}")
        index = variables.index(key)
        out[name] = values[index::nvars]
    return out


class Plot:
    """A small x-y plot drawn by ImageMagick from its MVG drawing commands."""

    def __init__(self, title, xlabel, ylabel, xr, yr, width=640, height=400):
        self.w, self.h = width, height
        self.left, self.right, self.top, self.bottom = 70, 160, 40, 50
        self.xr, self.yr = xr, yr
        self.items = ["font 'DejaVu-Sans'"]
        self.text(width / 2 - 70, 24, title, size=15)
        self.text(self.left + self.pw / 2 - 40, height - 12, xlabel)
        self.text(8, self.top - 10, ylabel)
        self.legend_y = self.top + 10

    @property
    def pw(self):
        return self.w - self.left - self.right

    @property
    def ph(self):
        return self.h - self.top - self.bottom

    def x(self, v):
        return self.left + (v - self.xr[0]) / (self.xr[1] - self.xr[0]) * self.pw

    def y(self, v):
        return self.top + (self.yr[1] - v) / (self.yr[1] - self.yr[0]) * self.ph

    def text(self, x, y, s, size=12, colour="#000000"):
        self.items.append(f"push graphic-context fill '{colour}' stroke none font-size {size} "
                          f"text {x:.1f},{y:.1f} '{s}' pop graphic-context")

    def line(self, x1, y1, x2, y2, colour="#000000", width=1.0):
        self.items.append(f"push graphic-context stroke '{colour}' stroke-width {width} fill none "
                          f"line {x1:.1f},{y1:.1f} {x2:.1f},{y2:.1f} pop graphic-context")

    def axes(self, xticks, yticks, xfmt="{:g}", yfmt="{:g}"):
        for t in xticks:
            self.line(self.x(t), self.top, self.x(t), self.top + self.ph, "#dddddd")
            self.text(self.x(t) - 12, self.top + self.ph + 18, xfmt.format(t), size=11)
        for t in yticks:
            self.line(self.left, self.y(t), self.left + self.pw, self.y(t), "#dddddd")
            self.text(self.left - 45, self.y(t) + 4, yfmt.format(t), size=11)
        self.line(self.left, self.top, self.left, self.top + self.ph)
        self.line(self.left, self.top + self.ph, self.left + self.pw, self.top + self.ph)

    def series(self, xs, ys, colour, label=None, width=2.0, marks=True):
        pts = [(self.x(a), self.y(b)) for a, b in zip(xs, ys)]
        # One polyline; inside a run of equal ordinates only the run's ends are kept, so a
        # logic waveform of thousands of samples stays a short drawing command.
        kept = [p for i, p in enumerate(pts)
                if i in (0, len(pts) - 1) or not (pts[i - 1][1] == p[1] == pts[i + 1][1])]
        if len(kept) > 1:
            path = " ".join(f"{px:.1f},{py:.1f}" for px, py in kept)
            self.items.append(f"push graphic-context stroke '{colour}' stroke-width {width} fill none "
                              f"polyline {path} pop graphic-context")
        if marks:
            for px, py in pts:
                self.items.append(f"push graphic-context fill '{colour}' stroke none "
                                  f"circle {px:.1f},{py:.1f} {px + 2.5:.1f},{py:.1f} pop graphic-context")
        if label:
            lx = self.left + self.pw + 12
            self.line(lx, self.legend_y, lx + 20, self.legend_y, colour, width)
            self.text(lx + 26, self.legend_y + 4, label, size=11)
            self.legend_y += 18

    def hline(self, v, colour, label):
        self.line(self.left, self.y(v), self.left + self.pw, self.y(v), colour, 1.0)
        self.text(self.left + 4, self.y(v) - 4, label, size=10, colour=colour)

    def save(self, mvg, png):
        mvg.write_text("\n".join(self.items) + "\n")
        if png.exists():
            png.unlink()
        done = subprocess.run(["convert", "-size", f"{self.w}x{self.h}", "xc:white", "-draw", "\n".join(self.items),
                               "-strip", str(png)], capture_output=True, text=True)
        if done.returncode != 0 or not png.is_file():
            raise PlotError(f"convert {mvg}: {done.stderr.strip() or done.returncode}")


def gain_per_code(run, out, work):
    plot = Plot("Power gain at 5.8 GHz against the trim code", "trim code", "gain (dB)",
                (0, 15), (11, 21))
    plot.axes(range(0, 16, 3), range(11, 22, 2))
    plot.hline(14, "#888888", "14 dB")
    plot.hline(17, "#888888", "17 dB")
    for corner in CORNERS:
        found = figures(bench_log(run, "trim", corner))
        gains = [need(found, f"gain_code{k}_db", f"trim at {corner}") for k in range(16)]
        plot.series(range(16), gains, COLOURS[corner], corner)
    plot.save(work / "gain_per_code.mvg", out / "plot_gain_per_code.png")


def band(run, out, work):
    plot = Plot("S11 and NF over the band, code 0", "frequency (GHz)", "dB", (5.725, 5.825), (-36, 6),
                height=420)
    plot.axes(BAND_GHZ, range(-36, 7, 6), xfmt="{:.3f}")
    plot.hline(-8, "#888888", "S11 row: at most -8 dB")
    plot.hline(4.5, "#888888", "NF row: at most 4.5 dB")
    for corner in CORNERS:
        sp = figures(bench_log(run, "sparam", corner))
        nf = figures(bench_log(run, "noise", corner))
        s11 = [need(sp, f"s11_code0_f{k}_db", f"sparam at {corner}") for k in range(5)]
        nfs = [need(nf, f"nf_code0_f{k}_db", f"noise at {corner}") for k in range(5)]
        plot.series(BAND_GHZ, s11, COLOURS[corner], f"S11 {corner}")
        plot.series(BAND_GHZ, nfs, COLOURS[corner], f"NF {corner}", width=1.0)
    plot.save(work / "band.mvg", out / "plot_s11_nf.png")


def trim_sequence(run, out, work, corner="tt"):
    raw = run / "spec" / "trim" / corner / "loop.raw"
    if not raw.is_file():
        raise PlotError(f"{raw} is missing")
    names = ["time", "v(l_code0)", "v(l_code1)", "v(l_code2)", "v(l_code3)", "v(l_done)", "v(l_deten)"]
    vec = read_raw(raw, names)
    vdd = max(vec["v(l_deten)"])
    if vdd < 0.9:
        raise PlotError(f"{raw}: det_en never rose")
    step = max(1, len(vec["time"]) // 1500)
    t = [v * 1e9 for v in vec["time"][::step]]
    code = [sum((1 << n) for n in range(4) if vec[f"v(l_code{n})"][i] > vdd / 2)
            for i in range(0, len(vec["time"]), step)]
    done = [(2 if vec["v(l_done)"][i] > vdd / 2 else 0) - 4 for i in range(0, len(vec["time"]), step)]
    deten = [(2 if vec["v(l_deten)"][i] > vdd / 2 else 0) - 7 for i in range(0, len(vec["time"]), step)]
    plot = Plot(f"Closed trim loop at {corner}: code, DONE, det_en", "time (ns)", "code", (0, t[-1]), (-8, 16))
    plot.axes(range(0, int(t[-1]) + 1, 200), range(0, 17, 4))
    plot.series(t, code, "#000000", "code", marks=False)
    plot.series(t, done, "#c0392b", "DONE", marks=False)
    plot.series(t, deten, "#2471a3", "det_en", marks=False)
    plot.save(work / "trim_sequence.mvg", out / "plot_trim_sequence.png")


def gain_table(run):
    """Markdown: the gain at 5.8 GHz at every code (rows) and corner (columns), trim bench."""
    gains = {}
    for corner in CORNERS:
        found = figures(bench_log(run, "trim", corner))
        gains[corner] = [need(found, f"gain_code{k}_db", f"trim at {corner}") for k in range(16)]
    lines = ["| code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for k in range(16):
        lines.append(f"| {k} | " + " | ".join(f"{gains[c][k]:.2f}" for c in CORNERS) + " |")
    return "\n".join(lines)


def band_table(run, codes=(0, 8, 15)):
    """Markdown: S11 and NF at each of the benches' band points, codes 0, 8 and 15, every corner."""
    head = " | ".join(f"{f:.3f} GHz" for f in BAND_GHZ)
    lines = [f"| corner | code | dB | {head} |", "|---|---|---|" + "---|" * len(BAND_GHZ)]
    for corner in CORNERS:
        sp = figures(bench_log(run, "sparam", corner))
        nf = figures(bench_log(run, "noise", corner))
        for code in codes:
            s11 = [need(sp, f"s11_code{code}_f{k}_db", f"sparam at {corner}") for k in range(5)]
            nfs = [need(nf, f"nf_code{code}_f{k}_db", f"noise at {corner}") for k in range(5)]
            lines.append(f"| {corner} | {code} | S11 | " + " | ".join(f"{v:.2f}" for v in s11) + " |")
            lines.append(f"| {corner} | {code} | NF | " + " | ".join(f"{v:.2f}" for v in nfs) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/skarn_lna",
                        help="folder of a signoff run of signoff/skarn_lna.toml")
    parser.add_argument("--out", default="docs")
    parser.add_argument("--tables", action="store_true",
                        help="print the gain-per-code and band tables instead of drawing")
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    if args.tables:
        print(gain_table(run) + "\n\n" + band_table(run))
        return
    work = Path("build/plots")
    work.mkdir(parents=True, exist_ok=True)
    gain_per_code(run, out, work)
    band(run, out, work)
    trim_sequence(run, out, work)
    print(f"plots written to {out}")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError, struct.error) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        sys.exit(1)
