import re

import numpy as np
import pytest

from listra import step


def test_window_corners_follow_each_reference_edge():
    times = step.window_corners(1.0, 8.0, 500, fine_ps=10, window_ps=(-200, 500))
    per_edge = len(times) // 2
    assert per_edge == 15 + 71
    # the reference's squaring stages at twice the gap, then the PFD's window
    assert times[0] == pytest.approx(1.0)
    assert times[14] == pytest.approx(1.28)
    assert times[15] == pytest.approx(1.3)
    assert times[per_edge - 1] == pytest.approx(2.0)
    assert times[per_edge] == pytest.approx(5.0)
    assert np.diff(times[:15]) == pytest.approx([0.02] * 14)
    assert np.diff(times[15:per_edge]) == pytest.approx([0.01] * 70)
    # halving the step doubles the corners over the same spans
    half = step.window_corners(1.0, 8.0, 500, fine_ps=5, window_ps=(-200, 500))
    assert len(half) == 2 * (29 + 141)
    assert half[29 + 140] == pytest.approx(2.0)


def test_window_corners_stop_before_the_run_ends():
    times = step.window_corners(0.0, 4.6, 550, fine_ps=10, window_ps=(-200, 500))
    assert max(times) < 4.6
    assert min(times) == pytest.approx(0.02)
    with pytest.raises(step.StepError):
        step.window_corners(0.0, 10.0, 500, fine_ps=0)


def test_windows_must_not_overlap():
    # the PFD's window would begin at 250 ps, inside the reference's (to 280 ps)
    with pytest.raises(step.StepError):
        step.window_offsets(350, window_ps=(-100, 450))
    assert step.window_offsets(400, window_ps=(-100, 450))[15] == pytest.approx(300)


def test_window_source_is_a_pwl_of_its_corners():
    text = step.window_source([1.3, 1.31])
    assert "pwl(0 0 1.3000n 0 1.3100n 0)" in text
    with pytest.raises(step.StepError):
        step.window_source([])


def test_window_misses_edges_either_side():
    inside = [1.31e-9, 1.5e-9, 1.99e-9, 5.45e-9]
    assert len(step.window_misses(inside, 1.0, 500, window_ps=(-200, 500))) == 0
    early, late = 1.25e-9, 6.05e-9
    missed = step.window_misses(inside + [early, late], 1.0, 500, window_ps=(-200, 500))
    assert list(missed) == pytest.approx([early, late])


def test_reference_delay_by_corner_and_nearest():
    assert step.reference_delay_ps("ss_hot") == step.REFERENCE_DELAY_PS["ss_hot"]
    assert step.reference_delay_ps("ss_1v89_cold", "ss", "-40") == step.REFERENCE_DELAY_PS["ss_cold"]
    assert step.reference_delay_ps("ff_x", "ff", "100") == step.REFERENCE_DELAY_PS["ff_hot"]
    assert step.reference_delay_ps("tt_hot", "tt", "100") == step.REFERENCE_DELAY_PS["tt"]
    with pytest.raises(step.StepError):
        step.reference_delay_ps("nokit")


def test_step_settings_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FINE_STEP_PS", raising=False)
    assert step.step_settings() == step.FINE_PS
    monkeypatch.setenv("SIGNOFF_FINE_STEP_PS", "5")
    assert step.step_settings() == 5
    for bad in ("abc", "0", "80"):
        monkeypatch.setenv("SIGNOFF_FINE_STEP_PS", bad)
        with pytest.raises(step.StepError):
            step.step_settings()


def test_committed_window_include_is_the_generated_one():
    with open("benches/step_window.spice") as handle:
        assert handle.read() == step.window_include()


def test_window_include_spans_both_windows():
    text = step.window_include(fine_ps=10, window_ps=(-200, 500))
    rows = [line[1:] for line in text.splitlines() if line.startswith("+")]
    words = " ".join(rows).split()
    corners = words[0:-4:2]
    assert corners[:2] == ["0p", "20p"] and corners[14] == "280p"
    assert corners[15] == "{ph0_at-200p}" and corners[-1] == "{ph0_at+500p}"
    assert len(corners) == 15 + 71
    assert "4n 0 r=0 td={reference_at})" in text


def test_plain_loop_decks_cap_the_step_at_the_coarse_step():
    # lock.sp (convert's first run) and line_mismatch.sp carry their tran line
    # as written, so their cap must be the one that the step control names
    for deck in ("benches/lock.sp", "benches/line_mismatch.sp"):
        with open(deck) as handle:
            lines = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", handle.read(), re.MULTILINE)
        assert lines, deck
        assert all(cap == f"{step.COARSE_PS}p" for _, _, cap in lines), deck
    # the pump charge bench runs the control first and then its 2 ps reference
    with open("benches/pump_charge.sp") as handle:
        caps = re.findall(r"^\s*tran \S+ \S+ 0 (\S+)$", handle.read(), re.MULTILINE)
    assert caps == [f"{step.COARSE_PS}p", "2p"]
