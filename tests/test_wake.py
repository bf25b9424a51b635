import numpy as np
import pytest

from benches import wake_post
from measure import rawfile

FREQUENCY = 2.44e9
EMF_PEAK = 6.325e-3
SETTLED_GAIN_DB = 20.0
SETTLED_DROP = 0.2
VDDF = 1.8


def step(ready_us, before, after):
    """A value per window that changes from before to after at ready_us after EN's edge."""
    after_edge = (wake_post.window_ends() - wake_post.EN_RISE) * 1e6
    return np.where(after_edge >= ready_us - 1e-9, after, before)


def record(gains_db, drops, shares=None):
    """Vectors of a wake record: a 12-period tone in each window and a flat bias between them."""
    shares = np.zeros(wake_post.WINDOWS) if shares is None else shares
    times, emf, out, kick = [], [], [], []
    previous = 0.0
    for end, gain_db, drop, share in zip(wake_post.window_ends(), gains_db, drops, shares):
        gap = np.linspace(previous, end - 12 / FREQUENCY, 5, endpoint=False)[1:]
        tone = end - 12 / FREQUENCY + np.arange(12 * 32 + 1) / (32 * FREQUENCY)
        source = np.concatenate([np.zeros(gap.size), EMF_PEAK * np.sin(2 * np.pi * FREQUENCY * (tone - tone[0]))])
        times.append(np.concatenate([gap, tone]))
        emf.append(source)
        out.append(VDDF - drop + 10 ** (gain_db / 20) * source / 2)
        kick.append(np.full(source.size, 0.5 * share))
        previous = end
    time = np.concatenate(times)
    return rawfile.Plot("Transient Analysis", {
        "time": time, "v(out)": np.concatenate(out), "v(emf)": np.concatenate(emf),
        "v(xdut.vddf)": np.full(time.size, VDDF), "v(xdut.xref.kick_source)": np.concatenate(kick),
        "v(xdut.xref.ref_source)": np.full(time.size, 0.5)})


def figures_of(plot):
    return wake_post.wake_figures(*wake_post.readings(plot))


def settled_record(gain_ready_us, current_ready_us):
    return record(step(gain_ready_us, SETTLED_GAIN_DB - 3, SETTLED_GAIN_DB),
                  step(current_ready_us, 0.5 * SETTLED_DROP, SETTLED_DROP))


def write_raw(path, plot):
    """A binary ngspice raw file of one transient plot."""
    names = list(plot)
    header = ["Title: wake record", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {plot['time'].size}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    values = np.column_stack([plot[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode() + values.tobytes())


# ready times

def test_known_answer():
    figures = figures_of(settled_record(0.8, 0.45))
    assert figures["gain_ready_us"] == pytest.approx(0.8)
    assert figures["current_ready_us"] == pytest.approx(0.45)
    assert figures["ready_us"] == pytest.approx(0.8)
    assert figures["settled_gain_db"] == pytest.approx(SETTLED_GAIN_DB, abs=1e-3)
    assert figures["settled_drop_v"] == pytest.approx(SETTLED_DROP, abs=1e-6)
    assert figures["window_0750ns_gain_db"] == pytest.approx(SETTLED_GAIN_DB - 3, abs=1e-3)


@pytest.mark.parametrize("gain_ready, current_ready", [(0.6, 1.2), (1.2, 0.6)], ids=["current_later", "gain_later"])
def test_the_later_of_the_two_is_ready(gain_ready, current_ready):
    figures = figures_of(settled_record(gain_ready, current_ready))
    assert figures["gain_ready_us"] == pytest.approx(gain_ready)
    assert figures["current_ready_us"] == pytest.approx(current_ready)
    assert figures["ready_us"] == pytest.approx(max(gain_ready, current_ready))


@pytest.mark.parametrize("offset", [0.25, -0.25], ids=["gain_high", "gain_low"])
def test_a_gain_off_by_more_than_its_band_on_either_side_counts(offset):
    figures = figures_of(record(step(1.0, SETTLED_GAIN_DB + offset, SETTLED_GAIN_DB), step(0.3, 0, SETTLED_DROP)))
    assert figures["gain_ready_us"] == pytest.approx(1.0)
    assert figures["ready_us"] == pytest.approx(1.0)


@pytest.mark.parametrize("ratio", [1.06, 0.94], ids=["current_high", "current_low"])
def test_a_current_off_by_more_than_its_band_on_either_side_counts(ratio):
    figures = figures_of(record(step(0.3, 0, SETTLED_GAIN_DB), step(0.9, ratio * SETTLED_DROP, SETTLED_DROP)))
    assert figures["current_ready_us"] == pytest.approx(0.9)
    assert figures["ready_us"] == pytest.approx(0.9)


def test_values_inside_their_bands_are_ready():
    figures = figures_of(record(step(0.5, SETTLED_GAIN_DB - 0.15, SETTLED_GAIN_DB), step(0.5, 1.04 * SETTLED_DROP, SETTLED_DROP)))
    assert figures["ready_us"] == pytest.approx(0.0)


def test_a_gain_that_leaves_its_band_again_counts_from_its_last_exit():
    gains = step(0.4, SETTLED_GAIN_DB - 3, SETTLED_GAIN_DB)
    gains[13] = SETTLED_GAIN_DB - 0.5
    figures = figures_of(record(gains, step(0.3, 0, SETTLED_DROP)))
    assert figures["gain_ready_us"] == pytest.approx(0.7)


def test_a_creeping_gain_is_ready_where_it_enters_its_band():
    # 0.015 dB a window, so the gain comes within 0.2 dB 13 windows before the settled one
    gains = SETTLED_GAIN_DB - 0.015 * np.arange(wake_post.WINDOWS)[::-1]
    figures = figures_of(record(gains, step(0.3, 0, SETTLED_DROP)))
    assert figures["gain_ready_us"] == pytest.approx(1.55)


def test_a_gain_that_never_settles_fails():
    gains = SETTLED_GAIN_DB - 0.3 * (np.arange(wake_post.WINDOWS) < wake_post.WINDOWS - 1)
    figures = figures_of(record(gains, step(0.3, 0, SETTLED_DROP)))
    assert figures["gain_ready_us"] == wake_post.FAILING_US
    assert figures["ready_us"] == wake_post.FAILING_US
    assert figures["current_ready_us"] == pytest.approx(0.3)


def test_a_current_that_never_settles_fails():
    figures = figures_of(record(step(0.3, 0, SETTLED_GAIN_DB), step(2.2, 0.9 * SETTLED_DROP, SETTLED_DROP)))
    assert figures["current_ready_us"] == wake_post.FAILING_US
    assert figures["ready_us"] == wake_post.FAILING_US


def test_a_dead_reference_or_a_running_leg_fails():
    dead = figures_of(record(step(0.3, 0, SETTLED_GAIN_DB), step(0.3, 0, 0.05)))
    assert dead["ready_us"] == dead["current_ready_us"] == dead["gain_ready_us"] == wake_post.FAILING_US
    running = figures_of(record(step(0.3, 0, SETTLED_GAIN_DB), step(0.3, 0, SETTLED_DROP), np.full(wake_post.WINDOWS, 0.02)))
    assert running["leg_share_pct"] == pytest.approx(2.0)
    assert running["ready_us"] == wake_post.FAILING_US


def test_times_are_printed_last():
    assert list(figures_of(settled_record(0.8, 0.45)))[-3:] == ["current_ready_us", "gain_ready_us", "ready_us"]


# the raw file

def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    try:
        wake_post.main()
        code = 0
    except SystemExit as stop:
        code = stop.code
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


def test_a_whole_raw_file_prints_its_times(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "wake.raw", settled_record(0.8, 0.45))
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["ready_us"] == pytest.approx(0.8)
    assert printed["current_ready_us"] == pytest.approx(0.45)


def test_a_missing_raw_file_fails(tmp_path, monkeypatch, capsys):
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code
    assert printed == {name: wake_post.FAILING_US for name in wake_post.TIMES}


def test_a_truncated_raw_file_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "whole.raw", settled_record(0.8, 0.45))
    data = (tmp_path / "whole.raw").read_bytes()
    (tmp_path / "wake.raw").write_bytes(data[:-1000])
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code
    assert printed["ready_us"] == wake_post.FAILING_US


def test_a_record_that_stops_before_the_settled_window_fails(tmp_path, monkeypatch, capsys):
    plot = settled_record(0.8, 0.45)
    early = plot["time"] < wake_post.window_ends()[-1] - 1e-9
    write_raw(tmp_path / "wake.raw", rawfile.Plot(plot.name, {name: vector[early] for name, vector in plot.items()}))
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code
    assert printed["ready_us"] == wake_post.FAILING_US


def test_a_raw_file_without_a_vector_fails(tmp_path, monkeypatch, capsys):
    plot = settled_record(0.8, 0.45)
    del plot["v(xdut.vddf)"]
    write_raw(tmp_path / "wake.raw", plot)
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code
    assert printed["ready_us"] == wake_post.FAILING_US
