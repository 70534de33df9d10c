from pathlib import Path

import numpy as np
import pytest

from listra import pump_charge
from listra.wave import WaveError, parse_figures

CASES = Path(__file__).parent / "cases"
OFFSETS = [-20, -12, -6, -2, 0, 2, 6, 12, 20]


def log(control_shift=None, slope=20.0, zero=4.0):
    """charge_point lines of a straight curve of `slope` uV/ps a period through `zero` ps."""
    lines = ["Circuit: LISTRA PFD and pump"]
    for offset in OFFSETS:
        fine = slope * (offset - zero) * 1e-6 * pump_charge.PERIODS
        control = fine + (control_shift or {}).get(offset, 0.0) * 1e-6 * pump_charge.PERIODS
        lines.append(f"charge_point {offset} {control:.6e} {fine:.6e} 2000 16700")
    return "\n".join(lines) + "\n"


def test_equal_curves_have_no_gap():
    figures = pump_charge.step_gap(pump_charge.read_points(log()))
    assert figures["step_gap_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vctrl_slope_uv_per_ps"] == pytest.approx(20.0, rel=1e-4)
    assert figures["vctrl_zero_ps"] == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("shift, gap, at", [({-6: 10.0, 12: -4.0}, 0.5, -6), ({-6: 4.0, 12: -10.0}, 0.5, 12)])
def test_gap_is_the_largest_either_way_in_ps(shift, gap, at):
    figures = pump_charge.step_gap(pump_charge.read_points(log(shift)))
    assert figures["step_gap_ps"] == pytest.approx(gap, rel=1e-3)
    assert figures["step_gap_at_ps"] == at


def test_gap_scales_with_the_slope():
    steep = pump_charge.step_gap(pump_charge.read_points(log({2: 10.0}, slope=40.0)))
    assert steep["step_gap_ps"] == pytest.approx(0.25, rel=1e-3)


def test_a_rising_curve_fails():
    with pytest.raises(WaveError):
        pump_charge.step_gap(pump_charge.read_points(log(slope=-20.0)))


def test_garbled_short_or_missing_points_fail():
    with pytest.raises(WaveError):
        pump_charge.read_points((CASES / "pump_charge_garbled.log").read_text())
    with pytest.raises(WaveError):
        pump_charge.read_points("charge_point -20 1e-15\n")
    with pytest.raises(WaveError):
        pump_charge.read_points("no points here\n")
    with pytest.raises(WaveError):
        pump_charge.read_points(log().replace("charge_point 2 ", "charge_point 0 "))


def write_waves(folder, offset, shift_ns=0.0):
    t = np.arange(0, 34e-9, 5e-12)
    period = 4e-9
    phase = np.mod(t - 1.5e-9 - shift_ns * 1e-9, period)
    bph0p = np.where(phase < period / 2, 1.8, 0.0)
    upq = np.where((phase > 0.2e-9) & (phase < 0.3e-9), 1.8, 0.0)
    columns = [t, bph0p, t, 1.8 - bph0p, t, upq, t, upq]
    np.savetxt(folder / f"pump_charge_{offset}.txt", np.column_stack(columns))


def test_pulses_in_the_window_pass_and_late_ones_are_caught(tmp_path):
    write_waves(tmp_path, 0)
    assert pump_charge.pulses_outside(tmp_path) == []
    write_waves(tmp_path, 2, shift_ns=0.6)
    assert len(pump_charge.pulses_outside(tmp_path)) > 0


def test_main_prints_figures_and_fails_without_waves(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log({0: 6.0}))
    assert pump_charge.main([str(tmp_path)]) == 1
    write_waves(tmp_path, 0)
    assert pump_charge.main([str(tmp_path)]) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert figures["step_gap_ps"] == pytest.approx(0.3, rel=1e-2)
