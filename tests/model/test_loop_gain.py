import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "loop_gain.py"
FREQUENCY = np.logspace(3, 10, 281)


def two_poles(second):
    s = 2j * np.pi * FREQUENCY
    return 1000 / (1 + s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * second))


def write_case(folder, name, value):
    lines = "".join(f" {f:.10e}  {v.real:.10e}  {f:.10e}  {v.imag:.10e} \n" for f, v in zip(FREQUENCY, value))
    (folder / f"loop_gain_{name}.txt").write_text(lines)


def write_all(folder, worst="code64_400ua"):
    for code in (0, 64, 127):
        for load in (100, 400):
            name = f"code{code}_{load}ua"
            write_case(folder, name, two_poles(1e6 if name == worst else 1e8))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


@pytest.mark.parametrize("worst", ["code0_100ua", "code127_400ua"])
def test_worst_case_is_reported(tmp_path, worst):
    write_all(tmp_path, worst)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # second pole at 1 MHz: crossover 786 kHz and 51.8 degrees, against about 89 degrees at 100 MHz
    assert values["phase_margin_deg"] == pytest.approx(51.8, abs=0.3)
    assert values[f"phase_margin_{worst}_deg"] == values["phase_margin_deg"]
    assert values["crossover_min_mhz"] == pytest.approx(0.786, rel=0.01)
    assert values["crossover_max_mhz"] == pytest.approx(1.0, rel=0.01)
    assert "gain_margin_db" not in values


def test_missing_case_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "loop_gain_code127_100ua.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "code127_100ua" in result.stderr


def test_garbled_case_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "loop_gain_code0_400ua.txt"
    path.write_text(path.read_text().replace("e+03", "e+0x", 1))
    assert run(tmp_path).returncode != 0


def test_positive_feedback_fails(tmp_path):
    write_all(tmp_path)
    write_case(tmp_path, "code64_100ua", -two_poles(1e8))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "negative feedback" in result.stderr
