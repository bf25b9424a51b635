import numpy as np
from scipy import optimize


class CompressionError(ValueError):
    pass


def available_dbm_to_emf(power_dbm, resistance=50.0):
    """Peak EMF of a source that delivers power_dbm into a matched load."""
    return 2 * np.sqrt(2 * resistance * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def fundamental(time, signal, frequency, periods):
    """Peak amplitude at frequency over the last whole periods of a sampled waveform."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise CompressionError("time and signal differ in length or are empty")
    if np.any(np.diff(time) <= 0):
        raise CompressionError("time is not increasing")
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise CompressionError(f"the record is shorter than {periods} periods")
    samples = 64 * periods
    grid = np.linspace(start, time[-1], samples, endpoint=False)
    values = np.interp(grid, time, signal)
    phase = np.exp(-2j * np.pi * frequency * grid)
    return 2 * abs(np.mean(values * phase))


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


def small_signal_gain(input_dbm, output_peak):
    """Output peak per square root of available milliwatt, extrapolated to zero input from the two lowest levels.

    The lowest level itself is already a little compressed. For a cubic the gain ratio is 1 - k P, so the
    extrapolation is exact there.
    """
    input_dbm, output_peak = _levels(input_dbm, output_peak)
    power = 10 ** (input_dbm / 10)
    gain = output_peak / np.sqrt(power)
    return float((gain[0] * power[1] - gain[1] * power[0]) / (power[1] - power[0]))


def input_p1db(input_dbm, output_peak):
    """Input power at which gain falls 1 dB below its small-signal value.

    The small-signal gain is that of small_signal_gain. For a cubic the interpolation of k between the
    bracketing levels is exact too.
    """
    input_dbm, output_peak = _levels(input_dbm, output_peak)
    power = 10 ** (input_dbm / 10)
    gain = output_peak / np.sqrt(power)
    small_signal = small_signal_gain(input_dbm, output_peak)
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
