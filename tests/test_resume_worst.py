"""Worst resume count of the logic bench"""

import pytest

from rawhide.logicsim import CaseResult, LogicSimError, worst_resume


def case(name, count=None, passed=True):
    figures = {} if count is None else {"resume_word_clocks": float(count)}
    return CaseResult(name, passed, "" if passed else "1 checks, first resume", figures=figures)


def results(*cases):
    return {result.name: result for result in cases}


def test_known_answer():
    found = results(case("resume_full_hot", 215), case("resume_prbs31_half", 231), case("resume_skew_step", 216))
    assert worst_resume(found, ["resume_full_hot", "resume_prbs31_half", "resume_skew_step"]) == 231


@pytest.mark.parametrize("counts", [(180, 250), (250, 180)])
def test_worst_is_picked_in_either_order(counts):
    found = results(case("first", counts[0]), case("second", counts[1]))
    assert worst_resume(found, ["first", "second"]) == 250
    assert worst_resume(found, ["second", "first"]) == 250


def test_a_case_that_did_not_run_fails():
    found = results(case("resume_full_hot", 215))
    with pytest.raises(LogicSimError, match="resume_drift_full_hot did not run"):
        worst_resume(found, ["resume_full_hot", "resume_drift_full_hot"])


def test_a_failed_case_fails_even_with_a_count():
    found = results(case("resume_full_hot", 215), case("resume_prbs31_half", 265, passed=False))
    with pytest.raises(LogicSimError, match="resume_prbs31_half failed"):
        worst_resume(found, ["resume_full_hot", "resume_prbs31_half"])


def test_a_case_without_a_count_fails():
    found = results(case("resume_full_hot", 215), case("resume_half_cold"))
    with pytest.raises(LogicSimError, match="resume_half_cold printed no resume_word_clocks"):
        worst_resume(found, ["resume_full_hot", "resume_half_cold"])


def test_an_empty_set_fails():
    with pytest.raises(LogicSimError, match="no resume cases"):
        worst_resume(results(case("resume_full_hot", 215)), [])
