import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "ring.sp"
STUB = ROOT / "tests" / "cases" / "ring" / "stub_ring.sp"
PERIOD = 1.786e-9
POINTS = ["band00_low", "band00_high", "band01_low", "band01_high",
          "band10_low", "band10_high", "band11_low", "band11_high"]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_section():
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, rise, fall, rise_high=None, fall_high=None, probes=True):
    """Run the bench's own control section on the stand-in ring.

    rise and fall are stage 34's delays at the low code, rise_high and fall_high
    at the high code. Without probes the ring has no n34.
    """
    rise_high = rise if rise_high is None else rise_high
    fall_high = fall if fall_high is None else fall_high
    stub = STUB.read_text()
    if not probes:
        stub = stub.replace("vn34 n34", "vn34 n35")
    deck = "\n".join([
        "stage 34 figure on a stand-in ring",
        stub,
        ".param code_on=0 b0_on=0 b1_on=0",
        f".param period={PERIOD} lead=300p",
        f".param rise_delay={{{rise} + code_on*({rise_high} - {rise})}}",
        f".param fall_delay={{{fall} + code_on*({fall_high} - {fall})}}",
        "vreg vreg 0 0.6",
        "Xring vreg stub_ring",
        control_section(),
        ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    return dict((name, float(value)) for name, value in
                re.findall(r"(?m)^(\S+_excess_ps) = (\S+)\s*$", result.stdout)
                if re.fullmatch(r"[-+0-9.eE]+", value))


def excess(rise, fall):
    stage = rise + fall
    return 1e12 * (stage - (PERIOD - stage) / 34)


def test_known_delays(tmp_path):
    figures = run(tmp_path, 28.8e-12, 30.9e-12)
    expected = excess(28.8e-12, 30.9e-12)
    assert 8.0 < expected < 9.0
    for point in POINTS:
        assert figures[f"{point}_stage34_excess_ps"] == pytest.approx(expected, abs=0.05)
    assert figures["stage34_excess_ps"] == pytest.approx(expected, abs=0.05)


def test_even_stage_reads_zero(tmp_path):
    stage = PERIOD / 35
    figures = run(tmp_path, 0.48 * stage, 0.52 * stage)
    assert figures["stage34_excess_ps"] == pytest.approx(0, abs=0.05)


def test_fast_stage_reads_negative(tmp_path):
    figures = run(tmp_path, 20e-12, 22e-12)
    assert figures["stage34_excess_ps"] == pytest.approx(excess(20e-12, 22e-12), abs=0.05)
    assert figures["stage34_excess_ps"] < -8


@pytest.mark.parametrize("low, high", [((24e-12, 27e-12), (27e-12, 29e-12)),
                                       ((27e-12, 29e-12), (24e-12, 27e-12))])
def test_worst_in_both_orders(tmp_path, low, high):
    figures = run(tmp_path, *low, *high)
    values = [excess(*low), excess(*high)]
    worst = max(values, key=abs)
    assert figures["stage34_excess_ps"] == pytest.approx(worst, abs=0.05)
    assert figures["band00_low_stage34_excess_ps"] == pytest.approx(values[0], abs=0.05)
    assert figures["band11_high_stage34_excess_ps"] == pytest.approx(values[1], abs=0.05)


def test_missing_probe_gives_no_figure(tmp_path):
    figures = run(tmp_path, 28.8e-12, 30.9e-12, probes=False)
    assert figures == {}
