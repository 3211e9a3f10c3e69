"""VREF against temperature, offsets and npn area, from the signal-flow equations fitted to block runs."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from bgr import measure, trim

ROOM = 27.0
BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
UNITS = {"qa": 2, "qb": 16, "q2": 4, "q3": 4}

# Block-run settings, shared by the bench that writes the decks and the reader of their tables
NPN_CURRENTS = (0.125e-6, 0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6)   # A into one unit
CHAIN_CURRENT = 6e-6                                                 # A into the trim chain copies
CHAIN_CODES = (-32, 0, 31)
RESISTOR_VOLTAGE = 0.055                                             # V across the R1 and R_T replicas
VTOI_V_O = (0.97, 1.03)                                              # V
SUMMER_POINTS = ((0.010, 1.00), (0.025, 1.00), (0.018, 0.97), (0.018, 1.03))  # (V_BE2 - V_BE3, V_O)
SUMMER_V_O = 1.00                                                    # V, V_O about which the summer is fitted

# Fit quality that the tables must reach
VBE_FIT_DEGREE = 3
VBE_FIT_RESIDUAL_MAX = 50e-6     # V
SUMMER_FIT_RESIDUAL_MAX = 20e-6  # V
CORE_ITERATIONS = 8


class ModelError(ValueError):
    """Block-run data or a result that the model can't use."""


@dataclass
class BlockRuns:
    """Tables of the block runs, one row a temperature."""

    temps: np.ndarray          # C
    npn_vbe: np.ndarray        # V, one column for each of NPN_CURRENTS
    core_current: np.ndarray   # A, I_PTAT out of the core at code 0
    chain_resistance: np.ndarray  # ohm, one column for each of CHAIN_CODES
    r1: np.ndarray             # ohm
    r_t: np.ndarray            # ohm
    vtoi_i3: np.ndarray        # A, one column for each of VTOI_V_O
    summer_vref: np.ndarray    # V, one column for each of SUMMER_POINTS


@dataclass
class Parameters:
    temps: np.ndarray
    vbe_polynomial: np.ndarray  # V against ln(unit current / 1 uA), lowest order first, a row a temperature
    r1: np.ndarray
    r_t: np.ndarray
    core_offset: np.ndarray     # V, the core's own offset: I_PTAT R1 - delta V_BE of the nominal part
    r_base: np.ndarray
    r_lsb: np.ndarray
    r6: np.ndarray              # ohm, slope of V_O over I3
    vtoi_offset: np.ndarray     # V, V_O at which I3 would be zero
    gain: np.ndarray            # G of the summer
    summer_v_o_gain: np.ndarray  # VREF - V_O per volt of V_O - SUMMER_V_O
    summer_offset: np.ndarray   # V, summer and buffer together


def _table(name, values, shape):
    array = np.asarray(values, dtype=float)
    if array.shape != shape:
        raise ModelError(f"{name}: shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: holds a value that is not finite")
    return array


def check_runs(runs):
    temps = _table("temperatures", runs.temps, np.shape(runs.temps))
    if temps.ndim != 1 or temps.size < 3:
        raise ModelError("temperatures: need at least three")
    if np.any(np.diff(np.sort(temps)) <= 0):
        raise ModelError("temperatures: repeated")
    if not np.any(np.abs(temps - ROOM) < 1e-6):
        raise ModelError(f"temperatures: {ROOM:g} C is missing, the trim readings need it")
    count = temps.size
    checked = BlockRuns(
        temps=temps,
        npn_vbe=_table("npn V_BE", runs.npn_vbe, (count, len(NPN_CURRENTS))),
        core_current=_table("core I_PTAT", runs.core_current, (count,)),
        chain_resistance=_table("trim chain", runs.chain_resistance, (count, len(CHAIN_CODES))),
        r1=_table("R1", runs.r1, (count,)),
        r_t=_table("R_T", runs.r_t, (count,)),
        vtoi_i3=_table("V-to-I I3", runs.vtoi_i3, (count, len(VTOI_V_O))),
        summer_vref=_table("summer VREF", runs.summer_vref, (count, len(SUMMER_POINTS))),
    )
    for name, values in (("core I_PTAT", checked.core_current), ("R1", checked.r1), ("R_T", checked.r_t),
                         ("trim chain", checked.chain_resistance), ("V-to-I I3", checked.vtoi_i3)):
        if np.any(values <= 0):
            raise ModelError(f"{name}: holds a value that is not positive")
    if np.any(np.diff(checked.npn_vbe, axis=1) <= 0):
        raise ModelError("npn V_BE: does not rise with the current at every temperature")
    return checked


# Fit

def fit(runs):
    runs = check_runs(runs)
    temps = runs.temps

    # V_BE of one unit, a polynomial in ln(I) at each temperature
    log_current = np.log(np.asarray(NPN_CURRENTS) / 1e-6)
    polynomial = np.array([np.polynomial.polynomial.polyfit(log_current, row, VBE_FIT_DEGREE) for row in runs.npn_vbe])
    residual = runs.npn_vbe - np.array([np.polynomial.polynomial.polyval(log_current, row) for row in polynomial])
    if np.abs(residual).max() > VBE_FIT_RESIDUAL_MAX:
        raise ModelError(f"npn V_BE: fit residual {np.abs(residual).max() * 1e6:.1f} uV")

    # trim chain, linear in the code
    codes = np.asarray(CHAIN_CODES, dtype=float) + 32
    lsb, base = np.polyfit(codes, runs.chain_resistance.T, 1)

    # V-to-I: I3 = (V_O - offset) / R6
    v_o = np.asarray(VTOI_V_O)
    slope, intercept = np.polyfit(v_o, runs.vtoi_i3.T, 1)
    if np.any(slope <= 0):
        raise ModelError("V-to-I: I3 does not rise with V_O")

    # summer and buffer: VREF - V_O = G dV + a (V_O - SUMMER_V_O) + offset
    points = np.asarray(SUMMER_POINTS)
    design = np.column_stack([points[:, 0], points[:, 1] - SUMMER_V_O, np.ones(len(points))])
    rise = runs.summer_vref - points[:, 1]
    solution, *_ = np.linalg.lstsq(design, rise.T, rcond=None)
    residual = rise - (design @ solution).T
    if np.abs(residual).max() > SUMMER_FIT_RESIDUAL_MAX:
        raise ModelError(f"summer: fit residual {np.abs(residual).max() * 1e6:.1f} uV")

    parameters = Parameters(
        temps=temps, vbe_polynomial=polynomial, r1=runs.r1, r_t=runs.r_t, core_offset=np.zeros_like(temps),
        r_base=base, r_lsb=lsb, r6=1 / slope, vtoi_offset=-intercept / slope,
        gain=solution[0], summer_v_o_gain=solution[1], summer_offset=solution[2])
    parameters.core_offset = runs.core_current * runs.r1 - delta_v_be(parameters, runs.core_current)
    return parameters


# Equations

def v_be(parameters, current, area):
    """V_BE of a device of `area` units (sum of the unit areas) carrying `current`."""
    x = np.log(np.asarray(current) / np.asarray(area) / 1e-6)
    coefficients = parameters.vbe_polynomial
    return sum(coefficients[:, order] * x**order for order in range(coefficients.shape[1]))


def delta_v_be(parameters, current, area_a=UNITS["qa"], area_b=UNITS["qb"]):
    return v_be(parameters, current, area_a) - v_be(parameters, current, area_b)


def i_ptat(parameters, v_os1=0.0, area_a=UNITS["qa"], area_b=UNITS["qb"]):
    """I_PTAT = (delta V_BE + core offset + V_OS1) / R1, solved by iteration."""
    extra = parameters.core_offset + np.asarray(v_os1)
    thermal_voltage = BOLTZMANN_OVER_Q * (parameters.temps + 273.15)
    current = (thermal_voltage * math.log(UNITS["qb"] / UNITS["qa"]) + extra) / parameters.r1
    for _ in range(CORE_ITERATIONS):
        current = (delta_v_be(parameters, current, area_a, area_b) + extra) / parameters.r1
    if not np.all(current > 0):
        raise ModelError("I_PTAT: the core gives no positive current")
    return current


def r_o(parameters, code):
    return parameters.r_base + (np.asarray(code) + 32) * parameters.r_lsb


def v_o(parameters, current, code, area_q2=UNITS["q2"]):
    """V_O = V_BE2 + I_PTAT R_O(k)."""
    return v_be(parameters, current, area_q2) + current * r_o(parameters, code)


def i3(parameters, v_o_value):
    """I3 = (V_O - V-to-I offset) / R6."""
    return (v_o_value - parameters.vtoi_offset) / parameters.r6


def vref(parameters, code, v_os1=0.0, v_os2=0.0, areas=None):
    """VREF = V_O + G (V_BE2 - V_BE3) + summer terms + V_OS2, on the block runs' temperatures."""
    areas = {**UNITS, **(areas or {})}
    current = i_ptat(parameters, v_os1, areas["qa"], areas["qb"])
    v_be2 = v_be(parameters, current, areas["q2"])
    out = v_o(parameters, current, code, areas["q2"])
    v_be3 = v_be(parameters, i3(parameters, out), areas["q3"])
    summer = (parameters.gain * (v_be2 - v_be3) + parameters.summer_v_o_gain * (out - SUMMER_V_O)
              + parameters.summer_offset)
    return {"i_ptat": current, "v_o": out, "v_be2": v_be2, "v_be3": v_be3, "vref": out + summer + np.asarray(v_os2)}


# Trim and figures

def room_index(parameters):
    return int(np.flatnonzero(np.abs(parameters.temps - ROOM) < 1e-6)[0])


def readings(parameters, v_os1=0.0, v_os2=0.0, areas=None):
    """The three test-pin readings at 27 C and code 0; VPTAT is I_PTAT R_T."""
    state = vref(parameters, 0, v_os1, v_os2, areas)
    room = room_index(parameters)
    return {"v_o": float(state["v_o"][..., room]), "v_ptat": float(state["i_ptat"][..., room] * parameters.r_t[room]),
            "v_ref": float(state["vref"][..., room])}


def trim_code(found):
    try:
        return trim.new_code(0, found["v_o"], found["v_ptat"], found["v_ref"])
    except trim.TrimError as error:
        raise ModelError(f"trim refused the model's readings: {error}") from None


def box_grid(temps):
    """The box TC's points: -40 to 125 C in 5 K steps."""
    grid = np.arange(-40, 126, 5)
    found = [np.flatnonzero(np.abs(temps - point) < 1e-6) for point in grid]
    if any(index.size == 0 for index in found):
        raise ModelError("temperatures: the 5 K grid from -40 to 125 C is not all there")
    return np.array([index[0] for index in found])


def box_tc(temps, vref_values):
    """Box TC over -40 to 125 C in 5 K steps, against VREF at 27 C."""
    temps, vref_values = np.asarray(temps, dtype=float), np.asarray(vref_values, dtype=float)
    room = np.flatnonzero(np.abs(temps - ROOM) < 1e-6)
    if room.size == 0:
        raise ModelError("temperatures: 27 C is missing")
    grid = box_grid(temps)
    try:
        return measure.box_tc_ppm(temps[grid], vref_values[grid], float(vref_values[room[0]]))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def trimmed(parameters, v_os1=0.0, v_os2=0.0, areas=None):
    """Readings, code, VREF(T) and box TC after the product trim."""
    found = readings(parameters, v_os1, v_os2, areas)
    code = trim_code(found)
    values = vref(parameters, code, v_os1, v_os2, areas)["vref"]
    return {"readings": found, "code": code, "vref": values, "box_tc_ppm": box_tc(parameters.temps, values)}


def sensitivity(parameters, name, step=1e-4):
    """dVREF/dV_OS at 27 C and code 0, from the equations."""
    room = room_index(parameters)
    up = vref(parameters, 0, **{name: step})["vref"][room]
    down = vref(parameters, 0, **{name: -step})["vref"][room]
    return float((up - down) / (2 * step))


# Yield

def yield_run(parameters, samples, sigma_v_os1, sigma_v_os2, sigma_area=0.1, seed=1,
              box_tc_max=50.0, trim_error_max=3e-3):
    """Fixed-seed draws of V_OS1, V_OS2 and every npn unit's area through the trim and the sweep."""
    generator = np.random.default_rng(seed)
    draws = {name: 1 + sigma_area * generator.standard_normal((samples, count)) for name, count in UNITS.items()}
    v_os1 = sigma_v_os1 * generator.standard_normal(samples)
    v_os2 = sigma_v_os2 * generator.standard_normal(samples)
    room = room_index(parameters)

    box = np.full(samples, np.nan)
    trim_error = np.full(samples, np.nan)
    untrimmed = np.zeros(samples)
    refused = {}
    for index in range(samples):
        areas = {name: draws[name][index].sum() for name in UNITS}
        found = readings(parameters, v_os1[index], v_os2[index], areas)
        untrimmed[index] = found["v_ref"] - trim.VREF_TARGET
        try:
            code = trim.new_code(0, found["v_o"], found["v_ptat"], found["v_ref"])
        except trim.TrimError as refusal:
            reason = str(refusal).split(":")[0]
            refused[reason] = refused.get(reason, 0) + 1
            continue
        values = vref(parameters, code, v_os1[index], v_os2[index], areas)["vref"]
        box[index] = box_tc(parameters.temps, values)
        trim_error[index] = values[room] - trim.VREF_TARGET

    # a refused part fails both bars
    box_ok = np.nan_to_num(box, nan=np.inf) <= box_tc_max
    trim_ok = np.abs(np.nan_to_num(trim_error, nan=np.inf)) <= trim_error_max
    passed = box_ok & trim_ok
    trimmed_any = np.isfinite(box).any()
    return {
        "samples": samples, "refused": sum(refused.values()), "refused_reasons": refused,
        "box": box, "error": trim_error, "untrimmed": untrimmed,
        "box_yield": float(np.mean(box_ok)), "trim_yield": float(np.mean(trim_ok)), "yield": float(np.mean(passed)),
        "box_tc_p99_ppm": float(np.nanpercentile(box, 99)) if trimmed_any else math.nan,
        "box_tc_max_ppm": float(np.nanmax(box)) if trimmed_any else math.nan,
        "untrimmed_sigma_mv": float(np.std(untrimmed) * 1e3),
        # one-sided 95% lower bound of the pass fraction (Clopper-Pearson)
        "yield_lower_95": (float(stats.beta.ppf(0.05, passed.sum(), samples - passed.sum() + 1))
                           if passed.any() else 0.0),
    }


# Block-run tables on disk

def read_runs(folder):
    """BlockRuns from the tables that the model bench's block runs wrote with wrdata."""
    folder = Path(folder)

    def columns(name, names):
        try:
            return measure.read_columns(folder / name, names)
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None

    npn = columns("npn.txt", [f"q{index}" for index in range(len(NPN_CURRENTS))])
    temps = npn["scale"]

    def same_grid(name, table):
        if table["scale"].shape != temps.shape or np.abs(table["scale"] - temps).max() > 1e-6:
            raise ModelError(f"{name}: its temperatures differ from the npn run's")
        return table

    core = same_grid("core.txt", columns("core.txt", ["i_ptat"]))
    chain = same_grid("chain.txt", columns("chain.txt", [f"code{index}" for index in range(len(CHAIN_CODES))]
                                              + ["r1", "r_t"]))
    vtoi = [same_grid(f"vtoi_{index}.txt", columns(f"vtoi_{index}.txt", ["i3"])) for index in range(len(VTOI_V_O))]
    summer = [same_grid(f"summer_{index}.txt", columns(f"summer_{index}.txt", ["vref"]))
              for index in range(len(SUMMER_POINTS))]
    return check_runs(BlockRuns(
        temps=temps,
        npn_vbe=np.column_stack([npn[f"q{index}"] for index in range(len(NPN_CURRENTS))]),
        core_current=core["i_ptat"],
        chain_resistance=np.column_stack([chain[f"code{index}"] for index in range(len(CHAIN_CODES))]),
        r1=chain["r1"], r_t=chain["r_t"],
        vtoi_i3=np.column_stack([table["i3"] for table in vtoi]),
        summer_vref=np.column_stack([table["vref"] for table in summer]),
    ))
