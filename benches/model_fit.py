"""Measurements and fits of the model bench, as plain functions (tested in tests/test_model_fit.py)."""
import cmath
import math
import random
import re

K_BOLTZMANN = 1.380649e-23
T0 = 290.0
CODES = 16


class FitError(Exception):
    """A parameter could not be measured or fitted from what the simulation gave."""


def _finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{name} is {value!r}, no finite number")
    return float(value)


def available_gain(a1, z1, rs=50.0):
    """Available power gain of a stage fed from rs, from its Thevenin equivalent at the output:
    open-circuit voltage a1 per source EMF and output impedance z1. Available power out
    |a1 E|^2 / (4 Re z1), from the source |E|^2 / (4 rs)."""
    if not z1.real > 0:
        raise FitError(f"an output impedance of {z1} ohm has no available power")
    return abs(a1) ** 2 * rs / z1.real


def noise_factor(vn_in, r_source):
    """Noise factor from the input-referred noise (V/sqrt(Hz)) of a stage whose source resistance
    r_source is noiseless in the run: F = 1 + vn^2 / (4 k T0 R), T0 = 290 K."""
    vn_in = _finite("input noise", vn_in)
    if vn_in < 0 or not r_source > 0:
        raise FitError(f"input noise {vn_in} V/rtHz from {r_source} ohm")
    return 1.0 + vn_in ** 2 / (4 * K_BOLTZMANN * T0 * r_source)


def reactance_element(x, freq):
    """The element whose reactance at freq is x ohm: ('l', henry) for x >= 0, else ('c', farad)."""
    w = 2 * math.pi * freq
    if x >= 0:
        return "l", max(x, 1e-6) / w
    return "c", -1.0 / (w * x)


def det_law(a, v0, k, asat):
    """The model's detector: v0 + k a^2 / (1 + (a / asat)^2)."""
    return v0 + k * a * a / (1.0 + (a / asat) ** 2)


def _linear_fit(points, asat):
    """Least squares of v = v0 + k u, u = a^2/(1 + (a/asat)^2); returns (v0, k, sum of squares)."""
    us = [a * a / (1.0 + (a / asat) ** 2) for a, _ in points]
    vs = [v for _, v in points]
    n = len(points)
    mu, mv = sum(us) / n, sum(vs) / n
    suu = sum((u - mu) ** 2 for u in us)
    if suu <= 0:
        raise FitError("the detector's points have no spread of amplitude")
    k = sum((u - mu) * (v - mv) for u, v in zip(us, vs)) / suu
    v0 = mv - k * mu
    sse = sum((v0 + k * u - v) ** 2 for u, v in zip(us, vs))
    return v0, k, sse


ASAT_RANGE = (0.01, 10.0)


def fit_detector(points):
    """Fit det_v0, det_k, det_asat of the detector law to (amplitude V, output V) points.
    asat is searched (golden section on its log) inside ASAT_RANGE; an optimum at an end of it
    means the points have no curvature of the law's sign, and that fails."""
    points = [(_finite("amplitude", a), _finite("output", v)) for a, v in points]
    if len(points) < 4:
        raise FitError(f"a detector fit needs at least 4 points, got {len(points)}")
    if len({round(a, 9) for a, _ in points}) < 4:
        raise FitError("a detector fit needs 4 distinct amplitudes")
    if min(a for a, _ in points) <= 0:
        raise FitError("a detector point has no amplitude")
    lo, hi = math.log(ASAT_RANGE[0]), math.log(ASAT_RANGE[1])
    # coarse grid first (the sum of squares may have more than one dip), then golden section
    grid = [lo + (hi - lo) * i / 200 for i in range(201)]
    sse = [_linear_fit(points, math.exp(x))[2] for x in grid]
    best = min(range(len(grid)), key=lambda i: sse[i])
    if best in (0, len(grid) - 1):
        raise FitError(f"the detector's saturation fits at the end of its range ({math.exp(grid[best]):.3g} V)")
    a, b = grid[best - 1], grid[best + 1]
    g = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        c, d = b - g * (b - a), a + g * (b - a)
        if _linear_fit(points, math.exp(c))[2] < _linear_fit(points, math.exp(d))[2]:
            b = d
        else:
            a = c
    asat = math.exp((a + b) / 2)
    v0, k, _ = _linear_fit(points, asat)
    if not k > 0:
        raise FitError(f"the detector's output falls with amplitude (k = {k})")
    return v0, k, asat


def det_inverse(v, v0, k, asat):
    """The amplitude at which the detector law gives v."""
    u = v - v0
    den = k - u / asat ** 2
    if u <= 0 or den <= 0:
        raise FitError(f"an output of {v} V lies outside the detector law's range")
    return math.sqrt(u / den)


def shift_db(points, v0, k, asat):
    """The shift of a second detector against the fitted one: the mean over its (amplitude,
    output) points of 20 log(a' / a), a' the amplitude at which the fitted law gives that output.
    Negative: the second detector sees less than its input."""
    points = list(points)
    if not points:
        raise FitError("no points for the shift")
    shifts = [20 * math.log10(det_inverse(_finite("output", v), v0, k, asat) / _finite("amplitude", a))
              for a, v in points]
    return sum(shifts) / len(shifts)


def pin_admittance(emf, pin, rs=50.0):
    """Admittance (S) at a pin fed by an EMF (phasor) through rs, from the pin's phasor."""
    if abs(pin) == 0:
        raise FitError("the pin has no signal")
    return (emf - pin) / (rs * pin)


def window_phasor(times, values, freq, t0, t1):
    """Complex amplitude of the tone at freq over [t0, t1] (uniform time grid):
    2/N sum v(t) exp(-j w t), so that v = Re(P exp(j w t)) gives P. The window must hold whole
    periods within one grid step."""
    pts = [(t, v) for t, v in zip(times, values) if t0 <= t < t1]
    if len(pts) < 16:
        raise FitError(f"the window {t0:.3g} to {t1:.3g} s holds {len(pts)} points")
    span = pts[-1][0] - pts[0][0] + (pts[1][0] - pts[0][0])
    periods = span * freq
    if abs(periods - round(periods)) * (1 / freq) > 1.01 * (pts[1][0] - pts[0][0]):
        raise FitError(f"the window holds {periods:.3f} periods, not a whole number")
    w = 2 * math.pi * freq
    acc = sum(v * cmath.exp(-1j * w * t) for t, v in pts)
    return 2 * acc / len(pts)


def window_mean(times, values, t0, t1):
    pts = [v for t, v in zip(times, values) if t0 <= t < t1]
    if not pts:
        raise FitError(f"no points between {t0:.3g} and {t1:.3g} s")
    return sum(pts) / len(pts)


def settle_time(times, values, t_step, t_end, tol, period, final_span):
    """Time from t_step until a moving mean over one period stays within tol of the final level
    (the mean over the last final_span before t_end). Fails when it never settles."""
    pts = [(t, v) for t, v in zip(times, values) if t_step <= t < t_end]
    if len(pts) < 3:
        raise FitError("no points after the step")
    dt = pts[1][0] - pts[0][0]
    n = max(1, int(round(period / dt)))
    final = window_mean(times, values, t_end - final_span, t_end)
    last_out = None
    run = sum(v for _, v in pts[:n])
    for i in range(n, len(pts) + 1):
        mean = run / n
        if abs(mean - final) > tol:
            last_out = pts[i - 1][0]
        if i < len(pts):
            run += pts[i][1] - pts[i - n][1]
    if last_out is None:
        return 0.0
    if last_out >= t_end - final_span:
        raise FitError(f"the output has not settled within {tol} V by {t_end - final_span:.3g} s")
    return last_out - t_step


def read_ascii_raw(text):
    """{name: [values]} of every variable of an ngspice ascii raw file of real values."""
    if "Values:" not in text or "Variables:" not in text:
        raise FitError("not an ngspice ascii raw file")
    head, body = text.split("Values:", 1)
    nvars = [int(x) for x in re.findall(r"No\. Variables:\s*(\d+)", head)]
    npts = [int(x) for x in re.findall(r"No\. Points:\s*(\d+)", head)]
    if len(nvars) != 1 or len(npts) != 1 or npts[0] < 1:
        raise FitError("one plot with a variable and point count expected")
    names = re.findall(r"^\t\d+\t([^\t]+)\t.*$", head.split("Variables:", 1)[1], re.M)
    if len(names) != nvars[0]:
        raise FitError(f"{len(names)} variables listed, {nvars[0]} announced")
    tokens = body.split()
    width = nvars[0] + 1
    if len(tokens) != width * npts[0]:
        raise FitError(f"{len(tokens)} values for {npts[0]} points of {nvars[0]} variables")
    try:
        numbers = [float(tok) for tok in tokens]
    except ValueError as error:
        raise FitError(f"a value is not a number: {error}") from None
    return {name: numbers[1 + i::width] for i, name in enumerate(names)}


def worst_abs_error(model, macro):
    """Worst |model - macro| over the codes, and the code where it is (a tie: the lower code)."""
    model, macro = list(model), list(macro)
    if len(model) != CODES or len(macro) != CODES:
        raise FitError(f"need {CODES} codes on both sides, got {len(model)} and {len(macro)}")
    errors = [abs(_finite("model gain", m) - _finite("macro gain", t)) for m, t in zip(model, macro)]
    worst = max(range(CODES), key=lambda c: (errors[c], -c))
    return errors[worst], worst


def nearest_code(gains, target):
    """The code whose gain is nearest target (a tie: the lower code)."""
    gains = list(gains)
    if len(gains) != CODES:
        raise FitError(f"need {CODES} gains, got {len(gains)}")
    return min(range(CODES), key=lambda c: (abs(gains[c] - target), c))


def draw_conditions(count, seed, offset_sigma_db, term=0.10, tester_db=0.2):
    """Fixed-seed draws for the trim records, one (term_error, offset_db, tester_db) a trim:
    the REF termination's relative error uniform in +/-term, the detector pair and comparator's
    offset referred to gain normal with offset_sigma_db, the tester's REF-to-RF ratio uniform in
    +/-tester_db."""
    if count < 1 or not offset_sigma_db > 0:
        raise FitError(f"{count} draws with sigma {offset_sigma_db}")
    rng = random.Random(seed)
    return [(rng.uniform(-term, term), rng.gauss(0.0, offset_sigma_db), rng.uniform(-tester_db, tester_db))
            for _ in range(count)]


def trim_spread(gains, fails, low=14.0, high=17.0):
    """(least, greatest, standard deviation, count outside [low, high]) of the gains after trim; a
    trim that ended with FAIL counts as outside (the tester rejects the part)."""
    gains, fails = list(gains), list(fails)
    if not gains or len(gains) != len(fails):
        raise FitError(f"{len(gains)} gains and {len(fails)} fail flags")
    gains = [_finite("gain after trim", g) for g in gains]
    mean = sum(gains) / len(gains)
    sigma = math.sqrt(sum((g - mean) ** 2 for g in gains) / len(gains))
    outside = sum(1 for g, f in zip(gains, fails) if f or not low <= g <= high)
    return min(gains), max(gains), sigma, outside


def write_params(params, first_line):
    """A parameter file: a '#' line, then one 'name = value' line a parameter."""
    lines = [f"# {first_line}"]
    for name, value in params.items():
        lines.append(f"{name} = {_finite(name, value):.9g}")
    return "\n".join(lines) + "\n"
