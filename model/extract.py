import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from measure import MeasureError, read_table  # noqa: E402

SPREAD = 0.01              # largest relative spread of a capacitance over frequency
CONDUCTANCE_SPREAD = 0.05
LOSS = 0.05                # largest real part of a capacitor's current against its imaginary part
MAX_ORDER = 11
ORDER_SLACK = 1.1          # an order is enough once its residual is this close to the best one
NOISE_POLES = np.array([2.0, 6.3, 20.0, 63.0, 200.0, 630.0, 2e3, 6.3e3, 20e3, 63e3])
NOISE_FIT_ERROR = 0.1      # largest relative error of the fitted density
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# SIMULATION OUTPUT

def ac_current(name):
    """Frequency and complex current of a wrdata file of one complex vector."""
    data = read_table(name, "frequency", 3, complex_pair=True, min_rows=2)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def capacitance(name, drive=1.0):
    """Capacitance from the current that an AC drive of `drive` volts sends through it, taken
    where it flows out of the capacitor into a held node: jwC times the drive."""
    freq, current = ac_current(name)
    values = current.imag / (2 * math.pi * freq * drive)
    if not np.all(values > 0):
        raise MeasureError(f"{name}: capacitance of {values.min():.4g} F, not positive")
    if np.any(np.abs(current.real) > LOSS * np.abs(current.imag)):
        raise MeasureError(f"{name}: the current is not that of a capacitor")
    if values.max() > (1 + SPREAD) * values.min():
        raise MeasureError(f"{name}: capacitance moves from {values.min():.4g} to {values.max():.4g} F "
                           "over frequency")
    return float(np.mean(values))


def conductance(name, drive=1.0):
    """Small-signal conductance from the in-phase current of an AC drive, at the lowest frequency."""
    freq, current = ac_current(name)
    values = current.real / drive
    if not np.all(values > 0):
        raise MeasureError(f"{name}: conductance of {values.min():.4g} S, not positive")
    if values.max() > (1 + CONDUCTANCE_SPREAD) * values.min():
        raise MeasureError(f"{name}: conductance moves from {values.min():.4g} to {values.max():.4g} S "
                           "over frequency")
    return float(values[np.argmin(freq)])


def noise_density(name):
    """Frequency and input-referred noise density (V/sqrt(Hz)) of a .noise wrdata file."""
    data = read_table(name, "frequency", 2, min_rows=5)
    if not np.all(data[:, 1] > 0):
        raise MeasureError(f"{name}: noise density not positive")
    return data[:, 0], data[:, 1]


def figures(log, names):
    """Values that a deck printed as 'name = number', each exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SI.get(match.group(2) or "", 1.0)


def capacitor_card(text, name):
    """Value of the capacitor card `name` in a netlist's text."""
    cards = [line.split() for line in text.splitlines()
             if line.split() and line.split()[0].lower() == name.lower()]
    if len(cards) != 1 or len(cards[0]) < 4:
        raise MeasureError(f"capacitor {name}: {len(cards)} cards found, expected one")
    return spice_number(cards[0][3])


# NOISE

def nnls(matrix, target, tolerance=1e-10):
    """Non-negative least squares (Lawson and Hanson), on columns scaled to unit norm."""
    norms = np.linalg.norm(matrix, axis=0)
    if not np.all(norms > 0):
        raise MeasureError("a column of the fit is zero")
    matrix = matrix / norms
    count = matrix.shape[1]
    solution = np.zeros(count)
    passive = np.zeros(count, dtype=bool)
    for _ in range(3 * count):
        gradient = matrix.T @ (target - matrix @ solution)
        if passive.all() or np.max(np.where(passive, -np.inf, gradient)) <= tolerance:
            break
        passive[np.argmax(np.where(passive, -np.inf, gradient))] = True
        while True:
            trial = np.zeros(count)
            trial[passive] = np.linalg.lstsq(matrix[:, passive], target, rcond=None)[0]
            if np.all(trial[passive] > 0):
                solution = trial
                break
            falling = passive & (trial <= 0)
            step = np.min(solution[falling] / (solution[falling] - trial[falling]))
            solution = solution + step * (trial - solution)
            passive &= solution > tolerance
    return solution / norms


def bank_density(freq, white, levels, poles=NOISE_POLES):
    """Power density of a white floor and first-order low-passed sequences (V^2/Hz)."""
    freq = np.asarray(freq, dtype=float)
    return white + np.sum(levels[:, None] / (1 + (freq[None, :] / poles[:, None]) ** 2), axis=0)


def fit_noise(freq, density, poles=NOISE_POLES):
    """White floor and plateau of each pole that fit a measured density, by relative error."""
    power = np.square(density)
    columns = np.column_stack([np.ones_like(freq)] + [1 / (1 + (freq / pole) ** 2) for pole in poles])
    weights = nnls(columns / power[:, None], np.ones_like(freq))
    white, levels = weights[0], weights[1:]
    error = np.max(np.abs(np.sqrt(bank_density(freq, white, levels, poles) / power) - 1))
    if error > NOISE_FIT_ERROR:
        raise MeasureError(f"the noise bank misses the density by {100 * error:.1f} %")
    return float(white), levels, float(error)


# TRANSFER

def fit_transfer(time, vin, vout, freq, max_order=MAX_ORDER):
    """Polynomial of the output against the input of a slow sine, with a term in the input's
    slope that takes up the loop's lag. Returns the order, the coefficients c_k of
    y = u + sum c_k u^k in terms of the linear output u, the swing limits on u where the
    transfer stays monotonic, and the residual (V rms)."""
    scale = np.max(np.abs(vin))
    if not scale > 0:
        raise MeasureError("the input does not move")
    level = vin / scale
    slope = np.gradient(vin, time) / (2 * math.pi * freq * scale)

    fits = []
    for order in range(3, max_order + 1):
        basis = np.column_stack([level ** k for k in range(order + 1)] + [slope])
        weights, _, rank, _ = np.linalg.lstsq(basis, vout, rcond=None)
        if rank < order + 2:
            break
        residual = math.sqrt(np.mean(np.square(vout - basis @ weights)))
        fits.append((order, weights[:order + 1], residual))
    if not fits:
        raise MeasureError("no polynomial fits the transfer")
    best = min(residual for _, _, residual in fits)
    order, weights, residual = next(fit for fit in fits if fit[2] <= ORDER_SLACK * best)

    linear = weights[1]
    if not linear > 0:
        raise MeasureError(f"the transfer has a gain of {linear / scale:.4g}, not positive")
    shape = np.zeros(max_order + 1)
    for k in range(2, order + 1):
        shape[k] = weights[k] / linear ** k
    high = monotonic_limit(shape, linear * np.max(level))
    low = monotonic_limit(shape, linear * np.min(level))
    return order, shape, high, low, residual


def compressed(shape, u):
    u = np.asarray(u, dtype=float)
    return u + sum(shape[k] * u ** k for k in range(2, len(shape)))


def monotonic_limit(shape, edge, points=2000):
    """Where the transfer stops rising, walking from zero out to edge."""
    u = np.linspace(0, edge, points)
    slope = 1 + sum(k * shape[k] * u ** (k - 1) for k in range(2, len(shape)))
    falling = np.nonzero(slope <= 0)[0]
    if falling.size == 0:
        return float(edge)
    if falling[0] == 0:
        raise MeasureError("the transfer does not rise at zero")
    return float(u[falling[0] - 1])


# GAIN

def series_capacitance(cm, cc, cp_mic):
    """C_s: the charge that reaches the virtual ground per volt of the microphone source."""
    return cm * cc / (cm + cc + cp_mic)


def loop_share(loop, cf, loop_cf):
    """|T/(1+T)| with the loop gain scaled from the C_F it was taken at."""
    if loop_cf <= 0:
        return 1.0
    loop = loop * cf / loop_cf
    return abs(loop / (1 + loop))


def model_gain_db(cs, cf, loop=0j, loop_cf=0.0, poles=(), freq=1e3):
    """The model's gain: C_s / C_F, the loop's share and the high-pass poles (time constants)."""
    gain = cs / cf * loop_share(loop, cf, loop_cf)
    for tau in poles:
        gain *= abs(1j * 2 * math.pi * freq * tau / (1 + 1j * 2 * math.pi * freq * tau))
    return 20 * math.log10(gain)


def pick_trim(gains, target):
    """Code whose gain is nearest the target; the lower code on a tie."""
    if not gains:
        raise MeasureError("no gains to pick from")
    return min(sorted(gains), key=lambda code: abs(gains[code] - target))


def worst_delta(model, transistors):
    """Largest |model - transistors| over the ranges that both hold."""
    if set(model) != set(transistors) or not model:
        raise MeasureError(f"ranges {sorted(model)} against {sorted(transistors)}")
    return max(abs(model[key] - transistors[key]) for key in model)


# PARAMETER FILE

def write_parameters(path, header, entries):
    """Plusargs of the model, one a line, each after a comment that names its source."""
    lines = [f"// {line}" for line in header]
    for name, value, source in entries:
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"// {source}")
        lines.append(f"+{name}={value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Plusargs of a parameter file, comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    plusargs = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("//"):
            continue
        if not re.fullmatch(r"\+[a-z_0-9]+=\S+", line):
            raise MeasureError(f"{path}: line {number} is not a plusarg")
        plusargs.append(line)
    if not plusargs:
        raise MeasureError(f"{path}: no parameters")
    return plusargs

