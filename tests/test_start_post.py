import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bgr import measure

_SPEC = importlib.util.spec_from_file_location(
    "start_post", Path(__file__).resolve().parent.parent / "benches" / "start_post.py")
start_post = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(start_post)

VDD = 3.3


def _write(path, names, rows):
    header = " ".join(["time"] + names)
    np.savetxt(path, rows, header=header, comments="")


def _run(folder, core_final=0.055, core_at_start=0.0, vok_dip=False, tvdd=0.0):
    # an EN edge at 2 us (or a VDD ramp), the core and bias settling within 10 us of it
    t0 = 2e-6 if tvdd == 0 else tvdd * 3.0 / VDD
    time = np.linspace(0, t0 + 200.2e-6, 20001)
    up = np.clip((time - t0) / 10e-6, 0, 1)
    vdd = np.full_like(time, VDD) if tvdd == 0 else np.minimum(VDD, time / tvdd * VDD)
    en = np.where(time > t0, VDD, 0.0) if tvdd == 0 else vdd
    waves = {name: np.zeros_like(time) for name in start_post.NAMES}
    waves.update(vdd_source=vdd, vdd=vdd, en=en, vref=1.016 * up, core=core_final * up + core_at_start,
                 bias=0.0613 * up, vbe2=0.66 * up, vbe3=0.65 * up, qa=0.68 * up, qb=0.63 * up)
    waves["vok"] = np.where(up > 0.5, vdd, 0.0)
    waves["idd"] = np.where(time > t0, 60e-6, 0.4e-6)
    if vok_dip:
        waves["vok"][(time > t0 + 50e-6) & (time < t0 + 51e-6)] = 0.0
    _write(folder / "start_wave.txt", start_post.NAMES, np.column_stack([time] + [waves[name] for name in start_post.NAMES]))


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_TVDD", raising=False)
    return tmp_path


def _figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_a_clean_start_from_power_down(bench, capsys):
    _run(bench)
    start_post.main()
    figures = _figures(capsys.readouterr().out)
    assert figures["t0_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["core_start_us"] == pytest.approx(9.9, abs=0.05)
    assert figures["settle_error_pct"] == 0
    assert figures["core_fall_backs"] == 0
    assert figures["vok_drops"] == 0
    assert figures["pd_core_mv"] == 0
    assert figures["pd_idd_ua"] == pytest.approx(0.4)


def test_a_start_on_a_ramp_has_no_power_down_figures(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TVDD", "1e-05")
    _run(bench, tvdd=1e-5)
    start_post.main()
    figures = _figures(capsys.readouterr().out)
    assert figures["t0_us"] == pytest.approx(1e-5 * 3.0 / VDD * 1e6, abs=1e-3)
    assert "pd_idd_ua" not in figures


def test_vok_dip_is_counted(bench, capsys):
    _run(bench, vok_dip=True)
    start_post.main()
    assert _figures(capsys.readouterr().out)["vok_drops"] == 1


def test_a_core_that_stays_down_fails(bench):
    _run(bench, core_final=0.0)
    with pytest.raises(SystemExit, match="no PTAT current"):
        start_post.main()


def test_a_run_that_does_not_start_from_power_down_fails(bench):
    _run(bench, core_at_start=0.05)
    with pytest.raises(SystemExit, match="not the power-down state"):
        start_post.main()


def test_a_missing_waveform_fails(bench):
    _run(bench)
    (bench / "start_wave.txt").unlink()
    with pytest.raises(SystemExit):
        start_post.main()


def test_edge_time_interpolates_and_refuses_a_missing_edge():
    time = np.array([0.0, 1.0, 2.0])
    assert start_post.edge_time(time, np.array([0.0, 0.0, 2.0]), 1.0) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        start_post.edge_time(time, np.zeros(3), 1.0)
    with pytest.raises(measure.MeasureError):
        start_post.edge_time(time, np.full(3, 2.0), 1.0)
