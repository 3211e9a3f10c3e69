import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("trim_post", Path(__file__).parent.parent / "benches" / "trim_post.py")
trim_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_post)


CODES = 33


def staircase(value_of_code, step=10e-9, sign=1):
    """Time, staircase and a waveform that holds value_of_code(k) while the staircase is at k."""
    time = np.arange(0, trim_post.START + CODES * trim_post.HOLD, step)
    code = sign * np.clip(np.ceil((time - trim_post.START) / trim_post.HOLD - 1e-9), 0, CODES - 1)
    return time, code, np.array([value_of_code(int(k)) for k in code])


def test_each_code_reads_its_own_value():
    time, code, wave = staircase(lambda k: 1.0 + 1.5e-3 * k, sign=-1)
    values = trim_post.code_values(time, wave, code, CODES, sign=-1)
    assert values[0] == pytest.approx(1.0, abs=1e-9)
    assert values[32] == pytest.approx(1.0 - 48e-3, abs=1e-9)
    assert np.diff(values) == pytest.approx(np.full(32, -1.5e-3), abs=1e-9)


def test_a_staircase_in_the_other_direction_is_refused():
    time, code, wave = staircase(lambda k: float(k), sign=-1)
    with pytest.raises(Exception, match="staircase"):
        trim_post.code_values(time, wave, code, CODES, sign=1)


def test_a_staircase_out_of_step_is_refused():
    time, code, wave = staircase(lambda k: float(k))
    with pytest.raises(Exception, match="staircase"):
        trim_post.code_values(time, wave, code + 1, CODES)


def test_a_short_run_is_refused():
    time, code, wave = staircase(lambda k: float(k))
    keep = time < trim_post.START + 20 * trim_post.HOLD
    with pytest.raises(Exception, match="no points"):
        trim_post.code_values(time[keep], wave[keep], code[keep], CODES)
