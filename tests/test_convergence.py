import json

import pytest

from listra import convergence


def make_run(root, corner, fine, figures, returncode=0):
    base = root / f"{corner}_{fine:g}"
    logs = base / "spec" / "convert" / f"{corner}_fine_step_ps_{fine:g}"
    logs.mkdir(parents=True)
    (logs / "command.log").write_text("Lock run: vctrl 0.87 V\n" + "".join(f"{k} = {v}\n" for k, v in figures.items()))
    record = {"command": "signoff sim", "returncode": returncode, "cpu_s": 600.0, "wall_s": 610.0, "commit": "abc1234"}
    (root / f"{corner}_{fine:g}.json").write_text(json.dumps(record))
    line = ("convert tt: the command of bench convert exited with 1: convert failed\n" if returncode
            else "row stagger_step, missed on the schematic: 14.3 ps\n")
    (root / f"{corner}_{fine:g}.log").write_text(line)


BASE = {name: 10.0 for name, _, _ in convergence.FIGURES}


def make_all(root, changes=None):
    for corner in convergence.CORNERS:
        for fine in convergence.STEPS:
            figures = dict(BASE)
            figures.update((changes or {}).get((corner, fine), {}))
            make_run(root, corner, fine, figures)


def test_equal_runs_converge(tmp_path):
    make_all(tmp_path)
    text, verdict = convergence.table(runs=str(tmp_path), output=str(tmp_path / "out.rst"))
    assert verdict
    assert "(missed)" not in text
    assert "Every figure within its limit: yes." in text


@pytest.mark.parametrize("shift", [1.5, -1.5])
def test_a_phase_error_that_moves_either_way_is_missed(tmp_path, shift):
    half = convergence.STEPS[1]
    make_all(tmp_path, {("ff_cold", half): {"phase_error_ps": 10.0 + shift}})
    text, verdict = convergence.table(runs=str(tmp_path), output=str(tmp_path / "out.rst"))
    assert not verdict
    assert text.count("(missed)") == 1
    assert f"{shift:+.2f} ps" in text


def test_dnl_has_its_own_wider_limit(tmp_path):
    half = convergence.STEPS[1]
    make_all(tmp_path, {("tt", half): {"slot_dnl_ps": 11.5, "lock_ns": 13.9}})
    _, verdict = convergence.table(runs=str(tmp_path), output=str(tmp_path / "out.rst"))
    assert verdict


def test_missing_or_failed_runs_fail(tmp_path):
    make_all(tmp_path)
    (tmp_path / f"tt_{convergence.STEPS[1]:g}.json").unlink()
    with pytest.raises(convergence.ConvergenceError):
        convergence.table(runs=str(tmp_path), output=str(tmp_path / "out.rst"))
    other = tmp_path / "failed"
    make_all(other)
    (other / f"tt_{convergence.STEPS[0]:g}.log").write_text(
        "convert tt: the command of bench convert exited with 1: convert failed: ready was low\n")
    with pytest.raises(convergence.ConvergenceError):
        convergence.table(runs=str(other), output=str(tmp_path / "out.rst"))


def test_a_missing_figure_fails(tmp_path):
    figures = dict(BASE)
    del figures["fired_phase_error_ps"]
    make_all(tmp_path)
    path = tmp_path / "ff_cold_10" / "spec" / "convert" / "ff_cold_fine_step_ps_10" / "command.log"
    path.write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    with pytest.raises(convergence.ConvergenceError):
        convergence.table(runs=str(tmp_path), output=str(tmp_path / "out.rst"))
