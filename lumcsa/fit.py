"""Model parameter fits."""

import math

import numpy as np
from scipy.optimize import least_squares, nnls
from scipy.signal import lsim

from .measure import MeasureError

# fixture of the model bench
CINJ = 1e-12
CDET = 10e-12
CLOAD = 10e-12
ROUT = 600.0

# block parameters, as the model names them, with the ones each fit moves
PREAMP = ("cf", "tau1", "rin", "lin")
SHAPER1 = ("g1", "tauz", "taud", "tau_s1", "tau_o1")
SHAPER2 = ("g2", "tau_s2", "tau_o2")
BUFFER = ("gbuf", "tau_buf", "q_buf")
NOISE = ("en", "kf", "in_white", "en2", "kf2")


def _laplace(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasureError("frequency must be a 1-D array of two points or more")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive, finite and increasing")
    return 2j * math.pi * frequency


def preamp(frequency, cf, tau1, rin, lin, cdet=CDET, cinj=CINJ):
    """X over the step voltage behind the injection capacitor."""
    s = _laplace(frequency)
    ctotal = cdet + cinj
    current = s * cinj / (1 + s * rin * ctotal + s * s * lin * ctotal)
    return -current * (tau1 / cf) / (1 + s * tau1)


def shaper1(frequency, g1, tauz, taud, tau_s1, tau_o1):
    """S1 over X: pole-zero network and the first low-pass stage with its OTA pole."""
    s = _laplace(frequency)
    return -g1 * (taud / tauz) * (1 + s * tauz) / ((1 + s * taud) * (1 + s * tau_s1) * (1 + s * tau_o1))


def shaper2(frequency, g2, tau_s2, tau_o2):
    """S2 over S1, with the OTA pole."""
    s = _laplace(frequency)
    return -g2 / ((1 + s * tau_s2) * (1 + s * tau_o2))


def buffer(frequency, gbuf, tau_buf, q_buf, rout=ROUT, cload=CLOAD):
    """OUT over S2, into the digitizer load: the closed loop is second order."""
    s = _laplace(frequency)
    return gbuf / ((1 + s * tau_buf / q_buf + (s * tau_buf) ** 2) * (1 + s * rout * cload))


def _guesses(start, points, per_parameter, span):
    names = list(start)
    if points < per_parameter * len(names):
        raise MeasureError(f"{points} points in the {span}, too few for {len(names)} parameters")
    guess = np.array([start[name] for name in names], dtype=float)
    if np.any(guess <= 0) or not np.all(np.isfinite(guess)):
        raise MeasureError("first guesses must be positive")
    return names, guess


def fit_transfer(function, frequency, measured, start, band):
    """Fit the named parameters of a transfer function to a measured complex response.

    start maps each parameter to a positive first guess. The fit runs on the logarithm of the
    ratio, so magnitude and phase weigh alike at every frequency in band (low, high).
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    _laplace(frequency)
    if measured.shape != frequency.shape:
        raise MeasureError("frequency and response must have one length")
    if not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise MeasureError("response has a zero or non-finite point")
    selected = (frequency >= band[0]) & (frequency <= band[1])
    names, guess = _guesses(start, np.count_nonzero(selected), 2, "band")

    # fit the log of each parameter, so every one stays positive
    def residual(logs):
        values = dict(zip(names, np.exp(logs)))
        ratio = np.log(function(frequency[selected], **values) / measured[selected])
        return np.concatenate([ratio.real, np.angle(np.exp(1j * ratio.imag))])

    result = least_squares(residual, np.log(guess), x_scale=1.0, max_nfev=2000)
    if not result.success:
        raise MeasureError(f"fit of {function.__name__} did not converge: {result.message}")
    values = dict(zip(names, np.exp(result.x)))
    error = float(np.sqrt(np.mean(result.fun**2)))
    return values, error


def _product(*factors):
    result = np.array([1.0])
    for factor in factors:
        result = np.polymul(result, factor)
    return result


def preamp_system(cf, tau1, rin, lin, cdet=CDET, cinj=CINJ):
    """X over the step voltage, as numerator and denominator in s, with time in ns."""
    ctotal = cdet + cinj
    numerator = np.array([-(cinj / cf) * tau1 * 1e9, 0.0])
    denominator = _product([lin * ctotal * 1e18, rin * ctotal * 1e9, 1.0], [tau1 * 1e9, 1.0])
    return numerator, denominator


def shaper1_system(g1, tauz, taud, tau_s1, tau_o1):
    numerator = -g1 * (taud / tauz) * np.array([tauz * 1e9, 1.0])
    denominator = _product([taud * 1e9, 1.0], [tau_s1 * 1e9, 1.0], [tau_o1 * 1e9, 1.0])
    return numerator, denominator


def shaper2_system(g2, tau_s2, tau_o2):
    return np.array([-g2]), _product([tau_s2 * 1e9, 1.0], [tau_o2 * 1e9, 1.0])


def buffer_system(gbuf, tau_buf, q_buf, rout=ROUT, cload=CLOAD):
    tau = tau_buf * 1e9
    return np.array([gbuf]), _product([tau * tau, tau / q_buf, 1.0], [rout * cload * 1e9, 1.0])


def simulate(system, time, drive):
    """Response of a system to a drive on an even time grid (s), from rest."""
    time = np.asarray(time, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if time.ndim != 1 or time.size < 3 or drive.shape != time.shape:
        raise MeasureError("time and drive must be 1-D arrays of one length, three points or more")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise MeasureError("time must increase in even steps")
    if not np.all(np.isfinite(drive)):
        raise MeasureError("drive is not finite")
    _, response, _ = lsim(system, drive, (time - time[0]) * 1e9)
    return response


def fit_waveform(system, time, drive, measured, start, fixed, window, bounds=None):
    """Fit the named parameters of a system so that its response to drive matches measured.

    start maps each free parameter to a positive first guess, fixed holds the others, window
    (from, to) selects the times that count, and bounds may hold (low, high) for a parameter.
    """
    measured = np.asarray(measured, dtype=float)
    time = np.asarray(time, dtype=float)
    if measured.shape != time.shape or not np.all(np.isfinite(measured)):
        raise MeasureError("measured waveform must be finite and as long as the time")
    selected = (time >= window[0]) & (time <= window[1])
    names, guess = _guesses(start, np.count_nonzero(selected), 4, "window")
    scale = float(np.max(np.abs(measured[selected])))
    if scale == 0:
        raise MeasureError("measured waveform is flat in the window")

    def residual(logs):
        values = dict(fixed, **dict(zip(names, np.exp(logs))))
        return (simulate(system(**values), time, drive)[selected] - measured[selected]) / scale

    limits = [(bounds or {}).get(name, (0.0, np.inf)) for name in names]
    low = np.array([math.log(limit[0]) if limit[0] > 0 else -np.inf for limit in limits])
    high = np.array([math.log(limit[1]) if np.isfinite(limit[1]) else np.inf for limit in limits])
    if np.any(np.log(guess) <= low) or np.any(np.log(guess) >= high):
        raise MeasureError("a first guess lies outside its bounds")
    result = least_squares(residual, np.log(guess), bounds=(low, high), max_nfev=400)
    if not result.success:
        raise MeasureError(f"fit of {system.__name__} did not converge: {result.message}")
    values = dict(zip(names, np.exp(result.x)))
    return values, float(np.sqrt(np.mean(result.fun**2)))


def match_peak(system, values, gain, fixed, time, drive, measured):
    """Scale the named gain so that the response to drive peaks where measured does.

    Returns the new values and the factor applied.
    """
    measured = np.asarray(measured, dtype=float)
    response = simulate(system(**fixed, **values), time, drive)
    index = int(np.argmax(np.abs(measured)))
    if measured[index] == 0:
        raise MeasureError("measured waveform is flat")
    simulated = response[np.argmax(np.abs(response))]
    if simulated == 0 or np.sign(simulated) != np.sign(measured[index]):
        raise MeasureError("simulated peak is zero or of the other sign")
    factor = float(measured[index] / simulated)
    return dict(values, **{gain: values[gain] * factor}), factor


def mos_law(early, late, interval, tau1):
    """Conductance change per volt of a MOS resistor from two samples of its decay.

    X decays as dv/dt = -v (1 - k v) / tau1 from early to late, interval apart; k is returned.
    """
    if not all(math.isfinite(value) for value in (early, late, interval, tau1)):
        raise MeasureError("decay samples must be finite")
    if interval <= 0 or tau1 <= 0:
        raise MeasureError("interval and tau1 must be positive")
    if early == 0 or late == 0 or math.copysign(1, early) != math.copysign(1, late) or abs(late) >= abs(early):
        raise MeasureError(f"X does not decay from {early:g} V to {late:g} V")
    decay = math.exp(-interval / tau1)
    return (1 - early * decay / late) / (early * (1 - decay))


def curvature(drive, output, rest):
    """Gain at rest and relative gain change per volt of output from a static transfer curve.

    Fits output - output(rest) = b1 u + b2 u^2 with u = drive - rest over the points whose output
    excursion lies between 0 and -1.05 V, and returns (-b1, b2 / b1^2).
    """
    drive = np.asarray(drive, dtype=float) - rest
    output = np.asarray(output, dtype=float)
    if drive.shape != output.shape or drive.ndim != 1 or not np.all(np.isfinite(output)):
        raise MeasureError("drive and output must be finite 1-D arrays of one length")
    if np.any(np.diff(drive) <= 0) or not drive[0] <= 0 <= drive[-1]:
        raise MeasureError("drive must increase through the rest point")
    excursion = output - float(np.interp(0.0, drive, output))
    selected = (excursion < 0.0) & (excursion > -1.05)
    if np.count_nonzero(selected) < 10:
        raise MeasureError("too few points in the signal range")
    second, first, _ = np.polyfit(drive[selected], excursion[selected], 2)
    return float(-first), float(second / first**2)


def noise_basis(frequency, params, code_gain):
    """Output power density of each model noise source at unit size, one column each.

    The columns are the series white (1 V^2/Hz), series 1/f (1 V^2 at 1 Hz), parallel white
    (1 A^2/Hz), back-end white (1 V^2/Hz at the shaper2 input) and back-end 1/f (1 V^2 at 1 Hz)
    sources.
    """
    s = _laplace(frequency)
    frequency = np.asarray(frequency, dtype=float)
    ctotal = CDET + CINJ
    collection = 1 + s * params["rin"] * ctotal + s * s * params["lin"] * ctotal

    # each source to X
    to_x = -(params["tau1"] / params["cf"]) / (1 + s * params["tau1"])
    series = -s * ctotal / collection * to_x
    parallel = 1 / collection * to_x

    # X to OUT and S2 to OUT
    back = buffer(frequency, *(params[name] for name in BUFFER))
    front = shaper1(frequency, *(params[name] for name in SHAPER1))
    front = front * shaper2(frequency, code_gain, params["tau_s2"], params["tau_o2"]) * back
    late = code_gain / ((1 + s * params["tau_s2"]) * (1 + s * params["tau_o2"])) * back
    return np.column_stack([
        np.abs(series * front) ** 2,
        np.abs(series * front) ** 2 / frequency,
        np.abs(parallel * front) ** 2,
        np.abs(late) ** 2,
        np.abs(late) ** 2 / frequency,
    ])


def fit_noise(frequency, density, params, code_gain, band):
    """Size the five model noise sources to an output noise density (V/sqrt(Hz))."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if density.shape != frequency.shape:
        raise MeasureError("frequency and density must have one length")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("noise density must be positive and finite")
    selected = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(selected) < 8:
        raise MeasureError("too few noise points in the band")
    basis = noise_basis(frequency[selected], params, code_gain)
    power = density[selected] ** 2

    # weigh each point by its power per decade, which is what the integrated noise sums
    weight = frequency[selected] / np.max(power * frequency[selected])
    weighted = basis * weight[:, None]
    scale = weighted.max(axis=0)
    scale[scale == 0] = 1
    sizes, _ = nnls(weighted / scale, power * weight)
    sizes = sizes / scale
    model = basis @ sizes
    error = float(np.sqrt(np.mean((model / power - 1) ** 2)))
    return {
        "en": math.sqrt(sizes[0]),
        "kf": sizes[1],
        "in_white": math.sqrt(sizes[2]),
        "en2": math.sqrt(sizes[3]),
        "kf2": sizes[4],
    }, error


def model_card(name, params):
    """A .model line for the Verilog-A module."""
    if not params:
        raise MeasureError("no model parameters")
    fields = []
    for key, value in params.items():
        if not math.isfinite(value):
            raise MeasureError(f"parameter {key} is not finite")
        fields.append(f"{key}={value:.9g}")
    return f".model {name} lumcsa " + " ".join(fields)
