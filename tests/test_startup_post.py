import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from bgr import measure

_SPEC = importlib.util.spec_from_file_location(
    "startup_post", Path(__file__).resolve().parent.parent / "benches" / "startup_post.py")
startup_post = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(startup_post)


def _ringing(peak, t_end=100e-6, points=10001):
    # second-order step: its first peak lies 'peak' above the final value 1.0
    time = np.linspace(0, t_end, points)
    zeta = -math.log(peak) / math.sqrt(math.pi ** 2 + math.log(peak) ** 2)
    omega = 2 * math.pi * 100e3
    omega_d = omega * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    value = 1 - np.exp(-zeta * omega * time) * np.sin(omega_d * time + phase) / math.sqrt(1 - zeta ** 2)
    return time, value


def test_overshoot_of_a_known_step():
    time, value = _ringing(0.2)
    assert startup_post.overshoot_pct(time, value, 1.0) == pytest.approx(20.0, abs=0.05)
    assert startup_post.overshoot_pct(time, 2.0 * value, 2.0) == pytest.approx(20.0, abs=0.05)


def test_overshoot_is_zero_for_a_rise_from_below_and_counts_a_fall_from_above():
    time = np.linspace(0, 1e-3, 1001)
    assert startup_post.overshoot_pct(time, 1 - np.exp(-time / 1e-4), 1.0) == 0.0
    assert startup_post.overshoot_pct(time, 1 + 0.5 * np.exp(-time / 1e-4), 1.0) == pytest.approx(50.0)


def test_fall_back_found_and_absent():
    time = np.linspace(0, 100e-6, 1001)
    rise = 1 - np.exp(-time / 5e-6)
    assert startup_post.fall_back_time(time, rise, 1.0) is None
    dip = rise.copy()
    dip[(time > 40e-6) & (time < 45e-6)] = 0.1
    assert startup_post.fall_back_time(time, dip, 1.0) == pytest.approx(40.1e-6, abs=0.15e-6)
    # a waveform that starts high and only settles does not fall back
    assert startup_post.fall_back_time(time, 2.0 - rise, 1.0) is None


@pytest.mark.parametrize("function", [startup_post.overshoot_pct, startup_post.fall_back_time])
@pytest.mark.parametrize("value, final", [([1.0, math.nan], 1.0), ([1.0], 1.0), ([1.0, 1.0], 0.0), ([1.0, 1.0], math.nan)])
def test_bad_waveforms_are_refused(function, value, final):
    with pytest.raises(measure.MeasureError):
        function(np.arange(len(value)) * 1e-6, value, final)


def test_a_core_that_never_starts_is_refused():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        startup_post.fall_back_time(time, np.zeros_like(time) + 0.1, 1.0)


def test_vok_drops_counted():
    time = np.linspace(0, 10e-6, 1001)
    vdd = np.full_like(time, 3.3)
    vok = np.where(time > 2e-6, 3.3, 0.0)
    assert startup_post.vok_drops(time, vok, vdd) == 0
    vok[(time > 5e-6) & (time < 6e-6)] = 0.0
    assert startup_post.vok_drops(time, vok, vdd) == 1
    vok[(time > 8e-6) & (time < 8.5e-6)] = 0.1
    assert startup_post.vok_drops(time, vok, vdd) == 2
    # a dip that stays above the low level, or one before start, is no drop
    assert startup_post.vok_drops(time, np.where(time > 2e-6, 3.3, 0.0) - 2.0 * ((time > 5e-6) & (time < 6e-6)), vdd) == 0
    assert startup_post.vok_drops(time, vok, vdd, start=7e-6) == 1


def test_vok_drops_follow_the_supply():
    # VOK tracks a rising VDD; a fall below 30% of VDD while VDD is under 1 V does not count
    time = np.linspace(0, 10e-6, 1001)
    vdd = np.minimum(3.3, time / 5e-6 * 3.3)
    vok = vdd.copy()
    vok[(time > 1e-6) & (time < 1.2e-6)] = 0.0
    assert startup_post.vok_drops(time, vok, vdd) == 0
    vok[(time > 7e-6) & (time < 7.2e-6)] = 0.0
    assert startup_post.vok_drops(time, vok, vdd) == 1


@pytest.mark.parametrize("time, vok, vdd, start", [
    ([0.0, 1e-6], [3.3, math.nan], [3.3, 3.3], 0.0),
    ([0.0, 1e-6], [3.3, 0.0], [3.3], 0.0),
    ([0.0], [3.3], [3.3], 0.0),
    ([0.0, 1e-6], [3.3, 0.0], [3.3, 3.3], 2e-6),
])
def test_vok_drops_refuses_garbled_input(time, vok, vdd, start):
    with pytest.raises(measure.MeasureError):
        startup_post.vok_drops(np.array(time), np.array(vok), np.array(vdd), start=start)


def test_a_pulse_shorter_than_the_hold_is_not_a_start():
    time = np.linspace(0, 20e-6, 20001)
    core = np.where(time > 10e-6, 1.0, 0.0)
    core[(time > 1e-6) & (time < 1.005e-6)] = 0.95
    assert startup_post.fall_back_time(time, core, 1.0) is not None
    assert startup_post.fall_back_time(time, core, 1.0, hold=1e-6) is None


def test_a_start_that_holds_and_then_falls_is_counted_with_the_hold():
    time = np.linspace(0, 20e-6, 20001)
    core = np.where((time > 5e-6) & (time < 8e-6), 1.0, 0.0) + np.where(time > 12e-6, 1.0, 0.0)
    assert startup_post.fall_back_time(time, core, 1.0, hold=1e-6) == pytest.approx(8e-6, abs=2e-9)
