from dataclasses import replace

import numpy as np
import pytest

from measure import compression, fitting

BAND = np.linspace(2.4e9, 2.4835e9, 35)
OMEGA = 2 * np.pi * BAND
LEVELS_DBM = [-40, -32, -28, -26, -24, -22, -19, -16]

# near the model fitted to the extracted core at tt
CORE = fitting.Core(iq=0.8452e-3, gm=9.3e-3, a2=24.2e-3, a3=-42.2e-3, vedge=0.616, vknee=0.1, rout=244.4,
                    gout=63.2e-6, vout0=1.3862, load_capacitance=128.8e-15, rail=1.5928)
GATE_PER_EMF = 2.744


# input and output networks

def test_series_rc_is_recovered():
    resistance, capacitance = fitting.series_rc(BAND, 8.07 + 1 / (1j * OMEGA * 256e-15))
    assert resistance == pytest.approx(8.07, rel=1e-9)
    assert capacitance == pytest.approx(256e-15, rel=1e-9)


def test_series_rc_tells_a_doubled_capacitance():
    _, capacitance = fitting.series_rc(BAND, 8.07 + 1 / (1j * OMEGA * 512e-15))
    assert capacitance == pytest.approx(512e-15, rel=1e-9)


def test_inductive_input_is_no_series_rc():
    with pytest.raises(fitting.FitError):
        fitting.series_rc(BAND, 8.07 + 1j * OMEGA * 16.6e-9)


def test_series_rc_rejects_a_resonance_it_cannot_follow():
    with pytest.raises(fitting.FitError):
        fitting.series_rc(BAND, 8.07 + 1 / (1j * OMEGA * 256e-15) + 1j * OMEGA * 16.6e-9)


def test_series_rc_rejects_missing_or_unmatched_values():
    impedance = 8.07 + 1 / (1j * OMEGA * 256e-15)
    with pytest.raises(fitting.FitError):
        fitting.series_rc(BAND[:-1], impedance)
    impedance[4] = np.nan
    with pytest.raises(fitting.FitError):
        fitting.series_rc(BAND, impedance)


def test_shunt_rc_is_recovered():
    conductance, capacitance = fitting.shunt_rc(BAND, 1 / 244.4 + 1j * OMEGA * 83e-15)
    assert conductance == pytest.approx(1 / 244.4, rel=1e-9)
    assert capacitance == pytest.approx(83e-15, rel=1e-9)


def test_negative_output_capacitance_fails():
    with pytest.raises(fitting.FitError):
        fitting.shunt_rc(BAND, 1 / 244.4 - 1j * OMEGA * 83e-15)


@pytest.mark.parametrize("gm", [9.3e-3, 18.6e-3])
def test_transconductance_is_recovered(gm):
    load = 1 / 244.4 + 1j * OMEGA * 129e-15
    gain = -gm / ((1 + 1j * OMEGA * 8.07 * 256e-15) * load)
    assert fitting.transconductance(BAND, gain, 8.07, 256e-15, load) == pytest.approx(gm, rel=1e-9)


def test_rail_capacitance_is_recovered():
    frequency = np.geomspace(1e8, 2e8, 9)
    omega = 2 * np.pi * frequency
    load = 1 / (244.4 + 1 / (63e-6 + 1j * omega * 129e-15))
    ratio = 1 / (1 + 244.0 * (1j * omega * 132e-12 + load))
    assert fitting.rail_capacitance(frequency, ratio, 244.0, load) == pytest.approx(132e-12, rel=1e-9)


def ripple(conductance, ground, capacitance, mixer_capacitance):
    frequency = np.geomspace(1e8, 2e8, 9)
    omega = 2 * np.pi * frequency
    rail = 0.05 / (1 + 1j * omega * 30e-9)
    out = (conductance - ground) * rail / (conductance + 1j * omega * (capacitance + mixer_capacitance))
    return frequency, rail, out, 1j * omega * mixer_capacitance * out


@pytest.mark.parametrize("ground", [63e-6, 126e-6])
def test_output_conductance_to_ground_is_recovered(ground):
    frequency, rail, out, mixer = ripple(1 / 240.6, ground, 83e-15, 46e-15)
    assert fitting.output_conductance(frequency, rail, out, mixer, 1 / 240.6, 83e-15) == pytest.approx(ground, rel=1e-9)


def test_output_conductance_above_the_whole_fails():
    frequency, rail, out, mixer = ripple(1 / 240.6, 63e-6, 83e-15, 46e-15)
    with pytest.raises(fitting.FitError):
        fitting.output_conductance(frequency, rail, out, mixer, 30e-6, 83e-15)


# input noise

def test_input_noise_fills_the_gap_between_noise_figures():
    density = fitting.input_noise_density(4.0, 3.0)
    reference = 4 * fitting.BOLTZMANN * 290 * 50
    assert density ** 2 == pytest.approx(reference * (10 ** 0.4 - 10 ** 0.3), rel=1e-12)
    assert fitting.input_noise_density(3.0, 3.0) == 0.0


def test_a_model_noisier_than_the_core_fails():
    assert fitting.input_noise_density(3.98, 4.0) == 0.0
    with pytest.raises(fitting.FitError):
        fitting.input_noise_density(3.9, 4.0)
    with pytest.raises(fitting.FitError):
        fitting.input_noise_density(float("nan"), 4.0)


# transconductance polynomial

def test_input_range_ends_at_the_turning_points():
    low, high = fitting.input_range(9.3e-3, 24.2e-3, -42.2e-3)
    assert low < 0 < high
    for point in (low, high):
        assert 9.3e-3 + 2 * 24.2e-3 * point + 3 * -42.2e-3 * point ** 2 == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("a2, a3", [(0.0, 0.0), (1e-3, 1e-3)])
def test_rising_polynomial_is_not_held(a2, a3):
    assert fitting.input_range(9.3e-3, a2, a3) == (-10.0, 10.0)


def test_quadratic_is_held_below_its_minimum():
    low, high = fitting.input_range(10e-3, 20e-3, 0.0)
    assert low == pytest.approx(-0.25) and high == 10.0


def test_sink_is_held_past_the_turning_point():
    high = CORE.input_range()[1]
    beyond, _ = fitting.sink(CORE, np.array([high, high + 0.2]), np.array([1.3, 1.3]))
    assert beyond[0] == pytest.approx(beyond[1], rel=1e-12)


def test_triode_law_below_the_edge():
    current, slope = fitting.sink(replace(CORE, a2=0.0, a3=0.0), np.zeros(3), np.array([1.3, CORE.vedge - 0.05, 0.3]))
    assert current[0] == pytest.approx(CORE.iq, rel=1e-6) and slope[0] == 0
    # half the fall from the edge leaves three quarters of the current
    assert current[1] == pytest.approx(0.75 * CORE.iq, rel=1e-3)
    assert current[2] < 1e-3 * CORE.iq


# compression simulation

def test_small_tone_sees_the_output_pole():
    linear = replace(CORE, a2=0.0, a3=0.0)
    amplitude = 1e-4
    peak, mean = fitting.steady_state(linear, [amplitude], 2.44e9)
    admittance = 1 / linear.rout + linear.gout + 2j * np.pi * 2.44e9 * linear.load_capacitance
    assert peak[0] == pytest.approx(linear.gm * amplitude / abs(admittance), rel=1e-3)
    assert mean[0] == pytest.approx(linear.out, abs=1e-9)


def test_square_term_shifts_out_by_its_rectified_current():
    square = replace(CORE, a3=0.0)
    amplitude = 0.02
    _, mean = fitting.steady_state(square, [amplitude], 2.44e9)
    parallel = 1 / (1 / square.rout + square.gout)
    assert mean[0] - square.out == pytest.approx(-square.a2 * amplitude ** 2 / 2 * parallel, rel=1e-3)


def test_drop_is_zero_for_a_line_and_exact_for_a_cubic():
    power = 10 ** (np.array(LEVELS_DBM) / 10)
    assert np.allclose(fitting.small_signal_drop_db(LEVELS_DBM, 3.0 * np.sqrt(power)), 0, atol=1e-12)
    drop = fitting.small_signal_drop_db(LEVELS_DBM, 3.0 * np.sqrt(power) * (1 - 5 * power))
    assert np.allclose(drop, -20 * np.log10(1 - 5 * power), atol=1e-9)


def synthetic(core):
    amplitudes = GATE_PER_EMF * compression.available_dbm_to_emf(LEVELS_DBM)
    peaks, means = fitting.steady_state(core, amplitudes, 2.44e9)
    return peaks, means - core.out


def test_known_cubic_and_limit_are_recovered():
    peaks, shifts = synthetic(CORE)
    start = replace(CORE, a2=0.0, a3=0.0, vedge=0.0)
    found, residuals = fitting.fit_compression(start, LEVELS_DBM, GATE_PER_EMF, 2.44e9, peaks, shifts)
    assert found.a2 == pytest.approx(CORE.a2, rel=0.01)
    assert found.a3 == pytest.approx(CORE.a3, rel=0.02)
    assert found.vedge == pytest.approx(CORE.vedge, abs=0.01)
    assert np.max(np.abs(residuals)) < 1e-3


def test_correction_moves_the_fit():
    # a full simulation that adds 10 mV of shift at every level leaves less for the square term
    peaks, shifts = synthetic(CORE)
    correction = (np.zeros(8), np.full(8, -0.01))
    found, _ = fitting.fit_compression(CORE, LEVELS_DBM, GATE_PER_EMF, 2.44e9, peaks, shifts, correction)
    assert found.a2 < CORE.a2


def test_compression_fit_rejects_missing_outputs():
    peaks, shifts = synthetic(CORE)
    peaks[5] = np.nan
    with pytest.raises(fitting.FitError):
        fitting.fit_compression(CORE, LEVELS_DBM, GATE_PER_EMF, 2.44e9, peaks, shifts)
    with pytest.raises(fitting.FitError):
        fitting.fit_compression(CORE, LEVELS_DBM, GATE_PER_EMF, 2.44e9, peaks[:7], shifts)


def test_drop_rejects_a_dead_level():
    power = 10 ** (np.array(LEVELS_DBM) / 10)
    outputs = 3.0 * np.sqrt(power)
    outputs[2] = 0.0
    with pytest.raises(fitting.FitError):
        fitting.small_signal_drop_db(LEVELS_DBM, outputs)


def test_quiet_out_sits_where_the_output_conductance_draws_nothing():
    level = CORE.rail - CORE.iq * CORE.rout
    assert replace(CORE, vout0=level).out == pytest.approx(level, abs=1e-12)
    # with vout0 0.1 V higher the output conductance sinks less, and OUT rises by a share of that
    shifted = replace(CORE, vout0=level + 0.1).out
    assert shifted - level == pytest.approx(0.1 * CORE.gout * CORE.rout / (1 + CORE.gout * CORE.rout), rel=1e-9)
