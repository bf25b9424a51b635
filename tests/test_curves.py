import shutil
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

from benches import curves
from measure import compression, rawfile

CASES = Path(__file__).parent / "cases"
LEVELS_DBM = [-40, -32, -28, -26, -24, -22, -19, -16]


# deck derivation

def test_edits_keep_indentation_and_includes_follow_the_deck(tmp_path):
    source, target = tmp_path / "benches" / "ac.sp", tmp_path / "build" / "curves" / "decks" / "curve_ac.sp"
    text = "title\n.include harness.sp\n.include /opt/models.spice\n.control\n  run\n.endc\n"
    derived = curves.derive(text, [curves.after("run", "write a.raw gain")], source, target)
    assert derived.splitlines() == ["title", ".include ../../../benches/harness.sp", ".include /opt/models.spice",
                                    ".control", "  run", "  write a.raw gain", ".endc"]


@pytest.mark.parametrize("text", ["title\n.tran 1n 1u\n", "title\n.ac lin 3 1 2\n.ac lin 3 1 2\n"])
def test_an_edit_needs_exactly_one_line(tmp_path, text):
    with pytest.raises(curves.CurveError):
        curves.derive(text, [(".ac lin 3 1 2", [".ac lin 9 1 5"])], tmp_path / "a.sp", tmp_path / "b.sp")


@pytest.mark.parametrize("name", sorted(curves.DECKS))
def test_every_bench_deck_takes_its_edits(tmp_path, name):
    deck, edits = curves.DECKS[name]
    source = curves.ROOT / "benches" / deck
    derived = curves.derive(source.read_text(), edits, source, tmp_path / f"{name}.sp")
    assert f"write {name}.raw" in derived


def test_noise_deck_steps_back_to_the_spectrum(tmp_path):
    deck, edits = curves.DECKS["curve_noise"]
    source = curves.ROOT / "benches" / deck
    lines = [line.strip() for line in curves.derive(source.read_text(), edits, source, tmp_path / "n.sp").splitlines()]
    sweep = lines.index("noise v(out) vrf lin 51 2.2e9 2.7e9")
    assert lines[sweep + 1] == "setplot previous"
    assert lines.index("write curve_noise.raw nf") > lines.index("let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))")


# output reference and small-signal line

def test_output_reference_is_peak_power_into_50_ohm():
    assert curves.output_dbm(1.0) == pytest.approx(10.0)
    assert curves.output_dbm(0.5) == pytest.approx(10.0 - 6.0206, abs=1e-4)


def test_small_signal_line_of_a_20_db_amplifier():
    peaks = 10 * compression.available_dbm_to_emf(LEVELS_DBM) / 2
    gain = compression.small_signal_gain(LEVELS_DBM, peaks)
    assert curves.small_signal_dbm(-40, gain) == pytest.approx(-20.0, abs=1e-9)
    assert np.allclose(curves.output_dbm(peaks), np.array(LEVELS_DBM) + 20.0)


def test_small_signal_gain_extrapolates_past_compression():
    # a cubic gives a gain ratio of 1 - k P, so the two lowest levels extrapolate to the true small-signal gain
    power = 10 ** (np.array(LEVELS_DBM) / 10)
    peaks = 3.0 * np.sqrt(power) * (1 - 20.0 * power)
    assert compression.small_signal_gain(LEVELS_DBM, peaks) == pytest.approx(3.0, rel=1e-9)


# model curves

def test_model_gain_table_reads_back():
    table = curves.read_table(CASES / "model" / "tt_gain.csv", ["frequency_hz", "gain_db", "s11_db"])
    assert list(table["frequency_hz"]) == [1e9, 2e9, 2.44e9, 3e9, 5e9]
    assert list(table["gain_db"]) == [14.1, 19.8, 20.7, 15.9, 0.8]
    assert table["s11_db"][2] == -18.2


@pytest.mark.parametrize("text", [
    "frequency_hz,gain_db,s11_db\n1e9,14.1,-0.4\n2e9,abc,-3.5\n",
    "frequency_hz,gain_db\n1e9,14.1\n2e9,19.8\n",
    "frequency_hz,gain_db,s11_db\n1e9,14.1,-0.4\n2e9,19.8\n",
    "frequency_hz,gain_db,s11_db\n2e9,14.1,-0.4\n1e9,19.8,-3.5\n",
    "frequency_hz,gain_db,s11_db\n1e9,14.1,-0.4\n2e9,nan,-3.5\n",
    "frequency_hz,gain_db,s11_db\n1e9,14.1,-0.4\n",
    "",
])
def test_garbled_model_table_fails(tmp_path, text):
    path = tmp_path / "tt_gain.csv"
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.read_table(path, ["frequency_hz", "gain_db", "s11_db"])


def model_folder(tmp_path, corners):
    for corner in corners:
        for kind in ("gain", "compression"):
            shutil.copy(CASES / "model" / f"tt_{kind}.csv", tmp_path / f"{corner}_{kind}.csv")
    return tmp_path


def test_model_needs_every_corner(tmp_path):
    assert set(curves.model_curves(model_folder(tmp_path, curves.CORNERS))) == set(curves.CORNERS)
    (tmp_path / "ss_cold_compression.csv").unlink()
    with pytest.raises(curves.CurveError, match="ss_cold_compression.csv is missing"):
        curves.model_curves(tmp_path)


def ac_plot(offset):
    frequency = np.linspace(1e9, 5e9, 9)
    return rawfile.Plot("AC Analysis", {"frequency": frequency + 0j, "gain": 20 - offset + 0j * frequency,
                                        "s11": -10 - offset + 0j * frequency})


@pytest.fixture
def drawn(monkeypatch, tmp_path):
    """Figures handed to finish, in place of the PNG files."""
    shapes = []
    monkeypatch.setattr(curves, "finish", lambda shape, name: shapes.append(shape) or tmp_path / name)
    return shapes


def lines_by_label(axis):
    return {line.get_label(): line for line in axis.get_lines()}


def test_gain_plot_overlays_the_model(monkeypatch, tmp_path, drawn):
    monkeypatch.setattr(curves, "curve", lambda bench, corner, analysis: ac_plot(curves.CORNERS.index(corner)))
    rows = {"gain": {"min": 12}, "s11": {"max": -8}}
    model = curves.model_curves(model_folder(tmp_path, curves.CORNERS))
    curves.gain_plot(rows, "run", model, " model")
    top, bottom = drawn[0].axes
    lines = lines_by_label(top)
    assert list(lines["model tt"].get_ydata()) == [14.1, 19.8, 20.7, 15.9, 0.8]
    assert list(lines["model tt"].get_xdata()) == [1.0, 2.0, 2.44, 3.0, 5.0]
    assert np.allclose(lines["ss_hot"].get_ydata(), 19.0)
    assert [line.get_ydata()[2] for line in bottom.get_lines() if line.get_linestyle() == ":"] == [-18.2] * 4


def test_compression_plot_overlays_the_model_and_checks_the_bench(monkeypatch, tmp_path, drawn):
    levels = np.array(LEVELS_DBM, dtype=float)
    peaks = 10 * compression.available_dbm_to_emf(levels) / 2 * (1 - 5 * 10 ** (levels / 10))
    p1db = compression.input_p1db(levels, peaks)
    monkeypatch.setattr(curves, "compression_curve", lambda folder: (levels, curves.output_dbm(peaks),
                                                                     compression.small_signal_gain(levels, peaks), p1db))
    rows = {"p1db": {"min": -28}}
    model = curves.model_curves(model_folder(tmp_path, curves.CORNERS))
    log = {("compression", corner): {"p1db_dbm": round(p1db, 3)} for corner in curves.CORNERS}
    curves.compression_plot(rows, "run", model, " model", log)
    lines = lines_by_label(drawn[0].axes[0])
    assert list(lines["model ff_cold"].get_ydata()) == [-19.3, -11.3, -7.4, -5.5, -3.6, -1.8, 0.8, 3.2]

    log[("compression", "ss_cold")]["p1db_dbm"] = round(p1db, 3) + 0.1
    with pytest.raises(curves.CurveError, match="ss_cold"):
        curves.compression_plot(rows, "run", None, "", log)


def test_figure_is_small(monkeypatch, tmp_path):
    monkeypatch.setattr(curves, "DOC", tmp_path)
    monkeypatch.setattr(curves, "curve", lambda bench, corner, analysis: ac_plot(0))
    path = curves.gain_plot({"gain": {"min": 12}, "s11": {"max": -8}}, "run", None, "")
    assert image.imread(path).shape[:2] == (400, 640)
    assert path.stat().st_size < 100_000


# mismatch record

def test_replica_errors_read_back_in_sample_order():
    errors = curves.replica_errors(CASES / "mismatch_values.csv", ["tt", "ss_cold"], 3)
    assert list(errors["tt"]) == [1.5, -4.5, 0.25]
    assert list(errors["ss_cold"]) == [6.0, 3.0, -12.0]


def test_missing_mismatch_record_names_make_mismatch(tmp_path):
    with pytest.raises(curves.CurveError, match="make mismatch"):
        curves.replica_errors(tmp_path / "values.csv", ["tt"], 3)


def test_short_mismatch_record_fails():
    with pytest.raises(curves.CurveError, match="3 atest_mismatch samples at tt, 4 expected"):
        curves.replica_errors(CASES / "mismatch_values.csv", ["tt", "ss_cold"], 4)


@pytest.mark.parametrize("line", ["atest_mismatch,tt sample 1,x1.5,%,schematic", "atest_mismatch,tt sample 1,1.5,%,schematic",
                                  "atest_mismatch,tt,1.5,%,schematic"])
def test_garbled_or_repeated_sample_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "mismatch_values.csv").read_text() + line + "\n")
    with pytest.raises(curves.CurveError):
        curves.replica_errors(path, ["tt", "ss_cold"], 3)


PAGE = """Mismatch
========

It holds the statistics, run on commit 136efde, outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Samples
     - Mean
   * - testbus.replica_error_pct (%)
     - tt
     - 3 of 3
     - -0.9167
   * - testbus.replica_error_pct (%)
     - ss_cold
     - 3 of 3
     - -1
"""


def test_mismatch_page_names_its_run_when_its_means_agree():
    errors = curves.replica_errors(CASES / "mismatch_values.csv", ["tt", "ss_cold"], 3)
    assert curves.stated_run(PAGE, errors) == "136efde"
    with pytest.raises(curves.CurveError, match="ss_cold"):
        curves.stated_run(PAGE.replace("     - -1\n", "     - -1.5\n"), errors)
    with pytest.raises(curves.CurveError, match="names no run"):
        curves.stated_run(PAGE.replace("run on commit", "made at"), errors)


# run records

def test_view_splits_extracted_from_schematic_cells():
    text = "* The cells of bench ac\n* rail_filter, extracted by Magic\n.subckt rail_filter VDD VDDF VSS\n.ends\n* bias_ref\n"
    assert curves.view(text) == (("rail_filter",), ("bias_ref",))
    with pytest.raises(curves.CurveError):
        curves.view("* The cells of bench ac\n")


def test_view_words():
    note = curves.view_note(("lna_core", "rail_filter"), ("bias_ref",))
    assert note == "lna_core, rail_filter extracted, other cells schematic"
    assert curves.view_sentence(("lna_core",), ("bias_ref", "detector")) == (
        "lna_core was simulated from its extracted layout, and bias_ref and detector from their schematics.")
    assert curves.view_sentence((), ("bias_ref",)) == "Every cell was simulated from its schematic."


def test_kit_cells_are_named_as_one_group():
    extracted = ("lna_core", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nor2b_1")
    assert curves.view_note(extracted, ("bias_ref",)) == "lna_core, the decoder's kit cells extracted, other cells schematic"
    assert curves.view_sentence(extracted, ("bias_ref",)).startswith(
        "lna_core and the decoder's kit cells were simulated from their extracted layouts, and bias_ref")


def test_printed_figures_skip_failures():
    log = "\n".join([
        "compression tt: out_peak_mv_minus_40_dbm=33.879, p1db_dbm=-18.727",
        "curve_noise tt: ngspice: Error during 'write': no writable vector found.; see run.log",
        "row gain, met on the schematic: 20.67384 dB (at least 12) at tt",
    ])
    assert curves.printed(log) == {("compression", "tt"): {"out_peak_mv_minus_40_dbm": 33.879, "p1db_dbm": -18.727}}
