"""PTAT trim code from the three test-pin readings at 27 C."""

import argparse
import math
import sys

# Design constants of the trim chain, at 27 C
VREF_TARGET = 1.0143       # V, VREF at 27 C at the setting of least box TC on a typical part (tc bench, tt)
R_LSB_OVER_R_T = 0.02868   # R_LSB / R_T: one w=1u l=1.2u rppd unit over five w=1u l=10u units, tt 27 C
K_V = 0.971                # share of a V_O step that reaches VREF, I3 following V_O/R6 (trim bench, tt)
CODE_MIN, CODE_MAX = -32, 31

# Plausible windows; a swapped or repeated reading lands outside one of them
V_O_RANGE = (0.90, 1.15)
V_REF_RANGE = (0.90, 1.15)
V_PTAT_RANGE = (0.045, 0.065)
# V_REF - V_O is a designed +20 mV. The window spans the nominal part at the three corners
# (20.2 to 20.4 mV, tc bench) widened by 5 sigma of the mismatch run (3.08 mV over the 24 samples
# with a figure at tt, tc bench in the CI run of commit fec42e5 on 2026-12-24 07:52 UTC), and its
# low end stays above +3 mV so that swapped (about -20 mV) and repeated (0 mV) readings fall
# outside it.
OFFSET_RANGE = (0.0045, 0.036)


class TrimError(ValueError):
    """A reading or a result that the trim must not use."""


def _reading(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise TrimError(f"{name}: {value!r} is not finite")
    if not low <= value <= high:
        raise TrimError(f"{name}: {value:.6g} V is outside {low:g} to {high:g} V")
    return float(value)


def lsb(v_ptat):
    """VREF step of one code, from the VPTAT reading."""
    if R_LSB_OVER_R_T <= 0:
        raise TrimError("R_LSB_OVER_R_T is not set")
    return v_ptat * R_LSB_OVER_R_T * K_V


def new_code(code_now, v_o, v_ptat, v_ref, target=VREF_TARGET):
    """Code that brings VREF to target; raises TrimError, never clamps."""
    if isinstance(code_now, bool) or not isinstance(code_now, int) or not CODE_MIN <= code_now <= CODE_MAX:
        raise TrimError(f"code_now: {code_now!r} is not a code from {CODE_MIN} to {CODE_MAX}")
    v_o = _reading("V_O", v_o, *V_O_RANGE)
    v_ptat = _reading("V_PTAT", v_ptat, *V_PTAT_RANGE)
    v_ref = _reading("V_REF", v_ref, *V_REF_RANGE)
    offset = v_ref - v_o
    if not OFFSET_RANGE[0] <= offset <= OFFSET_RANGE[1]:
        raise TrimError(f"V_REF - V_O: {offset * 1e3:.3f} mV is outside {OFFSET_RANGE[0] * 1e3:g} to "
                        f"{OFFSET_RANGE[1] * 1e3:g} mV (swapped or repeated readings?)")

    code = code_now + round((target - v_ref) / lsb(v_ptat))
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"code {code} is outside {CODE_MIN} to {CODE_MAX}: VREF {v_ref:.4f} V is beyond the trim range")
    return code


def read_readings(path):
    """Readings file: one 'name = value' a line, names code_now, v_o, v_ptat, v_ref."""
    wanted = {"code_now", "v_o", "v_ptat", "v_ref"}
    found = {}
    try:
        text = open(path, encoding="ascii").read()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or name not in wanted:
            raise TrimError(f"{path}:{number}: can't read {line.strip()!r}")
        if name in found:
            raise TrimError(f"{path}:{number}: {name} is given twice")
        try:
            found[name] = int(value) if name == "code_now" else float(value)
        except ValueError:
            raise TrimError(f"{path}:{number}: {name}: {value.strip()!r} is not a number") from None
    missing = sorted(wanted - found.keys())
    if missing:
        raise TrimError(f"{path}: missing {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="PTAT trim code from the test-pin readings at 27 C")
    parser.add_argument("readings", help="file of code_now, v_o, v_ptat and v_ref, one 'name = value' a line")
    args = parser.parse_args(argv)
    try:
        found = read_readings(args.readings)
        code = new_code(found["code_now"], found["v_o"], found["v_ptat"], found["v_ref"])
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
