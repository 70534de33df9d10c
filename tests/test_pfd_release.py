from pathlib import Path

import numpy as np
import pytest

from listra import pfd_release
from listra.wave import WaveError, parse_figures

PERIOD = 4e-9
STEP = 1e-12
VDD = 1.8
CASES = Path(__file__).parent / "cases"


def square(t, edges, width):
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = VDD
    return v


def run(delay, pairing="right", overlap=125e-12, released=4.1e-9, end=30e-9, early_pulse=False, echo=False, up_swing=1.0):
    t = np.arange(0, end, STEP)
    ref_edges = 1e-9 + PERIOD * np.arange(8)
    fb_edges = ref_edges + delay
    hold = np.where(t < released, VDD, 0.0)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    if pairing != "silent":
        for n, fb in enumerate(fb_edges):
            if fb < released + PERIOD:
                continue
            if pairing == "right":
                belongs = ref_edges[ref_edges > fb - 0.5e-9]
                if len(belongs) == 0:
                    continue
                ref = belongs[0]
            elif pairing == "nearest":
                ref = ref_edges[np.argmin(np.abs(ref_edges - fb))]
            else:
                ref = ref_edges[n]
            fall = max(ref, fb) + overlap
            if fall >= end:
                continue
            up[(t >= ref) & (t < fall)] = VDD
            dn[(t >= fb) & (t < fall)] = VDD
            if echo and fall + 1.2e-9 < end:
                both = (t >= fall + 1e-9) & (t < fall + 1.15e-9)
                up[both] = VDD
                dn[both] = VDD
    if early_pulse:
        up[(t >= 2e-9) & (t < 2.2e-9)] = VDD
    # switch gates follow the flip-flops 50 ps later; up may fall short of the rail
    lag = int(50e-12 / STEP)
    up_gate = np.roll(up, lag) * up_swing
    dn_gate = np.roll(dn, lag)
    signals = {
        "ref": square(t, ref_edges, PERIOD / 2),
        "fb": square(t, fb_edges, PERIOD / 2),
        "hold": hold,
        "up": up,
        "dn": dn,
        "up_gate": up_gate,
        "upb_gate": VDD - up_gate,
        "dn_gate": dn_gate,
        "dnb_gate": VDD - dn_gate,
    }
    return t, signals


def write(path, t, signals):
    columns = []
    for name in pfd_release.SIGNALS:
        columns += [t, signals[name]]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("delay", [PERIOD - 60e-12, PERIOD + 60e-12, 0.8 * PERIOD, 0.4 * PERIOD])
def test_right_pairing_passes(delay):
    wrong, overlaps, pairs, swings = pfd_release.check_run(*run(delay))
    assert wrong == 0
    assert pairs >= 4
    assert overlaps == pytest.approx([125e-12] * len(overlaps), abs=2e-12)
    assert swings == pytest.approx([1.0] * len(swings), abs=0.01)


@pytest.mark.parametrize("delay", [PERIOD - 60e-12, 0.8 * PERIOD])
def test_ref_n_with_fb_n_is_wrong(delay):
    wrong, _, pairs, _ = pfd_release.check_run(*run(delay, pairing="wrong"))
    assert pairs == 0
    assert wrong >= 4


def test_short_line_paired_with_the_nearest_ref_is_wrong():
    # at 0.4 T the nearest ref edge is the one the edge left from, which would give up
    wrong, _, pairs, _ = pfd_release.check_run(*run(0.4 * PERIOD, pairing="nearest"))
    assert pairs == 0
    assert wrong >= 4


def test_short_line_gives_dn():
    t, signals = run(0.4 * PERIOD)
    up = pfd_release.pulses(t, signals["up"], VDD / 2)
    dn = pfd_release.pulses(t, signals["dn"], VDD / 2)
    assert dn[0][0] == pytest.approx(up[0][0] - 0.6 * PERIOD, abs=2e-12)


def test_silent_detector_is_wrong():
    wrong, _, pairs, _ = pfd_release.check_run(*run(PERIOD - 60e-12, pairing="silent"))
    assert pairs == 0
    assert wrong >= 3


def test_second_pair_in_a_period_is_wrong():
    wrong, _, pairs, _ = pfd_release.check_run(*run(PERIOD, echo=True))
    assert wrong >= 4
    assert wrong == pairs // 2


def test_pulse_under_hold_is_wrong():
    wrong, _, _, _ = pfd_release.check_run(*run(PERIOD - 60e-12, early_pulse=True))
    assert wrong == 1


@pytest.mark.parametrize("order", [(100e-12, 140e-12), (140e-12, 100e-12)])
def test_largest_overlap_is_printed(tmp_path, capsys, order):
    for index, overlap in enumerate(order):
        write(tmp_path / f"pfd_release_3940_{index}.txt", *run(PERIOD - 60e-12, overlap=overlap))
    pfd_release.main(str(tmp_path))
    figures = parse_figures(capsys.readouterr().out)
    assert figures["wrong_pairings"] == 0
    assert figures["overlap_ps"] == pytest.approx(140, abs=2)
    assert figures["overlap_min_ps"] == pytest.approx(100, abs=2)


@pytest.mark.parametrize("order", [(1.0, 0.5), (0.5, 1.0)])
def test_smallest_switch_swing_is_printed(tmp_path, capsys, order):
    for index, swing in enumerate(order):
        write(tmp_path / f"pfd_release_3940_{index}.txt", *run(PERIOD - 60e-12, up_swing=swing))
    pfd_release.main(str(tmp_path))
    figures = parse_figures(capsys.readouterr().out)
    assert figures["switch_swing_pct"] == pytest.approx(50, abs=1)


def test_upb_that_stays_high_has_no_swing():
    t, signals = run(PERIOD - 60e-12)
    signals["upb_gate"] = np.full_like(t, VDD)
    _, _, pairs, swings = pfd_release.check_run(t, signals)
    assert pairs >= 4
    assert max(swings) == pytest.approx(0, abs=0.01)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(WaveError):
        pfd_release.main(str(tmp_path))


def test_garbled_run_fails(tmp_path):
    (tmp_path / "pfd_release_3940_0.txt").write_text((CASES / "pfd_release_garbled.txt").read_text())
    with pytest.raises(WaveError):
        pfd_release.main(str(tmp_path))
