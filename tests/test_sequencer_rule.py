import pytest

from dansar.sequencer import code_of, conversion_states, fired_steps, total_count


def test_total_count_takes_set_msb_bits_only():
    counts = [1, -2, 4, -8, 15]
    assert total_count(counts, 1 << 10) == 15
    assert total_count(counts, (1 << 10) | (1 << 6)) == 16
    assert total_count(counts, (1 << 9) | (1 << 7)) == -10
    assert total_count(counts, 0b111111) == 0


def test_states_follow_the_decisions():
    assert conversion_states([]) == [1024]
    assert conversion_states([1, 0]) == [1024, 1024 + 512, 1024 + 256]
    assert len(conversion_states([0] * 9)) == 10


def test_code_is_the_decisions_msb_first():
    assert code_of([1, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 513
    assert code_of([0, 0, 0, 0, 0, 0, 0, 0, 1, 0]) == 2


def test_fired_steps_add_up_to_the_final_total():
    counts = [1, 2, 3, 4, 5]
    steps = fired_steps(counts, [1, 0, 0, 0, 0, 0, 0, 0, 0, 1])
    assert steps[:3] == [5, 4, -1]
    assert sum(steps) == 5
    assert len(steps) == 11


@pytest.mark.parametrize("bad", [[1] * 9, [1] * 10 + [0], [2] + [0] * 9])
def test_bad_decisions_fail(bad):
    with pytest.raises(ValueError):
        code_of(bad)


def test_bad_counts_and_state_fail():
    with pytest.raises(ValueError):
        total_count([1, 2, 3], 1024)
    with pytest.raises(ValueError):
        total_count([0] * 5, 1 << 11)
