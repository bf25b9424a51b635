import json

import pytest

from benches import datasheet


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_read_back(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ngain,tt,20.5,dB,schematic\ngain,ss_hot,19.25,dB,schematic\n")
    assert datasheet.read_values(path) == {"gain": {"tt": 20.5, "ss_hot": 19.25}}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.RunError):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet.RunError):
        datasheet.read_values(write(tmp_path, "row,where,value\ngain,tt,\n"))
    with pytest.raises(datasheet.RunError):
        datasheet.read_values(write(tmp_path, "name;value\ngain;20\n"))


@pytest.mark.parametrize("order", [["tt", "ss_hot", "ff_cold"], ["ff_cold", "ss_hot", "tt"]])
def test_corner_spread_in_both_orders(order):
    given = {"tt": 20.0, "ss_hot": 18.5, "ff_cold": 22.0}
    assert datasheet.spread({corner: given[corner] for corner in order}) == (18.5, 20.0, 22.0, 3)


@pytest.mark.parametrize("data", [[-4.0, 1.0, 6.0], [6.0, 1.0, -4.0]])
def test_sample_spread_takes_the_mean_as_typical(data):
    values = {f"tt sample {index + 1}": value for index, value in enumerate(data)}
    assert datasheet.spread(values) == (-4.0, 1.0, 6.0, 3)


def test_a_lone_corner_has_no_spread():
    assert datasheet.spread({"tt": 1.7}) == (None, 1.7, None, 1)
    with pytest.raises(datasheet.RunError):
        datasheet.spread({"slow_hot": 1.0})


def write_model(folder, corners, parameters):
    for corner in corners:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "model.json").write_text(json.dumps({"corner": corner, "parameters": parameters}))


def test_model_parameters_are_scaled_per_corner(tmp_path):
    parameters = [[name, 1.0] for name, *_ in datasheet.MODEL_PARAMETERS]
    parameters[1] = ["cin", 256e-15]
    write_model(tmp_path, datasheet.CORNERS, parameters)
    body = datasheet.model_parameters(tmp_path)
    assert body[1][0].startswith("cin") and body[1][1:] == ["256.0", "256.0", "256.0", "256.0", "fF"]


def test_a_missing_corner_or_parameter_fails(tmp_path):
    write_model(tmp_path / "short", datasheet.CORNERS[:3], [[name, 1.0] for name, *_ in datasheet.MODEL_PARAMETERS])
    with pytest.raises(datasheet.RunError):
        datasheet.model_parameters(tmp_path / "short")
    write_model(tmp_path / "partial", datasheet.CORNERS, [["rin", 8.0]])
    with pytest.raises(datasheet.RunError):
        datasheet.model_parameters(tmp_path / "partial")


def test_markdown_table_has_min_typ_and_max():
    row = ["Voltage gain", "least over the band", "20.28", "20.67", "21.15", "dB", "extracted", "at least 12"]
    lines = datasheet.markdown("abc1234", [row])
    assert "abc1234" in lines[0]
    assert lines[2].split(" | ")[2:5] == ["min", "typ", "max"]
    assert lines[-1] == "| Voltage gain | least over the band | 20.28 | 20.67 | 21.15 | dB | extracted | at least 12 |"


def test_a_printed_figure_is_read_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("wake_supply_peak_ma = 1.21625\non_supply_ma = 0.948843\n")
    assert datasheet.printed_value(log, "wake_supply_peak_ma") == 1.21625
    assert datasheet.printed_value(log, "on_supply_ma") == 0.948843


@pytest.mark.parametrize("text", ["", "on_supply_ma = 0.9\non_supply_ma = 0.9\n", "on_supply_ma = lots\n"])
def test_a_missing_twice_printed_or_garbled_figure_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(datasheet.RunError):
        datasheet.printed_value(log, "on_supply_ma")
    with pytest.raises(datasheet.RunError):
        datasheet.printed_value(tmp_path / "absent.log", "on_supply_ma")
