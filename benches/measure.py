"""Measurements of the trim bench, as plain functions (hand-written; tested in tests/test_measure.py)."""
import math
import re

CODES = 16
# The trim condition: -30 dBm available at RF_IN from a 50-ohm source, so the incident wave
# at the RF_IN port has 10 mV peak; RF_OUT then carries 10 mV * |S21| into its 50-ohm load.
RF_INCIDENT_PEAK_V = math.sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10))

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({_NUMBER})\s*$")


class MeasureError(Exception):
    """A measurement could not be made from what the simulation gave."""


def values(text, names):
    """The figures NAME = NUMBER that an ngspice log printed, for each of the names asked.

    A name that is missing, printed twice with different values, or followed by something that
    is not a number fails: a failed ngspice measure must never pass as a figure.
    """
    found = {}
    for line in text.splitlines():
        head = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*)$", line)
        if not head or head[1] not in names:
            continue
        match = _LINE.match(line)
        if not match:
            raise MeasureError(f"{head[1]}: cannot read {head[2].strip()!r} as a number")
        number = float(match[2])
        if not math.isfinite(number):
            raise MeasureError(f"{head[1]} is {number}")
        if head[1] in found and found[head[1]] != number:
            raise MeasureError(f"{head[1]} printed twice, as {found[head[1]]} and {number}")
        found[head[1]] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def db20(ratio):
    if not ratio > 0:
        raise MeasureError(f"a ratio of {ratio} has no level in dB")
    return 20 * math.log10(ratio)


def code_from_bits(bits, vdd):
    """The code that four logic levels (bit 0 first, in volts) stand for. A level between 30 %
    and 70 % of VDD is no logic level, so it fails."""
    if len(bits) != 4:
        raise MeasureError(f"a code has 4 bits, not {len(bits)}")
    code = 0
    for place, level in enumerate(bits):
        if level > 0.7 * vdd:
            code |= 1 << place
        elif level >= 0.3 * vdd:
            raise MeasureError(f"bit {place} sits at {level:.3f} V, between the logic levels at {vdd} V")
    return code


def gains_db(s21_mag):
    """Power gain in dB for each code, from |S21| at 5.8 GHz (50 ohm at both ports)."""
    if len(s21_mag) != CODES:
        raise MeasureError(f"need |S21| at {CODES} codes, got {len(s21_mag)}")
    return [db20(mag) for mag in s21_mag]


def nearest_code(gains, ref_amplitude_v, incident_v=RF_INCIDENT_PEAK_V):
    """The loop's own target: the code whose RF_OUT amplitude (incident wave times |S21|) is
    nearest, in dB, to the REF_IN amplitude that the same run measured. A tie goes to the lower
    code, as the search (which keeps a bit only while RF_OUT stays below REF) would."""
    target = db20(ref_amplitude_v / incident_v)
    distance = [abs(gain - target) for gain in gains]
    return min(range(len(gains)), key=lambda code: (distance[code], code))


def target_gain_db(ref_amplitude_v, incident_v=RF_INCIDENT_PEAK_V):
    """The gain at which RF_OUT's amplitude equals REF_IN's."""
    return db20(ref_amplitude_v / incident_v)


def code_error_lsb(reached, best):
    for name, code in (("reached", reached), ("best", best)):
        if not (isinstance(code, int) and 0 <= code < CODES):
            raise MeasureError(f"the {name} code {code!r} is no 4-bit code")
    return abs(reached - best)


def steps_db(gains):
    """Gain step from each code to the next (code 1 minus code 0 first)."""
    return [after - before for before, after in zip(gains, gains[1:])]


def smallest(figures):
    """The least of the figures (a worst where less is worse), refusing an empty list."""
    figures = list(figures)
    if not figures:
        raise MeasureError("no figures to take the least of")
    return min(figures)


def largest(figures):
    """The greatest of the figures (a worst where more is worse), refusing an empty list."""
    figures = list(figures)
    if not figures:
        raise MeasureError("no figures to take the greatest of")
    return max(figures)


def spare_db(gains, target):
    """How far the trim range reaches beyond the target at each end: (target - gain at code 0,
    gain at code 15 - target). A negative figure means the target lies outside the range."""
    return target - gains[0], gains[-1] - target


def trip_db(points):
    """Where the detectors' difference crosses zero, in the units of the points' first member.

    points: (level, difference) for each decision, level in dB (RF_OUT against the target) and
    difference deta - detb. Of the neighbouring pairs (ordered by level) whose differences have
    opposite signs, the one nearest zero is interpolated linearly. With no sign change the trip
    was not bracketed by the search, and that fails.
    """
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError(f"a trip needs at least 2 decisions, got {len(points)}")
    crossings = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == 0:
            crossings.append((0.0, x0))
        elif y0 * y1 < 0:
            x = x0 + (x1 - x0) * (-y0) / (y1 - y0)
            crossings.append((min(abs(y0), abs(y1)), x))
    if points[-1][1] == 0:
        crossings.append((0.0, points[-1][0]))
    if not crossings:
        raise MeasureError("the decisions do not bracket the trip: every difference has one sign")
    return min(crossings)[1]


def worst_signed(figures):
    """The figure farthest from zero, with its sign (a tie goes to the first)."""
    figures = list(figures)
    if not figures:
        raise MeasureError("no figures to take the worst of")
    return max(figures, key=abs)


def sar_counts(text):
    """The counts W and S that rtl/trim_sar.sv declares as its parameters' defaults, so that the
    benches time their reads from the controller as built. Each must be declared once, as
    `parameter int W = N` (S alike); anything else fails."""
    counts = {}
    for name in ("W", "S"):
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\b", text)
        if len(found) != 1:
            raise MeasureError(f"the controller declares {len(found)} defaults for {name} (one expected)")
        counts[name] = int(found[0])
    if counts["W"] < 1 or counts["S"] < 3:
        raise MeasureError(f"W = {counts['W']}, S = {counts['S']}: the controller needs W >= 1 and S >= 3")
    return counts["W"], counts["S"]


def decision_edges(w, s):
    """The clock edges (counted from TRIM_EN's rise) on which the controller decides bit 3 to
    bit 0 and then compares the final code (DONE): two reset-synchroniser edges, one start edge,
    W edges of start-up, then S edges a decision."""
    return [3 + w + s * (k + 1) for k in range(5)]


def unsettled_mv(pairs):
    """The largest change of deta - detb (mV) over the stretch before a strobe: pairs of
    (difference at the strobe, difference a fixed time before it), volts. An empty list fails."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no decisions to judge the settling of")
    return max(abs(late - early) for late, early in pairs) * 1e3


def unresolved(levels, vdd):
    """How many decisions the controller sampled from a comparator output that was not yet at a
    logic rail: levels are (output at the sample, output a fixed time before it), volts; one
    counts when either lies between 10 % and 90 % of VDD or the two differ in logic value."""
    levels = list(levels)
    if not levels:
        raise MeasureError("no decisions to judge the resolution of")
    count = 0
    for at, before in levels:
        rails = [0 if v < 0.1 * vdd else 1 if v > 0.9 * vdd else None for v in (at, before)]
        if None in rails or rails[0] != rails[1]:
            count += 1
    return count
