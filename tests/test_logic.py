import shutil
import subprocess

import pytest

from benches import logic

CLEAN = """checks = 1537
failures = 0
rtl/test_decoder_tb.sv:112: $finish called at 1310000 (1ps)
"""

FAILING = """error: from LOW_GAIN 0 EN 1 TEST 11: LOW_GAIN 0 EN 1 TEST 11 gives 10011001, expected 10010101
error: from LOW_GAIN 0 EN 1 TEST 10 to LOW_GAIN 0 EN 1 TEST 11: LOW_GAIN 0 EN 1 TEST 11 gives 10011001, expected 10010101
checks = 1537
failures = 2
"""


def test_counts_of_a_clean_run():
    assert logic.counts(CLEAN) == (0, 1537)


def test_counts_of_a_failing_run():
    assert logic.counts(FAILING) == (2, 1537)


@pytest.mark.parametrize("log", [
    "checks = 1537\n",
    "failures = 0\n",
    "checks = 1537\nfailures = 0\nfailures = 0\n",
    "checks = 1537\nfailures = none\n",
    "checks = 1537\nfailures = -1\n",
    "checks = 0\nfailures = 0\n",
    "",
])
def test_a_missing_or_garbled_count_fails(log):
    with pytest.raises(logic.LogicError):
        logic.counts(log)


def test_a_count_that_disagrees_with_the_error_lines_fails():
    with pytest.raises(logic.LogicError):
        logic.counts(FAILING.replace("failures = 2", "failures = 0"))
    with pytest.raises(logic.LogicError):
        logic.counts("error: reset: LOW_GAIN 0 EN 0 TEST 00 gives unknown outputs x1x1x1x1\n" + CLEAN)


def simulate(folder, decoder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    shutil.copy(decoder, folder / "test_decoder.sv")
    sources = [str(folder / "test_decoder.sv"), str(logic.ROOT / "rtl/test_decoder_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", *sources], cwd=folder, check=True)
    done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True, check=True)
    return logic.counts(done.stdout)


def test_the_testbench_passes_the_decoder(tmp_path):
    assert simulate(tmp_path, logic.ROOT / "rtl/test_decoder.sv") == (0, 1537)


@pytest.mark.parametrize("slip", [
    ("assign EN_DET   = EN & TEST1 & ~TEST0;", "assign EN_DET   = EN & TEST1;"),
    ("assign EN_REP_B = ~EN_REP;", "assign EN_REP_B = EN_REP;"),
    ("assign EN_CLAMP = ~(EN_REP | EN_DET);", "assign EN_CLAMP = 1'bz;"),
    ("assign EN_REP   = EN & TEST0 & ~TEST1;", "assign EN_REP   = TEST0 & ~TEST1;"),
    ("assign ON_B     = ~EN;", "assign ON_B     = EN;"),
    ("assign LOW      = EN & LOW_GAIN;", "assign LOW      = LOW_GAIN;"),
    ("assign LOW_B    = ~LOW;", "assign LOW_B    = ~LOW_GAIN;"),
])
def test_the_testbench_catches_a_slip(tmp_path, slip):
    text = (logic.ROOT / "rtl/test_decoder.sv").read_text()
    assert slip[0] in text
    (tmp_path / "slipped.sv").write_text(text.replace(slip[0], slip[1]))
    failures, checks = simulate(tmp_path, tmp_path / "slipped.sv")
    assert checks == 1537 and failures > 0
