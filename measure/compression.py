import numpy as np
from scipy import optimize


class CompressionError(ValueError):
    pass


def available_dbm_to_emf(power_dbm, resistance=50.0):
    """Peak EMF of a source that delivers power_dbm into a matched load."""
    return 2 * np.sqrt(2 * resistance * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def _last_periods(time, signal, frequency, periods):
    """The waveform resampled evenly over its last whole periods, 64 points a period."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise CompressionError("time and signal differ in length or are empty")
    if np.any(np.diff(time) <= 0):
        raise CompressionError("time is not increasing")
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise CompressionError(f"the record is shorter than {periods} periods")
    grid = np.linspace(start, time[-1], 64 * periods, endpoint=False)
    return grid, np.interp(grid, time, signal)


def fundamental(time, signal, frequency, periods):
    """Peak amplitude at frequency over the last whole periods of a sampled waveform."""
    grid, values = _last_periods(time, signal, frequency, periods)
    phase = np.exp(-2j * np.pi * frequency * grid)
    return 2 * abs(np.mean(values * phase))


def mean_level(time, signal, frequency, periods):
    """Mean of a sampled waveform over its last whole periods."""
    return float(np.mean(_last_periods(time, signal, frequency, periods)[1]))


def drift(time, signal, frequency, periods, gap):
    """Slope of a waveform's mean level, from its last whole periods against those ending gap earlier."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if gap <= 0:
        raise CompressionError("the gap must be positive")
    earlier = time <= time[-1] - gap
    if np.count_nonzero(earlier) < 2:
        raise CompressionError("the record is shorter than the gap")
    late = mean_level(time, signal, frequency, periods)
    early = mean_level(time[earlier], signal[earlier], frequency, periods)
    return (late - early) / gap


def gain_db(time, output, emf, frequency, periods):
    """Voltage gain from the available source voltage, half the source EMF, over the last whole periods."""
    return 20 * np.log10(fundamental(time, output, frequency, periods) / (fundamental(time, emf, frequency, periods) / 2))


def _levels(input_dbm, output_peak):
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_peak = np.asarray(output_peak, dtype=float)
    if input_dbm.shape != output_peak.shape or input_dbm.size < 3:
        raise CompressionError("levels and outputs differ in count, or there are fewer than three levels")
    if np.any(np.diff(input_dbm) <= 0):
        raise CompressionError("input levels must rise")
    if np.any(~np.isfinite(output_peak)) or np.any(output_peak <= 0):
        raise CompressionError("an output amplitude is missing or not positive")
    return input_dbm, output_peak


def _gains(input_dbm, output_peak):
    """Levels, available powers in mW and output peak per square root of milliwatt."""
    input_dbm, output_peak = _levels(input_dbm, output_peak)
    power = 10 ** (input_dbm / 10)
    return input_dbm, power, output_peak / np.sqrt(power)


def _extrapolated(power, gain):
    # for a cubic the gain ratio is 1 - k P, so a line through the two lowest levels is exact
    return float((gain[0] * power[1] - gain[1] * power[0]) / (power[1] - power[0]))


def small_signal_gain(input_dbm, output_peak):
    """Output peak per square root of available milliwatt, extrapolated to zero input from the two lowest levels.

    The lowest level itself is already a little compressed, so it is not taken as the small-signal gain.
    """
    _, power, gain = _gains(input_dbm, output_peak)
    return _extrapolated(power, gain)


def gain_drop_db(input_dbm, output_peak):
    """Gain at each level below the small-signal gain of small_signal_gain, in dB."""
    _, power, gain = _gains(input_dbm, output_peak)
    return 20 * np.log10(_extrapolated(power, gain) / gain)


def input_p1db(input_dbm, output_peak):
    """Input power at which gain falls 1 dB below its small-signal value.

    The small-signal gain is that of small_signal_gain. For a cubic the interpolation of k between the
    bracketing levels is exact too.
    """
    input_dbm, power, gain = _gains(input_dbm, output_peak)
    small_signal = _extrapolated(power, gain)
    drop = 20 * np.log10(small_signal / gain)
    beyond = np.nonzero(drop >= 1)[0]
    if beyond.size == 0:
        return None
    index = beyond[0]
    if index < 2:
        raise CompressionError("gain is already 1 dB down at the levels that set the small-signal gain")
    target = 1 - 10 ** (-1 / 20)
    k = (1 - gain[index - 1:index + 1] / small_signal) / power[index - 1:index + 1]

    def excess(level_dbm):
        share = (level_dbm - input_dbm[index - 1]) / (input_dbm[index] - input_dbm[index - 1])
        return (k[0] + share * (k[1] - k[0])) * 10 ** (level_dbm / 10) - target

    return float(optimize.brentq(excess, input_dbm[index - 1], input_dbm[index], xtol=1e-6))


def power_dbm(peak, resistance=50.0):
    """A sine's peak voltage as power into resistance, in dBm."""
    peak = np.asarray(peak, dtype=float)
    if np.any(~np.isfinite(peak)) or np.any(peak <= 0):
        raise CompressionError("a peak voltage is missing or not positive")
    return 10 * np.log10(peak ** 2 / (2 * resistance) / 1e-3)


def third_order_intercept(input_dbm, fundamental_dbm, third_dbm):
    """Input intercept of lines of slope 1 and 3 through a two-tone test's fundamental and third-order product.

    Returns the intercept in dBm and the slopes that the points themselves show, which should be near 1 and 3.
    """
    input_dbm, fundamental_dbm, third_dbm = (np.asarray(values, dtype=float) for values in (input_dbm, fundamental_dbm, third_dbm))
    if not input_dbm.shape == fundamental_dbm.shape == third_dbm.shape or input_dbm.size < 2:
        raise CompressionError("levels and products differ in count, or there are fewer than two levels")
    if not all(np.all(np.isfinite(values)) for values in (input_dbm, fundamental_dbm, third_dbm)):
        raise CompressionError("a two-tone product is missing")
    if np.any(np.diff(input_dbm) <= 0):
        raise CompressionError("input levels must rise")
    intercept = float(np.mean(input_dbm + (fundamental_dbm - third_dbm) / 2))
    return intercept, float(np.polyfit(input_dbm, fundamental_dbm, 1)[0]), float(np.polyfit(input_dbm, third_dbm, 1)[0])
