import math
import sys
from pathlib import Path

import numpy as np
import pytest

from bgr import model, trim

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_OVER_Q = 8.617333262e-5
LOG_8 = math.log(8)

# An ideal first-order bandgap: constant resistors, ideal diodes, no offsets
R1 = R_T = 13.2e3
R_BASE, R_LSB = 66970.0, 378.0
R6 = 470e3
SUMMER_OFFSET = 0.020
RESIDUAL_SLOPE = 20e-6   # V/K left in VREF at code 0 with G = 0
# VREF extrapolated to 0 K at code 0, so that the ideal part sits on the trim target at 27 C
VREF_0 = trim.VREF_TARGET - RESIDUAL_SLOPE * 300.15
TEMPS = np.arange(125.0, -41.0, -1.0)


def thermal_voltage(temps):
    return BOLTZMANN_OVER_Q * (np.asarray(temps) + 273.15)


def ptat_current(temps):
    return thermal_voltage(temps) * LOG_8 / R1


def ptat_slope(code):
    """dV/dT of I_PTAT R_O(code)."""
    return BOLTZMANN_OVER_Q * LOG_8 * (R_BASE + (code + 32) * R_LSB) / R1


def ideal_runs(gain=0.0, shift=0.0):
    """Block-run tables of the ideal bandgap.

    V_BE of one unit is V0(T) + V_T ln(I / 1 uA). V0 is chosen so that Q2 (four units at
    I_PTAT) has V_BE2 = VREF_0 - 20 mV + shift - b T exactly, which leaves VREF(T) = VREF_0 + shift +
    RESIDUAL_SLOPE T at code 0 when G = 0.
    """
    kelvin = TEMPS + 273.15
    slope_b = ptat_slope(0) - RESIDUAL_SLOPE
    v0 = VREF_0 - SUMMER_OFFSET + shift - slope_b * kelvin - thermal_voltage(TEMPS) * np.log(ptat_current(TEMPS) / 4 / 1e-6)
    currents = np.asarray(model.NPN_CURRENTS)
    npn = v0[:, None] + thermal_voltage(TEMPS)[:, None] * np.log(currents / 1e-6)[None, :]
    codes = np.asarray(model.CHAIN_CODES)
    points = np.asarray(model.SUMMER_POINTS)
    return model.BlockRuns(
        temps=TEMPS.copy(),
        npn_vbe=npn,
        core_current=ptat_current(TEMPS),
        chain_resistance=np.tile(R_BASE + (codes + 32) * R_LSB, (TEMPS.size, 1)),
        r1=np.full(TEMPS.size, R1),
        r_t=np.full(TEMPS.size, R_T),
        vtoi_i3=np.tile(np.asarray(model.VTOI_V_O) / R6, (TEMPS.size, 1)),
        summer_vref=np.tile(points[:, 1] + gain * points[:, 0] + SUMMER_OFFSET, (TEMPS.size, 1)),
    )


def test_first_order_box_tc_by_hand():
    parameters = model.fit(ideal_runs())
    values = model.vref(parameters, 0)["vref"]
    vref_27 = VREF_0 + RESIDUAL_SLOPE * 300.15
    assert values[model.room_index(parameters)] == pytest.approx(vref_27, abs=2e-6)
    # a straight line: (max - min) / (VREF at 27 C x 165 K) is the slope over VREF at 27 C
    assert model.box_tc(parameters.temps, values) == pytest.approx(RESIDUAL_SLOPE / vref_27 * 1e6, rel=0.01)


def test_fitted_parameters_of_the_ideal_bandgap():
    parameters = model.fit(ideal_runs(gain=1.1))
    assert parameters.gain == pytest.approx(1.1, abs=1e-9)
    assert parameters.r6 == pytest.approx(R6, rel=1e-9)
    assert parameters.r_lsb == pytest.approx(R_LSB, rel=1e-9)
    assert np.abs(parameters.core_offset).max() < 1e-9
    assert model.i_ptat(parameters) == pytest.approx(ptat_current(TEMPS), rel=1e-6)


def test_summer_adds_gain_times_v_be2_minus_v_be3():
    parameters = model.fit(ideal_runs(gain=1.1))
    state = model.vref(parameters, 0)
    room = model.room_index(parameters)
    current = ptat_current(27.0)
    v_o = state["v_o"][room]
    # both devices of four units: V_BE2 - V_BE3 = V_T ln(I_PTAT / I3), I3 = V_O / R6
    by_hand = 1.1 * thermal_voltage(27.0) * math.log(current * R6 / v_o) + SUMMER_OFFSET
    assert state["vref"][room] - v_o == pytest.approx(by_hand, abs=2e-6)
    assert by_hand > SUMMER_OFFSET


def test_trim_code_and_box_tc_after_trim():
    step = trim.lsb(ptat_current(27.0) * R_T)
    parameters = model.fit(ideal_runs(shift=3 * step))
    result = model.trimmed(parameters)
    assert result["code"] == -3
    vref_27 = VREF_0 + 3 * step + RESIDUAL_SLOPE * 300.15 - 3 * R_LSB * ptat_current(27.0)
    slope = ptat_slope(-3) - (ptat_slope(0) - RESIDUAL_SLOPE)
    assert result["vref"][model.room_index(parameters)] == pytest.approx(vref_27, abs=2e-6)
    assert result["box_tc_ppm"] == pytest.approx(abs(slope) / vref_27 * 1e6, rel=0.01)


def test_offsets_move_vref_the_right_way():
    parameters = model.fit(ideal_runs(gain=1.1))
    assert model.sensitivity(parameters, "v_os2") == pytest.approx(1.0, rel=1e-6)
    # V_OS1 adds to delta V_BE, so VREF rises by about R_O / R1 per volt
    assert model.sensitivity(parameters, "v_os1") == pytest.approx((R_BASE + 32 * R_LSB) / R1, rel=0.2)


def write_tables(folder, runs):
    """The tables as the bench's block runs write them with wrdata: (scale, value) pairs."""
    def write(name, columns):
        rows = np.column_stack([item for column in columns for item in (runs.temps, column)])
        np.savetxt(folder / name, rows, fmt="%.10e")

    write("npn.txt", runs.npn_vbe.T)
    write("core.txt", [runs.core_current])
    write("chain.txt", [*runs.chain_resistance.T, runs.r1, runs.r_t])
    for index, column in enumerate(runs.vtoi_i3.T):
        write(f"vtoi_{index}.txt", [column])
    for index, column in enumerate(runs.summer_vref.T):
        write(f"summer_{index}.txt", [column])


def test_tables_read_back(tmp_path):
    runs = ideal_runs(gain=1.1)
    write_tables(tmp_path, runs)
    found = model.read_runs(tmp_path)
    assert np.allclose(found.summer_vref, runs.summer_vref)
    assert model.box_tc(found.temps, model.vref(model.fit(found), 0)["vref"]) == pytest.approx(
        model.box_tc(runs.temps, model.vref(model.fit(runs), 0)["vref"]), rel=1e-6)


def test_missing_block_run_fails(tmp_path):
    write_tables(tmp_path, ideal_runs())
    (tmp_path / "vtoi_1.txt").unlink()
    with pytest.raises(model.ModelError, match="vtoi_1.txt"):
        model.read_runs(tmp_path)


def test_garbled_block_run_fails(tmp_path):
    write_tables(tmp_path, ideal_runs())
    lines = (tmp_path / "chain.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e+04", "e+0x", 1)
    (tmp_path / "chain.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="chain.txt"):
        model.read_runs(tmp_path)


def test_short_block_run_fails(tmp_path):
    write_tables(tmp_path, ideal_runs())
    lines = (tmp_path / "core.txt").read_text().splitlines()
    (tmp_path / "core.txt").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(model.ModelError, match="core.txt"):
        model.read_runs(tmp_path)


def test_not_a_number_in_a_block_run_fails():
    runs = ideal_runs()
    runs.summer_vref[12, 1] = math.nan
    with pytest.raises(model.ModelError, match="summer"):
        model.fit(runs)


def test_missing_room_temperature_fails():
    runs = ideal_runs()
    keep = np.abs(runs.temps - 27) > 0.5
    for name in ("temps", "core_current", "r1", "r_t"):
        setattr(runs, name, getattr(runs, name)[keep])
    for name in ("npn_vbe", "chain_resistance", "vtoi_i3", "summer_vref"):
        setattr(runs, name, getattr(runs, name)[keep])
    with pytest.raises(model.ModelError, match="27 C"):
        model.fit(runs)


def test_bench_table_reader_exits_on_a_short_table(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench

    np.savetxt(tmp_path / "core_chain.txt", np.ones((10, 2)))
    with pytest.raises(SystemExit):
        model_bench.read_table(tmp_path / "core_chain.txt", 1)


def test_yield_of_the_ideal_bandgap_without_draws():
    parameters = model.fit(ideal_runs())
    result = model.yield_run(parameters, 20, 0.0, 0.0, sigma_area=0.0)
    nominal = model.trimmed(parameters)
    assert result["refused"] == 0
    assert result["yield"] == 1.0
    assert np.allclose(result["box"], nominal["box_tc_ppm"])


def test_yield_counts_a_refused_trim_as_a_failure():
    parameters = model.fit(ideal_runs())
    # a 1 V sigma of summer offset puts V_REF - V_O outside the trim's window in nearly every draw
    result = model.yield_run(parameters, 5, 0.0, 1.0, sigma_area=0.0)
    assert result["refused"] >= 1
    assert round(result["yield"] * 5) + result["refused"] <= 5
