from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

from measure import compression

BOLTZMANN = 1.380649e-23


class FitError(ValueError):
    pass


def _checked(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.shape != values.shape or frequency.size < 2:
        raise FitError("frequencies and values differ in length, or there are fewer than two")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))) or np.any(frequency <= 0):
        raise FitError("a frequency or a value is missing")
    return 2 * np.pi * frequency, values


def _fits(model, data, tolerance, what):
    error = np.max(np.abs(model - data) / np.abs(data))
    if error > tolerance:
        raise FitError(f"{what} misses the data by {100 * error:.2g} %, more than {100 * tolerance:.2g} %")


def series_rc(frequency, impedance, tolerance=0.05):
    """Resistance and capacitance of the series RC that best fits an impedance."""
    omega, impedance = _checked(frequency, impedance)
    resistance = float(np.mean(impedance.real))
    # Im Z = -S / omega with S = 1 / C
    elastance = -float(np.sum(impedance.imag / omega) / np.sum(1 / omega ** 2))
    if resistance <= 0 or elastance <= 0:
        raise FitError(f"the impedance is not a series RC (R {resistance:.4g} ohm, 1/C {elastance:.4g} per F)")
    capacitance = 1 / elastance
    _fits(resistance + 1 / (1j * omega * capacitance), impedance, tolerance, "the series RC")
    return resistance, capacitance


def shunt_rc(frequency, admittance, tolerance=0.05):
    """Conductance and capacitance of the parallel RC that best fits an admittance."""
    omega, admittance = _checked(frequency, admittance)
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    if conductance <= 0 or capacitance <= 0:
        raise FitError(f"the admittance is not a parallel RC (G {conductance:.4g} S, C {capacitance:.4g} F)")
    _fits(conductance + 1j * omega * capacitance, admittance, tolerance, "the parallel RC")
    return conductance, capacitance


def transconductance(frequency, gain, resistance, capacitance, load):
    """Transconductance that turns the voltage across a series RC input into the given gain across a load admittance.

    The gain is the complex voltage ratio from the input to the output, and only its magnitude is fitted.
    """
    omega, gain = _checked(frequency, gain)
    load = np.asarray(load, dtype=complex)
    if load.shape != gain.shape or not np.all(np.isfinite(load)):
        raise FitError("the load admittance does not match the gain")
    shape = np.abs(1 / ((1 + 1j * omega * resistance * capacitance) * load))
    return float(np.sum(shape * np.abs(gain)) / np.sum(shape ** 2))


def rail_capacitance(frequency, ratio, rail_resistance, load):
    """Shunt capacitance of a series-R rail filter from its ripple ratio, given the admittance of what the rail feeds."""
    omega, ratio = _checked(frequency, ratio)
    load = np.asarray(load, dtype=complex)
    if load.shape != ratio.shape or not np.all(np.isfinite(load)):
        raise FitError("the load admittance does not match the ripple ratio")
    shunt = (1 / ratio - 1) / rail_resistance - load
    capacitance = float(np.sum(shunt.imag * omega) / np.sum(omega ** 2))
    if capacitance <= 0:
        raise FitError(f"the rail ripple gives a rail capacitance of {capacitance:.4g} F")
    return capacitance


def output_conductance(frequency, rail, out, mixer, conductance, capacitance):
    """Share of an output conductance that goes to ground rather than to the rail, from the rail's ripple.

    conductance and capacitance make the whole output admittance less the mixer load, which draws mixer.
    At the output node (conductance - g)(rail - out) = j omega capacitance out + mixer + g out, so that
    g rail is the current that the rest leaves over.
    """
    omega, rail = _checked(frequency, rail)
    out, mixer = np.asarray(out, dtype=complex), np.asarray(mixer, dtype=complex)
    if out.shape != rail.shape or mixer.shape != rail.shape or not (np.all(np.isfinite(out)) and np.all(np.isfinite(mixer))):
        raise FitError("the ripple values differ in length or are missing")
    left = conductance * (rail - out) - 1j * omega * capacitance * out - mixer
    share = float(np.mean((left / rail).real))
    if not 0 <= share < conductance:
        raise FitError(f"the output conductance to ground of {share:.4g} S lies outside 0 to {conductance:.4g} S")
    return share


def input_noise_density(core_nf_db, model_nf_db, source_resistance=50.0, temperature=290.0, tolerance_db=0.05):
    """Series noise density at the input that raises the model's noise figure to the core's, in V per root hertz.

    Noise in series with the source EMF adds its power to the input-referred noise.
    """
    if not (np.isfinite(core_nf_db) and np.isfinite(model_nf_db)):
        raise FitError("a noise figure is missing")
    reference = 4 * BOLTZMANN * temperature * source_resistance
    excess = reference * (10 ** (core_nf_db / 10) - 10 ** (model_nf_db / 10))
    if excess < 0:
        if model_nf_db - core_nf_db > tolerance_db:
            raise FitError(f"the model without input noise reads {model_nf_db:.3f} dB, above the core's {core_nf_db:.3f} dB")
        return 0.0
    return float(np.sqrt(excess))


@dataclass(frozen=True)
class Core:
    """The model's large-signal core, with the same equations as model/lna.va."""
    iq: float
    gm: float
    a2: float
    a3: float
    vedge: float
    vknee: float
    rout: float
    gout: float
    vout0: float
    load_capacitance: float
    rail: float

    @property
    def out(self):
        """OUT with no signal, where M2 stays saturated."""
        return (self.rail - self.iq * self.rout + self.gout * self.rout * self.vout0) / (1 + self.gout * self.rout)

    def input_range(self):
        return input_range(self.gm, self.a2, self.a3)


def input_range(gm, a2, a3, far=10.0):
    """Gate voltages between which gm v + a2 v^2 + a3 v^3 rises, so that the current can be held beyond them."""
    if a3 == 0:
        if a2 == 0:
            return -far, far
        turn = -gm / (2 * a2)
        return (turn, far) if turn < 0 else (-far, turn)
    discriminant = 4 * a2 ** 2 - 12 * a3 * gm
    if discriminant <= 0:
        return -far, far
    roots = sorted(((-2 * a2 - np.sqrt(discriminant)) / (6 * a3), (-2 * a2 + np.sqrt(discriminant)) / (6 * a3)))
    if a3 < 0:
        return roots[0], roots[1]
    if roots[1] < 0:
        return roots[1], far
    return -far, roots[0]


def _softplus(x, scale):
    x = np.asarray(x, dtype=float) / scale
    return scale * (np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x))))


def _sigmoid(x, scale):
    return 0.5 * (1 + np.tanh(0.5 * np.asarray(x, dtype=float) / scale))


def sink(core, gate, out):
    """Current that the core draws from OUT, and its derivative against OUT."""
    low, high = core.input_range()
    v = np.clip(gate, low, high)
    polynomial = core.iq + core.gm * v + core.a2 * v ** 2 + core.a3 * v ** 3
    drive = _softplus(polynomial, 0.02 * core.iq)

    # triode law of M2 below vedge, reaching zero vknee lower
    x = (np.asarray(out, dtype=float) - core.vedge + core.vknee) / core.vknee
    smooth = _softplus(x, 0.02)
    inside = smooth < 1
    limit = np.where(inside, smooth * (2 - smooth), 1.0)
    slope = np.where(inside, (2 - 2 * smooth) * _sigmoid(x, 0.02) / core.vknee, 0.0)
    return drive * limit, drive * slope


NEWTON_TRIES = 40


def steady_state(core, amplitudes, frequency, periods=4, points=64, analysed=2):
    """Fundamental peak and mean of OUT for gate tones of the given peak amplitudes.

    OUT is integrated by the trapezoidal rule from its quiet level with the rail held, and the last periods
    are analysed.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    step = 1 / (frequency * points)
    time = np.arange(periods * points + 1) * step
    out = np.full(amplitudes.shape, core.out)
    conductance = 1 / core.rout

    def flow(gate, level):
        current, slope = sink(core, gate, level)
        return conductance * (core.rail - level) - core.gout * (level - core.vout0) - current, conductance + core.gout + slope

    record = np.empty((time.size, amplitudes.size))
    record[0] = out
    old, _ = flow(amplitudes, out)
    for index in range(1, time.size):
        gate = amplitudes * np.cos(2 * np.pi * frequency * time[index])

        # The step's residual rises with the new level, so Newton steps that leave the bracket are
        # bisected, and after NEWTON_TRIES every step is, because Newton can cycle near the knee.
        low, high = np.full(out.shape, -2.0 - core.rail), np.full(out.shape, 2.0 + 2 * core.rail)
        new = 2 * out - record[index - 2] if index > 1 else out.copy()
        for attempt in range(NEWTON_TRIES + 60):
            current, slope = flow(gate, new)
            residual = core.load_capacitance * (new - out) / step - 0.5 * (current + old)
            low, high = np.where(residual < 0, new, low), np.where(residual > 0, new, high)
            change = residual / (core.load_capacitance / step + 0.5 * slope)
            if np.max(np.abs(change)) < 1e-8:
                new = new - change
                break
            guess = new - change
            inside = (guess > low) & (guess < high) & (attempt < NEWTON_TRIES)
            new = np.where(inside, guess, 0.5 * (low + high))
        else:
            raise FitError("the output did not converge in the compression simulation")
        old = 2 * core.load_capacitance * (new - out) / step - old
        out = new
        record[index] = out
    peaks = np.array([compression.fundamental(time, record[:, k], frequency, analysed) for k in range(amplitudes.size)])
    means = np.array([compression.mean_level(time, record[:, k], frequency, analysed) for k in range(amplitudes.size)])
    return peaks, means


def small_signal_drop_db(input_dbm, output_peak):
    """Gain at each level below the small-signal gain extrapolated from the two lowest levels, in dB."""
    try:
        return compression.gain_drop_db(input_dbm, output_peak)
    except compression.CompressionError as error:
        raise FitError(str(error)) from None


def predicted(core, input_dbm, gate_per_emf, frequency):
    """Gain drop in dB and shift of OUT's mean at each input level, by the core's equations."""
    amplitudes = gate_per_emf * compression.available_dbm_to_emf(input_dbm)
    peaks, means = steady_state(core, amplitudes, frequency)
    return small_signal_drop_db(input_dbm, peaks), means - core.out


# volts of shift that weigh as much as a decibel of gain drop in the fit
SHIFT_SCALE = 0.05


def fit_compression(core, input_dbm, gate_per_emf, frequency, output_peak, output_shift, correction=None):
    """a2, a3 and vedge of a core that match the measured compression and DC shift of OUT.

    gate_per_emf is the magnitude of the gate voltage per volt of source EMF at frequency. correction holds
    the gain drop and shift that a full simulation of the core adds to predicted() at each level, and core
    is also the starting point. Returns the fitted core and the residuals.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_peak = np.asarray(output_peak, dtype=float)
    output_shift = np.asarray(output_shift, dtype=float)
    if output_peak.shape != input_dbm.shape or output_shift.shape != input_dbm.shape:
        raise FitError("levels, outputs and shifts differ in count")
    if not (np.all(np.isfinite(output_peak)) and np.all(output_peak > 0) and np.all(np.isfinite(output_shift))):
        raise FitError("an output amplitude or shift is missing")
    wanted = small_signal_drop_db(input_dbm, output_peak)
    extra = (np.zeros_like(input_dbm), np.zeros_like(input_dbm)) if correction is None else correction
    if any(np.shape(part) != input_dbm.shape or not np.all(np.isfinite(part)) for part in extra):
        raise FitError("the correction does not hold a finite value for every level")

    def trial(values):
        return replace(core, a2=values[0], a3=values[1], vedge=values[2])

    def residuals(values):
        drop, shift = predicted(trial(values), input_dbm, gate_per_emf, frequency)
        return np.concatenate([drop + extra[0] - wanted, (shift + extra[1] - output_shift) / SHIFT_SCALE])

    amplitudes = gate_per_emf * compression.available_dbm_to_emf(input_dbm)
    if correction is None:
        # rectified current of the middle level from its shift, and the edge well under the quiet OUT
        middle = input_dbm.size // 2
        a2 = max(2 * -output_shift[middle] / core.rout / amplitudes[middle] ** 2, 0.0)
        start = [a2, 0.0, max(core.out - 0.5, 0.05)]
    else:
        a2 = max(abs(core.a2), 1e-3)
        start = [core.a2, core.a3, min(max(core.vedge, 0.05), core.out - 0.1)]
    bounds = ([-np.inf, -np.inf, 0.0], [np.inf, np.inf, core.out - 0.05])
    scale = [max(a2, 1e-3), max(a2, 1e-3) / amplitudes[-1], 0.1]
    found = optimize.least_squares(residuals, start, bounds=bounds, x_scale=scale, diff_step=1e-4, max_nfev=200)
    if not found.success:
        raise FitError(f"the compression fit did not converge: {found.message}")
    return trial(found.x), residuals(found.x)
