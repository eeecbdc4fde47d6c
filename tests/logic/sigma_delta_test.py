import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests" / "logic" / "sigma_delta_tone.sv"
MODULATOR = ROOT / "rtl" / "sigma_delta.sv"
FIRST_ORDER = ROOT / "tests" / "cases" / "logic" / "sigma_delta_first_order.patch"

SD_CLOCK = 400e6
TONE_BAND = 25e6
TONE_LIMIT_DB = -40.0
NEAR_1_32 = 64 * 32 + 1


def largest_tone(codes, clock_hz, below_hz):
    """Frequency and level of the largest line under ``below_hz``.

    The level is the line's amplitude in dB against one ladder step, from a
    Hann-windowed spectrum of the code sequence with its mean removed.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 1024 or not np.all(np.isfinite(codes)):
        raise ValueError("need at least 1024 finite codes")
    window = np.hanning(codes.size)
    spectrum = np.fft.rfft((codes - codes.mean()) * window) / (window.sum() / 2)
    frequency = np.fft.rfftfreq(codes.size, 1.0 / clock_hz)
    band = (frequency > 0) & (frequency < below_hz)
    if not np.any(band):
        raise ValueError("no spectral line below the limit")
    index = np.argmax(np.abs(spectrum[band]))
    return frequency[band][index], 20 * np.log10(np.abs(spectrum[band][index]) + 1e-300)


def modulator_codes(tmp_path, source, code, samples=16384):
    """Dac codes of a sigma_delta source clocked at 400 MHz, from Icarus."""
    assert shutil.which("iverilog"), "iverilog is needed for the sigma-delta test"
    binary = tmp_path / "tone.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sigma_delta_tone", "-o", str(binary), str(BENCH), str(source)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+code={code}", f"+samples={samples}"],
                            check=True, capture_output=True, text=True)
    codes = [int(line) for line in result.stdout.splitlines() if line.strip().isdigit()]
    assert len(codes) == samples, "the bench stopped early"
    return np.array(codes)


# tone measurement
# known lines sit on bins of a 16384-point record, so the window does not
# scallop them

BIN = SD_CLOCK / 16384


def sine(line, amplitude, count=16384):
    return amplitude * np.sin(2 * np.pi * line * np.arange(count) / count)


def test_tone_of_a_known_sine():
    frequency, level = largest_tone(64 + sine(512, 0.1), SD_CLOCK, TONE_BAND)
    assert frequency == pytest.approx(12.5e6)
    assert level == pytest.approx(-20.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02)])
def test_tone_picks_the_larger_line_in_either_order(first, second):
    codes = 64 + sine(205, first) + sine(819, second)
    frequency, level = largest_tone(codes, SD_CLOCK, TONE_BAND)
    assert frequency == pytest.approx((205 if first > second else 819) * BIN)
    assert level == pytest.approx(20 * np.log10(max(first, second)), abs=0.05)


def test_tone_ignores_lines_above_the_band():
    frequency, level = largest_tone(64 + sine(2048, 0.5) + sine(410, 0.01), SD_CLOCK, TONE_BAND)
    assert frequency == pytest.approx(410 * BIN)
    assert level == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("codes", [[], [64] * 100, [64.0] * 2000 + [np.nan], np.ones((2, 2048))])
def test_tone_refuses_garbled_input(codes):
    with pytest.raises(ValueError):
        largest_tone(codes, SD_CLOCK, TONE_BAND)


# modulator

def test_modulator_mean_follows_the_code(tmp_path):
    codes = modulator_codes(tmp_path, MODULATOR, 0x6A3, samples=8192)
    assert codes.mean() == pytest.approx(0x6A3 / 32, abs=0.01)


@pytest.mark.parametrize("code", [1, 2 * 32 + 1, 125 * 32 + 30, 126 * 32 + 5])
def test_modulator_mean_near_the_ends_of_the_ladder(tmp_path, code):
    codes = modulator_codes(tmp_path, MODULATOR, code, samples=8192)
    assert codes.mean() == pytest.approx(code / 32, abs=0.002)


def test_modulator_tone_near_one_32nd(tmp_path):
    frequency, level = largest_tone(modulator_codes(tmp_path, MODULATOR, NEAR_1_32), SD_CLOCK, TONE_BAND)
    assert level < TONE_LIMIT_DB, f"tone of {level:.1f} dB at {frequency / 1e6:.2f} MHz"


def test_first_order_modulator_fails_the_tone_test(tmp_path):
    source = tmp_path / "sigma_delta.sv"
    shutil.copy(MODULATOR, source)
    subprocess.run(["patch", "-s", str(source), str(FIRST_ORDER)], check=True)
    frequency, level = largest_tone(modulator_codes(tmp_path, source, NEAR_1_32), SD_CLOCK, TONE_BAND)
    assert frequency == pytest.approx(12.5e6)
    assert level > TONE_LIMIT_DB
