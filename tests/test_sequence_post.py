import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from bgr import measure

_SPEC = importlib.util.spec_from_file_location(
    "sequence_post", Path(__file__).resolve().parent.parent / "benches" / "sequence_post.py")
sequence_post = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(sequence_post)

LEVEL = 0.6
PERIOD = 1e-6


def _pins(ready_at, vok_at=10e-6, reset_at=20e-6, t_end=None, cycles=16, ready_fall=None):
    """1.2 V pins sampled every 50 ns: a 1 MHz clock from 0.05 us, VOK, RST_N and READY steps."""
    t_end = t_end or max(vok_at or 0, reset_at or 0) + (cycles + 10) * PERIOD
    time = np.arange(0, t_end, 50e-9)
    clock = np.where((time - 0.05e-6) % PERIOD < PERIOD / 2, 1.2, 0.0) * (time >= 0.05e-6)
    step = lambda at: np.where(time >= at, 1.2, 0.0) if at is not None else np.zeros_like(time)  # noqa: E731
    ready = step(ready_at)
    if ready_fall is not None:
        ready[time >= ready_fall] = 0.0
    return time, ready, step(vok_at), step(reset_at), clock


def test_clock_count_from_the_later_of_vok_and_reset():
    time, ready, vok, reset, clock = _pins(ready_at=20e-6 + 18.5e-6)
    clocks, failures = sequence_post.ready_check(time, ready, vok, reset, clock, LEVEL, cycles=16)
    assert clocks == 19
    assert failures == 0
    # VOK later than the reset release: the count starts at VOK
    time, ready, vok, reset, clock = _pins(ready_at=30e-6 + 17.5e-6, vok_at=30e-6, reset_at=5e-6)
    assert sequence_post.ready_check(time, ready, vok, reset, clock, LEVEL, cycles=16) == (18, 0)


def test_early_ready_is_a_failure():
    time, ready, vok, reset, clock = _pins(ready_at=20e-6 + 8.5e-6)
    clocks, failures = sequence_post.ready_check(time, ready, vok, reset, clock, LEVEL, cycles=16)
    assert clocks == 9
    assert failures == 1
    # high before VOK: counted once, then again as too early
    time, ready, vok, reset, clock = _pins(ready_at=2e-6)
    assert sequence_post.ready_check(time, ready, vok, reset, clock, LEVEL, cycles=16)[1] == 2


def test_ready_held_by_reset_or_by_an_absent_supply():
    time, ready, vok, reset, clock = _pins(ready_at=None, reset_at=None, t_end=100e-6)
    assert sequence_post.ready_check(time, ready, vok, reset, clock, LEVEL, cycles=16) == (None, 0)
    time, ready, vok, reset, clock = _pins(ready_at=None, vok_at=None, reset_at=None, t_end=100e-6)
    assert sequence_post.ready_check(time, ready, vok, reset, clock, LEVEL, cycles=16) == (None, 0)
    # READY high under reset fails
    time, ready, vok, reset, clock = _pins(ready_at=40e-6, reset_at=None, t_end=100e-6)
    assert sequence_post.ready_check(time, ready, vok, reset, clock, LEVEL, cycles=16) == (None, 1)


def test_missing_and_falling_ready_are_failures():
    time, ready, vok, reset, clock = _pins(ready_at=None)
    assert sequence_post.ready_check(time, ready, vok, reset, clock, LEVEL, cycles=16) == (None, 1)
    # a run too short for the count is no failure
    time, ready, vok, reset, clock = _pins(ready_at=None, t_end=30e-6)
    assert sequence_post.ready_check(time, ready, vok, reset, clock, LEVEL, cycles=16) == (None, 0)
    time, ready, vok, reset, clock = _pins(ready_at=38.5e-6, ready_fall=41e-6)
    assert sequence_post.ready_check(time, ready, vok, reset, clock, LEVEL, cycles=16) == (19, 1)


def test_bad_pin_waveforms_are_refused():
    time, ready, vok, reset, clock = _pins(ready_at=38.5e-6)
    with pytest.raises(measure.MeasureError):
        sequence_post.ready_check(time, ready[:-1], vok, reset, clock, LEVEL)
    ready = ready.copy()
    ready[3] = math.nan
    with pytest.raises(measure.MeasureError):
        sequence_post.ready_check(time, ready, vok, reset, clock, LEVEL)


def test_rising_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert sequence_post.rising_edges(time, wave, 0.5).tolist() == pytest.approx([0.5, 3.0])
