import numpy as np
import pytest
from scipy import optimize

from benches import loops

MIRROR = """.subckt bias_mirror VDD PB VBG VB2 VBD VSS
XMCR REPLICA_GATE VB2 REPLICA_DRAIN VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15
XMDR REPLICA_DRAIN REPLICA_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3
XMBOOST VDD REPLICA_GATE VB2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
.ends
.subckt other A B
XMDR REPLICA_DRAIN REPLICA_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3
.ends
"""

# an extracted device in lower case with its source and drain listed the other way round, split over two lines
EXTRACTED = """.subckt bias_mirror VDD PB VBG VB2 VBD VSS
X3 VSS replica_gate replica_drain VSS sky130_fd_pr__nfet_01v8
+ ad=1.3 as=1.3 w=4.5 l=0.3
.ends
"""


def opened(text):
    return loops.open_loop(text, "bias_mirror", "REPLICA_GATE", {"REPLICA_DRAIN"}, {"VSS"})


def test_only_the_replica_gate_is_opened():
    text, moved = opened(MIRROR)
    assert moved == 1
    lines = text.splitlines()
    assert "XMDR REPLICA_DRAIN loop_forward VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3" in lines
    assert "XMBOOST VDD REPLICA_GATE VB2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15" in lines
    assert "XMDR REPLICA_DRAIN REPLICA_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.3" in lines
    assert lines.index("Vloop_probe loop_forward replica_gate dc 0 ac {probe_bias_mirror}") == lines.index(".ends") - 1


def test_an_extracted_device_is_found_either_way_round():
    text, moved = opened(EXTRACTED)
    assert moved == 1
    assert "X3 VSS loop_forward replica_drain VSS sky130_fd_pr__nfet_01v8 ad=1.3 as=1.3 w=4.5 l=0.3" in text


def test_a_loop_that_is_not_there_fails():
    with pytest.raises(loops.LoopError):
        opened(MIRROR.replace("XMDR REPLICA_DRAIN REPLICA_GATE", "XMDR REPLICA_DRAIN VBG", 1))


def single_pole(dc_gain, pole_hz, frequency):
    return dc_gain / (1 + 1j * frequency / pole_hz)


def test_unity_crossing_of_a_single_pole():
    frequency = np.logspace(3, 10, 281)
    # 100 with a pole at 100 kHz crosses unity at sqrt(100^2 - 1) x 100 kHz
    assert loops.unity_crossing(frequency, single_pole(100.0, 1e5, frequency)) == pytest.approx(9.9995e6, rel=0.01)
    assert loops.unity_crossing(frequency, single_pole(10.0, 1e5, frequency)) == pytest.approx(9.95e5, rel=0.01)


def test_a_loop_below_unity_has_no_crossing():
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(loops.LoopError):
        loops.unity_crossing(frequency, single_pole(0.5, 1e5, frequency))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 10, 561)

    def loop(f):
        return 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))

    exact = optimize.brentq(lambda f: abs(loop(f)) - 1, 1e4, 1e8)
    crossing, margin = loops.phase_margin(frequency, loop(frequency))
    assert crossing == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(180 + np.degrees(np.angle(loop(exact))), abs=0.5)
    assert margin == pytest.approx(51.8, abs=1.0)
