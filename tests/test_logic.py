# ----------------------------------------------------------------------------
# test_logic.py    Logic testbench result and run
# ----------------------------------------------------------------------------

import shutil

import pytest

from becanto import logic
from benches import logic as bench_logic

RUN = """ok   reset: no unknown output with unknown inputs
     quadrant + +: final 34 37, best 35 36, 40.6 dB at the final code, 48.8 dB at the best
ok   quadrant + +: every step as the reference
FAIL second cold start at +6 dB: ends within 1 dB of the best code at 66381000
ok   no unknown output over the whole run
failures = 1
"""


# ----------------------------------------------------------------------------
# Failure count
# ----------------------------------------------------------------------------

def test_count_of_a_known_run():
    assert logic.failures(RUN) == 1
    assert logic.misses(RUN) == ["second cold start at +6 dB: ends within 1 dB of the best code at 66381000"]


def test_clean_run_counts_zero():
    text = RUN.replace("FAIL second", "ok   second").replace("failures = 1", "failures = 0")
    assert logic.failures(text) == 0
    assert logic.misses(text) == []


def test_missing_count_fails():
    with pytest.raises(logic.LogicError, match="no failure count"):
        logic.failures(RUN.replace("failures = 1\n", ""))


def test_garbled_count_fails():
    for value in ("one", "1.0", "-1", "1e0"):
        with pytest.raises(logic.LogicError):
            logic.failures(RUN.replace("failures = 1", f"failures = {value}"))


def test_count_that_disagrees_with_the_fail_lines_fails():
    with pytest.raises(logic.LogicError, match="against"):
        logic.failures(RUN.replace("failures = 1", "failures = 0"))
    with pytest.raises(logic.LogicError, match="against"):
        logic.failures(RUN.replace("failures = 1", "failures = 2"))


def test_two_counts_fail():
    with pytest.raises(logic.LogicError, match="more than one"):
        logic.failures(RUN + "failures = 1\n")


def test_run_without_checks_fails():
    with pytest.raises(logic.LogicError, match="no check"):
        logic.failures("failures = 0\n")


# ----------------------------------------------------------------------------
# Testbench run
# ----------------------------------------------------------------------------

def test_bench_runs_and_passes_its_reset_checks(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    text = bench_logic.run(tmp_path)
    count = logic.failures(text)
    assert count == len(logic.misses(text))
    assert text.count("ok   reset:") == 4
    assert not any(miss.startswith("reset") for miss in logic.misses(text))
