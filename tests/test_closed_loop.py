import pytest

import math

from model.edge import Loop
from tb.closed_loop import Clocks, HarnessError, fall_bound, femtoseconds, follow_frac
from tests.cases import loop_blocks

NS = 1_000_000      # fs


def test_falls_follow_their_rises_by_the_clock_width():
    clocks = Clocks()
    clocks.rise("ref", 4 * NS)
    clocks.rise("fb", 5 * NS)
    assert clocks.falls_until(5 * NS) == []
    assert clocks.falls_until(6 * NS) == [(5 * NS + NS // 2, ["fb"]), (6 * NS, ["ref"])]
    assert clocks.falls == {}


def test_falls_are_merged_in_time_order_whichever_clock_rose_first():
    clocks = Clocks()
    clocks.rise("fb", 3 * NS + NS // 2)
    clocks.rise("ref", 4 * NS)
    assert clocks.falls_until(10 * NS) == [(4 * NS, ["fb"]), (6 * NS, ["ref"])]
    clocks.rise("ref", 10 * NS)
    clocks.rise("fb", 11 * NS + NS // 2)
    assert clocks.falls_until(20 * NS) == [(12 * NS, ["fb", "ref"])]


def test_a_fall_at_the_next_edge_is_taken_before_it():
    clocks = Clocks(widths={"ref": 2e-9, "fb": 1e-9})
    clocks.rise("fb", 0)
    assert clocks.falls_until(NS) == [(NS, ["fb"])]
    clocks.rise("fb", NS)


def test_a_clock_rising_while_high_fails():
    clocks = Clocks()
    clocks.rise("fb", 0)
    with pytest.raises(HarnessError):
        clocks.rise("fb", NS // 4)


def test_model_seconds_round_to_whole_femtoseconds():
    assert femtoseconds(4e-9) == 4 * NS
    assert femtoseconds(1.0000000000004e-6) == 1000 * NS
    assert femtoseconds(123.4567e-15) == 123


def test_a_run_stops_at_the_next_fb_fall():
    # simulator 3 us ahead of the model, fall 0.5 ns after a rise at model time 10 ns
    offset = 3e-6
    fall = femtoseconds(offset + 10.5e-9)
    assert fall_bound(math.inf, fall, offset, 10e-9) == pytest.approx(10.5e-9, abs=1e-15)
    assert fall_bound(10.2e-9, fall, offset, 10e-9) == 10.2e-9


def test_a_fall_already_due_stops_the_run_where_the_model_is():
    offset = 3e-6
    fall = femtoseconds(offset + 10.5e-9)
    assert fall_bound(math.inf, fall, offset, 10.6e-9) == 10.6e-9
    assert fall_bound(20e-9, None, offset, 10e-9) == 20e-9


# fractional mode in the model

LOCK = 0.35 - 0.05e9 / loop_blocks.KVCO     # band 1 at 8 GHz


def model(vctrl=LOCK):
    return Loop(loop_blocks.make(), 32, 1, 7, vctrl, first_reference=4e-9)


def test_frac_puts_in_the_stretch_and_the_sampler_and_takes_them_out():
    loop = model()
    follow_frac(loop, 1)
    assert loop.stretch == 3 and loop.sampling and loop.duty == 0.5
    follow_frac(loop, 0)
    assert loop.stretch == 0 and not loop.sampling


def test_the_switch_stays_closed_while_hold_is_high():
    # vctrl well off the hold voltage, so the hold moves it through every reference high time
    sampled, plain = model(0.2), model(0.2)
    follow_frac(sampled, 1)
    for loop in (sampled, plain):
        loop.set_hold(True)
    for until in (5e-9, 7e-9, 39e-9):
        sampled.run(until)
        plain.run(until)
        assert sampled.reference_high == (until == 5e-9)
        assert sampled.held == 0.0
        assert sampled.control == pytest.approx(plain.control, abs=1e-12) and sampled.control > 0.2


@pytest.mark.parametrize("frac", [None, 2, -1, "1", True])
def test_a_frac_level_other_than_0_or_1_fails(frac):
    loop = model()
    with pytest.raises(HarnessError):
        follow_frac(loop, frac)
    assert loop.stretch == 0 and not loop.sampling
