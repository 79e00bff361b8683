import pytest

from benches import divider, divider_mismatch


def result(seed, correct, headroom):
    return dict(seed=seed, ratios_correct=correct, headroom_mv=headroom)


def test_worst_seed_has_fewest_ratios_in_either_order():
    seeds = [result(1, 13, 20.0), result(2, 12, 45.0)]
    assert divider_mismatch.worst(seeds)["seed"] == 2
    assert divider_mismatch.worst(seeds[::-1])["seed"] == 2


def test_worst_seed_among_equal_ratios_has_least_headroom_in_either_order():
    seeds = [result(1, 13, 38.5), result(2, 13, 41.0)]
    assert divider_mismatch.worst(seeds)["seed"] == 1
    assert divider_mismatch.worst(seeds[::-1])["seed"] == 1


def test_worst_of_no_seed_fails():
    with pytest.raises(ValueError):
        divider_mismatch.worst([])


@pytest.mark.parametrize("value", ["eight", "0", "-2", ""])
def test_garbled_seed_count_fails(monkeypatch, value):
    monkeypatch.setenv("DIVIDER_SEEDS", value)
    with pytest.raises(SystemExit):
        divider_mismatch.seed_count()


def test_seed_count_defaults_to_eight(monkeypatch):
    monkeypatch.delenv("DIVIDER_SEEDS", raising=False)
    assert divider_mismatch.seed_count() == 8


@pytest.mark.parametrize("value", ["three", "0", "-1", ""])
def test_garbled_job_count_fails(monkeypatch, value):
    monkeypatch.setenv("DIVIDER_JOBS", value)
    with pytest.raises(SystemExit):
        divider_mismatch.job_count()


def test_job_count_defaults_to_one(monkeypatch):
    monkeypatch.delenv("DIVIDER_JOBS", raising=False)
    assert divider_mismatch.job_count() == 1
    monkeypatch.setenv("DIVIDER_JOBS", "3")
    assert divider_mismatch.job_count() == 3


def test_one_period_a_ratio_keeps_the_spare_start():
    assert divider.sequence(1) == [20, 20] + list(range(21, 33))
    assert divider.sequence() == [20, 20, 20] + [n for n in range(21, 33) for _ in range(2)]


def test_correct_ratios_needs_every_measured_period_right():
    found = {20: [20], 21: [22], 22: []}
    assert divider.correct_ratios(found, 1) == 1
    assert divider.correct_ratios({20: [20], 21: [21]}, 2) == 0
    assert divider.correct_ratios({20: [20, 20], 21: [21, 20]}, 2) == 1
