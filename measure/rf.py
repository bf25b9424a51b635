import numpy as np
import skrf


class OrientationError(ValueError):
    pass


def reflection(impedance, reference=50.0):
    impedance = np.asarray(impedance, dtype=complex)
    return (impedance - reference) / (impedance + reference)


def network(frequency_hz, s11, s21, s12, s22, reference=50.0):
    """A two-port with port 1 at the input and port 2 at the output."""
    frequency = skrf.Frequency.from_f(np.asarray(frequency_hz, dtype=float), unit="hz")
    s = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)
    return skrf.Network(frequency=frequency, s=s, z0=reference)


def check_forward(two_port, band=None):
    """An amplifier's forward gain must exceed its reverse gain in its band, so swapped ports are caught."""
    s = two_port.s
    keep = np.ones(len(two_port.f), dtype=bool) if band is None else (two_port.f >= band[0]) & (two_port.f <= band[1])
    if not keep.any():
        raise OrientationError("no point of the network lies in the band")
    forward, reverse = np.abs(s[keep, 1, 0]), np.abs(s[keep, 0, 1])
    if np.any(forward <= reverse):
        raise OrientationError("reverse gain is not below forward gain: ports are swapped or the amplifier is dead")


def mu(two_port):
    """Edwards-Sinsky stability factor seen from port 1."""
    s = two_port.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
