import math

import numpy as np
import pytest

from bgr import measure


def test_box_tc_known_answer():
    temps = np.arange(-40, 126, 5.0)
    vref = 1.0 + 1.65e-3 * (temps - 27) / 165   # 1.65 mV over 165 K at 1 V: 10 ppm/C
    assert measure.box_tc_ppm(temps, vref, 1.0) == pytest.approx(10.0, rel=1e-6)


def test_box_tc_same_for_either_order_and_sign_of_slope():
    temps = np.arange(-40, 126, 5.0)
    bow = 1.0 - 2e-6 * (temps - 40) ** 2
    first = measure.box_tc_ppm(temps, bow, 1.0)
    assert measure.box_tc_ppm(temps[::-1], bow[::-1], 1.0) == pytest.approx(first)
    assert measure.box_tc_ppm(temps, 2.0 - bow, 1.0) == pytest.approx(first)


@pytest.mark.parametrize("vref, vref_27", [([1.0, math.nan], 1.0), ([1.0], 1.0), ([1.0, 1.0], 0.0), ([1.0, 1.0], math.nan)])
def test_box_tc_rejects_bad_data(vref, vref_27):
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm(np.arange(len(vref)) * 10.0, vref, vref_27)


def _rise(tau, t_end=1e-3, points=20001):
    time = np.linspace(0, t_end, points)
    return time, 1.0 - np.exp(-time / tau)


def test_start_time_of_a_first_order_rise():
    time, value = _rise(10e-6)
    # 1% band of a first-order rise is left at tau * ln(100)
    assert measure.start_time(time, value, 1.0, 0.0) == pytest.approx(10e-6 * math.log(100), rel=2e-3)
    assert measure.start_time(time, value, 1.0, 20e-6) == pytest.approx(10e-6 * math.log(100) - 20e-6, rel=5e-3)


def test_start_time_takes_the_last_exit_and_clips_at_zero():
    time = np.linspace(0, 100e-6, 1001)
    value = np.where(time < 30e-6, 1.0, 1.0)
    value[(time > 50e-6) & (time < 60e-6)] = 1.1   # leaves the band once more at 60 us
    assert measure.start_time(time, value, 1.0, 10e-6) == pytest.approx(50e-6, abs=0.2e-6)
    assert measure.start_time(time, value, 1.0, 90e-6) == 0.0


def test_start_time_of_a_fall_and_of_a_waveform_that_never_settles():
    time, value = _rise(10e-6)
    assert measure.start_time(time, 2.0 - value, 1.0, 0.0) == pytest.approx(10e-6 * math.log(100), rel=2e-3)
    assert measure.start_time(time, value * 0.5, 1.0, 0.0) == math.inf


def test_settle_error_known_answer_and_window():
    time, value = _rise(10e-6)
    error = measure.settle_error_pct(time, value, 1.0, 100e-6, 1e-3)
    assert error == pytest.approx(100 * math.exp(-10), rel=1e-3)
    early = measure.settle_error_pct(time, value, 1.0, 20e-6, 1e-3)
    assert early == pytest.approx(100 * math.exp(-2), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_error_pct(time, value, 1.0, 100e-6, 2e-3)


def test_settle_error_sees_a_waveform_resting_at_a_wrong_value():
    time = np.linspace(0, 1e-3, 101)
    assert measure.settle_error_pct(time, np.full(101, 0.2), 1.0, 1e-4, 1e-3) == pytest.approx(80.0)


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1.0 0 2.0\n 1e-6 1.5 1e-6 2.5\n")
    columns = measure.read_columns(path, ["a", "b"])
    assert list(columns["b"]) == [2.0, 2.5]
    path.write_text(" 0 1.0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a", "b"])
    path.write_text(" 0 1.0 0 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "none.txt", ["a"])


def test_settle_error_to_the_end_of_the_run_either_side():
    time = np.linspace(0, 200e-6, 2001)
    settling = 1.0 + 0.02 * np.exp(-time / 20e-6)
    # at 100 us the error is 2% * exp(-5)
    assert measure.settle_error_pct(time, settling, 1.0, 100e-6, time[-1]) == pytest.approx(2 * math.exp(-5), rel=1e-3)
    assert measure.settle_error_pct(time, 2.0 - settling, 1.0, 100e-6, time[-1]) == pytest.approx(2 * math.exp(-5), rel=1e-3)
    # a VREF at another code's value is the whole difference
    assert measure.settle_error_pct(time, np.full_like(time, 1.012), 1.024, 100e-6, time[-1]) == pytest.approx(1.1719, rel=1e-3)


def test_window_mean_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    wave = 2.0 * time
    # the mean of 2t from 2 to 10 is 12
    assert measure.window_mean(time, wave, 2.0) == pytest.approx(12.0)
    assert measure.window_mean(time, np.full_like(time, 1.0275), 0.3) == pytest.approx(1.0275)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, wave, 10.0)
    # a window inside the run: the mean of 2t from 1 to 3 is 4
    assert measure.window_mean(time, wave, 1.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, wave, 3.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, wave[:-1], 1.0, 3.0)


@pytest.mark.parametrize("vref, code_value, start", [
    ([1.0, math.nan, 1.0], 1.0, 0.0),
    ([1.0, 1.0, 1.0], math.nan, 0.0),
    ([1.0, 1.0, 1.0], 0.0, 0.0),
    ([1.0, 1.0, 1.0], 1.0, 5.0),
])
def test_bad_settle_input_to_the_end_is_refused(vref, code_value, start):
    with pytest.raises(measure.MeasureError):
        measure.settle_error_pct(np.arange(3.0), np.asarray(vref), code_value, start, 2.0)




def test_read_wave(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1.0 2.0\n 1e-6 1.5 2.5\n")
    time, columns = measure.read_wave(path, ["a", "b"])
    assert list(time) == [0.0, 1e-6]
    assert list(columns["a"]) == [1.0, 1.5] and list(columns["b"]) == [2.0, 2.5]
    for text in (" time v(a) v(b)\n 0 1.0 2.0\n 1e-6 1.5\n",      # a short line
                 " time v(a) v(b)\n 0 1.0 2.0\n 1e-6 1.5 x\n",      # garbled
                 " time v(a)\n 0 1.0\n 1e-6 1.5\n",                 # a column missing
                 " time v(a) v(b)\n 0 1.0 2.0\n",                    # one line only
                 " time v(a) v(b)\n 0 1.0 2.0\n 1e-6 nan 2.5\n"):   # not finite
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_wave(path, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wave(tmp_path / "none.txt", ["a", "b"])
