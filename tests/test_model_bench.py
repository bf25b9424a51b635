import shutil

import numpy as np
import pytest

from benches import model
from measure import compression, rawfile

TRANSISTORS = {"include": [".include header.spice"], "instance": [model.DUT], "vddf": "xdut.vddf"}
FITTED = {"include": [".include header.spice", ".model lna_fit coexist_lna_model"], "instance": ["Nlna rfin out vdd 0 lna_fit"],
          "vddf": "nlna#vddf", "rename": {"xdut.vddf": "nlna#vddf"}}


# decks made from the bench decks

@pytest.mark.parametrize("name", model.BENCHES)
def test_each_bench_deck_takes_the_device_and_the_mixer_probe(name):
    text = model.deck(name, TRANSISTORS, model.probes("xdut.vddf")[name])
    assert "../cells/coexist_lna.spice" not in text
    assert text.count(model.DUT) == 1
    assert text.count("Vmixer_probe out mixer_in dc 0") == 1
    assert text.count("set num_threads=1") == 1


def test_model_deck_has_no_transistor_nets():
    text = model.deck("supply", FITTED, model.probes("nlna#vddf")["supply"])
    assert "xdut" not in text.lower()
    assert "Nlna rfin out vdd 0 lna_fit" in text
    assert "write supply_op.raw v(vdd) v(nlna#vddf) v(out)" in text


def test_ac_deck_measures_the_output_after_its_own_figures():
    lines = model.deck("ac", TRANSISTORS, model.probes("xdut.vddf")["ac"]).splitlines()
    assert lines.index("alter @iout_probe[acmag] = 1") > max(i for i, line in enumerate(lines) if line.startswith("meas ac"))


def test_a_deck_without_the_expected_line_fails():
    with pytest.raises(model.BenchError):
        model.replace_line(["run", "run"], "run", ["run", "write x.raw v(out)"])
    with pytest.raises(model.BenchError):
        model.replace_line(["tran 1n 1u"], "run", [])


# raw files that must fail

def test_missing_core_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.fit_linear(tmp_path)
    with pytest.raises(FileNotFoundError):
        model.compression_levels(tmp_path)


def test_raw_file_of_another_analysis_fails(records, tmp_path):
    shutil.copy(records / "sine_tran.raw", tmp_path / "ac.raw")
    with pytest.raises(rawfile.RawFileError):
        model.fit_linear(tmp_path)


def test_raw_file_without_the_vectors_fails(records, tmp_path):
    shutil.copy(records / "resistor_50.raw", tmp_path / "ac.raw")
    with pytest.raises(model.BenchError):
        model.fit_linear(tmp_path)


def test_truncated_compression_record_fails(records, tmp_path):
    data = (records / "sine_tran.raw").read_bytes()
    for index in range(len(model.LEVELS_DBM)):
        (tmp_path / f"compression_{index}.raw").write_bytes(data)
    (tmp_path / "compression_0.raw").write_bytes(data[:-200])
    with pytest.raises(rawfile.RawFileError):
        model.compression_levels(tmp_path)


def test_compression_record_without_the_source_fails(records, tmp_path):
    for index in range(len(model.LEVELS_DBM)):
        shutil.copy(records / "sine_tran.raw", tmp_path / f"compression_{index}.raw")
    with pytest.raises(model.BenchError):
        model.compression_levels(tmp_path)


def test_bench_exits_when_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.spice"))
    with pytest.raises(SystemExit) as stop:
        model.main()
    assert stop.value.code not in (0, None)
    assert not (tmp_path / "model.json").exists()


# levels read back

def test_interpolation_at_the_centre_is_exact_for_a_line():
    frequency = np.linspace(2.4e9, 2.4835e9, 35)
    assert model.at(frequency, (1 + 2j) * frequency / 1e9) == pytest.approx((1 + 2j) * 2.44)
    with pytest.raises(model.BenchError):
        model.at(frequency, frequency, 2.5e9)
