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


def check_forward(two_port, band, margin_db=10.0):
    """An amplifier's forward gain must exceed its reverse gain by margin_db in its band, so swapped ports are caught.

    A passive reciprocal two-port has equal gains in both directions, and the margin keeps it from passing either way round.
    """
    s = two_port.s
    keep = (two_port.f >= band[0]) & (two_port.f <= band[1])
    if not keep.any():
        raise OrientationError("no point of the network lies in the band")
    forward, reverse = np.abs(s[keep, 1, 0]), np.abs(s[keep, 0, 1])
    if np.any(forward <= reverse * 10 ** (margin_db / 20)):
        least = np.min(20 * np.log10(forward / np.maximum(reverse, 1e-300)))
        raise OrientationError(
            f"forward gain exceeds reverse gain by only {least:.2f} dB in the band, under {margin_db} dB: "
            "ports are swapped, or the two-port is passive or dead"
        )


def mu(two_port):
    """Edwards-Sinsky stability factor seen from port 1."""
    s = two_port.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
