import pytest

from benches import records

BOTH = {"name": "atest", "min": -15, "max": 15}
LOW = {"name": "gain", "min": 12}
HIGH = {"name": "s11", "max": -8}


@pytest.mark.parametrize("data", [[-9.0, 4.0, 7.5], [7.5, 4.0, -9.0]])
def test_worst_of_a_two_sided_row_in_both_orders(data):
    assert records.worst_sample(BOTH, data) == -9.0


@pytest.mark.parametrize("data", [[20.6, 21.9], [21.9, 20.6]])
def test_worst_of_a_lower_limit_in_both_orders(data):
    assert records.worst_sample(LOW, data) == 20.6


@pytest.mark.parametrize("data", [[-18.2, -17.0], [-17.0, -18.2]])
def test_worst_of_an_upper_limit_in_both_orders(data):
    assert records.worst_sample(HIGH, data) == -17.0


def test_worst_of_nothing_or_a_missing_sample_fails():
    with pytest.raises(ValueError):
        records.worst_sample(BOTH, [])
    with pytest.raises(ValueError):
        records.worst_sample(BOTH, [1.0, float("nan")])


def test_limits_hold_at_their_edges_only():
    assert records.meets(BOTH, 15) and records.meets(BOTH, -15)
    assert not records.meets(BOTH, 15.01) and not records.meets(BOTH, -15.01)
    assert records.meets(LOW, 12) and not records.meets(LOW, 11.99)


def test_failures_skip_figure_lines():
    log = "\n".join([
        "testbus sf: m1_current_ma=0.85, replica_error_pct=-0.7",
        "stability sf: the post of bench stability exited with 1: OrientationError",
        "stability sf mismatch: mu_min=1.2..1.3(sigma 0.01)",
        "row stability, not measured: 1 of 1 runs gave no value: at sf",
    ])
    assert records.failures(log, "sf") == ["stability sf: the post of bench stability exited with 1: OrientationError"]


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        records.values(tmp_path)


def test_netlists_name_the_drawn_cells():
    project = {"library": {"cells": ["lna_core", "bias_ref", "detector"]},
               "cell": [{"name": "lna_core", "layout": "build/gds/lna_core.gds"}]}
    text = records.netlists(project)
    assert text.startswith("lna_core was simulated from its extracted layout, and bias_ref and detector from")
    assert records.netlists({"library": {"cells": ["bias_ref"]}}) == "Every cell was simulated from its schematic."


def test_netlists_name_the_kit_cells():
    project = {"library": {"cells": ["lna_core", "bias_ref", "sky130_fd_sc_hd__buf_2"]},
               "cell": [{"name": "lna_core", "layout": "build/gds/lna_core.gds"},
                        {"name": "sky130_fd_sc_hd__buf_2", "schematic": "", "parasitics": "c"}]}
    assert records.netlists(project) == (
        "lna_core was simulated from its extracted layout, the routed decoder's kit cells (sky130_fd_sc_hd__buf_2) "
        "from the kit's layout, and bias_ref from its schematic, which signoff's own tables mark as schematic.")


def test_model_bench_cpu_is_read_from_its_note():
    assert records.cpu_seconds("p1db_dbm = -18.7\nnote: 30.1 s of CPU in the simulations and the fit\n") == 30.1
    assert records.cpu_seconds("p1db_dbm = -18.7\n") is None


@pytest.mark.parametrize("value, text", [(12.5, "12.5"), (11.9, "11.9 (unmet)")])
def test_model_figures_are_marked_against_a_lower_limit(value, text):
    assert records.marked(value, LOW) == text


@pytest.mark.parametrize("value, text", [(-8.5, "-8.5"), (-7.5, "-7.5 (unmet)")])
def test_model_figures_are_marked_against_an_upper_limit(value, text):
    assert records.marked(value, HIGH) == text
    assert records.marked(None, HIGH) == "no value"


DIP_LOG = """dip_900mv_2000ns_peak_ratio = 1.25973
dip_900mv_2000ns_recover_us = 0.500623
dip_600mv_500ns_peak_ratio = 1.11604
note: something else = 3
dip_300mv_5000ns_recover_us = 99
"""


def test_dip_figures_by_depth_and_length():
    found = records.dip_figures(DIP_LOG)
    assert found[(900, 2000)] == {"peak_ratio": 1.25973, "recover_us": 0.500623}
    assert found[(600, 500)] == {"peak_ratio": 1.11604}
    assert found[(300, 5000)] == {"recover_us": 99.0}
    assert len(found) == 3


def test_no_dip_figures_in_an_empty_or_garbled_log():
    assert records.dip_figures("") == {}
    assert records.dip_figures("dip_900mv_2000ns_peak_ratio 1.2\ndip_x_peak_ratio = 1\n") == {}
