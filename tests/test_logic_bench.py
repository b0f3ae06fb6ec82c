"""Reading the logic bench's cocotb results"""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
TESTS = ["converges", "dead_oscillator", "reset_mid_search"]

spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).parents[1] / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_a_failed_and_a_skipped_test_count_as_failed():
    assert logic.results(CASES / "logic_results.xml", TESTS) == ["dead_oscillator", "reset_mid_search"]


def test_the_expected_tests_in_any_order():
    assert len(logic.results(CASES / "logic_results.xml", list(reversed(TESTS)))) == 2


@pytest.mark.parametrize("expected", [TESTS[:2], TESTS + ["slow_die"]])
def test_fewer_or_other_tests_fail(expected):
    with pytest.raises(logic.BenchFailure, match="holds tests"):
        logic.results(CASES / "logic_results.xml", expected)


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "no_such_results.xml"])
def test_a_missing_or_garbled_file_fails(name):
    with pytest.raises(logic.BenchFailure, match="no readable results"):
        logic.results(CASES / name, TESTS)
