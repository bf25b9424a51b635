import shutil

import numpy as np
import pytest

from measure import compression, figures, rawfile, rf

LEVELS_DBM = [-40, -32, -28, -26, -24, -22, -19, -16]


# reflection of a resistor

def input_reflection(path):
    plot = rawfile.last(path, "AC Analysis")
    impedance = plot["v(port)"] / -plot["i(vsource)"]
    return rf.reflection(impedance)


def test_matched_resistor_reflects_nothing(records):
    assert np.max(np.abs(input_reflection(records / "resistor_50.raw"))) < 1e-9


def test_double_resistor_reflects_a_third(records):
    gamma = input_reflection(records / "resistor_100.raw")
    assert np.allclose(gamma, 1 / 3, atol=1e-9)
    assert np.allclose(20 * np.log10(np.abs(gamma)), -9.542, atol=1e-3)


def test_reflection_sign_follows_the_load():
    assert rf.reflection(25.0) == pytest.approx(-1 / 3)
    assert rf.reflection(100.0) == pytest.approx(1 / 3)


# fundamental and compression

def test_fundamental_of_a_recorded_sine(records):
    plot = rawfile.last(records / "sine_tran.raw", "Transient Analysis")
    assert compression.fundamental(plot["time"], plot["v(out)"], 2.44e9, 10) == pytest.approx(0.010, rel=2e-3)


def test_fundamental_ignores_a_harmonic():
    time = np.linspace(0, 10 / 2.44e9, 2001)
    signal = 0.2 * np.sin(2 * np.pi * 2.44e9 * time) + 0.05 * np.cos(2 * np.pi * 4.88e9 * time) + 0.3
    assert compression.fundamental(time, signal, 2.44e9, 10) == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("offset", [1.386, -0.2])
def test_mean_level_ignores_the_tone(offset):
    time = np.linspace(0, 10 / 2.44e9, 2001)
    signal = offset + 0.4 * np.sin(2 * np.pi * 2.44e9 * time) + 0.1 * np.cos(2 * np.pi * 4.88e9 * time)
    assert compression.mean_level(time, signal, 2.44e9, 4) == pytest.approx(offset, abs=1e-6)


def test_mean_level_reads_only_the_last_periods():
    time = np.linspace(0, 10 / 2.44e9, 2001)
    signal = np.where(time < 5 / 2.44e9, 1.0, 0.5)
    assert compression.mean_level(time, signal, 2.44e9, 4) == pytest.approx(0.5)
    with pytest.raises(compression.CompressionError):
        compression.mean_level(time, signal, 2.44e9, 11)


def test_fundamental_needs_enough_periods():
    time = np.linspace(0, 2 / 2.44e9, 200)
    with pytest.raises(compression.CompressionError):
        compression.fundamental(time, np.sin(2 * np.pi * 2.44e9 * time), 2.44e9, 10)


@pytest.mark.parametrize("output, emf, expected", [(1.0, 0.2, 20.0), (0.2, 1.0, -7.9588)])
def test_gain_refers_to_half_the_emf(output, emf, expected):
    time = np.linspace(0, 20 / 2.44e9, 20 * 64 + 1)
    tone = np.sin(2 * np.pi * 2.44e9 * time)
    assert compression.gain_db(time, output * tone, emf * tone, 2.44e9, 10) == pytest.approx(expected, abs=1e-3)


def test_emf_of_minus_40_dbm():
    assert compression.available_dbm_to_emf(-40) == pytest.approx(2 * np.sqrt(2 * 50 * 1e-7))


def cubic_outputs(gain, cubic, levels_dbm=LEVELS_DBM):
    """Fundamental of y = gain x - cubic x^3 driven by the available voltage of each level."""
    peaks = compression.available_dbm_to_emf(levels_dbm) / 2
    time = np.linspace(0, 20 / 2.44e9, 20 * 64 + 1)
    outputs = []
    for peak in peaks:
        x = peak * np.sin(2 * np.pi * 2.44e9 * time)
        outputs.append(compression.fundamental(time, gain * x - cubic * x ** 3, 2.44e9, 10))
    return np.array(outputs)


def exact_p1db_dbm(gain, cubic, resistance=50.0):
    """1 dB point of y = a1 x - a3 x^3 against a1, at x^2 = (4/3)(1 - 10^(-1/20)) a1/a3, x the available peak."""
    peak_squared = 4 / 3 * (1 - 10 ** (-1 / 20)) * gain / cubic
    return 10 * np.log10(peak_squared / (2 * resistance) / 1e-3)


def test_known_cubic_compression():
    gain, cubic = 10.0, 3650.0
    assert exact_p1db_dbm(gain, cubic) == pytest.approx(-24.01, abs=0.01)
    assert compression.input_p1db(LEVELS_DBM, cubic_outputs(gain, cubic)) == pytest.approx(exact_p1db_dbm(gain, cubic), abs=0.02)


def test_compression_near_the_limit_is_not_read_high():
    # here the -40 dBm level is already 0.06 dB down, which reads the point 0.25 dB high if taken as the reference
    gain, cubic = 10.0, 9150.0
    assert exact_p1db_dbm(gain, cubic) == pytest.approx(-28.00, abs=0.01)
    assert compression.input_p1db(LEVELS_DBM, cubic_outputs(gain, cubic)) == pytest.approx(exact_p1db_dbm(gain, cubic), abs=0.02)


def test_compression_moves_with_the_cubic_term():
    gain, cubic = 10.0, 3650.0
    # four times the cubic term halves the input amplitude at compression
    lower = compression.input_p1db(LEVELS_DBM, cubic_outputs(gain, 4 * cubic))
    assert lower == pytest.approx(exact_p1db_dbm(gain, 4 * cubic), abs=0.02)
    assert exact_p1db_dbm(gain, cubic) - lower == pytest.approx(6.02, abs=0.03)


def test_expansion_then_no_compression_gives_none():
    assert compression.input_p1db(LEVELS_DBM, cubic_outputs(10.0, -1.0)) is None


def test_compression_rejects_a_missing_output():
    outputs = cubic_outputs(10.0, 1.0)
    outputs[3] = np.nan
    with pytest.raises(compression.CompressionError):
        compression.input_p1db(LEVELS_DBM, outputs)


def test_compression_rejects_falling_levels():
    with pytest.raises(compression.CompressionError):
        compression.input_p1db(LEVELS_DBM[::-1], cubic_outputs(10.0, 1.0))


# two-tone intercept

def two_tone(gain, cubic, levels_dbm, frequencies=(2.44e9, 2.445e9), window=200e-9):
    """Fundamental and lower third-order product of y = gain x - cubic x^3 for two tones of available power each."""
    time = np.arange(0, window, 1 / (16 * frequencies[1]))
    time = np.append(time, window)
    third = 2 * frequencies[0] - frequencies[1]
    fundamental, product = [], []
    for peak in compression.available_dbm_to_emf(levels_dbm) / 2:
        x = peak * (np.cos(2 * np.pi * frequencies[0] * time) + np.cos(2 * np.pi * frequencies[1] * time))
        y = gain * x - cubic * x ** 3
        fundamental.append(compression.fundamental(time, y, frequencies[0], round(window * frequencies[0])))
        product.append(compression.fundamental(time, y, third, round(window * third)))
    return compression.power_dbm(fundamental), compression.power_dbm(product)


def test_peak_of_one_volt_is_ten_dbm_into_50_ohm():
    assert compression.power_dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert compression.power_dbm([0.5, 2.0]) == pytest.approx([10 - 6.0206, 10 + 6.0206], abs=1e-4)
    with pytest.raises(compression.CompressionError):
        compression.power_dbm([0.1, 0.0])


def test_intercept_of_a_known_cubic():
    gain, cubic, levels = 10.0, 3650.0, [-60, -55, -50]
    fundamental, third = two_tone(gain, cubic, levels)
    intercept, rise, steep = compression.third_order_intercept(levels, fundamental, third)
    exact = 10 * np.log10(4 * gain / (3 * cubic) / (2 * 50) / 1e-3)
    assert intercept == pytest.approx(exact, abs=0.05)
    assert rise == pytest.approx(1, abs=0.01) and steep == pytest.approx(3, abs=0.01)


def test_intercept_falls_6_db_for_four_times_the_cubic():
    levels = [-60, -55, -50]
    first = compression.third_order_intercept(levels, *two_tone(10.0, 3650.0, levels))[0]
    second = compression.third_order_intercept(levels, *two_tone(10.0, 4 * 3650.0, levels))[0]
    assert first - second == pytest.approx(6.02, abs=0.05)


def test_intercept_needs_rising_levels_and_every_product():
    with pytest.raises(compression.CompressionError):
        compression.third_order_intercept([-30, -40], [0, -10], [-50, -80])
    with pytest.raises(compression.CompressionError):
        compression.third_order_intercept([-40, -30], [-10, float("nan")], [-80, -50])
    with pytest.raises(compression.CompressionError):
        compression.third_order_intercept([-40], [-10], [-80])


# two-port orientation and stability

def amplifier(s21=8.0, s12=0.02, s11=0.2, s22=0.3):
    frequency = np.array([2.40e9, 2.44e9, 2.48e9])
    ones = np.ones(3)
    return rf.network(frequency, s11 * ones, s21 * ones, s12 * ones, s22 * ones)


BAND = (2.4e9, 2.4835e9)


def test_forward_amplifier_passes():
    rf.check_forward(amplifier(), BAND)


def test_swapped_ports_are_caught():
    with pytest.raises(rf.OrientationError):
        rf.check_forward(amplifier(s21=0.02, s12=8.0), BAND)


@pytest.mark.parametrize("forward, reverse", [(0.5, 0.5), (0.5000001, 0.5), (0.5, 0.5000001)])
def test_passive_reciprocal_two_port_fails_in_both_orders(forward, reverse):
    with pytest.raises(rf.OrientationError):
        rf.check_forward(amplifier(s21=forward, s12=reverse, s11=0.1, s22=0.1), BAND)


def test_margin_is_in_decibels():
    rf.check_forward(amplifier(s21=1.0, s12=0.3), BAND, margin_db=10)
    with pytest.raises(rf.OrientationError):
        rf.check_forward(amplifier(s21=1.0, s12=0.33), BAND, margin_db=10)


def test_orientation_needs_a_point_in_the_band():
    with pytest.raises(rf.OrientationError):
        rf.check_forward(amplifier(), (5e9, 6e9))


def test_unilateral_matched_amplifier_is_stable():
    assert rf.mu(amplifier(s12=0.0, s11=0.1, s22=0.1)) == pytest.approx(np.full(3, (1 - 0.01) / (0.1 - 0.01 * 0.1)))


def test_mu_below_one_for_an_oscillating_two_port():
    assert np.all(rf.mu(amplifier(s21=5.0, s12=0.5, s11=0.9, s22=0.9)) < 1)


# raw files that must fail

def test_truncated_raw_file_fails(records, tmp_path):
    data = open(records / "sine_tran.raw", "rb").read()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_truncated_ascii_raw_file_fails(records, tmp_path):
    text = open(records / "resistor_50.raw").read()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_garbled_header_fails(records, tmp_path):
    text = open(records / "resistor_50.raw").read().replace("No. Points: 5", "No. Points: five")
    bad = tmp_path / "bad.raw"
    bad.write_text(text)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)


def test_garbled_value_fails(records, tmp_path):
    text = open(records / "resistor_50.raw").read().replace("-2.000000000000000e-02,", "-2.0000x0000000000e-02,", 1)
    bad = tmp_path / "bad.raw"
    bad.write_text(text)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)


def test_empty_raw_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(empty)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "absent.raw")


def test_two_plots_in_one_file(records, tmp_path):
    both = tmp_path / "both.raw"
    shutil.copy(records / "resistor_50.raw", both)
    with open(both, "a") as handle:
        handle.write(open(records / "resistor_100.raw").read())
    plots = rawfile.read(both)
    assert len(plots) == 2
    assert plots[1]["v(port)"][0] == pytest.approx(2 / 3 * 2)
    assert [plot.name for plot in plots] == ["AC Analysis", "AC Analysis"]


def test_ascii_file_cut_inside_its_last_number_fails(records, tmp_path):
    text = open(records / "resistor_50.raw").read().rstrip("\n")
    assert text.endswith("-2.000000000000000e-02,0.000000000000000e+00")
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:-9])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def binary_pair(records, tmp_path, first_points):
    """Two transient plots in one binary file, the first declaring first_points points."""
    data = open(records / "sine_tran.raw", "rb").read()
    declared = int(data.split(b"No. Points: ")[1].split(b"\n")[0])
    wrong = data.replace(f"No. Points: {declared}\n".encode(), f"No. Points: {first_points(declared)}\n".encode(), 1)
    path = tmp_path / "pair.raw"
    path.write_bytes(wrong + data)
    return path


@pytest.mark.parametrize("first_points", [lambda n: n - 1, lambda n: n + 1], ids=["fewer", "more"])
def test_wrong_point_count_before_another_plot_fails(records, tmp_path, first_points):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(binary_pair(records, tmp_path, first_points))


def test_right_point_counts_read_both_plots(records, tmp_path):
    plots = rawfile.read(binary_pair(records, tmp_path, lambda n: n))
    assert len(plots) == 2
    assert np.array_equal(plots[0]["v(out)"], plots[1]["v(out)"])


def test_file_cut_at_a_plot_boundary_fails_for_the_analysis_expected(records, tmp_path):
    # a transient followed by an AC plot, cut where the AC plot begins
    cut = tmp_path / "cut.raw"
    shutil.copy(records / "sine_tran.raw", cut)
    with pytest.raises(rawfile.RawFileError):
        rawfile.last(cut, "AC Analysis")
    assert rawfile.last(cut, "Transient Analysis")["v(out)"].size > 100


# picking a worst

@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_minimum_in_both_orders(values):
    assert figures.worst(values, "min") == 3.0


@pytest.mark.parametrize("values", [[-9.5, -8.1], [-8.1, -9.5]])
def test_worst_maximum_in_both_orders(values):
    assert figures.worst(values, "max") == -8.1


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        figures.worst([], "min")


def test_worst_with_a_missing_value_fails():
    with pytest.raises(ValueError):
        figures.worst([1.0, float("nan")], "max")


def test_gain_drop_of_a_known_cubic():
    levels = [-40, -32, -28, -26, -24, -22, -19, -16]
    power = 10 ** (np.array(levels) / 10)
    drop = compression.gain_drop_db(levels, 3.0 * np.sqrt(power) * (1 - 5 * power))
    assert np.allclose(drop, -20 * np.log10(1 - 5 * power), atol=1e-9)
    with pytest.raises(compression.CompressionError):
        compression.gain_drop_db(levels[:2], [0.1, 0.2])


def test_drift_of_a_ramp_under_a_tone():
    frequency = 2.44e9
    time = np.arange(0, 100e-9, 1 / (64 * frequency))
    for sign in (1, -1):
        signal = 0.5 + sign * 2e3 * time + 0.1 * np.sin(2 * np.pi * frequency * time)
        assert compression.drift(time, signal, frequency, 20, 40e-9) == pytest.approx(sign * 2e3, rel=1e-3)
    assert compression.drift(time, np.full_like(time, 0.5), frequency, 20, 40e-9) == pytest.approx(0, abs=1e-9)


def test_drift_needs_a_record_longer_than_its_gap():
    frequency = 2.44e9
    time = np.arange(0, 20e-9, 1 / (64 * frequency))
    with pytest.raises(compression.CompressionError):
        compression.drift(time, np.ones_like(time), frequency, 20, 40e-9)
    with pytest.raises(compression.CompressionError):
        compression.drift(time, np.ones_like(time), frequency, 2, 0)
