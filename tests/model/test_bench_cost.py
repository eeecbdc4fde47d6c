from pathlib import Path

import pytest

from model import bench_cost

CASES = Path(__file__).resolve().parents[1] / "cases" / "bench_cost"


def test_known_count_through_nested_subcircuits():
    assert bench_cost.transistors(CASES / "run_a" / "run.sp") == 11
    assert bench_cost.transistors(CASES / "run_b" / "deck.sp") == 2


def test_accepted_points_add_over_runs():
    assert bench_cost.accepted_points((CASES / "run_a" / "run.log").read_text()) == 350
    assert bench_cost.accepted_points("Rejected timepoints = 40\n") == 0


@pytest.mark.parametrize("order", [("run_a", "run_b"), ("run_b", "run_a")])
def test_largest_deck_in_either_order(tmp_path, order):
    for index, name in enumerate(order):
        folder = tmp_path / f"{index}_{name}"
        folder.mkdir()
        deck = "run.sp" if name == "run_a" else "deck.sp"
        text = (CASES / name / deck).read_text().replace("../cells.sp", str(CASES / "cells.sp"))
        (folder / deck).write_text(text)
        (folder / "run.log").write_text((CASES / name / "run.log").read_text())
    counts = bench_cost.bench_counts(tmp_path)
    assert counts == {"decks": 2, "largest_deck_transistors": 11, "accepted_points": 350, "logs_with_points": 1}


@pytest.mark.parametrize("deck", ["missing_include.sp", "unknown_cell.sp", "absent.sp"])
def test_missing_or_garbled_deck_fails(deck):
    with pytest.raises(bench_cost.DeckError):
        bench_cost.transistors(CASES / deck)


def test_unclosed_subcircuit_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".subckt open a b\nNn a b 0 0 nmos_rvt\nx1 a b open\n")
    with pytest.raises(bench_cost.DeckError):
        bench_cost.transistors(deck)
