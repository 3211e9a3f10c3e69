import math
from pathlib import Path

import pytest

from bgr import trim

CASES = Path(__file__).parent / "cases" / "trim"


def test_lsb_near_design_step():
    # 1.5 mV at VREF from a 56 mV PTAT reading: catches a lost factor of 2 or a missing k_v
    assert trim.lsb(0.056) == pytest.approx(1.5e-3, rel=0.08)


def reading_pair(v_ref):
    """V_O and V_REF as a part gives them, V_REF - V_O at its designed +20 mV."""
    return v_ref - 0.020, v_ref


def test_vref_above_target_lowers_code():
    step = trim.lsb(0.056)
    v_o, v_ref = reading_pair(trim.VREF_TARGET + 4 * step)
    assert trim.new_code(0, v_o, 0.056, v_ref) == -4


def test_vref_below_target_raises_code():
    step = trim.lsb(0.056)
    v_o, v_ref = reading_pair(trim.VREF_TARGET - 7 * step)
    assert trim.new_code(5, v_o, 0.056, v_ref) == 12


def test_rounding_to_nearest_code():
    step = trim.lsb(0.056)
    v_o, v_ref = reading_pair(trim.VREF_TARGET + 2.4 * step)
    assert trim.new_code(0, v_o, 0.056, v_ref) == -2
    v_o, v_ref = reading_pair(trim.VREF_TARGET + 2.6 * step)
    assert trim.new_code(0, v_o, 0.056, v_ref) == -3


def test_files_in_both_orders():
    above = trim.read_readings(CASES / "above.txt")
    below = trim.read_readings(CASES / "below.txt")
    assert trim.new_code(**above) < above["code_now"]
    assert trim.new_code(**below) > below["code_now"]


@pytest.mark.parametrize("name, reading", [
    ("swapped.txt", "V_REF - V_O"),
    ("repeated.txt", "V_REF - V_O"),
    ("ptat_swapped.txt", "V_PTAT"),
    ("not_finite.txt", "V_PTAT"),
    ("out_of_range.txt", r"code \d+ is outside"),
])
def test_bad_readings_raise_and_name_the_reading(name, reading):
    with pytest.raises(trim.TrimError, match=reading):
        trim.new_code(**trim.read_readings(CASES / name))


@pytest.mark.parametrize("name, says", [
    ("garbled_unit.txt", "v_ref"),
    ("garbled_line.txt", "can't read"),
    ("missing.txt", "missing v_ptat"),
    ("twice.txt", "given twice"),
])
def test_garbled_files_raise(name, says):
    with pytest.raises(trim.TrimError, match=says):
        trim.read_readings(CASES / name)


def test_missing_file_raises(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.read_readings(tmp_path / "none.txt")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "1.0", True])
def test_non_numbers_raise(value):
    with pytest.raises(trim.TrimError, match="V_O"):
        trim.new_code(0, value, 0.056, 1.0)


@pytest.mark.parametrize("code", [-33, 32, 1.0, True])
def test_code_now_outside_range_raises(code):
    with pytest.raises(trim.TrimError, match="code_now"):
        trim.new_code(code, 0.990, 0.056, 1.0)


def test_command_prints_code_and_fails_on_bad_input(capsys):
    assert trim.main([str(CASES / "above.txt")]) == 0
    assert capsys.readouterr().out.strip() == f"code = {trim.new_code(**trim.read_readings(CASES / 'above.txt'))}"
    assert trim.main([str(CASES / "swapped.txt")]) == 1
    assert "V_REF - V_O" in capsys.readouterr().err


@pytest.mark.parametrize("offset, accepted", [
    (trim.OFFSET_RANGE[0] + 0.1e-3, True),
    (trim.OFFSET_RANGE[0] - 0.1e-3, False),
    (trim.OFFSET_RANGE[1] - 0.1e-3, True),
    (trim.OFFSET_RANGE[1] + 0.1e-3, False),
])
def test_offset_window_edges(offset, accepted):
    v_ref = trim.VREF_TARGET
    if accepted:
        assert trim.new_code(0, v_ref - offset, 0.056, v_ref) == 0
    else:
        with pytest.raises(trim.TrimError, match="V_REF - V_O"):
            trim.new_code(0, v_ref - offset, 0.056, v_ref)


def test_offset_window_edges_are_the_designed_ones():
    # catches a window put back to the first cut's or given in mV
    assert trim.OFFSET_RANGE == pytest.approx((0.0045, 0.036))
