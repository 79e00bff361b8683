import pytest

from benches import crossings


def test_parse_the_summary_line():
    text = ("divider_8g8 ss temp=-40.0 vdd=0.665: ratios_correct=13, headroom_mv=89.34\n"
            "Not a sign-off.\n")
    assert crossings.parse(text, "divider_8g8") == {"ratios_correct": 13, "headroom_mv": 89.34}


@pytest.mark.parametrize("text", [
    "",
    "divider_10g ss temp=-40.0: ratios_correct=13\n",
    "divider_8g8 ss temp=-40.0 vdd=0.665: the command of bench divider_8g8 exited with 1\n",
    "divider_8g8 ss temp=-40.0 vdd=0.665: ratios_correct=thirteen\n",
])
def test_parse_refuses_a_missing_or_garbled_line(text):
    assert crossings.parse(text, "divider_8g8") is None


def test_judge_lists_a_miss_and_a_failed_run():
    figures = {("ss_cold", "divider_8g8"): {"ratios_correct": 12, "headroom_mv": 80.0},
               ("ff_hot", "divider_8g8"): {"ratios_correct": 13, "headroom_mv": 30.0},
               ("ff_hot", "blocks"): None}
    misses = crossings.judge(figures)
    assert len(misses) == 2
    assert any("ss_cold divider_8g8: ratios_correct = 12" in miss for miss in misses)
    assert any(miss.startswith("ff_hot blocks: no figures") for miss in misses)


@pytest.mark.parametrize("first, second", [(-0.4, 12.0), (12.0, -0.4)])
def test_judge_catches_headroom_below_zero_at_either_crossing(first, second):
    figures = {("ss_passives", "divider_8g8"): {"ratios_correct": 13, "headroom_mv": first},
               ("ff_hot", "divider_10g"): {"ratios_correct_fast": 13, "headroom_mv": second}}
    misses = crossings.judge(figures)
    assert len(misses) == 1
    assert "headroom_mv = -0.4" in misses[0]


def test_judge_passes_headroom_at_zero():
    assert not crossings.judge({("ss_passives", "divider_8g8"): {"ratios_correct": 13, "headroom_mv": 0.0}})


def test_judge_catches_the_clear_check():
    assert crossings.judge({("ss_cold", "blocks"): {"reset_clear_ok": 0}})
    assert not crossings.judge({("ss_cold", "blocks"): {"reset_clear_ok": 1}})


def test_logged_run_with_an_exit_code_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    (tmp_path / "ss_cold_blocks.log").write_text(
        "signoff sim ...\nblocks ss temp=-40.0 vdd=0.665: bias_iref_ua=6.5\nexit code 1\n")
    assert crossings.logged("ss_cold", "blocks") is None
    (tmp_path / "ss_cold_blocks.log").write_text(
        "signoff sim ...\nblocks ss temp=-40.0 vdd=0.665: bias_iref_ua=6.5\nexit code 0\n")
    assert crossings.logged("ss_cold", "blocks") == {"bias_iref_ua": 6.5}
    assert crossings.logged("ff_hot", "blocks") is None
