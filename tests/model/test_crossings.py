import json
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import crossings  # noqa: E402
from model.crossings import CrossingError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
LIMITS = tomllib.loads((ROOT / "signoff" / "eggwin.limits.toml").read_text())


def read(case, bench):
    return crossings.read_run(CASES / case / bench, LIMITS)


# figures

def test_figures_known_answer():
    text = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
            "  .model nmos_lvt bsimcmg_va type=1 version=107\n"
            "rise_time           =  1.277487e-11 targ=  3.989988e-09 trig=  3.977213e-09\n"
            "fmax_mhz = 672.401\n")
    assert crossings.parse_figures(text) == {"rise_time": 1.277487e-11, "fmax_mhz": 672.401}


@pytest.mark.parametrize("order", [("2.5", "-1.5"), ("-1.5", "2.5")])
def test_repeated_figure_gives_its_range_in_either_order(order):
    text = "".join(f"edge = {value}\n" for value in order)
    assert crossings.parse_figures(text) == {"edge": (-1.5, 2.5)}


@pytest.mark.parametrize("text", ["", "Note: no figures here\n", "fmax_mhz = 672.4o1\n", "fmax_mhz = nan\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(CrossingError):
        crossings.parse_figures(text)


def test_deck_checks():
    assert crossings.deck_check("div2_ok", 1) is True
    assert crossings.deck_check("div2_ok", 0) is False
    assert crossings.deck_check("sign_errors", 0) is True
    assert crossings.deck_check("sign_errors", 2) is False
    assert crossings.deck_check("early_mismatches", (0, 1)) is False
    assert crossings.deck_check("div2_edges", 3) is None


# rows

def test_row_verdict_known_answer():
    row = crossings.parse_row("row ring_fmax, met on the schematic: 672.401 MHz (at least 560) at ss temp=-40.0")
    assert row == {"name": "ring_fmax", "status": "met on the schematic", "value": 672.401, "unit": "MHz",
                   "limit": "at least 560", "where": "ss temp=-40.0", "passed": True}


def test_row_without_unit():
    row = crossings.parse_row("row lock, met on the schematic: 1 (at least 1) at tt")
    assert (row["value"], row["unit"], row["limit"]) == (1, "", "at least 1")


@pytest.mark.parametrize("status", ["missed on the schematic", "not met", "void"])
def test_row_not_met_fails(status):
    row = crossings.parse_row(f"row ring_fmin, {status}: 416.5 MHz (at most 400) at ff temp=-40.0")
    assert not row["passed"]


@pytest.mark.parametrize("line", ["row ring_fmin, met on the schematic: 171.769 MHz at ss",
                                  "row ring_fmin, met on the schematic: abc MHz (at most 400) at ss"])
def test_garbled_row_fails(line):
    with pytest.raises(CrossingError):
        crossings.parse_row(line)


def test_expected_rows_follow_bench_and_corner():
    assert set(crossings.expected_rows(LIMITS, "ring", "ss")) == {"ring_fmin", "ring_fmax", "band_overlap"}
    assert set(crossings.expected_rows(LIMITS, "mux", "ff")) == {"mux_phase"}
    assert crossings.expected_rows(LIMITS, "divider", "ss") == {}
    assert "lock_typical" in crossings.expected_rows(LIMITS, "loop", "tt")
    assert "lock_typical" not in crossings.expected_rows(LIMITS, "loop", "ss")


def test_injector_rows_come_from_their_own_file(tmp_path, capsys):
    rows = tomllib.loads((ROOT / "mk" / "crossings.toml").read_text())
    expected = crossings.expected_rows(rows, "injector", "tt")
    assert len(expected) == 18
    assert expected["crossing_injector_beta_200"]["figure"] == "beta_200"
    assert crossings.expected_rows(LIMITS, "injector", "tt") == {}
    # a run without the injector rows' verdicts fails once their file is given
    folder = tmp_path / "typical_cold" / "injector"
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps({"bench": "injector", "case": "typical_cold", "corner": "tt",
                                                 "settings": ["temp=-40"], "status": 0, "cpu_s": 1.0, "wall_s": 1.0}))
    (folder / "sim.log").write_text("")
    assert crossings.main(["table", str(folder), "--limits", str(ROOT / "signoff" / "eggwin.limits.toml"),
                           "--limits", str(ROOT / "mk" / "crossings.toml")]) == 1
    assert "0 verdicts for row crossing_injector_null_280" in capsys.readouterr().out


def test_settings_against_where():
    assert crossings.misplaced("ff temp=125.0 vdd=0.665", "ff", ["temp=125", "vdd=0.665"]) == []
    assert crossings.misplaced("ff temp=125.0 vdd=0.665", "ss", ["vdd=0.665"]) != []
    assert crossings.misplaced("ff temp=125.0", "ff", ["temp=-40"]) != []
    assert crossings.misplaced("ff temp=125.0", "ff", ["vdd=0.665"]) != []


# whole runs

def test_ring_at_slow_and_cold_passes():
    result = read("slow_cold", "ring")
    assert result["failures"] == []
    assert not crossings.failed(result)
    assert result["where"] == "ss temp=-40.0"
    assert result["figures"]["fmin_mhz"] == pytest.approx(171.769)
    assert result["figures"]["fmax_mhz"] == pytest.approx(672.401)
    assert result["figures"]["band_overlap_pct"] == pytest.approx(102.726)
    assert {row["name"]: row["value"] for row in result["rows"]} == pytest.approx(
        {"ring_fmin": 171.769, "ring_fmax": 672.401, "band_overlap": 102.726})
    assert result["cpu_s"] == pytest.approx(470.7)


@pytest.mark.parametrize("case, bench, symptom", [
    ("slow_cold", "injector", "signoff sim exited with 1"),
    ("slow_cold", "injector", "Timestep too small"),
    ("aborted", "ring", "aborted"),
    ("garbled", "ring", "672.4o1"),
    ("no_verdict", "ring", "0 verdicts for row band_overlap"),
    ("silent", "ring", "printed no figures"),
    ("silent", "ring", "0 figure lines"),
    ("stopped", "divider", "deck check div2_ok = 0"),
    ("missing", "ring", "no readable run record"),
])
def test_broken_runs_fail(case, bench, symptom):
    result = read(case, bench)
    assert crossings.failed(result)
    assert any(symptom in failure for failure in result["failures"]), result["failures"]


def test_missed_row_fails_the_run():
    result = read("fast_hot_low", "ring")
    assert crossings.failed(result)
    assert result["where"] == "ff temp=125.0 vdd=0.665"
    verdicts = {row["name"]: (row["value"], row["passed"]) for row in result["rows"]}
    assert verdicts == {"ring_fmin": (403.988, False), "ring_fmax": (939.78, True), "band_overlap": (38.2167, True)}
    assert result["failures"] == ["signoff sim exited with 1"]


def test_run_at_the_wrong_point_fails(tmp_path):
    folder = tmp_path / "slow_cold" / "ring"
    shutil.copytree(CASES / "slow_cold" / "ring", folder)
    record = json.loads((folder / "run.json").read_text())
    record["settings"] = ["temp=125"]
    (folder / "run.json").write_text(json.dumps(record))
    assert any("not 125" in failure for failure in crossings.read_run(folder, LIMITS)["failures"])


def test_table_and_exit_status(tmp_path, capsys):
    summary = tmp_path / "summary.md"
    assert crossings.main(["table", str(CASES / "slow_cold" / "ring"), "--out", str(summary)]) == 0
    text = summary.read_text()
    assert "| ring | slow_cold | ss temp=-40.0 | 470.7 | 472.4 | pass |" in text
    assert ("| ring | slow_cold | fmax_mhz | 672.4 MHz | ring_fmax | at least 560 | pass: met on the schematic |"
            in text)
    assert capsys.readouterr().out == text

    assert crossings.main(["table", str(CASES / "slow_cold" / "ring"), str(CASES / "stopped" / "divider")]) == 1
    assert "| divider | stopped | div2_ok | 0 | - | - | FAIL (deck check) |" in capsys.readouterr().out


@pytest.mark.parametrize("signoff, status", [("true", 0), ("false", 1), ("/nonexistent/signoff", 127)])
def test_run_that_prints_nothing_fails(tmp_path, signoff, status):
    folder = tmp_path / "slow_cold" / "ring"
    assert crossings.run(folder, "ring", "slow_cold", "ss", ["temp=-40"], "signoff/eggwin.toml", signoff) == status
    record = json.loads((folder / "run.json").read_text())
    assert (record["status"], record["settings"], record["cpu_s"] >= 0) == (status, ["temp=-40"], True)
    result = crossings.read_run(folder, LIMITS)
    assert crossings.failed(result)
    assert result["figures"] == {}
