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


def input_p1db(input_dbm, output_peak, reference_levels=1):
    """Input power at which gain falls 1 dB below its small-signal value, taken at the lowest levels."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_peak = np.asarray(output_peak, dtype=float)
    if input_dbm.shape != output_peak.shape or input_dbm.size < reference_levels + 2:
        raise CompressionError("levels and outputs differ in count, or there are too few levels")
    if np.any(np.diff(input_dbm) <= 0):
        raise CompressionError("input levels must rise")
    if np.any(~np.isfinite(output_peak)) or np.any(output_peak <= 0):
        raise CompressionError("an output amplitude is missing or not positive")
    gain = 20 * np.log10(output_peak) - input_dbm
    small_signal = np.mean(gain[:reference_levels])
    drop = small_signal - gain
    beyond = np.nonzero(drop >= 1)[0]
    if beyond.size == 0:
        return None
    index = beyond[0]
    if index < reference_levels:
        raise CompressionError("gain is already compressed at the reference levels")
    # gain / small-signal gain = 1 - k P for a cubic, so k is interpolated between the bracketing levels
    target = 1 - 10 ** (-1 / 20)
    power = 10 ** (input_dbm[index - 1:index + 1] / 10)
    k = (1 - 10 ** (-drop[index - 1:index + 1] / 20)) / power

    def excess(level_dbm):
        share = (level_dbm - input_dbm[index - 1]) / (input_dbm[index] - input_dbm[index - 1])
        return (k[0] + share * (k[1] - k[0])) * 10 ** (level_dbm / 10) - target

    return float(optimize.brentq(excess, input_dbm[index - 1], input_dbm[index], xtol=1e-6))
