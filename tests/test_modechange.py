# ------------------------------------------------------------------------------
# test_modechange.py  Host writes of the mode-change transients
# ------------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from benches import modechange
from bucina import trim

NARROW = SimpleNamespace(qcode=4, bank=13)
WIDE   = SimpleNamespace(qcode=10, bank=15)


def plans():
    return {name: modechange.plan(NARROW, WIDE, wake_mode, orders)[1]
            for name, (wake_mode, orders) in modechange.RUNS.items()}


# ------------------------------------------------------------------------------
# Changes covered
# ------------------------------------------------------------------------------
def test_each_change_runs_once_in_each_write_order():
    changes = [(step.name, step.order) for steps in plans().values() for step in steps[1:]]
    assert sorted(changes) == [("to_nb", "after"), ("to_nb", "before"), ("to_wb", "after"), ("to_wb", "before")]


def test_each_change_ends_in_the_other_mode():
    for steps in plans().values():
        for held, step in zip(steps, steps[1:]):
            assert step.asked.mode != held.asked.mode


# ------------------------------------------------------------------------------
# Write orders
# ------------------------------------------------------------------------------
def test_words_after_mode_come_one_microsecond_later():
    for steps in plans().values():
        for step in steps[1:]:
            (first_index, first), (second_index, second) = step.writes
            if step.order == "after":
                assert first.mode == step.asked.mode
                assert (second_index - first_index) * modechange.wake.CLOCK_PERIOD == pytest.approx(1e-6)
            else:
                assert first.mode != step.asked.mode
            assert second == step.asked


def test_wide_trim_is_a_new_word_when_written_after_mode():
    steps = plans()["to_wb_after"]
    (_, first), (_, second) = steps[1].writes
    assert steps[0].asked.wide_trim != second.wide_trim
    assert first.wide_trim == steps[0].asked.wide_trim


def test_wide_trim_is_a_new_word_when_written_before_mode():
    steps = plans()["round_before"]
    (_, first), _ = steps[1].writes
    assert steps[0].asked.wide_trim != first.wide_trim == WIDE.qcode


def test_wake_in_wide_mode_holds_wide_words():
    steps = plans()["to_nb_after"]
    assert steps[0].asked.mode == trim.WIDE
    assert steps[0].asked.code == WIDE.qcode
