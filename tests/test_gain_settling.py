import numpy as np
import pytest

from benches import gain_settling_post as settling
from benches import wake_post
from measure import rawfile

FREQUENCY = 2.44e9
EMF_PEAK = 6.325e-3


def record(gains_db, vb2_dip=0.1, sense_peak=0.3):
    """A gain-settling record: a 12-period tone in each window, VB2 dipping after the edge."""
    times, emf, out = [], [], []
    previous = 0.0
    for end, gain_db in zip(settling.ENDS, gains_db):
        gap = np.linspace(previous, end - 12 / FREQUENCY, 5, endpoint=False)[1:]
        tone = end - 12 / FREQUENCY + np.arange(12 * 32 + 1) / (32 * FREQUENCY)
        source = np.concatenate([np.zeros(gap.size), EMF_PEAK * np.sin(2 * np.pi * FREQUENCY * (tone - tone[0]))])
        times.append(np.concatenate([gap, tone]))
        emf.append(source)
        out.append(1.4 + 10 ** (gain_db / 20) * source / 2)
        previous = end
    time = np.concatenate(times)
    after = time > settling.EDGE
    recovery = after * np.exp(-np.maximum(time - settling.EDGE - 0.1e-6, 0) / 0.2e-6)
    return rawfile.Plot("Transient Analysis", {
        "time": time, "v(out)": np.concatenate(out), "v(emf)": np.concatenate(emf),
        "v(xdut.vddf)": np.full(time.size, 1.6), "v(xdut.xref.kick_source)": np.zeros(time.size),
        "v(xdut.xref.ref_source)": np.full(time.size, 0.5),
        "v(xdut.vb2)": 1.15 - vb2_dip * recovery,
        "v(xdut.xmirror.sense)": 0.25 + (sense_peak - 0.25) * recovery})


def gains(settle_us, before=20.0, after=8.0, tail=1.0):
    """Window gains that step at the edge and creep by tail dB until settle_us."""
    after_edge = (settling.ENDS - settling.EDGE) * 1e6
    gain = np.where(after_edge > 0, after + tail * (after_edge < settle_us - 1e-9), before)
    gain[-1] = after
    return gain


@pytest.mark.parametrize("settle_us", [0.3, 0.8])
def test_settling_time_step_and_droop(settle_us):
    figures = settling.settling(record(gains(settle_us), vb2_dip=0.12, sense_peak=0.31))
    assert figures["settle_us"] == pytest.approx(settle_us)
    assert figures["step_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["vb2_droop_mv"] == pytest.approx(120, rel=0.02)
    assert figures["sense_peak_v"] == pytest.approx(0.31, abs=0.005)


def test_a_gain_inside_the_band_at_once_settles_by_the_first_window():
    assert settling.settling(record(gains(0.5, tail=0.4)))["settle_us"] == pytest.approx(0.1)


def test_a_gain_that_never_settles_fails():
    gain = gains(5.0)
    assert settling.settling(record(gain))["settle_us"] == wake_post.FAILING_US


def test_a_missing_raw_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        settling.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == wake_post.FAILING_US
    assert float(printed["sense_peak_v"]) == settling.FAILING_SENSE_V
