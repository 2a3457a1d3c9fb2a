#!/usr/bin/env python3
"""Noise bench's groups: each block's share of the output noise, in units of a 290 K source."""
import os
import re
import sys
from pathlib import Path

# The drawn core is extracted flat (devices renumbered, X0, X1, ...): a core device belongs to a
# stage when one of its nets is that stage's inner net (the extraction names them xs1_NET, xs2_NET)
# or its local supply or collector (the isolator, decap and feedback ends). The coils are the level
# above's own instances.
GROUPS = (("stage1", (".xdut.xl1.",), ("xs1_",), ("vl1", "c1")),
          ("stage2", (".xdut.xl2.",), ("xs2_",), ("vl2", "c2")))
CORE = ".xdut.xcore."
SOURCE = "onoise_rs"


class NoiseError(Exception):
    """The noise raw file cannot give the groups."""


def read_ascii_raw(text):
    """{name: value at the middle point} from an ngspice ascii raw file (real values)."""
    if "Values:" not in text or "Variables:" not in text:
        raise NoiseError("not an ngspice ascii raw file")
    head, values = text.split("Values:", 1)
    m = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not m or not points or int(points[1]) < 1:
        raise NoiseError("no variable or point count")
    # each line: TAB index TAB name TAB type (a name may hold spaces, never a tab)
    names = re.findall(r"^\t\d+\t([^\t]+)\t.*$", head.split("Variables:", 1)[1], re.M)
    if len(names) != int(m[1]):
        raise NoiseError(f"{len(names)} variables listed, {m[1]} announced")
    tokens = values.split()
    width = len(names) + 1                  # each point: its index, then one value a variable
    if len(tokens) != width * int(points[1]):
        raise NoiseError(f"{len(tokens)} values for {points[1]} points of {len(names)} variables")
    first = width * (int(points[1]) // 2)
    try:
        numbers = [float(tok) for tok in tokens[first + 1:first + width]]
    except ValueError as error:
        raise NoiseError(f"a value is not a number: {error}") from None
    return dict(zip(names, numbers))


def device_totals(vectors):
    """The onoise_ vectors that are a device's total (not a component NAME_part of another)."""
    names = {n for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"}
    return {n: vectors[n] for n in names if not any(n.startswith(o + "_") for o in names if o != n)}


def core_devices(cells):
    """{element name, lower case: nets} of the subcircuit skarn_core in signoff's cells netlist (its
    devices, and the capacitors and floating-node ties that the extraction adds)."""
    m = re.search(r"(?ims)^\.subckt\s+skarn_core\b.*?$(.*?)^\.ends\b", cells)
    if not m:
        raise NoiseError("the cells netlist has no subcircuit skarn_core")
    devices = {}
    for line in m[1].splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] in "*+." or len(tokens) < 3:
            continue
        k = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
        devices[tokens[0].lower()] = [t.lower() for t in tokens[1:k - 1]]
    if not devices:
        raise NoiseError("skarn_core holds no device in the cells netlist")
    return devices


def group_of(name, core):
    """The group of one noise vector's device, and its key within the group; ('rest', None)."""
    for group, paths, prefixes, nets in GROUPS:
        for path in paths:
            if path in name:
                return group, name.split(path, 1)[1].split(".")[0]
    if CORE in name:
        device = name.split(CORE, 1)[1].split(".")[0]
        if device not in core:
            raise NoiseError(f"{name}: no device {device} in skarn_core")
        for group, paths, prefixes, nets in GROUPS:
            if any(n.startswith(prefixes) or n in nets for n in core[device]):
                return group, device
    return "rest", None


def groups(vectors, temp_c, core):
    """Powers of each group over the source's, scaled to a 290 K source; and per device."""
    totals = device_totals(vectors)
    if SOURCE not in totals or not totals[SOURCE] > 0:
        raise NoiseError(f"no noise from the source resistor ({SOURCE})")
    if "onoise_spectrum" not in vectors:
        raise NoiseError("no total output noise")
    power = {n: v * v for n, v in totals.items()}
    total = vectors["onoise_spectrum"] ** 2
    if abs(sum(power.values()) - total) > 0.01 * total:
        raise NoiseError(f"the devices' noise ({sum(power.values()):.4g}) does not add up to the total ({total:.4g})")
    scale = (temp_c + 273.15) / 290.0 / power[SOURCE]
    out = {name: 0.0 for name, *_ in GROUPS}
    out["rest"] = 0.0
    devices = {}
    for n, p in power.items():
        if n == SOURCE:
            continue
        group, device = group_of(n, core)
        out[group] += p * scale
        if device:
            key = group + "_" + device
            devices[key] = devices.get(key, 0.0) + p * scale
    return out, devices


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    raw = folder / "noise_code0.raw"
    if not raw.exists():
        raise NoiseError(f"{raw.name} is missing: the noise deck wrote no raw file")
    vectors = read_ascii_raw(raw.read_text())
    cells = folder / "cells.spice"
    if not cells.exists():
        raise NoiseError("cells.spice is missing from the run's folder: no netlist to group by")
    out, devices = groups(vectors, temp_c, core_devices(cells.read_text()))
    rppd = [v * v for n, v in device_totals(vectors).items() if n.endswith(".nr1")]
    if not rppd or not max(rppd) > 0:
        raise NoiseError("no rppd (r3_cmc nr1) makes noise in .noise")
    for name, value in out.items():
        print(f"noise_{name}_units = {value:.4g}")
    for name, value in sorted(devices.items(), key=lambda kv: -kv[1])[:8]:
        print(f"noise_{name}_units = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, KeyError, OSError, ValueError) as error:
        print(f"noise groups: error: {error}", file=sys.stderr)
        sys.exit(1)
