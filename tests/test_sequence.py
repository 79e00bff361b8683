import re
import shutil
import subprocess

import pytest

from tb import reset

TESTBENCH = reset.ROOT / "tests" / "cases" / "sequence_tb.sv"
SETTLE, SEARCH, ACQUIRE, LOCKED, FAIL = range(5)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    folder = tmp_path_factory.mktemp("sequence")
    sources = [str(reset.ROOT / line) for line in reset.FILES.read_text().split()]
    path = folder / "sequence.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sequence_tb", "-o", str(path), *sources,
                    str(TESTBENCH)], check=True, timeout=60)
    return path


def run(image, *arguments):
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                          timeout=60, check=True)
    states = [tuple(int(value) for value in match)
              for match in re.findall(r"^state (\d+) band (\d+) ref (\d+)$", done.stdout, re.M)]
    return done.stdout, states


def test_cold_start_takes_settle_five_steps_and_a_lock(image):
    _, states = run(image, "+lock_band=7")
    assert [(state, band) for state, band, _ in states] == [(SEARCH, 8), (ACQUIRE, 7), (LOCKED, 7)]
    settle_end, search_end, locked = (ref for _, _, ref in states)
    assert 192 <= settle_end <= 198
    assert search_end - settle_end == 5 * 144
    assert 256 < locked - search_end <= 262


@pytest.mark.parametrize("target, band, search_cycles", [
    (7.8, 8, 5 * 144),     # the slower neighbour counts nearer 128
    (0.7, 1, 5 * 144),     # every bit rejected, band 0 counted last and band 1 kept
    (15.5, 15, 4 * 144),   # band 15 kept, no fifth count
])
def test_search_picks_the_band_nearest_the_target(image, target, band, search_cycles):
    _, states = run(image, f"+target={target}", f"+lock_band={band}")
    assert states[1][:2] == (ACQUIRE, band)
    assert states[1][2] - states[0][2] == search_cycles
    assert states[-1][0] == LOCKED


@pytest.mark.parametrize("lock_band, final, state", [
    (6, 6, LOCKED),    # fb slow on band 7, so band 6 is tried first
    (8, 8, LOCKED),    # fb fast, band 8 first
    (5, 8, FAIL),      # band 6, then band 8, then FAIL
])
def test_acquisition_retries_the_neighbours(image, lock_band, final, state):
    output, states = run(image, f"+lock_band={lock_band}")
    assert states[-1][0] == state
    assert f"end of start band {final} " in output


def test_stopped_reference_raises_lor_and_lock_waits_for_a_fresh_lock(image):
    output, _ = run(image, "+lock_band=7", "+scenario=reference")
    stopped = int(re.search(r"^reference stopped ref \d+ fb (\d+)$", output, re.M).group(1))
    raised = re.search(r"^pins lock 0 lol 0 lor 1 mon_flag 0 ref \d+ fb (\d+)$", output, re.M)
    assert raised and 16 <= int(raised.group(1)) - stopped <= 20
    after = output[output.index("reference back"):]
    assert re.search(r"^state 0 band", after, re.M)
    assert "lock 1" not in after.split("state 2")[0]
    assert re.search(r"^read 12 = 5 ", after, re.M)    # lock and sticky lor


def test_steady_error_gives_loss_of_lock_and_a_monitor_flag(image):
    output, states = run(image, "+lock_band=7", "+scenario=error")
    assert re.search(r"^pins lock 0 lol 1 lor 0 mon_flag 0", output, re.M)
    assert re.search(r"^pins lock 0 lol 1 lor 0 mon_flag 1", output, re.M)
    low = int(re.search(r"^read 13 = (\d+)", output, re.M).group(1))
    high = int(re.search(r"^read 14 = (\d+)", output, re.M).group(1))
    assert 256 * high + low in (1013, 1014)    # 1024 / 1.01
    assert re.search(r"^read 20 = 3 ", output, re.M)    # the capture write did not restart
    assert [state for state, _, _ in states].count(LOCKED) == 1


def test_early_loss_of_lock_steps_the_band_and_fails(image):
    output, states = run(image, "+lock_band=7", "+scenario=early")
    # fb slow, so the faster band 6 first, then band 8 (states are printed on a change of state)
    assert [(state, band) for state, band, _ in states][-4:] == [
        (ACQUIRE, 7), (LOCKED, 7), (ACQUIRE, 6), (FAIL, 8)]
    assert re.search(r"^read 12 = 18 ", output, re.M)    # sticky lol and cal_fail


def test_a_setting_outside_20_to_32_is_refused_whole(image):
    output, states = run(image, "+lock_band=7", "+scenario=whole")
    reads = re.findall(r"^read (\d+) = (\d+) ", output, re.M)
    assert reads == [("2", "0"), ("1", "10"), ("12", "32"), ("1", "6"), ("2", "2")]


def test_refused_write_keeps_p_and_an_accepted_one_restarts(image):
    output, states = run(image, "+lock_band=7", "+scenario=writes")
    assert re.search(r"^read 1 = 10 ", output, re.M)
    assert re.search(r"^read 12 = 33 ", output, re.M)    # lock and write error
    assert re.search(r"^read 2 = 1 ", output, re.M)
    assert states[-1][0] == SETTLE
